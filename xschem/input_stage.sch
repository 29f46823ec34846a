v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -300 -720 0 0 0.25 0.25 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vg}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=iout}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=vtim}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=bias}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=MNB l=2u w=9.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.162p ad=3.162p ps=19.28u pd=19.28u}
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=bd}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=bg}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {diode bottom at 10 uA, sets I_B near 1 mA} 140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 0 {name=MNS l=2u w=1016u ng=127 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=194.24p ad=194.24p ps=1072.56u pd=1072.56u}
C {lab_pin.sym} 440 -530 0 1 {name=l5 sig_type=std_logic lab=sd}
C {lab_pin.sym} 400 -500 0 0 {name=l6 sig_type=std_logic lab=bg}
C {lab_pin.sym} 440 -470 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 -500 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {1 mA sink, 127 fingers: 2 over 125 centre the null near 4 uA} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -500 0 0 {name=MNC l=2u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.64p ad=18.24p ps=117.16u pd=100.56u}
C {lab_pin.sym} 760 -530 0 1 {name=l9 sig_type=std_logic lab=cd}
C {lab_pin.sym} 720 -500 0 0 {name=l10 sig_type=std_logic lab=bg}
C {lab_pin.sym} 760 -470 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 -500 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {static copy, 12 sink fingers, same VDS as the sink} 780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -500 0 0 {name=M0 l=0.13u w=1250u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=239p ad=239p ps=1307.8u pd=1307.8u}
C {lab_pin.sym} 1080 -530 0 1 {name=l13 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1040 -500 0 0 {name=l14 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1080 -470 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 1080 -500 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {cascode M0, 25 mS at 1 mA, VGS 0.38 V} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 -500 0 0 {name=RB w=1u l=57.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -530 0 0 {name=l17 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1380 -470 0 1 {name=l18 sig_type=std_logic lab=bg}
T {15 kohm: cascode gates 0.15 V above the sink gates} 1420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=MNBC l=1u w=4.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.581p ad=1.581p ps=9.98u pd=9.98u}
C {lab_pin.sym} 1720 -530 0 1 {name=l19 sig_type=std_logic lab=bg}
C {lab_pin.sym} 1680 -500 0 0 {name=l20 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1720 -470 0 1 {name=l73 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1720 -500 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {diode top, half the density of MNB: bottom VDS near 0.1 V} 1740 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=MNCC l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.32p ad=9.12p ps=61.16u pd=52.56u}
C {lab_pin.sym} 120 -270 0 1 {name=l21 sig_type=std_logic lab=iout}
C {lab_pin.sym} 80 -240 0 0 {name=l22 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 -210 0 1 {name=l23 sig_type=std_logic lab=cd}
C {lab_pin.sym} 120 -240 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {copy cascode, 12 of MNSC fingers, VDS 0.2 V below vcm} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 0 {name=MPD l=0.5u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=155p ad=152p ps=851u pd=830.4u}
C {lab_pin.sym} 440 -270 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 -240 0 0 {name=l26 sig_type=std_logic lab=nd}
C {lab_pin.sym} 440 -210 0 1 {name=l27 sig_type=std_logic lab=qd}
C {lab_pin.sym} 440 -240 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {mirror input, 80 fingers, VSG 0.47 V at 1 mA} 460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -240 0 0 {name=MPDC l=0.25u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 760 -270 0 1 {name=l29 sig_type=std_logic lab=qd}
C {lab_pin.sym} 720 -240 0 0 {name=l30 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 760 -210 0 1 {name=l31 sig_type=std_logic lab=nd}
C {lab_pin.sym} 760 -240 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {input cascode, same density as MPEC, MPTC} 780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -240 0 0 {name=MPE l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} 1080 -270 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 -240 0 0 {name=l34 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1080 -210 0 1 {name=l35 sig_type=std_logic lab=qe}
C {lab_pin.sym} 1080 -240 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {energy output, 8 of 80 fingers: 1/10} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -240 0 0 {name=MPEC l=0.25u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 1400 -270 0 1 {name=l37 sig_type=std_logic lab=qe}
C {lab_pin.sym} 1360 -240 0 0 {name=l38 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1400 -210 0 1 {name=l39 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1400 -240 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {cascode, 8 of 80 fingers} 1420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -240 0 0 {name=MPT l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 1720 -270 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 -240 0 0 {name=l42 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1720 -210 0 1 {name=l43 sig_type=std_logic lab=qt}
C {lab_pin.sym} 1720 -240 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {timing output, 16 of 80 fingers: 1/5} 1740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=MPTC l=0.25u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 120 -10 0 1 {name=l45 sig_type=std_logic lab=qt}
C {lab_pin.sym} 80 20 0 0 {name=l46 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 120 50 0 1 {name=l47 sig_type=std_logic lab=vtim}
C {lab_pin.sym} 120 20 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {cascode, 16 of 80 fingers} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 20 0 0 {name=MNCB l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 440 -10 0 1 {name=l49 sig_type=std_logic lab=cbd}
C {lab_pin.sym} 400 20 0 0 {name=l50 sig_type=std_logic lab=bg}
C {lab_pin.sym} 440 50 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 20 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {10 uA for the cascode bias} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 20 0 0 {name=RCB w=1u l=77.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -10 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 50 0 1 {name=l54 sig_type=std_logic lab=rcb}
T {20 kohm: mirror VSD 0.2 V} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 20 0 0 {name=MPCB l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1080 -10 0 1 {name=l55 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 1040 20 0 0 {name=l56 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1080 50 0 1 {name=l57 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1080 20 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {cascode replica at its density} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 20 0 0 {name=CCB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -10 0 0 {name=l59 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1380 50 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {0.6 pF, vcasp follows vdda} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MNSC l=1u w=508u ng=127 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=97.12p ad=97.12p ps=560.56u pd=560.56u}
C {lab_pin.sym} 120 510 0 1 {name=l75 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 540 0 0 {name=l76 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 570 0 1 {name=l77 sig_type=std_logic lab=sd}
C {lab_pin.sym} 120 540 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {sink cascode: fixes the sink VDS, so the copy matches at every code} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=MNCBC l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 440 510 0 1 {name=l79 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 400 540 0 0 {name=l80 sig_type=std_logic lab=bias}
C {lab_pin.sym} 440 570 0 1 {name=l81 sig_type=std_logic lab=cbd}
C {lab_pin.sym} 440 540 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {cascode of MNCB} 460 580 0 0 0.2 0.2 {}
