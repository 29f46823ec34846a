# fujin-tally

fujin-tally is one readout channel for silicon photomultipliers (SiPM) in a PET detector ASIC, on IHP SG13G2 with sg13_lv devices and a 1.2 V analog supply. A regulated mirrored cascode holds the SiPM anode at a programmable DC level with an input impedance of about 7 ohm. A tenth of the photocurrent is integrated on a MIM capacitor, and the charge is then measured by discharging the capacitor at constant current while an 8-bit counter runs at 250 MHz (Wilkinson conversion). Full scale is 5 pC in the low range and 20 pC in the high range. A timing discriminator on a fifth of the current starts each conversion, and the conversion control is synthesisable SystemVerilog.

```
 bench 10 uA ─► bias_gen ─► bias currents, vcm (0.30 V), DAC current              clk, rst_n, range, int_cycles
                                                                                         │
 SiPM ─► in ──┬─ input_stage ── iout (1/10) ──┬──► integrator ── vout ──► end_comparator ─► above ─┐
 50 pF        │   M0, 1 mA sink,               │     OTA, Cf 1.1 / 4.4 pF,                        │
 40 ns        │   static copy of the bias      │     soft and hard reset                           ▼
              │        │ vg                    ├──◄─ discharge_source (0.54 / 2.17 uA) ◄── discharge ── conversion_control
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
| range | input | 0: 5 pC full scale, 1: 20 pC |
| dac_code[3:0] | input | input DC level, 0.200 + 0.006 * code V |
| int_cycles[5:0] | input | integration window in clock periods |
| code[7:0] | output | conversion result |
| valid, overflow, pileup, busy | output | result flags and conversion in progress |
| vdda, vssa, vddd, vssd | supply | analog and logic supplies, 1.2 V |

## Results

All figures below come from one whole run of `.ci/run` on a clean clone (`signoff run signoff/channel.toml` over the four corners: typ is tt, 1.20 V, 27 C; slow_hot ss, 1.08 V, 70 C; slow_cold ss, 1.08 V, 0 C; fast_cold ff, 1.32 V, 0 C). The input stage and the regulation amplifier are simulated from their extracted layout (capacitance only, each array of fingers as one device, `layout/extract.tcl`), and every other cell from its schematic, with estimated wire loads. signoff labels such a mixed run "on the schematic". The bench named in each row made the figure.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| Input impedance at 10 MHz, 16 DAC codes (pin alone) | 15 ohm max | 7.01 to 7.11 | 9.10 to 9.38 | 6.84 to 7.05 | 5.48 to 5.51 | zin | met |
| Current bandwidth, codes 0 and 15, MHz | 60 MHz min | 179 to 181 | 166 | 197 to 198 | 188 to 191 | bandwidth | met |
| Supply rejection at 1 MHz, hard reset | 40 dB min | 44.0 | 43.9 | 44.0 | 44.4 | psrr | met |
| Discriminator offset sigma, 30 samples | 5 mV max | 1.87 | | | | disc_offset | met (typ only) |
| Code gap, 40 % less 10 %, low / high range | 60 min | 70 / 70 | 71 / 70 | 71 / 71 | 69 / 69 | channel | met |
| Code at full scale, low / high range | 205 to 250 at typ, 200 to 254 | 232 / 236 | 235 / 238 | 238 / 241 | 228 / 233 | channel | met |
| Quiescent analog current | 5 mA max | 2.07 mA | | | | startup | met (typ only) |
| Start-up to a settled idle channel | 20 us max | 12.8 | 13.7 | 16.2 | 13.6 | startup | met |
| Regulation loop phase margin, six cases | 45 deg min | 69.6 | 75.2 | 75.8 | 64.0 | regulation_loop | met |
| Integrator loop phase margin, nine states | 45 deg min | 73.4 | 74.5 | 75.3 | 71.5 | integrator_loop | met |
| Servo loop phase margin, idle and acquisition | 45 deg min | 64.1 | 65.4 | 63.5 | 61.2 | servo_loop | met |
| Pedestal, 10 samples, codes 0 and 15, 0 and 10 uA dark | 3 % FS max | 1.00 worst | | | | pedestal | met (typ only) |
| Charge spread over DAC codes 0 and 15 (own row) | 1 % max | 0.20 | 0.24 | 0.22 | 0.25 | gain_code | met |
| Smallest charge fires, 30 samples (own row) | every sample | 30 of 30 | 26 of 30 | 30 of 30 | 30 of 30 | trigger | open |
| Discriminator servo phase margin (own row) | 45 deg min | 69.5 | 74.7 | 70.6 | 66.2 | disc_loop | met |
| Input impedance, stretch | 8 ohm max | 7.11 | 9.38 | 7.05 | 5.51 | zin | stretch, missed |

The smallest charge (0.5 pC) fires in every mismatch sample at every corner when the front end is simulated from its schematic, and misses in 4 of 30 samples at slow_hot with the layout. It stands in `signoff/pending` with that figure. The current transfer peaks by 1.9 to 2.3 dB, a little above the 2 dB of the plan.

The codes of the whole channel from the same run (DAC code 8, 48-cycle window, first pulse 25 us after the supply ramp):

| Charge | typ low / high | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 10 % | 26 / 28 | 28 / 30 | 27 / 29 | 24 / 27 |
| 40 % | 96 / 98 | 99 / 100 | 98 / 100 | 93 / 96 |
| 100 % | 232 / 236 | 235 / 238 | 238 / 241 | 228 / 233 |

Both drawn cells pass their own configurations in the same run: zero DRC errors and an LVS match for `input_stage` and `reg_amp`, with the regulation amplifier's open-loop gain and the input stage's mirror ratio as their rows (`doc/design_notes.md`, front-end layout). The two planted faults (a missing via on every MIM top plate, caught by LVS, and a Miller capacitor drawn at a tenth, caught by the regulation loop's margin) are caught. The runs outside CI are in `doc/crossings.md` (two rows miss at the crossings with best-case resistors at 1.08 V) and `doc/overload.md` (every rule of the pile-up and overload sequence holds).

The real-number model (`model/channel_model.sv`) takes its parameters from the model bench's own block deck at each corner and runs 200 conversions under the RTL in Icarus. The figures below come from `signoff sim signoff/channel.toml model --corner CORNER` runs (front end extracted, the rest schematic), not from the whole run above, and are given as low / high range. The third planted fault, the DAC's base resistor drawn 20 um short, is caught by the charge spread over the DAC codes (198 % at typ, `gain_code` on the patched copy).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| Smallest code step over 20, 50, 80 % FS, counts | 1 min | 69 / 69 | 68 / 69 | 70 / 71 | 69 / 69 | model | met |
| Model gain against the transistors, % | 3 max | 0.93 / 0.74 | 1.15 / 0.99 | 0.12 / 1.32 | 2.26 / 2.02 | model | met |
| INL over 1 to 100 % FS, stretch | 1 % max | 3.07 / 2.32 | 4.21 / 3.02 | 3.26 / 2.58 | 2.46 / 1.97 | model | stretch, missed |

Below about 3.5 % of full scale the channel reads 0, because the end comparator trips 10 mV above `vcm`, and that sets the INL. From 5 % of full scale up it is 0.32 to 1.00 %.

Each open row stands in `signoff/pending` with its reason and best figure, and so does every part of the specification that is not built yet: the datasheet.

## Using it

The project needs the `signoff` command (the project's sign-off tool), the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 with the XSPICE `d_cosim` code model, Icarus Verilog, Magic, netgen, and KLayout with its Python module (`$PYTHON_EXE`). Only a run whose last line is `SIGNOFF PASS` is signed off. Open items stand in `signoff/pending`, and `signoff run` then ends in `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up:

```
make channel    # netlist, draw the front end, build the RTL, and run the whole channel at typical (about 8 minutes)
make test       # build everything, then signoff run on each configuration in signoff/
```

`make channel` prints the six codes with their overflow flags (0 or 1) and the rows that they meet. `make flow` takes the conversion control through the stock OpenROAD flow and prints its slack at the slow and fast Liberty corners and its route violations (about 2 minutes). `signoff sim signoff/channel.toml BENCH --corner CORNER` runs one bench at one corner while designing. Two longer runs stay outside CI and keep their results in `doc/`: `make -j3 crossings` runs each block's shortest bench at the crossings of the corners, and `make overload` runs the whole channel through pile-up and overload.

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
| tests/logic/ | reset test of the conversion control |
| tests/flow/, tests/cases/ | tests of the flow's report reader, and their inputs |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| offline/ | configuration of the runs outside CI: the corner crossings and the overload sequence |
| doc/ | design review table, design notes, and the results of the corner crossings and the overload sequence |
