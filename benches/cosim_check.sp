Conversion control RTL under d_cosim with kit buffers and inverters

* Supply of the logic and its buffers
vddd vddd 0 {vddd}

* Bridges. XSPICE defaults to 1 ns of delay, so every delay is set here. The
* input bridge has no unknown band, because a clock edge through 0 -> X -> 1
* would be two rising edges for the RTL.
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p
.model to_pin dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion_control.vvp"] delay=50p

* 250 MHz clock with 100 ps edges through 50 ohm and a kit buffer
vclk clk_src 0 pulse(0 {vddd} 20n 100p 100p 1.9n 4n)
rclk clk_src clk_in 50
xbclk clk clk_in vddd 0 sg13g2_buf_1

* Reset released at 40 ns
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vddd})
rrst rst_src rst_in 50
xbrst rst_n rst_in vddd 0 sg13g2_buf_1

* Stand-ins for the class-A stages of the discriminator and the end comparator:
* each drives its kit inverter like the comparator cell does. hit rises at
* 150.3 ns, off the clock grid, and above falls at 700 ns.
vhit hit_src 0 pwl(0 {vddd} 150.3n {vddd} 150.4n 0 200n 0 200.1n {vddd})
rhit hit_src hit_in 1k
xihit hit hit_in vddd 0 sg13g2_inv_1
vabove above_src 0 pwl(0 {vddd} 160n {vddd} 160.1n 0 700n 0 700.1n {vddd})
rabove above_src above_in 1k
xiabove above above_in vddd 0 sg13g2_inv_1

* Configuration: high range, window of 48 cycles (110000)
vrange range 0 {vddd}
vhigh one 0 {vddd}
vlow zero 0 0

ain [clk rst_n hit zero above range one one zero zero zero zero]
+ [d_clk d_rst_n d_hit d_trigger d_above d_range d_ic5 d_ic4 d_ic3 d_ic2 d_ic1 d_ic0] to_logic

acontrol [d_clk d_rst_n d_hit d_trigger d_above d_range d_ic5 d_ic4 d_ic3 d_ic2 d_ic1 d_ic0]
+ [d_soft d_hard d_connect d_hold d_discharge d_acquire d_rlatch d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_valid d_overflow d_pileup d_busy] control

aout [d_soft d_hard d_connect d_hold d_discharge d_acquire d_rlatch d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_valid d_overflow d_pileup d_busy]
+ [a_soft a_hard a_connect a_hold a_discharge a_acquire a_rlatch a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0
+  a_valid a_overflow a_pileup a_busy] to_pin

* Kit buffers on every output, each loaded like a switch gate and its wire
xbsoft soft_rst a_soft vddd 0 sg13g2_buf_1
xbhard hard_rst a_hard vddd 0 sg13g2_buf_1
xbconn connect a_connect vddd 0 sg13g2_buf_1
xbhold hold a_hold vddd 0 sg13g2_buf_1
xbdis discharge a_discharge vddd 0 sg13g2_buf_1
xbacq acquire a_acquire vddd 0 sg13g2_buf_1
xbrl range_latched a_rlatch vddd 0 sg13g2_buf_1
xbc7 code7 a_c7 vddd 0 sg13g2_buf_1
xbc6 code6 a_c6 vddd 0 sg13g2_buf_1
xbc5 code5 a_c5 vddd 0 sg13g2_buf_1
xbc4 code4 a_c4 vddd 0 sg13g2_buf_1
xbc3 code3 a_c3 vddd 0 sg13g2_buf_1
xbc2 code2 a_c2 vddd 0 sg13g2_buf_1
xbc1 code1 a_c1 vddd 0 sg13g2_buf_1
xbc0 code0 a_c0 vddd 0 sg13g2_buf_1
xbval valid a_valid vddd 0 sg13g2_buf_1
xbovf overflow a_overflow vddd 0 sg13g2_buf_1
xbpile pileup a_pileup vddd 0 sg13g2_buf_1
xbbusy busy a_busy vddd 0 sg13g2_buf_1

xlsoft soft_rst 0 cparasitic c=10f
xlhard hard_rst 0 cparasitic c=10f
xlconn connect 0 cparasitic c=10f
xlhold hold 0 cparasitic c=10f
xldis discharge 0 cparasitic c=10f
xlacq acquire 0 cparasitic c=10f
xlrl range_latched 0 cparasitic c=10f
xlc7 code7 0 cparasitic c=10f
xlc6 code6 0 cparasitic c=10f
xlc5 code5 0 cparasitic c=10f
xlc4 code4 0 cparasitic c=10f
xlc3 code3 0 cparasitic c=10f
xlc2 code2 0 cparasitic c=10f
xlc1 code1 0 cparasitic c=10f
xlc0 code0 0 cparasitic c=10f
xlval valid 0 cparasitic c=10f
xlovf overflow 0 cparasitic c=10f
xlpile pileup 0 cparasitic c=10f
xlbusy busy 0 cparasitic c=10f

.save v(vddd) v(hit) v(soft_rst) v(connect) v(hold) v(discharge) v(valid) v(overflow) v(pileup) v(busy)
+ v(acquire) v(rst_n) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 50p 850n

let half = 0.5*v(vddd)[0]
meas tran t_hit when v(hit)=$&half rise=1
meas tran t_soft when v(soft_rst)=$&half fall=1
meas tran t_connect when v(connect)=$&half rise=1
meas tran t_hold when v(hold)=$&half rise=1
meas tran t_discharge_on when v(discharge)=$&half rise=1
meas tran t_discharge_off when v(discharge)=$&half fall=1
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_idle when v(busy)=$&half fall=1
meas tran t_reset when v(rst_n)=$&half rise=1
meas tran t_acquire when v(acquire)=$&half fall=1

* code bits read 8 ns after valid
let t_read = t_valid + 8n
meas tran b7 find v(code7) at=$&t_read
meas tran b6 find v(code6) at=$&t_read
meas tran b5 find v(code5) at=$&t_read
meas tran b4 find v(code4) at=$&t_read
meas tran b3 find v(code3) at=$&t_read
meas tran b2 find v(code2) at=$&t_read
meas tran b1 find v(code1) at=$&t_read
meas tran b0 find v(code0) at=$&t_read
meas tran valid_v find v(valid) at=$&t_read
meas tran overflow_v find v(overflow) at=$&t_read
meas tran pileup_v find v(pileup) at=$&t_read

let code = 128*(b7 gt $&half) + 64*(b6 gt $&half) + 32*(b5 gt $&half) + 16*(b4 gt $&half) + 8*(b3 gt $&half) + 4*(b2 gt $&half) + 2*(b1 gt $&half) + (b0 gt $&half)
let valid = valid_v gt $&half
let overflow = overflow_v gt $&half
let pileup = pileup_v gt $&half
let soft_delay_ns = (t_soft - t_hit)*1e9
let connect_delay_ns = (t_connect - t_hit)*1e9
let hold_delay_ns = (t_hold - t_hit)*1e9
let window_ns = (t_discharge_on - t_hit)*1e9
let discharge_ns = (t_discharge_off - t_discharge_on)*1e9
let dead_time_ns = (t_idle - t_hit)*1e9
let acquire_ns = (t_acquire - t_reset)*1e9
print code valid overflow pileup
print soft_delay_ns connect_delay_ns hold_delay_ns window_ns discharge_ns dead_time_ns acquire_ns
.endc

.end
