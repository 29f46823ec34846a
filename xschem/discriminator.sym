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
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 0 80 0 {}
L 4 -80 10 -60 10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vtim dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=hit dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=bias dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdda dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vssa dir=inout}
T {vtim} -55 -16 0 0 0.2 0.2 {}
T {hit} 55 -6 0 1 0.2 0.2 {}
T {bias} -55 4 0 0 0.2 0.2 {}
T {vdda} 4 -28 0 0 0.2 0.2 {}
T {vssa} 4 14 0 0 0.2 0.2 {}
T {@symname} -60 -72 0 0 0.3 0.3 {}
T {@name} -60 52 0 0 0.2 0.2 {}
