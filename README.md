# fujin-tally

fujin-tally is one readout channel for silicon photomultipliers (SiPM) in a PET detector ASIC, on IHP SG13G2 with sg13_lv devices and a 1.2 V analog supply. A regulated mirrored cascode holds the SiPM anode at a programmable DC level with an input impedance of about 7 ohm. A tenth of the photocurrent is integrated on a MIM capacitor, and the charge is then measured by discharging the capacitor at constant current while an 8-bit counter runs at 250 MHz (Wilkinson conversion). Full scale is 5 pC in the low range and 20 pC in the high range. A timing discriminator on a fifth of the current starts each conversion, and the conversion control is synthesisable SystemVerilog.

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
| rst_n | input | asynchronous reset, active low |
| trigger | input | a rising edge starts a forced conversion, as a hit does |
| threshold[2:0] | input | discriminator threshold, code 4 by default |
| range | input | 0: 5 pC full scale, 1: 20 pC |
| dac_code[3:0] | input | input DC level, about 6 mV a code (the datasheet gives codes 0 and 15 at each corner) |
| int_cycles[5:0] | input | integration window in clock periods |
| code[7:0] | output | conversion result |
| valid, overflow, pileup, busy | output | result flags and conversion in progress |
| vdda, vssa, vddd, vssd | supply | analog and logic supplies, 1.2 V |

## Results

All figures below come from one whole run of `.ci/run` on a clean clone (`signoff run signoff/channel.toml` over the four corners: typ is tt, 1.20 V, 27 C; slow_hot ss, 1.08 V, 70 C; slow_cold ss, 1.08 V, 0 C; fast_cold ff, 1.32 V, 0 C). The input stage and the regulation amplifier are simulated from their extracted layout (capacitance only, each array of fingers as one device, `layout/extract.tcl`), and every other cell from its schematic, with estimated wire loads. signoff labels such a mixed run "on the schematic". The bench named in each row made the figure, from the transistors unless the row says model.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| Input impedance at 10 MHz, 16 DAC codes (pin alone) | 15 ohm max | 7.01 to 7.11 | 9.11 to 9.42 | 6.84 to 7.05 | 5.48 to 5.52 | zin | met |
| Current bandwidth, codes 0 and 15, MHz | 60 MHz min | 179 to 181 | 166 | 197 to 198 | 188 to 192 | bandwidth | met |
| Supply rejection at 1 MHz, hard reset, dB | 40 dB min | 44.0 | 43.7 | 43.9 | 44.4 | psrr | met |
| Discriminator offset sigma, 30 samples, mV | 5 mV max | 2.43 | | | | disc_offset | met (typ only) |
| Code gap, 40 % less 10 %, low / high range | 60 min | 70 / 70 | 71 / 70 | 70 / 71 | 69 / 69 | channel | met |
| Code at full scale, low / high range | 205 to 250 at typ, 200 to 254 | 232 / 236 | 235 / 238 | 238 / 241 | 228 / 233 | channel | met |
| Smallest code step over 20, 50, 80 % FS, low / high (model) | 1 min | 70, 70 / 70, 70 | 70, 68 / 71, 69 | 71, 70 / 72, 70 | 70, 69 / 69, 69 | model | met |
| Model gain against the transistors, low / high, % | 3 max | 0.92 / 1.38 | 1.43 / 0.99 | 0.15 / 1.56 | 2.20 / 1.98 | model | met |
| Quiescent analog current | 5 mA max | 2.07 mA | | | | startup | met (typ only) |
| Start-up to a settled idle channel, us | 20 us max | 12.8 | 13.8 | 16.2 | 13.6 | startup | met |
| Regulation loop phase margin, six cases, deg | 45 deg min | 69.6 | 75.2 | 75.8 | 64.0 | regulation_loop | met |
| Integrator loop phase margin, nine states, deg | 45 deg min | 73.4 | 74.5 | 75.3 | 71.5 | integrator_loop | met |
| Servo loop phase margin, idle and acquisition, deg | 45 deg min | 64.1 | 65.4 | 63.5 | 61.2 | servo_loop | met |
| Pedestal, 10 samples, codes 0 and 15, 0 and 10 uA dark, % FS | 3 % FS max | 1.02 worst | | | | pedestal | met (typ only) |
| Logic bench failures (RTL around the model) | 0 | 0 | | | | logic | met (once) |
| Unknown outputs after reset | 0 | 0 | | | | logic | met (once) |
| Route violations of the logic's stock flow | 0 | 0 | | | | flow | met (once) |
| Setup / hold slack, slow and fast Liberty, 5 % derate, ns | 0 min | 0.097 / 0.052 | | | | flow | met (once) |
| Charge spread over DAC codes 0 and 15, % (own row) | 1 % max | 0.20 | 0.13 | 0.21 | 0.29 | gain_code | met |
| Smallest charge fires, 30 samples (own row) | every sample | 30 of 30 | 30 of 30 | 30 of 30 | 30 of 30 | trigger | met |
| Discriminator servo phase margin, deg (own row) | 45 deg min | 69.9 | 73.7 | 70.8 | 66.8 | disc_loop | met |
| Input impedance, stretch, ohm | 8 ohm max | 7.11 | 9.42 | 7.05 | 5.52 | zin | stretch, missed |
| INL over 1 to 100 % FS, low / high (model), stretch | 1 % max | 3.08 / 2.25 | 4.25 / 2.99 | 3.26 / 2.58 | 2.42 / 1.90 | model | stretch, missed |

Every row of the specification and every own row is met at every corner, and `signoff run` ended in SIGNOFF PASS for the channel and for both drawn cells (the whole of `.ci/run` took 29 minutes on 8 cores). The current transfer peaks by 1.8 to 2.3 dB, a little above the 2 dB of the plan. The logic's rows run once: the logic bench in Icarus, and the flow at its own slow and fast Liberty corners (setup slack 0.097 ns slow and 0.450 ns fast, hold slack 0.108 ns slow and 0.052 ns fast, 405 cells).

The codes of the whole channel from the same run (DAC code 8, 48-cycle window, first pulse 25 us after the supply ramp):

| Charge | typ low / high | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 10 % | 26 / 28 | 28 / 30 | 28 / 29 | 24 / 27 |
| 40 % | 96 / 98 | 99 / 100 | 98 / 100 | 93 / 96 |
| 100 % | 232 / 236 | 235 / 238 | 238 / 241 | 228 / 233 |

The real-number model (`model/channel_model.sv`) takes its parameters from the model bench's own block deck at each corner, runs 200 conversions under the RTL in Icarus, and compares its gain between 20 and 90 % of full scale with the bench's own transistor conversions at the same corner. From the same run, low / high range:

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Transistor conversion gain, counts/pC | 45.87 / 11.48 | 46.09 / 11.53 | 46.79 / 11.67 | 45.29 / 11.28 |
| Model conversion gain, counts/pC | 46.29 / 11.64 | 45.43 / 11.64 | 46.86 / 11.86 | 46.29 / 11.50 |
| Model gain over DAC codes 0 to 15, counts/pC | 46.29 / 11.64 to 11.71 | 45.43 to 45.71 / 11.57 to 11.64 | 46.57 to 46.86 / 11.79 to 11.86 | 46.00 to 46.57 / 11.50 to 11.57 |
| Gain error of the model, % (row, 3 max) | 0.92 / 1.38 | 1.43 / 0.99 | 0.15 / 1.56 | 2.20 / 1.98 |
| INL over 5 to 100 % FS, % (model) | 0.54 / 0.28 | 1.01 / 0.51 | 0.51 / 0.32 | 0.46 / 0.28 |

The model's gain at one DAC code is quantised to one count over the 3.5 pC (low) and 14 pC (high) between its two charges, about 0.6 %, so the spread over the codes is at most one step at every corner. Below about 3.5 % of full scale the channel reads 0, because the end comparator trips 10 mV above `vcm`, and that sets the INL over the whole range.

Both drawn cells pass their own configurations in the same run: zero DRC errors and an LVS match for `input_stage` and `reg_amp`, with the regulation amplifier's open-loop gain and the input stage's mirror ratio as their rows. Four planted faults are caught: a missing via on every MIM top plate (LVS), a Miller capacitor drawn at a tenth (regulation loop margin), the DAC's base resistor drawn short, which also moves the model's gain at code 0 (charge spread over the codes), and a window compare one cycle long (logic bench). The runs outside CI are in `doc/crossings.md` (the charge spread and the smallest charge still miss at the crossings with best-case resistors at 1.08 V) and `doc/overload.md` (every rule of the pile-up and overload sequence holds). The datasheet is `doc/datasheet.md`.

Each open item stands in `signoff/pending` with its reason and best figure.

## Using it

The project needs the `signoff` command (the project's sign-off tool), the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 with the XSPICE `d_cosim` code model, Icarus Verilog, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD with the stock flow under `$FLOW_HOME`, and Python 3. Only a run whose last line is `SIGNOFF PASS` is signed off. Open items stand in `signoff/pending`, and `signoff run` then ends in `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up:

```
make channel    # netlist, draw the front end, build the RTL, and run the whole channel at typical (about 8 minutes)
make test       # build everything, run the unit tests, then signoff run on each configuration in signoff/ (about 30 minutes on 8 cores)
```

`make channel` prints the six codes with their overflow flags (0 or 1) and the rows that they meet. `make flow` takes the conversion control through the stock OpenROAD flow and prints its slack at the slow and fast Liberty corners and its route violations (about 2 minutes). `make unit` runs the tests of the model bench's measurements and the model's smoke test, and `make test` runs them first. `make datasheet RUN=build/signoff/channel/spec` draws the datasheet's curves from a whole run, in a virtual environment with matplotlib that it installs. `signoff sim signoff/channel.toml BENCH --corner CORNER` runs one bench at one corner while designing. Two longer runs stay outside CI and keep their results in `doc/`: `make -j3 crossings` runs each block's shortest bench at the crossings of the corners, and `make overload` runs the whole channel through pile-up and overload.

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
| doc/ | datasheet with its curves and their script, design review table, design notes, and the results of the corner crossings and the overload sequence |
