v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=iout}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=discharge}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=range}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=vcm}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=bias}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=vdda}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=vssa}
T {fujin-tally discharge source: four cascoded 0.54 uA units, steered to iout or to a dump} -600 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=MB0C l=1u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.8p ad=9.8p ps=61.8u pd=61.8u}
T {stacked diode above MB0: gate for MB1C} -270 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -530 0 0 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -470 0 0 {name=l9 sig_type=std_logic lab=base}
C {lab_pin.sym} -320 -500 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 -500 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MB0 l=2u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.8p ad=9.8p ps=61.8u pd=61.8u}
C {lab_pin.sym} -280 -330 0 0 {name=l12 sig_type=std_logic lab=base}
C {lab_pin.sym} -280 -270 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -320 -300 0 0 {name=l14 sig_type=std_logic lab=base}
C {lab_pin.sym} -280 -300 0 0 {name=l15 sig_type=std_logic lab=vssa}
T {10 uA in 25 fingers of 2/2} -270 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MB1C l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {lab_pin.sym} -80 -130 0 0 {name=l16 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 -70 0 0 {name=l17 sig_type=std_logic lab=lower}
C {lab_pin.sym} -120 -100 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 -100 0 0 {name=l19 sig_type=std_logic lab=vssa}
T {stacked cascode: MB1 sees the drain voltage of MB0} -70 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MB1 l=2u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {lab_pin.sym} -80 -330 0 0 {name=l20 sig_type=std_logic lab=lower}
C {lab_pin.sym} -80 -270 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -120 -300 0 0 {name=l22 sig_type=std_logic lab=base}
C {lab_pin.sym} -80 -300 0 0 {name=l23 sig_type=std_logic lab=vssa}
T {12 fingers: 4.8 uA, ratios in whole units hold over corners} -70 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MB2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 120 -330 0 0 {name=l24 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 120 -270 0 0 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 -300 0 0 {name=l26 sig_type=std_logic lab=base}
C {lab_pin.sym} 120 -300 0 0 {name=l27 sig_type=std_logic lab=vssa}
T {1.6 uA cascode bias} 130 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=MREF l=8u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.72p ad=3.72p ps=23.72u pd=23.72u}
C {lab_pin.sym} -80 -730 0 0 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -670 0 0 {name=l29 sig_type=std_logic lab=reference}
C {lab_pin.sym} -120 -700 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 -700 0 0 {name=l31 sig_type=std_logic lab=vdda}
T {9 units of 2/8: 0.533 uA a unit} -70 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MREFC l=0.5u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.72p ad=3.72p ps=23.72u pd=23.72u}
C {lab_pin.sym} -80 -530 0 0 {name=l32 sig_type=std_logic lab=reference}
C {lab_pin.sym} -80 -470 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} -120 -500 0 0 {name=l34 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -80 -500 0 0 {name=l35 sig_type=std_logic lab=vdda}
T {same drain voltage as the units} -70 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPC l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -530 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -470 0 0 {name=l37 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 80 -500 0 0 {name=l38 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 120 -500 0 0 {name=l39 sig_type=std_logic lab=vdda}
T {cascode gate 0.3 V below the unit gate drop} 130 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -100 -150 0 0 {name=CGW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} -100 -120 0 0 {name=l41 sig_type=std_logic lab=vdda}
T {bias line} -85 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 -150 0 0 {name=CCW model=cparasitic C=10f spiceprefix=X}
T {cascode line, estimated} 130 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -180 0 0 {name=l42 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 100 -120 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MU1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -730 0 0 {name=l44 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -670 0 0 {name=l45 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 280 -700 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -700 0 0 {name=l47 sig_type=std_logic lab=vdda}
T {0.3 % sigma} 330 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MC1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {L 0.5 um: cascode drops little} 330 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -530 0 0 {name=l48 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 320 -470 0 0 {name=l49 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 280 -500 0 0 {name=l50 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 320 -500 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MU2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {as MU1; with MU3 and MU4, the high-range units} 530 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -730 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -670 0 0 {name=l53 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 480 -700 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 -700 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {as MC1} 530 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -530 0 0 {name=l56 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 520 -470 0 0 {name=l57 sig_type=std_logic lab=units}
C {lab_pin.sym} 480 -500 0 0 {name=l58 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 520 -500 0 0 {name=l59 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=MU3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {as MU1} 730 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -730 0 0 {name=l60 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -670 0 0 {name=l61 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 680 -700 0 0 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -700 0 0 {name=l63 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MC3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {as MC1} 730 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -530 0 0 {name=l64 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 720 -470 0 0 {name=l65 sig_type=std_logic lab=units}
C {lab_pin.sym} 680 -500 0 0 {name=l66 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 720 -500 0 0 {name=l67 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MU4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {as MU1} 930 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -730 0 0 {name=l68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -670 0 0 {name=l69 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 880 -700 0 0 {name=l70 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -700 0 0 {name=l71 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MC4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {as MC1} 930 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -530 0 0 {name=l72 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 920 -470 0 0 {name=l73 sig_type=std_logic lab=units}
C {lab_pin.sym} 880 -500 0 0 {name=l74 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 -500 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MSI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -280 0 0 {name=l76 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 320 -220 0 0 {name=l77 sig_type=std_logic lab=iout}
C {lab_pin.sym} 280 -250 0 0 {name=l78 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 320 -250 0 0 {name=l79 sig_type=std_logic lab=vssa}
T {to the integrator} 330 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MSD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 -280 0 0 {name=l80 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 520 -220 0 0 {name=l81 sig_type=std_logic lab=dump}
C {lab_pin.sym} 480 -250 0 0 {name=l82 sig_type=std_logic lab=discharge_b}
C {lab_pin.sym} 520 -250 0 0 {name=l83 sig_type=std_logic lab=vssa}
T {to the dump} 530 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=MSI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {as MSI1, for the three high-range units} 730 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -280 0 0 {name=l84 sig_type=std_logic lab=units}
C {lab_pin.sym} 720 -220 0 0 {name=l85 sig_type=std_logic lab=iout}
C {lab_pin.sym} 680 -250 0 0 {name=l86 sig_type=std_logic lab=high}
C {lab_pin.sym} 720 -250 0 0 {name=l87 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MSD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {as MSD1} 930 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -280 0 0 {name=l88 sig_type=std_logic lab=units}
C {lab_pin.sym} 920 -220 0 0 {name=l89 sig_type=std_logic lab=dump}
C {lab_pin.sym} 880 -250 0 0 {name=l90 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 920 -250 0 0 {name=l91 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MDUMP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -30 0 0 {name=l92 sig_type=std_logic lab=dump}
C {lab_pin.sym} 720 30 0 0 {name=l93 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 0 0 0 {name=l94 sig_type=std_logic lab=dump}
C {lab_pin.sym} 720 0 0 0 {name=l95 sig_type=std_logic lab=vssa}
T {dump diode near 0.3 V at 2.17 uA} 730 -10 0 0 0.15 0.15 {}
T {the dump diode sits at 0.31 V at typical, near iout, so the steering step is a fraction of a count. vcm is not used} 500 100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CIO model=cparasitic C=10f spiceprefix=X}
T {iout wire, estimated} 930 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -30 0 0 {name=l96 sig_type=std_logic lab=iout}
C {lab_pin.sym} 900 30 0 0 {name=l97 sig_type=std_logic lab=vssa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 300 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -260 300 0 0 {name=l98 sig_type=std_logic lab=discharge_b}
C {lab_pin.sym} -340 300 0 0 {name=l99 sig_type=std_logic lab=discharge}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -100 300 0 0 {name=XN0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l100 sig_type=std_logic lab=high_b}
C {lab_pin.sym} -160 280 0 0 {name=l101 sig_type=std_logic lab=discharge}
C {lab_pin.sym} -160 320 0 0 {name=l102 sig_type=std_logic lab=range}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 300 0 0 {name=XI1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 140 300 0 0 {name=l103 sig_type=std_logic lab=high}
C {lab_pin.sym} 60 300 0 0 {name=l104 sig_type=std_logic lab=high_b}
