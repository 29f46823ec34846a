* fujin-tally front end: bias, reference DAC, regulation amplifier, input stage

.subckt frontend in iout vtim vcm b_int b_srv b_dis b_cmp b_disc code0 code1 code2 code3 ibias vdda vssa
xbias ibias vcm idac b_reg b_in b_disc b_int b_srv b_dis b_cmp vdda vssa bias_gen
xdac idac code0 code1 code2 code3 vref vdda vssa ref_dac
xamp vref in vg b_reg vdda vssa reg_amp
xinput in vg iout vtim b_in vdda vssa input_stage
.ends frontend
