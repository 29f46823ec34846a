# Front end design notes

These are the failures we met while sizing bias_gen, ref_dac, reg_amp and input_stage, each with its cause and the fix that went into the schematics. Figures come from the schematics at the typical corner unless a corner is named.

## PMOS fingers wider than 20 um

A 1 mA PMOS diode of 800 um in 20 fingers needed 0.65 V of VSG, more than the same width in 40 fingers of 20 um (0.51 V). The kit model does not scale monotonically with finger width beyond about 20 um. Every device now uses fingers of 10 um or less.

## Bias mirrors in weak inversion

The first bias_gen mirrored the bench current with stacked NMOS pairs of 10 um / 2 um. The mirror outputs came out 7 % high, because the drain of the output sat at 0.7 V against 0.35 V at the diode and these devices have a large drain-induced shift in weak inversion. A self-cascode with an 8 times wider top device cut the error to 0.45 %, but the current still moved by 2.6 %/V with vdda, and vcm followed 1 MHz ripple at only -35 dB.

The fix is a wide-swing cascode mirror biased by a 20 kohm rppd between the ibias pin and the diode gate. The mirror devices see 0.2 V of VDS on both sides and the cascode keeps the PMOS gate line (which follows vdda) off the drain of MN1. The current now moves by about 1 %/V at typical.

## PMOS cascode bias at 1.08 V

The PMOS cascode line (pcas) is a replica of the cascodes under 20 kohm from vdda, sunk by an NMOS mirror. At slow_hot (ss, 1.08 V, 70 C) pcas sat at only 0.35 V. With a cascoded sink, the sink's cascode went into triode and pcas followed vdda by only 87 %. Without the cascode but with a long device (10 um / 8 um) the sink itself went into triode, and its gate-drain channel capacitance then coupled the pcas ripple into the NMOS bias line (4 mV/V at 1 MHz instead of 0.6 mV/V), so vcm reached only -33 dB. The cascodes are now 20 um wide (weak inversion, lower VSG), which lifts pcas to 0.34 V at slow_hot, and the sink is a plain copy of MN0 with all of that as its VDS.

## vcm rejection

With these fixes and 5 pF of decoupling, vcm followed 1 MHz ripple at -42 dB at typical and -41 dB at slow_hot and slow_cold. We tried longer and wider PMOS output devices, which did not help because they lose saturation at 0.2 V of VSD. The decoupling is now 8 pF (73 um square), which gives -44.6 dB at typical, -43.8 dB at slow_hot, -44.1 dB at slow_cold and -45.2 dB at fast_cold. Note that vcm is a 30 kohm source, so it must only drive gates. A 2 uA current into it (the high-range discharge current, if it were dumped there) would move it by 60 mV.

## Ripple on vref through the pass gates

The DAC's complemented code lines sit at vdda, and the pass gates that are on couple that ripple into the string. At 1 MHz vref followed vdda at -41 dB, and `in` followed vref. A 500 kohm rhigh and 2 pF low-pass (160 kHz) between the tree and vref brings it to -54 dB. A code change now takes about 5 us to settle, which is fine for a static setting.

## Copy current lower than matched

The static copy was first cascoded by a plain 12-finger replica of M0 with its gate on vg, so that the copy sees the same VDS as the 1 mA sink. The replica runs at 0.12 V of VDS against 0.5 V for M0, and the drain-induced shift put the copy node 30 mV below `in`. The copy then carried 1.8 % less than its share, and the null rose from 4 to 5.7 uA. The replica now has 30 fingers (0.4 of M0's current density), which puts the copy node within 1 mV of `in` at code 0. At high codes the replica runs out of VDS under the 0.30 V of iout, so the copy node settles 30 to 40 mV below `in` and the null rises by about 1 uA from code 0 to code 15.

## Copy current following vg

With its gate on vg, the replica also passed on M0's own drain-induced shift. M0's drain follows vdda through the PMOS diode, so vg moved by 55 mV/V of vdda and iout by 3 uA/V. The same path made the copy signal-dependent. With 0.5 mA forced into `in` (the peak of a high-range full-scale pulse) vg falls by 31 mV and the copy by 1.7 uA (DC operating points), which would have been a gain error of about 3 % at the peak. The replica's gate now sees vg through a 500 kohm, 4 pF low-pass (2 us), so the copy follows the DC level of `in` but not the pulse, and the iout ripple fell to 0.9 uA/V at 1 MHz.

The filter does not remove the effect entirely. In a transient run with iout held by 10 ohm, a 20.75 pC pulse (0.5 mA peak, 40 ns decay) moved the filtered gate by 0.5 mV. The energy branch delivered 2.074 pC within 500 ns (0.4 % below the 1/10 ratio) and another 0.038 pC of the opposite sign over the following 12 us, while the copy recovered. That tail is about 1.3 % of the discharge current at full scale in either range, and it is mostly proportional to the charge. With the 1 kohm stand-in of the testbenches, iout swings by 55 mV and the gate-drain capacitance of the replica moves the filtered gate by 2 mV, so the real integrator input will do better than the stand-in here. A longer filter would shrink the tail but slow the start-up, where the copy already needs about 10 us to settle within 0.1 uA.

## Loop gain and peaking

The first amplifier (40 uA tail, 1.35 pF Miller capacitor) crossed over at 29 MHz and gave 12.7 ohm at 10 MHz. A 0.85 pF capacitor with a 60 uA tail raised the crossover to 60 MHz and brought Zin to 7 ohm, but the current transfer then peaked by 2.5 to 2.9 dB near 90 MHz. The peak is the input resonance between the SiPM capacitance and the inductive input impedance, and it was poorly damped because the second pole (about 180 MHz) added lag there. M0 and the copy's replica load vg with about 1.6 pF. The second stage now runs at 160 uA on 0.25 um devices, which lifts the second pole and brings the peaking to 1.8 dB at typical and 2.1 dB at fast_cold. The amplifier now draws 0.24 mA instead of the 0.15 mA in the budget.

## Amplifier offset

With the second-stage NMOS at a lower current density than the active load, the amplifier had a systematic input offset of 3.5 mV. The second stage is now 5 of the load's unit at 160 uA against 30 uA per load device, which leaves 0.6 mV.
