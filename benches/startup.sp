startup: supply ramp, reset release and settling into idle, with idle current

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
rcode0 dac_code0 0 1k
rcode1 dac_code1 0 1k
rcode2 dac_code2 0 1k
rcode3 dac_code3 vddd 1k
rthr0 threshold0 0 1k
rthr1 threshold1 0 1k
rthr2 threshold2 vddd 1k
ric0 int_cycles0 0 1k
ric1 int_cycles1 0 1k
ric2 int_cycles2 0 1k
ric3 int_cycles3 0 1k
ric4 int_cycles4 vddd 1k
ric5 int_cycles5 vddd 1k

* SiPM model, dark
csipm in 0 50p

xch in ibias clk rst_n range dac_code0 dac_code1 dac_code2 dac_code3 threshold0 threshold1 threshold2
+ int_cycles0 int_cycles1 int_cycles2 int_cycles3 int_cycles4 int_cycles5
+ code0 code1 code2 code3 code4 code5 code6 code7 valid overflow pileup busy
+ vdda 0 vddd 0 channel

.control
set num_threads=1
save v(in) v(xch.xana.vcm) v(xch.xana.vout) v(xch.xana.iout) v(xch.xana.vtim) i(vdda)
tran 10n 120u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(in) v(xch.xana.vcm) v(xch.xana.vout) v(xch.xana.vtim)

* Each level's last exit from a band around its final value. vtim is the
* baseline that the discriminator's own servo holds on its reference.
let vin = v(in)
let vcm = v(xch.xana.vcm)
let vtim = v(xch.xana.vtim)
let across = v(xch.xana.vout) - v(xch.xana.iout)
let last = length(vin) - 1
let err_in = abs(vin - vin[last])
let err_vcm = abs(vcm - vcm[last])
let err_vtim = abs(vtim - vtim[last])
let err_across = abs(across - across[last])
let settle_in = -1
let settle_vcm = -1
let settle_vtim = -1
let settle_across = -1
meas tran settle_in when err_in=1m cross=last
meas tran settle_vcm when err_vcm=1m cross=last
meas tran settle_vtim when err_vtim=1m cross=last
meas tran settle_across when err_across=0.5m cross=last
if settle_in < 0 or settle_vcm < 0 or settle_vtim < 0 or settle_across < 0
  echo "settle_us = failed"
else
  let settle = max(max(settle_in, settle_vcm), max(settle_vtim, settle_across))*1e6
  let across_us = settle_across*1e6
  let vtim_us = settle_vtim*1e6
  echo "settle_us = $&settle"
  echo "soft_reset_settle_us = $&across_us"
  echo "discriminator_settle_us = $&vtim_us"
end

* Idle current over the last microsecond, logic idle and clock stopped
let idle_a = 1
meas tran idle_a avg i(vdda) from=119u to=120u
if idle_a > 0
  echo "idle_current_ma = failed"
else
  let idle_ma = -idle_a*1e3
  echo "idle_current_ma = $&idle_ma"
end
let across_mv = across[last]*1e3
echo "soft_reset_voltage_mv = $&across_mv"
.endc
.end
