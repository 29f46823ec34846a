v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -300 -720 0 0 0.25 0.25 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=bias}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=MNBT l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=sb}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {diode top, 8x wider: bottom VDS 0.2 V} 140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 0 {name=MNBB l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 440 -530 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} 400 -500 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 440 -470 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 -500 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {diode bottom, 10 uA} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -500 0 0 {name=MNMT l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 760 -530 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 -500 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 760 -470 0 1 {name=l11 sig_type=std_logic lab=sm}
C {lab_pin.sym} 760 -500 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {as MNBT} 780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -500 0 0 {name=MNMB l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1080 -530 0 1 {name=l13 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1040 -500 0 0 {name=l14 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1080 -470 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 -500 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {10 uA to PMOS diode} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -500 0 0 {name=MPB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1400 -530 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1360 -500 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1400 -470 0 1 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1400 -500 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {PMOS diode, 10 uA} 1420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MPT l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 1720 -530 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 -500 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 -470 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 -500 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {tail, 60 uA} 1740 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MP1 l=0.35u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 120 -270 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -240 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -210 0 1 {name=l27 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 120 -240 0 1 {name=l28 sig_type=std_logic lab=tail}
T {pair, weak inversion, gm1 sets GBW} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 0 {name=MP2 l=0.35u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 440 -270 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 -240 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 -210 0 1 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 -240 0 1 {name=l32 sig_type=std_logic lab=tail}
T {as MP1} 460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -240 0 0 {name=MNL1 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 760 -270 0 1 {name=l33 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 720 -240 0 0 {name=l34 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 760 -210 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 -240 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {active load, density of MN2} 780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -240 0 0 {name=MNL2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1080 -270 0 1 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1040 -240 0 0 {name=l38 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 1080 -210 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 -240 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {as MNL1} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -240 0 0 {name=MN2 l=0.25u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1400 -270 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1360 -240 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1400 -210 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1400 -240 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {160 uA, gm2 puts p2 above 250 MHz} 1420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -240 0 0 {name=MPL l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 1720 -270 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 -240 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 -210 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 -240 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {wide load, VDSAT 0.1 V: vg to 0.98 V} 1740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 20 0 0 {name=RZ w=1u l=14u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -10 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 50 0 1 {name=l50 sig_type=std_logic lab=nz}
T {3.7 kohm, zero below the input pole} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 20 0 0 {name=CC model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l51 sig_type=std_logic lab=nz}
C {lab_pin.sym} 420 50 0 1 {name=l52 sig_type=std_logic lab=out}
T {0.85 pF, GBW near 60 MHz} 460 60 0 0 0.2 0.2 {}
