v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {end_comparator: end-of-discharge comparator} -60 -430 0 0 0.5 0.5 {}
T {PMOS pair on diode loads, mirrored to a push-pull gain stage, kit inverter to the logic} -60 -390 0 0 0.25 0.25 {}
T {10 uA reference diode} 25 212 0 1 0.18 0.18 {}
T {10 uA to the PMOS line} 295 212 0 0 0.18 0.18 {}
T {PMOS bias diode, VSD 0.4 V} 295 -258 0 0 0.18 0.18 {}
T {tail 10 uA} 835 -258 0 0 0.18 0.18 {}
T {narrower than M2: trip 11 to 17 mV below vcm, under the zero-charge level} 660 -30 0 0 0.18 0.18 {}
T {15 uA at balance} 400 275 0 0 0.18 0.18 {}
T {3 times the load: gain stage} 1095 212 0 0 0.18 0.18 {}
T {diode loads M3, M4, L 4 um for matching} 640 275 0 0 0.18 0.18 {}
T {PMOS mirror, 15 uA a side} 425 -198 0 1 0.18 0.18 {}
T {matched to M7: 15 uA into M6} 1095 -198 0 0 0.18 0.18 {}
T {inverter gate and wire, estimated} 1100 330 0 0 0.18 0.18 {}
T {drives the logic} 1200 70 0 0 0.18 0.18 {}
N -60 -320 1060 -320 {lab=vdda}
N -60 300 1140 300 {lab=vssa}
N -60 -40 -20 -40 {lab=vcm}
N 80 220 80 250 {lab=vssa}
N 80 250 80 300 {lab=vssa}
N 240 220 240 250 {lab=vssa}
N 240 250 240 300 {lab=vssa}
N 240 -280 240 -250 {lab=vdda}
N 240 -320 240 -280 {lab=vdda}
N -60 170 80 170 {lab=bias}
N 80 170 80 190 {lab=bias}
N 120 220 200 220 {lab=bias}
N 80 170 160 170 {lab=bias}
N 160 170 160 220 {lab=bias}
N 240 -220 240 190 {lab=pbias}
N 180 -250 200 -250 {lab=pbias}
N 180 -250 180 -200 {lab=pbias}
N 180 -200 240 -200 {lab=pbias}
N 780 -280 780 -250 {lab=vdda}
N 780 -320 780 -280 {lab=vdda}
N 780 -220 780 -170 {lab=tail}
N 640 -170 880 -170 {lab=tail}
N 640 -130 640 -100 {lab=tail}
N 640 -170 640 -130 {lab=tail}
N 880 -130 880 -100 {lab=tail}
N 880 -170 880 -130 {lab=tail}
N -60 -100 600 -100 {lab=vout}
N 480 220 480 250 {lab=vssa}
N 480 250 480 300 {lab=vssa}
N 640 220 640 250 {lab=vssa}
N 640 250 640 300 {lab=vssa}
N 880 220 880 250 {lab=vssa}
N 880 250 880 300 {lab=vssa}
N 1040 220 1040 250 {lab=vssa}
N 1040 250 1040 300 {lab=vssa}
N 640 -70 640 190 {lab=left}
N 880 -70 880 190 {lab=right}
N 520 220 600 220 {lab=left}
N 920 220 1000 220 {lab=right}
N 570 170 640 170 {lab=left}
N 570 170 570 220 {lab=left}
N 880 170 950 170 {lab=right}
N 950 170 950 220 {lab=right}
N 480 -220 480 -190 {lab=vdda}
N 480 -320 480 -220 {lab=vdda}
N 1040 -220 1040 -190 {lab=vdda}
N 1040 -320 1040 -220 {lab=vdda}
N 520 -190 1000 -190 {lab=mirror}
N 480 -160 480 190 {lab=mirror}
N 480 -140 540 -140 {lab=mirror}
N 540 -190 540 -140 {lab=mirror}
N 1040 -160 1040 190 {lab=second}
N 1040 40 1200 40 {lab=second}
N 1120 40 1120 170 {lab=second}
N 1120 230 1120 300 {lab=vssa}
N 1280 40 1380 40 {lab=above}
C {ipin.sym} -60 -100 0 0 {name=p1 lab=vout}
C {ipin.sym} -60 -40 0 0 {name=p2 lab=vcm}
C {opin.sym} 1380 40 0 0 {name=p3 lab=above}
C {ipin.sym} -60 170 0 0 {name=p4 lab=bias}
C {iopin.sym} -60 -320 0 1 {name=p5 lab=vdda}
C {iopin.sym} -60 300 0 1 {name=p6 lab=vssa}
C {lab_pin.sym} -20 -40 0 1 {name=l1 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 1 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 220 0 0 {name=MB1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -250 0 0 {name=MB2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 180 -250 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -250 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 740 -250 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 700 -170 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=M1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 1 {name=M2 l=1u w=21u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.14p ad=3.99p ps=43.36u pd=21.76u}
C {lab_pin.sym} 920 -100 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 1 {name=M5 l=4u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 1 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 220 0 0 {name=M6 l=4u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_wire.sym} 640 120 1 0 {name=l6 sig_type=std_logic lab=left}
C {lab_wire.sym} 880 120 1 0 {name=l7 sig_type=std_logic lab=right}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -190 0 1 {name=M7 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -190 0 0 {name=M8 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_wire.sym} 480 0 1 0 {name=l8 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 1040 0 1 0 {name=l9 sig_type=std_logic lab=second}
C {sg13g2_pr/cap_cpara.sym} 1120 200 0 0 {name=CS model=cparasitic C=5f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 40 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
