v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 0 80 0 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 0 -50 0 -30 {}
L 4 0 90 0 110 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vtim dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=hit dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=bias dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=threshold0 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=threshold1 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=threshold2 dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdda dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vssa dir=inout}
T {vtim} -55 -16 0 0 0.2 0.2 {}
T {hit} 55 -6 0 1 0.2 0.2 {}
T {bias} -55 4 0 0 0.2 0.2 {}
T {threshold0} -55 24 0 0 0.2 0.2 {}
T {threshold1} -55 44 0 0 0.2 0.2 {}
T {threshold2} -55 64 0 0 0.2 0.2 {}
T {vdda} 4 -28 0 0 0.2 0.2 {}
T {vssa} 4 74 0 0 0.2 0.2 {}
T {@symname} -60 -72 0 0 0.3 0.3 {}
T {@name} -60 112 0 0 0.2 0.2 {}
