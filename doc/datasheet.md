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
| rst_n | input | asynchronous reset, active low. Hold low for at least 12 us after the supplies have reached their range, so that the servo acquires the null. A shorter reset leaves the integrator at its rail, and conversions read wrong codes until the servo has settled |
| trigger | input | a rising edge starts a forced conversion, as a hit does. A pulse of 4 to 40 ns; while it is high, `hit` cannot start a conversion |
| threshold[2:0] | input | discriminator threshold, code 4 by default (see the threshold table) |
| range | input | 0: 5 pC full scale, 1: 20 pC. Taken at the next conversion |
| dac_code[3:0] | input | DC level of `in`, about 6 mV a code (see the electrical characteristics for each corner). A static setting. Change it only while `rst_n` is low, and hold the reset as at power-up. A change while the channel runs moves charge through the SiPM's capacitance into the integrator, so a large step rails it and can fire the discriminator, and conversions read wrong codes until the servo has settled |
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

The table is written by `doc/results.py` (`make results`) from the last whole run of `.ci/run` on a clean clone (`signoff run signoff/channel.toml`, the run that the README's results also give), with the input stage and the regulation amplifier simulated from their extracted layout (capacitance only) and the other cells from their schematics with estimated wire loads. Min and max are over the four corners, and over the DAC codes, ranges or mismatch samples that the bench runs. The typical column is the typ corner's own figure, or its range over the codes, ranges or samples. The source column names the bench and whether the figure came from the transistors or from the real-number model.

<!-- electrical: generated by doc/results.py from ci_clone1/build/signoff/channel, not edited by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Input impedance at 10 MHz | pin alone, 16 DAC codes | 5.39 | 6.89 to 7.00 | 9.27 | ohm | zin bench, transistors |
| Input DC level | DAC code 0 | 0.174 | 0.197 | 0.228 | V | zin bench, transistors |
| Input DC level | DAC code 15 | 0.256 | 0.287 | 0.326 | V | zin bench, transistors |
| Current bandwidth, SiPM to integrator input | codes 0 and 15 | 167 | 181 to 182 | 200 | MHz | bandwidth bench, transistors |
| Peaking of the current transfer | codes 0 and 15 | 1.85 | 1.85 to 2.15 | 2.32 | dB | bandwidth bench, transistors |
| Current gain into the integrator input at 1 MHz | codes 0 and 15 | 0.09 | 0.0927 to 0.0928 | 0.0948 |  | bandwidth bench, transistors |
| Rejection of 1 MHz vdda ripple at `vout` | hard reset | 43.8 | 44.0 | 44.4 | dB | psrr bench, transistors |
| Code at 10 % of full scale | low range | 34 | 39 | 44 | counts | channel bench, transistors |
| Code at 10 % of full scale | high range | 36 | 39 | 44 | counts | channel bench, transistors |
| Code at 40 % of full scale | low range | 100 | 105 | 111 | counts | channel bench, transistors |
| Code at 40 % of full scale | high range | 102 | 106 | 111 | counts | channel bench, transistors |
| Code at full scale (5 pC) | low range | 228 | 234 | 241 | counts | channel bench, transistors |
| Code at full scale (20 pC) | high range | 233 | 237 | 242 | counts | channel bench, transistors |
| Code of no charge, forced conversion | low range | 10.2 | 14.7 | 20.3 | counts | small_charge bench, transistors, discharge timed in analog |
| Code of no charge, forced conversion | high range | 12.0 | 15.4 | 19.9 | counts | small_charge bench, transistors, discharge timed in analog |
| Code of 1 % of full scale less the code of no charge | each range | 2.35 | 2.37 to 2.48 | 2.63 | counts | small_charge bench, transistors |
| Conversion gain, 20 to 90 % of full scale | low range | 43.2 | 43.7 | 43.9 | counts/pC | model bench, transistors of the model bench |
| Conversion gain, 20 to 90 % of full scale | high range | 11.0 | 11.1 | 11.1 | counts/pC | model bench, transistors of the model bench |
| Model gain against the transistors | each range | 0.0313 | 0.0313 to 0.767 | 1.90 | % | model bench, model |
| Integral nonlinearity, 1 to 100 % of full scale | each range | 0.269 | 0.269 to 0.681 | 0.681 | % FS | model bench, model |
| Smallest code step over 20, 50 and 80 % of full scale | each range | 65 | 66 to 67 | 68 | counts | model bench, model |
| Charge spread over DAC codes 0 and 15 | each range | 0.00203 | 0.0174 to 0.166 | 0.236 | % | gain_code bench, transistors |
| Pedestal after a window with no charge | codes 0 and 15, 0 and 10 uA dark current, 10 samples (1 case printed failed, at slow_cold) | 0.504 | 0.886 to 1.03 | 1.57 | % FS | pedestal bench, transistors |
| Delay from `in` to `hit`, 0.5 pC | 30 samples | 14.8 | 16.6 to 20.1 | 27.2 | ns | trigger bench, transistors |
| Discriminator offset | 30 samples | -5.69 | -4.44 to 3.09 | 4.58 | mV | disc_offset bench, transistors |
| Baseline noise at the comparator input (estimate from .noise) | threshold code 4, 30 samples | 3.36 | 3.50 to 3.70 | 3.70 | mV rms | trigger bench, transistors |
| Lowest threshold of 30 samples over the noise | threshold code 4 | 4.67 | 4.97 to 6.59 | 7.44 |  | trigger bench, transistors |
| Discriminator hysteresis | 30 samples | 6.02 | 6.39 to 6.83 | 7.69 | mV | disc_offset bench, transistors |
| Start-up, supply ramp to a settled idle channel | reset released at 12 us (10 of 16 cases missed: discriminator baseline not within 2 mV, at typ, slow_hot, slow_cold) | 13.7 | 13.8 to 14.0 | 14.0 | us | startup bench, transistors |
| Analog supply current in idle |  | 2.02 | 2.08 | 2.11 | mA | startup bench, transistors |
| Regulation loop phase margin | six cases | 64.7 | 70.3 to 84.8 | 91.4 | deg | regulation_loop bench, transistors |
| Integrator loop phase margin | nine states | 71.4 | 73.4 to 78.3 | 80.2 | deg | integrator_loop bench, transistors |
| Baseline servo phase margin | idle and acquisition | 62.3 | 64.0 to 82.4 | 87.0 | deg | servo_loop bench, transistors |
| Discriminator servo phase margin | idle | 66.5 | 69.6 | 73.4 | deg | disc_loop bench, transistors |
| Logic setup slack, 250 MHz, 5 % derate | slow and fast Liberty | 0.0178 | 0.0178 | 0.0178 | ns | flow bench, routed layout (typ only) |
| Logic hold slack, 5 % derate | slow and fast Liberty | 0.0624 | 0.0624 | 0.0624 | ns | flow bench, routed layout (typ only) |
<!-- electrical: end -->

The smallest charge, 10 % of the low range's full scale, fires in every one of the 30 mismatch samples at each corner at threshold code 4. The code of no charge is the discharge from the integrator's idle level to the end comparator's trip, which lies below it, so every conversion crosses the trip and the INL holds from 1 % of full scale up.

## Threshold

`threshold[2:0]` steers ten matched 1 uA units through the threshold resistor, about 2.6 mV a code at the comparator input. The table gives each code's threshold from the disc_offset bench (30 mismatch samples at every corner), and the charge at the input whose peak at the comparator reaches the typical threshold, from the peak of a 0.5 pC pulse in the trigger bench. Codes 0 and 1 lie close to the baseline noise and to the comparator's hysteresis and serve for tests. The rate of noise hits that Rice's formula gives for each code, from the `.noise` estimate of the baseline noise, is printed by the hit_timing bench, which no row reads, so it is not part of the whole run (the design notes give it from a nominal run at each corner).

<!-- threshold: generated by doc/results.py from ci_clone1/build/signoff/channel, not edited by hand -->
| Code | Threshold at typ, mean of 30 samples, mV | Over the corners and samples, mV | Charge at typ, pC |
|---|---|---|---|
| 0 | 9.17 | 4.37 to 13.8 | 0.144 |
| 1 | 11.8 | 6.84 to 16.5 | 0.185 |
| 2 | 14.4 | 9.34 to 19.3 | 0.226 |
| 3 | 17.0 | 11.8 to 21.9 | 0.267 |
| 4 | 19.6 | 14.3 to 24.6 | 0.308 |
| 5 | 22.2 | 16.8 to 27.5 | 0.349 |
| 6 | 24.8 | 19.3 to 30.1 | 0.39 |
| 7 | 27.5 | 21.7 to 32.8 | 0.431 |
<!-- threshold: end -->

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

The analog supply current in idle is given in the table above (startup bench, averaged over the last microsecond of a 120 us run). Most of it is the input stage's 1 mA bias and its mirrored copies. The logic's power depends on the clock, which runs throughout, and is not simulated here.

A conversion keeps `busy` high from the hit to the end of the release, and no new pulse is converted in that time. The dead time grows with the code:

<!-- dead time: generated by doc/results.py from ci_clone1/build/signoff/channel, not edited by hand -->
| Corner | 10 %, low / high range | 40 % | 100 % |
|---|---|---|---|
| typ | 458 / 456 ns | 722 / 726 ns | 1239 / 1250 ns |
| slow_hot | 477 / 478 ns | 748 / 745 ns | 1266 / 1269 ns |
| slow_cold | 465 / 468 ns | 733 / 734 ns | 1267 / 1270 ns |
| fast_cold | 440 / 445 ns | 703 / 711 ns | 1216 / 1235 ns |
<!-- dead time: end -->

These come from the channel bench at the four corners (`busy` from its rise at the hit to its fall). The dead time is about 200 ns of window, 4 ns a count (the pedestal included) and about 100 ns of clear and release. At full scale it is about 1.3 us, so a channel can take at most about 780 000 pulses a second if they come evenly. For random arrivals at a rate n, the fraction lost is about n times the dead time, which is 5 % at 40 000 pulses a second of full-scale charge.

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

The items still open stand in `signoff/pending` with their reasons and best figures, and the stretch row on the input impedance (8 ohm) is printed in the README's results. The crossings of the corners with best-case resistors at 1.08 V, which the CI corners do not include, were run on the first release's circuit (`make -j3 crossings`, `doc/crossings.md`), and two rows missed there.

The logic's power, the noise of the conversion and the input's behaviour above 1 GHz are not simulated. The baseline noise at the discriminator is an estimate from `.noise`, because ngspice's devices are silent in transient.
