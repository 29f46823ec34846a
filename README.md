# fujin-tally

fujin-tally is one readout channel for silicon photomultipliers (SiPM) in a PET detector ASIC, on IHP SG13G2 with sg13_lv devices and a 1.2 V analog supply. A regulated mirrored cascode holds the SiPM anode at a programmable DC level with an input impedance of about 7 ohm. A tenth of the photocurrent is integrated on a MIM capacitor, and the charge is then measured by discharging the capacitor at constant current while an 8-bit counter runs at 250 MHz (Wilkinson conversion). Full scale is 5 pC in the low range and 20 pC in the high range. A timing discriminator on a fifth of the current, with a threshold set in eight steps, starts each conversion, a pulse on `trigger` forces one, and the conversion control is synthesisable SystemVerilog.

```
 bench 10 uA ─► bias_gen ─► bias currents, vcm (0.30 V), DAC current              clk, rst_n, range, int_cycles
                                                                                         │
 SiPM ─► in ──┬─ input_stage ── iout (1/10) ──┬──► integrator ── vout ──► end_comparator ─► above ─┐
 50 pF        │   M0, 1 mA sink,               │     OTA, Cf 1.1 / 4.4 pF,                        │
 40 ns        │   static copy of the bias      │     soft and hard reset                           ▼
              │        │ vg                    ├──◄─ discharge_source (0.53 / 2.13 uA) ◄── discharge ── conversion_control
              │     reg_amp ◄── vref ── ref_dac│                                                       (RTL, sg13g2_stdcell)
              │                                └──◄─ baseline_servo (null) ◄──────────── hold ─────── soft_rst, hard_rst
              └─ vtim (1/5) ──► discriminator ──► hit ──────────────────────────────────────────────► code, valid, pileup
```

## Operation

The photocurrent flows into `in`, so the cascode M0 carries the 1 mA bias less the signal. Its drain current is mirrored at 1/10 into the integrator and at 1/5 into the timing branch. A static copy of the bias (96 % of the mirrored share) and a small null current from the baseline servo take the DC part out of the integrator input, so only a tenth of the signal is integrated. The 1 mA sink and its copy are cascoded on one wide-swing bias, so they see the same drain voltage at every DAC code and the copy does not load the integrator input. While the channel is idle the integrator is held in a soft reset (about 2 Mohm of rhigh across the unit capacitor), and the servo trims the null until no current flows through that resistor.

A hit opens the soft reset and holds the servo within a nanosecond, without waiting for the clock. After `int_cycles` clock periods (48 by default, 192 ns) the discharge source is steered into the integrator, and the counter runs until the end comparator sees `vout` back at `vcm`. The code is latched with `valid`, the integrator is cleared by a hard reset, and the soft reset and the servo return. At power-up the logic is held in reset with the clock stopped, and the servo acquires the null in a fast mode (`acquire`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | SiPM anode |
| ibias | input | 10 uA bias current from the bench |
| clk | input | 250 MHz conversion clock |
| rst_n | input | asynchronous reset, active low. Hold low for at least 12 us after the supplies have reached their range, so that the servo acquires the null. A shorter reset leaves the integrator at its rail, and conversions read wrong codes until the servo has settled |
| trigger | input | a rising edge starts a forced conversion, as a hit does |
| threshold[2:0] | input | discriminator threshold, code 4 by default |
| range | input | 0: 5 pC full scale, 1: 20 pC |
| dac_code[3:0] | input | input DC level, about 6 mV a code (the datasheet gives codes 0 and 15 at each corner). A static setting. Change it only while `rst_n` is low, and hold the reset as at power-up. A change while the channel runs moves charge through the SiPM's capacitance into the integrator, so a large step rails it and can fire the discriminator, and conversions read wrong codes until the servo has settled |
| int_cycles[5:0] | input | integration window in clock periods |
| code[7:0] | output | conversion result |
| valid, overflow, pileup, busy | output | result flags and conversion in progress |
| vdda, vssa, vddd, vssd | supply | analog and logic supplies, 1.2 V |

## Results

The tables below are written by `doc/results.py` (`make results`) from the report and run folders of the last whole run of `signoff run signoff/channel.toml`, made by `.ci/run` on a clean clone over the four corners (typ is tt, 1.20 V, 27 C, typical passives; slow_hot ss, 1.08 V, 70 C and slow_cold ss, 1.08 V, 0 C, both with worst-case passives; fast_cold ff, 1.32 V, 0 C, with best-case passives). The input stage and the regulation amplifier are simulated from their extracted layout (capacitance only, each array of fingers as one device, `layout/extract.tcl`), and every other cell from its schematic with estimated wire loads, which signoff labels "schematic". Every figure comes from the transistors, except the rows that say model and the logic's rows (Icarus and the routed layout). Where a row has mismatch samples, a corner's cell gives the range over the samples and cases.

<!-- rows: generated by doc/results.py from ci_clone1/build/signoff/channel, not edited by hand -->
| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| input impedance at 10 MHz, every DAC code (`zin_10mhz`) | 15 ohm max | 6.89 to 7.00 | 8.96 to 9.27 | 6.73 to 6.93 | 5.39 to 5.42 | schematic | met |
| current bandwidth from the SiPM model to the integrator input (`current_bw`) | 60 MHz min | 181 to 182 | 167 to 168 | 199 to 200 | 190 to 194 | schematic | met |
| rejection of 1 MHz ripple on vdda at the integrator output, held in hard reset (`psrr_1mhz`) | 40 dB min | 44.0 | 43.8 | 44.0 | 44.4 | schematic | met |
| discriminator input offset, untrimmed, mismatch (`disc_offset_sigma`) | 5 mV max | 1.95 |  |  |  | schematic | met |
| code at 40 % less code at 10 % of full scale, each range, whole channel (`code_gap`) | 60 counts min | 66 / 67 | 67 | 67 | 66 | schematic | met |
| smallest code step over 20, 50 and 80 % of full scale, each range, model (`model_monotonic`) | 1 counts min | no value | no value | no value | no value |  | open (no value at a corner), in signoff/pending |
| analog supply current in idle (`quiescent_current`) | 5 mA max | 2.08 |  |  |  | schematic | met |
| input impedance at 10 MHz, every DAC code (`zin_10mhz_stretch`) | 8 ohm max | 6.89 to 7.00 | 8.96 to 9.27 | 6.73 to 6.93 | 5.39 to 5.42 | schematic | stretch, missed |
| integral nonlinearity, each range, model (`model_inl_stretch`) | 1 % FS max | no value | no value | no value | no value |  | stretch, no value at a corner |
| code at full-scale charge, each range, whole channel (`full_scale_code_typ`) | 205 counts min, 250 counts max | 234 / 237 |  |  |  | schematic | met |
| code at full-scale charge, each range, whole channel, without overflow (`full_scale_code`) | 200 counts min, 254 counts max | 234 / 237 | 241 / 242 | 241 / 242 | 228 / 233 | schematic | met |
| regulation loop at DAC codes 0 and 15, and with 0.5 mA drawn from the input (`regulation_loop_pm`) | 45 deg min | 70.3 to 84.8 | 75.9 to 91.4 | 76.4 to 83.6 | 64.7 to 79.0 | schematic | met |
| integrator OTA in soft reset, hard reset, integration and discharge, both ranges (`integrator_loop_pm`) | 45 deg min | 73.4 to 78.3 | 74.4 to 79.4 | 75.4 to 80.2 | 71.4 to 76.8 | schematic | met |
| baseline servo loop in idle (`servo_loop_pm`) | 45 deg min | 64.0 to 82.4 | 64.1 to 85.9 | 66.1 to 87.0 | 62.3 to 81.1 | schematic | met |
| from the supply ramp to an idle channel at its DC levels (`startup_settle`) | 20 us max | 13.8 to 14.0, and 2 of 4 cases missed: discriminator baseline not within 2 mV | 4 of 4 cases missed: discriminator baseline not within 2 mV | 4 of 4 cases missed: discriminator baseline not within 2 mV | 13.7 to 13.9 | schematic | open (missed), in signoff/pending |
| magnitude of the integrator output after a window with no charge, mismatch (`pedestal`) | 3 % FS max | 0.886 to 1.03 |  |  |  | schematic | met |
| conversion gain of the model against the whole channel, each range (`model_gain_error`) | 3 % max | no value | no value | no value | no value |  | open (no value at a corner), in signoff/pending |
| self-checking bench around the model (`logic_failures`) | 0 max | 0 |  |  |  | configured | met |
| outputs unknown after reset (`logic_unknown_outputs`) | 0 max | 0 |  |  |  | configured | met |
| stock OpenROAD flow, detailed route (`flow_route_violations`) | 0 max | 0 |  |  |  | configured | met |
| worst setup slack over the slow and fast Liberty corners, 5 % derate (`flow_setup_slack`) | 0 ns min | 0.0178 |  |  |  | configured | met |
| worst hold slack over the slow and fast Liberty corners, 5 % derate (`flow_hold_slack`) | 0 ns min | 0.0624 |  |  |  | configured | met |
| charge delivered to the integrator, spread over DAC codes 0 and 15, each range (`gain_code_spread`) | 1 % max | 0.0174 to 0.166 | 0.00672 to 0.158 | 0.00203 to 0.0231 | 0.0367 to 0.236 | schematic | met |
| hit rises for 10 % of low-range full scale and is low before it, mismatch (`disc_trigger`) | 1 min | 30 of 30 | 30 of 30 | 30 of 30 | 30 of 30 | schematic | met |
| code of 1 % of full scale less the code of no charge, forced conversion, each range (`small_charge_step`) | 1 counts min | 2.48 / 2.37 | 2.35 / 2.38 | 2.35 / 2.37 | 2.63 / 2.46 | schematic | met |
| largest difference between the model's code under the RTL and its own predicted code, with the measured parameters, model (`model_prediction_miss`) | 1 counts max | no value | no value | no value | no value |  | open (no value at a corner), in signoff/pending |
| smallest step of the discriminator threshold between adjacent codes, 40 % of the 2.6 mV design step, mismatch (`threshold_steps`) | 1 mV min | 2.49 to 2.65 | 2.54 to 2.68 | 2.37 to 2.63 | 2.32 to 2.54 | schematic | met |
| magnitude of the integrator output after a window with no charge, mismatch, codes 0 and 15, 0 and 10 uA of dark current (`pedestal_corners`) | 3 % FS max |  | no value | no value | no value |  | open (no value at a corner), in signoff/pending |
| servo's null above the low end of its range, codes 0 and 15, 0 and 10 uA of dark current, at least 4 sigma of the residual's mismatch (1.12 uA, the largest measured) (`null_floor_margin`) | 4.50 uA min | 4.90 to 8.70 | 4.97 to 8.66 | 5.98 to 8.38 | 4.69 to 8.90 | schematic | met |
| servo's null below the high end of its range, codes 0 and 15, 0 and 10 uA of dark current, at least 4 sigma of the residual's mismatch (1.12 uA, the largest measured) (`null_ceiling_margin`) | 4.50 uA min | 12.0 to 15.8 | 6.79 to 10.5 | 4.81 to 7.22 | 20.0 to 24.2 | schematic | met |
| baseline servo of the timing load, in idle (`disc_servo_pm`) | 45 deg min | 69.6 | 73.4 | 70.6 | 66.5 | schematic | met |

The run ended in SIGNOFF OPEN.
<!-- rows: end -->

The codes of the whole channel from the same run (DAC code 8, threshold code 4, 48-cycle window, first pulse 25 us after the supply ramp, each pulse at its own phase of the clock). Every code carries a pedestal, because the end comparator trips below the integrator's idle level, so a charge of zero reads a code (the datasheet gives it) and the code is a straight line from there:

<!-- codes: generated by doc/results.py from ci_clone1/build/signoff/channel, not edited by hand -->
| Charge | typ low / high | slow_hot low / high | slow_cold low / high | fast_cold low / high |
|---|---|---|---|---|
| 10 % | 39 / 39 | 44 / 44 | 41 / 41 | 34 / 36 |
| 40 % | 105 / 106 | 111 / 111 | 108 / 108 | 100 / 102 |
| 100 % | 234 / 237 | 241 / 242 | 241 / 242 | 228 / 233 |
<!-- codes: end -->

The real-number model (`model/channel_model.sv`) takes its parameters from the model bench's own block deck at each corner, runs its conversions under the RTL in Icarus (forced conversions, so charges below the discriminator's threshold convert too), and compares its gain between 20 and 90 % of full scale with the bench's own transistor conversions at the same corner:

<!-- model: generated by doc/results.py from ci_clone1/build/signoff/channel, not edited by hand -->
| Figure, low / high range | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Transistor conversion gain, counts/pC | 43.66 / 11.07 | 43.87 / 11.12 | no run | 43.23 / 11.01 |
| Model conversion gain, counts/pC | 44.00 / 11.07 | 44.00 / 11.14 | no run | 43.71 / 11.21 |
| INL over 5 to 100 % FS, % (model) | 0.52 / 0.27 | 0.52 / 0.24 | no run | 0.67 / 0.31 |
<!-- model: end -->

Both drawn cells pass their own configurations in the same run (`signoff/input_stage.toml` and `signoff/reg_amp.toml`): zero DRC errors and an LVS match, with the input stage's mirror ratio (its loop closed by the drawn amplifier) and the regulation amplifier's open-loop gain as their rows. Four planted faults are caught: a missing via on every MIM top plate (LVS), a Miller capacitor drawn at a tenth (regulation loop margin), the DAC's base resistor drawn short, which also moves the model's gain at code 0 (charge spread over the codes), and a window compare one cycle long (logic bench). The runs outside CI are in `doc/crossings.md` and `doc/overload.md`, and they were made on the first release's circuit. The datasheet is `doc/datasheet.md`.

Each open item stands in `signoff/pending` with its reason and best figure, and `.ci/run` prints that list first.

## Using it

The project needs the `signoff` command (the project's sign-off tool), the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 with the XSPICE `d_cosim` code model, Icarus Verilog, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD with the stock flow under `$FLOW_HOME`, and Python 3. Only a run whose last line is `SIGNOFF PASS` is signed off. Open items stand in `signoff/pending`, and `signoff run` then ends in `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up:

```
make channel    # netlist, draw the front end, build the RTL, and run the whole channel at typical (12 to 19 minutes)
make test       # build everything, run the unit tests, then signoff run on each configuration in signoff/ (about 45 minutes on 8 cores)
```

`make channel` prints the six codes with their overflow flags (0 or 1) and the rows that they meet. `make flow` takes the conversion control through the stock OpenROAD flow and prints its slack at the slow and fast Liberty corners and its route violations (about 2 minutes). `make unit` runs the tests of the model bench's measurements and the model's smoke test, and `make test` runs them first. `make results` writes the results tables of this README and of the datasheet from the last whole run in `build/signoff/channel`. `make datasheet RUN=build/signoff/channel/spec` draws the datasheet's curves from a whole run, in a virtual environment with matplotlib that it installs. `signoff sim signoff/channel.toml BENCH --corner CORNER` runs one bench at one corner while designing. Two longer runs stay outside CI and keep their results in `doc/`: `make -j3 crossings` runs each block's shortest bench at the crossings of the corners, and `make overload` runs the whole channel through pile-up and overload.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells, each a schematic and its symbol: bias_gen, ref_dac, reg_amp, input_stage, discriminator, integrator, baseline_servo, discharge_source, end_comparator |
| spice/ | hand-written levels above the cells: frontend.spice, channel.spice |
| layout/ | Magic script that draws input_stage and reg_amp, the extraction that the channel simulates, and the GDS fix-up and picture scripts |
| rtl/ | conversion_control.sv |
| model/ | real-number model of the analog channel, its sweep testbench, and the model bench with its measurements and their tests |
| benches/ | ngspice decks, one for each bench of `signoff/channel.toml`, and the overload deck |
| signoff/ | sign-off configurations (the channel, and the two drawn cells), the locked limits, and the open items |
| flow/ | stock OpenROAD flow of the conversion control: configuration, constraints, OpenSTA and rule-check scripts, and the reader of their reports |
| tests/logic/ | reset test of the conversion control, and its conversion test around the model (the logic bench) |
| tests/flow/, tests/cases/ | tests of the flow's report reader, and the inputs of that test and of the model's measurement tests |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| offline/ | configuration of the runs outside CI: the corner crossings and the overload sequence |
| doc/ | datasheet with its curves and their script, the generator of the results tables (`results.py`), design review table, design notes, and the results of the corner crossings and the overload sequence |
