channel: whole channel converting 10, 40 and 100 % of full scale in each range

.include channel_fixture.inc

* Reset and clock
* The servo acquires with reset held and the clock low, and reset is released
* with a burst of 100 clock cycles that takes the logic out of acquisition. The
* first pulse comes 25 us after the supply ramp starts. The clock runs in bursts
* of 400 cycles from just before each hit to past the end of the clear, and is
* held low in between, where the idle logic does not need it. The bursts come
* from pulse sources in series, one at a time. Pulse k comes k * 0.7 ns later
* than its burst's place on the clock grid, so the six conversions start at six
* phases of the clock and exercise the one-count phase error and the one-cycle
* split of the synchronisers.
.param trelease=12u tfirst=25u tstep=6u tphase=0.7n
.csparam tfirst={tfirst} tstep={tstep}
vclk0 clk_src clk_1 pulse(0 {vddd} {trelease} 100p 100p 1.9n 4n 100)
vclk1 clk_1 clk_2 pulse(0 {vddd} {tfirst-40n} 100p 100p 1.9n 4n 400)
vclk2 clk_2 clk_3 pulse(0 {vddd} {tfirst+tstep-40n} 100p 100p 1.9n 4n 400)
vclk3 clk_3 clk_4 pulse(0 {vddd} {tfirst+2*tstep-40n} 100p 100p 1.9n 4n 400)
vclk4 clk_4 clk_5 pulse(0 {vddd} {tfirst+3*tstep-40n} 100p 100p 1.9n 4n 400)
vclk5 clk_5 clk_6 pulse(0 {vddd} {tfirst+4*tstep-40n} 100p 100p 1.9n 4n 400)
vclk6 clk_6 0 pulse(0 {vddd} {tfirst+5*tstep-40n} 100p 100p 1.9n 4n 400)

* Time points every 20 ps for 40 ns from each pulse
* d_cosim cannot take back a step once Icarus has advanced, and a step that the
* analog solver rejects right after hit reaches the logic gives a time reversal.
* These sources only set breakpoints, which keep the steps short around each hit.
vstep0 step_0 step_1 pulse(0 1 {tfirst} 20p 20p 20p 80p 500)
vstep1 step_1 step_2 pulse(0 1 {tfirst+tstep+tphase} 20p 20p 20p 80p 500)
vstep2 step_2 step_3 pulse(0 1 {tfirst+2*tstep+2*tphase} 20p 20p 20p 80p 500)
vstep3 step_3 step_4 pulse(0 1 {tfirst+3*tstep+3*tphase} 20p 20p 20p 80p 500)
vstep4 step_4 step_5 pulse(0 1 {tfirst+4*tstep+4*tphase} 20p 20p 20p 80p 500)
vstep5 step_5 0 pulse(0 1 {tfirst+5*tstep+5*tphase} 20p 20p 20p 80p 500)
rstep step_0 0 1meg

* Low range for the first three pulses, high range after
vrange range_src 0 pwl(0 0 {tfirst+2.5*tstep} 0 {tfirst+2.5*tstep+1n} {vddd})

* SiPM pulses of 1 ns rise and 40 ns decay, charge q = amplitude * 39 ns
.param fs_low=5p fs_high=20p
isipm1 0 in exp(0 {0.10*fs_low/39n} {tfirst+0*tstep+0*tphase} 1n {tfirst+0*tstep+0*tphase} 40n)
isipm2 0 in exp(0 {0.40*fs_low/39n} {tfirst+1*tstep+1*tphase} 1n {tfirst+1*tstep+1*tphase} 40n)
isipm3 0 in exp(0 {1.00*fs_low/39n} {tfirst+2*tstep+2*tphase} 1n {tfirst+2*tstep+2*tphase} 40n)
isipm4 0 in exp(0 {0.10*fs_high/39n} {tfirst+3*tstep+3*tphase} 1n {tfirst+3*tstep+3*tphase} 40n)
isipm5 0 in exp(0 {0.40*fs_high/39n} {tfirst+4*tstep+4*tphase} 1n {tfirst+4*tstep+4*tphase} 40n)
isipm6 0 in exp(0 {1.00*fs_high/39n} {tfirst+5*tstep+5*tphase} 1n {tfirst+5*tstep+5*tphase} 40n)

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(overflow) v(valid) v(busy) v(vddd)
save v(in) v(xch.xana.vout) v(xch.xana.vcm) v(xch.hit) v(xch.discharge) v(xch.above) v(xch.hard_rst)
let tstop = tfirst + 6*tstep
tran 10n $&tstop

* Waveforms of every conversion for the datasheet, written into the run folder
set wr_singlescale
set wr_vecnames
wrdata conversions.dat v(in) v(xch.xana.vout) v(xch.xana.vcm) v(xch.hit) v(xch.discharge) v(xch.above) v(xch.hard_rst) v(valid)

* Code from the buffered pins, read 0.5 us before the next pulse
let half = v(vddd)/2
let vhalf = half[length(half) - 1]
let code = (v(code7) gt half)*128 + (v(code6) gt half)*64 + (v(code5) gt half)*32 + (v(code4) gt half)*16
+ + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
set names = ( low_10 low_40 low_100 high_10 high_40 high_100 )

* valid falls at each start and rises with the code, so every pulse must give one
* rising edge before the next. A missed hit leaves the previous code on the pins,
* so the codes of such a run count as missing.
let missed = 0
foreach k 1 2 3 4 5 6
  let t_read = tfirst + $k*tstep - 0.5u
  let t_pulse = t_read - tstep + 0.5u
  let code_read = -1
  let overflow_v = -1
  let t_valid = -1
  meas tran code_read find code at=$&t_read
  meas tran overflow_v find v(overflow) at=$&t_read
  meas tran t_valid when v(valid)=$&vhalf rise=$k
  if t_valid lt t_pulse or t_valid gt t_read
    let missed = missed + 1
    echo "no valid after pulse $k"
  end

  * Dead time: busy from the hit to the end of the release
  let busy_on = -1
  let busy_off = -1
  meas tran busy_on when v(busy)=$&vhalf rise=$k
  meas tran busy_off when v(busy)=$&vhalf fall=$k
  if busy_on lt t_pulse or busy_off lt busy_on or busy_off gt t_read
    let missed = missed + 1
    echo "no busy interval for pulse $k"
  else
    let dead_ns = (busy_off - busy_on)*1e9
    echo "dead_time_ns_$names[$k] = $&dead_ns"
  end
  let overflow_flag = overflow_v gt vhalf
  set code_$k = "$&code_read"
  echo "code_$names[$k] = $&code_read"
  echo "overflow_$names[$k] = $&overflow_flag"
end
echo "missed_hits = $&missed"

let gap_low = $code_2 - $code_1
let gap_high = $code_5 - $code_4
let fs_low = $code_3
let fs_high = $code_6
if missed gt 0
  let gap_low = 0
  let gap_high = 0
  let fs_low = -1
  let fs_high = -1
end
echo "code_gap_counts = $&gap_low"
echo "code_gap_counts = $&gap_high"
echo "full_scale_code = $&fs_low"
echo "full_scale_code = $&fs_high"
.endc
.end
