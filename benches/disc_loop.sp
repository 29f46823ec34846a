fujin-tally timing discriminator: loop gain of the baseline servo from Blackman's impedance formula
.include ../spice/frontend.spice

* Supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u

* SiPM, and the AC probe current into vtim
csipm in vssa 50p
iprobe vssa vtim dc 0 ac 1

* DAC code 8
rbit0 vssa code0 1k
rbit1 vssa code1 1k
rbit2 vssa code2 1k
rbit3 vddd code3 1k

* Threshold code 4
rthr0 vssa threshold0 1k
rthr1 vssa threshold1 1k
rthr2 vddd threshold2 1k

* Idle controls through kit buffers
xbsoft soft_rst vddd vddd vssa sg13g2_buf_1
xbhard hard_rst vssa vddd vssa sg13g2_buf_1
xbconn connect vssa vddd vssa sg13g2_buf_1
xbhold hold vssa vddd vssa sg13g2_buf_1
xbdis discharge vssa vddd vssa sg13g2_buf_1
xbacq acquire vssa vddd vssa sg13g2_buf_1
xbrange range vssa vddd vssa sg13g2_buf_1

* Comparator loads: the logic's inputs
chit hit vssa 5f
cabove above vssa 5f

* Analog channel as in analog_channel
xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc code0 code1 code2 code3 ibias vdda vssa frontend
xdisc vtim hit b_disc threshold0 threshold1 threshold2 vdda vssa discriminator
xint iout vcm vout soft_rst hard_rst connect acquire b_int vdda vssa integrator
xservo vout iout hold iout acquire b_srv vdda vssa baseline_servo
xdis iout discharge range vcm b_dis vdda vssa discharge_source
xend vout vcm above b_cmp vdda vssa end_comparator

* The servo loop closes inside the cell, so it cannot be opened at a port. It senses vtim
* and drives vtim, so with vtim shorted the loop gain is zero, and Blackman's formula gives
* Z_live = Z_dead / (1 + T) for the impedance at vtim. Z_dead is taken with the servo
* output held at AC ground by 1 F on its internal node, which leaves the operating point alone.
cdead xdisc.vserv vssa 1e-18

.control
set num_threads=1
save vtim
op

ac dec 40 1k 1g
set live = $curplot
alter cdead capacitance = 1
ac dec 40 1k 1g

let loop = v(vtim) / {$live}.v(vtim) - 1
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let crossover = -1
let phase_at = -999
let dc_gain_db = -999
meas ac crossover when loop_db = 0 fall = 1
meas ac phase_at find loop_phase at = crossover
meas ac dc_gain_db find loop_db at = 1k
if (crossover lt 0) | (phase_at lt -900) | (dc_gain_db lt -900)
  echo "phase_margin_deg = failed"
else
  let margin = 180 + phase_at
  let crossover_khz = crossover / 1e3
  echo "loop_gain_db = $&dc_gain_db"
  echo "crossover_khz = $&crossover_khz"
  echo "phase_margin_deg = $&margin"
end
.endc
.end
