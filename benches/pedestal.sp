pedestal: integrator output after a forced hit with no charge, DAC codes 0 and 15, dark current 0 and 10 uA

.include ../spice/channel.spice

* Case timing
* Every case starts in reset and acquires for tfirst (from power-up) or tsettle. Acquire
* falls 16 cycles after the release, and the hit comes ttrack later. The 30 us of
* normal tracking also cover the front end's settling after a code step.
.param tfirst=20u tsettle=15u tacq=64n ttrack=30u twin=192n tedge=50p
.param tstart={tfirst+tacq}
.param period={twin+tsettle+tacq+ttrack}
.param thit={tstart+ttrack}
.param tend={thit+twin}
.param tstop={thit+3*period+twin+0.2u}
.csparam thit=thit period=period twin=twin tstop=tstop

* Supplies ramp up together
.param tramp=1u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vbench bench 0 pwl(0 0 {tramp} {vdd})
ibias bench ibias pwl(0 0 {tramp} 10u)

* SiPM model, dark current 0, 10, 10, 0 uA
csipm in 0 50p
idark 0 in pwl(0 0 {tend+0.1u} 0 {tend+1.1u} 10u {tend+2*period+0.1u} 10u {tend+2*period+1.1u} 0)

* DAC code 0, 0, 15, 15
vcode code_src 0 pwl(0 0 {tend+period+0.1u} 0 {tend+period+0.101u} {vddd})
rcode0 code_src dac_code0 1k
rcode1 code_src dac_code1 1k
rcode2 code_src dac_code2 1k
rcode3 code_src dac_code3 1k

* Threshold code 4
rthr0 threshold0 0 1k
rthr1 threshold1 0 1k
rthr2 threshold2 vddd 1k

* Control lines as the logic drives them, low range
* The hit opens the soft reset and holds the servo (connect stays low). Reset is
* asserted again at the end of the window and the next case's code and dark current
* are applied while it is held. A 10 uA step of dark current moves the null by 1 uA,
* more than the normal mode slews in the tracking time.
vsoft soft_src 0 pulse({vddd} 0 {thit} {tedge} {tedge} {twin-tedge} {period})
vhold hold_src 0 pulse(0 {vddd} {thit} {tedge} {tedge} {twin-tedge} {period})
vacq acq_src 0 pulse({vddd} 0 {tstart} {tedge} {tedge} {ttrack+twin-tedge} {period})
rsoft soft_src soft_in 100
rhold hold_src hold_in 100
racq acq_src acq_in 100
xbsoft soft_rst soft_in vddd 0 sg13g2_buf_1
xbhard hard_rst 0 vddd 0 sg13g2_buf_1
xbconn connect 0 vddd 0 sg13g2_buf_1
xbhold hold hold_in vddd 0 sg13g2_buf_1
xbdis discharge 0 vddd 0 sg13g2_buf_1
xbacq acquire acq_in vddd 0 sg13g2_buf_1
xbrange range 0 vddd 0 sg13g2_buf_1

* Comparator loads: the logic's inputs
chit hit 0 5f
cabove above 0 5f

xch in ibias dac_code0 dac_code1 dac_code2 dac_code3
+ soft_rst hard_rst connect hold discharge acquire range hit above threshold0 threshold1 threshold2 vdda 0 analog_channel

.control
set num_threads=1
save v(xch.vout) v(xch.iout)

* Nothing moves faster than a microsecond outside the edges, whose breakpoints and the
* truncation error set the step there; 0.5 us and 10 ns steps agree within 0.02 % FS.
* Limits of 0.5 and 0.25 us let the step grow through the quiet tracking, and a few
* mismatch samples then stopped with "timestep too small" at the breakpoint of the
* last fall of acquire, so the limit is 0.1 us.
tran 0.5u $&tstop 0 0.1u

* The change is read from the idle level just before the hit to the end of the window.
* It holds the switch steps at the hit, which the discharge sees like charge, and leaves
* out the static offset of the OTA, which the end comparator sees in every conversion.
* The second half of the window gives the residual current alone.
let cunit = 1.1e-12
let full_scale = 0.45
foreach k 0 1 2 3
  let t0 = thit + $k*period
  let tmid = t0 + twin/2
  let t1 = t0 + twin
  let before = 1e9
  let middle = 1e9
  let after = 1e9
  let inn = 1e9
  meas tran before find v(xch.vout) at=$&t0
  meas tran inn find v(xch.iout) at=$&t0
  meas tran middle find v(xch.vout) at=$&tmid
  meas tran after find v(xch.vout) at=$&t1
  if before > 1e8 or middle > 1e8 or after > 1e8 or inn > 1e8
    echo "pedestal_pct = failed"
  else
    let signed_pct = 100*(after - before)/full_scale
    let pct = abs(signed_pct)
    let implied = 1e9*(after - before)*cunit/twin
    let slope = 1e9*(after - middle)*cunit/(twin/2)
    let across = 1e3*(before - inn)

    * An idle level more than the end comparator's 10.8 mV off the integrator
    * input means the servo has lost its null. vout may then sit at a rail, where
    * the window moves it too little to show as a pedestal, so the case fails.
    if abs(across) gt 10.8
      echo "no null before the hit in case $k"
      echo "pedestal_pct = failed"
    else
      echo "pedestal_pct = $&pct"
    end
    echo "pedestal_signed_pct = $&signed_pct"
    echo "implied_residual_na = $&implied"
    echo "slope_residual_na = $&slope"
    echo "idle_across_mv = $&across"
    echo "vout_end_v = $&after"
  end
end
.endc
.end
