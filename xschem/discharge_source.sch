v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {discharge_source: discharge current of the integrator} -160 -620 0 0 0.5 0.5 {}
T {Four cascoded 0.56 uA units, steered to iout or to a dump; range adds the three high-range units} -160 -580 0 0 0.25 0.25 {}
T {not used} -150 70 0 0 0.18 0.18 {}
T {stacked diode above MB0: gate for MB1C} -160 155 0 0 0.18 0.18 {}
T {10 uA in 25 fingers of 2/2} -160 380 0 0 0.18 0.18 {}
T {stacked cascode: MB1 sees the drain voltage of MB0} 310 155 0 0 0.18 0.18 {}
T {14 fingers: 5.6 uA, whole-unit ratios hold over corners} 260 380 0 0 0.18 0.18 {}
T {1.6 uA cascode bias} 555 312 0 0 0.18 0.18 {}
T {10 units of 2/8: 0.56 uA a unit} 220 -520 0 0 0.18 0.18 {}
T {same drain voltage as the units} 30 -260 0 0 0.18 0.18 {}
T {cascode gate 0.3 V below the unit gate drop} 520 -475 0 0 0.18 0.18 {}
T {bias line} 180 -520 0 0 0.18 0.18 {}
T {cascode line, estimated} -130 -410 0 0 0.18 0.18 {}
T {Units MU1 to MU4 at 0.3 % sigma, cascodes MC1 to MC4 at L 0.5 um so that they drop little} 660 -560 0 0 0.18 0.18 {}
T {MU2 to MU4 and MC2 to MC4 are the three high-range units} 660 -540 0 0 0.18 0.18 {}
T {to the integrator} 520 -88 0 0 0.18 0.18 {}
T {to the dump} 900 -20 0 0 0.18 0.18 {}
T {as MSI1, high-range units} 1100 -20 0 0 0.18 0.18 {}
T {dump diode near 0.3 V at 2.24 uA} 1555 152 0 0 0.18 0.18 {}
T {iout wire, estimated} 1640 220 0 0 0.18 0.18 {}
T {The dump diode sits at 0.31 V at typical, near iout, so the steering step is a fraction of a count.} 700 460 0 0 0.18 0.18 {}
N -160 -500 1700 -500 {lab=vdda}
N -160 400 1700 400 {lab=vssa}
N 100 220 150 220 {lab=vssa}
N 300 220 350 220 {lab=vssa}
N 100 320 100 350 {lab=vssa}
N 100 350 100 400 {lab=vssa}
N 300 320 300 350 {lab=vssa}
N 300 350 300 400 {lab=vssa}
N 500 320 500 350 {lab=vssa}
N 500 350 500 400 {lab=vssa}
N 100 250 100 290 {lab=base}
N 300 250 300 290 {lab=lower}
N -160 150 100 150 {lab=bias}
N 100 150 100 190 {lab=bias}
N 40 170 100 170 {lab=bias}
N 100 170 260 170 {lab=bias}
N 40 270 100 270 {lab=base}
N 100 270 460 270 {lab=base}
N 60 170 60 220 {lab=bias}
N 260 170 260 220 {lab=bias}
N 60 270 60 320 {lab=base}
N 260 270 260 320 {lab=base}
N 460 270 460 320 {lab=base}
N 300 -450 300 -420 {lab=vdda}
N 300 -500 300 -450 {lab=vdda}
N 300 -300 350 -300 {lab=vdda}
N 300 -390 300 -330 {lab=reference}
N 300 -270 300 190 {lab=gate}
N 500 -450 500 -420 {lab=vdda}
N 500 -500 500 -450 {lab=vdda}
N 500 -390 500 290 {lab=cascode}
N 440 -420 460 -420 {lab=cascode}
N 440 -420 440 -370 {lab=cascode}
N 440 -370 500 -370 {lab=cascode}
N 200 -500 200 -470 {lab=vdda}
N 120 -500 120 -470 {lab=vdda}
N 700 -450 700 -420 {lab=vdda}
N 700 -500 700 -450 {lab=vdda}
N 700 -300 750 -300 {lab=vdda}
N 700 -390 700 -330 {lab=mid1}
N 900 -450 900 -420 {lab=vdda}
N 900 -500 900 -450 {lab=vdda}
N 900 -300 950 -300 {lab=vdda}
N 900 -390 900 -330 {lab=mid2}
N 1100 -450 1100 -420 {lab=vdda}
N 1100 -500 1100 -450 {lab=vdda}
N 1100 -300 1150 -300 {lab=vdda}
N 1100 -390 1100 -330 {lab=mid3}
N 1300 -450 1300 -420 {lab=vdda}
N 1300 -500 1300 -450 {lab=vdda}
N 1300 -300 1350 -300 {lab=vdda}
N 1300 -390 1300 -330 {lab=mid4}
N 200 -360 1260 -360 {lab=gate}
N 260 -420 260 -360 {lab=gate}
N 660 -420 660 -360 {lab=gate}
N 860 -420 860 -360 {lab=gate}
N 1060 -420 1060 -360 {lab=gate}
N 1260 -420 1260 -360 {lab=gate}
N 300 -220 340 -220 {lab=gate}
N 340 -360 340 -220 {lab=gate}
N 200 -410 200 -360 {lab=gate}
N 120 -240 500 -240 {lab=cascode}
N 500 -240 1260 -240 {lab=cascode}
N 260 -300 260 -240 {lab=cascode}
N 660 -300 660 -240 {lab=cascode}
N 860 -300 860 -240 {lab=cascode}
N 1060 -300 1060 -240 {lab=cascode}
N 1260 -300 1260 -240 {lab=cascode}
N 120 -410 120 -240 {lab=cascode}
N 700 -80 880 -80 {lab=vssa}
N 1180 -80 1360 -80 {lab=vssa}
N 700 -270 700 -130 {lab=unit1}
N 700 -130 700 -110 {lab=unit1}
N 700 -130 880 -130 {lab=unit1}
N 880 -130 880 -110 {lab=unit1}
N 900 -200 1300 -200 {lab=units}
N 900 -270 900 -200 {lab=units}
N 1100 -270 1100 -200 {lab=units}
N 1300 -270 1300 -200 {lab=units}
N 1260 -200 1260 -130 {lab=units}
N 1180 -130 1180 -110 {lab=units}
N 1180 -130 1360 -130 {lab=units}
N 1360 -130 1360 -110 {lab=units}
N 700 -50 700 -20 {lab=iout}
N 1180 -50 1180 -20 {lab=iout}
N 700 -20 1760 -20 {lab=iout}
N 880 -50 880 40 {lab=dump}
N 1360 -50 1360 40 {lab=dump}
N 880 40 1500 40 {lab=dump}
N 1500 160 1500 190 {lab=vssa}
N 1500 190 1500 400 {lab=vssa}
N 1500 40 1500 130 {lab=dump}
N 1440 100 1500 100 {lab=dump}
N 1440 100 1440 160 {lab=dump}
N 1440 160 1460 160 {lab=dump}
N 1680 -20 1680 130 {lab=iout}
N 1680 190 1680 400 {lab=vssa}
N -160 560 40 560 {lab=discharge}
N 0 560 0 640 {lab=discharge}
N 0 640 40 640 {lab=discharge}
N -160 680 40 680 {lab=range}
N 120 560 200 560 {lab=discharge_b}
N 160 660 240 660 {lab=high_b}
N 320 660 380 660 {lab=high}
C {opin.sym} 1760 -20 0 0 {name=p1 lab=iout}
C {ipin.sym} -160 560 0 0 {name=p2 lab=discharge}
C {ipin.sym} -160 680 0 0 {name=p3 lab=range}
C {ipin.sym} -160 60 0 0 {name=p4 lab=vcm}
C {ipin.sym} -160 150 0 0 {name=p5 lab=bias}
C {iopin.sym} -160 -500 0 1 {name=p6 lab=vdda}
C {iopin.sym} -160 400 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 220 0 0 {name=MB0C l=1u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.8p ad=9.8p ps=61.8u pd=61.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 320 0 0 {name=MB0 l=2u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.8p ad=9.8p ps=61.8u pd=61.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 220 0 0 {name=MB1C l=1u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.92p ad=5.32p ps=37.92u pd=33.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 320 0 0 {name=MB1 l=2u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.92p ad=5.32p ps=37.92u pd=33.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=MB2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 150 220 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 350 220 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 100 258 1 0 {name=l3 sig_type=std_logic lab=base}
C {lab_wire.sym} 300 258 1 0 {name=l4 sig_type=std_logic lab=lower}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -420 0 0 {name=MREF l=8u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=MREFC l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {lab_pin.sym} 350 -300 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 300 -345 1 0 {name=l6 sig_type=std_logic lab=reference}
C {lab_wire.sym} 300 60 1 0 {name=l7 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -420 0 0 {name=MPC l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 500 60 1 0 {name=l8 sig_type=std_logic lab=cascode}
C {sg13g2_pr/cap_cpara.sym} 200 -440 2 0 {name=CGW model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 -440 2 0 {name=CCW model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 0 {name=MU1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=MC1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 750 -300 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 700 -345 1 0 {name=l10 sig_type=std_logic lab=mid1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -420 0 0 {name=MU2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 950 -300 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 900 -345 1 0 {name=l12 sig_type=std_logic lab=mid2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -420 0 0 {name=MU3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=MC3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1150 -300 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1100 -345 1 0 {name=l14 sig_type=std_logic lab=mid3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -420 0 0 {name=MU4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MC4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1350 -300 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1300 -345 1 0 {name=l16 sig_type=std_logic lab=mid4}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -80 0 0 {name=MSI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 1 {name=MSD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -80 0 0 {name=MSI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -80 0 1 {name=MSD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 790 -80 1 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1270 -80 1 0 {name=l18 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 700 -200 1 0 {name=l19 sig_type=std_logic lab=unit1}
C {lab_wire.sym} 1000 -200 0 0 {name=l20 sig_type=std_logic lab=units}
C {lab_pin.sym} 660 -80 0 0 {name=l21 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 920 -80 0 1 {name=l22 sig_type=std_logic lab=discharge_b}
C {lab_pin.sym} 1140 -80 0 0 {name=l23 sig_type=std_logic lab=high}
C {lab_pin.sym} 1400 -80 0 1 {name=l24 sig_type=std_logic lab=high_b}
C {lab_wire.sym} 1000 40 0 0 {name=l25 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 160 0 0 {name=MDUMP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/cap_cpara.sym} 1680 160 0 0 {name=CIO model=cparasitic C=10f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 560 0 0 {name=XI0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 660 0 0 {name=XN0 VDD=vdda VSS=vssa prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 280 660 0 0 {name=XI1 VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 200 560 0 1 {name=l26 sig_type=std_logic lab=discharge_b}
C {lab_wire.sym} 180 660 0 0 {name=l27 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 380 660 0 1 {name=l28 sig_type=std_logic lab=high}
C {lab_pin.sym} -40 560 1 0 {name=l29 sig_type=std_logic lab=discharge}
