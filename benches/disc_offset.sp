Discriminator trip level against its servoed baseline, DC sweep of the timing current

* Supplies and bias
vdda vdda 0 {vdd}
vsup vsup 0 {vdd}
ibias vsup bias 10u

* Stand-in for the input stage's cascoded 1/5 timing output: a kit PMOS mirror
* at 5 x iref, so the sweep of iref moves the current into vtim
iref mref 0 40u
xref mref mref vsup vsup sg13_lv_pmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xout mout mref vsup vsup sg13_lv_pmos w=10u l=1u ng=2 m=5 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xcas vtim pcas mout vsup sg13_lv_pmos w=40u l=0.5u ng=8 m=1 as=8.84p ad=7.6p ps=57.36u pd=43.04u
icas pcas 0 10u
xcasb pcas pcas vsup vsup sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* AC probe for the load resistance, no DC current
iprobe vtim 0 dc 0 ac 1u

xdut vtim hit bias vdda 0 discriminator

.control
set num_threads=1

op
let disc_current_ua = -i(vdda)*1e6
print disc_current_ua

ac lin 1 3meg 3meg
let load_kohm = vm(vtim)*1e3
print load_kohm

* coarse sweep down from 200 uA, then fine ones across the trip, down and up
dc iref 40u 25u -0.05u
meas dc vbase find v(vtim) at=40u
meas dc itrip0 when v(hit)=0.6 cross=1
set baseline = $&vbase
let lo = itrip0 - 0.3u
let hi = itrip0 + 1u
set low = "$&lo"
set high = "$&hi"
dc iref $high $low -0.5n
meas dc vtrip find v(vtim) when v(hit)=0.6 rise=1

* The first point past the trip ends a branch of the hysteresis loop, so the
* solver may only reach it through its transient fallback. Check that it lies on
* the new branch: against the line through the next two points, vtim, vf, the
* servo node and out1 must agree within 0.1 mV.
let count = length(v(hit))
let jump = 0
while jump lt count
  if v(hit)[jump] gt 0.6
    break
  end
  let jump = jump + 1
end
let branch_mv = 1e3
if jump lt count - 2
  let next = jump + 1
  let last = jump + 2
  let d1 = abs(v(vtim)[jump] - 2 * v(vtim)[next] + v(vtim)[last])
  let d2 = abs(v(xdut.vf)[jump] - 2 * v(xdut.vf)[next] + v(xdut.vf)[last])
  let d3 = abs(v(xdut.vserv)[jump] - 2 * v(xdut.vserv)[next] + v(xdut.vserv)[last])
  let d4 = abs(v(xdut.out1)[jump] - 2 * v(xdut.out1)[next] + v(xdut.out1)[last])
  let branch_mv = 1e3 * max(max(d1, d2), max(d3, d4))
end
set branch = "$&branch_mv"
echo "trip_branch_mv = $branch"

* hit falls again only when vtim has come back by the hysteresis
set trip = "$&vtrip"
dc iref $low $high 0.5n
meas dc vrelease find v(vtim) when v(hit)=0.6 fall=1

let threshold_mv = ($baseline - $trip)*1000
let offset_mv = threshold_mv - 20
let hysteresis_mv = (vrelease - $trip)*1000
let baseline_v = $baseline
if $branch gt 0.1
  echo "threshold_mv = failed"
  echo "offset_mv = failed"
else
  print threshold_mv offset_mv
end
print baseline_v hysteresis_mv
.endc

.end
