fujin-tally front end: regulation loop gain by Tian's method

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias vdda ibias dc 10u

* front end with the loop opened between the amplifier output and the gate of M0
xbias ibias vcm idac b_reg b_in b_disc b_int b_srv b_dis b_cmp vdda vssa bias_gen
xdac idac code0 code1 code2 code3 vref vdda vssa ref_dac
xamp vref in amp b_reg vdda vssa reg_amp
xinput in gate iout vtim b_in vdda vssa input_stage
vprobe gate amp dc 0 ac 0
iprobe vssa gate dc 0 ac 0

* SiPM, and the signal current that sets I_D (positive draws it out of in)
csipm in vssa 50p
isignal in vssa dc 0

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
save gate amp vdda vprobe#branch
op
let supply = v(vdda)
set high = "$&supply"

* codes 0 and 15, each at quiescent bias, with 0.5 mA drawn from in and with 0.5 mA forced into in
foreach code 0 15
  let bit = $high * ($code / 15)
  alter vbit0 dc = $&bit
  alter vbit1 dc = $&bit
  alter vbit2 dc = $&bit
  alter vbit3 dc = $&bit
  foreach signal 0 0.5m -0.5m
    alter isignal dc = $signal

    * voltage injection
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 1k 10g
    set voltage_plot = $curplot

    * current injection
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 1k 10g

    * Middlebrook's combination of the two return ratios
    let tv = -{$voltage_plot}.v(amp) / {$voltage_plot}.v(gate)
    let ti = i(vprobe) / (1 - i(vprobe))
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac crossover when loop_db = 0 fall = 1
    meas ac phase_at find loop_phase at = crossover
    meas ac dc_gain_db find loop_db at = 1k
    let margin = 180 + phase_at
    let crossover_mhz = crossover / 1e6
    echo "loop_gain_db = $&dc_gain_db"
    echo "crossover_mhz = $&crossover_mhz"
    echo "phase_margin_deg = $&margin"
  end
end
.endc
.end
