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
     - control logic (conversion_control); the logic bench and the pile-up run are not built yet.
   * - R6
     - At slow_cold, 1.08 V and code 15 the input sits at 0.32 V and vg needs 0.94 V, above the ceiling of the amplifier's load, and the integrator's tail had 0.15 V with vcm at 0.35 V.
     - blocks zin_10mhz at the top codes
     - Wide PMOS load in the amplifier's second stage, M0 in moderate inversion, vcm at 0.30 V.
     - zin bench at every code and corner; the crossing run is not built yet.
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
     - A configuration of kind analog for the drawn front end runs zin, bandwidth and regulation_loop on the extracted netlist at all four corners with the same limits.
     - not built yet (the front end has no layout yet).
   * - C4
     - With 2 Mohm and 2.2 us the servo moves the null by only about 0.13 uA/us per volt across the resistor, so acquiring 4 to 8 uA from zero takes 30 to 60 us, against 20 us for start-up.
     - blocks startup_settle
     - A fast acquisition mode while the channel is held in reset (a smaller soft-reset resistor and a higher servo gain, with its own stability case), and the settled null current is part of the start-up figure.
     - startup bench, which runs through the release of reset into normal tracking; the acquisition case of the servo_loop bench. The normal-mode servo still needs 30 to 140 us after acquisition, so startup_settle stays open.
