# Front-end bench loads

The zin, bandwidth and regulation_loop benches now load the front end with the real next stages. Each deck instantiates the blocks as `analog_channel` does: the discriminator on `vtim`, the integrator, the baseline servo and the discharge source on `iout`, the end comparator on `vout`, and bias_gen feeding every bias pin. The controls come from kit `sg13g2_buf_1` buffers in the idle state (soft reset on, hard reset, connect, hold, discharge, acquire and range low), so the servo tracks and the discharge current goes to its dump. The comparator outputs see 5 fF, as the logic's inputs do in the psrr bench.

Two zero-volt sources serve as ammeters. In zin, `vnull` sits between `iout` and the servo's null sink, so `null_ua` and `null_dark_ua` are the servo's own null current. In bandwidth, `viout` sits between the front end and everything else on the integrator input, so the transfer is the whole front-end output current.

| Bench | Controls | Ammeter |
|---|---|---|
| zin | idle | `vnull`, servo null line |
| bandwidth | idle | `viout`, front-end output |
| regulation_loop | idle, hard reset asserted in the 0.5 mA cases | none |

## Results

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

## Signal current lost at high DAC codes (open)

With the real integrator the current gain at 1 MHz falls from 0.0997 to 0.0957 at code 0 and from 0.0982 to 0.0869 at code 15 (typical). The cause is the front end's output conductance at `iout`, which comes almost entirely from the static copy. Its bottom device (MNC, 96 um by 2 um) has a gds of about 54 uS at 0.2 V, and its cascode (MNR) has only 0.10 V of VDS at code 0 and 0.03 V at code 15, because `in` rises with the code while `iout` stays at vcm. With `iout` held by an AC source at 0.30 V, the output conductance is 6.4 uS at code 0 and 22.7 uS at code 15 (44 kohm), against the 12 Mohm that the budget gives the mirror outputs on the same node. Between 0.1 and 10 MHz the integrator input looks like about 6 kohm (Cf of 1.1 pF with the OTA's 20 MHz), so 3 to 13 % of the signal current goes into the copy instead. The 1 kohm stand-in hid most of this.

A transient run outside the benches (plain ngspice on the same netlists at typ, 2.5 pC with a 40 ns decay, low range, soft reset released and servo held at the start of the pulse) confirms it. Over 500 ns, less a run without charge, the integrator received 0.238 pC at code 0 and 0.214 pC at code 15, against 0.250 pC for an exact 1/10, so the low-range conversion gain is about 10 % lower at code 15 than at code 0. The high range should lose about a quarter of that, because its Cf is four times larger, but this was not simulated. Note that the channel bench runs at code 8 only, so none of its rows sees this spread.

The fix belongs in input_stage: the copy needs a high output resistance with only 0.01 to 0.1 V across its cascode. A gain-boosted cascode on MNR, or a longer MNC with a lower current density, would do it. Raising vcm would cost the integrator's headroom.

## Regulation loop with 0.5 mA drawn or forced in

The first version kept the soft reset in all six cases. With 0.5 mA drawn or forced in, 50 uA of DC reaches `iout`, which the 2 Mohm soft reset and the 0 to 8 uA null range cannot carry. The operating point then put `iout` at 1.05 V or 0.04 V and `vout` at a rail, while a real pulse finds `iout` held at vcm by the integrating OTA. Those cases now assert the hard reset, where the OTA holds `iout` at 0.300 to 0.303 V and carries the 50 uA through the switch. With `iout` at the rails the margin came out 0.8 to 0.9 degrees higher (70.3 and 71.6 degrees at typical in place of 69.5 and 70.7), so the railed state was slightly optimistic. The servo still tracks in these cases, so its hold node is defined.

## Operating point cost

With the integrator and servo on `iout`, every operating point needs dynamic gmin stepping and costs about 2.5 to 3.5 s. Nodesets on the servo and integrator nodes, `rshunt`, a lower `itl1`, `noopiter`, KLU and looser tolerances did not avoid it. The zin bench now takes 100 to 120 s a corner (15 s before), bandwidth 10 to 13 s (2 s) and regulation_loop 30 to 50 s (5 s).

## Servo bandwidth in the current transfer

Below about 50 kHz the servo's null sink takes the signal current, because the tracking loop closes there, and the integrator gets all of it only above about 200 kHz. The bandwidth bench therefore keeps 1 MHz as its reference. Measured at the integrator's own pin, which leaves out the current into the servo's inputs and the discharge source, the transfer gave 157 and 161 MHz with no peaking at typical in a run outside the benches.

## Operating point found with a block missing

While trying out the deck, leaving out the discriminator or the end comparator made the gmin stepping fail, and the stepping that followed ended with the servo's null at 0.8 nA, a rail. A null figure near 0 means the operating point is not the tracking state, so the null figures are worth a look whenever the deck changes.

## ngspice control language

`let x = a * (b > 0)` fails with "no assignment found", because `>` is taken as an output redirection. We use `gt`.
