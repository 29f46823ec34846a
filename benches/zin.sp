fujin-tally front end: input impedance at 10 MHz at every DAC code
.include ../spice/frontend.spice

* Supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u

* SiPM and test current
csipm in vssa 50p
itest vssa in dc 0 ac 1

* Extra current into the integrator node, which drives the servo to the ends of its range
ipush vdda iout dc 0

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
vhard hard_in vssa dc 0
xbhard hard_rst hard_in vddd vssa sg13g2_buf_1
xbconn connect vssa vddd vssa sg13g2_buf_1
xbhold hold vssa vddd vssa sg13g2_buf_1
xbdis discharge vssa vddd vssa sg13g2_buf_1
xbacq acquire vssa vddd vssa sg13g2_buf_1
xbrange range vssa vddd vssa sg13g2_buf_1

* Comparator loads: the logic's inputs
chit hit vssa 5f
cabove above vssa 5f

* Analog channel as in analog_channel, with an ammeter in the servo's null line
xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc code0 code1 code2 code3 ibias vdda vssa frontend
xdisc vtim hit b_disc threshold0 threshold1 threshold2 vdda vssa discriminator
xint iout vcm vout soft_rst hard_rst connect acquire b_int vdda vssa integrator
xservo vout iout hold null_line acquire b_srv vdda vssa baseline_servo
vnull iout null_line dc 0
xdis iout discharge range vcm b_dis vdda vssa discharge_source
xend vout vcm above b_cmp vdda vssa end_comparator

.control
set num_threads=1
save in xfront.vref xfront.vg vdda vnull#branch
set nulls = ( )
op
let supply = v(vdda)
set high = "$&supply"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $high * ($code % 2)
  let b1 = $high * (floor($code / 2) % 2)
  let b2 = $high * (floor($code / 4) % 2)
  let b3 = $high * (floor($code / 8) % 2)
  alter vbit0 dc = $&b0
  alter vbit1 dc = $&b1
  alter vbit2 dc = $&b2
  alter vbit3 dc = $&b3

  * DAC level, input level, gate headroom and the servo's null current
  op
  let vref = v(xfront.vref)
  let vin = v(in)
  let vgate = v(xfront.vg)
  let null = i(vnull) * 1e6
  echo "vref_v = $&vref"
  echo "vin_v = $&vin"
  echo "vg_v = $&vgate"
  echo "null_ua = $&null"
  set null_idle = "$&null"

  * The test current sees the pin beside the SiPM's 50 pF, whose admittance is
  * taken out again to give the pin's own impedance
  ac lin 1 10meg 10meg
  let zloaded = mag(v(in))
  let zin = mag(1/(1/v(in) - j(2*pi*frequency*50e-12)))
  echo "zin_loaded_10mhz_ohm = $&zloaded"
  echo "zin_10mhz_ohm = $&zin"

  * Curves at codes 0 and 15 for the datasheet, written into the run folder
  if ($code = 0) | ($code = 15)
    ac dec 20 100k 1g
    let zpin = mag(1/(1/v(in) - j(2*pi*frequency*50e-12)))
    wrdata zin_code{$code}.dat zpin
  end

  * 10 uA of dark current at codes 0 and 15
  if ($code = 0) | ($code = 15)
    alter itest dc = 10u
    op
    let null_dark = i(vnull) * 1e6
    echo "null_dark_ua = $&null_dark"
    alter itest dc = 0
    set nulls = ( $nulls $null_idle "$&null_dark" )
  end
end

* Ends of the null range. The hard reset keeps the integrator node at vcm while 30 uA
* pushed into it, or drawn out of it, drive the servo onto its rail.
alter vhard dc = $high
alter ipush dc = 30u
op
let ceiling = i(vnull) * 1e6
set ceiling = "$&ceiling"
alter ipush dc = -30u
op
let floor = i(vnull) * 1e6
set floor = "$&floor"
echo "null_ceiling_ua = $ceiling"
echo "null_floor_ua = $floor"

* Distance from the null at codes 0 and 15, without and with dark current, to each end
set cases = ( code_0 code_0_dark code_15 code_15_dark )
foreach k 1 2 3 4
  let below = $nulls[$k] - $floor
  let above = $ceiling - $nulls[$k]
  echo "case $cases[$k]"
  echo "null_floor_margin_ua = $&below"
  echo "null_ceiling_margin_ua = $&above"
end
.endc
.end
