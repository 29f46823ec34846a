* Front end at DAC code 8 with its real loads in idle, shared by the trigger and hit_timing decks
.include ../spice/frontend.spice

* Supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u

* SiPM capacitance; the pulses are current sources beside it
csipm in vssa 50p

* DAC code 8
rbit0 vssa code0 1k
rbit1 vssa code1 1k
rbit2 vssa code2 1k
rbit3 vddd code3 1k

* Threshold code 4, from sources that hit_timing steps through the codes
vthr0 thr0 vssa 0
vthr1 thr1 vssa 0
vthr2 thr2 vssa {vddd}
rthr0 thr0 threshold0 1k
rthr1 thr1 threshold1 1k
rthr2 thr2 threshold2 1k

* DC sink on vtim for the trip level, off in every other analysis. A sweep of
* vsweep sets it: the first 20 V ramp it in 20 steps to the current that
* vfloor gives (1 V a uA), and every further volt adds 10 nA. One sweep then
* reaches the trip by continuation from the idle state, because a fresh
* operating point next to the trip can land with hit high.
vsweep sink_sweep vssa dc 0
vfloor sink_floor vssa dc 0
bsink vtim vssa i = 1u * v(sink_floor) * min(v(sink_sweep), 20) / 20 + 10n * max(v(sink_sweep) - 20, 0)

* Idle controls through kit buffers
* The servo keeps tracking through the pulses: only hit is measured here.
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
