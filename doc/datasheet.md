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

The table is written by `doc/results.py` (`make results`) from the last whole run of `.ci/run` on a clean clone (`signoff run signoff/channel.toml`, the run that the README's results also give), with the input stage and the regulation amplifier simulated from their extracted layout (capacitance only) and the other cells from their schematics with estimated wire loads. Min and max are over the four corners, and over the DAC codes, ranges or mismatch samples that the bench runs. The typical column is the typ corner's own figure, or its range over the codes, ranges or samples. The source column names the bench and whether the figure came from the transistors or from the real-number model.

<!-- electrical: generated by doc/results.py from build/signoff/channel, not edited by hand -->
<!-- electrical: end -->

The smallest charge, 10 % of the low range's full scale, fires in every one of the 30 mismatch samples at each corner at threshold code 4. The code of no charge is the discharge from the integrator's idle level to the end comparator's trip, which lies below it, so every conversion crosses the trip and the INL holds from 1 % of full scale up.

## Threshold

`threshold[2:0]` steers ten matched 1 uA units through the threshold resistor, about 2.6 mV a code at the comparator input. The table gives each code's threshold from the disc_offset bench (30 mismatch samples at every corner), and the charge at the input whose peak at the comparator reaches the typical threshold, from the peak of a 0.5 pC pulse in the trigger bench. Codes 0 and 1 lie close to the baseline noise and to the comparator's hysteresis and serve for tests. The rate of noise hits that Rice's formula gives for each code, from the `.noise` estimate of the baseline noise, is printed by the hit_timing bench, which no row reads, so it is not part of the whole run (the design notes give it from a nominal run at each corner).

<!-- threshold: generated by doc/results.py from build/signoff/channel, not edited by hand -->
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

<!-- dead time: generated by doc/results.py from build/signoff/channel, not edited by hand -->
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
