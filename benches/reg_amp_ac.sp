fujin-tally regulation amplifier: open-loop gain into the gate of M0

* Supplies and the 10 uA bias of bias_gen's b_reg output
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias vdda bias dc 10u

* DC loop through 1 GH, AC drive through 1 F; the 0.38 V source stands in for
* the VGS of M0, so the output sits where it does in the channel
vref inp vssa dc 0.25
vshift out shifted dc 0.38
lfb shifted inn 1g
cin inn drive 1
vdrive drive vssa dc 0 ac 1

xdut inp inn out bias vdda vssa reg_amp

* Load: a copy of M0 with its source and drain held at their idle levels
xm0 drain out source vssa sg13_lv_nmos w=1250u l=0.13u ng=125 m=1 as=239p ad=239p ps=1307.8u pd=1307.8u
vsource source vssa dc 0.25
vdrain drain vssa dc 0.7

.control
set num_threads=1
save out inn
op
ac dec 20 10 10g
let gain_db = db(v(out) / v(inn))
let phase = 180 / pi * cph(-v(out) / v(inn))
let ugf = -1
let phase_at = -999
let dc_gain_db = -999
meas ac dc_gain_db find gain_db at = 100
meas ac ugf when gain_db = 0 fall = 1
meas ac phase_at find phase at = ugf
if (ugf < 0) | (phase_at < -900) | (dc_gain_db < -900)
  echo "ugf_mhz = failed"
else
  let ugf_mhz = ugf / 1e6
  let margin = 180 + phase_at
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "phase_margin_deg = $&margin"
end
.endc
.end
