# Design notes

These notes keep the design failures met while the channel was built, each with its cause and fix, and the reasoning behind each block. Every figure comes from the schematics, from the run named beside it. Where a run is a scratch transient outside the benches, the note says so.

## Channel level

### Clock edges in the channel deck

The first channel deck passed the clock pin through a kit buffer before the bridge into the logic. Every clock edge then cost about 40 time steps of a few picoseconds each, because the buffer's own nodes switch in tens of picoseconds, and the deck needed over 15 minutes of CPU for 6 us of clocked time. Nothing analog sees that buffer, so the clock pin now reaches the bridge directly through the bench's 50 ohm source, and each cycle costs about 20 steps. The deck also caps the step at 10 ns instead of 1 ns, since every fast event sets its own breakpoints.

### Clock edges counted twice

With a band between `in_low` and `in_high` on the bridge into the logic, each clock edge passed through the unknown state and Icarus counted it twice. The integration window came out at 35 cycles instead of 48. The bridge now has one threshold at half of vddd.

### Baseline drift after the clear

The first channel run at typical read 30, 149 and 255 in the low range. After each clear, `vout` climbed from the hard-reset level by about 50 mV/us, so the next hit started up to 70 mV above the baseline, and the low range overflowed at full scale. The servo's slow output mirror kept its acquisition bias after `acquire` fell and drove the hold capacitor the wrong way for tens of microseconds. The servo now has a separate acquisition amplifier, which brought the drift after a clear down to about 12 mV/us. The rest was the normal-mode servo still settling after acquisition, which takes about 40 us at typical (start-up bench). The channel bench therefore lets the servo settle for 55 us after the release of reset before the first hit, and then read 24, 92 and 222 in the low range (`signoff sim signoff/channel.toml channel --corner typ`, schematic); the later whole run (`signoff run signoff/channel.toml`, schematic) read 25, 93 and 224.

### Time reversal in the Icarus shim

At slow_hot the first whole run printed `Error: time reversal (7.0016883e-05->7.001684507e-05) in Icarus Shim VPI!` twice at the first hit, and signoff voids a run with an error. `d_cosim` advances Icarus to the time of each analog point at which its inputs change, and it cannot go back. When the analog solver then rejects the step that ends at that point, ngspice retries from an earlier time, and the shim finds Icarus ahead of it. The hit crosses into the logic in the middle of the fastest edges of the run (the comparator's inverter, then the switches), which is where steps get rejected. The channel and overload decks now put a time point every 20 ps for 40 ns from each pulse, through pulse sources that drive nothing but a resistor, so the steps there stay short and are not rejected. The same slow_hot deck with breakpoints every 10 ps for 60 ns ran clean on the circuit that had failed (`signoff sim signoff/channel.toml channel --corner slow_hot`, schematic, first-cut discriminator). Later circuits no longer reproduced the error without breakpoints either, so the spacing was relaxed to 20 ps over 40 ns to halve the cost, which the runs of every corner since have passed. The log is never filtered.

### Valid after every pulse

The channel bench used to read the code pins at fixed times and never looked at `valid`. After reset the pins read 0, so a missed first hit still gave a gap of 93. The bench now finds the k-th rising edge of `valid` for the k-th pulse and requires it between that pulse and the read-out of its code. A missed edge prints the pulse, and the run's gap and full-scale figures are set to 0 and -1, which fail their rows.

### Late pulse of the overload deck on the edge of the clear

The overload deck sends a second 40 % pulse into the clear. At 590 ns after the first pulse its `hit` would have risen within 0.1 ns of the fall of `discharge` at typical, because the 96-count discharge ends 600 ns after the pulse and `hit` follows by 10 ns. Whether that case tested the clear or the end of the discharge then depended on a fraction of a clock cycle. The late pulse now comes at 600 ns, 10 ns into the 32 ns of hard reset, and the deck checks the state in which each late `hit` rises. With that, every rule of the sequence held (`make overload`, schematic): each normal pulse read 96 like the clean one, `pileup` was set only by the pulse during the discharge, and `overflow` only by the charges of 2 and 10 times full scale.

## Front end

These are the failures we met while sizing bias_gen, ref_dac, reg_amp and input_stage, each with its cause and the fix that went into the schematics. Figures come from the schematics at the typical corner unless a corner is named.

### PMOS fingers wider than 20 um

A 1 mA PMOS diode of 800 um in 20 fingers needed 0.65 V of VSG, more than the same width in 40 fingers of 20 um (0.51 V). The kit model does not scale monotonically with finger width beyond about 20 um. Every device now uses fingers of 10 um or less.

### Bias mirrors in weak inversion

The first bias_gen mirrored the bench current with stacked NMOS pairs of 10 um / 2 um. The mirror outputs came out 7 % high, because the drain of the output sat at 0.7 V against 0.35 V at the diode and these devices have a large drain-induced shift in weak inversion. A self-cascode with an 8 times wider top device cut the error to 0.45 %, but the current still moved by 2.6 %/V with vdda, and vcm followed 1 MHz ripple at only -35 dB.

The fix is a wide-swing cascode mirror biased by a 20 kohm rppd between the ibias pin and the diode gate. The mirror devices see 0.2 V of VDS on both sides and the cascode keeps the PMOS gate line (which follows vdda) off the drain of MN1. The current now moves by about 1 %/V at typical.

### PMOS cascode bias at 1.08 V

The PMOS cascode line (pcas) is a replica of the cascodes under 20 kohm from vdda, sunk by an NMOS mirror. At slow_hot (ss, 1.08 V, 70 C) pcas sat at only 0.35 V. With a cascoded sink, the sink's cascode went into triode and pcas followed vdda by only 87 %. Without the cascode but with a long device (10 um / 8 um) the sink itself went into triode, and its gate-drain channel capacitance then coupled the pcas ripple into the NMOS bias line (4 mV/V at 1 MHz instead of 0.6 mV/V), so vcm reached only -33 dB. The cascodes are now 20 um wide (weak inversion, lower VSG), which lifts pcas to 0.34 V at slow_hot, and the sink is a plain copy of MN0 with all of that as its VDS.

### vcm rejection

With these fixes and 5 pF of decoupling, vcm followed 1 MHz ripple at -42 dB at typical and -41 dB at slow_hot and slow_cold. We tried longer and wider PMOS output devices, which did not help because they lose saturation at 0.2 V of VSD. The decoupling is now 8 pF (73 um square), which gives -44.6 dB at typical, -43.8 dB at slow_hot, -44.1 dB at slow_cold and -45.2 dB at fast_cold. Note that vcm is a 30 kohm source, so it must only drive gates. A 2 uA current into it (the high-range discharge current, if it were dumped there) would move it by 60 mV.

### Ripple on vref through the pass gates

The DAC's complemented code lines sit at vdda, and the pass gates that are on couple that ripple into the string. At 1 MHz vref followed vdda at -41 dB, and `in` followed vref. A 500 kohm rhigh and 2 pF low-pass (160 kHz) between the tree and vref brings it to -54 dB. A code change now takes about 5 us to settle, which is fine for a static setting.

### Copy current lower than matched

The two notes below describe the copy's first cascode, a replica of M0, which has since been replaced by the cascoded sink and copy (see signal current lost at high DAC codes). The static copy was first cascoded by a plain 12-finger replica of M0 with its gate on vg, so that the copy sees the same VDS as the 1 mA sink. The replica runs at 0.12 V of VDS against 0.5 V for M0, and the drain-induced shift put the copy node 30 mV below `in`. The copy then carried 1.8 % less than its share, and the null rose from 4 to 5.7 uA. The replica now has 30 fingers (0.4 of M0's current density), which puts the copy node within 1 mV of `in` at code 0. At high codes the replica runs out of VDS under the 0.30 V of iout, so the copy node settles 30 to 40 mV below `in` and the null rises by about 1 uA from code 0 to code 15.

### Copy current following vg

With its gate on vg, the replica also passed on M0's own drain-induced shift. M0's drain follows vdda through the PMOS diode, so vg moved by 55 mV/V of vdda and iout by 3 uA/V. The same path made the copy signal-dependent. With 0.5 mA forced into `in` (the peak of a high-range full-scale pulse) vg falls by 31 mV and the copy by 1.7 uA (DC operating points), which would have been a gain error of about 3 % at the peak. The replica's gate now sees vg through a 500 kohm, 4 pF low-pass (2 us), so the copy follows the DC level of `in` but not the pulse, and the iout ripple fell to 0.9 uA/V at 1 MHz.

The filter does not remove the effect entirely. In a transient run with iout held by 10 ohm, a 20.75 pC pulse (0.5 mA peak, 40 ns decay) moved the filtered gate by 0.5 mV. The energy branch delivered 2.074 pC within 500 ns (0.4 % below the 1/10 ratio) and another 0.038 pC of the opposite sign over the following 12 us, while the copy recovered. That tail is about 1.3 % of the discharge current at full scale in either range, and it is mostly proportional to the charge. With the 1 kohm stand-in of the testbenches, iout swings by 55 mV and the gate-drain capacitance of the replica moves the filtered gate by 2 mV, so the real integrator input will do better than the stand-in here. A longer filter would shrink the tail but slow the start-up, where the copy already needs about 10 us to settle within 0.1 uA.

### Loop gain and peaking

The first amplifier (40 uA tail, 1.35 pF Miller capacitor) crossed over at 29 MHz and gave 12.7 ohm at 10 MHz. A 0.85 pF capacitor with a 60 uA tail raised the crossover to 60 MHz and brought Zin to 7 ohm, but the current transfer then peaked by 2.5 to 2.9 dB near 90 MHz. The peak is the input resonance between the SiPM capacitance and the inductive input impedance, and it was poorly damped because the second pole (about 180 MHz) added lag there. M0 and the copy's replica load vg with about 1.6 pF. The second stage now runs at 160 uA on 0.25 um devices, which lifts the second pole and brings the peaking to 1.8 dB at typical and 2.1 dB at fast_cold. The amplifier now draws 0.24 mA instead of the 0.15 mA in the budget.

### Amplifier offset

With the second-stage NMOS at a lower current density than the active load, the amplifier had a systematic input offset of 3.5 mV. The second stage is now 5 of the load's unit at 160 uA against 30 uA per load device, which leaves 0.6 mV.

### Sink cascode at DAC code 0 with best-case rppd

The DAC level follows rppd, so with best-case rppd at 1.08 V code 0 puts `in` at 0.180 V. The sink's cascode then has 95 mV across it and leaves saturation, the sink carries about 56 uA less than at code 15, and the residual that the servo must null falls to 0.17 uA at slow_bcs and 0.53 uA at fast_hot_low (crossing run, `make -j3 crossings`, schematic). 10 uA of dark current takes 1 uA off that, so the servo's null rails at 0.001 and 0.010 uA (`signoff sim offline/offline.toml zin --corner CORNER`, schematic) and about 0.8 uA reaches the integrator uncancelled. In the gain_code bench, where the servo tracks through the pulse, the nearly-off null sink also costs the low range 4 % of its charge at code 0, so gain_code_spread reads 4.25 % at slow_bcs and 3.37 % at fast_hot_low.

This is not fixed yet. Two more sink fingers would lift the residual at every code, but code 15 already needs 5.8 uA at slow_cold, where the servo's range ends at 6.2 uA. The sink's cascode needs room at 0.18 V, from a lower `sd` for the sink and the copy together or from a DAC level that does not follow rppd. The crossing configuration has a row for it (null_headroom, 1 uA at least at codes 0 and 15).

## Energy path

The energy path turns the scaled photocurrent into a time. The integrator collects the charge on a MIM feedback capacitor, the discharge source then returns it at a constant current, and the end comparator tells the logic when `vout` is back at `vcm`. In idle the baseline servo trims a small current sink on the integrator input until no current flows through the soft-reset resistor, so the residual of the front end's bias copy never reaches the conversion. The loops follow the slides "Frontend Design: Energy Integration" of *A Low Power Front-end Architecture for SiPM Readout with Integrated ADC and Multiplexed Readout*, and the sizes follow the Budgets section of *fujin-tally channel architecture* and fixes R2, R3 and R6 of *Design review of the channel architecture*.

All four cells are xschem schematics on sg13_lv devices, rhigh, rppd and cap_cmim. Junction areas and perimeters follow the kit model's own finger rule (0.34 um end diffusions, 0.38 um shared ones). Every control input is a 0/vdda level and is inverted locally by a kit `sg13g2_inv_1` where a switch needs both phases.

### Integrator

The OTA is a two-stage Miller amplifier. A PMOS pair (20/1, 5 uA a side, near weak inversion) drives NMOS mirror loads, and an NMOS common-source stage (16/0.5) works against an 80 uA PMOS load. The load current is set by the high-range peak: 2 pC over a 40 ns decay draws 50 uA out of `inn`, and the output must source all of it through Cf. A 0.7 pF Miller capacitor with a 1.5 kohm rppd zero resistor gives a loop crossover of 15 to 18 MHz at typical.

Cf is four 1.1 pF cap_cmim units. C0 is always across the OTA. C1 to C3 share one bottom node that a transmission gate (200 ohm) connects to `out` while `connect` is high, and that a small NMOS shorts to `inn` while it is low, so the three units hold no charge in idle and the servo sees R*Cunit in both ranges. The soft reset is 2 Mohm of rhigh in series with a transmission gate on the `out` side, so its charge lands on the low-impedance node. The acquisition resistor (100 kohm of rhigh) sits beside it behind its own gate. The hard reset is a transmission gate of about 1 kohm across Cf, which empties 4.4 pF in a few nanoseconds.

A PMOS diode from `inn` to `out` clamps `inn` to within about 0.6 V of `out`. Without it a state with `inn` near vdda and `out` at ground holds itself: the OTA input pair and the servo pair are both cut off and the 2 Mohm resistor cannot carry the 4 uA residual. The clamp's source is on the `out` side whenever `out` is above `inn`, so it has zero Vsg through integration and discharge.

A 0 V source (`VLOOP`) sits between the second stage and `out`. It is a wire for every purpose except the loop-gain bench, which sets its AC magnitude to break the loop by Tian's method.

| Port | Direction | Function |
|---|---|---|
| inn | in | virtual ground, the front end draws the signal out of it and `out` rises |
| vcm | in | 0.30 V reference on the OTA's non-inverting input |
| out | out | `vout`, from `vcm` up to about 0.75 V at full scale |
| soft_rst | in | high: 2 Mohm across C0 |
| hard_rst | in | high: switch across all of Cf |
| connect | in | high: C1 to C3 join C0 (high range, from the hit) |
| acquire | in | high: 100 kohm across C0 for start-up |
| bias | in | 10 uA into an NMOS diode |
| vdda, vssa | supply | |

The port list carries no `range` pin: the integrator only needs `connect`, because the logic raises it at the hit in the high range.

### Baseline servo

The servo senses the voltage across the soft-reset resistor (`out` against `inn`, so the integrator's own offset drops out) and integrates it onto a 4.4 pF hold capacitor. The hold node drives a PMOS voltage-to-current stage degenerated by 60 kohm of rhigh, whose current is mirrored 1:1 by NMOS devices onto `inn`. A PMOS stage is used because the sink on `inn` has only 0.3 V of drain voltage, so a degenerated NMOS right on `inn` could not take 8 uA through more than about 0.2 V of degeneration. The hold capacitor returns to vdda, so the gate of the PMOS stage follows supply ripple and the null current does not.

The hard part is the gain. The plant is the soft-reset resistor across the unit capacitor, with a pole at 1/(2 pi R Cunit), about 72 kHz, and a gain of R times the null transconductance, about 26. A pure integrator must cross over below that pole. The first cut did so at 21 to 39 kHz, and it then needed 30 to 130 us after acquisition to catch up with the front end (see Start-up below). The tracking loop is therefore proportional-integral. The hold capacitor sits behind RZ, 0.24 Mohm of rhigh, so the gate of the V-I stage sees the OTA current times RZ on top of the integral. RZ with the hold capacitor gives a zero near 150 kHz, and RZ with the gate capacitance of the V-I stage a pole about ten times higher. The lead between them lets the loop cross over at 290 to 550 kHz in idle with 61 to 67 degrees of margin (servo_loop, Results below).

That takes a transconductance of about 0.8 uS into the hold node. We get it from an OTA near weak inversion: an NMOS pair (16/4) at 0.24 uA a side with PMOS loads, where each path divides by 8 on its way to the hold node. The right path divides in the PMOS mirror, the left one in the NMOS mirror, and both ratios are built from identical units (8 in parallel against one), because a ratio made of unlike devices moved the offset by several millivolts in this low-threshold NMOS. The loads run at 0.24 uA, so the internal poles stay well above the crossover. The output NMOS mirror has stacked-diode cascodes at the same ratio, so both halves see the same drain voltage.

The proportional path barely reaches the null during a pulse. The OTA's current first charges the gate of the V-I stage (RZ times that capacitance is about 0.1 us). By a hand estimate, a pulse of 10 % of low-range full scale puts about 15 mV across the resistor by the time of the hold, 16 to 33 ns after its start, so the null moves by 5 to 10 nA at the hold and takes about 0.3 % of that charge. What the OTA put on the gate by then spreads over the hold capacitor and stays through the conversion as about 1 nA of null, 0.2 % of the low-range discharge current.

Acquisition uses its own OTA (an NMOS pair with a 0.9 uA tail, 1:1 mirrors), switched onto the hold node only while `acquire` is high, together with the 100 kohm resistor in the integrator. A transmission gate shorts RZ while `acquire` is high, so the acquisition loop keeps the plant it was designed for. It slews the hold node at about 0.2 V/us. Its PMOS outputs are switched by long PMOS devices, and its NMOS output is turned off by lifting its source to vdda and grounding its gate, because this NMOS leaks nanoamperes at zero gate voltage. A small NMOS dummy cancels the charge the acquisition output leaves on the hold node when `acquire` falls.

While `hold` is high the hold switch (a minimum transmission gate with half-size dummies) is open and the OTA's input is shorted to `inn`, so its output stays near the held level and the release does not step the hold node.

| Port | Direction | Function |
|---|---|---|
| out | in | integrator output, the resistor's upper end |
| inn | in | integrator input, the resistor's lower end |
| hold | in | high: hold node frozen, input shorted |
| null_sink | out | NMOS sink, 0 to 8 uA, to be joined to `inn` |
| acquire | in | high: acquisition OTA on, RZ shorted |
| bias | in | 10 uA into an NMOS diode |
| vdda, vssa | supply | |

The null port is named `null_sink`. ngspice treats a node called `null` as unconnected, inside a subcircuit too, so a port of that name silently did nothing. The order of the ports is unchanged. No net in a deck may be called `null` either.

### Start-up

At power-up the logic holds the channel in reset with the clock stopped, and `acquire` is high. The acquisition OTA and the 100 kohm resistor make the null follow the front end while it settles. The startup bench releases reset at 12 us and runs 100 clock cycles, so `acquire` falls 72 ns later (2 synchroniser cycles and `ACQUIRE_CYCLES` = 16), and the tracking loop takes over. The logic is unchanged. In scratch runs with the faster loop below, releasing reset at 12, 14 or 16 us gave the same settling time within 0.1 us, because the front end sets it (below), so a channel bench that fires its first hit at 25 us can release reset at any time up to about 20 us.

The bench takes the settling time as the latest of four last exits from a band around the final value: `in` and `vcm` within 1 mV, the soft-reset voltage (`vout` less `iout`) within 0.5 mV, and `vtim` within 1 mV. `vtim` is the node that the discriminator's own servo holds on the top of its reference string, so it stands for the discriminator's baseline. The figures below come from the schematics, from `signoff sim signoff/channel.toml startup --corner CORNER`.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| settle_us (limit 20) | 12.8 | 13.6 | 16.1 | 13.6 |
| soft-reset voltage settled, us | 12.8 | 13.6 | 16.1 | 13.6 |
| `vtim` settled, us | 5.3 | 6.0 | 7.1 | 12.1 |
| `in` settled, us | 6.4 | 8.0 | 9.2 | 4.7 |
| final soft-reset voltage, mV | -0.03 | -0.22 | -1.95 | 0.18 |
| idle current, mA | 2.04 | 1.99 | 1.97 | 2.08 |

The first cut gave 54.7, 86.4, 142.2 and 30.4 us on the same bench (with reset released at 15 us and without `vtim`). With the new servo alone the soft-reset voltage still settled late, at 22.1, 27.8, 32.4 and 15.8 us, because the static copy's gate filter in input_stage (500 kohm and 4 pF, about 2 us at typical and 3 us at slow_cold) only started to settle once `vg` had, and the copy current moved by about 26 nA per millivolt of the filtered gate. The band of 0.5 mV on 2.2 Mohm is 0.25 nA, and the integral path follows a drift of r nA/us with an error of about r/2 mV, so the loop reached the band only once the copy drifted by less than about 1 nA/us. The input stage no longer has that filter (see the front end's note on signal current lost at high DAC codes), and the table above is the merged design.

The channel bench now fires its first pulse 25 us after the start of the supply ramp, with reset released at 12 us. At slow_cold it reads 28, 98 and 238 in the low range and 29, 100 and 241 in the high range (`signoff sim signoff/channel.toml channel --corner slow_cold`, schematic), where the first cut read 255 for every low-range charge 55 us after reset.

### Open items

- The null transconductance is 12.9 uS, not the 10 uS of the budget. With 60 kohm of degeneration the range reaches 6.2 uA at slow_cold, and 78 kohm (10 uS) left only 4.6 uA there. The hold step of 0.06 mV keeps the residual it causes below 1 nA.
- The null range is 0 to 6.2 uA at slow_cold, short of 8 uA. A wider range at 1.08 V needs either more transconductance or an NMOS voltage-to-current stage with one more mirror.
- The high range swings 2.5 % more than the low range for the same charge over Cf, and the two ranges have pedestals of opposite sign. The conversion gain of each range should be taken from the transistors.
- Conversions and offsets have been run at the typical corner only. In acquisition the servo holds nulls up to 10 uA at typical (operating point).
- The discharge source does not use its `vcm` pin.
- The offset runs are scratch runs. They have no bench in the project yet.

### Design failures met

- **A port called `null` did nothing.** ngspice treats the node name `null` as unconnected, so the servo's sink never reached `inn` and the operating point put `inn` at 1.49 V. The port is now `null_sink`.
- **Servo phase margin of 2 degrees.** With 1:1 mirrors at 1 nA the mirror nodes had poles at a few kilohertz, below the 30 kHz crossover. The ratio of pole to crossover does not depend on the current, only on the hold capacitor over the mirror capacitance times the plant gain. The OTA now runs its loads at 30 nA and divides by 56 into the hold node.
- **Servo offset of 5 to 10 mV with no mismatch.** The NMOS diodes sat below 4 Ut at sub-nanoamp currents, this NMOS's current rises about 30 % per volt of drain voltage even at L = 50 um, and ratios of unlike devices shifted the threshold. The NMOS units now have W/L for 0.14 V, cascodes at the mirror ratio and identical units in parallel and in series.
- **A slow settling tail after every disturbance.** When the left path divided in the PMOS mirror, its NMOS mirror ran at the output current with a 1 kHz pole, and the doublet left a tail of about 100 us. The division moved into the NMOS mirror.
- **Acquisition left the servo with a memory.** Boosting the shared tail for acquisition charged the slow mirror nodes, and after `acquire` fell the null drifted by 100 nA for tens of microseconds. Acquisition now has its own pair and loads.
- **The end of acquisition stepped the hold node by 1.3 mV.** The gate charge of the acquisition output landed on the hold node. Smaller switches and an NMOS dummy driven by `acquire_b` bring it to 0.04 mV.
- **NMOS leakage at zero gate voltage.** A switched-off NMOS output leaks about 0.5 nA at 70 C, against a tracking OTA with 0.5 nA of full-scale output. Its source is lifted to vdda and its gate grounded when off.
- **Null range too small at slow_cold.** With 78 kohm the PMOS stage reached only 4.6 uA at 1.08 V and 0 C, because its Vsg is 0.5 V there. The degeneration is now 60 kohm.
- **Operating point latched with `inn` near vdda.** An ideal current source into `inn` made a self-holding state with both OTA pairs cut off. The integrator now has a start-up clamp, and the benches model the stand-in as a PMOS mirror with real compliance.
- **Operating point not found at 1.08 V.** The servo's hold node has teraohms to ground. The loop benches start near idle and add a small conductance at every node.
- **The comparator moved `vcm` by 9 mV.** Its mirror-loaded first stage swung by about 0.6 V when `vout` crossed the threshold, and the charge came back through the pair's gate capacitance onto `vcm`, which the integrator follows. Diode loads keep that swing to tens of millivolts.
- **Comparator delay of 32 ns.** The mirror-loaded first stage had a time constant of about 60 ns. The diode-loaded version takes 25 ns.
- **Discharge unit 12 % high, and 6 to 10 % off over the corners.** The reference and the units had different finger widths, and the NMOS copy of the bias had a different drain voltage from its diode. All ratios are now counts of identical fingers, with a stacked cascode on the NMOS copy.
- **Normal-mode servo too slow after acquisition.** Start-up took 54.7 us at typical and 142.2 us at slow_cold (startup bench). The integrating servo crossed over below the plant pole and could move the null by only a few nA/us. When `acquire` fell it still had to move the null by the difference of the two modes (the acquisition offset over 100 kohm against the tracking offset over 2.2 Mohm, about 8 nA at typical) and by the drift of the copy's gate filter. The tracking loop is now proportional-integral (RZ in series with the hold capacitor, a pair at 0.47 uA dividing by 8) and crosses over at 290 to 550 kHz.
- **RZ made the acquisition loop unstable.** With RZ in series with the hold capacitor, the acquisition OTA saw only the gate capacitance of the V-I stage above 100 kHz, and its loop crossed over at 2.9 MHz with -1 degree of margin (servo_loop at typical). Cutting its tail to 80 nA gave 72 degrees but left the null 0.5 uA short 10 us into start-up, and a 25 kohm acquisition resistor overshot the null to 9 uA and left it 0.6 uA off at slow_cold when `acquire` fell (scratch start-up runs). A transmission gate now shorts RZ while `acquire` is high, so the acquisition loop sees the plant it had before.
- **Soft-reset supply rejection fell from 20 to 10.7 dB.** With 0.7 Mohm of RZ and a 2.2 pF hold capacitor (psrr at typical), the gate of the V-I stage was tied to vdda only through RZ at 1 MHz, and its gate-drain capacitance let it follow ground by about 10 %. The hold capacitor is now 4.4 pF behind 0.24 Mohm, which keeps the zero near the same frequency. The acquisition tail doubled to 0.9 uA to keep the acquisition loop's speed on the larger capacitor, and the tracking pair went to 0.47 uA with a division of 8 to keep its crossover. The psrr bench at typical now gives 26.8 dB in soft reset and 44.0 dB in hard reset (44.3 dB with the first-cut servo).
- **Pedestal bench stopped at the fall of `acquire`.** With 30 us of tracking in place of 150 us, one or two of ten mismatch samples ended with "timestep too small" at the breakpoint of the last fall of `acquire`, under step limits of 0.5 and 0.25 us. The bench now limits the step to 0.1 us, and all 40 samples of the four corners run.
- **MOS gate capacitors are not an option for the hold node.** A 1600 um2 PMOS at 0.7 V leaks 14 nA through its thin oxide in this kit. The hold capacitor is cap_cmim, and the 80/1 PMOS on the hold node leaks about 17 pA at 27 C, which shows up as part of the servo offset.

## Conversion control and timing discriminator

### Conversion control

The control logic (`rtl/conversion_control.sv`) is one 250 MHz state machine plus a start flop clocked by `hit` itself. The start flop is the one asynchronous path in the design. It is set by a rising edge of `hit` while `armed` is high, and `armed` is a register that is high only in idle, so the flop is held clear for the whole conversion. Its output is combined with registered outputs only, which keeps the switch controls free of glitches:

| Output | Logic |
|---|---|
| soft_rst | register AND NOT start flop |
| connect | register OR (start flop AND registered range) |
| hold | register OR start flop |
| busy | register OR start flop |
| hard_rst, discharge, code, valid, overflow, pileup, acquire | registers |

The start flop goes through a two-flop synchroniser into the state machine, and so do `hit` (for the pile-up and clear rules) and `above`. `rst_n` asserts asynchronously and is released through two flops.

| State | soft_rst | hard_rst | connect | hold | discharge | Leaves when |
|---|---|---|---|---|---|---|
| IDLE | 1 | 0 | 0 | hit | 0 | synchronised start (or `hit` seen high) |
| INTEGRATE | 0 | 0 | range | 1 | 0 | `int_cycles` cycles have passed |
| DISCHARGE | 0 | 0 | range | 1 | 1 | synchronised `above` low, or the count is 255 |
| CLEAR | 0 (1 when re-entered) | 1 | range | 1 | 0 | 8 cycles, and 64 quiet cycles of `hit` if it was seen |
| RELEASE | 1 | 0 | 0 | 1 | 0 | 16 cycles; a `hit` here goes back to CLEAR |

The code is the number of clock cycles spent in DISCHARGE with the synchronised `above` high, so it carries a constant offset of about two cycles from the synchroniser. `valid`, `overflow` and `pileup` are latched with the code and stay until the next start. A rising edge of the synchronised `hit` after the first integration cycle, or during discharge, sets `pileup`. The first cycle is skipped because the start and the `hit` synchronisers can resolve one cycle apart on the same edge. `acquire` is high during reset and for 16 cycles after the synchronised release.

A `hit` that rises in the last cycle of RELEASE, while the start flop is still held clear, is caught in IDLE by level through the `hit` synchroniser. That start comes one or two cycles late, which costs nothing because the soft-reset time constant is microseconds.

For the flow, the start flop is a separate clock domain (`hit`), and its clear from `armed` is a recovery and removal path against an asynchronous clock. Both need an exception in the constraints.

#### Co-simulation

The RTL runs under ngspice's `d_cosim` with `simulation="ivlng"`, one input vector (clk, rst_n, hit, above, range, int_cycles[5:0]) and one output vector (soft_rst, hard_rst, connect, hold, discharge, acquire, code[7:0], valid, overflow, pileup, busy). Vector bits are listed MSB first. The Icarus shim advances in whole time units, so the module uses `timescale 1ps/1ps`. The `d_cosim` model must be given `delay=50p`, and the input `adc_bridge` must have `in_low` equal to `in_high` (see the failures below).

Results of `signoff sim signoff/channel.toml cosim_check --corner typ` (RTL in Icarus, kit buffers and inverters as transistors), with `hit` at 150.3 ns, `above` falling at 700 ns and `int_cycles` = 48:

| Figure | Value |
|---|---|
| code (read from the buffered bits 8 ns after valid) | 88 |
| valid, overflow, pileup | 1, 0, 0 |
| soft_rst fall after hit (buffered) | 0.205 ns |
| connect and hold rise after hit | 0.204 ns |
| hit to discharge | 201.9 ns (48 cycles and the synchroniser) |
| discharge length | 356 ns (89 cycles) |
| hit to the end of busy | 654 ns |
| reset release to the end of acquire | 72 ns (2 + 16 cycles) |

`signoff validate` accepts the bench without a row, and `signoff sim` runs it. `signoff run` lists it as not run, because no row uses it.

### Timing discriminator

`vtim` carries the 200 uA of the timing mirror. Most of it (about 150 uA) goes into a fixed sink mirrored from the bias, cascoded so that its output resistance stays well above the load. A 47 kohm rppd resistor to `vssa` sets the AC resistance, which comes to 21 to 25 kohm at 3 MHz together with the sinks and the servo. A trim sink with a 3.3 kohm rppd in its source takes the rest, and a slow servo sets its gate so that the baseline of `vtim` sits on the top of a reference string (0.38 to 0.40 V). The string carries 10 uA, and its top resistor (1.6 kohm) puts the comparator reference about 20 mV below the baseline. In input-current terms the threshold is a ratio of rppd resistors.

The comparator does not sit on `vtim` itself. It sees `vf`, which is `vtim` through 50 kohm of rppd into 54 fF and the gate of the pair, a pole of about 7 ns. The reason is noise (see below): the pole costs about 18 % of the pulse and removes about 40 % of the noise. The pair (PMOS, 20 um by 0.5 um, wells on the tail, 100 uA) has PMOS cascodes on both drains. Their gates sit on a tap at half of the reference string, so the conducting side of the pair keeps 0.22 V across it at slow_hot and fast_cold (operating point of a transient outside the benches), and the swing of `out1` no longer reaches `vtim` through the pair's gate-drain capacitance. The NMOS mirror load, the class-A NMOS stage and the kit inverter that drives `hit` follow as before. The class-A stage's PMOS load now has its own gate line (`pb2`), because its swing used to pull the shared bias line, and with it the reference string.

Hysteresis comes from the class-A stage's gate line too. While `hit` is high, `out2` is low and turns on a PMOS switch that adds 3 uA from `pb2` into `out1`. The comparator then releases only when `vf` has come back by 3 uA over the pair's gm, which is 6.2 to 7.6 mV. The trip level in idle does not change.

The servo is a 0.2 uA PMOS-input OTA integrating on 6 pF, reached through 200 kohm of rhigh so that its pair adds little capacitance to `vtim`. Its loop crosses over at 330 to 620 kHz. At power-up an NMOS follower from `vtim` to the servo node charges that node while `vtim` is far above its baseline, and it stays off in operation.

#### Benches

| Bench | What it does | Figures |
|---|---|---|
| disc_offset | A kit PMOS mirror with a cascode stands in for the 1/5 output. The bench sweeps its reference current down in DC until the servo runs out of range and `hit` rises, repeats the sweep in 0.5 nA steps across the trip, and then sweeps up again until `hit` falls. | threshold_mv, offset_mv (against 20 mV), hysteresis_mv, load_kohm |
| trigger | Front end with its real loads (as in zin and bandwidth) and the discriminator, idle controls. Pulses of 0.5, 5 and 20 pC (1 ns rise, 40 ns decay) start at 200, 700 and 1200 ns. `fired` is 1 when `hit` stayed low before the first pulse and rose within 150 ns of its start. A `.noise` run at the operating point gives the noise at `vf`. | fired, idle_low, delay_ns, delay_fs_low_ns, delay_fs_high_ns, double_edges, peak_mv, peak_vf_mv, baseline_noise_mv |
| disc_loop | Same deck without pulses. The servo senses and drives the same node, so with `vtim` shorted its loop gain is zero, and Blackman's impedance formula gives T = Z_dead / Z_live - 1 at `vtim`. Z_dead is taken with 1 F from the servo's output node to ground, which leaves the operating point alone. | phase_margin_deg, crossover_khz, loop_gain_db |

The servo loop closes inside the cell, so it cannot be opened at a port for Tian's method.

#### Results

Figures below come from the schematics. The threshold and hysteresis are from `signoff sim signoff/channel.toml disc_offset --corner CORNER --samples 30`, the pulses, delays and noise from `trigger` with 30 samples (means, and the range where given), and the loop from `disc_loop` without mismatch.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| threshold_mv, mean (range) | 21.6 (19.1 to 25.1) | 23.3 (21.0 to 26.9) | 22.6 (20.2 to 26.2) | 20.3 (17.8 to 23.8) |
| offset_mv, sigma | 1.87 | 1.83 | 1.88 | 1.90 |
| hysteresis_mv | 6.5 to 6.8 | 7.2 to 7.6 | 6.3 to 6.8 | 6.2 to 6.6 |
| load_kohm at 3 MHz | 24.7 | 21.1 | 23.6 | 24.7 |
| supply current in idle, uA | 139 | 115 | 113 | 152 |
| peak of 0.5 pC at `vtim`, mV | 40.5 | 41.1 | 42.3 | 38.1 |
| peak of 0.5 pC at `vf`, mV | 33.1 | 33.8 | 34.2 | 31.5 |
| delay from `in` to `hit`, 0.5 pC, ns | 18.3 (17.0 to 21.1) | 22.8 (20.9 to 29.8) | 19.4 (17.7 to 22.1) | 16.6 (15.2 to 18.9) |
| delay, 5 pC, ns | 7.9 | 9.4 | 8.2 | 7.1 |
| delay, 20 pC, ns | 6.7 | 7.8 | 6.9 | 6.0 |
| baseline noise at `vf`, mV rms (estimate) | 3.54 | 3.45 | 3.49 | 3.50 |
| servo phase margin, deg | 69.4 | 73.1 | 70.3 | 66.4 |
| servo crossover, kHz | 465 | 327 | 440 | 618 |

`fired` was 1 in every one of the 30 samples at each of the four corners, and no pulse of 0.5, 5 or 20 pC gave a second rising edge. The `zin` and `bandwidth` benches at typ, with this discriminator on `vtim`, gave 7.011 to 7.106 ohm and 170.1 to 173.8 MHz (0.64 to 0.84 dB of peaking), as before.

#### Threshold, noise and the smallest charge

The threshold has to clear the baseline noise and one photoelectron, and it has to stay below the real peak of 0.5 pC (10 % of low-range full scale) with three sigma of offset. At slow_hot the peak at `vf` is 33.8 mV and the mean threshold 23.3 mV with a sigma of 1.83 mV, so three sigma still leaves 5.0 mV of overdrive. Measured against the pulse, the threshold is 0.65 to 0.69 of the 0.5 pC peak, so a pulse of this shape trips it from 0.33 to 0.35 pC. The first cut tripped from about 0.45 pC at slow_hot (26.7 mV against a peak of 29.6 mV), and a threshold at half of the ideal 50 mV peak corresponds to 0.25 pC.

ngspice's devices are silent in transient, so the noise is an estimate from `.noise` at the operating point, integrated from 1 kHz to 1 GHz at the comparator input. Most of it is the front end's series noise, which the 50 pF of the SiPM turns into a current that rises with frequency. At `vtim` it is flat from about 30 MHz up to the front end's bandwidth, and a run outside the benches gave 6.1 mV rms there at slow_hot. The RC in front of the pair brings it to 3.3 to 3.6 mV at `vf`, so five sigma is at most 18 mV, below the lowest mean threshold of 20.3 mV (fast_cold). A threshold lowered further would need less noise from the input stage, not a different load.

The hysteresis of about 2 sigma of that noise keeps the slow trailing edge (about 0.65 mV/ns) from giving a second edge: the edge takes about 10 ns to cross it. The logic's rule that a new edge counts only after `hit` has been low for a stated number of cycles covers the rest.

The charge that arrives before `hit` stays on Cf, because the soft reset discharges it with a time constant of 2.2 us. At slow_hot a 0.5 pC pulse has delivered about 40 % of its charge when `hit` rises, and the soft reset loses about 0.2 % of the pulse before it opens. The 20 pC pulse now trips after 7.8 ns at slow_hot, against 1.8 ns in the first cut, mostly from the RC in front of the pair. By the same estimate this costs nothing in the conversion.

### Failures met and their fixes

- **Reset missed at time zero in co-simulation.** `d_cosim` sets the inputs before the RTL processes wait on them, so a reset held low from the start made no edge, and every output stayed unknown while the clock was stopped. The reset inverter is now an `always_comb` block, which runs once at time zero after the flops wait on it.
- **Start delayed by 1 ns.** `d_cosim` has its own output delay of 1 ns by default. The deck sets `delay=50p`.
- **Coarse time in Icarus.** The shim steps in whole time units, so a 1 ns unit would round the asynchronous start to the nanosecond. The module uses a 1 ps unit.
- **Clock edges counted twice.** An `adc_bridge` with an unknown band between `in_low` and `in_high` turns a clock edge into 0, X, 1, which is two rising edges for the RTL. The window came out at 35 cycles instead of 48, and the code at 157 instead of 88. Both thresholds are now half the supply.
- **Wide single fingers.** A PMOS of 40 um in one finger needed 0.74 V of VSG at 50 uA, and 0.57 V in four fingers. Every device now has fingers of 5 um or less.
- **Sink output resistance.** An uncascoded NMOS sink at 0.25 to 0.35 V gave only 10 to 25 kohm at 150 uA, so it set the load instead of the resistor. The fixed sink is cascoded, and the trim sink is degenerated.
- **Cascode gate not at AC ground.** The sink impedance fell from 20 to 11 kohm between 1 and 10 MHz because the cascode and mirror gates sat on about 28 kohm. Each now has 2 pF of cap_cmim.
- **Servo too fast.** The first servo crossed over near 6 MHz and cut the pulse. The trim sink is degenerated, the servo tail is 0.2 uA, and the start-up follower keeps power-up acquisition within 5 us.
- **Servo output in triode.** With too much trim current the servo output rose to within 60 mV of its tail, and the baseline sat 10 mV above the reference. The trim sink was widened and the fixed sink enlarged to 16 units.
- **Reference kicked by the pair.** The tail moves with `vtim`, and through the reference-side gate it pulled `vthr`, which then recovered over about 25 ns, so a pulse near threshold fired late. `vthr` now has 2 pF.
- **Trip level quantised.** A single DC sweep at 2 mV steps of `vtim` put every trip level on a step, which hid the pair's offset. The bench sweeps twice, the second time in 0.5 nA steps.
- **`$isunknown` on a concatenation.** In Icarus 13 it reported unknown outputs that were all known bit by bit. A reduction XOR compared with `x` does not have that problem.
- **Threshold kicked by the class-A stage.** When `out2` fell, the gate capacitance of the class-A load pulled the shared PMOS bias line down by 40 mV. The string current rose and `vthr` moved up by 20 mV for about 50 ns (slow_hot, in a transient outside the benches), which acted as a hysteresis that decayed and released `hit` early. The class-A load now has its own diode and gate line (`pb2`).
- **Pulse lost to the comparator's own kickback.** Near the trip `out1` swung 0.4 V, and through the pair's gate-drain capacitance it held `vtim` flat near the reference for about 10 ns. In the same transient the 0.5 pC peak was 29.6 mV with the pair on `vtim` and 37.8 mV once cascodes sat under the pair. The pair now also sits behind 50 kohm.
- **Pair out of saturation at 1.08 V.** With cascodes a third of the pair's width, their VSG was 0.61 V and the pair kept only 0.09 V, and 11 mV of overdrive did not trip it. The cascodes are as wide as the pair, and their gates sit at half the baseline.
- **Hysteresis current on the sink bias.** A first hysteresis sink was mirrored from `nb`. Its drain swing put 0.7 mV on `nb`, which is the gate of the 150 uA fixed sink, and `vtim` jumped 20 mV at every trip. The hysteresis current now comes from `pb2`, which feeds only the class-A load.
- **Servo output in triode again.** With the 47 kohm load the trim sink carried more current, the servo output rose to 0.67 V, 63 mV below its tail, and the baseline sat 10 mV above the reference. The trim sink is twice as wide with 3.3 kohm of degeneration, and the servo output sits at 0.52 V at slow_hot.
- **Tail source out of saturation.** A pair 12 um wide raised its VSG and left the 100 uA tail source 0.09 V at slow_hot. The pair is 20 um wide and the baseline 15 mV lower.
- **Offset sigma of 2.6 mV.** The smaller pair raised the offset sigma to 2.5 to 2.7 mV (`disc_offset`, 30 samples, every corner). The servo's mirror load (now 2 um by 20 um) and the comparator's mirror load (L of 2 um) brought it to 1.83 to 1.90 mV. A class-A device of the same length slowed the 0.5 pC trip by 5 ns at slow_hot, so it keeps L = 1 um at the same W/L.
- **Too little filtering.** With 33 kohm in front of the pair the 0.5 pC peak at `vf` rose by 2 mV, but the noise estimate rose to 3.9 to 4.0 mV, and five sigma reached the threshold at fast_cold. The resistor stays at 50 kohm.
- **Smallest charge missed at slow_bcs.** At ss, 1.08 V and 70 C with best-case rppd, 14 of 30 mismatch samples did not fire on 0.5 pC (trigger, crossing run, schematic). The load falls to 15.0 to 17.3 kohm with the rppd, the peak at `vf` to 22.3 to 26.8 mV, and the trip level only to 17.7 to 23.8 mV, which leaves the comparator too little overdrive. The threshold cannot come down because of the baseline noise at the fast corners, so this is not fixed yet. It needs a threshold that follows the load's resistance.

## Pedestal bench

The pedestal bench runs `analog_channel` (front end, integrator, servo, discharge source and both comparators) without the logic. Bench sources drive the control lines through kit buffers with 50 ps edges, in the order the conversion control gives them. Each case starts in reset with the servo acquiring, acquire falls 16 cycles after the release, and the servo then tracks in normal mode for 30 us. The hit opens the soft reset and holds the servo, connect stays low (low range), and after 48 cycles (192 ns) reset is asserted again. The next case's DAC code and dark current are applied while reset is held. We read `vout` just before the hit and at the end of the window, and print the magnitude of the change in % of the 0.45 V full-scale swing (`pedestal_pct`, the row) and the change with its sign (`pedestal_signed_pct`).

The four cases share one transient of about 186 us. With a 0.1 us step limit the ten mismatch samples at all four corners took 4.8 minutes on two cores. Limits of 0.5 and 0.25 us let the step grow through the quiet tracking, and one or two samples in ten then stopped with "timestep too small" at the breakpoint of the last fall of `acquire` (at typical and at slow_cold). Limits of 0.25 and 0.1 us gave the same pedestals within 0.01 % FS in the samples that ran with both.

### Results

Figures below come from the schematics, from `signoff sim signoff/channel.toml pedestal --corner CORNER` with 10 mismatch samples at each corner. The pedestal is the signed change in % FS, so the row's magnitude is its absolute value.

| Corner | Code 0, 0 uA | Code 0, 10 uA | Code 15, 10 uA | Code 15, 0 uA | slope_residual_na |
|---|---|---|---|---|---|
| typ | -1.03 to -0.91 | -1.03 to -0.90 | -0.94 to -0.84 | -0.94 to -0.84 | -1.9 to -0.2 |
| slow_hot | -0.65 to -0.56 | -0.65 to -0.55 | -0.58 to -0.49 | -0.58 to -0.50 | -1.5 to -0.2 |
| slow_cold | -0.62 to -0.53 | -0.62 to -0.51 | -0.55 to -0.46 | -0.54 to -0.42 | -1.5 to -0.4 |
| fast_cold | -1.58 to -1.43 | -1.58 to -1.41 | -1.47 to -1.33 | -1.48 to -1.34 | -3.5 to -0.9 |

The largest magnitude is 1.58 % FS (fast_cold), against the limit of 3 %. Mismatch hardly moves the pedestal (sigma 0.04 to 0.07 % FS over the 40 values of a corner), because the servo nulls the copy's error before every hit. Nothing saturates. `vout` ends the window between 0.26 and 0.34 V, and the soft-reset voltage before the hit (`idle_across_mv`, the servo's offset) is within 3.9 mV in every case, with a sigma of 1.3 to 1.5 mV.

Most of the pedestal is a step at the hit, not a current. `vout` falls by a few millivolts in the first 50 ns and then only drifts. The slope over the second half of the window (`slope_residual_na`) gives the residual current alone, at most 3.5 nA against the 5 nA budget. With hold left low at the hit the first-cut pedestal at typical fell from -0.93 to -0.05 % FS, so the step comes from the servo's input switches, which move the sense node from `vout` to `inn` and put about 4 fC on the integrator input.

### Railed baseline read as a small pedestal

At slow_bcs the case at DAC code 0 with 10 uA of dark current had no null (see the sink cascode note under Front end). `vout` idled at the 1.08 V rail, 817 mV above the integrator input, and the window moved it by only 0.36 % of full scale, so the pedestal row passed (`signoff sim offline/offline.toml pedestal --corner slow_bcs --samples 0`, schematic). The deck now fails a case whose idle level is more than 10.8 mV, the end comparator's threshold, off the integrator input. The CI corners never come near that bound (idle levels within 2.7 mV without mismatch, within 3.9 mV with it).

### Servo drift after acquire falls

The first version of the bench hit 20 us after acquire fell, and the soft-reset voltage had grown to 0.32 to 0.65 V by then (pedestal -2.8 to -4.1 % FS). The cause was the first servo's slow output mirror, which kept the bias of the boosted acquisition tail after acquire fell. Acquisition then got its own pair, but the integrating tracking loop still needed 100 to 150 us after acquire fell before the soft-reset voltage was back under a millivolt, and the bench gave it 150 us. With the proportional-integral loop the soft-reset voltage settles within a few microseconds of the fall of acquire once the front end has settled, so 30 us of tracking are enough. The bench prints the soft-reset voltage before each hit (`idle_across_mv`) so that an unsettled case shows up.

### Dark current step in normal mode

The first version also stepped the dark current from 0 to 10 uA while the servo tracked in normal mode. That moves the null by 1 uA, and the integrating servo slewed the null at only about 7 nA/us, so `vout` sat at the 1.2 V rail for the next 20 us. The bench applies each case's code and dark current in reset, where the acquisition mode settles a dark current step in about 2 us and a code step in about 10 us.

## Front-end benches with their real loads

The zin, bandwidth and regulation_loop benches now load the front end with the real next stages. Each deck instantiates the blocks as `analog_channel` does: the discriminator on `vtim`, the integrator, the baseline servo and the discharge source on `iout`, the end comparator on `vout`, and bias_gen feeding every bias pin. The controls come from kit `sg13g2_buf_1` buffers in the idle state (soft reset on, hard reset, connect, hold, discharge, acquire and range low), so the servo tracks and the discharge current goes to its dump. The comparator outputs see 5 fF, as the logic's inputs do in the psrr bench.

Two zero-volt sources serve as ammeters. In zin, `vnull` sits between `iout` and the servo's null sink, so `null_ua` and `null_dark_ua` are the servo's own null current. In bandwidth, `viout` sits between the front end and everything else on the integrator input, so the transfer is the whole front-end output current.

| Bench | Controls | Ammeter |
|---|---|---|
| zin | idle | `vnull`, servo null line |
| bandwidth | idle | `viout`, front-end output |
| regulation_loop | idle, hard reset asserted in the 0.5 mA cases | none |

### Results

Figures come from the schematics, from `signoff sim signoff/channel.toml BENCH --corner CORNER`, with the stand-in loads (before) and with the real blocks (after). Null currents are given at codes 0 and 15.

| Corner | zin_10mhz_ohm before | after | null_ua before | after | null_dark_ua before | after |
|---|---|---|---|---|---|---|
| typ | 6.947 to 7.077 | 7.006 to 7.102 | 4.24, 5.25 | 4.23, 5.24 | 3.26, 4.28 | 3.25, 4.25 |
| slow_hot | 9.223 to 9.276 | 9.256 to 9.337 | 3.83, 5.64 | 3.60, 4.70 | 2.86, 4.67 | 2.61, 3.71 |
| fast_cold | 5.301 to 5.488 | 5.349 to 5.507 | 4.64, 5.26 | 4.82, 5.75 | 3.66, 4.28 | 3.83, 4.76 |

The real servo sits inside its 0 to 8 uA range in every case. The stand-in figure assumed `iout` at 0.30 V, but the integrator holds `iout` at vcm, which is 0.331 V at slow_hot (rppd at wcs). The front end's output conductance (below) turns that 31 mV into the lower null at slow_hot.

| Corner | Code | current_bw_mhz before | after | peaking_db before | after | current_gain before | after |
|---|---|---|---|---|---|---|---|
| typ | 0 | 180.3 | 171.0 | 1.72 | 0.66 | 0.0997 | 0.0957 |
| typ | 15 | 178.4 | 174.8 | 1.64 | 0.87 | 0.0982 | 0.0869 |
| slow_hot | 0 | 164.6 | 156.0 | 1.50 | 0.53 | 0.0994 | 0.0949 |
| slow_hot | 15 | 158.1 | 158.9 | 1.31 | 0.86 | 0.0970 | 0.0837 |
| fast_cold | 0 | 192.9 | 183.1 | 2.00 | 0.84 | 0.0999 | 0.0964 |
| fast_cold | 15 | 194.9 | 187.9 | 1.98 | 0.98 | 0.0993 | 0.0891 |

Phase margin of the regulation loop in degrees, before and after:

| Corner | Code | Quiescent | 0.5 mA drawn | 0.5 mA forced in |
|---|---|---|---|---|
| typ | 0 | 80.6, 80.8 | 85.0, 85.2 | 69.5, 69.5 |
| typ | 15 | 80.9, 81.1 | 85.0, 85.4 | 70.6, 70.7 |
| slow_hot | 0 | 86.3, 86.5 | 91.4, 91.5 | 74.5, 74.5 |
| slow_hot | 15 | 86.9, 87.1 | 92.1, 92.2 | 75.8, 75.8 |
| fast_cold | 0 | 75.0, 75.2 | 79.0, 79.1 | 64.4, 64.4 |
| fast_cold | 15 | 75.0, 75.2 | 78.5, 78.7 | 65.4, 65.4 |

The real loads hardly touch Zin or the loop. They do change the current transfer, as described next.

### Signal current lost at high DAC codes

With the real integrator the current gain at 1 MHz fell from 0.0957 at code 0 to 0.0869 at code 15 (typical), and a transient outside the benches gave 0.238 pC at code 0 and 0.214 pC at code 15 of 0.250 pC, about 10 % less conversion gain at the top code. The cause was the static copy's cascode, a replica of M0 with its gate on the filtered vg. It held the copy node at the level of `in`, so it had only `vcm - in` across it (0.10 V at code 0 and 0.03 V at code 15) and loaded `iout` with 6 to 23 uS, against about 7 kohm of integrator input (1 / (2 pi GBW Cf) with 1.1 pF).

The fix moves the VDS matching below the cascodes. The 1 mA sink now has its own cascode (MNSC) between `in` and its drain, and the sink, the copy and the two bias diodes are one wide-swing cascode mirror. The bias current flows through a 15 kohm rppd between the cascode gate line (`bias`) and the sink gate line (`bg`), and a stacked diode (MNBC over MNB) puts the bottom devices at about 0.1 V of VDS. Sink and copy cascodes have the same density, so the sink and the copy see the same VDS (`sd` and `cd`) at every code, and the copy's cascode now has about 0.2 V across it instead of a few tens of millivolts. The gate filter of the old replica (500 kohm and 4 pF) is gone, which also takes a 2 us node out of the start-up.

The sink's cascode has only 0.1 V at code 0, where it is close to the edge of saturation, so `sd` sits 7 mV below `cd` there and the null moves by 2.5 uA from code 0 to code 15 (1 uA before). The sink therefore has 127 fingers against the copy's 12, two more than the 1/10 ratio asks, which centres the null in the servo's range.

| Figure (schematic) | typ | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|
| charge share, low range (0.5 of full scale) | 0.0937 | 0.0918 | 0.0954 | 0.0946 | gain_code |
| charge share, high range (full scale) | 0.0977 | 0.0968 | 0.0986 | 0.0981 | gain_code |
| spread of the charge over codes 0 and 15, worst range | 0.054 % | 0.054 % | 0.007 % | 0.075 % | gain_code |
| null current, codes 0 to 15 | 3.5 to 6.0 uA | 2.9 to 5.8 uA | 4.5 to 5.8 uA (op only) | | zin |
| null current with 10 uA of dark current | 2.5 to 5.0 uA | 1.9 to 4.8 uA | | | zin |

The charge share is the charge that reaches the integrator node within 500 ns of a 40 ns pulse, over the charge at `in`. It sits 2 to 8 % below 0.1 because the integrator input is not a perfect virtual ground. Part of it arrives later (0.2 % more within 1.5 us in the low range), through the copy's own bottom device, whose VDS follows the integrator input through the finite gain of its cascode. This loss is the same at every code, so it only scales the conversion gain.

### Regulation loop with 0.5 mA drawn or forced in

The first version kept the soft reset in all six cases. With 0.5 mA drawn or forced in, 50 uA of DC reaches `iout`, which the 2 Mohm soft reset and the 0 to 8 uA null range cannot carry. The operating point then put `iout` at 1.05 V or 0.04 V and `vout` at a rail, while a real pulse finds `iout` held at vcm by the integrating OTA. Those cases now assert the hard reset, where the OTA holds `iout` at 0.300 to 0.303 V and carries the 50 uA through the switch. With `iout` at the rails the margin came out 0.8 to 0.9 degrees higher (70.3 and 71.6 degrees at typical in place of 69.5 and 70.7), so the railed state was slightly optimistic. The servo still tracks in these cases, so its hold node is defined.

### Operating points by the transient fallback

With the front end extracted, the two cases of the regulation loop with 0.5 mA forced into `in` at slow_cold (codes 0 and 15, hard reset asserted) find their operating point only through ngspice's transient fallback, after gmin and source stepping fail (`.ci/run` on a clean clone). The margins read there are 77.6 and 75.8 degrees. Reaching the forced current through an operating point at half of it first did not help, because each `ac` starts its operating point afresh. The item stays open.

### Operating point cost

With the integrator and servo on `iout`, every operating point needs dynamic gmin stepping and costs about 2.5 to 3.5 s. Nodesets on the servo and integrator nodes, `rshunt`, a lower `itl1`, `noopiter`, KLU and looser tolerances did not avoid it. The zin bench now takes 100 to 120 s a corner (15 s before), bandwidth 10 to 13 s (2 s) and regulation_loop 30 to 50 s (5 s).

### Servo bandwidth in the current transfer

Below about 50 kHz the servo's null sink takes the signal current, because the tracking loop closes there, and the integrator gets all of it only above about 200 kHz. The bandwidth bench therefore keeps 1 MHz as its reference. Measured at the integrator's own pin, which leaves out the current into the servo's inputs and the discharge source, the transfer gave 157 and 161 MHz with no peaking at typical in a run outside the benches.

### Operating point found with a block missing

While trying out the deck, leaving out the discriminator or the end comparator made the gmin stepping fail, and the stepping that followed ended with the servo's null at 0.8 nA, a rail. A null figure near 0 means the operating point is not the tracking state, so the null figures are worth a look whenever the deck changes.

### ngspice control language

`let x = a * (b > 0)` fails with "no assignment found", because `>` is taken as an output redirection. We use `gt`.

## Front-end layout

The regulation amplifier and the input stage are drawn in Magic by one script, `layout/frontend.tcl`, which `make layout` runs. Every device comes from the kit's generators (`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`, `sg13g2::cap_cmim_draw`, `sg13g2::rppd_draw`), each in its own guard ring, so the substrate and every well are tied inside the cell. The script adds only straight wiring. `make plot` draws the pictures below from the GDS.

### Floorplan

Each cell is a stack of device rows with a routing channel between them. Inside a device, the source vias sit on the lower part of each contact column and the drain vias on the upper part, so two horizontal Metal2 straps collect the sources and the drains without crossing. Vertical Metal3 risers take every strap, gate strip and ring side to a horizontal Metal2 bus in the channel, one bus a net. Nets that reach two channels of the input stage (nd, iout, vcasp, bg and vssa) meet on Metal4 trunks at the left edge. A source or drain on the bulk net is strapped straight to the ring. Ports are labelled on their buses in the top cell.

| Cell | Size | Rows, bottom to top | Wiring capacitance |
|---|---|---|---|
| reg_amp | 4590 um2 | NMOS bias, loads, MN2, RZ and CC; channel; PMOS bias, pair, MPL | 277 fF |
| input_stage | 31560 um2 | sink array (three rows); channel; sink cascode array (three rows); channel; MNB, MNBC, RB, M0, MNCB, MNCBC; channel; PMOS cascodes; PMOS mirror, RCB, CCB | 2854 fF |

![reg_amp](reg_amp_layout.png)

![input_stage](input_stage_layout.png)

Large devices are split into parallel generator cells, which LVS merges: MP1 and MP2 into two halves of 2 fingers, MNS into 23 units of 5 fingers and 2 of 6 (127 fingers), MNC into 2 units of 6, MNSC and MNCC the same way in 4 um fingers, M0 into 5 units of 25, and the PMOS mirror into units of 8 fingers. The long resistors are series segments (RB as three rppd of 19.3 um, RCB as three of 25.7 um), which LVS also merges.

The input `in` runs on a 3 um Metal2 bus along the middle channel, between the drains of the sink cascodes below and the sources of the five M0 units above, and its pin sits at the bus's left end. Note that Magic extraction here is capacitance only, so the resistance of this bus does not appear in any simulated figure. The wiring adds 458 fF to `in`, 672 fF to the mirror gate line nd and 137 fF to vg (extracted netlist), against the 30, 10 and 10 fF of the estimated wire loads that the schematics carried before.

### Matching arrays

| Array | Order | Dummies |
|---|---|---|
| reg_amp input pair | MP1 MP2 MP2 MP1, each half 2 fingers of 5 um | one at each end, all on tail |
| MNS and MNC | three rows of nine units; MNC in the middle row on both sides of the centre unit, and the two 6-finger MNS units above and below the centre, so both share the array's centroid | one at each end of every row, all on vssa |
| MNSC and MNCC | the same pattern, in three rows above the sink array | one at each end of every row, all on vssa |
| PMOS mirror MPD, MPE, MPT | D D D D D T E T D D D D D, 8 fingers a unit (80 : 8 : 16) | one at each end, all on vdda |
| PMOS cascodes MPDC, MPEC, MPTC | the same order, in the row below | one at each end, all on vdda |

### What DRC and LVS found

| Check | Finding | Fix |
|---|---|---|
| LVS | RZ was no device: Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0) | `layout/gds_fixup.py` adds both over each resistor's poly and heads after Magic writes the GDS |
| DRC M2.b | 368 notches of 0.06 um between a gate pad and the Metal2 bumps of the generator's gate vias | a gate riser lands on a pad exactly as wide as one gate via's Metal2 |
| DRC M2.e | straps 0.175 um from the ring sides and 0.155 um from the gate strips over a run of more than 1 um | straps stop 0.26 um inside the ring sides and end at the via rows |
| LVS | gates, drains and sources of single-finger devices without a riser, for lack of room | MNL1, MNL2, MPB, MPCB, MNBC and MNCBC drawn as two fingers, a diode's drain strap joins its gate riser, a ring riser may use either side, and the terminals with least room are routed first |
| LVS | drains of M0 and the mirror not on their buses | a bus width of 1 or 3 um was halved by Tcl's integer division, which drew the 1 um buses with no height; widths now divide as reals |
| LVS | three sink units and a bias device without a cut between riser and strap | a via centred half a grid step off came out 0.195 um wide and got no cut, and metal painted later over a via turned it back into metal; vias are now centred on the grid and painted after all wiring |
| DRC M3.b, V2.b | risers of one net placed side by side | risers of one net may only share an axis |

Magic's `checkpaint` layer in the saved cells first made every device 20 um larger than drawn, which spread the rows far apart. The script now reads device extents without it.

### Results on the extracted netlists

The channel configuration simulates both cells from their extracted layout (the rest of the channel stays schematic). Figures come from `signoff sim signoff/channel.toml BENCH --corner CORNER`; where a range is given it spans the DAC codes or cases of the bench, and the regulation loop's figure is the worst of its six cases.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| zin_10mhz, 16 DAC codes | 15 ohm max | 7.04 to 7.14 | 9.14 to 9.42 | 6.87 to 7.08 | 5.51 to 5.53 | zin |
| current_bw, codes 0 and 15 | 60 MHz min | 171.5, 173.1 | 157.7, 158.3 | 188.3, 189.4 | 181.6, 184.9 | bandwidth |
| peaking of the current transfer | none | 2.0 to 2.3 dB | 1.9 to 2.1 dB | 2.2 to 2.3 dB | 2.2 to 2.6 dB | bandwidth |
| regulation_loop_pm, six cases | 45 deg min | 68.1 | 73.8 | 74.2 | 62.5 | regulation_loop |

Every row holds with the layout. The stretch row for Zin (8 ohm) is still missed at slow_hot, with 9.42 ohm. At typical the layout takes the current bandwidth from 191.3 to 171.5 MHz, raises the peaking from 1.9 to 2.3 dB and lowers the regulation loop's worst margin from 71.4 to 68.1 degrees (bandwidth and regulation_loop at typ, schematic against extracted). The largest load that the wiring adds is the 672 fF on nd, the mirror's gate line. The gain_code bench at typ on the extracted cells gives a charge share of 0.0935 (low range) and 0.0976 (high range) and a spread over the codes of 0.061 %, against 0.0937, 0.0977 and 0.054 % on the schematic.

The blocks' own rows run in their analog configurations (`signoff run signoff/reg_amp.toml`, `signoff run signoff/input_stage.toml`) at typ, slow_hot and fast_cold, on the extracted cells:

| Row | Limit | typ | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|
| reg_amp_dc_gain, open-loop gain at 100 Hz into a copy of M0 | 40 dB min | 45.7 | 44.4 | 46.7 | reg_amp_ac |
| input_stage_mirror_ratio, share of a 100 uA step into `in` that reaches `iout` with vg held | 0.095 to 0.105 | 0.0996 | 0.0965 | 0.1004 | input_stage_mirror |

### One device for each array in the channel's netlist

The layout draws every finger as a device of its own, so Magic's extraction of the input stage holds 658 transistors where the schematic has about 20. In the first whole run on the extracted cells (`.ci/run` on a clean clone) each channel run took more than 30 minutes and was stopped, and each trigger sample took about 55 s instead of 25 s. The channel configuration now simulates a netlist of our own, made by `layout/extract.tcl` in `make layout`. Magic extracts the same flattened layout with its parallel devices merged, and the script writes each merged array as the schematic writes it, as one device with the total width, `ng` fingers and the summed junction areas. The wiring capacitance is Magic's, 2.85 pF in all for the input stage, as in signoff's own extraction, less 31 fF on pieces of the resistor bodies that reach nothing but capacitors. Those pieces have no DC path, and with them every operating point at fast_cold failed (zin, bandwidth, regulation_loop, gain_code, psrr and trigger in a whole run), so the script leaves their capacitors out. The analog configurations still judge DRC, LVS and their rows on signoff's extraction. The regulation loop's worst margin at typ came out at 69.6 degrees on the merged netlist against 68.1 on the unmerged one, and a channel run at typ read the same six codes as on the schematic in about 10 minutes.

### Smallest charge on the extracted front end

On the schematic the 0.5 pC pulse fires in 30 of 30 mismatch samples at every corner. With both cells extracted, 3 of 29 samples at slow_hot miss it, and one more sample has no operating point (`signoff sim signoff/channel.toml trigger --corner slow_hot --samples 30`). The peak at the comparator input is 26.7 to 34.3 mV with a mean of 31.1 mV, against 33.8 mV on the schematic, so the layout costs about 2.7 mV of a margin of about 5 mV. `vtim` itself carries only 27 fF of wiring, and the place where the layout loses the rest of the signal is not found yet. The row stays open. One attempt was made on the discriminator: the threshold resistor R2 at 5.4 um instead of 6.0 um, which lowers the threshold by about 1.6 mV (19.0 mV at fast_cold, nominal, against 3.46 mV of baseline noise there on the extracted front end). It still missed in 3 of 30 samples at slow_hot (`signoff sim signoff/channel.toml trigger --corner slow_hot`), because the samples that miss have a low peak as well as a high threshold, so it was not kept. Two more attempts were not kept either. A shorter input filter (RF at 150 um, about 39 kohm) raised the baseline noise at fast_cold to 3.76 mV and still missed 3 of 30 samples at slow_hot. A larger timing load (RAC at 210 um, about 54 kohm) missed 5 of 30, with 3.63 mV of noise at fast_cold. A measured comparison of one nominal run at slow_hot (`hit_timing`) puts the loss at `vtim` itself, 40.6 mV on the schematic against 36.4 mV extracted, with the threshold 1 mV higher and the delay 22.6 ns against 26.7 ns.

### Planted faults

| Fault | Check that catches it | Result |
|---|---|---|
| the TopVia1 of every cap_cmim left out of the script (CC's top plate floats) | LVS of reg_amp | caught |
| CC drawn at a tenth of its area, in the schematic and the layout alike | regulation_loop_pm of the channel | caught, -21.4 deg at fast_cold |

## Model

The real-number model (`model/channel_model.sv`) stands in for `analog_channel` under the conversion control, with the same ports. `in` and `ibias` are `real` inputs in amperes, every other port is a logic level. The model steps its state every 100 ps on a grid offset by 50 ps from whole nanoseconds, so its events never share a time slot with a clock edge. Its parameters hold design values and are replaced at run time by a file of `name value` lines given as `+model_params=FILE`. An unknown name or a garbled line stops the simulation.

### Equations

The input stage is one pole at the measured bandwidth. In idle the servo follows the DC part of that current (a 0.5 us pole), and while `hold` is high the DC part is frozen, so dark current never reaches the integrator. The integrator then sees

    i_int = share(range, code) * (i_front - i_base) * (1 - droop * (vout - v_hold)) + i_residual - discharge * i_discharge(range) * ibias / 10 uA

on Cf(range), where `v_hold` is `vout` at the rise of `hold`. At that rise the servo's input switches add `q_pedestal` to the integrator. `connect` joins the range units with no charge of their own, so the swing shrinks by Cf_low / Cf_high. The soft reset (2.2 Mohm), the acquisition resistor (0.1 Mohm) and the hard reset (1 kohm) pull `vout` back to its idle level, `vcm + idle_offset`, while they are on. The discharge current starts `discharge_lag` after the rise of `discharge`, which stands for the charge that the source's switching edge and its first tens of nanoseconds lack. `vout` stops at the measured ceiling and at 0.05 V. `above` is `vout > vcm + end_offset`, timed from the crossing within the step and delayed by `end_delay`. `hit` compares the input current through a further 7 ns pole, less a 0.4 us baseline, with `hit_threshold` (30 % hysteresis) and is delayed by `hit_delay`. With `ibias` below 1 uA both outputs are unknown.

The model predicts its own code with `predict_code(charge, range, window, dac_code)`, which a testbench calls as a function of the instance. The swing follows dV/dq = share (1 - droop V) / Cf, the idle offset, the pedestal and the residual over the window and 1.5 periods of start latency are added, and the discharge runs down to the end threshold after its lag, plus the comparator's delay. The counter reads `above` through two flops, so the code is one more than the clock periods begun between the rise of `discharge` and the fall of `above`, and it stops at 255. Over the 200 conversions of the bench at typ the RTL's code and the prediction differ by at most one count.

### Parameters and the block bench

The model bench (`model/bench.py`, bench `model`) writes one ngspice deck, runs it at the corner and takes every parameter from it. The deck instantiates the blocks as `analog_channel` does, with three ammeters on the integrator node (front-end output, integrator pin, discharge source). The controls come from bench sources through kit buffers, timed as the logic times them, and the SiPM pulses have a 1 ns rise and a 40 ns decay into 50 pF.

| Parameter | Measured as | Deck event |
|---|---|---|
| bandwidth_hz | -3 dB point of the front-end output current against 1 MHz | `ac`, idle, code 8 |
| cf_low, cf_high | charge into the integrator pin over the swing of `vout`, pulse to discharge | 90 % conversions |
| i_discharge_low, i_discharge_high | mean current into the integrator pin during the discharge, with the residual added back | 20 and 90 % conversions |
| idle_offset | `vout - vcm` in idle, before the first event | idle |
| discharge_lag | charge that the integrator pin lacks in the first 60 ns of the discharge against its steady current, in seconds of that current | 20 % conversions |
| i_residual, q_pedestal (each range) | slope of `vout` over the second half of the window, and the step that is left | conversion with no charge |
| end_offset, end_delay | straight line through the level of `vout - vcm` at the fall of `above` against the ramp's slope, slow ramps (0.45 V/us) and a fast one (1.6 to 2 V/us, high-range current on the unit Cf) | every conversion |
| vout_max | highest `vout` in the window | 2.4 times low-range full scale |
| hit_threshold, hit_delay | the threshold and delay that give the measured `hit` delays of 0.5 and 18 pC through the model's own filters, or 98 % of the 0.5 pC peak where that pulse fires after its peak | every pulse |
| share_low_N, share_high_N | charge into the integrator pin within 300 ns of a half-scale pulse, less the residual before it, over the charge at `in`, at zero swing | code slots 0 to 15 |
| share_droop_low, share_droop_high | straight line of the share against the swing, 20, 50 and 90 % at code 8 | code 8 slot |

Each code slot steps the DAC code with `acquire` high for 5 us, tracks for 2 us, raises `hold` and clears the servo's switch step with a hard reset, and then takes each pulse from a hard reset of its own. The deck takes about 3.5 minutes at a corner on one core and the model's 200 conversions in Icarus about 40 s.

The bench then runs the model with the RTL: 64 charges a range from 1 to 100 % of full scale, the points at 20, 50, 80 and 90 %, and 20 and 90 % at every DAC code, each from a bench trigger at the pulse's start beside the model's own `hit`, so charges under the discriminator's threshold convert too. It prints the steps over 20, 50 and 80 % (`min_step_counts`), the INL over 1 to 100 % against the best straight line in % of its code at full scale (`inl_pct`), and the gain between 20 and 90 % against the transistor conversions (`gain_error_pct`). A transistor conversion is counted as the time from the discharge edge to the end comparator's fall times 250 MHz (`transistor_counts_*`), which leaves out the 1.5 counts of latency that the gain does not see.

### Results

Figures below come from the model bench, `signoff sim signoff/channel.toml model --corner CORNER`, with the front end extracted and every other block from its schematic. Gains are in counts per pC between 20 and 90 % of full scale at DAC code 8, the model's from its codes and the transistors' from the discharge times. Values are given as low range / high range.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| min_step_counts, 50-20 % and 80-50 % (limit 1) | 70, 69 / 70, 69 | 70, 68 / 71, 69 | 71, 70 / 71, 71 | 70, 69 / 69, 69 |
| gain_error_pct (limit 3) | 0.93 / 0.74 | 1.15 / 0.99 | 0.12 / 1.32 | 2.26 / 2.02 |
| model gain | 46.29 / 11.57 | 45.71 / 11.64 | 46.86 / 11.86 | 46.29 / 11.50 |
| transistor gain | 45.86 / 11.49 | 46.25 / 11.53 | 46.80 / 11.70 | 45.26 / 11.27 |
| model gain over DAC codes 0 to 15 | 46.29 / 11.57 to 11.64 | 45.43 to 45.71 / 11.57 to 11.64 | 46.57 to 47.14 / 11.79 to 11.86 | 46.29 / 11.50 to 11.57 |
| inl_pct over 1 to 100 % (stretch, 1) | 3.07 / 2.32 | 4.21 / 3.02 | 3.26 / 2.58 | 2.46 / 1.97 |
| INL over 5 to 100 % | 0.52 / 0.37 | 1.00 / 0.53 | 0.42 / 0.32 | 0.54 / 0.35 |
| model codes at 20, 50, 80, 90 %, low range | 48, 118, 187, 210 | 50, 120, 188, 210 | 49, 120, 190, 213 | 46, 116, 185, 208 |
| model codes at 20, 50, 80, 90 %, high range | 50, 120, 189, 212 | 52, 123, 192, 215 | 51, 122, 193, 217 | 49, 118, 187, 210 |
| transistor counts at 10, 20, 90 %, low range | 25.2, 48.4, 209.0 | 27.4, 50.9, 212.8 | 26.5, 50.2, 214.0 | 23.1, 46.2, 204.6 |
| transistor counts at 20, 90 %, high range | 49.9, 210.7 | 51.9, 213.3 | 51.7, 215.5 | 48.4, 206.2 |

The parameters that the bench measured at each corner:

| Parameter | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| bandwidth, MHz | 175.0 | 161.7 | 195.8 | 184.7 |
| share at code 8, low / high | 0.0931 / 0.0984 | 0.0922 / 0.0992 | 0.0951 / 0.0993 | 0.0940 / 0.0987 |
| droop, 1/V, low / high | 0.126 / 0.052 | 0.316 / 0.132 | 0.125 / 0.051 | 0.101 / 0.053 |
| Cf, pF, low / high | 1.100 / 4.387 | 1.210 / 4.823 | 1.209 / 4.803 | 0.990 / 3.955 |
| discharge current at Cf, uA, low / high | 0.487 / 2.091 | 0.474 / 2.063 | 0.492 / 2.078 | 0.494 / 2.109 |
| discharge source's own current, uA | 0.538 / 2.151 | 0.533 / 2.133 | 0.531 / 2.123 | 0.542 / 2.167 |
| discharge lag, ns | 1.71 | 1.88 | 1.66 | 1.52 |
| residual, nA, low / high | -1.06 / -1.15 | -1.00 / -1.13 | -2.38 / -1.87 | -2.02 / -1.94 |
| pedestal, fC, low / high | -4.46 / -4.11 | -2.95 / -1.71 | -2.38 / 5.97 | -6.21 / -6.64 |
| idle level over vcm, mV | 1.99 | 1.98 | -0.75 | 2.01 |
| end comparator offset, mV, and delay, ns | 10.0, 23.3 | 9.1, 26.8 | 7.1, 22.9 | 11.1, 21.0 |
| output ceiling, V | 1.176 | 1.073 | 1.080 | 1.255 |
| hit threshold, uA at the pin, and delay, ns | 8.21, 4.9 | 8.21, 6.6 | 8.21, 5.7 | 7.98, 4.4 |
| vcm, V | 0.300 | 0.331 | 0.327 | 0.269 |

The model bench took 4 to 4.5 minutes a corner on one core, and the RTL's codes never differed from the model's own prediction by more than one count. Over 1 to 100 % the INL misses the stretch row at every corner, and it comes from the bottom of the range (see the dead zone below). A transistor count plus the 1.5 counts of latency still comes out 1 to 2 counts above the model's code at 20 % and within a count at 90 %, so the model's gain sits above the transistors' everywhere but in the low range at slow_hot. The largest gain error is 2.26 % (low range, fast_cold), against the row's 3 %.

### Planted fault

`tests/faults/dac_base_resistor_short.patch` draws the DAC's base resistor RB 56.66 um long instead of 76.66 um. Every DAC level drops by about 52 mV, code 0 puts `in` at about 0.148 V, and the sink cascode leaves saturation there. In `gain_code` at typ the charge delivered at code 0 falls to 0.0004 of the input (against 0.0961), so `gain_code_spread` reads 198 % against its 1 % at typ and 198.5 % at fast_cold (`signoff sim signoff/channel.toml gain_code --corner CORNER` on the patched copy, schematic), and the row catches it. A 66.66 um resistor (0.174 V at code 0) gave 1.02 %, just over the row. The model follows the fault through its block deck: on the patched copy at typ the model's low-range gain at code 0 (`gain_code0_low_per_pc`) falls from 46.29 to 16.57 counts per pC, and from 46.29 to 46.00 at code 8 (`signoff sim signoff/channel.toml model --corner typ`, model). The model's own rows hold there, since they are taken at code 8.

### Design failures met

- **Model gain 6.6 % low.** The first bench took the share at the front end's output (0.0927 at typ) and the discharge current at the discharge source (0.538 uA). Only 0.487 uA of that current reaches Cf in the low range and 2.09 of 2.15 uA in the high range, because the front end's output current falls by 40 to 70 nA while the discharge runs and recovers after it. The bench now takes both at the integrator pin, which moved the low range from 6.6 % below the transistors to 1.6 % above, with the high range 2.6 % above (model at typ).
- **Share falling with the swing.** At typ the share reaching Cf by the discharge edge fell from 0.0911 at 20 % to 0.0899 at 90 % of low-range full scale, and from 0.0971 to 0.0959 in the high range, so the loss follows the swing and not the current. With a single share at half scale the model's gain between 20 and 90 % came out above the transistors'. The model now carries a droop in the swing, fitted at code 8 from 20, 50 and 90 % pulses, which brought the gain errors at typ to 0.9 % (low) and 2.0 % (high).
- **Code slots too short.** With 8 us a slot, the next slot's code step and `acquire` fell inside the window of the high-range pulse at every code but the last, and the measured share was 1 to 2 % off. Each slot is now as long as its pulses.
- **Model 2 to 3 counts low at 20 %.** The model took the idle level of `vout` as `vcm` and switched its discharge current on at once. In idle `vout` sits 2 mV above `vcm` at typ (the servo's offset), and the integrator pin lacks about 1.7 ns worth of discharge current at the start (the source's switching edge and its first tens of nanoseconds). Both are now measured, and the gain errors went from 0.93 / 1.37 % to 0.93 / 0.74 % at typ and from 1.63 / 2.66 % to 2.26 / 2.02 % at fast_cold (low / high range).
- **Share scattered over the codes.** Taken at the front end's output right after the servo's switch step, the low-range share scattered by 1 % between codes. Each pulse now starts from a hard reset with the null held, and the current into the integrator just before it is taken off. The shares of the 16 codes then lie within 0.1 % of each other at typ.
- **String `case` in Icarus.** `case` on a `string` variable stopped every run with "%cmp/u operand width mismatch" in Icarus 13. The parameter reader uses an `if` chain.
- **Smallest charge after its own peak.** At slow_hot the 0.5 pC pulse trips `hit` 27 ns after its start, later than the model's filtered current peaks, so no threshold gave that delay. The comparator's overdrive, which the model leaves out, is smallest there. The bench now sets the threshold at 98 % of that peak, so the model fires on 0.5 pC just as the transistors do.
- **Dead zone at the bottom of the range.** Charges below about 3.5 % of full scale read 0, because the end comparator trips 10 mV above `vcm` and the pedestal is negative. The channel does the same. The INL over 1 to 100 % of full scale is therefore 2.0 to 4.2 %, above the 1 % of the stretch row, while from 5 % up it is 0.3 to 1.0 %. The row stays missed.
