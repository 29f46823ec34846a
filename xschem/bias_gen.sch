v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -300 -720 0 0 0.25 0.25 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=idac}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=b_reg}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=b_in}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=b_disc}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=b_int}
C {iopin.sym} -300 -320 0 0 {name=p8 lab=b_srv}
C {iopin.sym} -300 -280 0 0 {name=p9 lab=b_dis}
C {iopin.sym} -300 -240 0 0 {name=p10 lab=b_cmp}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=vdda}
C {iopin.sym} -300 -160 0 0 {name=p12 lab=vssa}
C {sg13g2_pr/rppd.sym} 100 -500 0 0 {name=RNB w=1u l=77.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -530 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 -470 0 1 {name=l2 sig_type=std_logic lab=nb}
T {20 kohm: mirror VDS 0.2 V} 140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 0 {name=MN0C l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 440 -530 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 -500 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 -470 0 1 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} 440 -500 0 1 {name=l6 sig_type=std_logic lab=vssa}
T {input cascode} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -500 0 0 {name=MN0 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 760 -530 0 1 {name=l7 sig_type=std_logic lab=n0}
C {lab_pin.sym} 720 -500 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 -470 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 -500 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {input, 10 uA, L 4u for matching} 780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -500 0 0 {name=MN1C l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1080 -530 0 1 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1040 -500 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 -470 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1080 -500 0 1 {name=l14 sig_type=std_logic lab=vssa}
T {as MN0C, keeps pg ripple off MN1} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -500 0 0 {name=MN1 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1400 -530 0 1 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1360 -500 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1400 -470 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1400 -500 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {as MN0: 10 uA into PMOS input} 1420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=MN2 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1720 -530 0 1 {name=l19 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1680 -500 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1720 -470 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1720 -500 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {as MN0, no room for a cascode at 1.08 V} 1740 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MP0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 120 -270 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -240 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 -210 0 1 {name=l25 sig_type=std_logic lab=q0}
C {lab_pin.sym} 120 -240 0 1 {name=l26 sig_type=std_logic lab=vdda}
T {PMOS input, 10 uA} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 0 {name=MPC0 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 440 -270 0 1 {name=l27 sig_type=std_logic lab=q0}
C {lab_pin.sym} 400 -240 0 0 {name=l28 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 440 -210 0 1 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 -240 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {input cascode, density of the outputs} 460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 -240 0 0 {name=RCB w=1u l=77.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -270 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 -210 0 1 {name=l32 sig_type=std_logic lab=rcb}
T {20 kohm: mirror VSD 0.2 V} 780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -240 0 0 {name=MPCB l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1080 -270 0 1 {name=l33 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 1040 -240 0 0 {name=l34 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1080 -210 0 1 {name=l35 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1080 -240 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {replica of the cascodes} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -240 0 0 {name=MPREG l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1400 -270 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1360 -240 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 -210 0 1 {name=l39 sig_type=std_logic lab=q_b_reg}
C {lab_pin.sym} 1400 -240 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {10 uA} 1420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -240 0 0 {name=MPCREG l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1720 -270 0 1 {name=l41 sig_type=std_logic lab=q_b_reg}
C {lab_pin.sym} 1680 -240 0 0 {name=l42 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1720 -210 0 1 {name=l43 sig_type=std_logic lab=b_reg}
C {lab_pin.sym} 1720 -240 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 1740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=MPIN l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 120 -10 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 20 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 50 0 1 {name=l47 sig_type=std_logic lab=q_b_in}
C {lab_pin.sym} 120 20 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {10 uA} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 20 0 0 {name=MPCIN l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 440 -10 0 1 {name=l49 sig_type=std_logic lab=q_b_in}
C {lab_pin.sym} 400 20 0 0 {name=l50 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 440 50 0 1 {name=l51 sig_type=std_logic lab=b_in}
C {lab_pin.sym} 440 20 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 20 0 0 {name=MPDISC l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 760 -10 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 20 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 50 0 1 {name=l55 sig_type=std_logic lab=q_b_disc}
C {lab_pin.sym} 760 20 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {10 uA} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 20 0 0 {name=MPCDISC l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1080 -10 0 1 {name=l57 sig_type=std_logic lab=q_b_disc}
C {lab_pin.sym} 1040 20 0 0 {name=l58 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1080 50 0 1 {name=l59 sig_type=std_logic lab=b_disc}
C {lab_pin.sym} 1080 20 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 20 0 0 {name=MPINT l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1400 -10 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1360 20 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 50 0 1 {name=l63 sig_type=std_logic lab=q_b_int}
C {lab_pin.sym} 1400 20 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {10 uA} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 20 0 0 {name=MPCINT l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1720 -10 0 1 {name=l65 sig_type=std_logic lab=q_b_int}
C {lab_pin.sym} 1680 20 0 0 {name=l66 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1720 50 0 1 {name=l67 sig_type=std_logic lab=b_int}
C {lab_pin.sym} 1720 20 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=MPSRV l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 120 250 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 280 0 0 {name=l70 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 310 0 1 {name=l71 sig_type=std_logic lab=q_b_srv}
C {lab_pin.sym} 120 280 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {10 uA} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=MPCSRV l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 440 250 0 1 {name=l73 sig_type=std_logic lab=q_b_srv}
C {lab_pin.sym} 400 280 0 0 {name=l74 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 440 310 0 1 {name=l75 sig_type=std_logic lab=b_srv}
C {lab_pin.sym} 440 280 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 280 0 0 {name=MPDIS l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 760 250 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 280 0 0 {name=l78 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 310 0 1 {name=l79 sig_type=std_logic lab=q_b_dis}
C {lab_pin.sym} 760 280 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {10 uA} 780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 280 0 0 {name=MPCDIS l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1080 250 0 1 {name=l81 sig_type=std_logic lab=q_b_dis}
C {lab_pin.sym} 1040 280 0 0 {name=l82 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1080 310 0 1 {name=l83 sig_type=std_logic lab=b_dis}
C {lab_pin.sym} 1080 280 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 1100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 280 0 0 {name=MPCMP l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1400 250 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1360 280 0 0 {name=l86 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 310 0 1 {name=l87 sig_type=std_logic lab=q_b_cmp}
C {lab_pin.sym} 1400 280 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {10 uA} 1420 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 280 0 0 {name=MPCCMP l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1720 250 0 1 {name=l89 sig_type=std_logic lab=q_b_cmp}
C {lab_pin.sym} 1680 280 0 0 {name=l90 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1720 310 0 1 {name=l91 sig_type=std_logic lab=b_cmp}
C {lab_pin.sym} 1720 280 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=MPIDAC l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 120 510 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 540 0 0 {name=l94 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 570 0 1 {name=l95 sig_type=std_logic lab=q_idac}
C {lab_pin.sym} 120 540 0 1 {name=l96 sig_type=std_logic lab=vdda}
T {20 uA} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 540 0 0 {name=MPCIDAC l=0.5u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=7.6p ps=81.36u pd=40.76u}
C {lab_pin.sym} 440 510 0 1 {name=l97 sig_type=std_logic lab=q_idac}
C {lab_pin.sym} 400 540 0 0 {name=l98 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 440 570 0 1 {name=l99 sig_type=std_logic lab=idac}
C {lab_pin.sym} 440 540 0 1 {name=l100 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 540 0 0 {name=MPVCM l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 760 510 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 540 0 0 {name=l102 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 570 0 1 {name=l103 sig_type=std_logic lab=q_vcm}
C {lab_pin.sym} 760 540 0 1 {name=l104 sig_type=std_logic lab=vdda}
T {10 uA} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 540 0 0 {name=MPCVCM l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1080 510 0 1 {name=l105 sig_type=std_logic lab=q_vcm}
C {lab_pin.sym} 1040 540 0 0 {name=l106 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1080 570 0 1 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 540 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {cascode, weak inversion for headroom} 1100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 540 0 0 {name=RVCM w=1u l=115.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 510 0 0 {name=l109 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 570 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {30 kohm, 0.30 V at 10 uA} 1420 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 540 0 0 {name=CVCM model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l111 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 570 0 1 {name=l112 sig_type=std_logic lab=vssa}
T {8 pF: 44 dB rejection at 1 MHz} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=CPG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l113 sig_type=std_logic lab=pg}
C {lab_pin.sym} 100 830 0 1 {name=l114 sig_type=std_logic lab=vdda}
T {0.6 pF, pg follows vdda} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CPC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l115 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 420 830 0 1 {name=l116 sig_type=std_logic lab=vdda}
T {0.6 pF, pcas follows vdda} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 800 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l117 sig_type=std_logic lab=pg}
C {lab_pin.sym} 740 830 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {long bias lines} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 800 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l119 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1060 830 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {long bias line} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1380 800 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1380 770 0 0 {name=l121 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 830 0 1 {name=l122 sig_type=std_logic lab=vssa}
T {long bias line} 1420 840 0 0 0.2 0.2 {}
