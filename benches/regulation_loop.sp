fujin-tally front end: regulation loop gain by Tian's method

* Supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u

* Front end with the loop opened between the amplifier output and the gate of M0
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

* Threshold code 4
rthr0 vssa threshold0 1k
rthr1 vssa threshold1 1k
rthr2 vddd threshold2 1k

* Idle controls through kit buffers
* Soft reset with the servo tracking: a held servo leaves its hold node floating
* and the operating point undefined. With 0.5 mA drawn or forced, 50 uA reaches
* iout, which the soft reset cannot carry, so iout and vout would sit at the
* rails. Those cases assert the hard reset, so the integrator holds iout at vcm
* as it does while integrating a pulse.
vhard hard_in vssa dc 0
xbsoft soft_rst vddd vddd vssa sg13g2_buf_1
xbhard hard_rst hard_in vddd vssa sg13g2_buf_1
xbconn connect vssa vddd vssa sg13g2_buf_1
xbhold hold vssa vddd vssa sg13g2_buf_1
xbdis discharge vssa vddd vssa sg13g2_buf_1
xbacq acquire vssa vddd vssa sg13g2_buf_1
xbrange range vssa vddd vssa sg13g2_buf_1

* Comparator loads: the logic's inputs
chit hit vssa 5f
cabove above vssa 5f

* Loads of the front end as in analog_channel
xdisc vtim hit b_disc threshold0 threshold1 threshold2 vdda vssa discriminator
xint iout vcm vout soft_rst hard_rst connect acquire b_int vdda vssa integrator
xservo vout iout hold iout acquire b_srv vdda vssa baseline_servo
xdis iout discharge range vcm b_dis vdda vssa discharge_source
xend vout vcm above b_cmp vdda vssa end_comparator

* Servo hold node near vdda as the first guess. With the hard reset asserted the
* servo senses only the switch's drop, its hold node rails, and gmin and source
* stepping found no point from the default guess (transient fallback at slow_cold).
* The quiescent cases converge from it as well.
.nodeset v(xservo.store)=1.07 v(xservo.held)=1.07 v(xservo.ota)=1.07

.control
set num_threads=1
save gate amp vdda vprobe#branch
op
let supply = v(vdda)
set high = "$&supply"

* Codes 0 and 15, each at quiescent bias, with 0.5 mA drawn from in and with 0.5 mA forced into in
foreach code 0 15
  let bit = $high * ($code / 15)
  alter vbit0 dc = $&bit
  alter vbit1 dc = $&bit
  alter vbit2 dc = $&bit
  alter vbit3 dc = $&bit
  foreach signal 0 0.5m -0.5m
    alter isignal dc = $signal
    let loaded = $high * (abs($signal) gt 0)
    alter vhard dc = $&loaded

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
    let crossover = -1
    let phase_at = -999
    let dc_gain_db = -999
    meas ac crossover when loop_db = 0 fall = 1
    meas ac phase_at find loop_phase at = crossover
    meas ac dc_gain_db find loop_db at = 1k
    if (crossover < 0) | (phase_at < -900) | (dc_gain_db < -900)
      echo "phase_margin_deg = failed"
    else
      let margin = 180 + phase_at
      let crossover_mhz = crossover / 1e6
      echo "loop_gain_db = $&dc_gain_db"
      echo "crossover_mhz = $&crossover_mhz"
      echo "phase_margin_deg = $&margin"
    end
  end
end
.endc
.end
