fujin-tally baseline servo loop gain, Tian's method between the null sink and the integrator input

* Two identical copies of the energy path share one operating point: copy a takes the voltage
* injection in series with the null sink, copy b the current injection into inn.
.subckt energy_path inn soft_in acq_in vdda vssa
Ibint vdda bias_int 10u
Ibsrv vdda bias_srv 10u
Ibdis vdda bias_dis 10u
Ibcmp vdda bias_cmp 10u
Vcmref vcm_ref vssa 0.30
Rcm vcm_ref vcm 20k
XCdec vcm vssa cap_cmim w=57.7u l=57.7u
* stand-in for the front end's residual (its 1/10 mirror output less the static copy), as a
* pmos mirror output, so it runs out of compliance near vdda as the real one does; the deck
* sets it to each end of the null range and to its middle
Ires resref vssa 6u
XMresd resref resref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMreso inn resref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbsoft soft_rst soft_in vdda vssa sg13g2_buf_1
Xbhard hard_rst vssa vdda vssa sg13g2_buf_1
Xbconn connect vssa vdda vssa sg13g2_buf_1
Xbacq acquire acq_in vdda vssa sg13g2_buf_1
Xbhold hold vssa vdda vssa sg13g2_buf_1
Xbdis discharge vssa vdda vssa sg13g2_buf_1
Xbrange range vssa vdda vssa sg13g2_buf_1
Xint inn vcm out soft_rst hard_rst connect acquire bias_int vdda vssa integrator
Xsrv out inn hold sink acquire bias_srv vdda vssa baseline_servo
Vprobe inn sink dc 0 ac 0
Xdis inn discharge range vcm bias_dis vdda vssa discharge_source
Xcmp out vcm above bias_cmp vdda vssa end_comparator
.ends

Vdda vdda 0 {vdd}
Vssa vssa 0 0
Esoft soft_in 0 vdda 0 1
Eacq acq_in 0 vdda 0 0

Xa inn_a soft_in acq_in vdda vssa energy_path
Xb inn_b soft_in acq_in vdda vssa energy_path
Iinj 0 inn_b dc 0 ac 1

* The servo integrates onto a node of teraohms, and at 1.08 V the operating-point search fails
* without a path to ground and a start near idle. 1 pS at every node costs the servo 0.02 mV.
.option rshunt=1e12
.nodeset v(inn_a)=0.3 v(inn_b)=0.3 v(xa.out)=0.3 v(xb.out)=0.3 v(xa.xsrv.held)=0.4 v(xb.xsrv.held)=0.4

.control
set num_threads=1
alter @v.xa.vprobe[acmag] = 1

* Residuals at both ends of the null range that the channel needs at 1.08 V, and between
set names = ( idle acquire )
set acq = ( 0 1 )
foreach residual 0.5u 6u 12u
  alter @i.xa.ires[dc] = $residual
  alter @i.xb.ires[dc] = $residual
  foreach idx 1 2
    alter eacq gain = $acq[$idx]

    * Operating point first, so that a railed state shows: the null must sit inside its
    * range and the soft-reset voltage within the end comparator's 10.8 mV
    op
    let null_ua = 1e6*v.xa.vprobe#branch
    let across_mv = 1e3*(v(xa.out) - v(inn_a))
    set railed = 0
    if abs(across_mv) gt 10.8
      set railed = 1
    end
    set plot = $curplot
    echo "case $names[$idx] residual $residual"
    echo "null_current_ua = $&null_ua"
    echo "soft_reset_voltage_mv = $&across_mv"
    destroy $plot

    ac dec 40 1 100meg

    let vv = v(inn_a)
    let iv = v.xa.vprobe#branch
    let vi = v(inn_b)
    let ii = v.xb.vprobe#branch
    let loop = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
    let gain_db = db(loop)
    let phase = 180/pi*cph(loop)

    let fc = -1
    meas ac fc when gain_db=0 fall=last
    let pm = -999
    if $railed = 1
      echo "null out of range"
    else
      if fc > 0
        meas ac phase_c find phase at=fc
        let pm = 180 + phase_c
        let pm = pm - 360*floor((pm + 180)/360)
      end
    end
    let fc_khz = fc/1e3
    echo "phase_margin_deg = $&pm"
    echo "crossover_khz = $&fc_khz"
    set plot = $curplot
    destroy $plot
  end
end
.endc
.end
