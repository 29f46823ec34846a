fujin-tally input stage: share of a signal step that reaches iout, in its regulation loop

* The DAC is not drawn, so its schematic comes in here rather than as a cell
.include ../build/xschem/ref_dac.spice

* Supplies and bench bias: b_in and b_reg of bias_gen, and its 20 uA DAC current
vdda vdda 0 {vdd}
vssa vssa 0 0
ibin vdda b_in dc 10u
ibreg vdda b_reg dc 10u
ibdac vdda idac dc 20u

* vcm as bias_gen makes it, 10 uA into 30 kohm of rppd
ibvcm vdda vcm dc 10u
xrvcm vcm vssa vssa rppd w=1u l=115.8u m=1 b=0

* SiPM and the photocurrent step
csipm in vssa 50p
isig vssa in dc 0

* DAC code bits
vbit0 bit0 vssa dc 0
vbit1 bit1 vssa dc 0
vbit2 bit2 vssa dc 0
vbit3 bit3 vssa dc 0
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k

* Outputs held where their loads hold them: iout at vcm (set below), where the
* integrating OTA holds it, and vtim on the discriminator's baseline
viout iout vssa dc 0.3
vvtim vtim vssa dc 0.39

xdac idac code0 code1 code2 code3 vref vdda vssa ref_dac
xamp vref in vg b_reg vdda vssa reg_amp
xdut in vg iout vtim b_in vdda vssa input_stage

.control
set num_threads=1
save in vcm vref vg vdda viout#branch vvtim#branch
op
let supply = v(vdda)
set high = "$&supply"
let level = v(vcm)
alter viout dc = $&level

foreach code 0 15
  let bit = $high * ($code / 15)
  alter vbit0 dc = $&bit
  alter vbit1 dc = $&bit
  alter vbit2 dc = $&bit
  alter vbit3 dc = $&bit

  * idle point, then 100 uA into in
  alter isig dc = 0
  op
  let iout_idle = -i(viout)
  let vtim_idle = -i(vvtim)
  let error_mv = 1e3*(v(in) - v(vref))
  let in_mv = 1e3*v(in)
  let vg_v = v(vg)
  set idle = $curplot
  alter isig dc = 100u
  op
  let ratio = -({$idle}.iout_idle + i(viout)) / 100e-6
  let timing_ratio = -({$idle}.vtim_idle + i(vvtim)) / 100e-6
  let error_mv = {$idle}.error_mv
  let in_mv = {$idle}.in_mv
  let vg_v = {$idle}.vg_v
  echo "case code $code"
  echo "in_idle_mv = $&in_mv"
  echo "in_error_mv = $&error_mv"
  echo "vg_idle_v = $&vg_v"

  * The loop must hold in on vref, or the share is not the channel's
  if abs(error_mv) gt 5
    echo "ratio = failed"
  else
    echo "ratio = $&ratio"
  end
  echo "timing_ratio = $&timing_ratio"
end
.endc
.end
