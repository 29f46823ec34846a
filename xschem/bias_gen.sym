v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 0 -60 0 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=vcm dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=idac dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=b_reg dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=b_in dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=b_disc dir=out}
B 5 77.5 17.5 82.5 22.5 {name=b_int dir=out}
B 5 77.5 37.5 82.5 42.5 {name=b_srv dir=out}
B 5 77.5 57.5 82.5 62.5 {name=b_dis dir=out}
B 5 77.5 77.5 82.5 82.5 {name=b_cmp dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
T {ibias} -55 -6 0 0 0.2 0.2 {}
T {vcm} 55 -86 0 1 0.2 0.2 {}
T {idac} 55 -66 0 1 0.2 0.2 {}
T {b_reg} 55 -46 0 1 0.2 0.2 {}
T {b_in} 55 -26 0 1 0.2 0.2 {}
T {b_disc} 55 -6 0 1 0.2 0.2 {}
T {b_int} 55 14 0 1 0.2 0.2 {}
T {b_srv} 55 34 0 1 0.2 0.2 {}
T {b_dis} 55 54 0 1 0.2 0.2 {}
T {b_cmp} 55 74 0 1 0.2 0.2 {}
T {vdda} 4 -98 0 0 0.2 0.2 {}
T {vssa} 4 84 0 0 0.2 0.2 {}
T {@symname} -60 -142 0 0 0.3 0.3 {}
T {@name} -60 122 0 0 0.2 0.2 {}
