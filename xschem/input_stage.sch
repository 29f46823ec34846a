v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_stage: SiPM input stage} -160 -620 0 0 0.5 0.5 {}
T {Common-gate M0 into a cascoded PMOS mirror, timing and energy copies, 1 mA cascoded sink and its static copy} -160 -580 0 0 0.25 0.25 {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -160 470 0 0 0.2 0.2 {}
T {mirror input, 80 fingers, VSG 0.47 V at 1 mA} 420 -472 0 0 0.18 0.18 {}
T {input cascode, density of MPEC and MPTC} 420 -260 0 0 0.18 0.18 {}
T {energy output, 8 of 80 fingers: 1/10} 880 -465 0 0 0.18 0.18 {}
T {cascode, 8 of 80 fingers} 880 -345 0 0 0.18 0.18 {}
T {timing output, 16 of 80 fingers: 1/5} 1115 -428 0 0 0.18 0.18 {}
T {cascode, 16 of 80 fingers} 1115 -308 0 0 0.18 0.18 {}
T {20 kohm: mirror VSD 0.2 V} 360 -448 0 0 0.18 0.18 {}
T {cascode replica at its density} 355 -338 0 0 0.18 0.18 {}
T {0.6 pF, vcasp follows vdda} 30 -360 0 0 0.18 0.18 {}
T {cascode M0, 25 mS at 1 mA, VGS 0.38 V} 730 -108 0 0 0.18 0.18 {}
T {15 kohm: cascode gates 0.15 V above the sink gates} -150 60 0 0 0.18 0.18 {}
T {diode top, half the density of MNB: bottom VDS near 0.1 V} -170 120 0 0 0.18 0.18 {}
T {diode bottom at 10 uA, sets I_B near 1 mA} -170 380 0 0 0.18 0.18 {}
T {cascode: MNCB sees the sink's VDS} 270 160 0 0 0.18 0.18 {}
T {10 uA for the cascode bias} 355 312 0 0 0.18 0.18 {}
T {sink cascode: fixes the sink VDS, so the copy matches at every code} 540 125 0 0 0.18 0.18 {}
T {1 mA sink, 130 fingers: 5 over 125 put the residual mid-range of the null} 540 380 0 0 0.18 0.18 {}
T {copy cascode, 12 of MNSC fingers, VDS 0.2 V below vcm} 895 190 0 0 0.18 0.18 {}
T {static copy, 12 sink fingers, same VDS as the sink} 895 330 0 0 0.18 0.18 {}
N -160 -500 1100 -500 {lab=vdda}
N -160 400 1100 400 {lab=vssa}
N 600 -450 600 -420 {lab=vdda}
N 600 -500 600 -450 {lab=vdda}
N 600 -390 600 -330 {lab=qd}
N 550 -300 600 -300 {lab=vdda}
N 840 -450 840 -420 {lab=vdda}
N 840 -500 840 -450 {lab=vdda}
N 840 -390 840 -330 {lab=qe}
N 840 -300 890 -300 {lab=vdda}
N 1060 -450 1060 -420 {lab=vdda}
N 1060 -500 1060 -450 {lab=vdda}
N 1060 -390 1060 -330 {lab=qt}
N 1060 -300 1110 -300 {lab=vdda}
N 640 -420 640 -360 {lab=nd}
N 800 -420 800 -360 {lab=nd}
N 1020 -420 1020 -360 {lab=nd}
N 640 -360 1020 -360 {lab=nd}
N 600 -220 680 -220 {lab=nd}
N 680 -360 680 -220 {lab=nd}
N 300 -500 300 -470 {lab=vdda}
N 300 -410 300 -360 {lab=rcb}
N 300 -330 320 -330 {lab=vdda}
N 320 -500 320 -330 {lab=vdda}
N 240 -330 260 -330 {lab=vcasp}
N 240 -330 240 -250 {lab=vcasp}
N 240 -250 300 -250 {lab=vcasp}
N 180 -500 180 -450 {lab=vdda}
N 180 -390 180 -240 {lab=vcasp}
N 180 -240 300 -240 {lab=vcasp}
N 300 -240 1020 -240 {lab=vcasp}
N 640 -300 640 -240 {lab=vcasp}
N 800 -300 800 -240 {lab=vcasp}
N 1020 -300 1020 -240 {lab=vcasp}
N 600 -100 650 -100 {lab=vssa}
N 600 -270 600 -130 {lab=nd}
N -160 -100 560 -100 {lab=vg}
N -160 -40 600 -40 {lab=in}
N 840 -270 840 190 {lab=iout}
N 840 -60 1400 -60 {lab=iout}
N 1060 -270 1060 -200 {lab=vtim}
N 1060 -200 1400 -200 {lab=vtim}
N -160 80 100 80 {lab=bias}
N 100 80 100 90 {lab=bias}
N 100 150 100 190 {lab=bg}
N 100 220 150 220 {lab=vssa}
N 100 250 100 290 {lab=bd}
N 100 320 100 350 {lab=vssa}
N 100 350 100 400 {lab=vssa}
N 300 220 350 220 {lab=vssa}
N 300 250 300 290 {lab=cbd}
N 300 320 300 350 {lab=vssa}
N 300 350 300 400 {lab=vssa}
N 600 220 650 220 {lab=vssa}
N 600 250 600 290 {lab=sd}
N 600 320 600 350 {lab=vssa}
N 600 350 600 400 {lab=vssa}
N 840 220 890 220 {lab=vssa}
N 840 250 840 290 {lab=cd}
N 840 320 840 350 {lab=vssa}
N 840 350 840 400 {lab=vssa}
N 300 -300 300 190 {lab=vcasp}
N 600 -70 600 190 {lab=in}
N 40 170 820 170 {lab=bias}
N 40 80 40 170 {lab=bias}
N 60 170 60 220 {lab=bias}
N 260 170 260 220 {lab=bias}
N 560 170 560 220 {lab=bias}
N 800 170 800 220 {lab=bias}
N 20 270 820 270 {lab=bg}
N 20 160 100 160 {lab=bg}
N 20 160 20 270 {lab=bg}
N 60 270 60 320 {lab=bg}
N 260 270 260 320 {lab=bg}
N 560 270 560 320 {lab=bg}
N 800 270 800 320 {lab=bg}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=in}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=vg}
C {opin.sym} 1400 -60 0 0 {name=p3 lab=iout}
C {opin.sym} 1400 -200 0 0 {name=p4 lab=vtim}
C {ipin.sym} -160 80 0 0 {name=p5 lab=bias}
C {iopin.sym} -160 -500 0 1 {name=p6 lab=vdda}
C {iopin.sym} -160 400 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 1 {name=MPD l=0.5u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=155p ad=152p ps=851u pd=830.4u}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 1 {name=MPDC l=0.25u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=77.5p ad=76p ps=441u pd=430.4u}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -420 0 0 {name=MPE l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=MPEC l=0.25u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -420 0 0 {name=MPT l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MPTC l=0.25u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 550 -300 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 890 -300 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1110 -300 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 600 -345 1 0 {name=l4 sig_type=std_logic lab=qd}
C {lab_wire.sym} 840 -345 1 0 {name=l5 sig_type=std_logic lab=qe}
C {lab_wire.sym} 1060 -345 1 0 {name=l6 sig_type=std_logic lab=qt}
C {sg13g2_pr/rppd.sym} 300 -440 0 0 {name=RCB w=1u l=77.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -330 0 0 {name=MPCB l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/cap_cmim.sym} 180 -420 2 0 {name=CCB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_wire.sym} 300 -395 1 0 {name=l7 sig_type=std_logic lab=rcb}
C {lab_wire.sym} 480 -240 0 0 {name=l8 sig_type=std_logic lab=vcasp}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=M0 l=0.13u w=1250u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=239p ad=239p ps=1307.8u pd=1307.8u}
C {lab_pin.sym} 650 -100 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 600 -160 1 0 {name=l10 sig_type=std_logic lab=nd}
C {sg13g2_pr/rppd.sym} 100 120 0 0 {name=RB w=1u l=57.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 220 0 0 {name=MNBC l=1u w=4.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.581p ad=1.581p ps=9.98u pd=9.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 320 0 0 {name=MNB l=2u w=9.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.162p ad=3.162p ps=19.28u pd=19.28u}
C {lab_wire.sym} 100 182 1 0 {name=l11 sig_type=std_logic lab=bg}
C {lab_pin.sym} 150 220 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 100 258 1 0 {name=l13 sig_type=std_logic lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 220 0 0 {name=MNCBC l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 320 0 0 {name=MNCB l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 220 0 0 {name=MNSC l=1u w=520u ng=130 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=100p ad=98.8p ps=578u pd=569.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 320 0 0 {name=MNS l=2u w=1040u ng=130 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=200p ad=197.6p ps=1106u pd=1089.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 220 0 0 {name=MNCC l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.32p ad=9.12p ps=61.16u pd=52.56u}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 320 0 0 {name=MNC l=2u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.64p ad=18.24p ps=117.16u pd=100.56u}
C {lab_pin.sym} 350 220 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 300 258 1 0 {name=l15 sig_type=std_logic lab=cbd}
C {lab_pin.sym} 650 220 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 600 258 1 0 {name=l17 sig_type=std_logic lab=sd}
C {lab_pin.sym} 890 220 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 840 258 1 0 {name=l19 sig_type=std_logic lab=cd}
