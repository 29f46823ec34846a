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
let high_level = v(vddd)
set high_level = "$&high_level"

* Baseline noise at the comparator input, an estimate: ngspice's devices are silent in transient
noise v(xdisc.vf, xdisc.vthr) inoise dec 20 1k 1g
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

* Charge at the input for 1 mV at the comparator, from the 0.5 pC pulse. The
* small-signal peak scales with the charge, so a pulse of this shape reaches a
* threshold T from T / mv_per_pc.
let mv_per_pc = peak_vf_mv / 0.5 * (peak_vf_mv gt 0) - 1 * (peak_vf_mv le 0)
set mv_per_pc = "$&mv_per_pc"
echo "mv_per_pc = $mv_per_pc"

* Every threshold code: the trip level from a DC sink on vtim (as in trigger),
* the noise at the comparator input and its mean frequency from .noise at the
* code's own operating point, and the rate of noise hits by Rice's formula,
* f0 * exp(-T^2 / (2 sigma^2)), with f0 = sqrt(m2 / m0) from the moments of
* the noise power spectrum. This run has no mismatch, so T is the mean
* threshold to first order. The save list of the transient would leave .noise
* without data, so it is reset first.
save all
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let b2 = floor(c / 4)
  let b1 = floor(c / 2) - 2 * b2
  let b0 = c - 2 * floor(c / 2)
  let v0 = b0 * $high_level
  let v1 = b1 * $high_level
  let v2 = b2 * $high_level
  alter vthr0 dc = $&v0
  alter vthr1 dc = $&v1
  alter vthr2 dc = $&v2

  op
  let base = v(vtim)
  set base = "$&base"

  noise v(xdisc.vf, xdisc.vthr) inoise dec 20 1k 1g
  setplot noise1
  let f = real(frequency)
  let power = onoise_spectrum^2
  let m0 = integ(power)
  let m2 = integ(power * f^2)
  let last = length(f) - 1
  let sigma_mv = sqrt(m0[last]) * 1000
  let f0 = sqrt(m2[last] / m0[last])
  set sigma = "$&sigma_mv"
  set f0 = "$&f0"

  alter vfloor dc = 0
  let itrip0 = -1
  dc vsweep 20 6020 25
  meas dc itrip0 when v(hit)=$half cross=1
  let trip = -1
  if itrip0 gt 0
    let vstart = -1
    let start = 0
    meas dc vstart find v(vtim) at=itrip0
    let vstart = vstart + 8m
    meas dc start when v(vtim)=vstart cross=1
    let sweep_floor = max(max(min(start, itrip0 - 150), itrip0 - 400), 20)
    let floor_ua = (sweep_floor - 20) / 100
    let sweep_end = 20 + (itrip0 + 30 - sweep_floor)
    alter vfloor dc = $&floor_ua
    set sweep_end = "$&sweep_end"
    dc vsweep 0 $sweep_end 1
    meas dc trip find v(vtim) when v(hit)=$half rise=1
  end
  alter vfloor dc = 0
  if (trip gt 0) & ($mv_per_pc gt 0)
    let threshold = ($base - trip) * 1000
    let charge = threshold / $mv_per_pc
    let rate = $f0 * exp(-threshold^2 / (2 * $sigma^2))
    let f0_mhz = $f0 / 1e6
    echo "threshold_c{$code}_mv = $&threshold"
    echo "threshold_c{$code}_pc = $&charge"
    echo "noise_c{$code}_mv = $sigma"
    echo "f0_c{$code}_mhz = $&f0_mhz"
    echo "noise_rate_c{$code}_hz = $&rate"
  else
    echo "threshold_c{$code}_mv = failed"
    echo "threshold_c{$code}_pc = failed"
    echo "noise_rate_c{$code}_hz = failed"
  end
end
.endc
.end
