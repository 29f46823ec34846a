v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vout}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vcm}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=above}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=bias}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=vssa}
T {fujin-tally end comparator: pmos pair on diode loads, current-mirror gain stage, kit inverter} -600 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -280 -330 0 0 {name=l7 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -270 0 0 {name=l8 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -320 -300 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -300 0 0 {name=l10 sig_type=std_logic lab=vssa}
T {10 uA reference diode} -270 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MB1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -80 -330 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -270 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -120 -300 0 0 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 -300 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MB2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} -80 -530 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -470 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -120 -500 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -500 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 120 -530 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -470 0 0 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -500 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 -500 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {tail 10 uA} 130 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=1u w=19u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.46p ad=3.61p ps=39.36u pd=19.76u}
C {lab_pin.sym} 120 -330 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -270 0 0 {name=l24 sig_type=std_logic lab=left}
C {lab_pin.sym} 80 -300 0 0 {name=l25 sig_type=std_logic lab=vout}
C {lab_pin.sym} 120 -300 0 0 {name=l26 sig_type=std_logic lab=tail}
T {wider than M2: above stays low at the idle baseline} 130 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 320 -330 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -270 0 0 {name=l28 sig_type=std_logic lab=right}
C {lab_pin.sym} 280 -300 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -300 0 0 {name=l30 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 120 -130 0 0 {name=l31 sig_type=std_logic lab=left}
C {lab_pin.sym} 120 -70 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 -100 0 0 {name=l33 sig_type=std_logic lab=left}
C {lab_pin.sym} 120 -100 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {as M3} 330 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l35 sig_type=std_logic lab=right}
C {lab_pin.sym} 320 -70 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 -100 0 0 {name=l37 sig_type=std_logic lab=right}
C {lab_pin.sym} 320 -100 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M5 l=4u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 520 -130 0 0 {name=l39 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 -70 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 -100 0 0 {name=l41 sig_type=std_logic lab=left}
C {lab_pin.sym} 520 -100 0 0 {name=l42 sig_type=std_logic lab=vssa}
T {15 uA at balance} 530 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M6 l=4u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 720 -130 0 0 {name=l43 sig_type=std_logic lab=second}
C {lab_pin.sym} 720 -70 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 -100 0 0 {name=l45 sig_type=std_logic lab=right}
C {lab_pin.sym} 720 -100 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M7 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 520 -530 0 0 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -470 0 0 {name=l48 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 480 -500 0 0 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 -500 0 0 {name=l50 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M8 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
T {as M7: 15 uA into M6} 730 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -530 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -470 0 0 {name=l52 sig_type=std_logic lab=second}
C {lab_pin.sym} 680 -500 0 0 {name=l53 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 -500 0 0 {name=l54 sig_type=std_logic lab=vdda}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -100 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 940 -100 0 0 {name=l55 sig_type=std_logic lab=above}
C {lab_pin.sym} 860 -100 0 0 {name=l56 sig_type=std_logic lab=second}
T {drives the logic} 890 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 50 0 0 {name=CS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 20 0 0 {name=l57 sig_type=std_logic lab=second}
C {lab_pin.sym} 700 80 0 0 {name=l58 sig_type=std_logic lab=vssa}
T {mirrors 10 uA to the PMOS line} -70 -260 0 0 0.15 0.15 {}
T {PMOS bias diode, VSD 0.4 V} -70 -460 0 0 0.15 0.15 {}
T {vcm side of the pair} 330 -260 0 0 0.15 0.15 {}
T {diode loads, L 4 um for matching} 130 -60 0 0 0.15 0.15 {}
T {3 times the load: gain stage} 730 -60 0 0 0.15 0.15 {}
T {PMOS mirror, 15 uA a side} 530 -460 0 0 0.15 0.15 {}
T {inverter gate and wire, estimated} 730 90 0 0 0.15 0.15 {}
