fujin-tally front end: input impedance at 10 MHz at every DAC code
.include ../spice/frontend.spice

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias vdda ibias dc 10u

xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc code0 code1 code2 code3 ibias vdda vssa frontend

* SiPM and test current
csipm in vssa 50p
itest vssa in dc 0 ac 1

* DAC code bits
vbit0 bit0 vssa dc 0
vbit1 bit1 vssa dc 0
vbit2 bit2 vssa dc 0
vbit3 bit3 vssa dc 0
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k

* Stand-in for the integrator input, to be replaced by the integrator cell
vvirtual virtual vssa 0.30
rvirtual iout virtual 1k
* Stand-in for the baseline servo's null sink, to be replaced by the servo cell
inull iout vssa dc 4u

* Stand-in for the discriminator's timing load, to be replaced by the discriminator cell
vtimref timref vssa 0.60
rtim vtim timref 20k
itim vtim vssa dc 200u

* Stand-ins for the bias diodes of the other blocks
xdint b_int b_int vssa vssa sg13_lv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdsrv b_srv b_srv vssa vssa sg13_lv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xddis b_dis b_dis vssa vssa sg13_lv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdcmp b_cmp b_cmp vssa vssa sg13_lv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xddisc b_disc b_disc vssa vssa sg13_lv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
save in iout xfront.vref xfront.vg vdda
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

  * DAC level, input level, gate headroom and the current left for the null (I_D/10 less the copy)
  op
  let vref = v(xfront.vref)
  let vin = v(in)
  let vgate = v(xfront.vg)
  let null = (4e-6 + (v(iout) - 0.30) / 1k) * 1e6
  echo "vref_v = $&vref"
  echo "vin_v = $&vin"
  echo "vg_v = $&vgate"
  echo "null_ua = $&null"

  * SiPM capacitance included, so this is the impedance the photocurrent sees at in
  ac lin 1 10meg 10meg
  let zin = mag(v(in))
  echo "zin_10mhz_ohm = $&zin"

  * 10 uA of dark current at codes 0 and 15
  if ($code = 0) | ($code = 15)
    alter itest dc = 10u
    op
    let null_dark = (4e-6 + (v(iout) - 0.30) / 1k) * 1e6
    echo "null_dark_ua = $&null_dark"
    alter itest dc = 0
  end
end
.endc
.end
