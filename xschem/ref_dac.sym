v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=idac dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=code1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=code2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=code3 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vref dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
T {idac} -55 -46 0 0 0.2 0.2 {}
T {code0} -55 -26 0 0 0.2 0.2 {}
T {code1} -55 -6 0 0 0.2 0.2 {}
T {code2} -55 14 0 0 0.2 0.2 {}
T {code3} -55 34 0 0 0.2 0.2 {}
T {vref} 55 -6 0 1 0.2 0.2 {}
T {vdda} 4 -58 0 0 0.2 0.2 {}
T {vssa} 4 44 0 0 0.2 0.2 {}
T {@symname} -60 -102 0 0 0.3 0.3 {}
T {@name} -60 82 0 0 0.2 0.2 {}
