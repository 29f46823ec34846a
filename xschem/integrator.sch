v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=inn}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vcm}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=soft_rst}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=hard_rst}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=connect}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=acquire}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=bias}
C {iopin.sym} -600 -480 0 0 {name=p9 lab=vdda}
C {iopin.sym} -600 -440 0 0 {name=p10 lab=vssa}
T {fujin-tally integrator: two-stage Miller OTA, Cf of four 1.1 pF units, soft and hard reset} -600 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -280 -330 0 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -270 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -320 -300 0 0 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -300 0 0 {name=l14 sig_type=std_logic lab=vssa}
T {10 uA reference diode} -270 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MB1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -80 -330 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -270 0 0 {name=l16 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -120 -300 0 0 {name=l17 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 -300 0 0 {name=l18 sig_type=std_logic lab=vssa}
T {copy into pmos diode} -70 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MB2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} -80 -530 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -470 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -120 -500 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -500 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {Vsg 0.5 V at 10 uA} -70 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -100 -150 0 0 {name=CB0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -100 -120 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {bias line} -85 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 120 -530 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -470 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -500 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 -500 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {tail 10 uA} 130 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 120 -330 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -270 0 0 {name=l30 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 80 -300 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -300 0 0 {name=l32 sig_type=std_logic lab=tail}
T {gm 110 uS near weak inversion, 0.35 mV sigma} 130 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {as M1} 330 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -330 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -270 0 0 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 280 -300 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -300 0 0 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M3 l=3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 120 -130 0 0 {name=l37 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 120 -70 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 -100 0 0 {name=l39 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 120 -100 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {long load, low gm against pair} 130 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
T {mirror load, as M3} 330 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 320 -70 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 -100 0 0 {name=l43 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 320 -100 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 50 0 0 {name=CO1 model=cparasitic C=5f spiceprefix=X}
T {first-stage wire, estimated} 330 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 20 0 0 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 300 80 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=ML l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 520 -530 0 0 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -470 0 0 {name=l48 sig_type=std_logic lab=drive}
C {lab_pin.sym} 480 -500 0 0 {name=l49 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -500 0 0 {name=l50 sig_type=std_logic lab=vdda}
T {80 uA: sources the 50 uA high-range peak} 530 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 520 -130 0 0 {name=l51 sig_type=std_logic lab=drive}
C {lab_pin.sym} 520 -70 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 -100 0 0 {name=l53 sig_type=std_logic lab=o1}
C {lab_pin.sym} 520 -100 0 0 {name=l54 sig_type=std_logic lab=vssa}
T {gm 1 mS, second pole above 150 MHz} 530 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RZ w=1u l=5.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l55 sig_type=std_logic lab=o1}
C {lab_pin.sym} 700 -270 0 0 {name=l56 sig_type=std_logic lab=zero}
T {1.5 kohm cancels the right-half-plane zero} 715 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CC model=cap_cmim w=21.6u l=21.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l57 sig_type=std_logic lab=zero}
C {lab_pin.sym} 700 -70 0 0 {name=l58 sig_type=std_logic lab=drive}
T {0.7 pF, GBW 20 MHz} 715 -110 0 0 0.15 0.15 {}
C {vsource.sym} 900 -300 0 0 {name=VLOOP value="0" savecurrent=false}
C {lab_pin.sym} 900 -330 0 0 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 -270 0 0 {name=l60 sig_type=std_logic lab=drive}
T {0 V loop-gain probe, a wire except in the stability bench} 930 -310 0 0 0.15 0.15 {}
T {units shorted to inn while connect is low, so the servo sees R*Cunit in both ranges} 1100 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=C0 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l61 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1100 -270 0 0 {name=l62 sig_type=std_logic lab=out}
T {1.1 pF unit, always across} 1115 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=C1 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l63 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 -270 0 0 {name=l64 sig_type=std_logic lab=units}
T {high-range units} 1315 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=C2 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
T {as C1} 1530 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -330 0 0 {name=l65 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1500 -270 0 0 {name=l66 sig_type=std_logic lab=units}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=C3 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
T {as C1} 1730 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -330 0 0 {name=l67 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1700 -270 0 0 {name=l68 sig_type=std_logic lab=units}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=MCN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 1320 -80 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -20 0 0 {name=l70 sig_type=std_logic lab=units}
C {lab_pin.sym} 1280 -50 0 0 {name=l71 sig_type=std_logic lab=connect}
C {lab_pin.sym} 1320 -50 0 0 {name=l72 sig_type=std_logic lab=vssa}
T {200 ohm against 3.3 pF} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -50 0 0 {name=MCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {pmos half at twice the width of MCN} 1530 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -80 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -20 0 0 {name=l74 sig_type=std_logic lab=units}
C {lab_pin.sym} 1480 -50 0 0 {name=l75 sig_type=std_logic lab=connect_b}
C {lab_pin.sym} 1520 -50 0 0 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -50 0 0 {name=MSH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 -80 0 0 {name=l77 sig_type=std_logic lab=units}
C {lab_pin.sym} 1720 -20 0 0 {name=l78 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1680 -50 0 0 {name=l79 sig_type=std_logic lab=connect_b}
C {lab_pin.sym} 1720 -50 0 0 {name=l80 sig_type=std_logic lab=vssa}
T {keeps the units empty} 1730 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MHN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1120 170 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 230 0 0 {name=l82 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 200 0 0 {name=l83 sig_type=std_logic lab=hard_rst}
C {lab_pin.sym} 1120 200 0 0 {name=l84 sig_type=std_logic lab=vssa}
T {1 kohm, 4.4 pF empty in 5 ns} 1130 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MHP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {pmos half at twice the width of MHN} 1330 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 170 0 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 230 0 0 {name=l86 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1280 200 0 0 {name=l87 sig_type=std_logic lab=hard_rst_b}
C {lab_pin.sym} 1320 200 0 0 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {small: in series with 2 Mohm} 1130 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 420 0 0 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 480 0 0 {name=l90 sig_type=std_logic lab=soft}
C {lab_pin.sym} 1080 450 0 0 {name=l91 sig_type=std_logic lab=soft_rst}
C {lab_pin.sym} 1120 450 0 0 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 450 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {pmos half at twice the width of MSN} 1330 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 420 0 0 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 480 0 0 {name=l94 sig_type=std_logic lab=soft}
C {lab_pin.sym} 1280 450 0 0 {name=l95 sig_type=std_logic lab=soft_rst_b}
C {lab_pin.sym} 1320 450 0 0 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 1500 450 0 0 {name=RSOFT w=0.5u l=676.3u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 420 0 0 {name=l97 sig_type=std_logic lab=soft}
C {lab_pin.sym} 1500 480 0 0 {name=l98 sig_type=std_logic lab=inn}
T {2 Mohm, R*Cunit 2.2 us} 1515 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {small: in series with 100 kohm} 1130 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 670 0 0 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 730 0 0 {name=l100 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1080 700 0 0 {name=l101 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 1120 700 0 0 {name=l102 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {pmos half at twice the width of MAN} 1330 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 670 0 0 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 730 0 0 {name=l104 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1280 700 0 0 {name=l105 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 1320 700 0 0 {name=l106 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 1500 700 0 0 {name=RACQ w=0.5u l=33.72u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 670 0 0 {name=l107 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1500 730 0 0 {name=l108 sig_type=std_logic lab=inn}
T {100 kohm while acquire is high} 1515 690 0 0 0.15 0.15 {}
T {start-up clamp: inn stays within 0.6 V of out; off whenever out is above inn} 1700 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MCL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 170 0 0 {name=l109 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1720 230 0 0 {name=l110 sig_type=std_logic lab=out}
C {lab_pin.sym} 1680 200 0 0 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 200 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {start-up clamp} 1730 190 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 300 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -260 300 0 0 {name=l113 sig_type=std_logic lab=connect_b}
C {lab_pin.sym} -340 300 0 0 {name=l114 sig_type=std_logic lab=connect}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 300 0 0 {name=XI1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -60 300 0 0 {name=l115 sig_type=std_logic lab=hard_rst_b}
C {lab_pin.sym} -140 300 0 0 {name=l116 sig_type=std_logic lab=hard_rst}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 300 0 0 {name=XI2 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 140 300 0 0 {name=l117 sig_type=std_logic lab=soft_rst_b}
C {lab_pin.sym} 60 300 0 0 {name=l118 sig_type=std_logic lab=soft_rst}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 300 0 0 {name=XI3 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 340 300 0 0 {name=l119 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 260 300 0 0 {name=l120 sig_type=std_logic lab=acquire}
C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=CINN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 0 {name=l121 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1900 -270 0 0 {name=l122 sig_type=std_logic lab=vssa}
T {input wire} 1915 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=COUT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l123 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 30 0 0 {name=l124 sig_type=std_logic lab=vssa}
T {output wire} 1915 -10 0 0 0.15 0.15 {}
