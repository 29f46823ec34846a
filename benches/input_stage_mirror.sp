fujin-tally input stage: share of a signal step that reaches iout

* Supplies and the 10 uA bias of bias_gen's b_in output
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias vdda bias dc 10u

* M0's gate held where the regulation loop puts it, outputs held at their
* loads' levels, and the photocurrent stepped into in
vvg vg vssa dc 0.63
viout iout vssa dc 0.3
vvtim vtim vssa dc 0.3
isig vssa in dc 0

xdut in vg iout vtim bias vdda vssa input_stage

.control
set num_threads=1
save in viout#branch vvtim#branch
op
let iout_idle = -i(viout)
let vtim_idle = -i(vvtim)
let in_idle_mv = v(in) * 1000
set idle = $curplot
alter isig dc = 100u
op
let ratio = -({$idle}.iout_idle + i(viout)) / 100e-6
let timing_ratio = -({$idle}.vtim_idle + i(vvtim)) / 100e-6
let in_idle_mv = {$idle}.in_idle_mv
echo "in_idle_mv = $&in_idle_mv"
echo "ratio = $&ratio"
echo "timing_ratio = $&timing_ratio"
.endc
.end
