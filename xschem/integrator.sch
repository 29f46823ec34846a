v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator: charge integrator of the energy branch} -160 -620 0 0 0.5 0.5 {}
T {Two-stage Miller OTA, Cf of four 1.1 pF units, soft and hard reset, acquisition resistor} -160 -580 0 0 0.25 0.25 {}
T {10 uA reference diode} 25 212 0 1 0.18 0.18 {}
T {copy into the PMOS diode} 295 212 0 0 0.18 0.18 {}
T {VSG 0.5 V at 10 uA} 20 -310 0 0 0.18 0.18 {}
T {bias line} 455 -190 0 0 0.18 0.18 {}
T {tail 10 uA} 835 -258 0 0 0.18 0.18 {}
T {gm 110 uS near weak inversion, 0.35 mV sigma} 290 -60 0 0 0.18 0.18 {}
T {long load, low gm against the pair} 585 212 0 1 0.18 0.18 {}
T {80 uA: sources the 50 uA high-range peak} 1040 -300 0 0 0.18 0.18 {}
T {gm 1 mS, second pole above 150 MHz} 1060 275 0 0 0.18 0.18 {}
T {first-stage wire, estimated} 930 325 0 0 0.18 0.18 {}
T {1.5 kohm cancels the right-half-plane zero} 960 -80 0 0 0.18 0.18 {}
T {0.7 pF, GBW 20 MHz} 995 162 0 0 0.18 0.18 {}
T {0 V loop-gain probe, a wire except in the stability bench} 1200 50 0 0 0.18 0.18 {}
T {1.1 pF unit, always across} 1360 -390 0 0 0.18 0.18 {}
T {units shorted to inn while connect is low,} 1480 -560 0 0 0.18 0.18 {}
T {so the servo sees R*Cunit in both ranges} 1480 -540 0 0 0.18 0.18 {}
T {high-range units} 1480 -440 0 0 0.18 0.18 {}
T {keeps the units empty} 1770 -445 0 0 0.18 0.18 {}
T {200 ohm against 3.3 pF} 1520 -110 0 0 0.18 0.18 {}
T {PMOS half at twice the width} 1820 -95 0 0 0.18 0.18 {}
T {1 kohm, 4.4 pF empty in 5 ns} 2020 -110 0 0 0.18 0.18 {}
T {PMOS half at twice the width} 2320 -95 0 0 0.18 0.18 {}
T {small: in series with 2 Mohm} 2520 -110 0 0 0.18 0.18 {}
T {PMOS half at twice the width} 2820 -95 0 0 0.18 0.18 {}
T {2 Mohm, R*Cunit 2.2 us} 2790 -420 0 0 0.18 0.18 {}
T {small: in series with 100 kohm} 3020 -110 0 0 0.18 0.18 {}
T {PMOS half at twice the width} 3320 -95 0 0 0.18 0.18 {}
T {100 kohm while acquire is high} 3290 -420 0 0 0.18 0.18 {}
T {start-up clamp: inn stays within 0.6 V of out, off whenever out is above inn} 3420 -130 0 0 0.18 0.18 {}
T {input wire} 3780 -388 0 0 0.18 0.18 {}
T {output wire} 3720 -28 0 0 0.18 0.18 {}
N -160 -320 1160 -320 {lab=vdda}
N -160 300 1160 300 {lab=vssa}
N -160 -40 -120 -40 {lab=vcm}
N 80 220 80 250 {lab=vssa}
N 80 250 80 300 {lab=vssa}
N 240 220 240 250 {lab=vssa}
N 240 250 240 300 {lab=vssa}
N 240 -280 240 -250 {lab=vdda}
N 240 -320 240 -280 {lab=vdda}
N -160 170 80 170 {lab=bias}
N 80 170 80 190 {lab=bias}
N 120 220 200 220 {lab=bias}
N 80 170 160 170 {lab=bias}
N 160 170 160 220 {lab=bias}
N 240 -220 240 190 {lab=pbias}
N 180 -250 200 -250 {lab=pbias}
N 180 -250 180 -200 {lab=pbias}
N 180 -200 240 -200 {lab=pbias}
N 440 -320 440 -260 {lab=vdda}
N 440 -200 440 -150 {lab=pbias}
N 240 -150 440 -150 {lab=pbias}
N 780 -280 780 -250 {lab=vdda}
N 780 -320 780 -280 {lab=vdda}
N 780 -220 780 -170 {lab=tail}
N 640 -170 880 -170 {lab=tail}
N 640 -130 640 -100 {lab=tail}
N 640 -170 640 -130 {lab=tail}
N 880 -130 880 -100 {lab=tail}
N 880 -170 880 -130 {lab=tail}
N -160 -100 600 -100 {lab=inn}
N 640 220 640 250 {lab=vssa}
N 640 250 640 300 {lab=vssa}
N 880 220 880 250 {lab=vssa}
N 880 250 880 300 {lab=vssa}
N 640 -70 640 190 {lab=o1n}
N 880 -70 880 190 {lab=o1}
N 680 220 840 220 {lab=o1n}
N 640 170 760 170 {lab=o1n}
N 760 170 760 220 {lab=o1n}
N 1120 -280 1120 -250 {lab=vdda}
N 1120 -320 1120 -280 {lab=vdda}
N 1120 220 1120 250 {lab=vssa}
N 1120 250 1120 300 {lab=vssa}
N 1120 -220 1120 190 {lab=drive}
N 880 170 1040 170 {lab=o1}
N 1040 170 1040 220 {lab=o1}
N 1040 220 1080 220 {lab=o1}
N 990 170 990 220 {lab=o1}
N 990 280 990 300 {lab=vssa}
N 880 -40 980 -40 {lab=o1}
N 980 20 980 60 {lab=zero}
N 980 120 980 140 {lab=drive}
N 980 140 1120 140 {lab=drive}
N 1120 20 1240 20 {lab=drive}
N 1240 -10 1240 20 {lab=drive}
N 1240 -100 1240 -70 {lab=out}
N -100 -460 -100 -100 {lab=inn}
N -100 -460 3580 -460 {lab=inn}
N 1240 -100 3760 -100 {lab=out}
N 1400 -460 1400 -310 {lab=inn}
N 1400 -250 1400 -100 {lab=out}
N 1500 -460 1500 -410 {lab=inn}
N 1500 -350 1500 -320 {lab=units}
N 1580 -460 1580 -410 {lab=inn}
N 1580 -350 1580 -320 {lab=units}
N 1660 -460 1660 -410 {lab=inn}
N 1660 -350 1660 -320 {lab=units}
N 1500 -320 1800 -320 {lab=units}
N 1720 -390 1760 -390 {lab=vssa}
N 1760 -460 1760 -420 {lab=inn}
N 1760 -360 1760 -320 {lab=units}
N 1570 -180 1600 -180 {lab=vssa}
N 1940 -180 1970 -180 {lab=vdda}
N 1600 -210 1940 -210 {lab=units}
N 1600 -150 1940 -150 {lab=out}
N 1770 -150 1770 -100 {lab=out}
N 1770 -320 1770 -210 {lab=units}
N 2070 -180 2100 -180 {lab=vssa}
N 2440 -180 2470 -180 {lab=vdda}
N 2100 -210 2440 -210 {lab=inn}
N 2100 -150 2440 -150 {lab=out}
N 2270 -150 2270 -100 {lab=out}
N 2270 -460 2270 -210 {lab=inn}
N 2570 -180 2600 -180 {lab=vssa}
N 2940 -180 2970 -180 {lab=vdda}
N 2600 -210 2940 -210 {lab=soft}
N 2600 -150 2940 -150 {lab=out}
N 2770 -150 2770 -100 {lab=out}
N 2770 -310 2770 -210 {lab=soft}
N 2770 -460 2770 -370 {lab=inn}
N 3070 -180 3100 -180 {lab=vssa}
N 3440 -180 3470 -180 {lab=vdda}
N 3100 -210 3440 -210 {lab=fast}
N 3100 -150 3440 -150 {lab=out}
N 3270 -150 3270 -100 {lab=out}
N 3270 -310 3270 -210 {lab=fast}
N 3270 -460 3270 -370 {lab=inn}
N 3580 -280 3620 -280 {lab=vdda}
N 3580 -460 3580 -310 {lab=inn}
N 3580 -250 3580 -100 {lab=out}
N 3520 -280 3540 -280 {lab=out}
N 3520 -280 3520 -160 {lab=out}
N 3520 -160 3580 -160 {lab=out}
N 3720 -460 3720 -410 {lab=inn}
N 3580 -460 3720 -460 {lab=inn}
N 3660 -100 3660 -50 {lab=out}
N -160 440 80 440 {lab=soft_rst}
N 160 440 260 440 {lab=soft_rst_b}
N -160 520 80 520 {lab=hard_rst}
N 160 520 260 520 {lab=hard_rst_b}
N -160 600 80 600 {lab=connect}
N 160 600 260 600 {lab=connect_b}
N -160 680 80 680 {lab=acquire}
N 160 680 260 680 {lab=acquire_b}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=inn}
C {ipin.sym} -160 -40 0 0 {name=p2 lab=vcm}
C {opin.sym} 3760 -100 0 0 {name=p3 lab=out}
C {ipin.sym} -160 440 0 0 {name=p4 lab=soft_rst}
C {ipin.sym} -160 520 0 0 {name=p5 lab=hard_rst}
C {ipin.sym} -160 600 0 0 {name=p6 lab=connect}
C {ipin.sym} -160 680 0 0 {name=p7 lab=acquire}
C {ipin.sym} -160 170 0 0 {name=p8 lab=bias}
C {iopin.sym} -160 -320 0 1 {name=p9 lab=vdda}
C {iopin.sym} -160 300 0 1 {name=p10 lab=vssa}
C {lab_pin.sym} -120 -40 0 1 {name=l1 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 1 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 220 0 0 {name=MB1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -250 0 0 {name=MB2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 180 -250 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {sg13g2_pr/cap_cpara.sym} 440 -230 2 0 {name=CB0 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -250 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 740 -250 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 700 -170 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 1 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 920 -100 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 1 {name=M3 l=3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 220 0 0 {name=M4 l=3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_wire.sym} 640 60 1 0 {name=l6 sig_type=std_logic lab=o1n}
C {lab_wire.sym} 880 60 1 0 {name=l7 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=ML l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 1080 -250 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 1120 -80 1 0 {name=l9 sig_type=std_logic lab=drive}
C {sg13g2_pr/cap_cpara.sym} 990 250 0 0 {name=CO1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 -10 0 0 {name=RZ w=1u l=5.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 980 90 0 0 {name=CC model=cap_cmim w=21.6u l=21.6u m=1 spiceprefix=X}
C {lab_wire.sym} 980 40 1 0 {name=l10 sig_type=std_logic lab=zero}
C {vsource.sym} 1240 -40 0 0 {name=VLOOP value="0" savecurrent=false}
C {lab_wire.sym} 1300 -460 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_wire.sym} 1300 -100 0 0 {name=l12 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1400 -280 0 0 {name=C0 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -380 0 0 {name=C1 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 -380 0 0 {name=C2 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1660 -380 0 0 {name=C3 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_wire.sym} 1560 -320 0 0 {name=l13 sig_type=std_logic lab=units}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -390 2 0 {name=MSH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 -390 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1800 -390 0 1 {name=l15 sig_type=std_logic lab=connect_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -180 2 0 {name=MCN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -180 2 1 {name=MCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1570 -180 0 0 {name=l16 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1970 -180 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 -180 0 1 {name=l18 sig_type=std_logic lab=connect}
C {lab_pin.sym} 1900 -180 0 0 {name=l19 sig_type=std_logic lab=connect_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -180 2 0 {name=MHN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -180 2 1 {name=MHP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 2070 -180 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2470 -180 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2140 -180 0 1 {name=l22 sig_type=std_logic lab=hard_rst}
C {lab_pin.sym} 2400 -180 0 0 {name=l23 sig_type=std_logic lab=hard_rst_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -180 2 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -180 2 1 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2570 -180 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2970 -180 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 -180 0 1 {name=l26 sig_type=std_logic lab=soft_rst}
C {lab_pin.sym} 2900 -180 0 0 {name=l27 sig_type=std_logic lab=soft_rst_b}
C {sg13g2_pr/rhigh.sym} 2770 -340 2 0 {name=RSOFT w=0.5u l=676.3u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2770 -280 1 0 {name=l28 sig_type=std_logic lab=soft}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -180 2 0 {name=MAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -180 2 1 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3070 -180 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3470 -180 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3140 -180 0 1 {name=l31 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 3400 -180 0 0 {name=l32 sig_type=std_logic lab=acquire_b}
C {sg13g2_pr/rhigh.sym} 3270 -340 2 0 {name=RACQ w=0.5u l=33.72u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3270 -280 1 0 {name=l33 sig_type=std_logic lab=fast}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -280 0 0 {name=MCL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 -280 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 3720 -380 0 0 {name=CINN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3720 -350 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3660 -20 0 0 {name=COUT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3660 10 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 440 0 0 {name=XI2 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 260 440 0 1 {name=l37 sig_type=std_logic lab=soft_rst_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 520 0 0 {name=XI1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 260 520 0 1 {name=l38 sig_type=std_logic lab=hard_rst_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 600 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 260 600 0 1 {name=l39 sig_type=std_logic lab=connect_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 680 0 0 {name=XI3 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 260 680 0 1 {name=l40 sig_type=std_logic lab=acquire_b}
