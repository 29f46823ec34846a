# Design notes

These notes explain how the channel works and why each block is sized as it is, for a designer who takes over the IP. Each block ends with the design failures met while it was built, each with its cause and fix. A figure names the bench and the corner that made it and whether it came from the schematic, the extracted layout or the model.

## The channel

The SiPM anode sits on `in`, which the front end holds at a DAC-set level (0.200 V + 6 mV a code) with an input impedance of about 7 ohm. The photocurrent is taken out of the 1 mA bias of the cascode M0, and M0's drain current is mirrored at 1/10 into the integrator input (`iout`) and at 1/5 into the timing load (`vtim`). A static copy of the bias and the baseline servo's null take the DC part out of `iout`, so the integrator sees only a tenth of the signal.

A conversion turns that charge into a count:

| Step | What happens | Typical numbers |
|---|---|---|
| hit | the discriminator fires on the leading edge of `vtim`, and the logic opens the soft reset, holds the servo and (high range) connects three more Cf units, without waiting for the clock | 17 to 23 ns after the start of a 0.5 pC pulse (trigger bench) |
| integrate | `int_cycles` clock periods after the synchronised hit, the charge collects on Cf | 48 cycles, 192 ns, 99.2 % of a 40 ns decay |
| discharge | a constant current is steered into `iout` and the counter runs until the synchronised `above` falls below a trip 11 to 17 mV under `vcm` | 0.56 uA (low) or 2.24 uA (high), 0.45 V at full scale, about 236 counts |
| clear | the code is latched with `valid`, and the hard reset empties Cf | 8 cycles, longer while `hit` stays high |
| release | the soft reset and the servo return | 16 cycles |

The full-scale code follows from the chain: 5 pC over 10 is 0.5 pC, which gives 0.45 V on the 1.1 pF unit, and 0.56 uA takes 0.88 us to remove it, which is 221 cycles of 4 ns. The share that reaches Cf is nearer 0.093 than 0.1, and the discharge down to a trip below `vcm`, the comparator's delay and the synchroniser of `above` add a pedestal of about 16 counts, so full scale reads about 236 at typical. The high range has four units of Cf and four units of discharge current, so the same count means four times the charge.

The analog cells are xschem schematics on sg13_lv devices, rppd, rhigh and cap_cmim, and the levels above them are hand-written SPICE (`spice/frontend.spice`, `spice/channel.spice`). The control logic runs as its RTL in Icarus through ngspice's `d_cosim`, behind kit buffers and inverters. The input stage and the regulation amplifier are drawn, and the channel simulates their extracted netlists, while the other cells are simulated from their schematics with estimated wire loads.

### Design failures met

- **Clock edges in the channel deck.** A kit buffer between the clock pin and the bridge cost about 40 time steps an edge, and 6 us of clocked time took over 15 minutes. Nothing analog sees the clock, so the pin now reaches the bridge through the bench's 50 ohm source, about 20 steps a cycle.
- **Clock edges counted twice.** A bridge with a band between `in_low` and `in_high` turned each edge into 0, X, 1, and Icarus counted two edges. The window came out at 35 cycles instead of 48. The bridge into the logic now has one threshold at half of vddd.
- **Time reversal in the Icarus shim.** `d_cosim` cannot take back a step once Icarus has advanced, and a step that the analog solver rejected right after `hit` reached the logic printed `Error: time reversal ... in Icarus Shim VPI!`, which voids a run (channel bench at slow_hot, first-cut discriminator). The channel and overload decks now set a time point every 20 ps for 40 ns from each pulse, so the steps there stay short and are not rejected. The log is never filtered.
- **A missed first hit read as a good code.** The channel bench read the code pins at fixed times, and after reset they read 0, so a missed first hit still gave a code gap of 93. The bench now requires the k-th rising edge of `valid` between the k-th pulse and its read-out, and a missed edge sets the run's figures to values that fail their rows.
- **Baseline drift after the clear.** The first channel run read 30, 149 and 255 in the low range at typical, because the servo's output mirror kept its acquisition bias after `acquire` fell and `vout` climbed by about 50 mV/us after each clear. The servo now has its own acquisition amplifier (see the baseline servo).
- **A late pulse on the edge of the clear.** In the overload deck a second pulse 590 ns after the first raised `hit` within 0.1 ns of the fall of `discharge` at typical, so which state it tested depended on a fraction of a cycle. It now comes at 600 ns, 10 ns into the hard reset, and the deck checks the state in which each late `hit` rises.
- **`>` in the control language.** `let x = a * (b > 0)` fails with "no assignment found", because `>` is taken as an output redirection. The decks use `gt`.
- **`$code.dat` read as a variable.** `wrdata zin_code$code.dat` made ngspice look for a variable named `code.dat` and stop with an error. The decks write `zin_code{$code}.dat`.
- **xschem's silent exit code.** `xschem -n -q -x` exits with 10, which fails the build, when a pin's direction in the schematic differs from its symbol or when two instances overlap, and it says nothing unless run with `-l logfile`. Run it with a log when a netlist target fails without a message.
- **An operating point found with a block missing.** Leaving the discriminator or the end comparator out of a front-end deck made gmin stepping fail, and the stepping that followed ended with the servo's null on a rail. Every front-end deck now carries the real next stages, and its null figures show whether the operating point is the tracking state.
- **A whole run stopped on the channel bench's time-out.** CI failed `signoff run signoff/channel.toml` on 3612ebb after 51 minutes, and the part of its log that was kept names no item. In the whole run of the same commit on this machine the four channel runs took 18.4 to 19.6 minutes against a time-out of 20, and that CI run took 4.5 % longer in all, so a channel run most likely passed 20 minutes there. The same run alone at typ took 18.5 minutes (`make channel`) and 11.9 minutes (a copy of the deck that also printed its time points, 112829) on this machine, so the time follows the machine more than the load of the other runs. The time-out only stops a hung run, so it is now 45 minutes for the channel bench and 30 for the model bench (10.2 minutes at worst in the same run). In the whole run on d1eb76d, which passed, the channel runs took 17.9 to 19.8 minutes.
- **Time step at slow_cold after the second release's blocks were joined.** The model bench's block deck (at 123.3 us) and pedestal sample 5 (at 155.8 us) stop at slow_cold with "Timestep too small" and ngspice names the node `ibias` (whole run of `.ci/run` on acba9e0). In the whole run on 3612ebb, with the circuit unchanged, pedestal sample 4 stopped at the same instant as well, and in the run on d1eb76d it held again. The extracted front-end netlists of those builds hold the same capacitors between the same nets, but Magic writes them in another order in each build, so the solver's steps differ slightly from run to run, and a sample this close to the failure stops in some runs only. Each block's own branch had passed these runs before the threshold DAC, the wider null range and the new trip were put together, so the cause lies in their combination. 1 pF of pad capacitance on the bias pin stopped at the same instant and was not kept. The rows that read these runs stand in `signoff/pending`.
- **Discriminator baseline off its reference at the end of start-up.** The stricter start-up bench found the discriminator's own servo leaving `vsense` 1.8 to 3.1 mV above `vr` at typ, slow_hot and slow_cold, against 2 mV. A servo pair of 4 um instead of 2 um raised the error slightly and lowered the loop's DC gain by 0.6 dB, so the error is not the pair's output resistance, and the change was not kept. The row stands in `signoff/pending`.

## Front end

The front end (`spice/frontend.spice`) holds the SiPM anode at the DAC level, takes the signal out of a 1 mA bias, and hands scaled copies to the energy and timing paths. It is four cells: bias_gen, ref_dac, reg_amp and input_stage, of which the last two are drawn (see the front-end layout).

### bias_gen

bias_gen turns the bench's 10 uA into every bias current of the channel, the 20 uA of the DAC and the common-mode level `vcm`.

| Port | Direction | Function |
|---|---|---|
| ibias | in | 10 uA from the bench |
| vcm | out | 0.30 V, 10 uA into 30 kohm of rppd, decoupled by 8 pF |
| idac | out | 20 uA into the DAC string |
| b_reg, b_in, b_disc, b_int, b_srv, b_dis, b_cmp | out | 10 uA into each block's own NMOS diode |
| vdda, vssa | supply | |

The input is a wide-swing NMOS cascode mirror. A 20 kohm rppd between `ibias` and the diode gate `nb` gives the mirror devices 0.2 V of VDS on both sides, and a cascoded copy feeds a PMOS input diode. The PMOS side is a second wide-swing cascode mirror whose cascode line `pcas` is a replica of the cascodes under 20 kohm. Every output is one PMOS unit (10/1) under one cascode (20/0.5, in weak inversion for headroom at 1.08 V), and `idac` is two. Each bias line leaves the cell as a current, so the blocks' own diodes set their gate voltages and a long line carries no gate voltage across the chip. `pg` and `pcas` have 0.6 pF to vdda so that they follow supply ripple and the output currents do not.

### ref_dac

ref_dac sets the input level. 20 uA flows through a base of 8.5 kohm rppd and an NMOS in triode (MB, 4/2 with its gate on vdda, about 1.5 kohm) and fifteen 300 ohm steps, and a binary tree of transmission gates (minimum size, 0.9 V of gate drive, no DC current) picks one tap. A 500 kohm rhigh and 2 pF low-pass (160 kHz) between the tree and `vref` keeps the ripple that the pass gates couple from the complemented code lines off the reference. The level is 0.200 V + 6 mV a code at typical. The rppd part follows the resistor corner, and MB's 30 mV rise at ss, 70 C and 1.08 V, which are the conditions in which the sink's cascode needs more room. Code 0 thus sits at 0.196 V at slow_bcs and 0.192 V at fast_hot_low instead of 0.180 V (crossing runs, see the special case below).

| Port | Direction | Function |
|---|---|---|
| idac | in | 20 uA from bias_gen |
| code0..code3 | in | DAC code, levels of vdda |
| vref | out | input level, to reg_amp |
| vdda, vssa | supply | |

### reg_amp

reg_amp compares `in` with `vref` and drives the gate of M0, which lowers the input impedance by its loop gain. It is a two-stage Miller amplifier: a PMOS pair (20/0.35, 30 uA a side, near weak inversion) sets the gain-bandwidth product, on NMOS diode-connected mirror loads, and an NMOS common-source stage (40/0.25 at 160 uA) against a wide PMOS load (VDSAT of 0.1 V, so `vg` reaches 0.98 V). A 0.85 pF Miller capacitor with a 3.7 kohm rppd zero puts the loop's crossover near 60 MHz, which gives about 7 ohm at 10 MHz. The second stage's 160 uA keep its pole above 250 MHz, where M0 and the copy's gate load `vg` with about 1.6 pF. The amplifier draws about 0.24 mA.

| Port | Direction | Function |
|---|---|---|
| inp | in | `vref` |
| inn | in | `in` |
| out | out | `vg`, gate of M0 |
| bias | in | 10 uA |
| vdda, vssa | supply | |

### input_stage

input_stage is the regulated cascode and its mirrors. The 1 mA sink (MNS, 130 fingers of 8/2) under its own cascode (MNSC) takes a fixed current out of `in`, and M0 (1250/0.13, 25 mS at 1 mA) carries the rest, so M0's drain current is the bias less the signal. A PMOS mirror of 80 fingers (VSG 0.47 V at 1 mA) with cascodes on every branch copies it at 8 of 80 fingers into `iout` and at 16 of 80 into `vtim`. The static copy (MNC, 12 fingers of the sink's unit under MNCC) takes 96 % of the mirrored bias out of `iout` again, and the servo's null takes the rest.

The sink, the copy and their bias diodes are one wide-swing cascode mirror. The bias current flows through a 15 kohm rppd between the cascode gate line (`bias`) and the sink gate line (`bg`), and a stacked diode puts the bottom devices at about 0.1 V of VDS. Sink and copy cascodes run at the same current density, so the sink and the copy see the same VDS at every DAC code, and the copy tracks the bias whatever the input level. The sink has 130 fingers against the copy's 12, five more than the 1/10 ratio asks, which puts the residual in the middle of the servo's range (see the null range under the baseline servo). The PMOS cascode line `vcasp` is a replica at the cascodes' density under 20 kohm, with 0.6 pF to vdda.

| Port | Direction | Function |
|---|---|---|
| in | in | SiPM anode |
| vg | in | gate of M0, from reg_amp |
| iout | out | 1/10 of M0's current less the static copy, to the integrator input |
| vtim | out | 1/5 of M0's current, to the discriminator |
| bias | in | 10 uA |
| vdda, vssa | supply | |

### Figures

The front end's figures at every corner (input impedance, input DC level, current bandwidth and peaking, supply rejection, loop margins) are in the README's results and the datasheet's electrical characteristics, which `doc/results.py` writes from the last whole run, on the extracted input stage and amplifier.

The zin bench also reads the ends of the servo's null range and the distance to them (see the null range under the baseline servo).

The zin, bandwidth and regulation_loop decks load the front end with the real next stages, as `analog_channel` does, with the controls in the idle state through kit buffers, so the servo tracks and the discharge current goes to its dump. In zin a 0 V source in the servo's null line reads the null (`null_ua`, with 10 uA of dark current `null_dark_ua`), and in bandwidth a 0 V source between the front end and everything on `iout` reads the whole output current. The current transfer is referred to 1 MHz, because below about 50 kHz the servo's null takes the signal current. The regulation loop is opened by Tian's method at codes 0 and 15, quiescent, with 0.5 mA drawn from `in` and with 0.5 mA forced into it. The forced cases assert the hard reset, because 50 uA of DC on `iout` would rail the soft reset, while a real pulse finds `iout` held at vcm by the integrating OTA.

### Special cases

**Sink cascode at DAC code 0 with best-case rppd.** With a DAC level that followed rppd alone, best-case rppd at 1.08 V put code 0 at 0.180 V. The sink's cascode then had 95 mV across it and left saturation, and the residual that the servo nulls fell to 0.17 uA at slow_bcs and 0.53 uA at fast_hot_low (`make -j3 crossings`, schematic), so 10 uA of dark current would rail the servo's null. MB in the DAC's base now lifts code 0 to 0.196 and 0.192 V there, and the residual to 1.80 and 1.68 uA (`signoff sim offline/offline.toml gain_code`, slow_bcs and fast_hot_low, schematic), which meets the null_headroom row. The cascode still works near its edge at code 0, and gain_code_spread there reads 1.38 % and 1.60 % against 1 %. The three attempts are recorded in the corner crossings document.

**Operating points by the transient fallback.** With the front end extracted, the two regulation-loop cases with 0.5 mA forced into `in` at slow_cold found their operating point only through ngspice's transient fallback. The node that defeats gmin and source stepping is the baseline servo's hold node (`store`, `held` and the OTA output `ota`). With the hard reset asserted the servo senses only the 44 mV across the reset switch, so its loop is open and the hold node rails at 1.07 V, where the OTA's output pair (XM61 in triode, XM8C1 at sub-nanoamp current) and the cut-off V-I stage leave it with almost no conductance. The singular-matrix warnings on the segments of RB and RCB and on the node between RZ and CC come and go during the stepping and are not the cause. The regulation_loop deck now gives `.nodeset` values of 1.07 V on those three nodes, and every case converges by gmin or source stepping (`signoff sim signoff/channel.toml regulation_loop --corner slow_cold`, extracted front end, no transient start in the log). The six margins moved by at most 0.013 degrees against the fallback points (75.75 and 77.59 degrees for the forced cases, regulation_loop at slow_cold).

The discriminator's 18-unit fixed sink and the DAC's MB came later, and with them the case at code 15 with the forced current needs the fallback again at slow_cold (`signoff sim signoff/channel.toml regulation_loop --corner slow_cold`, extracted front end, two transient starts in the log), while the other five cases step to their points. Its margin reads 75.75 degrees, as at the stepped point before. The fallback point there has the same hold node (1.072 V), `hit` high and the discriminator's servo at 0 V. Three more guesses were tried on a scratch deck of the six cases and none avoided the fallback: nodesets on the discriminator's nodes at that point (`vserv`, `hit`, `out1`, `out2`, `vtim`, `ns`), 50 gmin and source steps (every case then fell back), and nodesets on `vtim`, `ns` and `nt` alone or on `vserv` and `nt` at mid-range. The item stays in `signoff/pending`.

In disc_offset at typ, 4 of 30 mismatch samples (22, 27, 28 and 30) used the fallback once, at the first point of the fine downward sweep past the trip. That point ends the upper branch of the hysteresis loop, so Newton iteration from the last point has no solution nearby, and gmin stepping finds the lower branch in the other 26 samples. The bench now checks that this point lies on the new branch: vtim, vf, the servo node and out1 must lie within 0.1 mV of the line through the next two points, or the threshold and offset print as failed. The largest deviation is 0.008 mV (`trip_branch_mv`), and the figures did not change (`signoff sim signoff/channel.toml disc_offset --corner typ --samples 30`, schematic, offset sigma 2.41 mV in both runs).

**Operating point cost.** With the integrator and servo on `iout`, every operating point needs dynamic gmin stepping and takes about 3 s. Nodesets, `rshunt`, a lower `itl1`, `noopiter`, KLU and looser tolerances did not avoid it, so zin takes about 2 minutes a corner.

### Design failures met

- **PMOS fingers wider than 20 um.** A 1 mA PMOS diode of 800 um in 20 fingers needed 0.65 V of VSG against 0.51 V in 40 fingers, because the kit model does not scale with finger width beyond about 20 um. Every device now has fingers of 10 um or less.
- **Bias mirrors in weak inversion.** Stacked NMOS pairs of 10/2 in bias_gen came out 7 % high from drain-induced shift (0.7 V against 0.35 V of VDS), and vcm followed 1 MHz ripple at only -35 dB. The input is now a wide-swing cascode mirror with 0.2 V of VDS on both sides.
- **PMOS cascode bias at 1.08 V.** At slow_hot `pcas` sat at 0.35 V and its sink went into triode, which coupled its ripple into the NMOS bias line, and vcm reached only -33 dB. The cascodes are 20 um wide (weak inversion), and the sink is a plain copy of the input device.
- **vcm rejection.** With 5 pF of decoupling vcm followed 1 MHz ripple at -41 to -42 dB (psrr). The decoupling is 8 pF, 43.8 to 45.2 dB over the corners. vcm is a 30 kohm source, so it may only drive gates.
- **Ripple on vref through the pass gates.** The complemented code lines at vdda coupled ripple into the string, and vref followed vdda at -41 dB. The 500 kohm, 2 pF low-pass brings it to -54 dB, and `vref` settles within about 5 us of a code change. The channel takes longer, because the step of `in` moves charge through the SiPM's capacitance into the integrator, so the code is a static setting, changed only under reset (datasheet, Pins).
- **Loop gain and peaking.** The first amplifier (40 uA tail, 1.35 pF) crossed over at 29 MHz and gave 12.7 ohm at 10 MHz. With 0.85 pF and a 60 uA tail Zin reached 7 ohm, but the current transfer peaked by 2.5 to 2.9 dB, the input resonance between the SiPM capacitance and the inductive input impedance, poorly damped by the second pole near 180 MHz. The second stage now runs at 160 uA on 0.25 um devices.
- **Amplifier offset.** A second stage at a lower current density than the active load gave 3.5 mV of systematic offset. It is now 5 of the load's unit at 160 uA against 30 uA a load device, which leaves 0.6 mV.
- **Sink cascode out of saturation at code 0.** The DAC level followed rppd, so with best-case rppd at 1.08 V code 0 put `in` at 0.180 V, the sink's cascode left saturation, and the servo's null had only 0.17 uA left at slow_bcs. An NMOS in triode now takes 30 mV of the DAC's base (see ref_dac), which gives 1.80 uA there.
- **Copy cascode as a replica of M0.** The static copy was first cascoded by a replica of M0 with its gate on `vg`. It passed on M0's drain-induced shift (the null moved by 3 uA per volt of vdda), it made the copy follow the pulse, and at high DAC codes it had only `vcm - in` across it and loaded `iout` with 6 to 23 uS, so code 15 lost about 10 % of the signal (bandwidth, current gain 0.0869 against 0.0957 at code 0, typical). A gate filter of 500 kohm and 4 pF cured the first two, but slowed the start-up by about 10 us. The sink and the copy are now one cascoded mirror (see input_stage), and the filter is gone.

## Energy path

The energy path turns the scaled photocurrent into a time. The integrator collects the charge on a MIM feedback capacitor, the discharge source then returns it at a constant current, and the end comparator tells the logic when `vout` is back at `vcm`. In idle the baseline servo trims a small current sink on the integrator input until no current flows through the soft-reset resistor, so the residual of the front end's bias copy never reaches the conversion. The loops follow the slides "Frontend Design: Energy Integration" of *A Low Power Front-end Architecture for SiPM Readout with Integrated ADC and Multiplexed Readout*.

All four cells are xschem schematics on sg13_lv devices, rhigh, rppd and cap_cmim. Every control input is a 0/vdda level and is inverted locally by a kit `sg13g2_inv_1` where a switch needs both phases.

### Integrator

The integrator holds `iout` at `vcm` and collects the signal on Cf, so `vout` rises from `vcm` by Q/Cf.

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

Cf is four 1.1 pF cap_cmim units. C0 is always across the OTA. C1 to C3 share one bottom node that a transmission gate (200 ohm) connects to `out` while `connect` is high, and that a small NMOS shorts to `inn` while it is low, so the three units hold no charge in idle and the servo sees R*Cunit in both ranges. The cell needs no `range` pin, because the logic raises `connect` at the hit in the high range. The soft reset is 2 Mohm of rhigh in series with a transmission gate on the `out` side, so its charge lands on the low-impedance node. The acquisition resistor (100 kohm of rhigh) sits beside it behind its own gate. The hard reset is a transmission gate of about 1 kohm across Cf, which empties 4.4 pF in a few nanoseconds.

The OTA is a two-stage Miller amplifier. A PMOS pair (20/1, 5 uA a side, near weak inversion) drives NMOS mirror loads, and an NMOS common-source stage (16/0.5) works against an 80 uA PMOS load. The load current is set by the high-range peak: 2 pC over a 40 ns decay draws 50 uA out of `inn`, and the output must source all of it through Cf. A 0.7 pF Miller capacitor with a 1.5 kohm rppd zero resistor gives a loop crossover of 15 to 18 MHz at typical, and the integrator_loop bench holds 71.5 degrees or more in nine states at every corner.

A PMOS diode from `inn` to `out` clamps `inn` to within about 0.6 V of `out`. Without it a state with `inn` near vdda and `out` at ground holds itself, because the OTA input pair and the servo pair are both cut off and the 2 Mohm resistor cannot carry the 4 uA residual. The clamp's source is on the `out` side whenever `out` is above `inn`, so it has zero Vsg through integration and discharge. A 0 V source (`VLOOP`) between the second stage and `out` is a wire for every purpose except the loop-gain bench, which breaks the loop there by Tian's method.

#### Design failures met

- **Operating point latched with `inn` near vdda.** With an ideal current source on `inn` both OTA pairs cut off and the state held itself. The clamp above breaks it, and the benches drive `inn` only through real blocks.

### Baseline servo

The servo senses the voltage across the soft-reset resistor (`out` against `inn`, so the integrator's own offset drops out) and integrates it onto an 8.7 pF hold capacitor. The hold node drives a PMOS voltage-to-current stage degenerated by 31 kohm of rhigh, whose current is mirrored 1:1 by NMOS devices onto `inn`. A PMOS stage is used because the sink on `inn` has only 0.3 V of drain voltage, so a degenerated NMOS right on `inn` could not take 12 uA through more than about 0.2 V of degeneration. The hold capacitor returns to vdda, so the gate of the PMOS stage follows supply ripple and the null current does not.

| Port | Direction | Function |
|---|---|---|
| out | in | integrator output, the resistor's upper end |
| inn | in | integrator input, the resistor's lower end |
| hold | in | high: hold node frozen, input shorted |
| null_sink | out | NMOS sink, 0 to 8 uA, to be joined to `inn` |
| acquire | in | high: acquisition OTA on, RZ shorted |
| bias | in | 10 uA into an NMOS diode |
| vdda, vssa | supply | |

The null port is named `null_sink`, because ngspice treats a node called `null` as unconnected, inside a subcircuit too. No net in a deck may be called `null` either.

The hard part is the gain. The plant is the soft-reset resistor across the unit capacitor, with a pole at 1/(2 pi R Cunit), about 72 kHz, and a gain of R times the null transconductance, about 55. A pure integrator must cross over below that pole, and it then needs tens of microseconds to follow the front end after acquisition. The tracking loop is therefore proportional-integral. The hold capacitor sits behind RZ, 0.13 Mohm of rhigh, so the gate of the V-I stage sees the OTA current times RZ on top of the integral. RZ with the hold capacitor gives a zero near 150 kHz, and RZ with the gate capacitance of the V-I stage a pole about ten times higher. The lead between them lets the loop cross over at 136 to 741 kHz with 62 degrees of margin or more, idle and in acquisition, for residuals of 0.5, 6 and 12 uA (servo_loop, every corner). The servo_loop deck fails a case in which the soft-reset voltage is more than 10.8 mV at the operating point, which is a null on its rail.

That takes a transconductance of about 0.8 uS into the hold node, from an OTA near weak inversion: an NMOS pair (16/4) at 0.24 uA a side with PMOS loads, where each path divides by 8 on its way to the hold node. The right path divides in the PMOS mirror, the left one in the NMOS mirror, and both ratios are built from identical units (8 in parallel against one), because a ratio made of unlike devices moved the offset by several millivolts in this low-threshold NMOS. The output NMOS mirror has stacked-diode cascodes at the same ratio, so both halves see the same drain voltage. The null transconductance is 25 uS at typ and 20 uS at slow_cold, set by the range that the residual needs over mismatch (see the null range below). The first cut had 60 kohm of degeneration, 12.9 uS and a range of 0 to about 7 uA at slow_cold. Halving the degeneration doubled the loop gain, so the hold capacitor was doubled and RZ halved, which keeps the zero and the crossover where they were and moves the pole of RZ with the gate capacitance up by two.

Acquisition uses its own OTA (an NMOS pair with a 0.9 uA tail, 1:1 mirrors), switched onto the hold node only while `acquire` is high, together with the 100 kohm resistor in the integrator. A transmission gate shorts RZ while `acquire` is high, so the acquisition loop keeps the plant it was designed for. It slews the hold node at about 0.1 V/us, which is the same slew of the null current as before the hold capacitor and the null transconductance were both doubled. Its PMOS outputs are switched by long PMOS devices, and its NMOS output is turned off by lifting its source to vdda and grounding its gate, because this NMOS leaks nanoamperes at zero gate voltage. A small NMOS dummy cancels the charge the acquisition output leaves on the hold node when `acquire` falls.

While `hold` is high the hold switch (a minimum transmission gate with half-size dummies) is open and the OTA's input is shorted to `inn`, so its output stays near the held level and the release does not step the hold node. The hold capacitor is cap_cmim, because a 1600 um2 PMOS gate capacitor at 0.7 V leaks 14 nA in this kit.

#### Null range over mismatch

The servo takes the front end's residual, the 1/10 mirror output less the static copy, and it can only sink. Its range must therefore hold the residual's spread over the DAC codes, four sigma of its mismatch on each side, and the 1 uA that 10 uA of dark current takes off the residual: `spread + 8 sigma + 1 uA` must fit the range at 1.08 V, and the lowest residual must sit at least `4 sigma + 1 uA` above zero. The mismatch comes from MPE and MNC. In the first cut the residual ran from 3.2 uA (code 0, fast_cold) to 6.35 uA (code 15, fast_cold) while the range ended near 7 uA at 1.08 V and 0 C, and 2 of 10 pedestal samples at slow_cold lost the null at code 15 (-322 and -335 mV across the soft reset).

The sigma is larger than the 0.7 uA first estimated. Over 10 samples (`signoff sim signoff/channel.toml gain_code --corner CORNER --samples 10`, extracted front end, 129-finger sink) it is 0.93 and 0.89 uA at codes 0 and 15 at slow_cold, and 1.12 and 0.94 uA at fast_cold. The own rows below take 1.12 uA, so four sigma is 4.5 uA.

The residual rises with the code because the sink's cascode has only 0.09 to 0.1 V across it at code 0. The spread is 1.4 uA at slow_cold and 2.6 to 3.1 uA at the other corners, most of it in the first code steps. A flatter sink cannot close the budget, because 8 sigma alone is 7 to 9 uA. A cascode of twice the width, tried on a scratch copy, only brought the spread at typ from 2.6 to 1.8 uA and moved the bottom VDS of the sink off that of the copy and its diode. Lowering sigma by two needs four times the area of MPE and MNC, and MPE's gate is the mirror line `nd`, which already carries 672 fF of wiring and sets the current bandwidth. We therefore widened the range and moved the residual into its middle:

- RDEG went from 60 to 31 kohm, which takes the top of the range from about 7 to 13.2 uA at slow_cold, with the null transconductance from 12.9 to 25 uS at typ.
- The hold capacitor went from 4.4 to 8.7 pF and RZ from 0.24 to 0.13 Mohm, so the loop keeps its zero and crossover.
- The output mirror MND and MNU went from 2/2 to 4/2, which keeps MNU saturated at 15 uA with `inn` at 0.3 V.
- The sink went from 127 to 130 fingers, which lifts the residual by 2.4 uA. With 129 fingers the lowest residual, 4.88 uA at code 0 and fast_cold, met 4 x 0.7 + 1 uA but not 4 x 1.12 + 1 uA.

The zin bench reads the ends of the range at each corner with the hard reset asserted, so that the integrator keeps `inn` at `vcm`, while 30 uA pushed into the integrator node, or drawn out of it, drives the servo onto its rail. It prints the distance from the null at codes 0 and 15, with and without 10 uA of dark current, to each end (`null_floor_margin_ua`, `null_ceiling_margin_ua`), and own rows hold both at 4.5 uA at least. Figures from `signoff sim signoff/channel.toml BENCH --corner CORNER` on the extracted front end, 130-finger sink:

| Figure | typ | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|
| residual at codes 0 and 15, uA | 5.91, 8.71 | 5.97, 8.66 | 6.98, 8.38 | 5.70, 8.90 | gain_code |
| low end of the null range, uA | 0.001 | 0.003 | 0.000 | 0.002 | zin |
| high end of the null range, uA | 20.7 | 15.4 | 13.2 | 28.9 | zin |
| distance to the low end, least of four cases, uA | 4.90 | 4.97 | 5.98 | 4.69 | zin |
| distance to the high end, least of four cases, uA | 12.03 | 6.79 | 4.81 | 19.95 | zin |
| servo loop margin, residual 0.5, 6 and 12 uA, idle and acquisition, deg | 64.0 | 64.1 | 66.1 | 62.3 | servo_loop |
| servo loop crossover, kHz | 188 to 548 | 136 to 414 | 191 to 443 | 245 to 741 | servo_loop |
| pedestal, 10 samples, codes 0 and 15, 0 and 10 uA of dark, % FS | 1.02 | 0.63 | 0.63 | 1.58 | pedestal |
| supply rejection at 1 MHz, hard reset, dB | 44.0 | 43.9 | 44.1 | 44.4 | psrr |
| charge spread over codes 0 and 15, % | 0.16 | 0.16 | 0.02 | 0.23 | gain_code |

The budget then reads, at slow_hot (the widest spread at 1.08 V), 2.7 uA of spread + 9.0 uA + 1 uA = 12.7 uA against a range of 15.4 uA, and at slow_cold 1.4 + 9.0 + 1 = 11.4 uA against 13.2 uA. The lowest residual is 5.70 uA (code 0, fast_cold) against 4 sigma + 1 uA = 5.5 uA. Every pedestal sample holds its null at every corner, and the largest idle level off the integrator input is 3.3 mV against the deck's 10.8 mV.

The wider range has its costs. The thermal noise of the degeneration, 4kT/R, rises from 0.52 to 0.73 pA/sqrt(Hz) at the integrator node. The hold switch's charge steps the null by the same current as before, because the hold capacitor grew with the transconductance. The supply rejection in hard reset did not move (44.0 dB at typ, as before), and the soft-reset rejection rose from about 20 to 25 dB at typ, because the larger hold capacitor ties the V-I gate more firmly to vdda. The extra 24 uA in M0 raises the timing branch by 4.8 uA, which moves the discriminator's baseline by about 0.35 mV against its reference (see start-up).

#### Start-up

At power-up the logic holds the channel in reset with the clock stopped, and `acquire` is high. The acquisition OTA and the 100 kohm resistor make the null follow the front end while it settles. Reset is released at 12 us, `acquire` falls 72 ns later (two synchroniser cycles and 16 cycles of acquisition), and the tracking loop takes over.

The startup bench drives `analog_channel` with the levels that the logic gives from power-up, through kit buffers as in the pedestal bench, so each case is a fresh transient after `alterparam` and `reset` (see the failures below). It runs four cases, DAC codes 0 and 15, each without and with 10 uA of dark current from the supply ramp on. The settling time of a case is the latest of four last exits from a band around the final value: `in` and `vcm` within 1 mV, the soft-reset voltage (`vout` less `iout`) within 0.5 mV, and the discriminator's baseline (`vsense`, the node that its servo senses) within 1 mV. A level on a rail settles as well, so each case must also end in the idle state, or it prints 999 us:

| Condition at 120 us | Limit |
|---|---|
| soft-reset voltage | 10.8 mV, as in the pedestal deck |
| `in` against `vref` | 5 mV |
| `vsense` against the discriminator's reference `vr` | 2 mV |

Figures from `signoff sim signoff/channel.toml startup --corner CORNER`, extracted front end, ranges over the four cases:

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| settling, us (the soft-reset voltage is last in every case) | 12.6 to 14.0 | 13.1 to 14.4 | 13.6 to 14.7 | 13.7 to 13.9 |
| soft-reset voltage, mV | 0.05 to 0.23 | -0.15 to 0.06 | -0.56 to -0.22 | 0.25 to 0.46 |
| `in` less `vref`, mV | -2.5 to -2.2 | -2.9 to -2.6 | -2.3 to -2.1 | -2.1 to -1.9 |
| `vsense` less `vr`, mV | 1.83 to 2.29 | 2.49 to 3.02 | 2.19 to 2.47 | 1.35 to 1.81 |
| settle_us, the row (20 us) | 999 at code 15 | 999 | 999 | 13.7 to 13.9 |
| idle analog current, first case, mA | 2.08 | 2.05 | 2.02 | 2.11 |

The row is missed at typ, slow_hot and slow_cold only because the discriminator's servo leaves its baseline 1.8 to 3.0 mV above its reference. That is the servo's systematic offset, which the discriminator's 1.6 kohm threshold resistor allows for, plus its finite gain: the error rises with the current that its trim sink must take, by roughly 0.07 mV a microampere. The 130-finger sink adds 4.8 uA to the timing branch and about 0.3 mV to the error. With 127 fingers the operating point (schematic input stage, codes 0 and 15) read 1.26 to 2.16 mV over the four corners, so slow_hot missed 2 mV before the change too. The item stands in `signoff/pending`. The channel bench still fires its first pulse 25 us after the start of the supply ramp.

#### Design failures met

- **A port called `null` did nothing.** The servo's sink never reached `inn`, and the operating point put `inn` at 1.49 V. The port is now `null_sink`.
- **Phase margin of 2 degrees.** With 1:1 mirrors at 1 nA the mirror nodes had poles at a few kilohertz, below the crossover. The ratio of pole to crossover depends only on the hold capacitor over the mirror capacitance times the plant gain, so the loads now run at a higher current and the paths divide into the hold node.
- **Offset of 5 to 10 mV with no mismatch.** The NMOS diodes sat below 4 Ut at sub-nanoamp currents, and ratios of unlike devices shifted the threshold. The units now have W/L for 0.14 V, cascodes at the mirror ratio and identical units in parallel and in series.
- **A slow settling tail after every disturbance.** When the left path divided in the PMOS mirror, its NMOS mirror ran with a 1 kHz pole, and the doublet left a tail of about 100 us. The division moved into the NMOS mirror.
- **Acquisition left a memory.** Boosting the shared tail for acquisition charged the slow mirror nodes, and after `acquire` fell the null drifted by 100 nA for tens of microseconds. Acquisition now has its own pair and loads.
- **The end of acquisition stepped the hold node by 1.3 mV.** Smaller switches and an NMOS dummy driven by `acquire_b` bring it to 0.04 mV.
- **NMOS leakage at zero gate voltage.** A switched-off NMOS output leaks about 0.5 nA at 70 C, as much as the tracking OTA's full output. Its source is lifted to vdda and its gate grounded when off.
- **Operating point not found at 1.08 V.** The hold node has teraohms to ground. The loop benches start near idle and add a small conductance at every node.
- **Normal-mode servo too slow after acquisition.** The first, integrating servo crossed over at 21 to 39 kHz, and start-up took 54.7 us at typical and 142.2 us at slow_cold (startup bench, schematic). It is now proportional-integral.
- **RZ made the acquisition loop unstable.** With RZ in series with the hold capacitor the acquisition OTA saw only the gate capacitance above 100 kHz and crossed over at 2.9 MHz with -1 degree of margin (servo_loop at typ). A transmission gate now shorts RZ while `acquire` is high.
- **Soft-reset supply rejection fell from 20 to 10.7 dB.** With 0.7 Mohm of RZ and a 2.2 pF hold capacitor (psrr at typ) the gate of the V-I stage was tied to vdda only through RZ at 1 MHz. The hold capacitor then went to 4.4 pF behind 0.24 Mohm, which keeps the zero in place (it is now 8.7 pF behind 0.13 Mohm, see the null range).
- **Start-up held back by the copy's gate filter.** With the new servo the soft-reset voltage still settled at 22.1 to 32.4 us (startup bench), because the 2 us gate filter of the old copy cascode drifted the copy by about 26 nA per millivolt. The filter went with the cascoded sink and copy (front end).
- **Null lost over mismatch at the slow corners.** With a range of about 7 uA at slow_cold and a residual of up to 6.2 uA at code 15, 2 of 10 pedestal samples had no null (`signoff sim signoff/channel.toml pedestal --corner slow_cold --samples 10`, -322 and -335 mV across the soft reset). The range and the residual were moved as described under the null range, and all 10 samples then hold at every corner.
- **Start-up settled on a rail.** The startup bench took each level's last exit from a band around its own value at 120 us, so a servo on its rail was a constant and passed (820 mV across the soft reset at the bcs crossings). The bench now also requires the idle state at the end of each case.
- **The logic's co-simulation does not survive `reset`.** The first four-case startup deck ran the whole channel with its RTL and began each case with `alterparam` and `reset`. After the reset `d_cosim` printed "mismatched XSPICE/co-simulator input counts: 11/0", which voids a run, and the later cases did not leave acquisition on time. The bench now drives the controls from sources.

### Discharge source

The discharge source returns the charge at a constant current. It has four identical PMOS units of 0.56 uA, each a long device (2/8) under a short cascode (2/0.5). The first unit serves both ranges and the other three join it in the high range (2.24 uA), so the ratio of the ranges is a count of identical units. Each unit is steered by a pair of minimum NMOS switches either into `iout` or into a dump diode that sits near 0.31 V at typical, close to the level of `iout`, so the steering step is a fraction of a count. The unit gate is a PMOS diode of ten units fed by a stacked-cascode NMOS copy of the bias (14 of the 25 fingers of the 10 uA diode, 5.6 uA), so the reference and the units share their finger width, and the NMOS copy sees the same drain voltage as its diode.

The unit current was 0.533 uA (nine units on 12 fingers) in the first release. It rose by 5 % when the end comparator's trip moved below `vcm`, because the longer discharge to the new trip added 9 to 14 counts at full scale, and slow_cold would otherwise have come within a few counts of the 254 ceiling. Both ratios are whole fingers, so the step is the same at every corner. The model bench measures the source's own current at 0.557 to 0.569 uA (low range) and 2.229 to 2.275 uA (high range) over the four corners, 5 % above the first release, and 0.50 to 0.52 uA and 2.17 to 2.21 uA of it reach Cf (see the model's results).

The whole channel with the new trip and current (`signoff sim signoff/channel.toml channel --corner CORNER`, front end extracted, other cells from their schematics, pulses at six clock phases):

| Corner | codes at 10, 40, 100 %, low range | high range | code gap, low / high (60 min) | full scale, low / high (205 to 250 at typ, 254 max) |
|---|---|---|---|---|
| typ | 39, 105, 235 | 39, 106, 237 | 66 / 67 | 235 / 237 |
| slow_hot | 44, 111, 240 | 44, 111, 242 | 67 / 67 | 240 / 242 |
| slow_cold | 40, 107, 240 | 41, 108, 242 | 67 / 67 | 240 / 242 |
| fast_cold | 34, 100, 228 | 36, 102, 233 | 66 / 66 | 228 / 233 |

Full scale keeps 12 counts below the ceiling at the worst corners. The gap fell from 69 to 71 to 66 or 67, as the higher current predicts. The source's own current and the current that reaches Cf, from the model bench at each corner, are in the model's results.

| Port | Direction | Function |
|---|---|---|
| iout | out | discharge current into the integrator input |
| discharge | in | high: units steered into `iout` |
| range | in | high: the three high-range units follow `discharge`, else they stay on the dump |
| vcm | in | not used |
| bias | in | 10 uA |
| vdda, vssa | supply | |

#### Design failures met

- **Unit current 12 % high, and 6 to 10 % off over the corners.** The reference and the units had different finger widths, and the NMOS copy of the bias had a different drain voltage from its diode. Every ratio is now a count of identical fingers, with a stacked cascode on the NMOS copy.

### End comparator

The end comparator tells the logic when `vout` has come back below its zero-charge level. A PMOS pair (16/1 on the `vout` side, 21/1 on the `vcm` side) on a 10 uA tail works into NMOS diode loads (8/4), whose current is mirrored three times up into a PMOS mirror and a second stage, and a kit inverter drives `above`.

The pair is unequal on purpose. The wider `vcm` device puts the trip 11 to 17 mV below `vcm`, under the level that `vout` reaches at the end of a window with no charge (0.5 to 4.3 mV below `vcm`, from the idle offset, the servo's switch step and the residual). Every conversion therefore crosses the trip, and the code is a straight line from zero charge with a pedestal of about 15 counts. A trip above that level, as in the first release (7 to 11 mV above `vcm`), read 0 for every charge under about 3 % of full scale. A pedestal charge injected at the hit would do the same job, but it moves `vout` by several percent of full scale in a window with no charge, which the pedestal row forbids.

`above` is high in idle. The logic reads it only in DISCHARGE, and a hit makes no use of it, so that costs nothing. The trip sits well outside the comparator's own spread:

| Corner | trip against `vcm`, mV | offset sigma, 30 samples, mV | zero-charge level, low range, mV | margin, sigma |
|---|---|---|---|---|
| typ | -13.7 | 1.17 | -2.3 | 9.8 |
| slow_hot | -16.8 | 1.16 | -0.7 | 13.9 |
| slow_cold | -14.5 | 1.16 | -2.3 | 10.6 |
| fast_cold | -11.2 | 1.18 | -4.7 | 5.5 |

The trip and its sigma come from `signoff sim signoff/channel.toml end_trip --corner CORNER`, without and with `--samples 30` (schematic). The deck sweeps `vout` through 1 kohm in DC at `vcm` of 0.27 and 0.33 V, the ends of the range that the bias generator gives over the corners, and the two trips agree within 0.1 mV. The zero-charge level is `vout - vcm` at the end of a window with no charge in the small-charge bench (below), which is lower in the low range than in the high range at every corner. The margin is the distance between the two in sigma of the offset, against 3 required. The trip moved by about 25 mV from the first release, which at the discharge slope of about 0.45 mV/ns is 9 to 14 counts more at every charge.

| Port | Direction | Function |
|---|---|---|
| vout | in | integrator output |
| vcm | in | reference |
| above | out | high while `vout` is above the trip, through a kit inverter |
| bias | in | 10 uA |
| vdda, vssa | supply | |

#### Design failures met

- **The comparator moved `vcm` by 9 mV.** A mirror-loaded first stage swung by about 0.6 V when `vout` crossed the trip, and the charge came back through the pair's gate capacitance onto `vcm`, which the integrator follows. Diode loads keep that swing to tens of millivolts.
- **Delay of 32 ns.** The mirror-loaded first stage had a time constant of about 60 ns. The diode-loaded version takes 25 ns.
- **Trip too close to the zero-charge level at fast_cold.** A 20/16 pair gave -8.9 mV at fast_cold, 1 mV short of the 3 sigma margin that the worst zero-charge level of the first release (-4.3 mV) needs. The pair is 21/16.
- **No code from small charges.** With the trip 7 to 11 mV above `vcm`, charges under about 3 % of full scale read 0, and the model's INL over 1 to 100 % of full scale was 2.4 to 4.3 % (model bench, every corner). The pair now puts the trip below the zero-charge level, and the discharge current rose by 5 % to keep full scale under the ceiling.

### Code from zero charge

The small-charge bench (`benches/small_charge.sp`, row `small_charge_step`) shows that a charge of 1 % of full scale reads above the code of no charge in each range. It runs `analog_channel` without the logic, like the pedestal bench. Bench sources drive every control input through kit buffers on vddd as the logic does in a forced conversion: reset and acquisition until 12 us, a start every 5 us from 25 us that opens the soft reset and holds the servo (and connects the range units in the high range), the discharge 51 cycles later (the 48-cycle window, the synchroniser and the idle cycle), 8 cycles of hard reset and 16 of release. The discharge line passes through a kit `sg13g2_and2_1` with `above`, so the discharge ends when `above` falls, as the logic ends it a synchroniser later. The code is the width of the buffered discharge pulse over 4 ns, so it lacks the 1.5 counts of latency that the logic adds.

The four starts are no charge and 1 % of full scale (0.05 pC) in the low range, then no charge and 1 % (0.2 pC) in the high range, at DAC code 8. A case fails when `above` is low at the start of its discharge or has not fallen 2 ns before the discharge window of 400 ns ends, and a run with fewer than four codes prints -1 as both steps. A corner takes about 35 s.

| Corner | low range: no charge, 1 %, step | high range: no charge, 1 %, step |
|---|---|---|
| typ | 14.58, 17.08, 2.50 | 15.38, 17.76, 2.38 |
| slow_hot | 20.11, 22.42, 2.31 | 19.85, 22.24, 2.40 |
| slow_cold | 15.93, 18.33, 2.40 | 16.87, 19.18, 2.32 |
| fast_cold | 10.10, 12.76, 2.66 | 12.01, 14.47, 2.46 |

These are from `signoff sim signoff/channel.toml small_charge --corner CORNER` (schematic, counts of 4 ns), against 1 count at least. The 1 % step is close to the 2.3 to 2.6 counts that the gain gives, so the code is a straight line down to zero charge. The code of no charge is 10 to 20 counts. The distance from the zero-charge level down to the trip gives 3 (fast_cold) to 10 (slow_hot) of them at the discharge slope, and the comparator's delay of 21 to 27 ns about 5 to 7.

### Pedestal

The pedestal bench runs `analog_channel` without the logic. Bench sources drive the control lines through kit buffers with 50 ps edges, in the order the conversion control gives them. Each case starts in reset with the servo acquiring, `acquire` falls 16 cycles after the release, and the servo then tracks for 30 us. The hit opens the soft reset and holds the servo in the low range, and after 48 cycles reset is asserted again. The next case's DAC code and dark current are applied while reset is held. We read `vout` just before the hit and at the end of the window, and print the magnitude of the change in % of the 0.45 V full-scale swing (`pedestal_pct`, the row) and the change with its sign.

Most of the pedestal is a step at the hit, not a current. `vout` falls by a few millivolts in the first 50 ns and then only drifts. The step comes from the servo's input switches, which move the sense node from `vout` to `inn` and put about 4 fC on the integrator input. The slope over the second half of the window (`slope_residual_na`) gives the residual current alone, at most 3.5 nA against a budget of 5 nA. The worst pedestal is 1.0 % FS in the last whole run (typ, 10 samples, against 3 %), and mismatch hardly moves it, because the servo nulls the copy's error before every hit. The deck fails a case whose idle level is more than 10.8 mV, the end comparator's trip, off the integrator input, because a railed baseline would otherwise read as a small pedestal.

The locked row samples mismatch at typ. An own row (`pedestal_corners`) holds the same figure with 10 samples at slow_hot, slow_cold and fast_cold. With the present null range the worst samples read 1.02, 0.63, 0.63 and 1.58 % FS at typ, slow_hot, slow_cold and fast_cold (`signoff sim signoff/channel.toml pedestal --corner CORNER --samples 10`, extracted front end). fast_cold reads highest without mismatch as well, 1.44 to 1.49 % FS with the old and with the new null range (nominal, schematic front end), so the range does not set it.

#### Design failures met

- **A railed baseline read as a small pedestal.** At slow_bcs the case at DAC code 0 with 10 uA of dark current had no null, `vout` idled at the 1.08 V rail, and the window moved it by only 0.36 % FS (`signoff sim offline/offline.toml pedestal --corner slow_bcs`). The deck now checks the idle level.
- **Dark current step in normal mode.** Stepping 10 uA of dark current while the servo tracked put `vout` at the rail for 20 us. The bench applies each case's settings in reset, where the acquisition mode settles them.
- **Timestep too small at the fall of `acquire`.** Step limits of 0.5 and 0.25 us stopped one or two of ten samples there. The bench limits the step to 0.1 us.

## Timing discriminator

The discriminator turns the leading edge of the 1/5 copy into `hit`, which starts every conversion. Its threshold sits 9 to 28 mV below a baseline that its own servo holds, in eight steps that `threshold[2:0]` selects.

| Port | Direction | Function |
|---|---|---|
| vtim | in | 1/5 of M0's current from the input stage, the timing load's node |
| hit | out | high while the pulse is above the threshold, through a kit inverter |
| bias | in | 10 uA |
| threshold0, threshold1, threshold2 | in | threshold code, 0 or vddd through the pin's 1 kohm; code 4 is the default |
| vdda, vssa | supply | |

`vtim` carries the 200 uA of the timing mirror. Most of it (eighteen 10 uA units, about 170 uA) goes into a fixed sink mirrored from the bias, cascoded so that its output resistance stays well above the load. A 47 kohm rppd resistor to `vssa` sets the AC resistance, which comes to 21 to 25 kohm at 3 MHz together with the sinks and the servo. A trim sink with a 3.3 kohm rppd in its source takes the rest, and a slow servo sets its gate so that the baseline of `vtim` sits on the top of a reference string (`vr`, 0.38 to 0.41 V at code 4). The threshold DAC feeds the string with 10 uA, and the part of it that passes through the top resistor R2 puts the comparator reference `vthr` 9 to 28 mV below the baseline.

The comparator does not sit on `vtim` itself. It sees `vf`, which is `vtim` through 50 kohm of rppd into 54 fF and the gate of the pair, a pole of about 7 ns. The reason is noise (see below): the pole costs about 18 % of the pulse and removes about 40 % of the noise. The pair (PMOS, 20 um by 0.5 um, wells on the tail, 100 uA) has PMOS cascodes on both drains. Their gates sit on a tap at half of the reference string, which leaves the conducting side of the pair enough VDS at 1.08 V, and the swing of `out1` no longer reaches `vtim` through the pair's gate-drain capacitance. An NMOS mirror load, a class-A NMOS stage and a kit inverter that drives `hit` follow. The class-A stage's PMOS load has its own gate line (`pb2`), because its swing would otherwise pull the shared bias line, and with it the reference string.

Hysteresis comes from the class-A stage's gate line too. While `hit` is high, `out2` is low and turns on a PMOS switch that adds 3 uA from `pb2` into `out1`. The comparator then releases only when `vf` has come back by 3 uA over the pair's gm, which is 6.2 to 7.6 mV. The trip level in idle does not change.

The servo is a 0.2 uA PMOS-input OTA integrating on 6 pF, reached through 200 kohm of rhigh so that its pair adds little capacitance to `vtim`. Its loop crosses over at 330 to 620 kHz. At power-up an NMOS follower from `vtim` to the servo node charges that node while `vtim` is far above its baseline, and it stays off in operation.

#### Threshold DAC

Ten PMOS units of 1 uA, mirrored from `pb`, feed the reference string. All ten always flow down R1 and R1B (32 kohm), so `vthr` and the cascode tap sit at the same level at every code. The code only decides how many units pass through R2 (2.6 kohm) on their way there: three base units always do, and each bit steers its 1, 2 or 4 units either into `vr` (bit high), from where they flow through R2, or straight into `vthr` (bit low). The drop across R2 is therefore (3 + code) units, about 2.6 mV a code, and the threshold is that drop plus about 1 mV of servo and comparator offset. For example, code 6 (`threshold2` and `threshold1` high) puts nine units through R2, 23.5 mV. Code 4 puts seven units (18.3 mV at typ) through R2, within 0.2 mV of the drop that the single 10 uA source of the first release gave across its 1.85 kohm R2, so the default threshold is unchanged. The ten units give 1.3 % more than that source, which lifts `vthr` and the baseline by about 5 mV.

Because the current below `vthr` never changes, the code cannot move the comparator's reference or the cascode gates. The servo's reference `vr` moves with the drop across R2, which is the least that a current into R2 can do: 18 mV from code 0 to code 7, and 9 mV below its first-release level at code 0. The hysteresis depends only on the pair's current and the 3 uA switch, so it stays at 6.6 mV at every code.

| Device | Size | Reason |
|---|---|---|
| MUB, MU0, MU1, MU2 | 5u/10u a finger; 3, 1, 2 and 4 fingers | 1 uA a unit from `pb`, fingers as wide as MP0's, so that narrow-width effects do not shift the ratio (the ten come to 1.2 % above MP0's 10 uA at every corner); 0.3 mV of VT sigma a unit |
| MSRB, MSR0 to MSR2, MST0 to MST2 | 2u/0.5u a finger, one finger a unit | steering switches with their wells on their sources; an on switch settles at about 0.45 V of VSG and leaves its unit 0.4 V of VSD at 1.08 V |
| MSRB | gate on `vssa` | always on, so that the base units see the same drop as the steered ones |
| XT0A to XT2B | kit inverters on `vdda` | true and complement gates for each bit from the pin |
| R2 | rppd 1 um by 8.5 um, 2.6 kohm | 2.6 mV a unit |

The string's current used to come from one PMOS (MP3, 10u/2u), whose mismatch moved the threshold together with R2's. The ten units match better, and the offset sigma at typ fell from 2.43 to 1.95 mV (disc_offset, 30 samples).

#### Benches

| Bench | What it does | Figures |
|---|---|---|
| disc_offset | A kit PMOS mirror with a cascode stands in for the 1/5 output. For each threshold code the bench sweeps its reference current down in DC until the servo runs out of range and `hit` rises, repeats the sweep in fine steps across the trip (0.5 nA at code 4, 2 nA at the others), and at codes 0, 4 and 7 sweeps up again until `hit` falls. A code whose trip cannot be placed sets min_step_mv to -1. | threshold_c0_mv to threshold_c7_mv, threshold_mv and offset_mv (code 4, against 20 mV), min_step_mv, max_step_mv, hysteresis_mv (code 4), hysteresis_c0_mv, hysteresis_c7_mv, baseline_span_mv, load_kohm |
| trigger | Front end with its real loads (as in zin and bandwidth) and the discriminator at code 4, idle controls. Pulses of 0.5 pC (1 ns rise, 40 ns decay) start at 200 ns. `fired` is 1 when `hit` stayed low before the pulse and rose within 150 ns of its start. A `.noise` run at the sample's operating point gives the noise at the comparator input (`vf` against `vthr`), and a DC sink on `vtim` finds the trip as in disc_offset. | fired, idle_low, delay_ns, double_edges, peak_mv, peak_vf_mv, baseline_noise_mv, trip_threshold_mv, threshold_over_noise |
| hit_timing | The trigger deck with pulses of 0.5, 5 and 20 pC at 200, 700 and 1200 ns, nominal. It converts mV at the comparator into charge at the input from the 0.5 pC peak at `vf`, and for every code finds the trip with the DC sink, the noise and its mean frequency f0 from `.noise`, and the noise-hit rate by Rice's formula. | delay_ns, delay_fs_low_ns, delay_fs_high_ns, mv_per_pc, threshold_cN_mv, threshold_cN_pc, noise_cN_mv, f0_cN_mhz, noise_rate_cN_hz |
| disc_loop | Same deck without pulses. The servo senses and drives the same node, so with `vtim` shorted its loop gain is zero, and Blackman's impedance formula gives T = Z_dead / Z_live - 1 at `vtim`. Z_dead is taken with 1 F from the servo's output node to ground, which leaves the operating point alone. | phase_margin_deg, crossover_khz, loop_gain_db |

The servo loop closes inside the cell, so it cannot be opened at a port for Tian's method.

#### Threshold codes

The figures in this part come from the discriminator's schematic with the front end's extraction (signoff calls such a run "on the schematic"), each from `signoff sim signoff/channel.toml BENCH --corner CORNER`, with `--samples 30` for disc_offset and trigger. The channel bench was run once at typ (`signoff sim signoff/channel.toml channel --corner typ`) with the threshold pins tied to code 4 through 1 kohm: it reads 26, 96 and 232 in the low range and 28, 98 and 236 in the high range at 10, 40 and 100 % of full scale, the codes of the first release, with a code gap of 70 and no missed hit. zin (7.01 to 7.11 ohm) and psrr (44.0 dB) at typ are unchanged as well. The crossings of `make crossings` and the other benches that carry the discriminator (bandwidth, startup, pedestal, gain_code, regulation_loop, model) were not rerun.

The threshold at the comparator input on the front end, nominal (hit_timing), and the same in charge and in noise hits. The charge is the threshold over the peak that 0.5 pC gives at `vf` in the same run (mv_per_pc: 64.1, 64.3, 65.4 and 61.5 mV/pC at typ, slow_hot, slow_cold and fast_cold), for the 40 ns pulse of the benches. The rate is Rice's, f0 exp(-T^2 / (2 sigma^2)), with sigma and f0 from `.noise` at the code's own operating point (sigma 3.62, 3.53, 3.49 and 3.58 mV, f0 48.0, 39.7, 43.3 and 54.8 MHz). A nominal run stands for the mean over mismatch.

| Code | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 | 10.2 mV, 0.160 pC, 890 kHz | 11.8 mV, 0.184 pC, 150 kHz | 11.3 mV, 0.172 pC, 240 kHz | 9.3 mV, 0.150 pC, 2.0 MHz |
| 1 | 12.9 mV, 0.201 pC, 87 kHz | 14.5 mV, 0.225 pC, 8.6 kHz | 13.8 mV, 0.210 pC, 18 kHz | 11.8 mV, 0.192 pC, 240 kHz |
| 2 | 15.5 mV, 0.241 pC, 5.2 kHz | 17.2 mV, 0.267 pC, 290 Hz | 16.4 mV, 0.251 pC, 690 Hz | 14.4 mV, 0.233 pC, 18 kHz |
| 3 | 18.1 mV, 0.282 pC, 180 Hz | 19.8 mV, 0.308 pC, 5.7 Hz | 19.2 mV, 0.293 pC, 13 Hz | 16.9 mV, 0.275 pC, 820 Hz |
| 4 | 20.7 mV, 0.323 pC, 3.8 Hz | 22.5 mV, 0.350 pC, 0.06 Hz | 21.6 mV, 0.331 pC, 0.2 Hz | 19.5 mV, 0.316 pC, 21 Hz |
| 5 | 23.3 mV, 0.363 pC, 0.05 Hz | 25.1 mV, 0.391 pC, below 0.001 Hz | 24.5 mV, 0.374 pC, below 0.001 Hz | 22.0 mV, 0.357 pC, 0.4 Hz |
| 6 | 26.0 mV, 0.405 pC, below 0.001 Hz | 27.8 mV, 0.433 pC, below 0.001 Hz | 27.0 mV, 0.413 pC, below 0.001 Hz | 24.5 mV, 0.399 pC, 0.003 Hz |
| 7 | 28.5 mV, 0.445 pC, below 0.001 Hz | 30.5 mV, 0.475 pC, below 0.001 Hz | 29.6 mV, 0.452 pC, below 0.001 Hz | 27.1 mV, 0.440 pC, below 0.001 Hz |

With the stand-in source of disc_offset the means of 30 samples sit 0.6 to 1.5 mV lower, because the servo settles at another operating point there, and the sigma is 1.8 to 2.0 mV at every code:

| Code | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 | 9.2 | 10.4 | 10.4 | 8.2 |
| 1 | 11.8 | 13.1 | 13.0 | 10.7 |
| 2 | 14.4 | 15.8 | 15.7 | 13.2 |
| 3 | 17.0 | 18.4 | 18.3 | 15.7 |
| 4 | 19.6 | 21.1 | 21.0 | 18.2 |
| 5 | 22.2 | 23.8 | 23.6 | 20.7 |
| 6 | 24.8 | 26.4 | 26.3 | 23.3 |
| 7 | 27.5 | 29.1 | 28.9 | 25.7 |

| Figure | typ | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|
| smallest step between adjacent codes over 30 samples, mV (row threshold_steps, 1 min) | 2.49 | 2.54 | 2.37 | 2.32 | disc_offset |
| largest step, mV | 2.75 | 2.78 | 2.93 | 2.62 | disc_offset |
| offset sigma at code 4, mV (row disc_offset_sigma at typ, 5 max) | 1.95 | 1.91 | 1.93 | 1.93 | disc_offset |
| hysteresis at codes 0, 4 and 7, mean, mV | 6.60, 6.60, 6.61 | 7.44, 7.43, 7.42 | 6.55, 6.44, 6.54 | 6.36, 6.37, 6.38 | disc_offset |
| move of the baseline from code 0 to code 7, mV | 17.8 to 18.8 | 18.3 to 19.1 | 18.0 to 19.1 | 17.0 to 18.0 | disc_offset |
| 0.5 pC fires at code 4 (row disc_trigger) | 30 of 30 | 30 of 30 | 30 of 30 | 30 of 30 | trigger |
| noise at the comparator input, mV rms (estimate) | 3.52 to 3.72 | 3.40 to 3.64 | 3.39 to 3.59 | 3.50 to 3.67 | trigger |
| trip at code 4, mV | 17.5 to 22.9 | 19.3 to 24.6 | 18.4 to 24.2 | 16.2 to 21.6 | trigger |
| lowest threshold over noise at code 4 | 4.83 | 5.45 | 5.25 | 4.51 | trigger |
| noise hits of that sample by Rice, with the nominal f0 | 420 Hz | 14 Hz | 44 Hz | 2.1 kHz | trigger, hit_timing |
| delay from `in` to `hit`, 0.5 pC, ns | 16.4 to 19.7 | 20.5 to 25.6 | 17.6 to 21.3 | 14.6 to 17.5 | trigger |
| servo phase margin, deg (row disc_servo_pm, 45 min) | 69.8 | 73.6 | 70.7 | 66.8 | disc_loop |

The noise estimate of trigger is the `.noise` run at each sample's own operating point, integrated from 1 kHz to 1 GHz on `vf` against `vthr`, so it carries the DAC's noise on `vthr` as well. The lowest sample at fast_cold keeps 4.5 sigma at code 4, which Rice's formula puts near 2 kHz of noise hits, and one code up it keeps 5.2 sigma (about 60 Hz). The system can therefore raise the code of such a channel, while the default keeps the smallest charge firing in every sample at slow_hot, where the lowest peak at `vf` is 30.5 mV against a highest trip of 24.6 mV.

The steps are far from the row's limit. The 1 mV minimum is 40 % of the design step and twenty times the resolution of the sweep, so a step that falls below it means a unit or a switch that no longer works, not mismatch. Codes 0 and 1 sit within about three noise sigma and give tens of kHz to MHz of noise hits at every corner, so they are for tests. At code 0 the hysteresis is larger than the threshold in samples at about -2 sigma of offset (1 to 4 of 30 per corner, where disc_offset finds no release within its sweep), and `hit` then falls only on noise.

#### Results

Figures below come from the schematics of the first cut, with 16 fixed units and RCB at 100 um (see the smallest charge on the extracted front end for the present figures). The threshold and hysteresis are from `signoff sim signoff/channel.toml disc_offset --corner CORNER --samples 30`, the pulses, delays and noise from `trigger` with 30 samples (means, and the range where given), and the loop from `disc_loop` without mismatch.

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

ngspice's devices are silent in transient, so the noise is an estimate from `.noise` at the operating point, integrated from 1 kHz to 1 GHz at the comparator input. Most of it is the front end's series noise, which the 50 pF of the SiPM turns into a current that rises with frequency. At `vtim` it is flat from about 30 MHz up to the front end's bandwidth, and the RC in front of the pair takes about 40 % of it away, to 3.3 to 3.6 mV at `vf` (trigger, baseline_noise_mv), so five sigma is at most 18 mV, below the lowest mean threshold of 20.3 mV (fast_cold). A threshold lowered further would need less noise from the input stage, not a different load.

The hysteresis of about 2 sigma of that noise keeps the slow trailing edge (about 0.65 mV/ns) from giving a second edge: the edge takes about 10 ns to cross it. The logic's rule that a new edge counts only after `hit` has been low for a stated number of cycles covers the rest.

The charge that arrives before `hit` stays on Cf, because the soft reset discharges it with a time constant of 2.2 us. At slow_hot a 0.5 pC pulse has delivered about 40 % of its charge when `hit` rises, and the soft reset loses about 0.2 % of the pulse before it opens. The 20 pC pulse now trips after 7.8 ns at slow_hot, against 1.8 ns in the first cut, mostly from the RC in front of the pair. By the same estimate this costs nothing in the conversion.

#### Smallest charge on the extracted front end

With the input stage and the amplifier extracted, 4 of 30 mismatch samples miss the 0.5 pC pulse at slow_hot (`.ci/run` on a clean clone, trigger, row disc_trigger), while every sample fires at the other corners and at every corner on the schematic. The peak at the comparator input is 26.7 to 34.3 mV with a mean of 31.1 mV, against 33.8 mV on the schematic, so the layout costs about 2.7 mV of a margin of about 5 mV. A nominal run at slow_hot (`hit_timing`) puts the loss at `vtim` itself, 36.4 mV extracted against 40.6 mV on the schematic, although `vtim` carries only 27 fF of wiring. Three attempts on the discriminator were recorded and not kept:

| Attempt | Misses at slow_hot | Baseline noise at fast_cold |
|---|---|---|
| threshold resistor R2 at 5.4 um instead of 6.0 um (threshold 1.6 mV lower) | 3 of 30 | 3.46 mV |
| input filter RF at 150 um (about 39 kohm) | 3 of 30 | 3.76 mV |
| timing load RAC at 210 um (about 54 kohm) | 5 of 30 | 3.63 mV |

The samples that miss have a low peak as well as a high threshold. The high threshold turned out to be the trim servo at the top of its range (see the failure at slow_bcs below): with 16 fixed units `vtim` sat 4.7 mV above the reference at slow_hot. With 18 fixed units and RCB at 120 um every one of the 30 samples fires at slow_hot (`signoff sim signoff/channel.toml trigger --corner slow_hot --samples 30`, extracted front end), with 29.7 to 33.3 mV of peak at `vf` against a threshold of 19.9 to 23.3 mV at the operating point. At typ, slow_cold and fast_cold all 30 fire as well, with no double edge, so the disc_trigger row is met at every CI corner. The whole run of `.ci/run` on a clean clone agrees: 30 of 30 at every corner, with 29.7 to 34.0 mV of peak at `vf` and no double edge.

The price is noise margin at the fast corners. The servo's error near the top of its range had lifted the threshold everywhere, so the threshold falls by 1.2 mV at fast_cold and 1.3 mV at typical, and the higher load adds about 4 % of noise (`hit_timing`, nominal, extracted front end):

| Figure | typ, before | typ, after | fast_cold, before | fast_cold, after |
|---|---|---|---|---|
| threshold at the operating point, mV | 21.77 | 20.44 | 20.69 | 19.53 |
| baseline noise at `vf`, mV rms | 3.48 | 3.62 | 3.46 | 3.61 |
| threshold over noise | 6.25 | 5.64 | 5.98 | 5.41 |

disc_offset at typ gives an offset sigma of 2.43 mV against 2.41 mV before (30 samples, schematic), and the servo keeps 66.8 degrees at fast_cold (disc_loop).

#### Design failures met

- **Wide single fingers.** A PMOS of 40 um in one finger needed 0.74 V of VSG at 50 uA, and 0.57 V in four fingers. Every device has fingers of 5 um or less.
- **Sink output resistance.** An uncascoded NMOS sink gave only 10 to 25 kohm at 150 uA and set the load instead of the resistor. The fixed sink is cascoded and the trim sink degenerated.
- **Cascode gate not at AC ground.** The sink impedance fell from 20 to 11 kohm between 1 and 10 MHz because the gates sat on about 28 kohm. Each has 2 pF of cap_cmim.
- **Servo too fast.** The first servo crossed over near 6 MHz and cut the pulse. The trim sink is degenerated, the servo tail is 0.2 uA, and a start-up follower keeps power-up acquisition within 5 us.
- **Servo output in triode.** With too much trim current the servo output rose to within 60 mV of its tail and the baseline sat 10 mV above the reference. The trim sink is wider with 3.3 kohm of degeneration, and the servo output sits at 0.52 V at slow_hot.
- **Reference kicked by the pair.** The tail moves with `vtim`, and through the reference-side gate it pulled `vthr`. `vthr` has 2 pF.
- **Trip level quantised.** A single DC sweep at 2 mV steps put every trip level on a step, which hid the offset. disc_offset sweeps twice, the second time in 0.5 nA steps.
- **Threshold kicked by the class-A stage.** When `out2` fell, the class-A load pulled the shared PMOS bias line down by 40 mV, and `vthr` moved up by 20 mV for about 50 ns, a decaying hysteresis that released `hit` early. The class-A load has its own gate line (`pb2`).
- **Pulse lost to the comparator's kickback.** Near the trip `out1` swung 0.4 V and through the pair's gate-drain capacitance held `vtim` near the reference for about 10 ns. Cascodes sit under the pair, and the pair sits behind 50 kohm.
- **Pair out of saturation at 1.08 V.** With cascodes a third of the pair's width the pair kept only 0.09 V, and 11 mV of overdrive did not trip it. The cascodes are as wide as the pair, with their gates at half the baseline.
- **Hysteresis current on the sink bias.** A hysteresis sink mirrored from `nb` put 0.7 mV on the gate of the 150 uA fixed sink, and `vtim` jumped 20 mV at every trip. The hysteresis current comes from `pb2`.
- **Offset sigma of 2.6 mV.** A smaller pair raised the offset sigma to 2.5 to 2.7 mV (disc_offset, 30 samples). Longer mirror loads in the servo and the comparator brought it to 1.83 to 1.90 mV.
- **Too little filtering.** With 33 kohm in front of the pair the noise estimate rose to 3.9 to 4.0 mV and five sigma reached the threshold at fast_cold. The resistor stays at 50 kohm.
- **Smallest charge missed at slow_bcs.** At ss, 1.08 V and 70 C with best-case rppd, 14 of 30 samples did not fire on 0.5 pC (trigger, `make -j3 crossings`). An operating point of the trigger deck (nominal, extracted front end) showed the cause: with 16 fixed units the trim servo sat at the top of its range (`vserv` 0.59 V), so `vtim` stayed 11.8 mV above the reference at slow_bcs and 4.7 mV above it at slow_hot, which raised the threshold by as much, and the trim sink at its top cut the load to 12.7 kohm. The fixed sink now has 18 units, and RCB is 120 um, which lifts the cascode gate so that the bottom device keeps 0.18 V at a baseline of 0.33 V. The servo then sits at 0.48 V, and the load at slow_bcs is 18.2 kohm. 27 of 30 samples fire at slow_bcs, and every sample fires at slow_hot on the extracted front end. The remaining misses stand in `signoff/pending`.
- **Threshold DAC that moved the baseline.** The first DAC sourced PMOS units into `vr` and sank NMOS units from `vthr`, which left the string at 10 uA only as long as the two kinds matched. They did not: NMOS units mirrored from `nb` pulled `vthr` and the baseline down by 35 mV at typ, and with a replica diode fed by two PMOS units they still ran 1.7 % high (the diode at 0.30 V of VDS, the units at 0.37 V) and pulled them down by 7 mV (disc_offset, typ, nominal). The PMOS units now feed the whole string, so its current no longer depends on the code, and the NMOS half is gone.
- **Release beyond the sweep at code 0.** At code 0 the release lies only about 2.6 mV below the baseline on average, where the servo comes back into range and `vtim` flattens, and in 15 of 30 samples at typ it lay more than 1 uA of reference current above the trip, so the failed measure voided the sample. disc_offset sweeps 4 uA for the release, and a release that it still misses (1 of 30 at typ, where the code-0 threshold is 5.3 mV, below the hysteresis) no longer voids the thresholds.
- **Fine sweep starting inside the hysteresis.** In the front-end deck the trim servo leaves `vtim` only about 6 kohm of DC slope near the trip, so the 6.6 mV of hysteresis spans about 1 uA of sink current. At codes 0 to 2 a fine sweep that started 1.5 uA short of the trip found its first operating point with `hit` already high (hit_timing, typ). Every fine sweep now starts where `vtim` is still 8 mV above the trip.

## Conversion control

The control logic (`rtl/conversion_control.sv`) is one 250 MHz state machine plus a start flop clocked by `hit` itself, or by `trigger` for a forced conversion. The start flop is the one asynchronous path in the design. It is set by a rising edge of `hit` or `trigger` while `armed` is high, and `armed` is a register that is high only in idle, so the flop is held clear for the whole conversion. Both inputs clock the one flop through an OR gate. While `trigger` is high, a rising edge of `hit` cannot reach the flop, so `trigger` is a short pulse (20 ns in the logic bench). Its output is combined with registered outputs only, which keeps the switch controls free of glitches:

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
| IDLE | 1 | 0 | 0 | hit | 0 | synchronised start (or a synchronised rising edge of `hit`); a synchronised `hit` during acquisition, or in the two cycles after it, goes to CLEAR |
| INTEGRATE | 0 | 0 | range | 1 | 0 | `int_cycles` cycles have passed |
| DISCHARGE | 0 | 0 | range | 1 | 1 | synchronised `above` low, or the count is 255 |
| CLEAR | 0 (1 when entered from RELEASE or IDLE) | 1 | range | 1 | 0 | 8 cycles, and 64 quiet cycles of `hit` if it was seen |
| RELEASE | 1 | 0 | 0 | 1 | 0 | 16 cycles; a `hit` here goes back to CLEAR |

The code is the number of clock cycles spent in DISCHARGE with the synchronised `above` high, so it carries a constant offset of about two cycles from the synchroniser. `valid`, `overflow` and `pileup` are latched with the code and stay until the next start. A new pulse during integration (after its first cycle) or discharge sets `pileup`. A rising edge of the synchronised `hit` counts as a new pulse only after `hit` has been low for 4 cycles, so noise on a slow trailing edge that crosses the threshold again is not taken for a second pulse. The first integration cycle is skipped because the start and the `hit` synchronisers can resolve one cycle apart on the same edge. `acquire` is high during reset and for 16 cycles after the synchronised release, and the logic stays disarmed while it is high, because the acquisition resistor is still across the unit capacitor. It also stays disarmed for two more cycles, the synchroniser's depth, so that a `hit` that rose in the last cycles of acquisition reaches the state machine while it still counts as a hit in acquisition. The range register loads only while `armed` is low, so only while the start flop is held clear. That is the case during acquisition and in the cycle in which the channel arms again after a conversion. A range write in idle drops `armed` for one cycle, in which the register loads, unless the start flop has already fired, so `range_latched` follows the pin within three cycles. `connect` follows the start flop and the registered range before the state machine has seen the start, and this way the register can never change between the two. The latched value (`range_latched`) drives both `connect` and the discharge source, so a range write during a conversion takes effect at the next one.

A `hit` that rises in the last cycles of RELEASE, while the start flop is still held clear, is caught in IDLE by its rising edge through the `hit` synchroniser. That start comes one or two cycles late, which costs nothing because the soft-reset time constant is microseconds. A pulse that rose during acquisition is never converted, because the acquisition resistor has already taken part of its charge. It is dumped as a late pulse is in clear: the control goes from IDLE to CLEAR with `busy` high and holds the hard reset until `hit` has been low for 64 cycles.

A forced conversion is exactly a conversion started by `hit`. It has the same window, discharge, clear and release, and a pulse that comes during it sets `pileup`. A `trigger` during a conversion does nothing. The system uses it to read a channel's zero-charge code, and the model's sweep uses it for charges below the discriminator's threshold.

For timing, the start flop is clocked from `hit` and `trigger`, each an asynchronous clock of its own, and its clear from `armed` is a recovery and removal path against them (see the flow below).

### Co-simulation

The RTL runs under ngspice's `d_cosim` with `simulation="ivlng"`, one input vector (clk, rst_n, hit, trigger, above, range, int_cycles[5:0]) and one output vector (soft_rst, hard_rst, connect, hold, discharge, acquire, range_latched, code[7:0], valid, overflow, pileup, busy). Vector bits are listed MSB first. The Icarus shim advances in whole time units, so the module uses `timescale 1ps/1ps`. The `d_cosim` model must be given `delay=50p`, and the input `adc_bridge` must have `in_low` equal to `in_high` (see the failures below).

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

No row reads cosim_check, so it runs with `signoff sim` only.

### Logic bench

The `logic` bench in `signoff/channel.toml` runs two Icarus testbenches through `tests/logic/run.sh`: the reset test (figure `unknown_outputs`) and the conversion test around the real-number model (figure `failures`). The conversion test led to three changes in the RTL, described below, and the flow was run again on the changed RTL. With the changed RTL under the transistors, `signoff sim signoff/channel.toml channel --corner typ` read the same six codes as before (26, 96 and 232 in the low range, 28, 98 and 236 in the high range), and `startup` at fast_cold settled in 13.6 us, also as before (both on the schematic, as signoff labels the channel configuration).

#### Reset test

The testbench (`tests/logic/reset_test.sv`) powers up 96 copies of the control side by side, one for each case. The clock is stopped low, stopped high or running from time zero, and `hit`, `trigger`, `above` and `range` sit at 0 or 1 with `int_cycles` at 0 or 63, in every combination. `rst_n` is low from time zero. Stopped clocks start at 20 ns, reset is released at 61 ns, and the run ends at 1.26 us, so each case covers reset with the clock stopped, reset with the clock running, and the first conversions after the release (with `hit` held high the control leaves acquisition for a clear that lasts as long as `hit`). Every output bit is sampled halfway between clock edges, and a bit that is ever X or Z counts once for its case. The figure is `unknown_outputs`, and each case with a miss is printed with its unknown bits.

It gives 0 unknown outputs in all 96 cases (`signoff sim signoff/channel.toml logic --corner typ`, RTL in Icarus).

#### Conversion test

The conversion test (`tests/logic/conversion_test.sv`) wires `conversion_control` to `channel_model` as the channel netlist wires it to the transistors. The switch controls drive the model, `range_latched` is the model's `range`, and the model's own `hit` and `above` go back to the logic. No bench trigger stands beside the discriminator, so every conversion starts from the model's `hit`. SiPM pulses (1 ns rise, 40 ns decay) go into the model's `in`, each at a different phase of the clock, and the bench follows every conversion from the rise of `busy` to its fall.

The expected code is the model's own `predict_code` for the pulse's charge, range, window and DAC code, with the model's default parameters. A code must lie within one count of it (the clock phase), or within 1 % where that is larger, because the servo's proportional path takes a little of the charge that arrives before the hold and the prediction leaves that out (see the failures below). A charge that the prediction puts at 255 must read 255 with `overflow`. Everything else is exact and comes from the states table and the channel's rules of operation:

| Rule | Check |
|---|---|
| start | `busy` high, `soft_rst` low, `hold` high and `connect` at the latched range within 1 ns of `hit` |
| window | `discharge` rises `int_cycles` + 3 clock edges after `hit` (two for the synchroniser, one for IDLE) |
| discharge | lasts code + 1 cycles, with `valid` low until its end and rising with it, once |
| clear | hard reset from the end of the discharge for 8 cycles, or until `hit` has been low for 64 to 68 cycles after a late pulse |
| release | soft reset returns and `connect` falls as the hard reset ends, and `busy` and `hold` fall 16 cycles later |
| ready | `busy` low within 2 us of the fall of `hit` |
| flags | `overflow` exactly at 255, `pileup` as the case expects |
| reset | every output at its reset value 1 ns after `rst_n` falls and at the end of reset, `acquire` falling 18 cycles after the release, no conversion without a pulse |

Nine more rules are sampled halfway between clock edges at every cycle outside reset, and a broken rule counts once in each case:

- `discharge` only with `connect` equal to `range_latched`, both resets off, and `hold` and `busy` high
- the hard reset only with `hold` and `busy` high, never with `discharge`
- the idle levels of the switches whenever `busy` is low
- `hold` high once `hit` has been high for four samples
- the soft or the hard reset on while `acquire` is high
- `overflow` exactly at a valid 255
- code and flags steady while `valid` is high
- `range_latched` steady while `busy` is high
- `range_latched` equal to the range pin once both have been steady for three samples in idle

| Case | Stimulus | Expected |
|---|---|---|
| charges | 10, 50, 100 and 200 % of full scale with windows of 8, 48 and 63 cycles, and 20, 80 and 1000 % at 48, in each range; 50 % at DAC codes 0 and 15 | predicted code, `overflow` from 200 % up |
| hit in integration | 0.5 pC, then 1 pC 120 ns after `busy` rises | `pileup` |
| hit in discharge | 2.5 pC, then 1 pC 100 ns into the discharge | `pileup` |
| hit in clear | 2.5 pC, then 1 pC 2 ns after the hard reset rises | first code without `pileup`, clear held for 64 cycles of low `hit`, no second conversion |
| hit in release | 2.5 pC, then 1 pC 16 ns into the release | as in clear, with the hard reset back within 4 cycles of `hit` |
| hit in acquisition | 2 pC 8 ns after the release of reset | no conversion, a clear held for 64 cycles of low `hit` |
| noisy tail | 2.5 pC (low range, 48 cycles) and 10 pC (high range, 8 cycles), each with two periods of a 12 ns, 20 uA sine from the first fall of `hit`, so that `hit` rises again after less than 12 ns low, once in integration and once in discharge | predicted code, no `pileup`, and at least one extra edge of `hit` |
| range write | the range pin flipped 1 ns after `hit` (before the synchronised start), in integration, in discharge and in clear, from each range in turn | conversion in the old range, the next one in the new |
| range write with a hit | the range pin flipped 0.1 ns after `hit` rises, in the same clock period, from each range in turn | conversion in the old range, `connect` and `range_latched` steady, the next one in the new |
| forced | a 20 ns pulse on `trigger` alone, and with a charge of 1 % of full scale 2 ns after it, in each range | the predicted code of that charge (zero included), `hit` never high |
| trigger in integration | 2.5 pC, then `trigger` 100 ns after `busy` rises | one conversion, no `pileup` |
| hit at the end of acquisition | 2 pC placed so that `hit` rises 1.5 ns after the third, second and last clock edge before `acquire` falls, after 200 ns of reset | no conversion, a clear held for 64 cycles of low `hit` |
| reset | 200 ns of reset in integration, discharge, clear, release and acquisition, high range, 10 pC | reset values, acquisition, a correct conversion 20 us after the release |

Each case with a second pulse, a range write or a reset is followed by a plain conversion, and every conversion by 3 us of quiet. The shortest usable window is 8 cycles. Below it the end comparator's 25 ns delay matters: `above` can still be low when the discharge starts, and the discharge then ends at once. An `int_cycles` of 0 acts as 1.

Results of `signoff sim signoff/channel.toml logic --corner typ` (RTL and real-number model in Icarus, the model's default parameters, which carry the end comparator's trip below the idle level): 79 cases, 2013 checks and 77 conversions, `failures` = 0, and `unknown_outputs` = 0 from the reset test. The codes of single pulses at DAC code 8 were:

| Code (prediction) | 0 % (forced) | 1 % (forced) | 10 % | 20 % | 50 % | 80 % | 100 % | 200 % |
|---|---|---|---|---|---|---|---|---|
| low range, 8 cycles | | | 36 (37) |  | 126 (126) |  | 237 (238) | 255 (255), overflow |
| low range, 48 cycles | 15 (15) | 17 (17) | 37 (37) | 59 (59) | 126 (126) | 192 (193) | 236 (238) | 255 (255), overflow |
| low range, 63 cycles | | | 37 (37) |  | 126 (126) |  | 236 (238) | 255 (255), overflow |
| high range, 8 cycles | | | 37 (37) |  | 126 (126) |  | 237 (238) | 255 (255), overflow |
| high range, 48 cycles | 15 (15) | 17 (17) | 37 (37) | 59 (59) | 126 (126) | 192 (193) | 237 (238) | 255 (255), overflow |
| high range, 63 cycles | | | 37 (37) |  | 126 (126) |  | 237 (238) | 255 (255), overflow |

The pile-up cases read 81 (0.5 pC and 1 pC in integration) and 170 (2.5 pC and 1 pC in discharge), both with `pileup`. No case is a listed miss. The same test run on the previous RTL, with `trigger` added to its start flop's clock, converted the hits that rose one and two cycles before `acquire` fell (4 failures, a scratch build outside the project).

The planted fault `tests/faults/window_one_long.patch` writes the window's compare as `cycles > int_cycles`, so every window runs one cycle long and a window of 63 never ends. The conversion test gives 56 failures with it (a scratch copy under `build/`), while the reset test still passes.

### Flow

`flow/run.sh` (`make flow`) runs the stock OpenROAD flow from `$FLOW_HOME` on the ihp-sg13g2 platform with `flow/config.mk`, on two threads, and writes everything under `build/flow` (or the run folder of signoff). It then times the final netlist with OpenSTA, one Liberty corner per session, on the flow's own extracted SPEF with the constraints and derates of `flow/constraint.sdc` (`flow/sta.tcl`). The router's rule checker is run again on the final layout with the fill in place (`flow/drc.tcl`), and `flow/figures.tcl` reads those reports and prints the worst of the two corners. A whole run takes about 1.5 minutes.

The constraints follow the channel:

| Constraint | Value | Reason |
|---|---|---|
| `clk` | 4.0 ns, driven by sg13g2_buf_4 | 250 MHz conversion clock |
| `hit` | its own clock, driven by sg13g2_inv_1 | clocks the start flop, and comes from the discriminator's kit inverter |
| `trigger` | its own clock, driven by sg13g2_buf_2, asynchronous to `hit` | clocks the start flop for a forced conversion |
| uncertainty | 0.10 ns setup, 0.05 ns hold | |
| `rst_n`, `above`, `range`, `int_cycles` | input delay 1.0 ns max, 0.2 ns min, against `clk` | a quarter of the period for the route from the end comparator's inverter and the bench pins |
| every output | output delay 0.2 ns max, 0 min, 5 fF | each output drives a kit sg13g2_buf_1 in front of its switch |
| `hit`, `trigger` to `clk` | 4.0 ns max delay, clock latency ignored, no hold check | the start flop and `hit` itself enter two-flop synchronisers |
| `clk` to `hit`, `trigger` | 4.0 ns max delay, clock latency ignored, no removal check | `armed` clears the start flop, a recovery path against an edge that has no phase to the clock |
| `hit`, `trigger` to `soft_rst`, `connect`, `hold`, `busy` | 1.0 ns max delay | the switches must follow a start within a nanosecond, kit buffer included |
| derate | 0.95 early, 1.05 late | |

The flow repairs both corners at once (`CORNERS = slow fast`): slow is sg13g2_stdcell at 1.08 V and 125 C, fast at 1.32 V and -40 C. The IHP settings are a cluster size of 8 and 20 um between clock buffers, tracks at 0.48 um by 0.42 um on Metal1 to Metal5, a layer adjustment of 0.3, fill without decap cells, and timing repair after the tree from `flow/post_cts.tcl`, which reads the SDC again with propagated clocks. `HOLD_SLACK_MARGIN` and `SETUP_SLACK_MARGIN` are 0.05 ns.

Results of `signoff sim signoff/channel.toml flow --corner typ` (routed layout, OpenRCX parasitics, 5 % derate):

| Figure | slow | fast |
|---|---|---|
| worst setup slack | 0.097 ns | 0.450 ns |
| worst hold slack | 0.108 ns | 0.052 ns |

The worst setup path runs from `hit` through the start flop to `connect`, `busy` and `hold`, and the worst hold paths are the synchronisers' flop-to-flop links at the fast corner. The final layout has no rule violation and no antenna violation. It holds 405 cells (66 flip-flops, 31 clock buffers) with 6858 um^2 of cell area, 41 % of the core, in a die of 165 um by 165 um. These figures are from the RTL as changed by the conversion test. The first cut gave 0.076 and 0.445 ns of setup slack and 0.212 and 0.069 ns of hold slack, with 402 cells.

### Design failures met

- **Reset missed at time zero in co-simulation.** `d_cosim` sets the inputs before the RTL processes wait on them, so a reset held low from the start made no edge, and every output stayed unknown while the clock was stopped. The reset inverter is an `always_comb` block, which runs once at time zero after the flops wait on it.
- **Start delayed by 1 ns.** `d_cosim` has its own output delay of 1 ns by default. The deck sets `delay=50p`.
- **Coarse time in Icarus.** The shim steps in whole time units, so a 1 ns unit would round the asynchronous start to the nanosecond. The module uses a 1 ps unit.
- **`$isunknown` on a concatenation.** In Icarus 13 it reported unknown outputs that were all known bit by bit. A reduction XOR compared with `x` does not have that problem.
- **Codes 8 to 23 % short from the model's servo.** The model's null followed the input current with a time constant of 0.5 us whenever `hold` was low, so it took the part of each pulse that arrived before the model's `hit`. In the first run full scale read 181 for 234 in the low range, and ten times full scale read 146 without `overflow`. After an overflow the null swung back below the baseline, and the next 0.5 pC pulse read 0. The model's own sweep bench did not show this, because its trigger holds the servo at the very start of each pulse. The model's servo now senses what the real one senses, the current in the soft-reset and acquisition resistors. In idle a proportional path cancels the resistor's pole, so the null still follows the input with `servo_tau`, and that path lags by 0.1 us, as the servo's RZ does with the gate of its V-I stage. Acquisition is integral only. Full scale now reads two counts under the prediction in the low range and one under in the high range, which is the 1 % allowance of the bench. The model's smoke test still passes with every code within one count.
- **Pulse in acquisition converted from its middle.** IDLE started on the level of the synchronised `hit`, to catch a hit at the end of release. A 2 pC pulse that rose 8 ns after the release of reset was still high when `acquire` fell, and it was converted although the acquisition resistor had already taken part of it. IDLE now starts only on a synchronised rising edge, which still catches the end of release. The pulse was then not converted, but its charge stayed on Cf and reached the servo, and the next 2.5 pC pulse, 3 us later, read 112 for 118. A pulse during acquisition now sends the control from IDLE to CLEAR, as a late pulse does.
- **Range switched before the synchronised start.** IDLE copied the range pin into its register at every cycle until the synchronised start, while `connect` already followed that register through the start flop. A range written 1 ns after `hit` switched the feedback units during the pulse, and the low-range conversion of 2.5 pC read 31 for 118, with `range_latched` changing while `busy` was high. The register now holds from the hit on (while the start flop is set, and in the cycle of the start). The new path from the start flop into that register is one more crossing from `hit` to `clk`, which the constraints already bound to one period. It had no synchroniser, so a range written in the same clock period as a hit could still land either way and change `connect` between the hit and the start. The register now loads only while `armed` is low, when the start flop cannot be set (see above), and the conversion test writes the range in the clock period of a hit.
- **A hit in the last cycles of acquisition converted.** `acquire` falls on the 18th edge after the release, and a `hit` that rose in the last 8 ns before it had not passed the two-flop synchroniser by then. The dump branch missed it, and IDLE converted it one or two cycles later from its synchronised edge, after the acquisition resistor had acted on its first part. With the previous RTL the conversion test converted the hits that rose 1 and 2 cycles before `acquire` fell (4 failures). The logic now stays disarmed, and dumps a synchronised `hit`, until `acquire` has been low for two cycles.
- **One start flop for each input.** A second start flop for `trigger`, ORed with the first, put a NOR gate and an inverter between the flops and every switch output after synthesis, and the path from `hit` to `connect` missed its 1 ns bound by 0.06 ns at the slow corner. One flop clocked through an OR of `hit` and `trigger` puts the gate on the clock side, and the bound is met.
- **Slow recovery after a reset during a conversion.** The reset state is the idle state, so the charge on Cf goes through the acquisition resistor into the servo. 4 us after the release, a high-range pulse of 10 pC read 108 after a reset in integration and 113 after a reset in discharge, for 117, and 117 after a reset in clear, release or acquisition. After 20 us, the time the channel is allowed to settle after power-up, all five read 117, so the bench waits 20 us there. The logic cannot dump that charge itself, because reset can come with the clock stopped. A reset during a conversion should be treated as a power-up.
- **Hit to the switches at 1.14 ns.** The clock tree builder put three buffers on `hit` in front of the one start flop, which added 0.5 ns, and the paths to `soft_rst`, `connect`, `hold` and `busy` missed their bound by 0.24 ns at the slow corner. The tree is now built on `clk` only (`-clk_nets clk` in `CTS_ARGS`).
- **Output buffers.** With that fixed, the same paths still missed by 0.03 ns, because the flow put a port buffer (0.12 ns) on every output. Each output already drives a kit buffer in the channel, so only the inputs get port buffers now.
- **Clock root with a fanout of 16.** With 100 um between clock buffers the tree had no buffers between its root and its 16 leaf buffers on this small core, which breaks the fanout limit of 8. With 20 um it has five levels and no fanout violation.
- **Commands of one bench run side by side.** `signoff sim` without `--corner` ran the logic command once for each corner at the same time, and the runs wrote one shared `build/logic/*.vvp`, which vvp then read half-written ("syntax error"). The logic and flow commands now write into their own run folder (`$SIGNOFF_DIR`).

## Model

The real-number model (`model/channel_model.sv`) stands in for `analog_channel` under the conversion control, with the same ports. `in` and `ibias` are `real` inputs in amperes, every other port is a logic level. The model steps its state every 100 ps on a grid offset by 50 ps from whole nanoseconds, so its events never share a time slot with a clock edge. Its parameters hold design values and are replaced at run time by a file of `name value` lines given as `+model_params=FILE`. An unknown name or a garbled line stops the simulation. Values that no bench measures carry the suffix `_design` in that file (`servo_tau_design`, `r_soft_design`, `r_acquire_design`, `r_hard_design`, `hit_hysteresis_design`, `disc_servo_tau_design`), so a reader of the file can tell them from measurements, and the model takes no other name for them.

### Equations

The input stage is one pole at the measured bandwidth. The servo senses what the real one senses, the current in the soft-reset and acquisition resistors. In idle its proportional path cancels the resistor's pole, so the null follows the input's DC part with `servo_tau` (0.5 us) through a 0.1 us lag, as RZ does with the gate of the V-I stage, and acquisition is integral only. While `hold` is high the null is frozen, so dark current never reaches the integrator, and the part of a pulse that arrives before the hold stays on Cf. The integrator then sees

    i_int = share(range, code) * (i_front - i_base) * (1 - droop * (vout - v_hold)) + i_residual - discharge * i_discharge(range) * ibias / 10 uA

on Cf(range), where `v_hold` is `vout` at the rise of `hold`. At that rise the servo's input switches add `q_pedestal` to the integrator. `connect` joins the range units with no charge of their own, so the swing shrinks by Cf_low / Cf_high. The soft reset (2.2 Mohm), the acquisition resistor (0.1 Mohm) and the hard reset (1 kohm) pull `vout` back to its idle level, `vcm + idle_offset`, while they are on. The discharge current starts `discharge_lag` after the rise of `discharge`, which stands for the charge that the source's switching edge and its first tens of nanoseconds lack. `vout` stops at the measured ceiling and at 0.05 V. `above` is `vout > vcm + end_offset`, timed from the crossing within the step and delayed by `end_delay`. The offset is negative (about -14 mV), so `above` is high in idle, as on the transistors. `hit` compares the input current through a further 7 ns pole, less a 0.4 us baseline, with `hit_threshold` (30 % hysteresis) and is delayed by `hit_delay`. With `ibias` below 1 uA both outputs are unknown.

The model predicts its own code with `predict_code(charge, range, window, dac_code)`, which a testbench calls as a function of the instance. The swing follows dV/dq = share (1 - droop V) / Cf, the idle offset, the pedestal and the residual over the window and 1.5 periods of start latency are added, and the discharge runs down to the end threshold after its lag, plus the comparator's delay. The counter reads `above` through two flops, so the code is one more than the clock periods begun between the rise of `discharge` and the fall of `above`, and it stops at 255. Over the 200 conversions of the bench at typ the RTL's code and the prediction differ by at most one count.

### Parameters and the block bench

The model bench (`model/bench.py`, bench `model`) writes one ngspice deck, runs it at the corner and takes every parameter from it. The deck instantiates the blocks as `analog_channel` does, with three ammeters on the integrator node (front-end output, integrator pin, discharge source). The controls come from bench sources through kit buffers, timed as the logic times a forced conversion from each pulse's start, and the SiPM pulses have a 1 ns rise and a 40 ns decay into 50 pF.

| Parameter | Measured as | Deck event |
|---|---|---|
| bandwidth_hz | -3 dB point of the front-end output current against 1 MHz | `ac`, idle, code 8 |
| cf_low, cf_high | charge into the integrator pin over the swing of `vout`, pulse to discharge | 90 % conversions |
| i_discharge_low, i_discharge_high | mean current into the integrator pin during the discharge, with the residual added back | 20 and 90 % conversions |
| idle_offset | `vout - vcm` in idle, before the first event | idle |
| discharge_lag | charge that the integrator pin lacks in the first 60 ns of the discharge against its steady current, in seconds of that current, with the residual and the pulse's 40 ns tail taken off | 20 % conversions |
| i_residual, q_pedestal (each range) | slope of `vout` over the second half of the window, and the step that is left | conversion with no charge |
| end_offset, end_delay | straight line through the level of `vout - vcm` at the fall of `above` against the ramp's slope, slow ramps (0.45 V/us) and a fast one (1.6 to 2 V/us, high-range current on the unit Cf) | every conversion |
| vout_max | highest `vout` in the window | 2.4 times low-range full scale |
| hit_threshold, hit_delay, hit_tau | the threshold and delay that give the measured `hit` delays of 0.5 and 18 pC through the model's own filters, with the 7 ns design filter or, where the 0.5 pC pulse fires later than that filter's peak allows, the shortest longer one that can; the bench fails if none up to 30 ns can | every pulse |
| share_low_N, share_high_N | charge into the integrator pin within 300 ns of a half-scale pulse, less the residual before it, over the charge at `in`, at zero swing | code slots 0 to 15 |
| share_droop_low, share_droop_high | the droop that brings the shares of the 20, 50 and 90 % pulses at code 8 to one share at zero swing through the model's own swing equation, and each code's share at zero swing from it | code 8 slot |

Each code slot steps the DAC code with `acquire` high for 5 us, tracks for 2 us, raises `hold` and clears the servo's switch step with a hard reset, and then takes each pulse from a hard reset of its own, 600 ns apart. The deck takes about 3.5 minutes at a corner on one core and the model's 200 conversions in Icarus about 40 s.

The bench then runs the model with the RTL: 64 charges a range from 1 to 100 % of full scale, the points at 20, 50, 80 and 90 %, and 20 and 90 % at every DAC code. Each is a forced conversion, from a rising edge on the RTL's `trigger` at the pulse's start, so charges under the discriminator's threshold convert too. Charges above it are forced as well, because a start from the model's own `hit` comes after part of the pulse has reached Cf, and the servo's proportional path takes a little of that before the hold. The prediction leaves this out, and it cost 2 counts at full scale in the smoke test, so hit-driven starts are left to the logic bench, which allows 1 % there. The bench prints the steps over 20, 50 and 80 % (`min_step_counts`), the INL over 1 to 100 % against the best straight line in % of its code at full scale (`inl_pct`), the INL from 5 % up under its own name (`inl_from_5pct_low_pct`, `inl_from_5pct_high_pct`), the gain between 20 and 90 % against the transistor conversions (`gain_error_pct`), and the largest difference between a code and the model's own prediction (`prediction_miss_counts`, own row `model_prediction_miss`, 1 count at most).

The own row on the prediction is what checks the model's equations against its own prediction with measured parameters. The logic bench runs the model with its built-in values, in which the pedestal, the residual, the discharge lag and the droop are zero, so a sign slip in one of those terms passes there. With the measured pedestal of -4 fC on 1.1 pF, the same slip moves the code by about 4 counts, which the row fails.

#### Known-answer test of the extraction

`model/test_measure.py` (`make unit`) drives an ideal integrator in Python through the bench's own timeline of control lines and pulses, with known Cf, share, droop, residual, pedestal, discharge current, discharge lag, idle offset, end comparator offset and delay, and discriminator threshold, delay and filter. It writes the waveforms that the block deck would, runs the bench's whole extraction on them, and checks that each parameter comes back. The recovered errors are:

| Parameter | Error |
|---|---|
| cf_low, cf_high | +0.04 %, +0.06 % |
| share at every code, low / high | -0.05 % / -0.05 % |
| share_droop_low, share_droop_high | +0.003 %, -0.02 % |
| i_residual_low, i_residual_high | +0.04 %, +0.06 % |
| q_pedestal_low, q_pedestal_high | +0.04 %, +0.86 % |
| i_discharge_low, i_discharge_high | -0.37 %, -0.36 % |
| discharge_lag | +2.3 % (of 1.5 ns) |
| end_offset, end_delay | -0.02 %, +0.02 % |

The test allows 1 % on every parameter but the discharge lag (5 %) and the discriminator's threshold and delay (2 and 5 %, because its delays fall on the model's 100 ps step). Two more tests give the discriminator fit a small charge that fires after its peak: it must take a longer filter where one reproduces the delay and fail where none does. The high-range pedestal carries the decay of the low-range event's residual step through the soft reset, and the discharge current the tail of the pulse at the discharge edge, both of which the model reproduces as well. A transistor conversion is counted as the time from the discharge edge to the end comparator's fall times 250 MHz (`transistor_counts_*`), which leaves out the 1.5 counts of latency that the gain does not see.

### Results

Figures below come from `signoff sim signoff/channel.toml model --corner CORNER` on this branch, one corner at a time, with the front end extracted and every other block from its schematic. Gains are in counts per pC between 20 and 90 % of full scale at DAC code 8, the model's from its codes and the transistors' from the discharge times. Values are given as low range / high range.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| min_step_counts, 50-20 % and 80-50 % (limit 1) | 67, 66 / 67, 66 | 67, 65 / 67, 67 | 68, 66 / 68, 67 | 67, 65 / 68, 66 |
| gain_error_pct (limit 3) | 0.72 / 0.03 | 0.30 / 0.20 | 0.54 / 0.35 | 1.72 / 1.26 |
| prediction_miss_counts (limit 1) | 1 | 1 | 1 | 1 |
| model gain | 44.00 / 11.07 | 44.00 / 11.14 | 44.86 / 11.29 | 44.00 / 11.14 |
| transistor gain | 43.69 / 11.08 | 43.87 / 11.12 | 44.62 / 11.25 | 43.26 / 11.00 |
| model gain over DAC codes 0 to 15 | 44.00 to 44.29 / 11.07 | 44.00 to 44.29 / 11.14 | 44.57 to 44.86 / 11.29 | 43.71 to 44.00 / 11.14 to 11.21 |
| inl_pct over 1 to 100 % (stretch, 1) | 0.64 / 0.28 | 0.67 / 0.43 | 0.46 / 0.25 | 0.58 / 0.22 |
| INL over 5 to 100 % (inl_from_5pct) | 0.50 / 0.27 | 0.62 / 0.39 | 0.35 / 0.24 | 0.62 / 0.23 |
| model codes at 20, 50, 80, 90 %, low range | 59, 126, 192, 213 | 64, 131, 196, 218 | 60, 128, 194, 217 | 55, 122, 187, 209 |
| model codes at 20, 50, 80, 90 %, high range | 60, 127, 193, 215 | 64, 131, 198, 220 | 61, 129, 196, 219 | 57, 125, 191, 213 |
| transistor counts at 10, 20, 90 %, low range | 37.5, 59.8, 212.7 | 42.9, 65.3, 218.8 | 38.8, 61.3, 217.5 | 33.3, 55.5, 206.9 |
| transistor counts at 20, 90 %, high range | 60.4, 215.5 | 65.0, 220.7 | 62.2, 219.6 | 57.0, 211.1 |

The parameters that the bench measured at each corner, in the same runs:

| Parameter | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| bandwidth, MHz | 174.9 | 161.6 | 195.8 | 184.5 |
| share at code 8, low / high | 0.0932 / 0.0986 | 0.0910 / 0.0981 | 0.0948 / 0.0988 | 0.0943 / 0.0999 |
| droop, 1/V, low / high | 0.143 / 0.052 | 0.181 / 0.081 | 0.096 / 0.027 | 0.136 / 0.041 |
| Cf, pF, low / high | 1.099 / 4.384 | 1.209 / 4.819 | 1.208 / 4.800 | 0.989 / 3.948 |
| discharge current at Cf, uA, low / high | 0.512 / 2.195 | 0.497 / 2.165 | 0.517 / 2.181 | 0.519 / 2.214 |
| discharge source's own current, uA | 0.565 / 2.258 | 0.560 / 2.239 | 0.557 / 2.229 | 0.569 / 2.275 |
| discharge lag, ns | 0.84 | 1.02 | 0.73 | 0.66 |
| residual, nA, low / high | -1.07 / -1.15 | -1.03 / -1.15 | -2.36 / -1.85 | -2.02 / -1.93 |
| pedestal, fC, low / high | -4.46 / -4.11 | -2.94 / -1.51 | -2.39 / 5.79 | -6.21 / -6.66 |
| idle level over vcm, mV | 1.99 | 1.91 | -0.68 | 2.01 |
| end comparator offset, mV, and delay, ns | -14.7, 23.0 | -17.8, 26.6 | -15.5, 22.7 | -12.2, 20.8 |
| output ceiling, V | 1.167 | 1.069 | 1.080 | 1.246 |
| hit threshold, uA at the pin, delay, ns, and filter, ns | 8.18, 5.3, 7.0 | 8.09, 6.3, 8.0 | 8.32, 5.5, 7.0 | 7.93, 4.6, 7.0 |
| vcm, V | 0.300 | 0.331 | 0.327 | 0.269 |

The bench took about 3.5 minutes a corner on one core. Every row of the model is met at every corner: the INL over 1 to 100 % of full scale is 0.22 to 0.67 % against the stretch row's 1 %, now that every charge crosses the end comparator's trip, and from 5 % up it is 0.23 to 0.62 %. The largest gain error is 1.72 % (low range, fast_cold), against 3 %. The RTL's codes differ from the model's own prediction by one count at most at every corner, which is the clock phase. The model's gain at one DAC code is quantised to one count over the 3.5 pC (low) and 14 pC (high) between its two charges, about 0.6 %, so the spread over the codes is at most one step. The high-range pedestal at slow_cold is positive (5.8 fC), which the straight line of the code absorbs like the negative ones elsewhere.

### Design failures met

- **Model gain 6.6 % low.** The first bench took the share at the front end's output (0.0927 at typ) and the discharge current at the discharge source (0.538 uA). Only 0.487 uA of that current reaches Cf in the low range and 2.09 of 2.15 uA in the high range, because the front end's output current falls by 40 to 70 nA while the discharge runs and recovers after it. The bench now takes both at the integrator pin, which moved the low range from 6.6 % below the transistors to 1.6 % above, with the high range 2.6 % above (model at typ).
- **Share falling with the swing.** At typ the share reaching Cf by the discharge edge fell from 0.0911 at 20 % to 0.0899 at 90 % of low-range full scale, and from 0.0971 to 0.0959 in the high range, so the loss follows the swing and not the current. With a single share at half scale the model's gain between 20 and 90 % came out above the transistors'. The model now carries a droop in the swing, fitted at code 8 from 20, 50 and 90 % pulses, which brought the gain errors at typ to 0.9 % (low) and 2.0 % (high).
- **Code slots too short.** With 8 us a slot, the next slot's code step and `acquire` fell inside the window of the high-range pulse at every code but the last, and the measured share was 1 to 2 % off. Each slot is now as long as its pulses.
- **Model 2 to 3 counts low at 20 %.** The model took the idle level of `vout` as `vcm` and switched its discharge current on at once. In idle `vout` sits 2 mV above `vcm` at typ (the servo's offset), and the integrator pin lacks about 1.7 ns worth of discharge current at the start (the source's switching edge and its first tens of nanoseconds). Both are now measured, and the gain errors went from 0.93 / 1.37 % to 0.93 / 0.74 % at typ and from 1.63 / 2.66 % to 2.26 / 2.02 % at fast_cold (low / high range).
- **Share scattered over the codes.** Taken at the front end's output right after the servo's switch step, the low-range share scattered by 1 % between codes. Each pulse now starts from a hard reset with the null held, and the current into the integrator just before it is taken off. The shares of the 16 codes then lie within 0.1 % of each other at typ.
- **String `case` in Icarus.** `case` on a `string` variable stopped every run with "%cmp/u operand width mismatch" in Icarus 13. The parameter reader uses an `if` chain.
- **Smallest charge after its own peak.** At slow_hot the 0.5 pC pulse trips `hit` 27 ns after its start, later than the model's filtered current peaks with the 7 ns design filter, so no threshold gave that delay. The comparator's overdrive, which the model leaves out, is smallest there. The first bench then set the threshold at 98 % of that peak without a word. The fit now starts from the design filter and takes the shortest longer one (in 0.5 ns steps up to 30 ns) with which the threshold gives both delays, writes it as the measured `hit_tau`, and fails if none does.
- **A least-squares fit of the filter ran to its bound.** Fitting the filter to the delays of all seven charges at typ made the error fall steadily up to 60 ns (from 3.3 ns rms at 6 ns to 1.4 ns at 60 ns), because a longer filter stands in for the overdrive delay of the middle charges. The filter is therefore the shortest that reproduces the smallest charge, not a best fit.
- **Droop biased by the previous pulse.** In the known-answer test the droop came out 3 % low (0.122 for 0.126 per volt), because the pulses of a code slot were 420 ns apart and the tail of the one before was still flowing when the current before a pulse was taken as its baseline. The pulses are now 600 ns apart, and the droop comes back within 0.02 %.
- **Discharge lag counted the pulse's tail.** The lag took the current at the discharge edge against its steady value, but the tail of a 20 % pulse still flows there, and the model integrates that tail itself. On the ideal integrator the first formula gave 2.47 ns for 1.5 ns. The residual and the tail's 40 ns decay are now taken off first, which gives 1.53 ns there. The lag at typ is now 0.90 ns, against 1.71 ns in the first release.
- **High-range gain 4 % above the transistors at fast_cold.** With the pulses of a code slot 600 ns apart, the share of the high range at fast_cold came out at 0.0999, and the model's gain error in the high range went from 1.98 % in the first release to 4.03 % (model bench at fast_cold, the other corners 1.2 to 1.7 %). The transistor conversions of the block deck started 10 ns after their pulse, as a hit does, and the servo's proportional path took part of the charge that arrived before the hold, while the model's sweep forces every conversion at the pulse's start. Taken from the events themselves, the high-range share at zero swing was 0.0987 at 20 % and 0.0968 at 90 %, against 0.0999 in the slot. The transistor conversions now start at the pulse's start too.
- **Hit-driven starts off the prediction.** With the forced conversion used only under the discriminator's threshold, the smoke test read 236 for a predicted 238 at low-range full scale, because the servo's proportional path takes part of the charge that reaches Cf before the hold. The sweep forces every conversion (see the block bench above).
- **Dead zone at the bottom of the range.** Charges below about 3.5 % of full scale read 0, because the end comparator tripped 10 mV above `vcm` and the pedestal is negative, both as measured on the transistors. The INL over 1 to 100 % of full scale was 1.9 to 4.3 %, above the 1 % of the stretch row, while from 5 % up it was 0.3 to 1.0 %. The trip now lies below the zero-charge level (see the end comparator).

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

Large devices are split into parallel generator cells, which LVS merges: MP1 and MP2 into two halves of 2 fingers, MNS into 20 units of 5 fingers and 5 of 6 (130 fingers), MNC into 2 units of 6, MNSC and MNCC the same way in 4 um fingers, M0 into 5 units of 25, and the PMOS mirror into units of 8 fingers. The long resistors are series segments (RB as three rppd of 19.3 um, RCB as three of 25.7 um), which LVS also merges.

The input `in` runs on a 3 um Metal2 bus along the middle channel, between the drains of the sink cascodes below and the sources of the five M0 units above, and its pin sits at the bus's left end. Note that Magic extraction here is capacitance only, so the resistance of this bus does not appear in any simulated figure. The wiring adds 458 fF to `in`, 672 fF to the mirror gate line nd and 137 fF to vg (extracted netlist), against the 30, 10 and 10 fF of the estimated wire loads that the schematics carried before.

### Matching arrays

| Array | Order | Dummies |
|---|---|---|
| reg_amp input pair | MP1 MP2 MP2 MP1, each half 2 fingers of 5 um | one at each end, all on tail |
| MNS and MNC | three rows of nine units, 47, 48 and 47 fingers long, each centred on the array's axis; MNC in the middle row on both sides of the centre unit, and a 6-finger MNS unit in the centre and right above and below each MNC unit, so both share the array's centroid | one at each end of every row, all on vssa |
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
| LVS | a source on vssa in the top sink row without a riser, once the rows were centred half a finger apart, because the risers of the rows below then covered every axis over its strap | a riser that finds no free axis may share the axis of a riser of its own net |

Magic's `checkpaint` layer in the saved cells first made every device 20 um larger than drawn, which spread the rows far apart. The script now reads device extents without it.

### Results on the extracted netlists

The channel configuration simulates both cells from their extracted layout (the rest of the channel stays schematic). The rows that the layout can move (zin_10mhz, current_bw and its peaking, regulation_loop_pm) are in the README's results, from the last whole run.

These rows hold with the layout. When the front end was first drawn, at typical the layout takes the current bandwidth from 191.3 to 171.5 MHz, raises the peaking from 1.9 to 2.3 dB and lowers the regulation loop's worst margin from 71.4 to 68.1 degrees (bandwidth and regulation_loop at typ, schematic against extracted). The largest load that the wiring adds is the 672 fF on nd, the mirror's gate line. The gain_code bench at typ on the extracted cells gives a charge share of 0.0935 (low range) and 0.0976 (high range) and a spread over the codes of 0.061 %, against 0.0937, 0.0977 and 0.054 % on the schematic.

The blocks' own rows run in their analog configurations (`signoff run signoff/reg_amp.toml`, `signoff run signoff/input_stage.toml`) at typ, slow_hot and fast_cold, on the extracted cells:

| Row | Limit | typ | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|
| reg_amp_dc_gain, open-loop gain at 100 Hz into a copy of M0 | 40 dB min | 45.7 | 44.4 | 46.7 | reg_amp_ac |
| input_stage_mirror_ratio, share of a 100 uA step into `in` that reaches `iout`, regulation loop closed, DAC codes 0 and 15 | 0.095 to 0.105 | 0.1006, 0.1006 | 0.1003, 0.1003 | 0.1009, 0.1009 | input_stage_mirror |

The mirror bench closes the regulation loop around the input stage with the drawn amplifier, which takes its level from the DAC's schematic at codes 0 and 15, its bias currents from bench sources and `iout` at the level of a copy of bias_gen's `vcm` network (10 uA into 30 kohm of rppd). `vtim` sits at 0.39 V, where the discriminator's servo holds it. The first version held `vg` at 0.63 V and both outputs at 0.3 V, which the channel never has at the corners (`vg` is 0.51 to 0.78 V over the codes and corners). The bench fails a code at which `in` is more than 5 mV off `vref`, and `in` sits 1.9 to 2.9 mV below it (`signoff run signoff/input_stage.toml`, extracted cells, with the 130-finger sink).

### One device for each array in the channel's netlist

The layout draws every finger as a device of its own, so Magic's extraction of the input stage holds 658 transistors where the schematic has about 20. In the first whole run on the extracted cells (`.ci/run` on a clean clone) each channel run took more than 30 minutes and was stopped, and each trigger sample took about 55 s instead of 25 s. The channel configuration now simulates a netlist of our own, made by `layout/extract.tcl` in `make layout`. Magic extracts the same flattened layout with its parallel devices merged, and the script writes each merged array as the schematic writes it, as one device with the total width, `ng` fingers and the summed junction areas. The wiring capacitance is Magic's, 2.85 pF in all for the input stage, as in signoff's own extraction, less 31 fF on pieces of the resistor bodies that reach nothing but capacitors. Those pieces have no DC path, and with them every operating point at fast_cold failed (zin, bandwidth, regulation_loop, gain_code, psrr and trigger in a whole run), so the script leaves their capacitors out. The analog configurations still judge DRC, LVS and their rows on signoff's extraction. The regulation loop's worst margin at typ came out at 69.6 degrees on the merged netlist against 68.1 on the unmerged one, and a channel run at typ read the same six codes as on the schematic in about 10 minutes.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project, and each must fail the check named beside it. The results are those of the last whole run of `.ci/run` on a clean clone, where all four were caught.

| Fault | Check that catches it | Result |
|---|---|---|
| the TopVia1 of every cap_cmim left out of the script (CC's top plate floats) | LVS of reg_amp | caught |
| CC drawn at a tenth of its area, in the schematic and the layout alike | regulation_loop_pm of the channel | caught, -21.1 deg at fast_cold |
| the rppd part of the DAC's base, RB, drawn 45.16 um long instead of 65.16 um, so every DAC level drops by about 52 mV | gain_code_spread of the channel | caught, 198.8 % at fast_cold; it moves the model's low-range gain at DAC code 0 from 46.29 to 14.29 counts per pC (`signoff sim signoff/channel.toml model --corner typ` on the patched copy, model) |
| the window compare written as `cycles > int_cycles`, one cycle long | logic_failures of the channel | caught, 56 failures |

The DAC fault was first written against the schematic before it was redrawn with wires, and its patch no longer applied, so the first whole run after the redraw failed the faults check with a rejected hunk. The patch is now made from the present schematic, and a patch has to be made again whenever the file it changes is edited.
