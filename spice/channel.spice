* fujin-tally channel: analog blocks, control logic and their crossings

.include frontend.spice

* Analog channel
* Control inputs are the outputs of kit buffers; hit and above are the kit
* inverters inside the comparators.
.subckt analog_channel in ibias dac_code0 dac_code1 dac_code2 dac_code3
+ soft_rst hard_rst connect hold discharge acquire range hit above threshold0 threshold1 threshold2 vdda vssa
xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc dac_code0 dac_code1 dac_code2 dac_code3 ibias vdda vssa frontend
xdisc vtim hit b_disc threshold0 threshold1 threshold2 vdda vssa discriminator
xint iout vcm vout soft_rst hard_rst connect acquire b_int vdda vssa integrator
xservo vout iout hold iout acquire b_srv vdda vssa baseline_servo
xdis iout discharge range vcm b_dis vdda vssa discharge_source
xend vout vcm above b_cmp vdda vssa end_comparator
.ends analog_channel

* Whole channel
* The control logic runs as its RTL in Icarus. Digital outputs reach the
* analog cells through kit buffers on vddd, and the comparators' inverters
* drive the logic's inputs. Bridges switch in 50 ps.
.subckt channel in ibias clk rst_n trigger range dac_code0 dac_code1 dac_code2 dac_code3 threshold0 threshold1 threshold2
+ int_cycles0 int_cycles1 int_cycles2 int_cycles3 int_cycles4 int_cycles5
+ code0 code1 code2 code3 code4 code5 code6 code7 valid overflow pileup busy
+ vdda vssa vddd vssd

xana in ibias dac_code0 dac_code1 dac_code2 dac_code3
+ soft_rst hard_rst connect hold discharge acquire range_latched hit above threshold0 threshold1 threshold2 vdda vssa analog_channel

* Clock and configuration into the logic
* The clock pin reaches the bridge directly. A kit buffer there made every
* clock edge cost about 40 time steps, with nothing analog to see.
ato_logic [clk rst_n hit trigger above range int_cycles5 int_cycles4 int_cycles3 int_cycles2 int_cycles1 int_cycles0]
+ [d_clk d_rst_n d_hit d_trigger d_above d_range d_ic5 d_ic4 d_ic3 d_ic2 d_ic1 d_ic0] to_logic

* Control logic
alogic [d_clk d_rst_n d_hit d_trigger d_above d_range d_ic5 d_ic4 d_ic3 d_ic2 d_ic1 d_ic0]
+ [d_soft_rst d_hard_rst d_connect d_hold d_discharge d_acquire d_range_latched
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_overflow d_pileup d_busy] control
afrom_logic [d_soft_rst d_hard_rst d_connect d_hold d_discharge d_acquire d_range_latched
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_overflow d_pileup d_busy]
+ [l_soft_rst l_hard_rst l_connect l_hold l_discharge l_acquire l_range_latched
+  l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_valid l_overflow l_pileup l_busy] from_logic

* Kit buffers to the analog cells and the pins
xbsoft soft_rst l_soft_rst vddd vssd sg13g2_buf_1
xbhard hard_rst l_hard_rst vddd vssd sg13g2_buf_1
xbconnect connect l_connect vddd vssd sg13g2_buf_1
xbhold hold l_hold vddd vssd sg13g2_buf_1
xbdischarge discharge l_discharge vddd vssd sg13g2_buf_1
xbacquire acquire l_acquire vddd vssd sg13g2_buf_1
xbrange range_latched l_range_latched vddd vssd sg13g2_buf_1
xbcode0 code0 l_code0 vddd vssd sg13g2_buf_1
xbcode1 code1 l_code1 vddd vssd sg13g2_buf_1
xbcode2 code2 l_code2 vddd vssd sg13g2_buf_1
xbcode3 code3 l_code3 vddd vssd sg13g2_buf_1
xbcode4 code4 l_code4 vddd vssd sg13g2_buf_1
xbcode5 code5 l_code5 vddd vssd sg13g2_buf_1
xbcode6 code6 l_code6 vddd vssd sg13g2_buf_1
xbcode7 code7 l_code7 vddd vssd sg13g2_buf_1
xbvalid valid l_valid vddd vssd sg13g2_buf_1
xboverflow overflow l_overflow vddd vssd sg13g2_buf_1
xbpileup pileup l_pileup vddd vssd sg13g2_buf_1
xbbusy busy l_busy vddd vssd sg13g2_buf_1

* One threshold: with a band between in_low and in_high every clock edge passed
* through the unknown state and counted twice in Icarus.
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion_control.vvp"] delay=50p
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p
.ends channel
