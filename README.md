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

All figures below come from the schematics (no layout is drawn yet), from one whole run of `signoff run signoff/channel.toml` over the four corners (typ: tt, 1.20 V, 27 C; slow_hot: ss, 1.08 V, 70 C; slow_cold: ss, 1.08 V, 0 C; fast_cold: ff, 1.32 V, 0 C). The bench named in each row made the figure.

| Row | Limit | Typical | Worst over the corners | Bench | Status |
|---|---|---|---|---|---|
| Input impedance at 10 MHz, 16 DAC codes | 15 ohm max | 7.0 to 7.1 ohm | 9.34 ohm (slow_hot) | zin | met |
| Current bandwidth, codes 0 and 15 | 60 MHz min | 171 / 175 MHz, peaking 0.7 / 0.9 dB | 156 MHz (slow_hot) | bandwidth | met |
| Supply rejection at 1 MHz, hard reset | 40 dB min | 44.3 dB (20 dB in soft reset) | 44.3 dB (typ) | psrr | met |
| Discriminator offset sigma, 30 samples | 5 mV max | 2.15 mV, threshold 24.8 mV | at typ only | disc_offset | met |
| Quiescent analog current | 5 mA max | 1.98 mA | at typ only | startup | met |
| Code at full scale, low / high range | 205 to 250 | 224 / 232 | at typ only | channel | met |
| Code gap, 40 % less 10 %, low / high | 60 min | 68 / 70 | 67 (fast_cold); slow_hot and slow_cold open | channel | open |
| Code at full scale, every corner | 200 to 254 | 224 / 232 | 220 (fast_cold); slow_hot and slow_cold open | channel | open |
| Regulation loop phase margin | 45 deg min | 69.5 deg (0.5 mA forced into `in`) | 64.4 deg (fast_cold) | regulation_loop | met |
| Integrator loop phase margin, nine states | 45 deg min | 73 deg | 71.3 deg (fast_cold) | integrator_loop | met |
| Servo loop phase margin, idle and acquisition | 45 deg min | 54.8 deg | 52.5 deg; idle at slow_cold open | servo_loop | open |
| Pedestal, 10 samples, codes 0 and 15, 0 and 10 uA dark | 3 % FS max | -0.91 % FS worst | at typ only | pedestal | met |
| Start-up to a settled idle channel | 20 us max | 54.7 us | 142 us (slow_cold) | startup | open |
| Input impedance, stretch | 8 ohm max | 7.1 ohm | 9.34 ohm (slow_hot) | zin | stretch, missed |

The codes of the whole channel at typical, from the same run (DAC code 8, 48-cycle window):

| Charge | Low range (5 pC full scale) | High range (20 pC full scale) |
|---|---|---|
| 10 % | 25 | 27 |
| 40 % | 93 | 97 |
| 100 % | 224 | 232 |

Each open row stands in `signoff/pending` with its reason and best figure, and so does every part of the specification that is not built yet: the real-number model, the logic bench and flow, the layout of the front end, the datasheet and the planted faults.

## Using it

The project needs the `signoff` command (the project's sign-off tool), the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 with the XSPICE `d_cosim` code model, Icarus Verilog, Magic, netgen, and KLayout with its Python module (`$PYTHON_EXE`). Only a run whose last line is `SIGNOFF PASS` is signed off. Open items stand in `signoff/pending`, and `signoff run` then ends in `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up:

```
make channel    # netlist, draw the front end, build the RTL, and run the whole channel at typical (about 10 minutes)
make test       # build everything, then signoff run on each configuration in signoff/
```

`make channel` prints the six codes with their overflow flags (0 or 1) and the rows that they meet. `signoff sim signoff/channel.toml BENCH --corner CORNER` runs one bench at one corner while designing. Two longer runs stay outside CI and keep their results in `doc/`: `make -j3 crossings` runs each block's shortest bench at the crossings of the corners, and `make overload` runs the whole channel through pile-up and overload.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bias_gen, ref_dac, reg_amp, input_stage, discriminator, integrator, baseline_servo, discharge_source, end_comparator |
| spice/ | hand-written levels above the cells: frontend.spice, channel.spice |
| layout/ | Magic script that draws input_stage and reg_amp, the extraction that the channel simulates, and the GDS fix-up and picture scripts |
| rtl/ | conversion_control.sv |
| benches/ | ngspice decks, one for each bench of `signoff/channel.toml`, and the overload deck |
| signoff/ | sign-off configurations (the channel, and the two drawn cells), the locked limits, and the open items |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| offline/ | configuration of the runs outside CI: the corner crossings and the overload sequence |
| doc/ | design review table, design notes, and the results of the corner crossings and the overload sequence |
