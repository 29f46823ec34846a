v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baseline_servo: baseline servo of the integrator} -160 -960 0 0 0.5 0.5 {}
T {Weak-inversion tracking OTA and a switched acquisition OTA onto a held node, hold capacitor, degenerated V-I null sink} -160 -920 0 0 0.25 0.25 {}
T {Bias} 0 -860 0 0 0.3 0.3 {}
T {10 uA reference diode} 40 360 0 0 0.18 0.18 {}
T {0.36 uA into the PMOS diode} 200 380 0 0 0.18 0.18 {}
T {PMOS diode of 0.36 uA: gate for MBP and MBQ} 160 -770 0 0 0.18 0.18 {}
T {long: 59 nA of the 0.36 uA diode} 340 -750 0 0 0.18 0.18 {}
T {0.9 uA acquisition tail} 580 -740 0 0 0.18 0.18 {}
T {diode, one unit of MT0} 360 360 0 0 0.18 0.18 {}
T {diode, same size as MTA: 1:1} 520 380 0 0 0.18 0.18 {}
T {while held, the OTA input is shorted,} -140 -560 0 0 0.18 0.18 {}
T {so its output stays at the held level} -140 -540 0 0 0.18 0.18 {}
T {long and narrow: little charge onto sense} 120 -430 0 0 0.18 0.18 {}
T {matched to MS1} 120 -235 0 0 0.18 0.18 {}
T {Tracking OTA: NMOS pair in weak inversion, each path divides by 8 into the hold node} 860 -860 0 0 0.3 0.3 {}
T {The loads run at 0.24 uA, so the internal poles stay well above the crossover} 860 -835 0 0 0.18 0.18 {}
T {1:1 into the NMOS mirror} 900 -760 0 0 0.18 0.18 {}
T {load 0.24 uA, 8 units of 1.25/3} 920 -610 0 0 0.18 0.18 {}
T {one unit against the 8 of M4: 1/8} 1380 -745 0 0 0.18 0.18 {}
T {near weak inversion, 0.7 mV pair sigma} 720 -330 0 0 0.18 0.18 {}
T {eight units of MBN: 0.47 uA} 1150 -80 0 0 0.18 0.18 {}
T {cascode of M7, 8 units as M8C1} 860 60 0 0 0.18 0.18 {}
T {8 units of 0.5/10: saturated at 0.24 uA} 860 290 0 0 0.18 0.18 {}
T {cascode unit of 0.5/2, one of the 8 of M7C} 1380 60 0 0 0.18 0.18 {}
T {1/8 of M7 in the same units} 1380 280 0 0 0.18 0.18 {}
T {Acquisition OTA: own pair, 0.9 uA tail, outputs switched onto the hold node only while acquire is high} 1840 -860 0 0 0.3 0.3 {}
T {NMOS side off by a lifted source and a grounded gate, because this NMOS leaks nanoamps at zero VGS} 1840 -835 0 0 0.18 0.18 {}
T {1:1 copy of MA3} 1900 -760 0 0 0.18 0.18 {}
T {diode load, same size as M5A: 1:1} 1910 -600 0 0 0.18 0.18 {}
T {matched to M5A} 2380 -745 0 0 0.18 0.18 {}
T {matched to MS6} 1750 -568 0 0 0.18 0.18 {}
T {PMOS switch: pA off, small charge} 2380 -580 0 0 0.18 0.18 {}
T {0.45 uA a side, L 4 um for matching} 1700 -340 0 0 0.18 0.18 {}
T {tail switch, L 1 um: small drop} 2150 -160 0 0 0.18 0.18 {}
T {1:1 of MBM: 0.9 uA tail} 2150 10 0 0 0.18 0.18 {}
T {matched to M8AC: same drop on both sides} 1860 60 0 0 0.18 0.18 {}
T {long NMOS mirror, L 8 um: 1:1 into M8A} 1860 290 0 0 0.18 0.18 {}
T {small: its gate charge lands on the hold node} 2380 60 0 0 0.18 0.18 {}
T {foot switch, wide: mV drop at 0.9 uA} 2250 410 0 0 0.18 0.18 {}
T {lifts the foot when off} 2520 370 0 0 0.18 0.18 {}
T {grounds the gate when off} 1580 280 0 0 0.18 0.18 {}
T {dummy: cancels the charge of M8AC when acquisition ends} 2480 -250 0 0 0.18 0.18 {}
T {Hold and store} 2760 -860 0 0 0.3 0.3 {}
T {small: 0.1 mV step} 2800 -355 0 0 0.18 0.18 {}
T {PMOS half at twice the width of MHN} 3160 -355 0 0 0.18 0.18 {}
T {dummy} 2920 -40 0 0 0.18 0.18 {}
T {dummy} 3120 -40 0 0 0.18 0.18 {}
T {hold node wire, estimated} 3395 -90 0 0 0.18 0.18 {}
T {8.7 pF to vdda, so the V-I gate follows supply ripple} 3300 -550 0 0 0.18 0.18 {}
T {0.13 Mohm in series with CH: zero near 150 kHz, lead at the 0.14 to 0.74 MHz crossover} 3030 -490 0 0 0.18 0.18 {}
T {shorts RZ while acquiring, as the hold switch} 3560 -250 0 0 0.18 0.18 {}
T {Null: degenerated PMOS V-I, then a 1:1 NMOS mirror} 3960 -860 0 0 0.3 0.3 {}
T {31 kohm: 0 to 15 uA at 1.08 V and 0 C, twice the residual's spread and mismatch} 4080 -760 0 0 0.18 0.18 {}
T {wide, own well: low VSG widens the range} 4120 -568 0 0 0.18 0.18 {}
T {diode, same size as MNU: 1:1} 4100 290 0 0 0.18 0.18 {}
T {4/2: saturated at 15 uA with inn at 0.3 V} 4280 260 0 0 0.18 0.18 {}
N -160 -800 4300 -800 {lab=vdda}
N -160 600 4300 600 {lab=vssa}
N 80 300 80 330 {lab=vssa}
N 80 330 80 600 {lab=vssa}
N 240 300 240 330 {lab=vssa}
N 240 330 240 600 {lab=vssa}
N -160 250 80 250 {lab=bias}
N 80 250 80 270 {lab=bias}
N 120 300 200 300 {lab=bias}
N 80 250 160 250 {lab=bias}
N 160 250 160 300 {lab=bias}
N 240 -730 240 -700 {lab=vdda}
N 240 -800 240 -730 {lab=vdda}
N 240 -670 240 270 {lab=pbias}
N 400 -730 400 -700 {lab=vdda}
N 400 -800 400 -730 {lab=vdda}
N 560 -730 560 -700 {lab=vdda}
N 560 -800 560 -730 {lab=vdda}
N 240 -630 520 -630 {lab=pbias}
N 280 -700 280 -630 {lab=pbias}
N 360 -700 360 -630 {lab=pbias}
N 520 -700 520 -630 {lab=pbias}
N 400 300 400 330 {lab=vssa}
N 400 330 400 600 {lab=vssa}
N 560 300 560 330 {lab=vssa}
N 560 330 560 600 {lab=vssa}
N 400 -670 400 270 {lab=nslow}
N 560 -670 560 270 {lab=nfast}
N 340 250 400 250 {lab=nslow}
N 340 250 340 300 {lab=nslow}
N 340 300 360 300 {lab=nslow}
N 500 250 560 250 {lab=nfast}
N 500 250 500 300 {lab=nfast}
N 500 300 520 300 {lab=nfast}
N -160 -460 100 -460 {lab=out}
N 100 -460 100 -430 {lab=out}
N 100 -370 100 -290 {lab=sense}
N -160 -180 100 -180 {lab=inn}
N 100 -230 100 -180 {lab=inn}
N 100 -400 130 -400 {lab=vssa}
N 100 -260 130 -260 {lab=vssa}
N 900 -730 900 -700 {lab=vdda}
N 900 -800 900 -730 {lab=vdda}
N 1060 -730 1060 -700 {lab=vdda}
N 1060 -800 1060 -730 {lab=vdda}
N 1200 -730 1200 -700 {lab=vdda}
N 1200 -800 1200 -730 {lab=vdda}
N 1360 -730 1360 -700 {lab=vdda}
N 1360 -800 1360 -730 {lab=vdda}
N 940 -700 1020 -700 {lab=left}
N 1240 -700 1320 -700 {lab=right}
N 980 -650 1060 -650 {lab=left}
N 980 -700 980 -650 {lab=left}
N 1200 -650 1280 -650 {lab=right}
N 1280 -700 1280 -650 {lab=right}
N 1060 -670 1060 -330 {lab=left}
N 1200 -670 1200 -330 {lab=right}
N 1060 -300 1200 -300 {lab=vssa}
N 1060 -270 1060 -230 {lab=tail}
N 1060 -230 1200 -230 {lab=tail}
N 1200 -270 1200 -230 {lab=tail}
N 1130 -100 1130 -70 {lab=vssa}
N 1130 -70 1130 600 {lab=vssa}
N 1130 -230 1130 -130 {lab=tail}
N 900 -670 900 70 {lab=stack}
N 900 130 900 190 {lab=low}
N 1360 130 1360 190 {lab=drain}
N 940 100 1320 100 {lab=stack}
N 940 220 1320 220 {lab=low}
N 900 40 970 40 {lab=stack}
N 970 40 970 100 {lab=stack}
N 900 160 970 160 {lab=low}
N 970 160 970 220 {lab=low}
N 870 100 900 100 {lab=vssa}
N 1360 100 1390 100 {lab=vssa}
N 900 220 900 250 {lab=vssa}
N 900 250 900 600 {lab=vssa}
N 1360 220 1360 250 {lab=vssa}
N 1360 250 1360 600 {lab=vssa}
N 1360 -670 1360 70 {lab=ota}
N 1900 -730 1900 -700 {lab=vdda}
N 1900 -800 1900 -730 {lab=vdda}
N 2060 -730 2060 -700 {lab=vdda}
N 2060 -800 2060 -730 {lab=vdda}
N 2200 -730 2200 -700 {lab=vdda}
N 2200 -800 2200 -730 {lab=vdda}
N 2360 -730 2360 -700 {lab=vdda}
N 2360 -800 2360 -730 {lab=vdda}
N 1940 -700 2020 -700 {lab=aleft}
N 2240 -700 2320 -700 {lab=aright}
N 1980 -650 2060 -650 {lab=aleft}
N 1980 -700 1980 -650 {lab=aleft}
N 2200 -650 2280 -650 {lab=aright}
N 2280 -700 2280 -650 {lab=aright}
N 1900 -670 1900 -590 {lab=left_fast}
N 2360 -670 2360 -590 {lab=right_fast}
N 1900 -560 1930 -560 {lab=vdda}
N 2360 -560 2390 -560 {lab=vdda}
N 2060 -670 2060 -330 {lab=aleft}
N 2200 -670 2200 -330 {lab=aright}
N 2060 -300 2200 -300 {lab=vssa}
N 2060 -270 2060 -230 {lab=fast_tail}
N 2060 -230 2200 -230 {lab=fast_tail}
N 2200 -270 2200 -230 {lab=fast_tail}
N 2130 -230 2130 -170 {lab=fast_tail}
N 2130 -110 2130 -50 {lab=boost}
N 2130 -140 2160 -140 {lab=vssa}
N 2130 -20 2130 10 {lab=vssa}
N 2130 10 2130 600 {lab=vssa}
N 1900 -530 1900 70 {lab=fast_top}
N 2360 -530 2360 70 {lab=ota}
N 1900 130 1900 190 {lab=fast}
N 2360 130 2360 190 {lab=fast_drain}
N 1940 100 2320 100 {lab=fast_top}
N 1940 220 2320 220 {lab=fast}
N 1900 40 1970 40 {lab=fast_top}
N 1970 40 1970 100 {lab=fast_top}
N 1900 160 1970 160 {lab=fast}
N 1970 160 1970 220 {lab=fast}
N 1870 100 1900 100 {lab=vssa}
N 2360 100 2390 100 {lab=vssa}
N 1870 220 1900 220 {lab=vssa}
N 2360 220 2390 220 {lab=vssa}
N 1900 250 1900 280 {lab=foot}
N 1900 280 2500 280 {lab=foot}
N 2360 250 2360 280 {lab=foot}
N 2230 280 2230 350 {lab=foot}
N 2230 380 2230 410 {lab=vssa}
N 2230 410 2230 600 {lab=vssa}
N 2500 280 2500 310 {lab=foot}
N 2500 370 2500 400 {lab=vdda}
N 2500 340 2530 340 {lab=vdda}
N 1800 175 1800 190 {lab=fast}
N 1800 175 1900 175 {lab=fast}
N 1800 220 1800 250 {lab=vssa}
N 1800 250 1800 600 {lab=vssa}
N 2460 -350 2460 -330 {lab=ota}
N 2360 -350 2460 -350 {lab=ota}
N 2460 -270 2460 -250 {lab=ota}
N 2360 -250 2460 -250 {lab=ota}
N 2460 -300 2480 -300 {lab=vssa}
N 2770 -300 2800 -300 {lab=vssa}
N 3140 -300 3170 -300 {lab=vdda}
N 2800 -330 3140 -330 {lab=ota}
N 2800 -270 3140 -270 {lab=held}
N 2970 -450 2970 -330 {lab=ota}
N 2970 -270 2970 -200 {lab=held}
N 2800 -200 4040 -200 {lab=held}
N 3020 -200 3020 -130 {lab=held}
N 3020 -70 3020 -50 {lab=held}
N 3020 -50 3080 -50 {lab=held}
N 3080 -200 3080 -50 {lab=held}
N 3020 -100 3040 -100 {lab=vssa}
N 3220 -200 3220 -130 {lab=held}
N 3220 -70 3220 -50 {lab=held}
N 3220 -50 3280 -50 {lab=held}
N 3280 -200 3280 -50 {lab=held}
N 3220 -100 3240 -100 {lab=vdda}
N 3380 -200 3380 -170 {lab=held}
N 3500 -800 3500 -650 {lab=vdda}
N 3500 -590 3500 -520 {lab=store}
N 3450 -520 3700 -520 {lab=store}
N 3450 -520 3450 -410 {lab=store}
N 3450 -350 3450 -200 {lab=held}
N 3600 -390 3800 -390 {lab=store}
N 3600 -330 3800 -330 {lab=held}
N 3700 -520 3700 -390 {lab=store}
N 3700 -330 3700 -200 {lab=held}
N 3570 -360 3600 -360 {lab=vssa}
N 3800 -360 3830 -360 {lab=vdda}
N 4100 -800 4100 -710 {lab=vdda}
N 4100 -650 4100 -590 {lab=source}
N 4100 -590 4100 -560 {lab=source}
N 4040 -560 4040 -200 {lab=held}
N 4040 -560 4060 -560 {lab=held}
N 4100 220 4100 250 {lab=vssa}
N 4100 250 4100 600 {lab=vssa}
N 4260 220 4260 250 {lab=vssa}
N 4260 250 4260 600 {lab=vssa}
N 4100 -530 4100 190 {lab=diode}
N 4140 220 4220 220 {lab=diode}
N 4100 160 4170 160 {lab=diode}
N 4170 160 4170 220 {lab=diode}
N 4260 100 4260 190 {lab=null_sink}
N 4260 100 4400 100 {lab=null_sink}
N -160 700 80 700 {lab=hold}
N 160 700 260 700 {lab=hold_b}
N -160 800 80 800 {lab=acquire}
N 160 800 260 800 {lab=acquire_b}
C {iopin.sym} -160 -460 0 1 {name=p1 lab=out}
C {iopin.sym} -160 -180 0 1 {name=p2 lab=inn}
C {ipin.sym} -160 700 0 0 {name=p3 lab=hold}
C {opin.sym} 4400 100 0 0 {name=p4 lab=null_sink}
C {ipin.sym} -160 800 0 0 {name=p5 lab=acquire}
C {ipin.sym} -160 250 0 0 {name=p6 lab=bias}
C {iopin.sym} -160 -800 0 1 {name=p7 lab=vdda}
C {iopin.sym} -160 600 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 1 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MB1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -700 0 1 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_wire.sym} 240 -300 1 0 {name=l1 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -700 0 0 {name=MBP l=6u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.054p ad=1.054p ps=6.88u pd=6.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -700 0 0 {name=MBQ l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 0 {name=MBN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=MBM l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 400 -200 1 0 {name=l2 sig_type=std_logic lab=nslow}
C {lab_wire.sym} 560 -200 1 0 {name=l3 sig_type=std_logic lab=nfast}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=MS1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -260 0 0 {name=MS2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_wire.sym} 100 -330 1 0 {name=l4 sig_type=std_logic lab=sense}
C {lab_pin.sym} 60 -400 0 0 {name=l5 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 60 -260 0 0 {name=l6 sig_type=std_logic lab=hold}
C {lab_pin.sym} 130 -400 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 130 -260 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -700 0 1 {name=M5 l=3u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.275p ad=1.9p ps=16.14u pd=13.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -700 0 0 {name=M3 l=3u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.275p ad=1.9p ps=16.14u pd=13.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -700 0 1 {name=M4 l=3u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.275p ad=1.9p ps=16.14u pd=13.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -700 0 0 {name=M61 l=3u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=M1 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -300 0 1 {name=M2 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_wire.sym} 1060 -500 1 0 {name=l9 sig_type=std_logic lab=left}
C {lab_wire.sym} 1200 -500 1 0 {name=l10 sig_type=std_logic lab=right}
C {lab_pin.sym} 1020 -300 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 -300 0 1 {name=l12 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1130 -300 1 0 {name=l13 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 -100 0 0 {name=MT0 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {lab_wire.sym} 1160 -230 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1090 -100 0 0 {name=l15 sig_type=std_logic lab=nslow}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 1 {name=M7C l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 220 0 1 {name=M7 l=10u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 100 0 0 {name=M8C1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 220 0 0 {name=M81 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 900 -300 1 0 {name=l16 sig_type=std_logic lab=stack}
C {lab_wire.sym} 900 165 1 0 {name=l17 sig_type=std_logic lab=low}
C {lab_wire.sym} 1360 165 1 0 {name=l18 sig_type=std_logic lab=drain}
C {lab_pin.sym} 870 100 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1390 100 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1360 -300 1 0 {name=l21 sig_type=std_logic lab=ota}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -700 0 1 {name=M5A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -700 0 0 {name=MA3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -700 0 1 {name=MA4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -700 0 0 {name=M6A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -560 0 0 {name=MS5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -560 0 0 {name=MS6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_wire.sym} 1900 -615 1 0 {name=l22 sig_type=std_logic lab=left_fast}
C {lab_wire.sym} 2360 -615 1 0 {name=l23 sig_type=std_logic lab=right_fast}
C {lab_pin.sym} 1860 -560 0 0 {name=l24 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 2320 -560 0 0 {name=l25 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 1930 -560 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2390 -560 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -300 0 0 {name=MA1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -300 0 1 {name=MA2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_wire.sym} 2060 -500 1 0 {name=l28 sig_type=std_logic lab=aleft}
C {lab_wire.sym} 2200 -500 1 0 {name=l29 sig_type=std_logic lab=aright}
C {lab_pin.sym} 2020 -300 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2240 -300 0 1 {name=l31 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2130 -300 1 0 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2110 -140 0 0 {name=MTS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2110 -20 0 0 {name=MTA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 2160 -230 0 0 {name=l33 sig_type=std_logic lab=fast_tail}
C {lab_wire.sym} 2130 -80 1 0 {name=l34 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2090 -140 0 0 {name=l35 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 2090 -20 0 0 {name=l36 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 2160 -140 0 1 {name=l37 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 100 0 1 {name=M7AC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 1 {name=M7A l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 100 0 0 {name=M8AC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 220 0 0 {name=M8A l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_wire.sym} 1900 -300 1 0 {name=l38 sig_type=std_logic lab=fast_top}
C {lab_wire.sym} 2360 -300 1 0 {name=l39 sig_type=std_logic lab=ota}
C {lab_wire.sym} 1900 165 1 0 {name=l40 sig_type=std_logic lab=fast}
C {lab_wire.sym} 2360 165 1 0 {name=l41 sig_type=std_logic lab=fast_drain}
C {lab_pin.sym} 1870 100 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2390 100 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1870 220 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2390 220 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 2200 280 0 0 {name=l46 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 380 0 0 {name=MFT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2190 380 0 0 {name=l47 sig_type=std_logic lab=acquire}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 340 2 1 {name=MLF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2500 400 3 0 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2460 340 0 0 {name=l49 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 2530 340 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 220 0 0 {name=MFG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1760 220 0 0 {name=l51 sig_type=std_logic lab=acquire_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -300 0 0 {name=MKD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -300 0 0 {name=l52 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 2480 -300 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -300 0 1 {name=MHN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -300 0 0 {name=MHP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2770 -300 0 0 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3170 -300 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2840 -300 0 1 {name=l56 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3100 -300 0 0 {name=l57 sig_type=std_logic lab=hold}
C {lab_wire.sym} 2970 -400 1 0 {name=l58 sig_type=std_logic lab=ota}
C {lab_wire.sym} 3300 -200 0 0 {name=l59 sig_type=std_logic lab=held}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MDN l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2980 -100 0 0 {name=l60 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3040 -100 3 0 {name=l61 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=MDP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3180 -100 0 0 {name=l62 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3240 -100 3 0 {name=l63 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 3380 -140 0 0 {name=CHW model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3380 -110 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3500 -620 0 0 {name=CH model=cap_cmim w=76u l=76u m=1 spiceprefix=X}
C {lab_wire.sym} 3560 -520 0 0 {name=l65 sig_type=std_logic lab=store}
C {sg13g2_pr/rhigh.sym} 3450 -380 0 0 {name=RZ w=0.5u l=40u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -360 0 1 {name=MZN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -360 2 1 {name=MZP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3640 -360 0 1 {name=l66 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 3760 -360 0 0 {name=l67 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 3570 -360 0 0 {name=l68 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3830 -360 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 4100 -680 0 0 {name=RDEG w=0.5u l=9.5u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -560 0 0 {name=MVI l=1u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.2p ad=15.2p ps=122.12u pd=81.52u}
C {lab_wire.sym} 4100 -620 1 0 {name=l70 sig_type=std_logic lab=source}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 220 0 1 {name=MND l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4240 220 0 0 {name=MNU l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_wire.sym} 4100 0 1 0 {name=l71 sig_type=std_logic lab=diode}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 700 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 260 700 0 1 {name=l72 sig_type=std_logic lab=hold_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 800 0 0 {name=XI1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 260 800 0 1 {name=l73 sig_type=std_logic lab=acquire_b}
