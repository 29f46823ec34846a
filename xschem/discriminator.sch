v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=P1 lab=vtim}
C {devices/opin.sym} 40 -860 0 0 {name=P2 lab=hit}
C {devices/iopin.sym} 40 -820 0 0 {name=P3 lab=bias}
C {devices/iopin.sym} 40 -780 0 0 {name=P4 lab=vdda}
C {devices/iopin.sym} 40 -740 0 0 {name=P5 lab=vssa}
T {Timing discriminator: servoed timing load, 20 mV threshold with hysteresis, cascoded PMOS pair, class-A stage} 200 -1000 0 0 0.2 0.2 {}
T {Bias} 200 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=RCB w=1e-6 l=100e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -830 0 1 {name=p1 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 200 -770 0 1 {name=p2 sig_type=std_logic lab=nb}
T {26 k: lifts the cascode gate 0.26 V} 230 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -620 0 0 {name=MB0 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 220 -650 0 1 {name=p3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 -620 0 0 {name=p4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -590 0 1 {name=p5 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -620 0 1 {name=p6 sig_type=std_logic lab=vssa}
T {bias diode, 10 uA unit} 260 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -460 0 0 {name=MB1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 220 -490 0 1 {name=p7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 -460 0 0 {name=p8 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -430 0 1 {name=p9 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -460 0 1 {name=p10 sig_type=std_logic lab=vssa}
T {10 uA to PMOS diode} 260 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP0 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 220 -330 0 1 {name=p11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -300 0 0 {name=p12 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=p13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=p14 sig_type=std_logic lab=vdda}
T {PMOS diode, 10 uA unit} 260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -140 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -170 0 1 {name=p15 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 200 -110 0 1 {name=p16 sig_type=std_logic lab=vssa}
T {2 pF: cascode gate held at pulse rates} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 20 0 0 {name=CN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -10 0 1 {name=p17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 200 50 0 1 {name=p18 sig_type=std_logic lab=vssa}
T {2 pF on the sink gates} 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 180 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 150 0 1 {name=p19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 200 210 0 1 {name=p20 sig_type=std_logic lab=vssa}
T {wire 5f} 220 170 0 0 0.2 0.2 {}
T {Sources} 560 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -780 0 0 {name=MP1 l=1u w=10u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 580 -810 0 1 {name=p21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 -780 0 0 {name=p22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 -750 0 1 {name=p23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -780 0 1 {name=p24 sig_type=std_logic lab=vdda}
T {tail 100 uA, L 1u for headroom} 620 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -620 0 0 {name=MP2 l=2u w=10u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 580 -650 0 1 {name=p25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 -620 0 0 {name=p26 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 580 -590 0 1 {name=p27 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 580 -620 0 1 {name=p28 sig_type=std_logic lab=vdda}
T {class-A load 50 uA, own gate line} 620 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -460 0 0 {name=MP3 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 580 -490 0 1 {name=p29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 -460 0 0 {name=p30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 -430 0 1 {name=p31 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 580 -460 0 1 {name=p32 sig_type=std_logic lab=vdda}
T {reference string 10 uA} 620 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MP4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 580 -330 0 1 {name=p33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 -300 0 0 {name=p34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 -270 0 1 {name=p35 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 580 -300 0 1 {name=p36 sig_type=std_logic lab=vdda}
T {servo tail, about 0.2 uA} 620 -320 0 0 0.2 0.2 {}
T {Comparator} 920 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -780 0 0 {name=MP5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 940 -810 0 1 {name=p37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -780 0 0 {name=p38 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 940 -750 0 1 {name=p39 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 940 -780 0 1 {name=p40 sig_type=std_logic lab=tail}
T {pair: 0.6 mV sigma, small gate behind RF} 980 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -620 0 0 {name=MP6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 940 -650 0 1 {name=p41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -620 0 0 {name=p42 sig_type=std_logic lab=vthr}
C {devices/lab_pin.sym} 940 -590 0 1 {name=p43 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 940 -620 0 1 {name=p44 sig_type=std_logic lab=tail}
T {pair, reference side} 980 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -460 0 0 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 940 -490 0 1 {name=p45 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 900 -460 0 0 {name=p46 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 940 -430 0 1 {name=p47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 940 -460 0 1 {name=p48 sig_type=std_logic lab=vssa}
T {mirror load, L 2u for matching} 980 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -300 0 0 {name=MN2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 940 -330 0 1 {name=p49 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 900 -300 0 0 {name=p50 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 940 -270 0 1 {name=p51 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 940 -300 0 1 {name=p52 sig_type=std_logic lab=vssa}
T {mirror load} 980 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -140 0 0 {name=MN3 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 940 -170 0 1 {name=p53 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 900 -140 0 0 {name=p54 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 940 -110 0 1 {name=p55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 940 -140 0 1 {name=p56 sig_type=std_logic lab=vssa}
T {class A, W/L of MN1 with a smaller gate on out1} 980 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 20 0 0 {name=X1 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {devices/lab_pin.sym} 920 20 0 0 {name=p57 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1000 20 0 1 {name=p58 sig_type=std_logic lab=hit}
T {kit inverter drives hit} 1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 180 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 1 {name=p59 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 920 210 0 1 {name=p60 sig_type=std_logic lab=vssa}
T {wire 2f} 940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 180 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1080 150 0 1 {name=p61 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1080 210 0 1 {name=p62 sig_type=std_logic lab=vssa}
T {wire 2f} 1100 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 180 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1240 150 0 1 {name=p63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 210 0 1 {name=p64 sig_type=std_logic lab=vssa}
T {wire 3f} 1260 170 0 0 0.2 0.2 {}
T {Servo} 1280 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 -800 0 0 {name=RISO w=0.5e-6 l=67.6e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -830 0 1 {name=p65 sig_type=std_logic lab=vtim}
C {devices/lab_pin.sym} 1280 -770 0 1 {name=p66 sig_type=std_logic lab=vsense}
T {200 k: hides the servo pair from vtim} 1310 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -620 0 0 {name=MP7 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 1300 -650 0 1 {name=p67 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 1260 -620 0 0 {name=p68 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=p69 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=p70 sig_type=std_logic lab=stail}
T {servo pair} 1340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -460 0 0 {name=MP8 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 1300 -490 0 1 {name=p71 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 1260 -460 0 0 {name=p72 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=p73 sig_type=std_logic lab=vserv}
C {devices/lab_pin.sym} 1300 -460 0 1 {name=p74 sig_type=std_logic lab=stail}
T {servo pair} 1340 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -300 0 0 {name=MN4 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=p75 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=p76 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=p77 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=p78 sig_type=std_logic lab=vssa}
T {2u/20u: the largest share of the offset} 1340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -140 0 0 {name=MN5 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=p79 sig_type=std_logic lab=vserv}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=p80 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=p81 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1300 -140 0 1 {name=p82 sig_type=std_logic lab=vssa}
T {servo output} 1340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 20 0 0 {name=CS model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=p83 sig_type=std_logic lab=vserv}
C {devices/lab_pin.sym} 1280 50 0 1 {name=p84 sig_type=std_logic lab=vssa}
T {6 pF: servo crossover below 0.5 MHz} 1310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 340 0 0 {name=MH l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1300 310 0 1 {name=p85 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1260 340 0 0 {name=p86 sig_type=std_logic lab=vtim}
C {devices/lab_pin.sym} 1300 370 0 1 {name=p87 sig_type=std_logic lab=vserv}
C {devices/lab_pin.sym} 1300 340 0 1 {name=p88 sig_type=std_logic lab=vssa}
T {start-up: on only while vtim is far above its baseline} 1340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 180 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1280 150 0 1 {name=p89 sig_type=std_logic lab=vserv}
C {devices/lab_pin.sym} 1280 210 0 1 {name=p90 sig_type=std_logic lab=vssa}
T {wire 2f} 1300 170 0 0 0.2 0.2 {}
T {Timing load} 1640 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -780 0 0 {name=MC l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {devices/lab_pin.sym} 1660 -810 0 1 {name=p91 sig_type=std_logic lab=vtim}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=p92 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1660 -750 0 1 {name=p93 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1660 -780 0 1 {name=p94 sig_type=std_logic lab=vssa}
T {cascode on the fixed sink} 1700 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -620 0 0 {name=MF l=2u w=10u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 1660 -650 0 1 {name=p95 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=p96 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1660 -590 0 1 {name=p97 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1660 -620 0 1 {name=p98 sig_type=std_logic lab=vssa}
T {fixed sink 16 x 10 uA} 1700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -460 0 0 {name=MT l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {devices/lab_pin.sym} 1660 -490 0 1 {name=p99 sig_type=std_logic lab=vtim}
C {devices/lab_pin.sym} 1620 -460 0 0 {name=p100 sig_type=std_logic lab=vserv}
C {devices/lab_pin.sym} 1660 -430 0 1 {name=p101 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 1660 -460 0 1 {name=p102 sig_type=std_logic lab=vssa}
T {trim sink, servoed, wide for a low gate} 1700 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -300 0 0 {name=RT w=1e-6 l=12.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 -330 0 1 {name=p103 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 1640 -270 0 1 {name=p104 sig_type=std_logic lab=vssa}
T {3.3 k degeneration: keeps the servo output 0.15 V below its tail} 1670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -140 0 0 {name=RAC w=1e-6 l=181.7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 -170 0 1 {name=p105 sig_type=std_logic lab=vtim}
C {devices/lab_pin.sym} 1640 -110 0 1 {name=p106 sig_type=std_logic lab=vssa}
T {47 k: with the sinks and the servo about 25 k at pulse rates} 1670 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 20 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1640 -10 0 1 {name=p107 sig_type=std_logic lab=vtim}
C {devices/lab_pin.sym} 1640 50 0 1 {name=p108 sig_type=std_logic lab=vssa}
T {wire 5f} 1660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 180 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1640 150 0 1 {name=p109 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1640 210 0 1 {name=p110 sig_type=std_logic lab=vssa}
T {wire 3f} 1660 170 0 0 0.2 0.2 {}
T {Threshold reference} 2000 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -800 0 0 {name=R2 w=1e-6 l=6.0e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -830 0 1 {name=p111 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2000 -770 0 1 {name=p112 sig_type=std_logic lab=vthr}
T {1.6 k: 20 mV threshold with the servo offset} 2030 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -620 0 0 {name=R1 w=1e-6 l=62.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -650 0 1 {name=p113 sig_type=std_logic lab=vthr}
C {devices/lab_pin.sym} 2000 -590 0 1 {name=p114 sig_type=std_logic lab=vcasg}
T {16 k over the cascode tap} 2030 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -460 0 0 {name=CR model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -490 0 1 {name=p115 sig_type=std_logic lab=vthr}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=p116 sig_type=std_logic lab=vssa}
T {2 pF: keeps pair kickback off vthr} 2030 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=p117 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=p118 sig_type=std_logic lab=vssa}
T {0.6 pF} 2030 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MB2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 220 310 0 1 {name=p119 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 180 340 0 0 {name=p120 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 370 0 1 {name=p121 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 340 0 1 {name=p122 sig_type=std_logic lab=vssa}
T {10 uA to the class-A gate line} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP9 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 220 470 0 1 {name=p123 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 500 0 0 {name=p124 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 220 530 0 1 {name=p125 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 220 500 0 1 {name=p126 sig_type=std_logic lab=vdda}
T {Separate diode: the class-A swing kicked pb and moved the threshold 20 mV for 50 ns.} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 340 0 0 {name=MP5C l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {devices/lab_pin.sym} 940 310 0 1 {name=p127 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 900 340 0 0 {name=p128 sig_type=std_logic lab=vcasg}
C {devices/lab_pin.sym} 940 370 0 1 {name=p129 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 940 340 0 1 {name=p130 sig_type=std_logic lab=c1}
T {Pair cascode: keeps the out1 swing off vtim, which lost 10 mV of the pulse to it.} 980 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 500 0 0 {name=MP6C l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {devices/lab_pin.sym} 940 470 0 1 {name=p131 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 900 500 0 0 {name=p132 sig_type=std_logic lab=vcasg}
C {devices/lab_pin.sym} 940 530 0 1 {name=p133 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 940 500 0 1 {name=p134 sig_type=std_logic lab=c2}
T {pair cascode, reference side} 980 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 660 0 0 {name=MP10 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 940 630 0 1 {name=p135 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 900 660 0 0 {name=p136 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 940 690 0 1 {name=p137 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 940 660 0 1 {name=p138 sig_type=std_logic lab=vdda}
T {3 uA over the pair's gm: about 6 mV of hysteresis. Not on nb, where the switching kicked the fixed sink.} 980 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 820 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 940 790 0 1 {name=p139 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 900 820 0 0 {name=p140 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 940 850 0 1 {name=p141 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 940 820 0 1 {name=p142 sig_type=std_logic lab=vdda}
T {hysteresis switch, on while hit is high} 980 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -140 0 0 {name=R1B w=1e-6 l=62.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -170 0 1 {name=p143 sig_type=std_logic lab=vcasg}
C {devices/lab_pin.sym} 2000 -110 0 1 {name=p144 sig_type=std_logic lab=vssa}
T {16 k: cascode gates at half the baseline} 2030 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 20 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -10 0 1 {name=p145 sig_type=std_logic lab=vcasg}
C {devices/lab_pin.sym} 2000 50 0 1 {name=p146 sig_type=std_logic lab=vssa}
T {1 pF on the cascode gates} 2030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 340 0 0 {name=RF w=1e-6 l=193e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 310 0 1 {name=p147 sig_type=std_logic lab=vtim}
C {devices/lab_pin.sym} 1640 370 0 1 {name=p148 sig_type=std_logic lab=vf}
T {50 k: hides the pair from vtim} 1670 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 500 0 0 {name=CF model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 470 0 1 {name=p149 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 1640 530 0 1 {name=p150 sig_type=std_logic lab=vssa}
T {54 fF: with the pair's gate, 5 ns against the front end's noise above 30 MHz} 1670 480 0 0 0.2 0.2 {}
