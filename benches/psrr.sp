psrr: 1 MHz ripple on vdda at the integrator output, analog channel held in reset

.include ../spice/channel.spice

* Supplies and bench bias
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc {vdd}
vbench bench 0 dc {vdd}
ibias bench ibias dc 10u

* SiPM model, no charge
csipm in 0 50p

* DAC code 8
rcode0 dac_code0 0 1k
rcode1 dac_code1 0 1k
rcode2 dac_code2 0 1k
rcode3 dac_code3 vddd 1k

* Threshold code 4
rthr0 threshold0 0 1k
rthr1 threshold1 0 1k
rthr2 threshold2 vddd 1k

* Control through kit buffers
* The servo tracks in both cases (hold low), because a held servo leaves the hold
* node floating and the AC operating point undefined.
.param hard=1
vhard hard_in 0 dc {hard*vdd}
vsoft soft_in 0 dc {vdd}
xbhard hard_rst hard_in vddd 0 sg13g2_buf_1
xbsoft soft_rst soft_in vddd 0 sg13g2_buf_1
xbconn connect 0 vddd 0 sg13g2_buf_1
xbhold hold 0 vddd 0 sg13g2_buf_1
xbdis discharge 0 vddd 0 sg13g2_buf_1
xbacq acquire 0 vddd 0 sg13g2_buf_1
xbrange range 0 vddd 0 sg13g2_buf_1

* Comparator loads: the logic's bridge inputs, a few fF
chit hit 0 5f
cabove above 0 5f

xch in ibias dac_code0 dac_code1 dac_code2 dac_code3
+ soft_rst hard_rst connect hold discharge acquire range hit above threshold0 threshold1 threshold2 vdda 0 analog_channel

.control
set num_threads=1
save v(xch.vout)
ac dec 10 100k 10meg
meas ac ripple_hard find vm(xch.vout) at=1meg
let db_hard = -20*log10(ripple_hard)
echo "psrr_1mhz_db = $&db_hard"
alterparam hard=0
reset
ac dec 10 100k 10meg
meas ac ripple_soft find vm(xch.vout) at=1meg
let db_soft = -20*log10(ripple_soft)
echo "psrr_soft_1mhz_db = $&db_soft"
.endc
.end
