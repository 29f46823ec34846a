startup: supply ramp, reset release and settling into idle at DAC codes 0 and 15, with and without dark current

.include ../spice/channel.spice

* Supplies ramp up together; the analog supply is measured
.param tramp=1u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vbench bench 0 pwl(0 0 {tramp} {vdd})
ibias bench ibias pwl(0 0 {tramp} 10u)

* Reset is held with the clock low while the servo acquires, then released
* with 100 clock cycles, enough for the logic to leave acquisition. The clock is
* then stopped, which the idle logic does not notice, so the normal-mode
* settling costs few time steps. Acquisition ends 72 ns after the release.
.param trelease=12u
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+0.2n} {vddd})
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vddd} {trelease} 100p 100p 1.9n 4n 100)
rclk clk_src clk 50
rrange range 0 1k
ric0 int_cycles0 0 1k
ric1 int_cycles1 0 1k
ric2 int_cycles2 0 1k
ric3 int_cycles3 0 1k
ric4 int_cycles4 vddd 1k
ric5 int_cycles5 vddd 1k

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

xch in ibias clk rst_n range dac_code0 dac_code1 dac_code2 dac_code3
+ int_cycles0 int_cycles1 int_cycles2 int_cycles3 int_cycles4 int_cycles5
+ code0 code1 code2 code3 code4 code5 code6 code7 valid overflow pileup busy
+ vdda 0 vddd 0 channel

.control
set num_threads=1
save v(in) v(xch.xana.vcm) v(xch.xana.vout) v(xch.xana.iout) v(xch.xana.vtim)
+ v(xch.xana.xfront.vref) v(xch.xana.xdisc.vsense) v(xch.xana.xdisc.vr) i(vdda)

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
    wrdata startup.dat v(in) v(xch.xana.vcm) v(xch.xana.vout) v(xch.xana.vtim)
  end

  * Each level's last exit from a band around its final value. vsense is the
  * discriminator's baseline as its own servo senses it.
  let vin = v(in)
  let vcm = v(xch.xana.vcm)
  let vsense = v(xch.xana.xdisc.vsense)
  let across = v(xch.xana.vout) - v(xch.xana.iout)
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
  let vref = v(xch.xana.xfront.vref)
  let vr = v(xch.xana.xdisc.vr)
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
