v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: bias currents of the channel} -160 -660 0 0 0.5 0.5 {}
T {Wide-swing cascode NMOS input, cascoded PMOS mirror with one output per block, vcm from 10 uA into 30 kohm} -160 -620 0 0 0.25 0.25 {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -160 420 0 0 0.2 0.2 {}
T {20 kohm: mirror VDS 0.2 V} -130 20 0 0 0.18 0.18 {}
T {input cascode: MN0 at the 0.2 V of VDS that the 20 kohm sets} -100 112 0 0 0.18 0.18 {}
T {input, 10 uA, L 4 um for matching} -150 285 0 0 0.18 0.18 {}
T {keeps pg ripple off MN1} 355 112 0 0 0.18 0.18 {}
T {10 uA into the PMOS input} 230 300 0 0 0.18 0.18 {}
T {no room for a cascode at 1.08 V} 555 232 0 0 0.18 0.18 {}
T {PMOS input, 10 uA} 230 -495 0 0 0.18 0.18 {}
T {input cascode, density of the outputs} 40 -260 0 0 0.18 0.18 {}
T {20 kohm: mirror VSD 0.2 V} 515 -495 0 0 0.18 0.18 {}
T {replica of the cascodes} 555 -285 0 0 0.18 0.18 {}
T {0.6 pF, pg follows vdda} 20 -380 0 0 0.18 0.18 {}
T {0.6 pF, pcas follows vdda} -160 -500 0 0 0.18 0.18 {}
T {long bias lines, estimated} 270 -220 0 0 0.18 0.18 {}
T {Outputs of 10 uA (idac 20 uA), each cascode in weak inversion for headroom} 700 -600 0 0 0.18 0.18 {}
T {30 kohm, 0.30 V at 10 uA} 1960 190 0 0 0.18 0.18 {}
T {8 pF: 44 dB rejection at 1 MHz} 2295 250 0 0 0.18 0.18 {}
T {long bias line} 2395 250 0 0 0.18 0.18 {}
N -160 -520 2440 -520 {lab=vdda}
N -160 340 2440 340 {lab=vssa}
N -160 -60 100 -60 {lab=ibias}
N 100 -60 100 -30 {lab=ibias}
N 100 30 100 90 {lab=nb}
N 100 120 140 120 {lab=vssa}
N 100 150 100 210 {lab=n0}
N 300 120 340 120 {lab=vssa}
N 300 150 300 210 {lab=n1}
N 100 240 100 270 {lab=vssa}
N 100 270 100 340 {lab=vssa}
N 300 240 300 270 {lab=vssa}
N 300 270 300 340 {lab=vssa}
N 500 240 500 270 {lab=vssa}
N 500 270 500 340 {lab=vssa}
N 40 -60 40 60 {lab=ibias}
N 40 60 280 60 {lab=ibias}
N 60 60 60 120 {lab=ibias}
N 260 60 260 120 {lab=ibias}
N 20 75 100 75 {lab=nb}
N 20 75 20 190 {lab=nb}
N 20 190 460 190 {lab=nb}
N 60 190 60 240 {lab=nb}
N 260 190 260 240 {lab=nb}
N 460 190 460 240 {lab=nb}
N 300 -470 300 -440 {lab=vdda}
N 300 -520 300 -470 {lab=vdda}
N 300 -320 340 -320 {lab=vdda}
N 300 -410 300 -350 {lab=q0}
N 300 -290 300 90 {lab=pg}
N 500 -520 500 -470 {lab=vdda}
N 500 -410 500 -350 {lab=rcb}
N 500 -320 540 -320 {lab=vdda}
N 500 -290 500 210 {lab=pcas}
N 140 -520 140 -470 {lab=vdda}
N -20 -520 -20 -470 {lab=vdda}
N 300 -200 360 -200 {lab=pg}
N 500 -200 560 -200 {lab=pcas}
N 140 -410 140 -380 {lab=pg}
N 140 -380 2120 -380 {lab=pg}
N 260 -440 260 -380 {lab=pg}
N 240 -230 300 -230 {lab=pg}
N 240 -380 240 -230 {lab=pg}
N -20 -410 -20 -260 {lab=pcas}
N -20 -260 500 -260 {lab=pcas}
N 500 -260 2120 -260 {lab=pcas}
N 260 -320 260 -260 {lab=pcas}
N 460 -320 460 -260 {lab=pcas}
N 720 -470 720 -440 {lab=vdda}
N 720 -520 720 -470 {lab=vdda}
N 720 -320 760 -320 {lab=vdda}
N 720 -410 720 -350 {lab=q_b_reg}
N 680 -440 680 -380 {lab=pg}
N 680 -320 680 -260 {lab=pcas}
N 720 -290 720 -200 {lab=b_reg}
N 720 -200 2500 -200 {lab=b_reg}
N 900 -470 900 -440 {lab=vdda}
N 900 -520 900 -470 {lab=vdda}
N 900 -320 940 -320 {lab=vdda}
N 900 -410 900 -350 {lab=q_b_in}
N 860 -440 860 -380 {lab=pg}
N 860 -320 860 -260 {lab=pcas}
N 900 -290 900 -160 {lab=b_in}
N 900 -160 2500 -160 {lab=b_in}
N 1080 -470 1080 -440 {lab=vdda}
N 1080 -520 1080 -470 {lab=vdda}
N 1080 -320 1120 -320 {lab=vdda}
N 1080 -410 1080 -350 {lab=q_b_disc}
N 1040 -440 1040 -380 {lab=pg}
N 1040 -320 1040 -260 {lab=pcas}
N 1080 -290 1080 -120 {lab=b_disc}
N 1080 -120 2500 -120 {lab=b_disc}
N 1260 -470 1260 -440 {lab=vdda}
N 1260 -520 1260 -470 {lab=vdda}
N 1260 -320 1300 -320 {lab=vdda}
N 1260 -410 1260 -350 {lab=q_b_int}
N 1220 -440 1220 -380 {lab=pg}
N 1220 -320 1220 -260 {lab=pcas}
N 1260 -290 1260 -80 {lab=b_int}
N 1260 -80 2500 -80 {lab=b_int}
N 1440 -470 1440 -440 {lab=vdda}
N 1440 -520 1440 -470 {lab=vdda}
N 1440 -320 1480 -320 {lab=vdda}
N 1440 -410 1440 -350 {lab=q_b_srv}
N 1400 -440 1400 -380 {lab=pg}
N 1400 -320 1400 -260 {lab=pcas}
N 1440 -290 1440 -40 {lab=b_srv}
N 1440 -40 2500 -40 {lab=b_srv}
N 1620 -470 1620 -440 {lab=vdda}
N 1620 -520 1620 -470 {lab=vdda}
N 1620 -320 1660 -320 {lab=vdda}
N 1620 -410 1620 -350 {lab=q_b_dis}
N 1580 -440 1580 -380 {lab=pg}
N 1580 -320 1580 -260 {lab=pcas}
N 1620 -290 1620 0 {lab=b_dis}
N 1620 0 2500 0 {lab=b_dis}
N 1800 -470 1800 -440 {lab=vdda}
N 1800 -520 1800 -470 {lab=vdda}
N 1800 -320 1840 -320 {lab=vdda}
N 1800 -410 1800 -350 {lab=q_b_cmp}
N 1760 -440 1760 -380 {lab=pg}
N 1760 -320 1760 -260 {lab=pcas}
N 1800 -290 1800 40 {lab=b_cmp}
N 1800 40 2500 40 {lab=b_cmp}
N 1980 -470 1980 -440 {lab=vdda}
N 1980 -520 1980 -470 {lab=vdda}
N 1980 -320 2020 -320 {lab=vdda}
N 1980 -410 1980 -350 {lab=q_idac}
N 1940 -440 1940 -380 {lab=pg}
N 1940 -320 1940 -260 {lab=pcas}
N 1980 -290 1980 80 {lab=idac}
N 1980 80 2500 80 {lab=idac}
N 2160 -470 2160 -440 {lab=vdda}
N 2160 -520 2160 -470 {lab=vdda}
N 2160 -320 2200 -320 {lab=vdda}
N 2160 -410 2160 -350 {lab=q_vcm}
N 2120 -440 2120 -380 {lab=pg}
N 2120 -320 2120 -260 {lab=pcas}
N 2160 -290 2160 120 {lab=vcm}
N 2160 120 2500 120 {lab=vcm}
N 2160 120 2160 170 {lab=vcm}
N 2280 120 2280 170 {lab=vcm}
N 2380 120 2380 170 {lab=vcm}
N 2160 230 2160 340 {lab=vssa}
N 2280 230 2280 340 {lab=vssa}
N 2380 230 2380 340 {lab=vssa}
C {ipin.sym} -160 -60 0 0 {name=p1 lab=ibias}
C {opin.sym} 2500 120 0 0 {name=p2 lab=vcm}
C {opin.sym} 2500 80 0 0 {name=p3 lab=idac}
C {opin.sym} 2500 -200 0 0 {name=p4 lab=b_reg}
C {opin.sym} 2500 -160 0 0 {name=p5 lab=b_in}
C {opin.sym} 2500 -120 0 0 {name=p6 lab=b_disc}
C {opin.sym} 2500 -80 0 0 {name=p7 lab=b_int}
C {opin.sym} 2500 -40 0 0 {name=p8 lab=b_srv}
C {opin.sym} 2500 0 0 0 {name=p9 lab=b_dis}
C {opin.sym} 2500 40 0 0 {name=p10 lab=b_cmp}
C {iopin.sym} -160 -520 0 1 {name=p11 lab=vdda}
C {iopin.sym} -160 340 0 1 {name=p12 lab=vssa}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RNB w=1u l=77.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=MN0C l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 240 0 0 {name=MN0 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 120 0 0 {name=MN1C l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=MN1 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MN2 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_wire.sym} 100 45 1 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 140 120 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 100 168 1 0 {name=l3 sig_type=std_logic lab=n0}
C {lab_pin.sym} 340 120 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 300 168 1 0 {name=l5 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -440 0 0 {name=MP0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -320 0 0 {name=MPC0 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 340 -320 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 300 -365 1 0 {name=l7 sig_type=std_logic lab=q0}
C {lab_wire.sym} 300 -100 1 0 {name=l8 sig_type=std_logic lab=pg}
C {sg13g2_pr/rppd.sym} 500 -440 0 0 {name=RCB w=1u l=77.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -320 0 0 {name=MPCB l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_wire.sym} 500 -390 1 0 {name=l9 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 540 -320 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 500 -100 1 0 {name=l11 sig_type=std_logic lab=pcas}
C {sg13g2_pr/cap_cmim.sym} 140 -440 2 0 {name=CPG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -20 -440 2 0 {name=CPC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 -170 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 -170 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 360 -140 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 -140 0 1 {name=l13 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=MPREG l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=MPCREG l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 760 -320 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 720 -365 1 0 {name=l15 sig_type=std_logic lab=q_b_reg}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -440 0 0 {name=MPIN l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -320 0 0 {name=MPCIN l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 940 -320 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 900 -365 1 0 {name=l17 sig_type=std_logic lab=q_b_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -440 0 0 {name=MPDISC l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -320 0 0 {name=MPCDISC l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1120 -320 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1080 -365 1 0 {name=l19 sig_type=std_logic lab=q_b_disc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -440 0 0 {name=MPINT l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -320 0 0 {name=MPCINT l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1300 -320 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1260 -365 1 0 {name=l21 sig_type=std_logic lab=q_b_int}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -440 0 0 {name=MPSRV l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -320 0 0 {name=MPCSRV l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1480 -320 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1440 -365 1 0 {name=l23 sig_type=std_logic lab=q_b_srv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=MPDIS l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -320 0 0 {name=MPCDIS l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1660 -320 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1620 -365 1 0 {name=l25 sig_type=std_logic lab=q_b_dis}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -440 0 0 {name=MPCMP l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -320 0 0 {name=MPCCMP l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1840 -320 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1800 -365 1 0 {name=l27 sig_type=std_logic lab=q_b_cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -440 0 0 {name=MPIDAC l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -320 0 0 {name=MPCIDAC l=0.5u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=7.6p ps=81.36u pd=40.76u}
C {lab_pin.sym} 2020 -320 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1980 -365 1 0 {name=l29 sig_type=std_logic lab=q_idac}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -440 0 0 {name=MPVCM l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -320 0 0 {name=MPCVCM l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 2200 -320 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 2160 -365 1 0 {name=l31 sig_type=std_logic lab=q_vcm}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=RVCM w=1u l=115.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2280 200 0 0 {name=CVCM model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2380 200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
