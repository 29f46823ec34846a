overload: whole channel through pile-up and overload, each followed by a normal pulse

.include channel_fixture.inc

* Reset, clock and range
* Every event gets a burst of 1000 clock cycles, so that a clear that is held
* by a late or long hit still ends before the clock stops. Low range throughout.
.param trelease=12u tfirst=25u tstep=6u
.csparam tfirst={tfirst} tstep={tstep}
vclk0 clk_src clk_1 pulse(0 {vddd} {trelease} 100p 100p 1.9n 4n 100)
vclk1 clk_1 clk_2 pulse(0 {vddd} {tfirst+0*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk2 clk_2 clk_3 pulse(0 {vddd} {tfirst+1*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk3 clk_3 clk_4 pulse(0 {vddd} {tfirst+2*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk4 clk_4 clk_5 pulse(0 {vddd} {tfirst+3*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk5 clk_5 clk_6 pulse(0 {vddd} {tfirst+4*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk6 clk_6 clk_7 pulse(0 {vddd} {tfirst+5*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk7 clk_7 clk_8 pulse(0 {vddd} {tfirst+6*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk8 clk_8 clk_9 pulse(0 {vddd} {tfirst+7*tstep-40n} 100p 100p 1.9n 4n 1000)
vclk9 clk_9 0 pulse(0 {vddd} {tfirst+8*tstep-40n} 100p 100p 1.9n 4n 1000)
vrange range_src 0 0

* Time points every 20 ps for 40 ns from each pulse, as in the channel deck
vstep0 step_0 step_1 pulse(0 1 {tfirst+0*tstep} 20p 20p 20p 80p 500)
vstep1 step_1 step_2 pulse(0 1 {tfirst+1*tstep} 20p 20p 20p 80p 500)
vstep2 step_2 step_3 pulse(0 1 {tfirst+2*tstep} 20p 20p 20p 80p 500)
vstep3 step_3 step_4 pulse(0 1 {tfirst+3*tstep} 20p 20p 20p 80p 500)
vstep4 step_4 step_5 pulse(0 1 {tfirst+4*tstep} 20p 20p 20p 80p 500)
vstep5 step_5 step_6 pulse(0 1 {tfirst+5*tstep} 20p 20p 20p 80p 500)
vstep6 step_6 step_7 pulse(0 1 {tfirst+6*tstep} 20p 20p 20p 80p 500)
vstep7 step_7 step_8 pulse(0 1 {tfirst+7*tstep} 20p 20p 20p 80p 500)
vstep8 step_8 step_9 pulse(0 1 {tfirst+8*tstep} 20p 20p 20p 80p 500)
vstep9 step_9 step_10 pulse(0 1 {tfirst+1*tstep+tlate_discharge} 20p 20p 20p 80p 500)
vstep10 step_10 0 pulse(0 1 {tfirst+3*tstep+tlate_clear} 20p 20p 20p 80p 500)
rstep step_0 0 1meg

* Events, charge q = amplitude * 39 ns
*   0  40 % of full scale, the clean code
*   1  40 %, and 40 % again 300 ns later, during the discharge
*   2  40 %
*   3  40 %, and 40 % again 600 ns later, during the clear
*   4  40 %
*   5  twice full scale
*   6  40 %
*   7  ten times full scale
*   8  40 %
* A 40 % code ends its discharge about 600 ns after the pulse at typical, and
* the clear lasts 32 ns, so the late pulse of event 3 is timed to raise hit a
* few nanoseconds into the hard reset. The deck checks where each late hit
* landed, because a shift of a few counts moves it into the discharge.
.param fs_low=5p tlate_discharge=300n tlate_clear=600n
.csparam tlate_discharge={tlate_discharge} tlate_clear={tlate_clear}
isipm0 0 in exp(0 {0.4*fs_low/39n} {tfirst+0*tstep} 1n {tfirst+0*tstep} 40n)
isipm1 0 in exp(0 {0.4*fs_low/39n} {tfirst+1*tstep} 1n {tfirst+1*tstep} 40n)
isipm2 0 in exp(0 {0.4*fs_low/39n} {tfirst+2*tstep} 1n {tfirst+2*tstep} 40n)
isipm3 0 in exp(0 {0.4*fs_low/39n} {tfirst+3*tstep} 1n {tfirst+3*tstep} 40n)
isipm4 0 in exp(0 {0.4*fs_low/39n} {tfirst+4*tstep} 1n {tfirst+4*tstep} 40n)
isipm5 0 in exp(0 {2.0*fs_low/39n} {tfirst+5*tstep} 1n {tfirst+5*tstep} 40n)
isipm6 0 in exp(0 {0.4*fs_low/39n} {tfirst+6*tstep} 1n {tfirst+6*tstep} 40n)
isipm7 0 in exp(0 {10.0*fs_low/39n} {tfirst+7*tstep} 1n {tfirst+7*tstep} 40n)
isipm8 0 in exp(0 {0.4*fs_low/39n} {tfirst+8*tstep} 1n {tfirst+8*tstep} 40n)
isecond1 0 in exp(0 {0.4*fs_low/39n} {tfirst+1*tstep+tlate_discharge} 1n {tfirst+1*tstep+tlate_discharge} 40n)
isecond3 0 in exp(0 {0.4*fs_low/39n} {tfirst+3*tstep+tlate_clear} 1n {tfirst+3*tstep+tlate_clear} 40n)

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(overflow) v(pileup) v(valid) v(vddd)
+ v(xch.hit) v(xch.discharge) v(xch.hard_rst)
let tstop = tfirst + 9*tstep
tran 10n $&tstop

* Code and flags from the buffered pins, read 0.5 us before the next event
let half = v(vddd)/2
let vhalf = half[length(half) - 1]
let code = (v(code7) gt half)*128 + (v(code6) gt half)*64 + (v(code5) gt half)*32 + (v(code4) gt half)*16
+ + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
set names = ( clean discharge_pileup after_discharge clear_pileup after_clear twice_fs after_twice ten_fs after_ten )
set want_pileup = ( 0 1 0 0 0 0 0 0 0 )
set want_overflow = ( 0 0 0 0 0 1 0 1 0 )
let failures = 0
foreach k 1 2 3 4 5 6 7 8 9
  let t_read = tfirst + $k*tstep - 0.5u
  let t_event = t_read - tstep + 0.5u
  let code_read = -1
  let pileup_v = -1
  let overflow_v = -1
  let t_valid = -1
  meas tran code_read find code at=$&t_read
  meas tran pileup_v find v(pileup) at=$&t_read
  meas tran overflow_v find v(overflow) at=$&t_read
  meas tran t_valid when v(valid)=$&vhalf rise=$k
  let pileup_flag = pileup_v gt vhalf
  let overflow_flag = overflow_v gt vhalf
  echo "code_$names[$k] = $&code_read"
  echo "pileup_$names[$k] = $&pileup_flag"
  echo "overflow_$names[$k] = $&overflow_flag"
  if t_valid lt t_event or t_valid gt t_read
    let failures = failures + 1
    echo "no valid after event $k"
  end
  if pileup_flag ne $want_pileup[$k] or overflow_flag ne $want_overflow[$k]
    let failures = failures + 1
    echo "flags wrong after event $k"
  end
  if $k = 1
    let clean = code_read
  end

  * Late pulses: hit must rise while the discharge runs (discharge_pileup)
  * or while the hard reset is on (clear_pileup)
  if $k = 2 or $k = 4
    if $k = 2
      let t_late = t_event + tlate_discharge
    else
      let t_late = t_event + tlate_clear
    end
    let t_late_hit = -1
    let t_discharge_end = -1
    let discharge_at = -1
    let hard_rst_at = -1
    meas tran t_late_hit when v(xch.hit)=$&vhalf rise=1 from=$&t_late
    meas tran t_discharge_end when v(xch.discharge)=$&vhalf fall=1 from=$&t_event
    meas tran discharge_at find v(xch.discharge) at=$&t_late_hit
    meas tran hard_rst_at find v(xch.hard_rst) at=$&t_late_hit
    let late_ns = (t_late_hit - t_discharge_end)*1e9
    echo "late_hit_after_discharge_ns_$names[$k] = $&late_ns"
    if $k = 2
      let landed = discharge_at gt vhalf
    else
      let landed = (hard_rst_at gt vhalf) and (discharge_at lt vhalf)
    end
    if t_late_hit lt t_late or landed eq 0
      let failures = failures + 1
      echo "late pulse of event $k missed its state"
    end
  end

  if $k = 3 or $k = 5 or $k = 7 or $k = 9
    if abs(code_read - clean) gt 2
      let failures = failures + 1
      echo "normal pulse after event $k is off its clean code"
    end
  end
end
echo "overload_failures = $&failures"
.endc
.end
