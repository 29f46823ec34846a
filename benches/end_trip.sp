end_trip: end comparator trip against vcm, DC sweep of vout at the two ends of the vcm range

vdda vdda 0 {vdd}
vsup vsup 0 {vdd}
ibias vsup bias 10u
vref vcm 0 0.30

* Integrator output through its OTA's output resistance, logic input on above
rout vout_src vout 1k
vsrc vout_src 0 0.30
xdut vout vcm above bias vdda 0 end_comparator
cabove above 0 5f

.control
set num_threads=1

* vcm sits between 0.27 V (fast_cold) and 0.33 V (slow_hot) in the channel
foreach level 0.27 0.33
  alter vref dc = $level
  let low = $level - 0.04
  let high = $level + 0.04
  dc vsrc $&low $&high 0.05m
  let supply = v(vdda)
  let half = supply[0]/2
  let trip = -1
  meas dc trip when v(above)=$&half cross=1
  let trip_mv = (trip - $level)*1e3
  if trip lt 0
    let trip_mv = 1e3
  end
  echo "trip_mv = $&trip_mv"
end
.endc
.end
