fujin-tally timing discriminator: delay to hit from 10 % of the low range to full scale, and baseline noise
.include hit_fixture.inc

* SiPM: 50 pF with pulses of 1 ns rise and 40 ns decay, charge q = amplitude * 39 ns
* 0.5 pC (10 % of the low range), then 5 pC and 20 pC (full scale of each range)
isipm1 vssa in exp(0 {0.5p/39n} 200n 1n 200n 40n)
isipm2 vssa in exp(0 {5p/39n} 700n 1n 700n 40n)
isipm3 vssa in exp(0 {20p/39n} 1200n 1n 1200n 40n)
inoise vssa in dc 0 ac 1

.control
set num_threads=1
op
let half = v(vdda) / 2
set half = "$&half"
let thr_mv = (v(xdisc.vf) - v(xdisc.vthr)) * 1000
echo "threshold_mv = $&thr_mv"

* Baseline noise at the comparator input, an estimate: ngspice's devices are silent in transient
noise v(xdisc.vf) inoise dec 20 1k 1g
setplot noise2
let noise_mv = onoise_total * 1000
echo "baseline_noise_mv = $&noise_mv"

save hit vtim xdisc.vf
tran 0.1n 1.3u 0 0.5n

* hit before the first pulse
let before = 2
meas tran before max v(hit) from=1n to=200n
if before gt 1
  echo "idle_low = failed"
  quit
end
let idle_low = before lt $half

* first rising edge of hit for each pulse, within 150 ns of its start
foreach start 200 700 1200
  let edge = -1
  let begin = $start * 1e-9
  let stop = begin + 150e-9
  meas tran edge when v(hit)=$half rise=1 from=$&begin to=$&stop
  let delay_$start = (edge - $start * 1e-9) * 1e9 * (edge gt 0) - 1 * (edge le 0)

  * a second rising edge within 450 ns of the pulse
  let again = -1
  let stop = begin + 450e-9
  meas tran again when v(hit)=$half rise=2 from=$&begin to=$&stop
  let second_$start = again gt 0
end
let double_edges = second_200 + second_700 + second_1200
echo "double_edges = $&double_edges"

* the 10 % pulse counts only if hit was low before it
let fired = idle_low * (delay_200 gt 0)
echo "idle_low = $&idle_low"
echo "fired = $&fired"
if delay_200 gt 0
  echo "delay_ns = $&delay_200"
end
if delay_700 gt 0
  echo "delay_fs_low_ns = $&delay_700"
end
if delay_1200 gt 0
  echo "delay_fs_high_ns = $&delay_1200"
end

* depth of the 10 % pulse at vtim and at the comparator input
meas tran base find v(vtim) at=199n
meas tran low min v(vtim) from=200n to=300n
meas tran fbase find v(xdisc.vf) at=199n
meas tran flow min v(xdisc.vf) from=200n to=300n
let peak_mv = (base - low) * 1000
let peak_vf_mv = (fbase - flow) * 1000
echo "peak_mv = $&peak_mv"
echo "peak_vf_mv = $&peak_vf_mv"
.endc
.end
