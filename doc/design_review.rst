Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan and the specification added cases C1 to C4. Every finding below held for the plan, and the plan now carries its fix. The last column names the run or test that covers the finding, and says so where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With an amplifier GBW of 60 MHz and an input pole of 61 MHz the regulation loop crosses at 47 MHz with 42 degrees of margin and 4.4 dB of current peaking, and a high-range full-scale peak halves the drain current of M0, which takes the margin to about 32 degrees.
     - blocks regulation_loop_pm
     - M0 in moderate inversion (25 mS at 1 mA), amplifier unity-gain frequency of 50 to 60 MHz with a left-half-plane zero near the input pole, margin of 45 degrees also at 0.5 mA, bandwidth stated with its peaking.
     - regulation_loop bench (codes 0 and 15, quiescent and at 0.5 mA), bandwidth bench.
   * - R2
     - An uncascoded vcm source and uncascoded mirror outputs pass supply ripple at -21 to -29 dB, and vout follows vcm in hard reset.
     - blocks psrr_1mhz
     - Cascoded vcm source decoupled by cap_cmim, cascoded 1/10 and 1/5 mirror outputs, soft-reset rejection printed beside the hard-reset row.
     - psrr bench.
   * - R3
     - A servo that nulls vout leaves the OTA offset over 200 kohm as a residual of about 23 nA sigma, which opposes the 0.54 uA discharge and sends a low-range full-scale charge to overflow.
     - degrades code_gap, full_scale_code, model_gain_error
     - The servo senses the soft-reset resistor's own voltage, the resistor is about 2 Mohm of rhigh, servo offset sigma 1.5 mV or less, null sink degenerated to 10 uS or less, hold capacitor of 2 pF or more with a dummy switch, and only the unit Cf across the OTA in idle.
     - channel bench (full_scale_code rows), pedestal bench (10 mismatch samples), servo_loop bench.
   * - R4
     - A 12 mV threshold against an offset sigma of 5 mV leaves 0.8 % of channels converting noise, a 26 % chance of one dead channel in 36.
     - degrades yield
     - Threshold of 25 mV at vtim and an offset sigma of 3 mV or less by design.
     - disc_offset bench (30 samples), which prints the threshold too.
   * - R5
     - A pulse arriving during clear is taken by the servo as baseline, and the next codes are up to 45 counts short for 5 us.
     - degrades the next codes
     - The servo is held while hit is high in any state, a hit during clear extends the hard reset until hit has been low for 64 cycles, and a hit during integration or discharge sets pileup.
     - control logic (conversion_control); the conversion test of the logic bench (a second pulse in integration, discharge, clear, release and acquisition) and the overload run.
   * - R6
     - At slow_cold, 1.08 V and code 15 the input sits at 0.32 V and vg needs 0.94 V, above the ceiling of the amplifier's load, and the integrator's tail had 0.15 V with vcm at 0.35 V.
     - blocks zin_10mhz at the top codes
     - Wide PMOS load in the amplifier's second stage, M0 in moderate inversion, vcm at 0.30 V.
     - zin bench at every code and corner, and the crossing run (`make -j3 crossings`).
   * - C1
     - The photocurrent flows into the input, so a high-range full-scale peak leaves M0 with 0.5 mA, not 1.5 mA. A loop bench that draws 0.5 mA from the input tests the easy direction.
     - blocks regulation_loop_pm
     - The loop is measured with 0.5 mA forced into the input as well as drawn from it, at codes 0 and 15, against the same 45 degrees.
     - regulation_loop bench.
   * - C2
     - The 1 mA sink sees the input level as its VDS (0.2 V at code 0) while its copy sits near vcm, so channel-length modulation can use up the 4 uA of nominal null. A sink cannot give a negative null, and an uncancelled 1 uA exceeds the 0.54 uA discharge, so every low-range hit reads overflow.
     - blocks pedestal and full_scale_code
     - The sink and its copy see the same VDS (see the input stage), and the pedestal bench runs at codes 0 and 15 with 0 and 10 uA of dark current.
     - zin bench (null current at codes 0 and 15, with and without dark current), pedestal bench at codes 0 and 15 with 0 and 10 uA of dark current.
   * - C3
     - Input impedance and bandwidth are bound to the extracted netlist, but the plan judged them on the schematic only. Wiring between the pin and the amplifier's sense point adds directly to the input impedance.
     - blocks zin_10mhz and current_bw once drawn
     - input_stage and reg_amp are drawn in Magic and each has a configuration of kind analog (DRC, LVS, extraction and one block row). Every channel bench that holds them, zin, bandwidth and regulation_loop among them, simulates their extracted netlists at all four corners with the same limits.
     - zin, bandwidth and regulation_loop benches on the extracted cells; the input_stage and reg_amp configurations.
   * - C4
     - With 2 Mohm and 2.2 us the servo moves the null by only about 0.13 uA/us per volt across the resistor, so acquiring 4 to 8 uA from zero takes 30 to 60 us, against 20 us for start-up.
     - blocks startup_settle
     - A fast acquisition mode while the channel is held in reset (a smaller soft-reset resistor and a higher servo gain, with its own stability case), and the settled null current is part of the start-up figure.
     - startup bench, which runs through the release of reset into normal tracking; the acquisition case of the servo_loop bench. With the proportional-integral servo start-up takes 12.8 to 16.2 us over the corners.
   * - C5
     - At slow_hot a 10 % low-range charge (0.5 pC) peaked near 30 mV at vtim against a threshold of 26.7 mV with a sigma of 1.95 mV, so 16 of 30 mismatch samples would miss it. The channel bench read the code pins at fixed times and never read valid, so a missed first hit still gave a gap of 93.
     - blocks code_gap at slow_hot, degrades yield
     - The comparator pair is cascoded and sees vtim through a 7 ns RC, the class-A stage has its own bias line, so the pulse is no longer held down inside the discriminator (41 mV peak at slow_hot), and the threshold is 20 to 23 mV with 1.8 to 1.9 mV of sigma. The channel bench zeroes its figures unless valid rose after every pulse.
     - trigger bench with the disc_trigger row (30 mismatch samples at every corner), disc_offset bench, channel bench. With 18 fixed sink units in the discriminator the row is met at every corner with the front end extracted (30 of 30 samples).
   * - C6
     - The discharge source took the range pin while the feedback capacitor followed the range latched at the start, so a range write during a conversion gave a code near 58 for 230, or 255 with no flag.
     - wrong code on a range write
     - The logic has a registered output of the latched range (range_latched), which drives the discharge source through a kit buffer.
     - cosim_check and channel benches run with it; the conversion test of the logic bench writes the range before the synchronised start, in integration, discharge and clear.
   * - C7
     - The trailing edge crosses the threshold at about 0.65 mV/ns, so a few millivolts of baseline noise can give a second rising edge of hit on a single pulse, which set pileup.
     - false pile-up flags
     - About 7 mV of hysteresis in the discriminator, and a rising edge of hit counts as a new pulse only after hit has been low for 4 clock cycles (16 ns).
     - disc_offset bench (hysteresis_mv), trigger bench (double_edges); the conversion test of the logic bench, with a tail that crosses again in integration and in discharge.
   * - C8
     - The static copy's cascode had 0.03 to 0.1 V across it and loaded iout with 6 to 23 uS against about 7 kohm of integrator input, so the low-range conversion gain was about 10 % lower at DAC code 15 than at code 0.
     - degrades the conversion gain at high codes
     - The sink and the copy are cascoded on one wide-swing bias, so they see the same VDS below their cascodes at every code, and the copy's cascode has about 0.2 V across it.
     - gain_code bench with the gain_code_spread row (at most 1 % at every corner).
   * - C9
     - The normal-mode servo moved the null by a few nA/us, and after acquisition it still had to follow the front end's slow nodes (the static copy's 2 us gate filter), so start-up took 54.7 us at typ and 142.2 us at slow_cold, and at slow_cold the low range read 255 for every charge 55 us after reset.
     - blocks startup_settle, code_gap and full_scale_code at slow_cold
     - The servo's tracking loop is proportional-integral (4.4 pF behind 0.24 Mohm, a faster pair), the acquisition loop keeps its plant through a switch across the zero resistor, and the copy's gate filter is gone with the new input stage. Start-up settles in 12.8 to 16.1 us.
     - startup bench at every corner (including the discriminator's baseline), servo_loop bench in idle and in acquisition, channel bench with its first pulse 25 us after the ramp.
   * - C10
     - At slow_hot ngspice's Icarus shim printed two time reversal errors at the first hit, because the analog solver rejected a step after Icarus had advanced, and signoff voided the run.
     - blocks code_gap and full_scale_code at slow_hot
     - The channel deck sets time points every 20 ps for 40 ns from each pulse, so the steps around the hit stay short.
     - channel bench at every corner.
   * - C11
     - The residual that the servo nulls was 5.89 to 6.16 uA at DAC code 15 on the slow corners against a null sink that ended near 6.0 to 6.2 uA at 1.08 V, with a mismatch sigma near 0.7 uA, and 2 of 10 pedestal samples at slow_cold lost the null (-322 and -335 mV across the soft reset). The locked pedestal row sampled mismatch at typ only, and servo_loop used one stand-in current of 4 uA.
     - wrong codes at the slow corners in some channels
     - The servo's degeneration went from 60 to 31 kohm, which widens the null range at 1.08 V to about 13 uA, with the hold capacitor and zero resistor scaled to keep the loop, and the sink has 130 fingers, which moves the residual into the middle of the range. The budget uses the sigma measured over 10 samples (up to 1.12 uA), not 0.7 uA.
     - pedestal bench with the own row pedestal_corners (10 samples at slow_hot, slow_cold and fast_cold), zin bench with null_floor_margin and null_ceiling_margin (codes 0 and 15, 0 and 10 uA of dark current), servo_loop at both ends of the range and mid-range at every corner.
   * - C12
     - The end comparator tripped 7 to 11 mV above vcm and the zero-charge level of vout sat 0.5 to 4.3 mV below it, so charges below about 3 % of full scale read 0 and the model's INL over 1 to 100 % was 4.25 % at slow_hot.
     - missed stretch row, no pedestal reading
     - The comparator's pair is sized so that it trips below the zero-charge level by more than 3 sigma of its offset, and the discharge units are about 5 % stronger, so full scale keeps its margin. A rising edge on the new pin trigger starts a forced conversion as a hit does.
     - end_trip bench, small_charge bench with the own row small_charge_step, channel bench (full_scale_code rows, code_gap), model bench (model_inl_stretch over 1 to 100 % and from 5 % up), logic bench (forced conversions).
   * - C13
     - startup took each node's settling as its last exit from a band around its own final value, so a servo on its rail settled and passed, and it ran at DAC code 8 only.
     - a wrong idle state passes
     - The figure reads 999 us unless the soft-reset voltage is within 10.8 mV, in within 5 mV of vref and the discriminator's baseline within 2 mV of its reference at the end, at codes 0 and 15 with 0 and 10 uA of dark current.
     - startup bench, four cases at every corner (startup_settle).
   * - C14
     - At fast_cold a channel at -3 sigma of discriminator offset kept only 3.4 noise sigma of threshold (19.5 mV against 3.6 mV rms), tens of kHz of noise hits by Rice's formula, and the threshold could not be raised because of the smallest charge at slow_hot.
     - noise hits and dead time
     - threshold[2:0]: ten matched 1 uA units, of which the code steers 0 to 7 through the threshold resistor, about 2.6 mV a step, code 4 at the first release's level.
     - disc_offset bench with the own row threshold_steps (30 samples at every corner), trigger bench (disc_trigger at code 4, lowest threshold over noise), hit_timing bench (threshold of every code in charge, noise-hit rate).
   * - C15
     - acquire falls on the 18th edge after the release, so a hit that rose in the last 8 ns had not passed the synchroniser, and IDLE converted it one or two cycles later, after the acquisition resistor had acted on it.
     - low code with no flag after a reset
     - The logic stays disarmed, and dumps a synchronised hit, until acquire has been low for the synchroniser's depth of two cycles.
     - conversion test of the logic bench, a hit in each of the last three acquisition cycles (the previous RTL fails two of them).
   * - C16
     - The logic bench ran the model with built-in values whose pedestal, residual, discharge lag and droop were zero, and prediction_miss_counts had no row, so a sign slip in the pedestal term passed. Typed-in parameters were written as if measured, the threshold fit clamped silently, and the extraction had no known-answer test.
     - model errors pass unseen
     - The model bench writes design values under their own names, the threshold fit fails when it cannot reproduce the delay, and prediction_miss_counts has a row.
     - own row model_prediction_miss at every corner, known-answer test of the extraction in make unit.
   * - C17
     - Every pulse of the channel bench landed at the same clock phase, so the one-count phase error and the one-cycle split of the synchronisers were never exercised on transistors.
     - untested phases
     - Pulse k comes k times 0.7 ns later than its burst's place on the clock grid.
     - channel bench at every corner.
   * - L1
     - The range register loaded under the unsynchronised start flop, so a range write in the cycle of a hit could change connect between the hit and the start.
     - wrong range on one conversion
     - The register loads only while armed is low. A write in idle drops armed for one cycle unless the start flop has fired.
     - conversion test of the logic bench, a range write in the clock period of a hit from each range.
   * - L2
     - input_stage_mirror held vg at 0.63 V and iout and vtim at 0.3 V, a state the channel never reaches.
     - mirror ratio judged off its operating point
     - The bench closes the loop with the drawn reg_amp at DAC codes 0 and 15 and holds vtim on its baseline.
     - input_stage configuration (input_stage_mirror_ratio).
   * - L3
     - The rows of the sink and copy array all started at x = 0 although they differ by one finger pitch, so the centroids sat half a pitch apart.
     - systematic mismatch of the copy
     - Each row is centred.
     - input_stage configuration (DRC, LVS), pedestal and gain_code benches on the extraction.
   * - L4
     - Figures were typed into the README, the datasheet and the notes and had drifted apart, the datasheet gave the CI corners typical passives, and the README gave the DAC level as 0.200 + 0.006 * code V.
     - wrong documents
     - The results tables of the README and the datasheet are written by doc/results.py from the last whole run, the corners name their passives, and the DAC level is given at each corner from the zin bench.
     - make results on the whole run of .ci/run.
   * - L5
     - The pin tables omitted the reset's duration and dac_code's static use, and the start-up row printed the marker 999 as a time.
     - wrong use
     - Both are in the pin tables, and results.py names the missed idle condition.
     - make results.
