v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vg dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=iout dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vtim dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=bias dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout}
T {in} -55 -26 0 0 0.2 0.2 {}
T {vg} -55 -6 0 0 0.2 0.2 {}
T {iout} 55 -16 0 1 0.2 0.2 {}
T {vtim} 55 4 0 1 0.2 0.2 {}
T {bias} -55 14 0 0 0.2 0.2 {}
T {vdda} 4 -38 0 0 0.2 0.2 {}
T {vssa} 4 24 0 0 0.2 0.2 {}
T {@symname} -60 -82 0 0 0.3 0.3 {}
T {@name} -60 62 0 0 0.2 0.2 {}
