Discriminator trip level against its servoed baseline at every threshold code, DC sweep of the timing current

* Supplies and bias
vdda vdda 0 {vdd}
vsup vsup 0 {vdd}
vddd vddd 0 {vddd}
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

* Threshold code through 1 kohm, as from the pins; the sweep sets it
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 {vddd}
rbit0 bit0 threshold0 1k
rbit1 bit1 threshold1 1k
rbit2 bit2 threshold2 1k

xdut vtim hit bias threshold0 threshold1 threshold2 vdda 0 discriminator

.control
set num_threads=1

* code 4 first: current, load
op
let disc_current_ua = -i(vdda)*1e6
print disc_current_ua
let high_level = v(vddd)
set high_level = "$&high_level"

ac lin 1 3meg 3meg
let load_kohm = vm(vtim)*1e3
print load_kohm

* Results cross from one analysis to the next as variables, because each
* sweep starts a plot of its own.
set thresholds = ( )
set baselines = ( )
set failures = 0

foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let b2 = floor(c / 4)
  let b1 = floor(c / 2) - 2 * b2
  let b0 = c - 2 * floor(c / 2)
  let v0 = b0 * $high_level
  let v1 = b1 * $high_level
  let v2 = b2 * $high_level
  alter vbit0 dc = $&v0
  alter vbit1 dc = $&v1
  alter vbit2 dc = $&v2

  * coarse sweep down from 200 uA into vtim
  dc iref 40u 25u -0.05u
  let vbase = -1
  let itrip0 = -1
  meas dc vbase find v(vtim) at=40u
  meas dc itrip0 when v(hit)=0.6 cross=1
  let ok = (vbase gt 0) * (itrip0 gt 0)
  set baseline = "$&vbase"
  let start = 0
  let vstart = -1
  if ok gt 0
    meas dc vstart find v(vtim) at=itrip0
    let vstart = vstart + 8m
    meas dc start when v(vtim)=vstart cross=1
  end

  * fine sweep across the trip: 0.5 nA steps (0.012 mV at vtim) at code 4 for
  * the offset row, 2 nA (0.05 mV) at the others. It starts where vtim is still
  * 8 mV above the trip, beyond the hysteresis, so that its first operating
  * point lies on the branch with hit low. The release needs a wider window,
  * because near the baseline the servo comes back into range and vtim
  * flattens: at code 0 the release lies only about 2.6 mV below the baseline.
  let lo = itrip0 - 0.1u
  let hi = min(max(start, itrip0 + 0.3u), itrip0 + 1.5u)
  let top = itrip0 + 4u
  let step = 2n
  if $code eq 4
    let step = 0.5n
  end
  set low = "$&lo"
  set high = "$&hi"
  set top = "$&top"
  set step = "$&step"
  set ok = "$&ok"
  set trip = -1
  set branch = 1000
  if $ok gt 0
    dc iref $high $low -$step
    let vtrip = -1
    meas dc vtrip find v(vtim) when v(hit)=0.6 rise=1
    set trip = "$&vtrip"

    * The first point past the trip ends a branch of the hysteresis loop, so the
    * solver may only reach it through its transient fallback. Check that it lies
    * on the new branch: against the line through the next two points, vtim, vf,
    * the servo node and out1 must agree within 0.1 mV at 0.5 nA steps. The
    * curvature of the branch grows with the square of the step, so the limit is
    * 1.6 mV at 2 nA, still far below the swing of out1 off its branch.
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
  end
  echo "trip_branch_c{$code}_mv = $branch"

  let good = ($ok gt 0) * ($trip gt 0) * ($branch le 0.1 * ($step / 0.5n)^2)
  let threshold = ($baseline - $trip) * 1000
  set thresholds = ( $thresholds $&threshold )
  set baselines = ( $baselines $baseline )
  if good gt 0
    echo "threshold_c{$code}_mv = $&threshold"
  else
    echo "threshold_c{$code}_mv = failed"
    set failures = 1
  end
  set good = "$&good"

  * hit falls again only when vtim has come back by the hysteresis
  if ($code eq 0) | ($code eq 4) | ($code eq 7)
    set release = -1
    if $good gt 0
      dc iref $low $top 5n
      let vrelease = -1
      meas dc vrelease find v(vtim) when v(hit)=0.6 fall=1
      set release = "$&vrelease"
    end
    let hysteresis = ($release - $trip) * 1000 * ($release gt 0) - 1 * ($release le 0)
    if $code eq 4
      let threshold_mv = ($baseline - $trip) * 1000
      let offset_mv = threshold_mv - 20
      let baseline_v = $baseline
      let hysteresis_mv = hysteresis
      if $good gt 0
        print threshold_mv offset_mv
      else
        echo "threshold_mv = failed"
        echo "offset_mv = failed"
      end
      print baseline_v hysteresis_mv
    else
      echo "hysteresis_c{$code}_mv = $&hysteresis"
    end
  end
end

* Steps between adjacent codes. A failed code fails the smallest step.
let thresholds = vector(8)
let baselines = vector(8)
let index = 0
foreach value $thresholds
  let thresholds[index] = $value
  let index = index + 1
end
let index = 0
foreach value $baselines
  let baselines[index] = $value
  let index = index + 1
end
let steps = vector(7)
let index = 0
while index lt 7
  let steps[index] = thresholds[index + 1] - thresholds[index]
  let index = index + 1
end
let min_step_mv = vecmin(steps)
let max_step_mv = vecmax(steps)
if $failures gt 0
  let min_step_mv = -1
end
print min_step_mv max_step_mv

* The servo's reference moves with the code by the step in R2
let baseline_span_mv = (vecmax(baselines) - vecmin(baselines)) * 1000
print baseline_span_mv
.endc

.end
