v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=out}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=hold}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=null_sink}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=acquire}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=bias}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=vssa}
T {fujin-tally baseline servo: weak-inversion OTA on the soft-reset resistor, hold capacitor, null sink} -600 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -280 -330 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -270 0 0 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -320 -300 0 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -300 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {10 uA reference diode} -270 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MB1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -80 -330 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -270 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -120 -300 0 0 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 -300 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {0.36 uA into the pmos diode} -70 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {pmos diode of 0.36 uA: gate for MBP and MBQ} -70 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 -530 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -470 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -120 -500 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -500 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=MBP l=6u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.054p ad=1.054p ps=6.88u pd=6.88u}
T {long: 59 nA of the 0.36 uA diode} -270 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -730 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 -670 0 0 {name=l22 sig_type=std_logic lab=nslow}
C {lab_pin.sym} -320 -700 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -280 -700 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=MBN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {diode, one unit of MT0} -270 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -530 0 0 {name=l25 sig_type=std_logic lab=nslow}
C {lab_pin.sym} -280 -470 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -320 -500 0 0 {name=l27 sig_type=std_logic lab=nslow}
C {lab_pin.sym} -280 -500 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -700 0 0 {name=MBQ l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} -480 -730 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -480 -670 0 0 {name=l30 sig_type=std_logic lab=nfast}
C {lab_pin.sym} -520 -700 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -480 -700 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {0.9 uA acquisition tail} -470 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -500 0 0 {name=MBM l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {diode, same size as MTA: 1:1} -470 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} -480 -530 0 0 {name=l33 sig_type=std_logic lab=nfast}
C {lab_pin.sym} -480 -470 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -520 -500 0 0 {name=l35 sig_type=std_logic lab=nfast}
C {lab_pin.sym} -480 -500 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {tracking OTA: nmos pair in weak inversion; each path divides by 8 into the hold node} 100 -1100 0 0 0.25 0.25 {}
T {the loads run at 0.24 uA, so the internal poles stay well above the crossover} 100 -1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MT0 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {lab_pin.sym} 120 70 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 130 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 100 0 0 {name=l39 sig_type=std_logic lab=nslow}
C {lab_pin.sym} 120 100 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {eight units of MBN: 0.47 uA} 130 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M1 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 120 -130 0 0 {name=l41 sig_type=std_logic lab=left}
C {lab_pin.sym} 120 -70 0 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -100 0 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -100 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {near weak inversion, 0.7 mV pair sigma} 130 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M2 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
T {as M1} 330 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l45 sig_type=std_logic lab=right}
C {lab_pin.sym} 320 -70 0 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l47 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 -100 0 0 {name=l48 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=M3 l=3u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.275p ad=1.9p ps=16.14u pd=13.04u}
C {lab_pin.sym} 120 -530 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -470 0 0 {name=l50 sig_type=std_logic lab=left}
C {lab_pin.sym} 80 -500 0 0 {name=l51 sig_type=std_logic lab=left}
C {lab_pin.sym} 120 -500 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {load 0.24 uA, poles well above the crossover} 130 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M4 l=3u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.275p ad=1.9p ps=16.14u pd=13.04u}
C {lab_pin.sym} 320 -530 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -470 0 0 {name=l54 sig_type=std_logic lab=right}
C {lab_pin.sym} 280 -500 0 0 {name=l55 sig_type=std_logic lab=right}
C {lab_pin.sym} 320 -500 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {8 units of 1.25/3} 330 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M5 l=3u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.275p ad=1.9p ps=16.14u pd=13.04u}
C {lab_pin.sym} 520 -530 0 0 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -470 0 0 {name=l58 sig_type=std_logic lab=stack}
C {lab_pin.sym} 480 -500 0 0 {name=l59 sig_type=std_logic lab=left}
C {lab_pin.sym} 520 -500 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {1:1 into the nmos mirror} 530 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1300 0 0 {name=M61 l=3u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 120 -1330 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -1270 0 0 {name=l62 sig_type=std_logic lab=ota}
C {lab_pin.sym} 80 -1300 0 0 {name=l63 sig_type=std_logic lab=right}
C {lab_pin.sym} 120 -1300 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {one unit against the 8 of M4: 1/8} 130 -1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M7C l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
T {cascode of M7, 8 units as M8C1} 530 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -330 0 0 {name=l89 sig_type=std_logic lab=stack}
C {lab_pin.sym} 520 -270 0 0 {name=l90 sig_type=std_logic lab=low}
C {lab_pin.sym} 480 -300 0 0 {name=l91 sig_type=std_logic lab=stack}
C {lab_pin.sym} 520 -300 0 0 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1500 0 0 {name=M8C1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {cascode unit of 0.5/2, one of the 8 of M7C} 130 -1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -1530 0 0 {name=l93 sig_type=std_logic lab=ota}
C {lab_pin.sym} 120 -1470 0 0 {name=l94 sig_type=std_logic lab=drain}
C {lab_pin.sym} 80 -1500 0 0 {name=l95 sig_type=std_logic lab=stack}
C {lab_pin.sym} 120 -1500 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M7 l=10u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {lab_pin.sym} 520 -130 0 0 {name=l121 sig_type=std_logic lab=low}
C {lab_pin.sym} 520 -70 0 0 {name=l122 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 -100 0 0 {name=l123 sig_type=std_logic lab=low}
C {lab_pin.sym} 520 -100 0 0 {name=l124 sig_type=std_logic lab=vssa}
T {8 units of 0.5/10: saturated at 0.24 uA} 530 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1700 0 0 {name=M81 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 -1730 0 0 {name=l125 sig_type=std_logic lab=drain}
C {lab_pin.sym} 120 -1670 0 0 {name=l126 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 -1700 0 0 {name=l127 sig_type=std_logic lab=low}
C {lab_pin.sym} 120 -1700 0 0 {name=l128 sig_type=std_logic lab=vssa}
T {1/8 of M7 in the same units} 130 -1710 0 0 0.15 0.15 {}
T {acquisition OTA: own pair, 0.9 uA tail, outputs switched onto the hold node only while acquire is high} 900 400 0 0 0.25 0.25 {}
T {nmos side off by a lifted source and a grounded gate: this nmos leaks nanoamps at zero Vgs} 900 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MTA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {1:1 of MBM: 0.9 uA tail} 1330 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 270 0 0 {name=l153 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1320 330 0 0 {name=l154 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 300 0 0 {name=l155 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 1320 300 0 0 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MTS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {tail switch, L 1 um: small drop} 1330 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 70 0 0 {name=l157 sig_type=std_logic lab=fast_tail}
C {lab_pin.sym} 1320 130 0 0 {name=l158 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1280 100 0 0 {name=l159 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 1320 100 0 0 {name=l160 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MA1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {0.45 uA a side, L 4 um for matching} 930 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 70 0 0 {name=l161 sig_type=std_logic lab=aleft}
C {lab_pin.sym} 920 130 0 0 {name=l162 sig_type=std_logic lab=fast_tail}
C {lab_pin.sym} 880 100 0 0 {name=l163 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 100 0 0 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MA2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {as MA1} 1130 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 70 0 0 {name=l165 sig_type=std_logic lab=aright}
C {lab_pin.sym} 1120 130 0 0 {name=l166 sig_type=std_logic lab=fast_tail}
C {lab_pin.sym} 1080 100 0 0 {name=l167 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1120 100 0 0 {name=l168 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -900 0 0 {name=MA3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {diode load, same size as M5A: 1:1} 1330 -910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -930 0 0 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -870 0 0 {name=l170 sig_type=std_logic lab=aleft}
C {lab_pin.sym} 1280 -900 0 0 {name=l171 sig_type=std_logic lab=aleft}
C {lab_pin.sym} 1320 -900 0 0 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=MA4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {as MA3} 1530 -910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -930 0 0 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 -870 0 0 {name=l174 sig_type=std_logic lab=aright}
C {lab_pin.sym} 1480 -900 0 0 {name=l175 sig_type=std_logic lab=aright}
C {lab_pin.sym} 1520 -900 0 0 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=M5A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {1:1 copy of MA3} 930 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -730 0 0 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -670 0 0 {name=l178 sig_type=std_logic lab=left_fast}
C {lab_pin.sym} 880 -700 0 0 {name=l179 sig_type=std_logic lab=aleft}
C {lab_pin.sym} 920 -700 0 0 {name=l180 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=M6A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {as M5A} 1130 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -730 0 0 {name=l181 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -670 0 0 {name=l182 sig_type=std_logic lab=right_fast}
C {lab_pin.sym} 1080 -700 0 0 {name=l183 sig_type=std_logic lab=aright}
C {lab_pin.sym} 1120 -700 0 0 {name=l184 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MS5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {as MS6} 930 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -530 0 0 {name=l185 sig_type=std_logic lab=left_fast}
C {lab_pin.sym} 920 -470 0 0 {name=l186 sig_type=std_logic lab=fast_top}
C {lab_pin.sym} 880 -500 0 0 {name=l187 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 920 -500 0 0 {name=l188 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MS6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1120 -530 0 0 {name=l189 sig_type=std_logic lab=right_fast}
C {lab_pin.sym} 1120 -470 0 0 {name=l190 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1080 -500 0 0 {name=l191 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 1120 -500 0 0 {name=l192 sig_type=std_logic lab=vdda}
T {pmos switch: pA off, small charge} 1130 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M7AC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {as M8AC: same drop on both sides} 930 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -430 0 0 {name=l193 sig_type=std_logic lab=fast_top}
C {lab_pin.sym} 920 -370 0 0 {name=l194 sig_type=std_logic lab=fast}
C {lab_pin.sym} 880 -400 0 0 {name=l195 sig_type=std_logic lab=fast_top}
C {lab_pin.sym} 920 -400 0 0 {name=l196 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M8AC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1120 -430 0 0 {name=l197 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1120 -370 0 0 {name=l198 sig_type=std_logic lab=fast_drain}
C {lab_pin.sym} 1080 -400 0 0 {name=l199 sig_type=std_logic lab=fast_top}
C {lab_pin.sym} 1120 -400 0 0 {name=l200 sig_type=std_logic lab=vssa}
T {small: its gate charge lands on the hold node} 1130 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M7A l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {long nmos mirror, L 8 um: 1:1 into M8A} 930 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -330 0 0 {name=l201 sig_type=std_logic lab=fast}
C {lab_pin.sym} 920 -270 0 0 {name=l202 sig_type=std_logic lab=foot}
C {lab_pin.sym} 880 -300 0 0 {name=l203 sig_type=std_logic lab=fast}
C {lab_pin.sym} 920 -300 0 0 {name=l204 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M8A l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {as M7A} 1130 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -330 0 0 {name=l205 sig_type=std_logic lab=fast_drain}
C {lab_pin.sym} 1120 -270 0 0 {name=l206 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1080 -300 0 0 {name=l207 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1120 -300 0 0 {name=l208 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=MFT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {foot switch, wide: mV drop at 0.9 uA} 930 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -80 0 0 {name=l209 sig_type=std_logic lab=foot}
C {lab_pin.sym} 920 -20 0 0 {name=l210 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 -50 0 0 {name=l211 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 920 -50 0 0 {name=l212 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -50 0 0 {name=MLF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1120 -80 0 0 {name=l213 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -20 0 0 {name=l214 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1080 -50 0 0 {name=l215 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 1120 -50 0 0 {name=l216 sig_type=std_logic lab=vdda}
T {lifts the foot when off} 1130 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=MFG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -80 0 0 {name=l217 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1320 -20 0 0 {name=l218 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 -50 0 0 {name=l219 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 1320 -50 0 0 {name=l220 sig_type=std_logic lab=vssa}
T {grounds the gate when off} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -50 0 0 {name=MKD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -80 0 0 {name=l221 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1520 -20 0 0 {name=l222 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1480 -50 0 0 {name=l223 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 1520 -50 0 0 {name=l224 sig_type=std_logic lab=vssa}
T {dummy: cancels the charge of M8AC when acquisition ends} 1530 -60 0 0 0.15 0.15 {}
T {while held, the OTA input is shorted, so its output stays at the held level} -300 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MS1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {long and narrow: little charge onto sense} -270 290 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 270 0 0 {name=l225 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 330 0 0 {name=l226 sig_type=std_logic lab=sense}
C {lab_pin.sym} -320 300 0 0 {name=l227 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -280 300 0 0 {name=l228 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MS2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {as MS1} -70 290 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 270 0 0 {name=l229 sig_type=std_logic lab=sense}
C {lab_pin.sym} -80 330 0 0 {name=l230 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 300 0 0 {name=l231 sig_type=std_logic lab=hold}
C {lab_pin.sym} -80 300 0 0 {name=l232 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -700 0 0 {name=MHN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1720 -730 0 0 {name=l233 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1720 -670 0 0 {name=l234 sig_type=std_logic lab=held}
C {lab_pin.sym} 1680 -700 0 0 {name=l235 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1720 -700 0 0 {name=l236 sig_type=std_logic lab=vssa}
T {small: 0.1 mV step} 1730 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=MHP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {pmos half at twice the width of MHN} 1930 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -730 0 0 {name=l237 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1920 -670 0 0 {name=l238 sig_type=std_logic lab=held}
C {lab_pin.sym} 1880 -700 0 0 {name=l239 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1920 -700 0 0 {name=l240 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=MDN l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1720 -530 0 0 {name=l241 sig_type=std_logic lab=held}
C {lab_pin.sym} 1720 -470 0 0 {name=l242 sig_type=std_logic lab=held}
C {lab_pin.sym} 1680 -500 0 0 {name=l243 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1720 -500 0 0 {name=l244 sig_type=std_logic lab=vssa}
T {dummy} 1730 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=MDP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1920 -530 0 0 {name=l245 sig_type=std_logic lab=held}
C {lab_pin.sym} 1920 -470 0 0 {name=l246 sig_type=std_logic lab=held}
C {lab_pin.sym} 1880 -500 0 0 {name=l247 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1920 -500 0 0 {name=l248 sig_type=std_logic lab=vdda}
T {dummy} 1930 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -700 0 0 {name=CH model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=l249 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2100 -670 0 0 {name=l250 sig_type=std_logic lab=store}
T {4.4 pF to vdda, so the V-I gate follows supply ripple} 2115 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -500 0 0 {name=CHW model=cparasitic C=5f spiceprefix=X}
T {hold node wire, estimated} 2130 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -530 0 0 {name=l251 sig_type=std_logic lab=held}
C {lab_pin.sym} 2100 -470 0 0 {name=l252 sig_type=std_logic lab=vssa}
T {null: degenerated pmos V-I, then a 1:1 nmos mirror onto inn} 1900 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2300 -800 0 0 {name=RDEG w=0.5u l=20.19u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -830 0 0 {name=l253 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2300 -770 0 0 {name=l254 sig_type=std_logic lab=source}
T {60 kohm: 13 uS, 0 to 6 uA at 1.08 V and 0 C} 2315 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MVI l=1u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.2p ad=15.2p ps=122.12u pd=81.52u}
C {lab_pin.sym} 2320 -630 0 0 {name=l255 sig_type=std_logic lab=source}
C {lab_pin.sym} 2320 -570 0 0 {name=l256 sig_type=std_logic lab=diode}
C {lab_pin.sym} 2280 -600 0 0 {name=l257 sig_type=std_logic lab=held}
C {lab_pin.sym} 2320 -600 0 0 {name=l258 sig_type=std_logic lab=source}
T {wide, own well: low Vsg widens the range} 2330 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {diode, same size as MNU: 1:1} 2330 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -430 0 0 {name=l259 sig_type=std_logic lab=diode}
C {lab_pin.sym} 2320 -370 0 0 {name=l260 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2280 -400 0 0 {name=l261 sig_type=std_logic lab=diode}
C {lab_pin.sym} 2320 -400 0 0 {name=l262 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -400 0 0 {name=MNU l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2520 -430 0 0 {name=l263 sig_type=std_logic lab=null_sink}
C {lab_pin.sym} 2520 -370 0 0 {name=l264 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2480 -400 0 0 {name=l265 sig_type=std_logic lab=diode}
C {lab_pin.sym} 2520 -400 0 0 {name=l266 sig_type=std_logic lab=vssa}
T {0.1 V saturation with inn at 0.3 V} 2530 -410 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 500 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -260 500 0 0 {name=l267 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -340 500 0 0 {name=l268 sig_type=std_logic lab=hold}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 500 0 0 {name=XI1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 500 0 0 {name=l269 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} -140 500 0 0 {name=l270 sig_type=std_logic lab=acquire}
C {sg13g2_pr/rhigh.sym} 2100 -300 0 0 {name=RZ w=0.5u l=80u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -330 0 0 {name=l271 sig_type=std_logic lab=store}
C {lab_pin.sym} 2100 -270 0 0 {name=l272 sig_type=std_logic lab=held}
T {0.24 Mohm in series with CH: zero near 150 kHz, lead at the 400 kHz crossover} 2115 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MZN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2120 -130 0 0 {name=l273 sig_type=std_logic lab=store}
C {lab_pin.sym} 2120 -70 0 0 {name=l274 sig_type=std_logic lab=held}
C {lab_pin.sym} 2080 -100 0 0 {name=l275 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 2120 -100 0 0 {name=l276 sig_type=std_logic lab=vssa}
T {shorts RZ while acquiring, as the hold switch} 2130 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MZP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2320 -130 0 0 {name=l277 sig_type=std_logic lab=held}
C {lab_pin.sym} 2320 -70 0 0 {name=l278 sig_type=std_logic lab=store}
C {lab_pin.sym} 2280 -100 0 0 {name=l279 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 2320 -100 0 0 {name=l280 sig_type=std_logic lab=vdda}

