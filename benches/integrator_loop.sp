fujin-tally integrator OTA loop gain, Tian's method at the OTA output

* Two identical copies of the energy path share one operating point: copy a takes the
* voltage injection (the 0 V probe inside the integrator), copy b the current injection at out.
.subckt energy_path out soft_in hard_in conn_in acq_in hold_in dis_in range_in vdda vssa
Ibint vdda bias_int 10u
Ibsrv vdda bias_srv 10u
Ibdis vdda bias_dis 10u
Ibcmp vdda bias_cmp 10u
Vcmref vcm_ref vssa 0.30
Rcm vcm_ref vcm 20k
XCdec vcm vssa cap_cmim w=57.7u l=57.7u
* stand-in for the front end: the 100 uA mirror output less the 96 uA static copy, as a 4 uA
* pmos mirror output, so it runs out of compliance near vdda as the real one does
Ires resref vssa 4u
XMresd resref resref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMreso inn resref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbsoft soft_rst soft_in vdda vssa sg13g2_buf_1
Xbhard hard_rst hard_in vdda vssa sg13g2_buf_1
Xbconn connect conn_in vdda vssa sg13g2_buf_1
Xbacq acquire acq_in vdda vssa sg13g2_buf_1
Xbhold hold hold_in vdda vssa sg13g2_buf_1
Xbdis discharge dis_in vdda vssa sg13g2_buf_1
Xbrange range range_in vdda vssa sg13g2_buf_1
Xint inn vcm out soft_rst hard_rst connect acquire bias_int vdda vssa integrator
Xsrv out inn hold inn acquire bias_srv vdda vssa baseline_servo
Xdis inn discharge range vcm bias_dis vdda vssa discharge_source
Xcmp out vcm above bias_cmp vdda vssa end_comparator
.ends

Vdda vdda 0 {vdd}
Vssa vssa 0 0

* control levels, 0 or vdda, set per case
Esoft soft_in 0 vdda 0 0
Ehard hard_in 0 vdda 0 0
Econn conn_in 0 vdda 0 0
Eacq acq_in 0 vdda 0 0
Ehold hold_in 0 vdda 0 0
Edis dis_in 0 vdda 0 0
Erange range_in 0 vdda 0 0

Xa out_a soft_in hard_in conn_in acq_in hold_in dis_in range_in vdda vssa energy_path
Xb out_b soft_in hard_in conn_in acq_in hold_in dis_in range_in vdda vssa energy_path
Iinj 0 out_b dc 0 ac 1


* The servo integrates onto a node of teraohms, and at 1.08 V the operating-point search fails
* without a path to ground and a start near idle. 100 pS at every node moves the servo's operating
* point by about a millivolt and leaves the OTA loop alone.
.option rshunt=1e10
.nodeset v(xa.inn)=0.3 v(xb.inn)=0.3 v(out_a)=0.3 v(out_b)=0.3 v(xa.xsrv.held)=0.4 v(xb.xsrv.held)=0.4

.control
set num_threads=1
alter @v.xa.xint.vloop[acmag] = 1

* The servo tracks in every case, so that the operating point is defined. It adds nothing near
* the OTA crossover. While discharging, the stand-in residual drops by the discharge current, so the
* null stays at its idle value instead of running out of range at 1.08 V.
set names = ( soft_low soft_high hard_low hard_high integrate_low integrate_high discharge_low discharge_high acquire )
set soft = ( 1 1 0 0 0 0 0 0 1 )
set hard = ( 0 0 1 1 0 0 0 0 0 )
set conn = ( 0 1 0 1 0 1 0 1 0 )
set acq  = ( 0 0 0 0 0 0 0 0 1 )
set dis  = ( 0 0 0 0 0 0 1 1 0 )
set rng  = ( 0 1 0 1 0 1 0 1 0 )
set ires = ( 4u 4u 4u 4u 4u 4u 3.46u 1.83u 4u )

foreach idx 1 2 3 4 5 6 7 8 9
  alter esoft gain = $soft[$idx]
  alter ehard gain = $hard[$idx]
  alter econn gain = $conn[$idx]
  alter eacq gain = $acq[$idx]
  alter edis gain = $dis[$idx]
  alter erange gain = $rng[$idx]
  alter @i.xa.ires[dc] = $ires[$idx]
  alter @i.xb.ires[dc] = $ires[$idx]
  ac dec 40 100 1g

  let vv = v(out_a)
  let iv = v.xa.xint.vloop#branch
  let vi = v(out_b)
  let ii = v.xb.xint.vloop#branch
  let loop = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
  let gain_db = db(loop)
  let phase = 180/pi*cph(loop)

  let fc = -1
  meas ac fc when gain_db=0 fall=last
  let pm = -999
  if fc > 0
    meas ac phase_c find phase at=fc
    let pm = 180 + phase_c
    let pm = pm - 360*floor((pm + 180)/360)
  end
  let fc_mhz = fc/1e6
  let dc_db = gain_db[0]
  echo "case $names[$idx]"
  echo "phase_margin_deg = $&pm"
  echo "crossover_mhz = $&fc_mhz"
  echo "low_frequency_gain_db = $&dc_db"
  set plot = $curplot
  destroy $plot
end
.endc
.end
