v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_dac: 4-bit reference DAC} -160 -1560 0 0 0.5 0.5 {}
T {idac into a 16-tap rppd string, binary NMOS pass-gate tree, 500 kohm and 2 pF low-pass to vref} -160 -1520 0 0 0.25 0.25 {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -160 2160 0 0 0.2 0.2 {}
T {300 ohm: 6 mV a step, R1 to R15 matched} -100 -228 0 0 0.18 0.18 {}
T {8.5 kohm base and MB: 0.20 V at 20 uA} -100 -148 0 0 0.18 0.18 {}
T {MB in triode, 30 mV: rises at ss, 70 C and 1.08 V, where the sink's cascode needs more room} -160 60 0 0 0.18 0.18 {}
T {pass gate, VGS 0.9 V, no DC current; every switch as MS0_0a} 280 -70 0 0 0.18 0.18 {}
T {500 kohm low-pass} 1710 872 0 0 0.18 0.18 {}
T {2 pF: 160 kHz, keeps ripple off vref} 2040 1080 0 0 0.18 0.18 {}
T {route to reg_amp} 2235 1015 0 0 0.18 0.18 {}
T {bit inverter, minimum size} 195 1142 0 0 0.18 0.18 {}
N -160 1040 2300 1040 {lab=vssa}
N -160 -1400 200 -1400 {lab=idac}
N 200 -1400 200 -1370 {lab=idac}
N 200 -1310 200 -1290 {lab=t14}
N 200 -1230 200 -1210 {lab=t13}
N 200 -1150 200 -1130 {lab=t12}
N 200 -1070 200 -1050 {lab=t11}
N 200 -990 200 -970 {lab=t10}
N 200 -910 200 -890 {lab=t9}
N 200 -830 200 -810 {lab=t8}
N 200 -750 200 -730 {lab=t7}
N 200 -670 200 -650 {lab=t6}
N 200 -590 200 -570 {lab=t5}
N 200 -510 200 -490 {lab=t4}
N 200 -430 200 -410 {lab=t3}
N 200 -350 200 -330 {lab=t2}
N 200 -270 200 -250 {lab=t1}
N 200 -190 200 -170 {lab=t0}
N 200 -110 200 -90 {lab=#net1}
N 200 -30 200 1040 {lab=vssa}
N 200 -60 240 -60 {lab=vssa}
N 240 -60 240 -30 {lab=vssa}
N 200 -30 240 -30 {lab=vssa}
N 200 -1400 3200 -1400 {lab=idac}
N 3200 -1400 3200 -30 {lab=idac}
N 200 -180 500 -180 {lab=t0}
N 500 -180 500 -30 {lab=t0}
N 200 -260 680 -260 {lab=t1}
N 680 -260 680 -30 {lab=t1}
N 200 -340 860 -340 {lab=t2}
N 860 -340 860 -30 {lab=t2}
N 200 -420 1040 -420 {lab=t3}
N 1040 -420 1040 -30 {lab=t3}
N 200 -500 1220 -500 {lab=t4}
N 1220 -500 1220 -30 {lab=t4}
N 200 -580 1400 -580 {lab=t5}
N 1400 -580 1400 -30 {lab=t5}
N 200 -660 1580 -660 {lab=t6}
N 1580 -660 1580 -30 {lab=t6}
N 200 -740 1760 -740 {lab=t7}
N 1760 -740 1760 -30 {lab=t7}
N 200 -820 1940 -820 {lab=t8}
N 1940 -820 1940 -30 {lab=t8}
N 200 -900 2120 -900 {lab=t9}
N 2120 -900 2120 -30 {lab=t9}
N 200 -980 2300 -980 {lab=t10}
N 2300 -980 2300 -30 {lab=t10}
N 200 -1060 2480 -1060 {lab=t11}
N 2480 -1060 2480 -30 {lab=t11}
N 200 -1140 2660 -1140 {lab=t12}
N 2660 -1140 2660 -30 {lab=t12}
N 200 -1220 2840 -1220 {lab=t13}
N 2840 -1220 2840 -30 {lab=t13}
N 200 -1300 3020 -1300 {lab=t14}
N 3020 -1300 3020 -30 {lab=t14}
N 500 0 550 0 {lab=vssa}
N 550 -45 550 0 {lab=vssa}
N 680 0 730 0 {lab=vssa}
N 730 -45 730 0 {lab=vssa}
N 860 0 910 0 {lab=vssa}
N 910 -45 910 0 {lab=vssa}
N 1040 0 1090 0 {lab=vssa}
N 1090 -45 1090 0 {lab=vssa}
N 1220 0 1270 0 {lab=vssa}
N 1270 -45 1270 0 {lab=vssa}
N 1400 0 1450 0 {lab=vssa}
N 1450 -45 1450 0 {lab=vssa}
N 1580 0 1630 0 {lab=vssa}
N 1630 -45 1630 0 {lab=vssa}
N 1760 0 1810 0 {lab=vssa}
N 1810 -45 1810 0 {lab=vssa}
N 1940 0 1990 0 {lab=vssa}
N 1990 -45 1990 0 {lab=vssa}
N 2120 0 2170 0 {lab=vssa}
N 2170 -45 2170 0 {lab=vssa}
N 2300 0 2350 0 {lab=vssa}
N 2350 -45 2350 0 {lab=vssa}
N 2480 0 2530 0 {lab=vssa}
N 2530 -45 2530 0 {lab=vssa}
N 2660 0 2710 0 {lab=vssa}
N 2710 -45 2710 0 {lab=vssa}
N 2840 0 2890 0 {lab=vssa}
N 2890 -45 2890 0 {lab=vssa}
N 3020 0 3070 0 {lab=vssa}
N 3070 -45 3070 0 {lab=vssa}
N 3200 0 3250 0 {lab=vssa}
N 3250 -45 3250 0 {lab=vssa}
N 440 -45 3250 -45 {lab=vssa}
N 500 30 500 70 {lab=m0_0}
N 500 70 680 70 {lab=m0_0}
N 680 30 680 70 {lab=m0_0}
N 590 70 590 210 {lab=m0_0}
N 860 30 860 70 {lab=m0_1}
N 860 70 1040 70 {lab=m0_1}
N 1040 30 1040 70 {lab=m0_1}
N 950 70 950 210 {lab=m0_1}
N 1220 30 1220 70 {lab=m0_2}
N 1220 70 1400 70 {lab=m0_2}
N 1400 30 1400 70 {lab=m0_2}
N 1310 70 1310 210 {lab=m0_2}
N 1580 30 1580 70 {lab=m0_3}
N 1580 70 1760 70 {lab=m0_3}
N 1760 30 1760 70 {lab=m0_3}
N 1670 70 1670 210 {lab=m0_3}
N 1940 30 1940 70 {lab=m0_4}
N 1940 70 2120 70 {lab=m0_4}
N 2120 30 2120 70 {lab=m0_4}
N 2030 70 2030 210 {lab=m0_4}
N 2300 30 2300 70 {lab=m0_5}
N 2300 70 2480 70 {lab=m0_5}
N 2480 30 2480 70 {lab=m0_5}
N 2390 70 2390 210 {lab=m0_5}
N 2660 30 2660 70 {lab=m0_6}
N 2660 70 2840 70 {lab=m0_6}
N 2840 30 2840 70 {lab=m0_6}
N 2750 70 2750 210 {lab=m0_6}
N 3020 30 3020 70 {lab=m0_7}
N 3020 70 3200 70 {lab=m0_7}
N 3200 30 3200 70 {lab=m0_7}
N 3110 70 3110 210 {lab=m0_7}
N 590 240 640 240 {lab=vssa}
N 640 195 640 240 {lab=vssa}
N 950 240 1000 240 {lab=vssa}
N 1000 195 1000 240 {lab=vssa}
N 1310 240 1360 240 {lab=vssa}
N 1360 195 1360 240 {lab=vssa}
N 1670 240 1720 240 {lab=vssa}
N 1720 195 1720 240 {lab=vssa}
N 2030 240 2080 240 {lab=vssa}
N 2080 195 2080 240 {lab=vssa}
N 2390 240 2440 240 {lab=vssa}
N 2440 195 2440 240 {lab=vssa}
N 2750 240 2800 240 {lab=vssa}
N 2800 195 2800 240 {lab=vssa}
N 3110 240 3160 240 {lab=vssa}
N 3160 195 3160 240 {lab=vssa}
N 530 195 3160 195 {lab=vssa}
N 590 270 590 310 {lab=m1_0}
N 590 310 950 310 {lab=m1_0}
N 950 270 950 310 {lab=m1_0}
N 770 310 770 450 {lab=m1_0}
N 1310 270 1310 310 {lab=m1_1}
N 1310 310 1670 310 {lab=m1_1}
N 1670 270 1670 310 {lab=m1_1}
N 1490 310 1490 450 {lab=m1_1}
N 2030 270 2030 310 {lab=m1_2}
N 2030 310 2390 310 {lab=m1_2}
N 2390 270 2390 310 {lab=m1_2}
N 2210 310 2210 450 {lab=m1_2}
N 2750 270 2750 310 {lab=m1_3}
N 2750 310 3110 310 {lab=m1_3}
N 3110 270 3110 310 {lab=m1_3}
N 2930 310 2930 450 {lab=m1_3}
N 770 480 820 480 {lab=vssa}
N 820 435 820 480 {lab=vssa}
N 1490 480 1540 480 {lab=vssa}
N 1540 435 1540 480 {lab=vssa}
N 2210 480 2260 480 {lab=vssa}
N 2260 435 2260 480 {lab=vssa}
N 2930 480 2980 480 {lab=vssa}
N 2980 435 2980 480 {lab=vssa}
N 710 435 2980 435 {lab=vssa}
N 770 510 770 550 {lab=m2_0}
N 770 550 1490 550 {lab=m2_0}
N 1490 510 1490 550 {lab=m2_0}
N 1130 550 1130 690 {lab=m2_0}
N 2210 510 2210 550 {lab=m2_1}
N 2210 550 2930 550 {lab=m2_1}
N 2930 510 2930 550 {lab=m2_1}
N 2570 550 2570 690 {lab=m2_1}
N 1130 720 1180 720 {lab=vssa}
N 1180 675 1180 720 {lab=vssa}
N 2570 720 2620 720 {lab=vssa}
N 2620 675 2620 720 {lab=vssa}
N 1070 675 2620 675 {lab=vssa}
N 1130 750 1130 790 {lab=tap}
N 1130 790 2570 790 {lab=tap}
N 2570 750 2570 790 {lab=tap}
N 1850 790 1850 850 {lab=tap}
N 1850 820 1970 820 {lab=tap}
N 1970 880 1970 1040 {lab=vssa}
N 1850 910 1850 940 {lab=vref}
N 1850 940 2400 940 {lab=vref}
N 2100 1000 2100 1040 {lab=vssa}
N 2220 1000 2220 1040 {lab=vssa}
N 140 1120 140 1150 {lab=vdda}
N 140 1270 140 1300 {lab=vssa}
N 140 1100 140 1120 {lab=vdda}
N 140 1300 140 1320 {lab=vssa}
N 100 1150 100 1270 {lab=code0}
N -160 1210 100 1210 {lab=code0}
N 140 1180 140 1240 {lab=code0_b}
N 140 1210 280 1210 {lab=code0_b}
N 140 1380 140 1410 {lab=vdda}
N 140 1530 140 1560 {lab=vssa}
N 140 1360 140 1380 {lab=vdda}
N 140 1560 140 1580 {lab=vssa}
N 100 1410 100 1530 {lab=code1}
N -160 1470 100 1470 {lab=code1}
N 140 1440 140 1500 {lab=code1_b}
N 140 1470 280 1470 {lab=code1_b}
N 140 1640 140 1670 {lab=vdda}
N 140 1790 140 1820 {lab=vssa}
N 140 1620 140 1640 {lab=vdda}
N 140 1820 140 1840 {lab=vssa}
N 100 1670 100 1790 {lab=code2}
N -160 1730 100 1730 {lab=code2}
N 140 1700 140 1760 {lab=code2_b}
N 140 1730 280 1730 {lab=code2_b}
N 140 1900 140 1930 {lab=vdda}
N 140 2050 140 2080 {lab=vssa}
N 140 1880 140 1900 {lab=vdda}
N 140 2080 140 2100 {lab=vssa}
N 100 1930 100 2050 {lab=code3}
N -160 1990 100 1990 {lab=code3}
N 140 1960 140 2020 {lab=code3_b}
N 140 1990 280 1990 {lab=code3_b}
C {ipin.sym} -160 -1400 0 0 {name=p1 lab=idac}
C {ipin.sym} -160 1210 0 0 {name=p2 lab=code0}
C {ipin.sym} -160 1470 0 0 {name=p3 lab=code1}
C {ipin.sym} -160 1730 0 0 {name=p4 lab=code2}
C {ipin.sym} -160 1990 0 0 {name=p5 lab=code3}
C {opin.sym} 2400 940 0 0 {name=p6 lab=vref}
C {iopin.sym} -160 1100 0 1 {name=p7 lab=vdda}
C {iopin.sym} -160 1040 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/rppd.sym} 200 -1340 0 0 {name=R15 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -1260 0 0 {name=R14 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -1180 0 0 {name=R13 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -1100 0 0 {name=R12 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -1020 0 0 {name=R11 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -940 0 0 {name=R10 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -860 0 0 {name=R9 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -780 0 0 {name=R8 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R7 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -620 0 0 {name=R6 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -540 0 0 {name=R5 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -460 0 0 {name=R4 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -380 0 0 {name=R3 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -220 0 0 {name=R1 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -140 0 0 {name=RB w=2u l=65.16u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 160 -60 0 0 {name=l90 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 260 -180 0 0 {name=l1 sig_type=std_logic lab=t0}
C {lab_wire.sym} 260 -260 0 0 {name=l2 sig_type=std_logic lab=t1}
C {lab_wire.sym} 260 -340 0 0 {name=l3 sig_type=std_logic lab=t2}
C {lab_wire.sym} 260 -420 0 0 {name=l4 sig_type=std_logic lab=t3}
C {lab_wire.sym} 260 -500 0 0 {name=l5 sig_type=std_logic lab=t4}
C {lab_wire.sym} 260 -580 0 0 {name=l6 sig_type=std_logic lab=t5}
C {lab_wire.sym} 260 -660 0 0 {name=l7 sig_type=std_logic lab=t6}
C {lab_wire.sym} 260 -740 0 0 {name=l8 sig_type=std_logic lab=t7}
C {lab_wire.sym} 260 -820 0 0 {name=l9 sig_type=std_logic lab=t8}
C {lab_wire.sym} 260 -900 0 0 {name=l10 sig_type=std_logic lab=t9}
C {lab_wire.sym} 260 -980 0 0 {name=l11 sig_type=std_logic lab=t10}
C {lab_wire.sym} 260 -1060 0 0 {name=l12 sig_type=std_logic lab=t11}
C {lab_wire.sym} 260 -1140 0 0 {name=l13 sig_type=std_logic lab=t12}
C {lab_wire.sym} 260 -1220 0 0 {name=l14 sig_type=std_logic lab=t13}
C {lab_wire.sym} 260 -1300 0 0 {name=l15 sig_type=std_logic lab=t14}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MS0_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 460 0 0 0 {name=l16 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MS0_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 640 0 0 0 {name=l17 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MS0_1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MS0_1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1000 0 0 0 {name=l19 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS0_2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=MS0_2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1360 0 0 0 {name=l21 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MS0_3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=MS0_3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 0 0 0 {name=l23 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MS0_4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1900 0 0 0 {name=l24 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MS0_4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2080 0 0 0 {name=l25 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=MS0_5a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2260 0 0 0 {name=l26 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 0 0 0 {name=MS0_5b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2440 0 0 0 {name=l27 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 0 0 0 {name=MS0_6a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2620 0 0 0 {name=l28 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 0 0 0 {name=MS0_6b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2800 0 0 0 {name=l29 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MS0_7a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2980 0 0 0 {name=l30 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 0 {name=MS0_7b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3160 0 0 0 {name=l31 sig_type=std_logic lab=code0}
C {lab_pin.sym} 440 -45 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 590 110 1 0 {name=l33 sig_type=std_logic lab=m0_0}
C {lab_wire.sym} 950 110 1 0 {name=l34 sig_type=std_logic lab=m0_1}
C {lab_wire.sym} 1310 110 1 0 {name=l35 sig_type=std_logic lab=m0_2}
C {lab_wire.sym} 1670 110 1 0 {name=l36 sig_type=std_logic lab=m0_3}
C {lab_wire.sym} 2030 110 1 0 {name=l37 sig_type=std_logic lab=m0_4}
C {lab_wire.sym} 2390 110 1 0 {name=l38 sig_type=std_logic lab=m0_5}
C {lab_wire.sym} 2750 110 1 0 {name=l39 sig_type=std_logic lab=m0_6}
C {lab_wire.sym} 3110 110 1 0 {name=l40 sig_type=std_logic lab=m0_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 240 0 0 {name=MS1_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 550 240 0 0 {name=l41 sig_type=std_logic lab=code1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 240 0 0 {name=MS1_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 910 240 0 0 {name=l42 sig_type=std_logic lab=code1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 240 0 0 {name=MS1_1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1270 240 0 0 {name=l43 sig_type=std_logic lab=code1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 240 0 0 {name=MS1_1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1630 240 0 0 {name=l44 sig_type=std_logic lab=code1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 240 0 0 {name=MS1_2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1990 240 0 0 {name=l45 sig_type=std_logic lab=code1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 240 0 0 {name=MS1_2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2350 240 0 0 {name=l46 sig_type=std_logic lab=code1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 240 0 0 {name=MS1_3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2710 240 0 0 {name=l47 sig_type=std_logic lab=code1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 240 0 0 {name=MS1_3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3070 240 0 0 {name=l48 sig_type=std_logic lab=code1}
C {lab_pin.sym} 530 195 0 0 {name=l49 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 770 350 1 0 {name=l50 sig_type=std_logic lab=m1_0}
C {lab_wire.sym} 1490 350 1 0 {name=l51 sig_type=std_logic lab=m1_1}
C {lab_wire.sym} 2210 350 1 0 {name=l52 sig_type=std_logic lab=m1_2}
C {lab_wire.sym} 2930 350 1 0 {name=l53 sig_type=std_logic lab=m1_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 480 0 0 {name=MS2_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 730 480 0 0 {name=l54 sig_type=std_logic lab=code2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 480 0 0 {name=MS2_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1450 480 0 0 {name=l55 sig_type=std_logic lab=code2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 480 0 0 {name=MS2_1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2170 480 0 0 {name=l56 sig_type=std_logic lab=code2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2910 480 0 0 {name=MS2_1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2890 480 0 0 {name=l57 sig_type=std_logic lab=code2}
C {lab_pin.sym} 710 435 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1130 590 1 0 {name=l59 sig_type=std_logic lab=m2_0}
C {lab_wire.sym} 2570 590 1 0 {name=l60 sig_type=std_logic lab=m2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 720 0 0 {name=MS3_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1090 720 0 0 {name=l61 sig_type=std_logic lab=code3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 720 0 0 {name=MS3_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2530 720 0 0 {name=l62 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1070 675 0 0 {name=l63 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1850 810 1 0 {name=l64 sig_type=std_logic lab=tap}
C {sg13g2_pr/rhigh.sym} 1850 880 0 0 {name=RFL w=0.5u l=155u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1970 850 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 970 0 0 {name=CREF model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2220 970 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1150 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1270 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 140 1100 1 0 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 140 1320 3 0 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 1210 0 1 {name=l67 sig_type=std_logic lab=code0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1410 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1530 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 140 1360 1 0 {name=l68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 140 1580 3 0 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 1470 0 1 {name=l70 sig_type=std_logic lab=code1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1670 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1790 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 140 1620 1 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 140 1840 3 0 {name=l72 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 1730 0 1 {name=l73 sig_type=std_logic lab=code2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1930 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2050 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 140 1880 1 0 {name=l74 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 140 2100 3 0 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 1990 0 1 {name=l76 sig_type=std_logic lab=code3_b}
