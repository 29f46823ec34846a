v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reg_amp: regulation amplifier of the input stage} -160 -440 0 0 0.5 0.5 {}
T {PMOS pair, NMOS second stage with a Miller capacitor and zero resistor} -160 -400 0 0 0.25 0.25 {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -160 380 0 0 0.2 0.2 {}
T {diode top, 8x wider: bottom VDS 0.2 V} 25 132 0 1 0.18 0.18 {}
T {diode bottom, 10 uA} 25 222 0 1 0.18 0.18 {}
T {copy of MNBT} 295 132 0 0 0.18 0.18 {}
T {copy of MNBB, 10 uA} 295 222 0 0 0.18 0.18 {}
T {PMOS diode, 10 uA} 185 -258 0 1 0.18 0.18 {}
T {tail, 60 uA} 655 -258 0 0 0.18 0.18 {}
T {pair, weak inversion, gm1 sets GBW} 280 -70 0 0 0.18 0.18 {}
T {active load, density of MN2} 400 285 0 0 0.18 0.18 {}
T {160 uA, gm2 puts p2 above 250 MHz} 1075 222 0 0 0.18 0.18 {}
T {wide load, VDSAT 0.1 V: vg to 0.98 V} 1075 -258 0 0 0.18 0.18 {}
T {3.7 kohm, zero below the input pole} 810 -70 0 0 0.18 0.18 {}
T {0.85 pF, GBW near 60 MHz} 835 160 0 0 0.18 0.18 {}
N -160 -320 1060 -320 {lab=vdda}
N -160 320 1060 320 {lab=vssa}
N -160 40 -120 40 {lab=inp}
N 60 140 80 140 {lab=vssa}
N 60 140 60 320 {lab=vssa}
N 240 140 260 140 {lab=vssa}
N 260 140 260 320 {lab=vssa}
N 80 230 80 260 {lab=vssa}
N 80 260 80 320 {lab=vssa}
N 240 230 240 260 {lab=vssa}
N 240 260 240 320 {lab=vssa}
N 80 170 80 200 {lab=sb}
N 240 170 240 200 {lab=sm}
N -160 80 80 80 {lab=bias}
N 80 80 80 110 {lab=bias}
N 120 140 200 140 {lab=bias}
N 120 230 200 230 {lab=bias}
N 80 90 160 90 {lab=bias}
N 160 90 160 140 {lab=bias}
N 160 140 160 230 {lab=bias}
N 240 -280 240 -250 {lab=vdda}
N 240 -320 240 -280 {lab=vdda}
N 240 -220 240 110 {lab=pb}
N 600 -280 600 -250 {lab=vdda}
N 600 -320 600 -280 {lab=vdda}
N 280 -250 560 -250 {lab=pb}
N 240 -200 320 -200 {lab=pb}
N 320 -250 320 -200 {lab=pb}
N 600 -220 600 -170 {lab=tail}
N 500 -170 700 -170 {lab=tail}
N 500 -130 500 -100 {lab=tail}
N 500 -170 500 -130 {lab=tail}
N 700 -130 700 -100 {lab=tail}
N 700 -170 700 -130 {lab=tail}
N -160 -100 460 -100 {lab=inn}
N 500 230 500 260 {lab=vssa}
N 500 260 500 320 {lab=vssa}
N 700 230 700 260 {lab=vssa}
N 700 260 700 320 {lab=vssa}
N 500 -70 500 200 {lab=n1d}
N 700 -70 700 200 {lab=n1}
N 540 230 660 230 {lab=n1d}
N 500 180 600 180 {lab=n1d}
N 600 180 600 230 {lab=n1d}
N 1020 230 1020 260 {lab=vssa}
N 1020 260 1020 320 {lab=vssa}
N 700 170 960 170 {lab=n1}
N 960 170 960 230 {lab=n1}
N 960 230 980 230 {lab=n1}
N 1020 -280 1020 -250 {lab=vdda}
N 1020 -320 1020 -280 {lab=vdda}
N 1020 -220 1020 200 {lab=out}
N 700 -70 820 -70 {lab=n1}
N 820 -70 820 -40 {lab=n1}
N 820 20 820 60 {lab=nz}
N 820 120 820 140 {lab=out}
N 820 140 1020 140 {lab=out}
N 1020 -20 1180 -20 {lab=out}
C {ipin.sym} -160 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=inn}
C {opin.sym} 1180 -20 0 0 {name=p3 lab=out}
C {ipin.sym} -160 80 0 0 {name=p4 lab=bias}
C {iopin.sym} -160 -320 0 1 {name=p5 lab=vdda}
C {iopin.sym} -160 320 0 1 {name=p6 lab=vssa}
C {lab_pin.sym} -120 40 0 1 {name=l1 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 1 {name=MNBT l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 230 0 1 {name=MNBB l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 140 0 0 {name=MNMT l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 230 0 0 {name=MNMB l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_wire.sym} 80 185 1 0 {name=l2 sig_type=std_logic lab=sb}
C {lab_wire.sym} 240 185 1 0 {name=l3 sig_type=std_logic lab=sm}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -250 0 1 {name=MPB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_wire.sym} 240 -60 1 0 {name=l4 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -250 0 0 {name=MPT l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_wire.sym} 550 -170 0 0 {name=l5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MP1 l=0.35u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 1 {name=MP2 l=0.35u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 740 -100 0 1 {name=l6 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 230 0 1 {name=MNL1 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 230 0 0 {name=MNL2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_wire.sym} 500 60 1 0 {name=l7 sig_type=std_logic lab=n1d}
C {lab_wire.sym} 700 10 1 0 {name=l8 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 230 0 0 {name=MN2 l=0.25u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MPL l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 980 -250 0 0 {name=l9 sig_type=std_logic lab=pb}
C {sg13g2_pr/rppd.sym} 820 -10 0 0 {name=RZ w=1u l=14u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 820 90 0 0 {name=CC model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
C {lab_wire.sym} 820 40 1 0 {name=l10 sig_type=std_logic lab=nz}
