channel: whole channel converting 10, 40 and 100 % of full scale in each range

.include ../spice/channel.spice

* Supplies ramp up together
.param tramp=1u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vbench bench 0 pwl(0 0 {tramp} {vdd})
ibias bench ibias pwl(0 0 {tramp} 10u)

* Reset and clock
* The servo acquires with reset held and the clock low, and reset is released
* with a burst of 100 clock cycles that takes the logic out of acquisition. The
* servo then settles in normal mode for about 50 us. The clock runs in bursts of
* 400 cycles from just before each hit to past the end of the clear, and is held
* low in between, where the idle logic does not need it. The bursts come from
* pulse sources in series, one at a time.
.param trelease=15u tfirst=70u tstep=6u
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+0.2n} {vddd})
rrst rst_src rst_n 1k
vclk0 clk_src clk_1 pulse(0 {vddd} {trelease} 100p 100p 1.9n 4n 100)
vclk1 clk_1 clk_2 pulse(0 {vddd} {tfirst-40n} 100p 100p 1.9n 4n 400)
vclk2 clk_2 clk_3 pulse(0 {vddd} {tfirst+tstep-40n} 100p 100p 1.9n 4n 400)
vclk3 clk_3 clk_4 pulse(0 {vddd} {tfirst+2*tstep-40n} 100p 100p 1.9n 4n 400)
vclk4 clk_4 clk_5 pulse(0 {vddd} {tfirst+3*tstep-40n} 100p 100p 1.9n 4n 400)
vclk5 clk_5 clk_6 pulse(0 {vddd} {tfirst+4*tstep-40n} 100p 100p 1.9n 4n 400)
vclk6 clk_6 0 pulse(0 {vddd} {tfirst+5*tstep-40n} 100p 100p 1.9n 4n 400)
rclk clk_src clk 50

* Range, DAC code 8 and a window of 48 cycles
vrange range_src 0 pwl(0 0 {tfirst+2.5*tstep} 0 {tfirst+2.5*tstep+1n} {vddd})
rrange range_src range 1k
rcode0 dac_code0 0 1k
rcode1 dac_code1 0 1k
rcode2 dac_code2 0 1k
rcode3 dac_code3 vddd 1k
ric0 int_cycles0 0 1k
ric1 int_cycles1 0 1k
ric2 int_cycles2 0 1k
ric3 int_cycles3 0 1k
ric4 int_cycles4 vddd 1k
ric5 int_cycles5 vddd 1k

* SiPM: 50 pF with a pulse of 1 ns rise and 40 ns decay, charge q = amplitude * 39 ns
.param fs_low=5p fs_high=20p
csipm in 0 50p
isipm1 0 in exp(0 {0.10*fs_low/39n} {tfirst+0*tstep} 1n {tfirst+0*tstep} 40n)
isipm2 0 in exp(0 {0.40*fs_low/39n} {tfirst+1*tstep} 1n {tfirst+1*tstep} 40n)
isipm3 0 in exp(0 {1.00*fs_low/39n} {tfirst+2*tstep} 1n {tfirst+2*tstep} 40n)
isipm4 0 in exp(0 {0.10*fs_high/39n} {tfirst+3*tstep} 1n {tfirst+3*tstep} 40n)
isipm5 0 in exp(0 {0.40*fs_high/39n} {tfirst+4*tstep} 1n {tfirst+4*tstep} 40n)
isipm6 0 in exp(0 {1.00*fs_high/39n} {tfirst+5*tstep} 1n {tfirst+5*tstep} 40n)

* Output loads
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ccode7 code7 0 20f
cvalid valid 0 20f
coverflow overflow 0 20f
cpileup pileup 0 20f
cbusy busy 0 20f

xch in ibias clk rst_n range dac_code0 dac_code1 dac_code2 dac_code3
+ int_cycles0 int_cycles1 int_cycles2 int_cycles3 int_cycles4 int_cycles5
+ code0 code1 code2 code3 code4 code5 code6 code7 valid overflow pileup busy
+ vdda 0 vddd 0 channel

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(overflow) v(vddd)
tran 10n 106u

* Code from the buffered pins, read just before the next hit
let half = v(vddd)/2
let code = (v(code7) gt half)*128 + (v(code6) gt half)*64 + (v(code5) gt half)*32 + (v(code4) gt half)*16
+ + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
meas tran code_low_10 find code at=75.5u
meas tran code_low_40 find code at=81.5u
meas tran code_low_100 find code at=87.5u
meas tran code_high_10 find code at=93.5u
meas tran code_high_40 find code at=99.5u
meas tran code_high_100 find code at=105.5u
meas tran overflow_low find v(overflow) at=87.5u
meas tran overflow_high find v(overflow) at=105.5u

let gap_low = code_low_40 - code_low_10
let gap_high = code_high_40 - code_high_10
echo "code_gap_counts = $&gap_low"
echo "code_gap_counts = $&gap_high"
echo "full_scale_code = $&code_low_100"
echo "full_scale_code = $&code_high_100"
.endc
.end
