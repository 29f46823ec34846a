v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {discriminator: timing discriminator} -160 -840 0 0 0.5 0.5 {}
T {Servoed timing load on vtim, threshold of 9 to 28 mV in eight steps with hysteresis, cascoded PMOS pair, class-A stage} -160 -800 0 0 0.25 0.25 {}
T {Bias} 0 -680 0 0 0.3 0.3 {}
T {31 kohm: cascode gate up 0.31 V} -130 -270 0 0 0.18 0.18 {}
T {2 pF: cascode gate held at pulse rates} 50 -390 0 0 0.18 0.18 {}
T {bias diode, 10 uA unit} -140 -110 0 0 0.18 0.18 {}
T {2 pF on the sink gates} 200 -215 0 0 0.18 0.18 {}
T {10 uA to the PMOS diode} 340 -40 0 0 0.18 0.18 {}
T {10 uA to the class-A gate line} 550 -20 0 0 0.18 0.18 {}
T {PMOS diode, 10 uA unit} 100 -630 0 0 0.18 0.18 {}
T {own diode: the class-A swing on pb moved the threshold 20 mV for 50 ns} 100 -675 0 0 0.18 0.18 {}
T {wire} 470 -260 0 0 0.18 0.18 {}
T {Timing load} 760 -680 0 0 0.3 0.3 {}
T {cascode on the fixed sink} 610 -350 0 0 0.18 0.18 {}
T {fixed sink 18 x 10 uA,
trim servo in range
at ss and 70 C} 610 -120 0 0 0.18 0.18 {}
T {wire} 900 -170 0 0 0.18 0.18 {}
T {trim sink, servoed, wide for a low gate} 930 -370 0 0 0.18 0.18 {}
T {3.3 kohm degeneration: servo output 0.15 V below its tail} 860 -100 0 0 0.18 0.18 {}
T {47 kohm: with the sinks and the servo about 25 kohm at pulse rates} 1060 -150 0 0 0.18 0.18 {}
T {wire} 1230 -260 0 0 0.18 0.18 {}
T {50 kohm: hides the pair from vtim} 1300 -450 0 0 0.18 0.18 {}
T {54 fF: with the pair's gate, 5 ns against the front-end noise above 30 MHz} 1170 -90 0 0 0.18 0.18 {}
T {Servo} 1480 -680 0 0 0.3 0.3 {}
T {200 kohm: hides the servo pair from vtim} 1300 -550 0 0 0.18 0.18 {}
T {servo tail, about 0.2 uA} 1620 -665 0 0 0.18 0.18 {}
T {servo pair, L 2 um for its offset} 1560 -430 0 0 0.18 0.18 {}
T {2u/20u: the largest share of the offset} 1430 -230 0 0 0.18 0.18 {}
T {6 pF: servo crossover below 0.5 MHz} 1740 -190 0 0 0.18 0.18 {}
T {wire} 1890 -210 0 0 0.18 0.18 {}
T {start-up: on only while vtim is far above its baseline} 1860 -600 0 0 0.18 0.18 {}
T {Threshold reference} 2060 -680 0 0 0.3 0.3 {}
T {reference string: 10 uA from the threshold DAC} 2120 -665 0 0 0.18 0.18 {}
T {2.6 kohm: 2.6 mV a DAC unit, code 4 at 7 units} 2200 -520 0 0 0.18 0.18 {}
T {16 kohm over the cascode tap} 2200 -400 0 0 0.18 0.18 {}
T {16 kohm: cascode gates at half the baseline} 2200 -280 0 0 0.18 0.18 {}
T {0.6 pF: filters the servo's reference tap} 1940 -528 0 0 0.18 0.18 {}
T {2 pF: keeps pair kickback off vthr} 1830 -418 0 0 0.18 0.18 {}
T {1 pF on the cascode gates} 1870 -298 0 0 0.18 0.18 {}
T {Comparator} 2880 -680 0 0 0.3 0.3 {}
T {tail 100 uA, L 1 um for headroom} 3020 -665 0 0 0.18 0.18 {}
T {wire} 3190 -560 0 0 0.18 0.18 {}
T {pair: 0.6 mV sigma, small gate behind RF} 2560 -530 0 0 0.18 0.18 {}
T {pair cascode: keeps the out1 swing off vtim} 2550 -410 0 0 0.18 0.18 {}
T {mirror load, L 2 um for matching} 3130 -140 0 0 0.18 0.18 {}
T {wire} 2970 -290 0 0 0.18 0.18 {}
T {class A, W/L of MN1 with a smaller gate on out1} 3320 -140 0 0 0.18 0.18 {}
T {class-A load 50 uA, own gate line} 3320 -665 0 0 0.18 0.18 {}
T {wire} 3370 -380 0 0 0.18 0.18 {}
T {3 uA over the pair's gm: about 6 mV of hysteresis} 2620 -665 0 0 0.18 0.18 {}
T {hysteresis switch, on while hit is high} 2530 -240 0 0 0.18 0.18 {}
T {kit inverter drives hit} 3400 -270 0 0 0.18 0.18 {}
T {Threshold DAC} 2060 560 0 0 0.3 0.3 {}
T {ten PMOS units of 1 uA feed the reference string: every code keeps 10 uA below vthr,} 2060 590 0 0 0.18 0.18 {}
T {and a code sets how many units pass through R2 (3 + code)} 2060 610 0 0 0.18 0.18 {}
T {units 5u/10u, fingers as MP0: 1 uA from pb, 0.3 mV of VT sigma} 2060 630 0 0 0.18 0.18 {}
T {base: 3 units always in R2, through a switch held on} 2000 870 0 0 0.18 0.18 {}
T {switches 2u/0.5u a finger, wells on their sources: on, they leave the unit 0.4 V at 1.08 V} 2340 860 0 0 0.18 0.18 {}
T {bit high: its units pass through R2 into vthr; low: straight into vthr} 2340 880 0 0 0.18 0.18 {}
T {bit inverters on vdda, true and complement gates} 2340 1020 0 0 0.18 0.18 {}
N -160 -700 3500 -700 {lab=vdda}
N -160 500 3500 500 {lab=vssa}
N -160 -340 200 -340 {lab=bias}
N 100 -340 100 -310 {lab=bias}
N 200 -340 200 -310 {lab=bias}
N 200 -250 200 500 {lab=vssa}
N 100 -100 100 -70 {lab=vssa}
N 100 -70 100 500 {lab=vssa}
N 100 -250 100 -130 {lab=nb}
N 40 -160 100 -160 {lab=nb}
N 40 -160 40 -100 {lab=nb}
N 40 -100 60 -100 {lab=nb}
N 100 -200 260 -200 {lab=nb}
N 260 -140 260 500 {lab=vssa}
N 60 -100 60 -40 {lab=nb}
N 60 -40 560 -40 {lab=nb}
N 400 -100 400 -70 {lab=vssa}
N 400 -70 400 500 {lab=vssa}
N 540 -100 540 -70 {lab=vssa}
N 540 -70 540 500 {lab=vssa}
N 360 -100 360 -40 {lab=nb}
N 500 -100 500 -40 {lab=nb}
N 400 -650 400 -620 {lab=vdda}
N 400 -700 400 -650 {lab=vdda}
N 540 -650 540 -620 {lab=vdda}
N 540 -700 540 -650 {lab=vdda}
N 400 -590 400 -130 {lab=pb}
N 540 -590 540 -130 {lab=pb2}
N 340 -620 360 -620 {lab=pb}
N 340 -620 340 -560 {lab=pb}
N 340 -560 400 -560 {lab=pb}
N 480 -620 500 -620 {lab=pb2}
N 480 -620 480 -560 {lab=pb2}
N 480 -560 540 -560 {lab=pb2}
N 400 -330 460 -330 {lab=pb}
N -160 -400 1320 -400 {lab=vtim}
N 800 -300 840 -300 {lab=vssa}
N 800 -180 800 -150 {lab=vssa}
N 800 -150 800 500 {lab=vssa}
N 800 -400 800 -330 {lab=vtim}
N 800 -270 800 -210 {lab=ns}
N 890 -250 890 -240 {lab=ns}
N 800 -250 890 -250 {lab=ns}
N 890 -180 890 500 {lab=vssa}
N 1000 -300 1040 -300 {lab=vssa}
N 1000 -400 1000 -330 {lab=vtim}
N 1000 -270 1000 -230 {lab=nt}
N 1000 -170 1000 500 {lab=vssa}
N 1120 -400 1120 -330 {lab=vtim}
N 1120 -270 1120 500 {lab=vssa}
N 1220 -400 1220 -330 {lab=vtim}
N 1220 -270 1220 500 {lab=vssa}
N 1320 -400 1320 -360 {lab=vtim}
N 1320 -300 1320 -230 {lab=vf}
N 1320 -400 1420 -400 {lab=vtim}
N 1420 -480 1420 -460 {lab=vsense}
N 1420 -480 1500 -480 {lab=vsense}
N 1600 -650 1600 -620 {lab=vdda}
N 1600 -700 1600 -650 {lab=vdda}
N 1540 -540 1660 -540 {lab=stail}
N 1600 -590 1600 -540 {lab=stail}
N 1540 -510 1540 -480 {lab=stail}
N 1540 -540 1540 -510 {lab=stail}
N 1660 -510 1660 -480 {lab=stail}
N 1660 -540 1660 -510 {lab=stail}
N 1540 -300 1540 -270 {lab=vssa}
N 1540 -270 1540 500 {lab=vssa}
N 1660 -300 1660 -270 {lab=vssa}
N 1660 -270 1660 500 {lab=vssa}
N 1540 -450 1540 -330 {lab=g4}
N 1660 -450 1660 -330 {lab=vserv}
N 1580 -300 1620 -300 {lab=g4}
N 1540 -350 1600 -350 {lab=g4}
N 1600 -350 1600 -300 {lab=g4}
N 1660 -380 1940 -380 {lab=vserv}
N 1800 -380 1800 -280 {lab=vserv}
N 1800 -220 1800 500 {lab=vssa}
N 1880 -380 1880 -280 {lab=vserv}
N 1880 -220 1880 500 {lab=vssa}
N 1940 -480 1980 -480 {lab=vssa}
N 1940 -700 1940 -510 {lab=vdda}
N 1940 -450 1940 -380 {lab=vserv}
N 2100 -570 2100 -530 {lab=vr}
N 2100 -470 2100 -410 {lab=vthr}
N 2100 -350 2100 -290 {lab=vcasg}
N 2100 -230 2100 500 {lab=vssa}
N 1720 -570 2100 -570 {lab=vr}
N 1720 -570 1720 -480 {lab=vr}
N 1700 -480 1720 -480 {lab=vr}
N 2010 -560 2010 -550 {lab=vr}
N 2010 -560 2100 -560 {lab=vr}
N 2010 -440 2100 -440 {lab=vthr}
N 2010 -320 2100 -320 {lab=vcasg}
N 3000 -650 3000 -620 {lab=vdda}
N 3000 -700 3000 -650 {lab=vdda}
N 2900 -560 3100 -560 {lab=tail}
N 3000 -590 3000 -560 {lab=tail}
N 3180 -640 3180 -630 {lab=tail}
N 3100 -640 3180 -640 {lab=tail}
N 3100 -640 3100 -560 {lab=tail}
N 2900 -530 2900 -500 {lab=tail}
N 2900 -560 2900 -530 {lab=tail}
N 3100 -530 3100 -500 {lab=tail}
N 3100 -560 3100 -530 {lab=tail}
N 2900 -470 2900 -430 {lab=c1}
N 2900 -430 2900 -400 {lab=c1}
N 3100 -470 3100 -430 {lab=c2}
N 3100 -430 3100 -400 {lab=c2}
N 3100 -200 3100 -170 {lab=vssa}
N 3100 -170 3100 500 {lab=vssa}
N 2900 -200 2900 -170 {lab=vssa}
N 2900 -170 2900 500 {lab=vssa}
N 2900 -370 2900 -230 {lab=out1}
N 3100 -370 3100 -230 {lab=d2}
N 2940 -200 3060 -200 {lab=d2}
N 3000 -250 3100 -250 {lab=d2}
N 3000 -250 3000 -200 {lab=d2}
N 2900 -360 2960 -360 {lab=out1}
N 3300 -200 3300 -170 {lab=vssa}
N 3300 -170 3300 500 {lab=vssa}
N 2900 -280 3260 -280 {lab=out1}
N 3260 -280 3260 -200 {lab=out1}
N 3300 -650 3300 -620 {lab=vdda}
N 3300 -700 3300 -650 {lab=vdda}
N 3300 -590 3300 -230 {lab=out2}
N 3300 -450 3360 -450 {lab=out2}
N 2700 -650 2700 -620 {lab=vdda}
N 2700 -700 2700 -650 {lab=vdda}
N 2700 -300 2740 -300 {lab=vdda}
N 2700 -590 2700 -330 {lab=hs}
N 2700 -270 2700 -250 {lab=out1}
N 2700 -250 2900 -250 {lab=out1}
N 3300 -300 3400 -300 {lab=out2}
N 3480 -300 3600 -300 {lab=hit}
N 2120 650 2120 680 {lab=vdda}
N 2120 710 2120 740 {lab=ub}
N 2060 740 2120 740 {lab=ub}
N 2060 740 2060 770 {lab=ub}
N 2060 770 2060 800 {lab=ub}
N 2420 650 2420 680 {lab=vdda}
N 2420 710 2420 740 {lab=u0}
N 2360 740 2480 740 {lab=u0}
N 2360 740 2360 770 {lab=u0}
N 2360 770 2360 800 {lab=u0}
N 2480 740 2480 770 {lab=u0}
N 2480 770 2480 800 {lab=u0}
N 2720 650 2720 680 {lab=vdda}
N 2720 710 2720 740 {lab=u1}
N 2660 740 2780 740 {lab=u1}
N 2660 740 2660 770 {lab=u1}
N 2660 770 2660 800 {lab=u1}
N 2780 740 2780 770 {lab=u1}
N 2780 770 2780 800 {lab=u1}
N 3020 650 3020 680 {lab=vdda}
N 3020 710 3020 740 {lab=u2}
N 2960 740 3080 740 {lab=u2}
N 2960 740 2960 770 {lab=u2}
N 2960 770 2960 800 {lab=u2}
N 3080 740 3080 770 {lab=u2}
N 3080 770 3080 800 {lab=u2}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=vtim}
C {opin.sym} 3600 -300 0 0 {name=p2 lab=hit}
C {ipin.sym} -160 -340 0 0 {name=p3 lab=bias}
C {iopin.sym} -160 -700 0 1 {name=p4 lab=vdda}
C {iopin.sym} -160 500 0 1 {name=p5 lab=vssa}
C {sg13g2_pr/rppd.sym} 100 -280 0 0 {name=RCB w=1e-6 l=120e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 -280 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -100 0 0 {name=MB0 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_wire.sym} 100 -230 1 0 {name=l1 sig_type=std_logic lab=nb}
C {sg13g2_pr/cap_cmim.sym} 260 -170 0 0 {name=CN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -40 0 1 {name=l2 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=MB1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MB2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -620 0 0 {name=MP0 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -620 0 0 {name=MP9 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 340 -620 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 -620 0 0 {name=l4 sig_type=std_logic lab=pb2}
C {sg13g2_pr/cap_cpara.sym} 460 -300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 -270 0 1 {name=l5 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 640 -400 0 0 {name=l6 sig_type=std_logic lab=vtim}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=MC l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=MF l=2u w=10u ng=2 m=18 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 840 -300 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 -300 0 0 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} 760 -180 0 0 {name=l9 sig_type=std_logic lab=nb}
C {sg13g2_pr/cap_cpara.sym} 890 -210 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_wire.sym} 800 -225 1 0 {name=l10 sig_type=std_logic lab=ns}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -300 0 0 {name=MT l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RT w=1e-6 l=12.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -300 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 960 -300 0 0 {name=l12 sig_type=std_logic lab=vserv}
C {lab_wire.sym} 1000 -255 1 0 {name=l13 sig_type=std_logic lab=nt}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=RAC w=1e-6 l=181.7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1220 -300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 -330 0 0 {name=RF w=1e-6 l=193e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1320 -200 0 0 {name=CF model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1320 -250 1 0 {name=l15 sig_type=std_logic lab=vf}
C {sg13g2_pr/rhigh.sym} 1420 -430 2 0 {name=RISO w=0.5e-6 l=67.6e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1460 -480 0 0 {name=l16 sig_type=std_logic lab=vsense}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -620 0 0 {name=MP4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1560 -620 0 0 {name=l17 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -480 0 0 {name=MP7 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -480 0 1 {name=MP8 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_wire.sym} 1620 -540 0 0 {name=l18 sig_type=std_logic lab=stail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -300 0 1 {name=MN4 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MN5 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 1540 -410 1 0 {name=l19 sig_type=std_logic lab=g4}
C {lab_wire.sym} 1700 -380 0 0 {name=l20 sig_type=std_logic lab=vserv}
C {sg13g2_pr/cap_cmim.sym} 1800 -250 0 0 {name=CS model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1880 -250 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -480 0 0 {name=MH l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1980 -480 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1900 -480 0 0 {name=l22 sig_type=std_logic lab=vtim}
C {sg13g2_pr/rppd.sym} 2100 -500 0 0 {name=R2 w=1e-6 l=8.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 -380 0 0 {name=R1 w=1e-6 l=62.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 -260 0 0 {name=R1B w=1e-6 l=62.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 -570 0 0 {name=l24 sig_type=std_logic lab=vr}
C {sg13g2_pr/cap_cmim.sym} 2010 -520 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2010 -490 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2010 -410 0 0 {name=CR model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2010 -380 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 2100 -455 1 0 {name=l27 sig_type=std_logic lab=vthr}
C {sg13g2_pr/cap_cmim.sym} 2010 -290 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2010 -260 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 2100 -335 1 0 {name=l29 sig_type=std_logic lab=vcasg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -620 0 0 {name=MP1 l=1u w=10u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 2960 -620 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2940 -560 0 0 {name=l31 sig_type=std_logic lab=tail}
C {sg13g2_pr/cap_cpara.sym} 3180 -600 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3180 -570 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -500 0 0 {name=MP5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -500 0 1 {name=MP6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 2860 -500 0 0 {name=l33 sig_type=std_logic lab=vf}
C {lab_pin.sym} 3140 -500 0 1 {name=l34 sig_type=std_logic lab=vthr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -400 0 0 {name=MP5C l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -400 0 1 {name=MP6C l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {lab_wire.sym} 2900 -445 1 0 {name=l35 sig_type=std_logic lab=c1}
C {lab_wire.sym} 3100 -445 1 0 {name=l36 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2860 -400 0 0 {name=l37 sig_type=std_logic lab=vcasg}
C {lab_pin.sym} 3140 -400 0 1 {name=l38 sig_type=std_logic lab=vcasg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -200 0 1 {name=MN2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -200 0 0 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_wire.sym} 3100 -300 1 0 {name=l39 sig_type=std_logic lab=d2}
C {lab_wire.sym} 2900 -320 1 0 {name=l40 sig_type=std_logic lab=out1}
C {sg13g2_pr/cap_cpara.sym} 2960 -330 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2960 -300 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -200 0 0 {name=MN3 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -620 0 0 {name=MP2 l=2u w=10u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 3260 -620 0 0 {name=l42 sig_type=std_logic lab=pb2}
C {lab_wire.sym} 3300 -500 1 0 {name=l43 sig_type=std_logic lab=out2}
C {sg13g2_pr/cap_cpara.sym} 3360 -420 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3360 -390 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -620 0 0 {name=MP10 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2660 -620 0 0 {name=l45 sig_type=std_logic lab=pb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -300 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2740 -300 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 2700 -450 1 0 {name=l47 sig_type=std_logic lab=hs}
C {lab_pin.sym} 2660 -300 0 0 {name=l48 sig_type=std_logic lab=out2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3440 -300 0 0 {name=X1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 680 0 0 {name=MUB l=10u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 2120 650 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 680 0 0 {name=l102 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2090 740 0 0 {name=l103 sig_type=std_logic lab=ub}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 800 0 0 {name=MSRB l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 2020 800 0 0 {name=l104 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2060 830 0 1 {name=l105 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 680 0 0 {name=MU0 l=10u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2420 650 0 1 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 680 0 0 {name=l107 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2390 740 0 0 {name=l108 sig_type=std_logic lab=u0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 800 0 0 {name=MSR0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2320 800 0 0 {name=l109 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 2360 830 0 1 {name=l110 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 800 0 0 {name=MST0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2440 800 0 0 {name=l111 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2480 830 0 1 {name=l112 sig_type=std_logic lab=vthr}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 900 0 0 {name=XT0A VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 980 0 0 {name=XT0B VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 2360 900 0 0 {name=l113 sig_type=std_logic lab=threshold0}
C {lab_pin.sym} 2440 900 0 1 {name=l114 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 2360 980 0 0 {name=l115 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 2440 980 0 1 {name=l116 sig_type=std_logic lab=t0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 680 0 0 {name=MU1 l=10u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 2720 650 0 1 {name=l117 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2680 680 0 0 {name=l118 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2690 740 0 0 {name=l119 sig_type=std_logic lab=u1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 800 0 0 {name=MSR1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2620 800 0 0 {name=l120 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2660 830 0 1 {name=l121 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 800 0 0 {name=MST1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2740 800 0 0 {name=l122 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2780 830 0 1 {name=l123 sig_type=std_logic lab=vthr}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2700 900 0 0 {name=XT1A VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2700 980 0 0 {name=XT1B VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 2660 900 0 0 {name=l124 sig_type=std_logic lab=threshold1}
C {lab_pin.sym} 2740 900 0 1 {name=l125 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2660 980 0 0 {name=l126 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2740 980 0 1 {name=l127 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 680 0 0 {name=MU2 l=10u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 3020 650 0 1 {name=l128 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 680 0 0 {name=l129 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2990 740 0 0 {name=l130 sig_type=std_logic lab=u2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 800 0 0 {name=MSR2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 2920 800 0 0 {name=l131 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 2960 830 0 1 {name=l132 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 800 0 0 {name=MST2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 3040 800 0 0 {name=l133 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3080 830 0 1 {name=l134 sig_type=std_logic lab=vthr}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 900 0 0 {name=XT2A VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 980 0 0 {name=XT2B VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 2960 900 0 0 {name=l135 sig_type=std_logic lab=threshold2}
C {lab_pin.sym} 3040 900 0 1 {name=l136 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 2960 980 0 0 {name=l137 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 3040 980 0 1 {name=l138 sig_type=std_logic lab=t2}
C {ipin.sym} -160 560 0 0 {name=p6 lab=threshold0}
C {ipin.sym} -160 600 0 0 {name=p7 lab=threshold1}
C {ipin.sym} -160 640 0 0 {name=p8 lab=threshold2}
