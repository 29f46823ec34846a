* Whole channel with its pins driven as on the bench, shared by the channel decks
* The including deck sets trelease, the clock bursts, the range and the pulses.
.include ../spice/channel.spice

* Supplies ramp up together
.param tramp=1u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vbench bench 0 pwl(0 0 {tramp} {vdd})
ibias bench ibias pwl(0 0 {tramp} 10u)

* Reset held from power-up, released at trelease
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+0.2n} {vddd})
rrst rst_src rst_n 1k
rclk clk_src clk 50
rtrigger trigger 0 1k
rrange range_src range 1k

* DAC code 8, threshold code 4 and a window of 48 cycles
rcode0 dac_code0 0 1k
rcode1 dac_code1 0 1k
rcode2 dac_code2 0 1k
rcode3 dac_code3 vddd 1k
rthr0 threshold0 0 1k
rthr1 threshold1 0 1k
rthr2 threshold2 vddd 1k
ric0 int_cycles0 0 1k
ric1 int_cycles1 0 1k
ric2 int_cycles2 0 1k
ric3 int_cycles3 0 1k
ric4 int_cycles4 vddd 1k
ric5 int_cycles5 vddd 1k

* SiPM capacitance; the pulses are current sources beside it
csipm in 0 50p

* Output loads
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ccode7 code7 0 20f
cvalid valid 0 20f
coverflow overflow 0 20f
cpileup pileup 0 20f
cbusy busy 0 20f

xch in ibias clk rst_n trigger range dac_code0 dac_code1 dac_code2 dac_code3 threshold0 threshold1 threshold2
+ int_cycles0 int_cycles1 int_cycles2 int_cycles3 int_cycles4 int_cycles5
+ code0 code1 code2 code3 code4 code5 code6 code7 valid overflow pileup busy
+ vdda 0 vddd 0 channel
