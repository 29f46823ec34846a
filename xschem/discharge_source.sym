v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 60 0 80 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=out}
B 5 -82.5 -32.5 -77.5 -27.5 {name=discharge dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=range dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=vcm dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=bias dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdda dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vssa dir=inout}
T {iout} 55 -6 0 1 0.2 0.2 {}
T {discharge} -55 -36 0 0 0.2 0.2 {}
T {range} -55 -16 0 0 0.2 0.2 {}
T {vcm} -55 4 0 0 0.2 0.2 {}
T {bias} -55 24 0 0 0.2 0.2 {}
T {vdda} 4 -48 0 0 0.2 0.2 {}
T {vssa} 4 34 0 0 0.2 0.2 {}
T {@symname} -60 -92 0 0 0.3 0.3 {}
T {@name} -60 72 0 0 0.2 0.2 {}
