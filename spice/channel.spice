* fujin-tally channel: analog blocks, control logic and their crossings

.include frontend.spice

* Analog channel
* Control inputs are the outputs of kit buffers; hit and above are the kit
* inverters inside the comparators.
.subckt analog_channel in ibias dac_code0 dac_code1 dac_code2 dac_code3
+ soft_rst hard_rst connect hold discharge acquire range hit above vdda vssa
xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc dac_code0 dac_code1 dac_code2 dac_code3 ibias vdda vssa frontend
xdisc vtim hit b_disc vdda vssa discriminator
xint iout vcm vout soft_rst hard_rst connect acquire b_int vdda vssa integrator
xservo vout iout hold iout acquire b_srv vdda vssa baseline_servo
xdis iout discharge range vcm b_dis vdda vssa discharge_source
xend vout vcm above b_cmp vdda vssa end_comparator
.ends analog_channel
