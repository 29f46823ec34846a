# fujin-tally datasheet

fujin-tally is one readout channel for a silicon photomultiplier (SiPM) in a PET detector, on IHP SG13G2 with sg13_lv devices and a 1.2 V supply. It holds the SiPM anode at a programmable DC level through an input impedance of about 7 ohm, and measures the charge of each scintillation pulse by Wilkinson conversion into an 8-bit code. A timing discriminator on the leading edge of the pulse starts each conversion. Two ranges cover 5 pC and 20 pC at full scale.

## Block diagram

```
            vdda vssa                                                       vddd vssd
              │                                                                │
 ibias ──► bias_gen ──► biases, vcm                           clk, rst_n, range, int_cycles[5:0]
                                                                               │
 in ──┬── input_stage ── iout (1/10) ──┬──► integrator ── vout ──► end_comparator ── above ──┐
      │    1 mA cascode M0             │    Cf 1.1 / 4.4 pF                                   ▼
      │        │ vg                    ├──◄─ discharge_source (0.53 / 2.13 uA) ◄──── conversion_control ──► code[7:0]
      │     reg_amp ◄── vref ◄── ref_dac ◄── dac_code[3:0]                                         valid, overflow
      │                                └──◄─ baseline_servo (null)                                 pileup, busy
      └── vtim (1/5) ──► discriminator ── hit ──────────────────────────────────►
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | SiPM anode. The photocurrent flows into this pin |
| ibias | input | 10 uA bias current into the pin |
| clk | input | 250 MHz conversion clock |
| rst_n | input | asynchronous reset, active low. Hold low at power-up |
| trigger | input | a rising edge starts a forced conversion, as a hit does. A pulse of 4 to 40 ns; while it is high, `hit` cannot start a conversion |
| threshold[2:0] | input | discriminator threshold, code 4 by default (see the threshold table) |
| range | input | 0: 5 pC full scale, 1: 20 pC. Taken at the next conversion |
| dac_code[3:0] | input | DC level of `in`, about 6 mV a code (see the electrical characteristics for each corner) |
| int_cycles[5:0] | input | integration window in clock periods, 48 by default |
| code[7:0] | output | conversion result, valid while `valid` is high |
| valid | output | high from the end of a conversion to the next hit |
| overflow | output | the count reached 255 |
| pileup | output | a second pulse arrived during the window or the discharge of this code |
| busy | output | high from the hit to the end of the release |
| vdda, vssa | supply | analog supply and ground |
| vddd, vssd | supply | logic supply and ground |

Logic inputs and outputs swing between vssd and vddd. Each output is a kit `sg13g2_buf_1`.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.08 | 1.20 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| clk frequency | | 250 | | MHz |
| ibias | | 10 | | uA |
| SiPM capacitance | | 50 | | pF |
| SiPM pulse decay | | 40 | | ns |
| int_cycles | 8 | 48 | 63 | cycles |
| dark current at `in` | 0 | | 10 | uA |

The corners of every figure below are typ (tt, 1.20 V, 27 C, typical resistors and capacitors), slow_hot (ss, 1.08 V, 70 C), slow_cold (ss, 1.08 V, 0 C), both with worst-case resistors and capacitors, and fast_cold (ff, 1.32 V, 0 C, best-case resistors and capacitors).

The window collects 1 - exp(-T/40 ns) of a pulse with a 40 ns decay, so the default of 48 cycles (192 ns) takes 99.2 %. A shorter window converts less of the charge, and the discharge then counts the tail that arrives after it. Below 8 cycles the end comparator, which follows `vout` with about 25 ns of delay, may still be low when the discharge starts, and the count then ends at once (logic bench). An `int_cycles` of 0 acts as 1.

## Conversion

```
               hit         window end             count ends    clear ends       release ends
                |               |                      |             |                |
hit         ___/‾‾‾‾‾‾\______________________________________________________________________
soft_rst    ‾‾‾\______________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
hold, busy  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
discharge   ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________
above       _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________
hard_rst    __________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
valid       ‾‾‾‾‾‾‾\__________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                |<-- int_cycles -->|<---- code + 1 ---->|<--- 8 --->|<----- 16 ----->|
```

The hit opens the soft reset, connects the range's capacitors and holds the baseline servo within about 0.2 ns, without the clock (`signoff sim signoff/channel.toml cosim_check` at typ, outside the whole run). The window starts when the hit has passed a two-flop synchroniser, so discharge starts `int_cycles` plus about two clock periods after the hit. The counter then runs until the synchronised output of the end comparator falls, and the code, `valid`, `overflow` and `pileup` are latched together. `valid` falls when the next hit has passed the synchroniser. Times in the lower line are in clock periods of 4 ns.

## Electrical characteristics

All figures come from one whole run of `.ci/run` on a clean clone (`signoff run signoff/channel.toml`, the run that the README's results also give), with the input stage and the regulation amplifier simulated from their extracted layout (capacitance only) and the other cells from their schematics with estimated wire loads. Min and max are over the four corners, and over the DAC codes, ranges or mismatch samples that the bench runs. The source column names the bench and whether the figure came from the transistors or from the real-number model.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Input impedance at 10 MHz | pin alone, 16 DAC codes | 5.48 | 7.01 to 7.11 | 9.42 | ohm | zin, transistors |
| Input DC level | DAC code 0 | 0.174 | 0.197 | 0.228 | V | zin, transistors |
| Input DC level | DAC code 15 | 0.256 | 0.287 | 0.326 | V | zin, transistors |
| Current bandwidth, SiPM to integrator input | codes 0 and 15 | 166 | 179 to 181 | 198 | MHz | bandwidth, transistors |
| Peaking of the current transfer | codes 0 and 15 | 1.85 | 1.85 to 2.13 | 2.30 | dB | bandwidth, transistors |
| Current gain into the integrator input at 1 MHz | codes 0 and 15 | 0.0897 | 0.0923 | 0.0944 | | bandwidth, transistors |
| Rejection of 1 MHz vdda ripple at `vout` | hard reset | 43.7 | 44.0 | 44.4 | dB | psrr, transistors |
| Code at 10 % of full scale | low / high range | 24 / 27 | 26 / 28 | 28 / 30 | counts | channel, transistors |
| Code at 40 % of full scale | low / high range | 93 / 96 | 96 / 98 | 99 / 100 | counts | channel, transistors |
| Code at full scale (5 / 20 pC) | low / high range | 228 / 233 | 232 / 236 | 238 / 241 | counts | channel, transistors |
| Conversion gain, 20 to 90 % of full scale | low range | 45.29 | 45.87 | 46.79 | counts/pC | model bench, transistors |
| Conversion gain, 20 to 90 % of full scale | high range | 11.28 | 11.48 | 11.67 | counts/pC | model bench, transistors |
| Model gain against the transistors | each range | 0.15 | 0.92 / 1.38 | 2.20 | % | model |
| Smallest code step over 20, 50 and 80 % of full scale | each range | 68 | 70 | 72 | counts | model |
| Integral nonlinearity, 5 to 100 % of full scale | low / high range | | 0.54 / 0.28 | 1.01 / 0.51 | % FS | model |
| Integral nonlinearity, 1 to 100 % of full scale | low / high range | | 3.08 / 2.25 | 4.25 / 2.99 | % FS | model |
| Conversion gain over DAC codes 0 to 15 | low range | 45.43 | 46.29 | 46.86 | counts/pC | model |
| Conversion gain over DAC codes 0 to 15 | high range | 11.50 | 11.64 to 11.71 | 11.86 | counts/pC | model |
| Charge spread over DAC codes 0 and 15 | each range | 0.007 | 0.02 to 0.20 | 0.29 | % | gain_code, transistors |
| Pedestal after a window with no charge | codes 0 and 15, 0 and 10 uA dark current, 10 samples | 0.85 | 0.93 | 1.02 | % FS | pedestal, transistors (typ only) |
| Smallest charge that starts a conversion | 0.5 pC, 30 samples | | every sample fires | | | trigger, transistors |
| Delay from `in` to `hit`, 0.5 pC | 30 samples | 14.7 | 18.6 | 27.6 | ns | trigger, transistors |
| Discriminator offset, sigma | 30 samples | | 2.43 | | mV | disc_offset, transistors (typ only) |
| Discriminator hysteresis | 30 samples | 6.40 | 6.62 | 6.85 | mV | disc_offset, transistors (typ only) |
| Start-up, supply ramp to a settled idle channel | reset released at 12 us | 12.8 | 12.8 | 16.2 | us | startup, transistors |
| Analog supply current in idle | | | 2.07 | | mA | startup, transistors (typ only) |
| Regulation loop phase margin | six cases | 64.0 | 69.6 to 84.6 | 91.2 | deg | regulation_loop, transistors |
| Integrator loop phase margin | nine states | 71.5 | 73.4 to 78.1 | 79.9 | deg | integrator_loop, transistors |
| Baseline servo phase margin | idle and acquisition | 61.2 | 64.1 to 68.3 | 71.4 | deg | servo_loop, transistors |
| Discriminator servo phase margin | idle | 66.8 | 69.9 | 73.7 | deg | disc_loop, transistors |
| Logic setup slack, 250 MHz, 5 % derate | slow and fast Liberty | 0.097 | | 0.450 | ns | flow, routed layout |
| Logic hold slack, 5 % derate | slow and fast Liberty | 0.052 | | 0.108 | ns | flow, routed layout |

The typical column is the typ corner's own figure (or its range over the codes or ranges). The smallest charge is 10 % of the low range's full scale, and every one of the 30 mismatch samples fires at each corner with no second edge. Codes below about 3.5 % of full scale read 0, because the end comparator trips about 10 mV above `vcm` and the pedestal is negative, so the INL over the whole range is set by its bottom. Input impedance stays above the 8 ohm of the stretch goal at slow_hot.

## Curves

The curves come from the run folders of the same whole run, drawn by `doc/datasheet_plots.py` (`make datasheet RUN=build/signoff/channel/spec`). They are transistor figures with the front end extracted, except the model's sweep.

![Input impedance](datasheet_zin.png)

The pin's own impedance at the four corners, with the 50 pF of the SiPM taken out again. Below 1 MHz the regulation loop keeps it under 1 ohm. It then rises with frequency as the loop gain falls, like an inductance, to about 7 ohm at 10 MHz, and peaks near 500 MHz, beyond the loop's crossover.

![Current transfer](datasheet_transfer.png)

Current into the integrator input per unit of SiPM current, relative to 1 MHz, at DAC codes 0 and 15.

![Code against charge](datasheet_code.png)

The model's sweep of 64 charges a range at typ (DAC code 8, 48 cycles), with the transistor conversions of the same bench at 10, 20 and 90 % of full scale. A transistor point is its discharge time in clock periods plus the logic's 1.5 periods of latency.

![Start-up](datasheet_startup.png)

The supplies ramp in 1 us. `in` and `vcm` settle within a few microseconds, and the integrator output `vout` and the discriminator's baseline `vtim` settle after the reset is released at 12 us and the servo has taken over from its acquisition mode.

![One conversion](datasheet_conversion.png)

A 2 pC pulse in the low range. `vout` rises for the 48-cycle window, falls at the discharge current until the end comparator trips, and is then cleared by the hard reset.

## Power, dead time and rate

The analog supply draws 2.07 mA in idle at typical (startup bench, averaged over the last microsecond of a 120 us run), which is 2.5 mW at 1.2 V. Most of it is the input stage's 1 mA bias and its mirrored copies. The logic's power depends on the clock, which runs throughout, and is not simulated here.

A conversion keeps `busy` high from the hit to the end of the release, and no new pulse is converted in that time. The dead time grows with the code:

| Corner | 10 %, low / high range | 40 % | 100 % |
|---|---|---|---|
| typ | 406 / 414 ns | 686 / 693 ns | 1228 / 1246 ns |
| slow_hot | 413 / 421 ns | 697 / 704 ns | 1243 / 1253 ns |
| slow_cold | 413 / 418 ns | 694 / 701 ns | 1256 / 1266 ns |
| fast_cold | 396 / 411 ns | 675 / 686 ns | 1213 / 1234 ns |

These come from the channel bench at the four corners (`busy` from its rise at the hit to its fall). The dead time is about 200 ns of window, 4 ns a count and about 100 ns of clear and release. At full scale it is about 1.25 us, so a channel can take at most about 800 000 pulses a second if they come evenly. For random arrivals at a rate n, the fraction lost is about n times the dead time, which is 5 % at 40 000 pulses a second of full-scale charge.

## Pile-up and overflow

A second pulse whose hit rises during the window or the discharge sets `pileup` on the code of the first, and its charge is counted with the first one. A rising edge counts as a new pulse only after `hit` has been low for 4 clock periods, so the trailing edge of one pulse that crosses the threshold again does not set `pileup`. A pulse that arrives during the clear is dumped: the hard reset is held until `hit` has been low for 64 periods, and the next conversion is unaffected. A pulse during the release sends the integrator back into the clear. A pulse while the servo still acquires after reset is not converted, and is dumped in the same way.

A charge above full scale saturates the integrator, and the count stops at 255 with `overflow` set. The input stage takes a high-range peak of 0.5 mA, half its bias, and the channel is ready for the next pulse within 2 us of the end of an overload. The overload run (`make overload` at typ, front end extracted, `doc/overload.md`) shows each of these: a normal pulse 6 us after each case read the same code as a clean one.

## Layout

The input stage and the regulation amplifier are drawn (Magic, `layout/frontend.tcl`), with zero DRC errors and an LVS match, and the channel's figures above use their extracted netlists. The other analog cells are simulated from their schematics with estimated wire loads, and the logic was placed and routed by the stock OpenROAD flow.

| Cell | Size |
|---|---|
| input_stage | 31560 um2 |
| reg_amp | 4590 um2 |
| conversion_control | 405 cells, 6858 um2 of cells in a die of 165 um by 165 um |

![input_stage](input_stage_layout.png)

![reg_amp](reg_amp_layout.png)

## Known limits

These stand in `signoff/pending` with their reasons, or are stretch goals:

- At the crossings of the corners with best-case resistors at 1.08 V, which the CI corners do not include, the charge delivered at DAC code 0 differs from code 15 by 1.38 % (ss, 70 C) and 1.60 % (ff, 70 C) against 1 %, and 27 of 30 mismatch samples fire on 0.5 pC at ss and 70 C (`make -j3 crossings`, transistors, `doc/crossings.md`).
- At slow_cold one case of the regulation loop's bench (code 15, 0.5 mA forced into `in`) reaches its operating point only through ngspice's transient fallback. Its phase margin, 75.8 degrees, is read at that point.
- Two stretch goals are missed: input impedance at most 8 ohm (9.42 ohm at slow_hot) and INL at most 1 % of full scale over 1 to 100 % (4.25 % at slow_hot, set by the codes below 3.5 % of full scale).

The logic's power, the noise of the conversion and the input's behaviour above 1 GHz are not simulated. The baseline noise at the discriminator is an estimate from `.noise`, because ngspice's devices are silent in transient: 3.62 mV rms at typ and 3.61 mV at fast_cold at the comparator input, against thresholds of 20.4 and 19.5 mV (`signoff sim signoff/channel.toml hit_timing`, nominal, extracted front end, outside the whole run).
