fujin-tally front end: current bandwidth from the SiPM model to the integrator input
.include ../spice/frontend.spice

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias vdda ibias dc 10u

xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc code0 code1 code2 code3 ibias vdda vssa frontend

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
save iout vdda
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

  * current into the integrator stand-in per unit of photocurrent, relative to 1 MHz
  let transfer = v(iout) / 1k
  let transfer_db = db(transfer) - db(transfer[0])
  meas ac peak max transfer_db
  meas ac corner when transfer_db = -3 fall = last
  let bandwidth = corner / 1e6
  let gain = mag(transfer[0])
  echo "current_gain = $&gain"
  echo "current_bw_mhz = $&bandwidth"
  echo "peaking_db = $&peak"
end
.endc
.end
