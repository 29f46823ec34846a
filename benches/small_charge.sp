small_charge: forced conversions of no charge and of 1 % of full scale, each range

.include ../spice/channel.spice

* Case timing
* Reset holds the servo in acquisition until trelease, and acquire falls 18 cycles
* later as the logic drops it. Conversions start at tfirst, one every tstep, and
* run as a forced conversion does: the start opens the soft reset and holds the
* servo, the discharge follows 51 cycles later (48-cycle window, the synchroniser
* and the idle cycle), then 8 cycles of hard reset and 16 of release.
.param trelease=12u tacq=72n tfirst=25u tstep=5u tedge=50p
.param twin=204n tdmax=400n tclear=32n trelax=64n
.param tbusy={twin+tdmax+tclear}
.param tstop={tfirst+3*tstep+tbusy+trelax+0.3u}
.csparam tfirst=tfirst tstep=tstep twin=twin tdmax=tdmax tstop=tstop

* Supplies ramp up together
.param tramp=1u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vbench bench 0 pwl(0 0 {tramp} {vdd})
ibias bench ibias pwl(0 0 {tramp} 10u)

* DAC code 8
rcode0 dac_code0 0 1k
rcode1 dac_code1 0 1k
rcode2 dac_code2 0 1k
rcode3 dac_code3 vddd 1k
rthr0 threshold0 0 1k
rthr1 threshold1 0 1k
rthr2 threshold2 vddd 1k

* SiPM pulses of 1 % of full scale at the second and fourth start
* Charge = amplitude * 39 ns, 1 ns rise and 40 ns decay into 50 pF.
.param fs_low=5p fs_high=20p
csipm in 0 50p
isipm1 0 in exp(0 {0.01*fs_low/39n} {tfirst+tstep} 1n {tfirst+tstep} 40n)
isipm2 0 in exp(0 {0.01*fs_high/39n} {tfirst+3*tstep} 1n {tfirst+3*tstep} 40n)

* Control lines as the logic drives them
* Low range for the first two starts, high range (connect with the start) for
* the other two. The range changes in idle.
vsoft_cases soft_cases 0 pulse({vddd} 0 {tfirst} {tedge} {tedge} {tbusy-tedge} {tstep} 4)
vhold hold_src 0 pulse(0 {vddd} {tfirst} {tedge} {tedge} {tbusy+trelax-tedge} {tstep} 4)
vhard hard_src 0 pulse(0 {vddd} {tfirst+twin+tdmax} {tedge} {tedge} {tclear-tedge} {tstep} 4)
vwin dis_src 0 pulse(0 {vddd} {tfirst+twin} {tedge} {tedge} {tdmax-tedge} {tstep} 4)
vconn conn_src 0 pulse(0 {vddd} {tfirst+2*tstep} {tedge} {tedge} {tbusy-tedge} {tstep} 2)
vacq acq_src 0 pwl(0 {vddd} {trelease+tacq} {vddd} {trelease+tacq+tedge} 0)
vrange range_src 0 pwl(0 0 {tfirst+1.6*tstep} 0 {tfirst+1.6*tstep+tedge} {vddd})
rsoft soft_cases soft_in 100
rhold hold_src hold_in 100
rhard hard_src hard_in 100
rwin dis_src win_in 100
rconn conn_src conn_in 100
racq acq_src acq_in 100
rrange range_src range_in 100

* The discharge ends when above falls, through a kit gate in place of the
* logic's synchroniser, so the discharge time is the conversion without its
* latency of about 1.5 clock periods.
xgate dis_in win_in above vddd 0 sg13g2_and2_1
xbsoft soft_rst soft_in vddd 0 sg13g2_buf_1
xbhard hard_rst hard_in vddd 0 sg13g2_buf_1
xbconn connect conn_in vddd 0 sg13g2_buf_1
xbhold hold hold_in vddd 0 sg13g2_buf_1
xbdis discharge dis_in vddd 0 sg13g2_buf_1
xbacq acquire acq_in vddd 0 sg13g2_buf_1
xbrange range range_in vddd 0 sg13g2_buf_1

* Load of hit: the logic's input
chit hit 0 5f

xch in ibias dac_code0 dac_code1 dac_code2 dac_code3
+ soft_rst hard_rst connect hold discharge acquire range hit above threshold0 threshold1 threshold2 vdda 0 analog_channel

.control
set num_threads=1
save v(discharge) v(above) v(vddd) v(xch.vout) v(xch.vcm)

* Steps of 5 ns and 2 ns give codes within 0.03 counts of each other at typ.
tran 1n $&tstop 0 5n

let supply = v(vddd)
let half = supply[length(supply) - 1]/2
let across = v(xch.vout) - v(xch.vcm)
let codes = vector(4)
let done = 0
let k = 0
foreach name zero_low one_low zero_high one_high
  let t0 = tfirst + k*tstep
  let t_window = t0 + twin
  let t_last = t_window + tdmax

  * above must be high when the discharge starts, since the trip lies below
  * the zero-charge level, and must fall before the discharge window ends
  let idle = -1
  let level = -1
  let above_start = -1
  let t_on = -1
  let t_off = -1
  meas tran idle find across at=$&t0
  meas tran level find across at=$&t_window
  meas tran above_start find v(above) at=$&t_window
  meas tran t_on when v(discharge)=$&half rise=1 td=$&t_window
  meas tran t_off when v(discharge)=$&half fall=1 td=$&t_window
  let idle_mv = 1e3*idle
  let level_mv = 1e3*level
  echo "idle_level_mv_$name = $&idle_mv"
  echo "window_level_mv_$name = $&level_mv"
  if above_start lt half
    echo "above low at the start of discharge in case $name"
  else
    if t_on lt t_window or t_off lt t_on or t_off gt t_last - 2e-9
      echo "comparator did not fall in case $name"
    else
      let code = (t_off - t_on)/4e-9
      let codes[k] = code
      let done = done + 1
      echo "code_$name = $&code"
    end
  end
  let k = k + 1
end

let step_low = codes[1] - codes[0]
let step_high = codes[3] - codes[2]
if done lt 4
  echo "cases converted: $&done of 4"
  let step_low = -1
  let step_high = -1
end
echo "step_counts = $&step_low"
echo "step_counts = $&step_high"
.endc
.end
