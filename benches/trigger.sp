fujin-tally timing discriminator: trigger on 10 % of the low range
.include hit_fixture.inc

* SiPM: 50 pF with a pulse of 1 ns rise and 40 ns decay, charge q = amplitude * 39 ns
* 0.5 pC, 10 % of the low range (delays and noise are in hit_timing)
isipm1 vssa in exp(0 {0.5p/39n} 200n 1n 200n 40n)
inoise vssa in dc 0 ac 1

.control
set num_threads=1
op
let half = v(vdda) / 2
set half = "$&half"
let thr_mv = (v(xdisc.vf) - v(xdisc.vthr)) * 1000
echo "threshold_mv = $&thr_mv"
let base = v(vtim)
set base = "$&base"

* Baseline noise at the comparator input, an estimate from .noise at this
* sample's operating point: ngspice's devices are silent in transient
noise v(xdisc.vf, xdisc.vthr) inoise dec 20 1k 1g
setplot noise2
let noise_mv = onoise_total * 1000
set noise = "$&noise_mv"
echo "baseline_noise_mv = $noise"

save hit vtim xdisc.vf
tran 0.1n 450n 0 0.5n

* hit before the first pulse
let before = 2
meas tran before max v(hit) from=1n to=200n
if before gt 1
  echo "idle_low = failed"
  quit
end
let idle_low = before lt $half

* first rising edge of hit within 150 ns of the pulse, and a second one after it
let edge = -1
meas tran edge when v(hit)=$half rise=1 from=200n to=350n
let delay_200 = (edge - 200e-9) * 1e9 * (edge gt 0) - 1 * (edge le 0)
let again = -1
meas tran again when v(hit)=$half rise=2 from=200n to=450n
let double_edges = again gt 0
echo "double_edges = $&double_edges"

* the 10 % pulse counts only if hit was low before it
let fired = idle_low * (delay_200 gt 0)
echo "idle_low = $&idle_low"
echo "fired = $&fired"
if delay_200 gt 0
  echo "delay_ns = $&delay_200"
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

* Trip level of this sample: a DC sink on vtim takes over the trim sink's
* current until the servo runs out of range, and then pulls vtim down to the
* trip. vf equals vtim in DC. A coarse sweep in 0.25 uA steps finds the trip,
* and a fine one in 10 nA steps (about 0.06 mV) places it. The fine sweep
* ramps to where vtim is still 8 mV above the trip and continues from there,
* so that it stays on the branch with hit low.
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
if trip gt 0
  let trip_mv = ($base - trip) * 1000
  let margin = trip_mv / $noise
  echo "trip_threshold_mv = $&trip_mv"
  echo "threshold_over_noise = $&margin"
else
  echo "trip_threshold_mv = failed"
  echo "threshold_over_noise = failed"
end
.endc
.end
