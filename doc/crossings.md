# Corner crossings

These runs were made on the first release's circuit. The wider null range of the baseline servo, the threshold DAC of the discriminator and the end comparator's new trip have not been run at the crossings yet.

The four CI corners put slow transistors with worst-case passives and fast transistors with best-case passives, each at one supply. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI:

```
make -j3 crossings
```

The target runs every bench of `CROSSING_BENCHES` at every corner of `CROSSING_CORNERS` through `signoff sim offline/offline.toml BENCH --corner CORNER`, one bench to a make job, and leaves the output in `build/offline/crossing_BENCH.txt`. `offline/offline.toml` includes `signoff/channel.toml`, so every row and limit is the CI one.

| Corner | Transistors | vdda, vddd | Temperature | rppd, rhigh, MIM |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 70 C | bcs |
| slow_bcs | ss | 1.08 V | 70 C | bcs |
| fast_wcs | ff | 1.32 V | 0 C | wcs |

The benches are bandwidth, regulation_loop, integrator_loop, servo_loop, disc_offset, disc_loop, trigger, gain_code, psrr and startup. disc_offset and trigger run their 30 mismatch samples, which signoff runs side by side, so those two take more than three cores while they last. The others run without mismatch. The results table comes from the first run, made before the front end was drawn, so all its figures come from the schematics. `signoff/channel.toml` now gives input_stage and reg_amp their `layout` keys, so a crossing run made today simulates their extraction. The later single-bench runs below say which netlist they used.

## Results

| Row (bench) | Limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| current_bw (bandwidth), MHz | 60 min | 211.0 | 161.1 | 161.9 | 223.1 |
| peaking, dB (no row, 2 dB in the budget) | | 1.73 | 2.50 | 2.73 | 1.74 |
| regulation_loop_pm, deg | 45 min | 77.9 | 64.8 | 65.5 | 75.7 |
| integrator_loop_pm, deg, nine states | 45 min | 75.3 | 70.2 | 70.3 | 76.1 |
| servo_loop_pm, deg, idle and acquisition | 45 min | 63.5 | 58.6 | 58.3 | 55.8 |
| disc_offset_sigma, mV, 30 samples | 5 max | 1.88 | 1.83 | 1.79 | 1.88 |
| disc_servo_pm (disc_loop), deg | 45 min | 70.3 | 71.6 | 77.0 | 66.4 |
| disc_trigger (trigger), samples that fire on 0.5 pC | 30 of 30 | 30 | 30 | **16** | 30 |
| gain_code_spread, %, worst range | 1 max | 0.13 | **3.37** | **4.25** | 0.02 |
| null_headroom (gain_code), uA, least of codes 0 and 15 | 1 min | 4.55 | **0.53** | **0.17** | 5.16 |
| psrr_1mhz, dB | 40 min | 43.9 | 43.4 | 42.6 | 44.6 |
| startup_settle, us | 20 max | 16.1 | 13.8 | 12.5 | 12.7 |
| quiescent_current, mA (row at typ only) | 5 max | 1.97 | 2.06 | 1.99 | 2.08 |

Two rows of the specification miss, both at the crossings with best-case rppd at 1.08 V. Neither was mended, because neither fix is small, so both stay open.

The null_headroom row belongs to the crossing configuration and keeps the first of these cases. It was added after the first run, together with the `residual_ua` figure of the gain_code deck, and its figures come from a second run of that bench alone (`make build/offline/crossing_gain_code.txt`). The other gain_code figures of the two runs are the same.

### Gain spread and the servo's null at DAC code 0

The DAC is a current through an rppd string, so with best-case rppd code 0 puts `in` at 0.180 V instead of 0.200 V. The 1 mA sink's cascode then has only 95 mV across it (its source `sd` sits at 85 mV), and it leaves saturation. The sink carries about 56 uA less than at code 15, M0 carries the same amount less, and the front end's residual into the integrator falls by a tenth of that. An operating point of the gain_code deck at slow_bcs gave these figures:

| DAC code | `in` | Residual to be nulled | Charge share, low range |
|---|---|---|---|
| 0 | 0.180 V | 0.17 uA | 0.0868 |
| 2 | 0.191 V | 1.55 uA | 0.0893 |
| 3 | 0.197 V | 2.14 uA | 0.0897 |
| 15 | 0.262 V | 5.78 uA | 0.0906 |

The residual at code 0 is 0.17 uA at slow_bcs and 0.53 uA at fast_hot_low, at the bottom of the servo's 0 to 8 uA range. The gain_code bench keeps the servo tracking through the pulse, and with its null sink nearly off the low range loses 4 % of its charge at code 0. With 3 uA more into the integrator node (a scratch run of the same deck) the share at code 0 came back to 0.0901, within 0.6 % of code 15. The high range stays within 0.30 %.

The more serious part is the dark current. 10 uA of SiPM dark current takes 1 uA off the residual, so at code 0 the servo would have to source current, which it cannot. The zin bench at these two corners (`signoff sim offline/offline.toml zin --corner CORNER`, not part of the target) gives a null of 0.001 uA at slow_bcs and 0.010 uA at fast_hot_low with dark current at code 0. The servo sits at its rail and about 0.8 uA flows into the integrator uncancelled, which is review case C2 again. A channel at code 0 with dark current would then overflow on every low-range hit. The pedestal bench without mismatch (`signoff sim offline/offline.toml pedestal --corner CORNER --samples 0`) shows it in its case at code 0 with 10 uA of dark current. `vout` idles at 1.079 V at slow_bcs and at 0.955 V at fast_hot_low, with 817 and 682 mV across the soft reset, while the other three cases idle within 0.9 mV of the null. The null_headroom row asks for 1 uA of residual, so that the dark current still leaves the servo something to null. By the same count, code 2 at slow_bcs keeps about 0.55 uA with dark current.

More fingers in the sink would lift the residual at every code, but the residual at code 15 already reaches 5.8 uA at slow_cold, where the servo's range ends at 6.2 uA. The fix needs room for the sink's cascode at 0.18 V, either a lower `sd` for the sink and the copy together or a DAC level that does not follow rppd.

### Attempts on the DAC level

The specification fixes the level at typical (0.20 to 0.29 V in 6 mV steps, on an rppd string), so a fix has to come from how the level moves over the corners. Each attempt was judged with `signoff sim offline/offline.toml gain_code --corner slow_bcs` and `--corner fast_hot_low` (schematic). The residual is the least of codes 0 and 15, and the spread is that of the low range.

| Attempt | Code 0 at slow_bcs | Residual, slow_bcs / fast_hot_low | gain_code_spread, slow_bcs / fast_hot_low | Kept |
|---|---|---|---|---|
| none | 0.180 V | 0.17 / 0.53 uA | 4.25 / 3.37 % | |
| 1: rppd base 10 % longer (84.5 um) | 0.198 V | 2.08 / 2.50 uA | 1.19 / 1.04 % | no |
| 2: base of 8.5 kohm rppd and an NMOS in triode (MB, 4/2, gate on vdda) | 0.196 V | 1.80 / 1.68 uA | 1.38 / 1.60 % | yes |

Attempt 1 moves the level at typical to 0.22 V, outside the specification's range, and at slow_cold it lifts the residual at code 15 to 6.09 uA (`signoff sim offline/offline.toml gain_code --corner slow_cold`), against the servo's 6.2 uA. Attempt 2 keeps 0.199 V at typical. MB's resistance is 48 % higher at slow_bcs and 30 % higher at fast_hot_low than at typical, 2.5 % higher at slow_cold and 22 % lower at fast_cold, so code 0 moves by +16, +11, -3 and -4 mV at those corners, and by +10 mV at slow_hot. The CI benches that it can move held at their tightest corners (schematic of ref_dac, extracted front end):

| Bench, corner | Figure | Result |
|---|---|---|
| gain_code, slow_hot | gain_code_spread, residual | 0.13 %, 3.48 to 6.10 uA |
| gain_code, fast_cold | gain_code_spread, residual | 0.29 %, 3.22 to 6.35 uA |
| pedestal, slow_hot, 10 samples | pedestal, idle level across the soft reset | 0.51 to 0.63 % FS, within 2.5 mV |
| zin, slow_hot | zin_10mhz | 9.11 to 9.41 ohm |
| startup, slow_hot | startup_settle | 13.8 us |
| startup, slow_cold | startup_settle | 16.2 us |
| psrr, slow_hot | psrr_1mhz | 43.7 dB, against 43.9 dB before |

MB also lets the sink carry its full current where its cascode had been out of saturation, so the timing mirror gets a little more. With the first-cut discriminator this lifted the threshold at the trigger deck's operating point by 2.0 mV at slow_bcs and 0.1 mV at slow_hot, where the trim servo was already at the top of its range (see the attempts on the discriminator below).

The null_headroom row is met at both crossings. The spread at code 0 still misses, because at 0.196 V the sink's cascode is only at the edge of saturation, and attempt 1 shows that even 0.198 V leaves more than 1 %. Taking more of the base into MB would move slow_hot's code 15 and fast_cold's code 0 further, so the spread at these two crossings stays open.

### Smallest charge at slow_bcs

At slow_bcs 14 of 30 mismatch samples miss 0.5 pC (10 % of the low-range full scale). The timing load is set by 47 kohm of rppd, which is 18 % lower at bcs than at wcs. The load falls to 15.0 to 17.3 kohm against 21.1 kohm at slow_hot, more than the rppd alone explains, and it spreads three to four times as much over the samples as at the other corners, with `vtim` at only 0.32 to 0.34 V. The 0.5 pC peak at the comparator input falls to 22.3 to 26.8 mV. The trip level (disc_offset, offset included) only falls to 17.7 to 23.8 mV, since the threshold follows rppd less closely than the peak does. The slow comparator then has 0 to 5 mV of overdrive for a pulse of about 20 ns, and half of the samples do not trip. Without mismatch (`signoff sim offline/offline.toml trigger --corner slow_bcs --samples 0`) the pulse still fires, 24.1 mV deep against a threshold of 20.1 mV, but only after 39.2 ns, against a mean of 22.8 ns at slow_hot. At fast_hot_low, which has the same passives but fast transistors, the peak is 26.6 to 30.3 mV and every sample fires.

A lower threshold would bring the smallest charge back, but the baseline noise of up to 3.7 mV at fast_wcs and 3.5 mV at fast_cold leaves no room for it (see Timing discriminator in the design notes). The remedy is a threshold that follows the load's own resistance, or a load that does not depend on the rppd corner.

#### Attempts on the discriminator

The first runs above were made before the front end was drawn. On the extracted front end a nominal run of the trigger deck at slow_bcs missed the pulse outright (threshold 27.4 mV at the operating point, peak 19.5 mV at `vf`). Its operating point showed why: the trim servo sat at the top of its range (`vserv` 0.59 V), so `vtim` stayed 11.8 mV above the reference, and with the trim sink at its limit the load at 3 MHz was only 12.7 kohm. The same happens, less strongly, at slow_hot (4.7 mV), which is where the CI row disc_trigger lost its four samples. The threshold that has to follow the load is therefore first of all the servo's error, so the attempts bring the servo back into range before anything else. Each attempt was judged with `signoff sim offline/offline.toml trigger --corner slow_bcs --samples 30`, and the kept ones also with the CI benches that they can move (schematic of the discriminator, extracted front end, with the DAC base of the previous section).

| Attempt | slow_bcs, fire of 30 | slow_hot, fire of 30 | fast_cold, fire of 30 | disc_offset sigma at typ | Kept |
|---|---|---|---|---|---|
| none | 14 to 16 | 26 | 30 | 2.41 mV | |
| 1: fixed sink MF 18 units instead of 16 | 22 | | | | no, superseded |
| 2: as 1, and RCB 120 um instead of 100 um | 27 | 30 | 30 | 2.43 mV | yes |
| 3: as 2, and the pair's tail 120 uA instead of 100 uA | 29 | 30 | not run | 2.45 mV | no |

Attempt 1 brings `vserv` down to 0.51 V and the threshold at slow_bcs to 19.0 mV (nominal operating point), and the load to 16.9 kohm. Attempt 2 lifts the fixed sink's cascode gate, which gives its bottom device 0.18 V instead of 0.14 V and the load 18.2 kohm; a longer RCB (140 um) put the cascode into triode and gave 15.4 kohm, and a longer degeneration resistor (RT at 20 um) 15.4 kohm too. With attempt 2 the peak at `vf` is 22.2 to 27.4 mV against a threshold of 17.0 to 20.2 mV, and the three samples that miss (7, 26 and 30) keep 4.5 to 7.9 mV between the two before the comparator's own offset. Attempt 3 makes the comparator faster, so it needs less overdrive, but it also moves the trip 0.6 mV lower and the hysteresis from 6.4 to 6.9 mV down to 5.8 to 6.2 mV at typ (disc_offset, 30 samples), both against the noise margin at the fast corners, and disc_offset_sigma reads higher. It was not kept.

Attempt 2 costs noise margin at the fast corners: the threshold at fast_cold falls from 20.7 to 19.5 mV at the operating point, and the baseline noise rises from 3.46 to 3.61 mV (hit_timing, nominal), so five sigma of noise comes to 18.1 mV. That is still below the threshold, but only by 1.5 mV, and no row covers it.

### A railed baseline in the pedestal bench

In that case the pedestal row first read only 0.36 % of full scale at slow_bcs, well inside its 3 % limit, because a `vout` held at the rail hardly moves over the window. The pedestal deck now fails a case whose idle level sits more than 10.8 mV (the end comparator's threshold) off the integrator input, because the conversion could not end from there. At slow_bcs and fast_hot_low it now prints `pedestal_pct = failed` for that case. Without mismatch the CI corners still print their pedestals (0.93 to 0.95 % at typical, 0.57 to 0.58 % at slow_hot, 0.50 to 0.57 % at slow_cold and 1.45 to 1.49 % at fast_cold), with idle levels within 2.7 mV.

### Other figures

The current transfer peaks by 2.5 and 2.7 dB at the two bcs crossings, above the 2 dB of the plan's budget, with 161 MHz of bandwidth. The input impedance at 10 MHz was 7.74 to 7.82 ohm at fast_hot_low and 7.87 to 7.96 ohm at slow_bcs, inside the 8 ohm stretch limit. The servo loop keeps 55.8 degrees at fast_wcs, the least margin of the run. Start-up settles within 16.1 us at every crossing.
