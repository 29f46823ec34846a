fujin-tally front end: charge delivered to the integrator at DAC codes 0 and 15
.include ../spice/frontend.spice

* Supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u

* SiPM model: 50 pF and a 40 ns decay, charge = amplitude * 39 ns
* The source is re-pointed for each case with alter.
.param tpulse=100n
csipm in vssa 50p
isipm vssa in exp(0 1u {tpulse} 1n {tpulse} 40n)

* DAC code bits
vbit0 bit0 vssa dc 0
vbit1 bit1 vssa dc 0
vbit2 bit2 vssa dc 0
vbit3 bit3 vssa dc 0
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k

* Threshold code 4
rthr0 vssa threshold0 1k
rthr1 vssa threshold1 1k
rthr2 vddd threshold2 1k

* Idle controls through kit buffers, connect set by the range under test
* The soft reset stays on with the servo tracking, so the operating point is
* defined. Over the 500 ns window its 2 Mohm is negligible beside Cf.
vconn conn_in vssa dc 0
xbsoft soft_rst vddd vddd vssa sg13g2_buf_1
xbhard hard_rst vssa vddd vssa sg13g2_buf_1
xbconn connect conn_in vddd vssa sg13g2_buf_1
xbhold hold vssa vddd vssa sg13g2_buf_1
xbdis discharge vssa vddd vssa sg13g2_buf_1
xbacq acquire vssa vddd vssa sg13g2_buf_1
xbrange range vssa vddd vssa sg13g2_buf_1

* Comparator loads: the logic's inputs
chit hit vssa 5f
cabove above vssa 5f

* Analog channel as in analog_channel
* viout carries the whole front-end output current into the integrator node.
xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc code0 code1 code2 code3 ibias vdda vssa frontend
viout iout inn dc 0
xdisc vtim hit b_disc threshold0 threshold1 threshold2 vdda vssa discriminator
xint inn vcm vout soft_rst hard_rst connect acquire b_int vdda vssa integrator
xservo vout inn hold inn acquire b_srv vdda vssa baseline_servo
xdis inn discharge range vcm b_dis vdda vssa discharge_source
xend vout vcm above b_cmp vdda vssa end_comparator

.control
set num_threads=1
save viout#branch vdda
op
let supply = v(vdda)
set high = "$&supply"

* Half of low-range full scale on the unit Cf, and high-range full scale
* (0.5 mA peak at the input) with the range units connected
set charges = ( 2.5e-12 20e-12 )
set connects = ( 0 1 )
set ranges = ( low high )
foreach r 1 2
  let amplitude = $charges[$r] / 39e-9
  let conn = $high * $connects[$r]
  alter @isipm[exp] = [ 0 $&amplitude 100e-9 1e-9 100e-9 40e-9 ]
  alter vconn dc = $&conn

  foreach code 0 15
    let bit = $high * ($code / 15)
    alter vbit0 dc = $&bit
    alter vbit1 dc = $&bit
    alter vbit2 dc = $&bit
    alter vbit3 dc = $&bit
    tran 0.2n 600n

    * Charge out of the integrator node over 500 ns, less the idle current
    let idle = -1
    let total = -1
    meas tran idle find i(viout) at=99n
    meas tran total integ i(viout) from=100n to=600n
    if idle = -1 or total = -1
      echo "delivered_pc = failed"
    end
    let q = -(total - idle*500e-9)
    let q_pc = q*1e12
    let share = q/$charges[$r]
    let residual = idle*1e6
    echo "case $ranges[$r] code $code"
    echo "residual_ua = $&residual"
    echo "delivered_pc = $&q_pc"
    echo "delivered_share = $&share"
    set q_code$code = "$&q"
  end

  * Vectors do not outlive a tran, so the two charges are kept as strings
  let spread = 200*abs($q_code0 - $q_code15)/($q_code0 + $q_code15)
  echo "gain_spread_pct = $&spread"
end
.endc
.end
