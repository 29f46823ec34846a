v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS as, ad, ps, pd follow the kit model rule for ng fingers (0.34 um end, 0.38 um shared diffusion)} -300 -720 0 0 0.25 0.25 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=idac}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=code0}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=code1}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=code2}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=code3}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vref}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 -320 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/rppd.sym} 100 -500 0 0 {name=RB w=2u l=76.66u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -530 0 0 {name=l1 sig_type=std_logic lab=t0}
C {lab_pin.sym} 100 -470 0 1 {name=l2 sig_type=std_logic lab=vssa}
T {10 kohm base: 0.20 V at 20 uA} 140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -500 0 0 {name=R1 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -530 0 0 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 -470 0 1 {name=l4 sig_type=std_logic lab=t0}
T {300 ohm: 6 mV a step} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 -500 0 0 {name=R2 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -530 0 0 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 740 -470 0 1 {name=l6 sig_type=std_logic lab=t1}
T {as R1} 780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 -500 0 0 {name=R3 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -530 0 0 {name=l7 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1060 -470 0 1 {name=l8 sig_type=std_logic lab=t2}
T {as R1} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 -500 0 0 {name=R4 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -530 0 0 {name=l9 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1380 -470 0 1 {name=l10 sig_type=std_logic lab=t3}
T {as R1} 1420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -500 0 0 {name=R5 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -530 0 0 {name=l11 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1700 -470 0 1 {name=l12 sig_type=std_logic lab=t4}
T {as R1} 1740 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -500 0 0 {name=R6 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -530 0 0 {name=l13 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2020 -470 0 1 {name=l14 sig_type=std_logic lab=t5}
T {as R1} 2060 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 -500 0 0 {name=R7 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 -530 0 0 {name=l15 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2340 -470 0 1 {name=l16 sig_type=std_logic lab=t6}
T {as R1} 2380 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -240 0 0 {name=R8 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -270 0 0 {name=l17 sig_type=std_logic lab=t8}
C {lab_pin.sym} 100 -210 0 1 {name=l18 sig_type=std_logic lab=t7}
T {as R1} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -240 0 0 {name=R9 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -270 0 0 {name=l19 sig_type=std_logic lab=t9}
C {lab_pin.sym} 420 -210 0 1 {name=l20 sig_type=std_logic lab=t8}
T {as R1} 460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 -240 0 0 {name=R10 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -270 0 0 {name=l21 sig_type=std_logic lab=t10}
C {lab_pin.sym} 740 -210 0 1 {name=l22 sig_type=std_logic lab=t9}
T {as R1} 780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 -240 0 0 {name=R11 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -270 0 0 {name=l23 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1060 -210 0 1 {name=l24 sig_type=std_logic lab=t10}
T {as R1} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 -240 0 0 {name=R12 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -270 0 0 {name=l25 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1380 -210 0 1 {name=l26 sig_type=std_logic lab=t11}
T {as R1} 1420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -240 0 0 {name=R13 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -270 0 0 {name=l27 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1700 -210 0 1 {name=l28 sig_type=std_logic lab=t12}
T {as R1} 1740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -240 0 0 {name=R14 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -270 0 0 {name=l29 sig_type=std_logic lab=t14}
C {lab_pin.sym} 2020 -210 0 1 {name=l30 sig_type=std_logic lab=t13}
T {as R1} 2060 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 -240 0 0 {name=R15 w=2u l=2.037u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 -270 0 0 {name=l31 sig_type=std_logic lab=idac}
C {lab_pin.sym} 2340 -210 0 1 {name=l32 sig_type=std_logic lab=t14}
T {as R1} 2380 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -10 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 20 0 0 {name=l34 sig_type=std_logic lab=code0}
C {lab_pin.sym} 120 50 0 1 {name=l35 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 120 20 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {bit inverter, minimum size} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 20 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 -10 0 1 {name=l37 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 400 20 0 0 {name=l38 sig_type=std_logic lab=code0}
C {lab_pin.sym} 440 50 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 20 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {minimum size} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 20 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 760 -10 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 20 0 0 {name=l42 sig_type=std_logic lab=code1}
C {lab_pin.sym} 760 50 0 1 {name=l43 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 760 20 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {as MPI0} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 20 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1080 -10 0 1 {name=l45 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 1040 20 0 0 {name=l46 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1080 50 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 20 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {minimum size} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 20 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1400 -10 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1360 20 0 0 {name=l50 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1400 50 0 1 {name=l51 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1400 20 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {as MPI0} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 20 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 -10 0 1 {name=l53 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1680 20 0 0 {name=l54 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1720 50 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1720 20 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {minimum size} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 20 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2040 -10 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2000 20 0 0 {name=l58 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2040 50 0 1 {name=l59 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 2040 20 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {as MPI0} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 20 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2360 -10 0 1 {name=l61 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 2320 20 0 0 {name=l62 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2360 50 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2360 20 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {minimum size} 2380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=MS0_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 250 0 1 {name=l65 sig_type=std_logic lab=t0}
C {lab_pin.sym} 80 280 0 0 {name=l66 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 120 310 0 1 {name=l67 sig_type=std_logic lab=m0_0}
C {lab_pin.sym} 120 280 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {pass gate, VGS 0.9 V, no DC current} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=MS0_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 250 0 1 {name=l69 sig_type=std_logic lab=t1}
C {lab_pin.sym} 400 280 0 0 {name=l70 sig_type=std_logic lab=code0}
C {lab_pin.sym} 440 310 0 1 {name=l71 sig_type=std_logic lab=m0_0}
C {lab_pin.sym} 440 280 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {as MS0_0a} 460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 280 0 0 {name=MS0_1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 250 0 1 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} 720 280 0 0 {name=l74 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 760 310 0 1 {name=l75 sig_type=std_logic lab=m0_1}
C {lab_pin.sym} 760 280 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {as MS0_0a} 780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 280 0 0 {name=MS0_1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1080 250 0 1 {name=l77 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1040 280 0 0 {name=l78 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1080 310 0 1 {name=l79 sig_type=std_logic lab=m0_1}
C {lab_pin.sym} 1080 280 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 280 0 0 {name=MS0_2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1400 250 0 1 {name=l81 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1360 280 0 0 {name=l82 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 1400 310 0 1 {name=l83 sig_type=std_logic lab=m0_2}
C {lab_pin.sym} 1400 280 0 1 {name=l84 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1420 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 280 0 0 {name=MS0_2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 250 0 1 {name=l85 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1680 280 0 0 {name=l86 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1720 310 0 1 {name=l87 sig_type=std_logic lab=m0_2}
C {lab_pin.sym} 1720 280 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 280 0 0 {name=MS0_3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2040 250 0 1 {name=l89 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2000 280 0 0 {name=l90 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 2040 310 0 1 {name=l91 sig_type=std_logic lab=m0_3}
C {lab_pin.sym} 2040 280 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {as MS0_0a} 2060 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 280 0 0 {name=MS0_3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2360 250 0 1 {name=l93 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2320 280 0 0 {name=l94 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2360 310 0 1 {name=l95 sig_type=std_logic lab=m0_3}
C {lab_pin.sym} 2360 280 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {as MS0_0a} 2380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MS0_4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 510 0 1 {name=l97 sig_type=std_logic lab=t8}
C {lab_pin.sym} 80 540 0 0 {name=l98 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 120 570 0 1 {name=l99 sig_type=std_logic lab=m0_4}
C {lab_pin.sym} 120 540 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {as MS0_0a} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=MS0_4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 510 0 1 {name=l101 sig_type=std_logic lab=t9}
C {lab_pin.sym} 400 540 0 0 {name=l102 sig_type=std_logic lab=code0}
C {lab_pin.sym} 440 570 0 1 {name=l103 sig_type=std_logic lab=m0_4}
C {lab_pin.sym} 440 540 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {as MS0_0a} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 540 0 0 {name=MS0_5a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 510 0 1 {name=l105 sig_type=std_logic lab=t10}
C {lab_pin.sym} 720 540 0 0 {name=l106 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 760 570 0 1 {name=l107 sig_type=std_logic lab=m0_5}
C {lab_pin.sym} 760 540 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {as MS0_0a} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 540 0 0 {name=MS0_5b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1080 510 0 1 {name=l109 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1040 540 0 0 {name=l110 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1080 570 0 1 {name=l111 sig_type=std_logic lab=m0_5}
C {lab_pin.sym} 1080 540 0 1 {name=l112 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 540 0 0 {name=MS0_6a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1400 510 0 1 {name=l113 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1360 540 0 0 {name=l114 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 1400 570 0 1 {name=l115 sig_type=std_logic lab=m0_6}
C {lab_pin.sym} 1400 540 0 1 {name=l116 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1420 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 540 0 0 {name=MS0_6b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 510 0 1 {name=l117 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1680 540 0 0 {name=l118 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1720 570 0 1 {name=l119 sig_type=std_logic lab=m0_6}
C {lab_pin.sym} 1720 540 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 540 0 0 {name=MS0_7a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2040 510 0 1 {name=l121 sig_type=std_logic lab=t14}
C {lab_pin.sym} 2000 540 0 0 {name=l122 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 2040 570 0 1 {name=l123 sig_type=std_logic lab=m0_7}
C {lab_pin.sym} 2040 540 0 1 {name=l124 sig_type=std_logic lab=vssa}
T {as MS0_0a} 2060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 540 0 0 {name=MS0_7b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2360 510 0 1 {name=l125 sig_type=std_logic lab=idac}
C {lab_pin.sym} 2320 540 0 0 {name=l126 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2360 570 0 1 {name=l127 sig_type=std_logic lab=m0_7}
C {lab_pin.sym} 2360 540 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {as MS0_0a} 2380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MS1_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 770 0 1 {name=l129 sig_type=std_logic lab=m0_0}
C {lab_pin.sym} 80 800 0 0 {name=l130 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 120 830 0 1 {name=l131 sig_type=std_logic lab=m1_0}
C {lab_pin.sym} 120 800 0 1 {name=l132 sig_type=std_logic lab=vssa}
T {as MS0_0a} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MS1_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 770 0 1 {name=l133 sig_type=std_logic lab=m0_1}
C {lab_pin.sym} 400 800 0 0 {name=l134 sig_type=std_logic lab=code1}
C {lab_pin.sym} 440 830 0 1 {name=l135 sig_type=std_logic lab=m1_0}
C {lab_pin.sym} 440 800 0 1 {name=l136 sig_type=std_logic lab=vssa}
T {as MS0_0a} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=MS1_1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 770 0 1 {name=l137 sig_type=std_logic lab=m0_2}
C {lab_pin.sym} 720 800 0 0 {name=l138 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 760 830 0 1 {name=l139 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 760 800 0 1 {name=l140 sig_type=std_logic lab=vssa}
T {as MS0_0a} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 800 0 0 {name=MS1_1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1080 770 0 1 {name=l141 sig_type=std_logic lab=m0_3}
C {lab_pin.sym} 1040 800 0 0 {name=l142 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1080 830 0 1 {name=l143 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 1080 800 0 1 {name=l144 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 800 0 0 {name=MS1_2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1400 770 0 1 {name=l145 sig_type=std_logic lab=m0_4}
C {lab_pin.sym} 1360 800 0 0 {name=l146 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 1400 830 0 1 {name=l147 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 1400 800 0 1 {name=l148 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1420 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MS1_2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 770 0 1 {name=l149 sig_type=std_logic lab=m0_5}
C {lab_pin.sym} 1680 800 0 0 {name=l150 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1720 830 0 1 {name=l151 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 1720 800 0 1 {name=l152 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 800 0 0 {name=MS1_3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2040 770 0 1 {name=l153 sig_type=std_logic lab=m0_6}
C {lab_pin.sym} 2000 800 0 0 {name=l154 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 2040 830 0 1 {name=l155 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 2040 800 0 1 {name=l156 sig_type=std_logic lab=vssa}
T {as MS0_0a} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 800 0 0 {name=MS1_3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2360 770 0 1 {name=l157 sig_type=std_logic lab=m0_7}
C {lab_pin.sym} 2320 800 0 0 {name=l158 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2360 830 0 1 {name=l159 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 2360 800 0 1 {name=l160 sig_type=std_logic lab=vssa}
T {as MS0_0a} 2380 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MS2_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 1030 0 1 {name=l161 sig_type=std_logic lab=m1_0}
C {lab_pin.sym} 80 1060 0 0 {name=l162 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 120 1090 0 1 {name=l163 sig_type=std_logic lab=m2_0}
C {lab_pin.sym} 120 1060 0 1 {name=l164 sig_type=std_logic lab=vssa}
T {as MS0_0a} 140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1060 0 0 {name=MS2_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 1030 0 1 {name=l165 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 400 1060 0 0 {name=l166 sig_type=std_logic lab=code2}
C {lab_pin.sym} 440 1090 0 1 {name=l167 sig_type=std_logic lab=m2_0}
C {lab_pin.sym} 440 1060 0 1 {name=l168 sig_type=std_logic lab=vssa}
T {as MS0_0a} 460 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1060 0 0 {name=MS2_1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 1030 0 1 {name=l169 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 720 1060 0 0 {name=l170 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 760 1090 0 1 {name=l171 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 760 1060 0 1 {name=l172 sig_type=std_logic lab=vssa}
T {as MS0_0a} 780 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1060 0 0 {name=MS2_1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1080 1030 0 1 {name=l173 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 1040 1060 0 0 {name=l174 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1080 1090 0 1 {name=l175 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1080 1060 0 1 {name=l176 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1100 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1060 0 0 {name=MS3_0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1400 1030 0 1 {name=l177 sig_type=std_logic lab=m2_0}
C {lab_pin.sym} 1360 1060 0 0 {name=l178 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 1400 1090 0 1 {name=l179 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1400 1060 0 1 {name=l180 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1420 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1060 0 0 {name=MS3_0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 1030 0 1 {name=l181 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1680 1060 0 0 {name=l182 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1720 1090 0 1 {name=l183 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1720 1060 0 1 {name=l184 sig_type=std_logic lab=vssa}
T {as MS0_0a} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2020 1060 0 0 {name=RFL w=0.5u l=155u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1030 0 0 {name=l185 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2020 1090 0 1 {name=l186 sig_type=std_logic lab=vref}
T {500 kohm low-pass} 2060 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 1060 0 0 {name=CREF model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 1030 0 0 {name=l187 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2340 1090 0 1 {name=l188 sig_type=std_logic lab=vssa}
T {2 pF: 160 kHz, keeps ripple off vref} 2380 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1320 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1290 0 0 {name=l189 sig_type=std_logic lab=tap}
C {lab_pin.sym} 100 1350 0 1 {name=l190 sig_type=std_logic lab=vssa}
T {tree output} 140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1320 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l191 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 1350 0 1 {name=l192 sig_type=std_logic lab=vssa}
T {route to reg_amp} 460 1360 0 0 0.2 0.2 {}
