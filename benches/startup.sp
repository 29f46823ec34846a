startup: supply ramp, reset release and settling into idle at DAC codes 0 and 15, with and without dark current

.include ../spice/channel.spice

* Supplies ramp up together; the analog supply is measured
.param tramp=1u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vbench bench 0 pwl(0 0 {tramp} {vdd})
ibias bench ibias pwl(0 0 {tramp} 10u)

* Control lines as the logic drives them from power-up: reset holds the
* channel idle with acquire high, and acquire falls 72 ns after the release of
* reset at 12 us (two synchroniser cycles and 16 of acquisition). The logic's
* own start-up is run by the logic bench and the channel bench, and without it
* each case here can be a fresh transient after alterparam and reset.
.param trelease=12u tacq={trelease+72n} tedge=50p
vsoft soft_src 0 pwl(0 0 {tramp} {vddd})
vacq acq_src 0 pwl(0 0 {tramp} {vddd} {tacq} {vddd} {tacq+tedge} 0)
rsoft soft_src soft_in 100
racq acq_src acq_in 100
xbsoft soft_rst soft_in vddd 0 sg13g2_buf_1
xbhard hard_rst 0 vddd 0 sg13g2_buf_1
xbconn connect 0 vddd 0 sg13g2_buf_1
xbhold hold 0 vddd 0 sg13g2_buf_1
xbdis discharge 0 vddd 0 sg13g2_buf_1
xbacq acquire acq_in vddd 0 sg13g2_buf_1
xbrange range 0 vddd 0 sg13g2_buf_1

* Threshold code 4
rthr0 threshold0 0 1k
rthr1 threshold1 0 1k
rthr2 threshold2 vddd 1k

* Comparator loads: the logic's inputs
chit hit 0 5f
cabove above 0 5f

* DAC code 0 or 15 (code15 = 0 or 1), set with the supply
.param code15=0
vcode code_src 0 pwl(0 0 {tramp} {code15*vddd})
rcode0 code_src dac_code0 1k
rcode1 code_src dac_code1 1k
rcode2 code_src dac_code2 1k
rcode3 code_src dac_code3 1k

* SiPM model, with dark current from the supply ramp on
.param dark=0
csipm in 0 50p
idark 0 in pwl(0 0 {tramp} {dark})

xch in ibias dac_code0 dac_code1 dac_code2 dac_code3
+ soft_rst hard_rst connect hold discharge acquire range hit above threshold0 threshold1 threshold2 vdda 0 analog_channel

.control
set num_threads=1
save v(in) v(xch.vcm) v(xch.vout) v(xch.iout) v(xch.vtim)
+ v(xch.xfront.vref) v(xch.xdisc.vsense) v(xch.xdisc.vr) i(vdda)

set codes = ( 0 1 0 1 )
set darks = ( 0 0 10u 10u )
foreach k 1 2 3 4
  if $k gt 1
    alterparam code15 = $codes[$k]
    alterparam dark = $darks[$k]
    reset
  end
  tran 10n 120u
  let code = 15*$codes[$k]
  echo "case code $&code, dark current $darks[$k]"

  * Curves of the first case for the datasheet
  if $k = 1
    set wr_singlescale
    set wr_vecnames
    wrdata startup.dat v(in) v(xch.vcm) v(xch.vout) v(xch.vtim)
  end

  * Each level's last exit from a band around its final value. vsense is the
  * discriminator's baseline as its own servo senses it.
  let vin = v(in)
  let vcm = v(xch.vcm)
  let vsense = v(xch.xdisc.vsense)
  let across = v(xch.vout) - v(xch.iout)
  let last = length(vin) - 1
  let err_in = abs(vin - vin[last])
  let err_vcm = abs(vcm - vcm[last])
  let err_vsense = abs(vsense - vsense[last])
  let err_across = abs(across - across[last])
  let settle_in = -1
  let settle_vcm = -1
  let settle_vsense = -1
  let settle_across = -1
  meas tran settle_in when err_in=1m cross=last
  meas tran settle_vcm when err_vcm=1m cross=last
  meas tran settle_vsense when err_vsense=1m cross=last
  meas tran settle_across when err_across=0.5m cross=last

  * The idle state that the channel must end in: the servo's null inside its
  * range (soft-reset voltage within the pedestal deck's 10.8 mV), in on vref,
  * and the discriminator's baseline on its reference
  let across_mv = 1e3*across[last]
  let vref = v(xch.xfront.vref)
  let vr = v(xch.xdisc.vr)
  let in_error_mv = 1e3*(vin[last] - vref[last])
  let disc_error_mv = 1e3*(vsense[last] - vr[last])
  echo "soft_reset_voltage_mv = $&across_mv"
  echo "in_error_mv = $&in_error_mv"
  echo "disc_baseline_error_mv = $&disc_error_mv"
  let wrong = abs(across_mv) gt 10.8 or abs(in_error_mv) gt 5 or abs(disc_error_mv) gt 2

  if settle_in < 0 or settle_vcm < 0 or settle_vsense < 0 or settle_across < 0
    echo "settle_us = failed"
  else
    let settle = max(max(settle_in, settle_vcm), max(settle_vsense, settle_across))*1e6
    let across_us = settle_across*1e6
    let vsense_us = settle_vsense*1e6
    echo "soft_reset_settle_us = $&across_us"
    echo "discriminator_settle_us = $&vsense_us"
    if wrong
      echo "wrong idle state"
      echo "settle_us = 999"
    else
      echo "settle_us = $&settle"
    end
  end

  * Idle current over the last microsecond, logic idle and clock stopped, first case
  if $k = 1
    let idle_a = 1
    meas tran idle_a avg i(vdda) from=119u to=120u
    if idle_a > 0
      echo "idle_current_ma = failed"
    else
      let idle_ma = -idle_a*1e3
      echo "idle_current_ma = $&idle_ma"
    end
  end
end
.endc
.end
