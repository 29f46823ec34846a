v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 0 80 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inn dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcm dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=soft_rst dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=hard_rst dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=connect dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=acquire dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=bias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
T {inn} -55 -66 0 0 0.2 0.2 {}
T {vcm} -55 -46 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {soft_rst} -55 -26 0 0 0.2 0.2 {}
T {hard_rst} -55 -6 0 0 0.2 0.2 {}
T {connect} -55 14 0 0 0.2 0.2 {}
T {acquire} -55 34 0 0 0.2 0.2 {}
T {bias} -55 54 0 0 0.2 0.2 {}
T {vdda} 4 -78 0 0 0.2 0.2 {}
T {vssa} 4 64 0 0 0.2 0.2 {}
T {@symname} -60 -122 0 0 0.3 0.3 {}
T {@name} -60 102 0 0 0.2 0.2 {}
