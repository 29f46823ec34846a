# Front end design notes

These are the failures we met while sizing bias_gen, ref_dac, reg_amp and input_stage, each with its cause and the fix that went into the schematics. Figures come from the schematics at the typical corner unless a corner is named.

## PMOS fingers wider than 20 um

A 1 mA PMOS diode of 800 um in 20 fingers needed 0.65 V of VSG, more than the same width in 40 fingers of 20 um (0.51 V). The kit model does not scale monotonically with finger width beyond about 20 um. Every device now uses fingers of 10 um or less.

## Bias mirrors in weak inversion

The first bias_gen mirrored the bench current with stacked NMOS pairs of 10 um / 2 um. The mirror outputs came out 7 % high, because the drain of the output sat at 0.7 V against 0.35 V at the diode and these devices have a large drain-induced shift in weak inversion. A self-cascode with an 8 times wider top device cut the error to 0.45 %, but the current still moved by 2.6 %/V with vdda, which put vcm at only 35 dB of rejection at 1 MHz.

The fix is a wide-swing cascode mirror biased by a 20 kohm rppd between the ibias pin and the diode gate. The mirror devices see 0.2 V of VDS on both sides and the cascodes keep the PMOS gate line (which follows vdda) off their drains. The current now moves by about 1 %/V.

## vcm rejection

With the cascoded mirror and 2.4 pF of decoupling, vcm still followed 1 MHz ripple at -42 dB. The decoupling was raised to 5 pF (58 um square), which gives -44 dB. That is close to the 40 dB goal, so it should be checked again at every corner once the integrator loads vcm.

## Ripple on vref through the pass gates

The DAC's complemented code lines sit at vdda, and the pass gates that are on couple that ripple into the string. At 1 MHz vref followed vdda at -41 dB, and `in` followed vref. A 500 kohm rhigh and 2 pF low-pass (160 kHz) between the tree and vref brings it to -56 dB. A code change now takes about 5 us to settle, which is fine for a static setting.

## Copy current lower than matched

The static copy was first cascoded by a plain 12-finger replica of M0 with its gate on vg, so that the copy sees the same VDS as the 1 mA sink. The replica runs at 0.12 V of VDS against 0.5 V for M0, and the drain-induced shift put the copy node 30 mV below `in`. The copy then carried 1.8 % less than its share, and the null rose from 4 to 5.7 uA. The replica now has 30 fingers (0.4 of M0's current density), which puts the copy node within 1 mV of `in` at code 0. At high codes the replica runs out of VDS under the 0.30 V of iout, so the copy node settles 30 to 40 mV below `in` and the null rises by about 1 uA from code 0 to code 15.

## Copy current following vg

With its gate on vg, the replica also passed on M0's own drain-induced shift. M0's drain follows vdda through the PMOS diode, so vg moved by 55 mV/V of vdda and iout by 3 uA/V. The same path made the copy signal-dependent. With 0.5 mA forced into `in` (the peak of a high-range full-scale pulse) vg falls by 31 mV and the copy by 1.7 uA (DC operating points), which would have been a gain error of about 3 % at the peak. The replica's gate now sees vg through a 500 kohm, 4 pF low-pass (2 us), so the copy follows the DC level of `in` but not the pulse, and the iout ripple fell to 0.9 uA/V at 1 MHz.

## Loop gain and peaking

The first amplifier (40 uA tail, 1.35 pF Miller capacitor) crossed over at 29 MHz and gave 12.7 ohm at 10 MHz. A 0.85 pF capacitor with a 60 uA tail raised the crossover to 60 MHz and brought Zin to 7 ohm, but the current transfer then peaked by 2.5 to 2.9 dB near 90 MHz. The peak is the input resonance between the SiPM capacitance and the inductive input impedance, and it was poorly damped because the second pole (about 180 MHz) added lag there. M0 and the copy's replica load vg with about 1.6 pF. The second stage now runs at 160 uA on 0.25 um devices, which lifts the second pole and brings the peaking to 1.8 dB at typical and 2.1 dB at fast_cold. The amplifier now draws 0.24 mA instead of the 0.15 mA in the budget.

## Amplifier offset

With the second-stage NMOS at a lower current density than the active load, the amplifier had a systematic input offset of 3.5 mV. The second stage is now 5 of the load's unit at 160 uA against 30 uA per load device, which leaves 0.6 mV.
