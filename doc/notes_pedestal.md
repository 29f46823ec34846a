# Pedestal bench notes

The pedestal bench runs `analog_channel` (front end, integrator, servo, discharge source and both comparators) without the logic. Bench sources drive the control lines through kit buffers with 50 ps edges, in the order the conversion control gives them. Each case starts in reset with the servo acquiring, acquire falls 16 cycles after the release, and the servo then tracks in normal mode for 150 us. The hit opens the soft reset and holds the servo, connect stays low (low range), and after 48 cycles (192 ns) reset is asserted again. The next case's DAC code and dark current are applied while reset is held. We read `vout` just before the hit and at the end of the window, and print the change in % of the 0.45 V full-scale swing.

The four cases share one transient of about 670 us. With a 0.5 us step limit a run takes about 24 s of CPU at typical, and the ten mismatch samples took 243 s on one core. Step limits of 1 us, 0.2 us and 10 ns gave the same pedestals within 0.02 % FS.

## Results

Figures below come from the schematics, from `signoff sim signoff/channel.toml pedestal --corner CORNER --samples 0` and, for the last row, `--corner typ --samples 10`. The pedestal is in % FS.

| Corner | Code 0, 0 uA | Code 0, 10 uA | Code 15, 10 uA | Code 15, 0 uA |
|---|---|---|---|---|
| typ | -0.93 | -0.91 | -0.84 | -0.84 |
| slow_hot | -0.58 | -0.57 | -0.51 | -0.51 |
| slow_cold | -0.55 | -0.54 | -0.49 | -0.49 |
| fast_cold | -1.46 | -1.41 | -1.34 | -1.34 |
| typ, 10 samples | -0.96 to -0.86 | -0.95 to -0.85 | -0.87 to -0.78 | -0.87 to -0.77 |

Mismatch hardly moves the pedestal (sigma 0.05 % FS over the 40 values), because the servo nulls the copy's error before every hit. Nothing saturates. `vout` ends the window between 0.26 and 0.33 V, and the servo's residual voltage across the soft-reset resistor is within 3 mV before every hit, so the null sink is inside its range in every case.

Most of the pedestal is a step at the hit, not a current. At typical `vout` falls by about 4 mV in the first 50 ns and then only drifts. If the whole change is taken as a current (pedestal times C_unit over the window, printed as `implied_residual_na`) it comes to -12.6 to -37.5 nA over the corners. The slope over the second half of the window (`slope_residual_na`) gives the residual current alone: -0.5 to -3.6 nA over the corners and -0.7 to -2.2 nA over the samples, inside the 5 nA budget. With hold left low at the hit the typical pedestal falls from -0.93 to -0.05 % FS, so the step comes from the servo's input switches, which move the sense node from `vout` to `inn` and put about 4 fC on the integrator input.

## Servo drift after acquire falls

The first version of the bench hit 20 us after acquire fell. The soft-reset voltage had grown to 0.42 to 0.46 V by then, and the pedestal was -3.7 to -4.1 % FS at typical. At every corner, 20 us after acquire falls, the soft-reset voltage is 0.32 to 0.65 V and the pedestal -2.8 to -4.1 % FS. An idle `vout` that far above `inn` also moves the start of every discharge by up to 0.65 V, against a full-scale swing of 0.45 V.

The cause is the servo's slow output mirror (M7, M8, 2 um by 100 um). In acquisition the boosted tail puts about 24 times its normal current through it, and when acquire falls its gate (400 um² of channel) keeps that bias while the other side of the output drops to below a nanoampere. The difference discharges the hold capacitor in the wrong direction for tens of microseconds. At typical the soft-reset voltage peaks near 0.45 V about 20 us after acquire falls, swings to -19 mV, and is back under 1 mV after about 130 us. At slow_cold it is still -36 mV after 100 us.

Shrinking M7 and M8 to 0.5 um by 25 um confirmed the cause (10 to 19 mV left 20 us after acquire falls), but it moves the mirror's doublet up to the crossover and the idle phase margin of the servo_loop bench falls to 34 to 39 degrees, so that is no fix. A fix has to keep the slow path at its normal-mode bias during acquisition, for example with a separate pair for the acquisition path. The start-up bench holds reset throughout, so it never sees this drift.

Until the servo is changed the bench gives it 150 us of normal tracking before each hit, and prints the soft-reset voltage before the hit (`idle_across_mv`) so that an unsettled case shows up.

## Dark current step in normal mode

The first version also stepped the dark current from 0 to 10 uA while the servo tracked in normal mode. That moves the null by 1 uA, and the normal mode slews the null at only about 7 nA/us, so `vout` sat at the 1.2 V rail for the next 20 us. The bench now applies each case's code and dark current in reset, where the acquisition mode settles a dark current step in about 2 us and a code step in about 10 us.
