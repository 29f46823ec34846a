fujin-tally front end: current bandwidth from the SiPM model to the integrator input
.include ../spice/frontend.spice

* Supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u

* SiPM model: photocurrent into in, beside its 50 pF
csipm in vssa 50p
isipm vssa in dc 0 ac 1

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

* Idle controls through kit buffers
* Soft reset with the servo tracking: a held servo leaves its hold node floating
* and the operating point undefined.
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
* viout is only an ammeter: it carries the whole front-end output current to
* the integrator input and the other blocks on that node.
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
foreach code 0 15
  let bit = $high * ($code / 15)
  alter vbit0 dc = $&bit
  alter vbit1 dc = $&bit
  alter vbit2 dc = $&bit
  alter vbit3 dc = $&bit
  ac dec 40 1meg 2g

  * current into the integrator input per unit of photocurrent, relative to 1 MHz
  let transfer = i(viout)
  let transfer_db = db(transfer) - db(transfer[0])
  wrdata transfer_code{$code}.dat transfer_db
  let peak = -999
  let corner = -1
  meas ac peak max transfer_db
  meas ac corner when transfer_db = -3 fall = last
  if corner < 0
    echo "current_bw_mhz = failed"
  else
    let bandwidth = corner / 1e6
    let gain = mag(transfer[0])
    echo "current_gain = $&gain"
    echo "current_bw_mhz = $&bandwidth"
    echo "peaking_db = $&peak"
  end
end
.endc
.end
