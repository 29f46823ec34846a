# Conversion control and timing discriminator

## Conversion control

The control logic (`rtl/conversion_control.sv`) is one 250 MHz state machine plus a start flop clocked by `hit` itself. The start flop is the one asynchronous path in the design. It is set by a rising edge of `hit` while `armed` is high, and `armed` is a register that is high only in idle, so the flop is held clear for the whole conversion. Its output is combined with registered outputs only, which keeps the switch controls free of glitches:

| Output | Logic |
|---|---|
| soft_rst | register AND NOT start flop |
| connect | register OR (start flop AND registered range) |
| hold | register OR start flop |
| busy | register OR start flop |
| hard_rst, discharge, code, valid, overflow, pileup, acquire | registers |

The start flop goes through a two-flop synchroniser into the state machine, and so do `hit` (for the pile-up and clear rules) and `above`. `rst_n` asserts asynchronously and is released through two flops.

| State | soft_rst | hard_rst | connect | hold | discharge | Leaves when |
|---|---|---|---|---|---|---|
| IDLE | 1 | 0 | 0 | hit | 0 | synchronised start (or `hit` seen high) |
| INTEGRATE | 0 | 0 | range | 1 | 0 | `int_cycles` cycles have passed |
| DISCHARGE | 0 | 0 | range | 1 | 1 | synchronised `above` low, or the count is 255 |
| CLEAR | 0 (1 when re-entered) | 1 | range | 1 | 0 | 8 cycles, and 64 quiet cycles of `hit` if it was seen |
| RELEASE | 1 | 0 | 0 | 1 | 0 | 16 cycles; a `hit` here goes back to CLEAR |

The code is the number of clock cycles spent in DISCHARGE with the synchronised `above` high, so it carries a constant offset of about two cycles from the synchroniser. `valid`, `overflow` and `pileup` are latched with the code and stay until the next start. A rising edge of the synchronised `hit` after the first integration cycle, or during discharge, sets `pileup`. The first cycle is skipped because the start and the `hit` synchronisers can resolve one cycle apart on the same edge. `acquire` is high during reset and for 16 cycles after the synchronised release.

A `hit` that rises in the last cycle of RELEASE, while the start flop is still held clear, is caught in IDLE by level through the `hit` synchroniser. That start comes one or two cycles late, which costs nothing because the soft-reset time constant is microseconds.

For the flow, the start flop is a separate clock domain (`hit`), and its clear from `armed` is a recovery and removal path against an asynchronous clock. Both need an exception in the constraints.

### Co-simulation

The RTL runs under ngspice's `d_cosim` with `simulation="ivlng"`, one input vector (clk, rst_n, hit, above, range, int_cycles[5:0]) and one output vector (soft_rst, hard_rst, connect, hold, discharge, acquire, code[7:0], valid, overflow, pileup, busy). Vector bits are listed MSB first. The Icarus shim advances in whole time units, so the module uses `timescale 1ps/1ps`. The `d_cosim` model must be given `delay=50p`, and the input `adc_bridge` must have `in_low` equal to `in_high` (see the failures below).

Results of `signoff sim signoff/channel.toml cosim_check --corner typ` (RTL in Icarus, kit buffers and inverters as transistors), with `hit` at 150.3 ns, `above` falling at 700 ns and `int_cycles` = 48:

| Figure | Value |
|---|---|
| code (read from the buffered bits 8 ns after valid) | 88 |
| valid, overflow, pileup | 1, 0, 0 |
| soft_rst fall after hit (buffered) | 0.205 ns |
| connect and hold rise after hit | 0.204 ns |
| hit to discharge | 201.9 ns (48 cycles and the synchroniser) |
| discharge length | 356 ns (89 cycles) |
| hit to the end of busy | 654 ns |
| reset release to the end of acquire | 72 ns (2 + 16 cycles) |

`signoff validate` accepts the bench without a row, and `signoff sim` runs it. `signoff run` lists it as not run, because no row uses it.

## Timing discriminator

`vtim` carries the 200 uA of the timing mirror. Most of it (about 150 uA) goes into a fixed sink mirrored from the bias, cascoded so that its output resistance stays well above the load. A 30 kohm rppd resistor to `vssa` and the sinks together give about 20 kohm at pulse rates. A trim sink with a 5 kohm rppd in its source takes the rest, and a slow servo sets its gate so that the baseline of `vtim` sits on the top of a reference string (about 0.41 V). The string carries 10 uA, and its top resistor (1.8 kohm) puts the comparator reference 25 mV below the baseline. In input-current terms the threshold is a ratio of rppd resistors, about 6 uA at the channel input.

The comparator is a PMOS pair with its wells on the tail, an NMOS mirror load and a class-A NMOS stage with a PMOS current-source load, followed by the kit inverter that drives `hit`. The servo is a 0.2 uA PMOS-input OTA integrating on 3 pF, reached through 200 kohm of rhigh so that its pair adds little capacitance to `vtim`. Its crossover is near 0.5 MHz, far below a 40 ns pulse. At power-up an NMOS follower from `vtim` to the servo node charges that node while `vtim` is far above its baseline, and it stays off in operation.

The trip level is measured by `benches/disc_offset.sp`. A kit PMOS mirror with a cascode stands in for the input stage's 1/5 output. The bench sweeps its reference current down in DC until the servo runs out of range and `hit` toggles. It then repeats the sweep in 0.5 nA steps across the trip, so the level is resolved to about 0.05 mV.

| Figure (schematic, `disc_offset`) | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| threshold_mv, no mismatch | 24.5 | 26.7 | 25.4 | 23.1 |
| load_kohm at 3 MHz | 20.8 | 18.1 | 20.0 | 20.8 |
| supply current in idle, uA (50 uA more while `hit` is high) | 128 | 109 | 106 | 140 |

With 30 mismatch samples at typ (`signoff sim signoff/channel.toml disc_offset --corner typ --samples 30`), `offset_mv` has a sigma of 2.15 mV against the limit of 5 mV. The mean trip level is 24.8 mV, so at 3 sigma the threshold is still 18.4 mV below the baseline. In per-group mismatch runs of an earlier flat netlist of the same circuit, the comparator's mirror load and the servo's load and pair gave the largest shares.

Pulse response, from a transient of the schematic netlist outside the benches with the same kit stand-in for the mirror and a 40 ns exponential pulse of 1/5 of the SiPM charge:

| Charge at the input | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0.4 pC | fires after 28 ns | no hit | no hit | 20 ns |
| 0.5 pC (10 % of low-range full scale) | 16 ns | 33 ns | 22 ns | 13 ns |
| 1 pC | 6.4 ns | 8.6 ns | 7.5 ns | 5.3 ns |
| 20 pC | 1.5 ns | 1.8 ns | 1.6 ns | 1.3 ns |

No pulse gave a second `hit`. After the supply ramp, `vtim` settles within 2 mV of its baseline 1.6 to 4.9 us after the ramp starts.

The peak at `vtim` for 10 % of low-range full scale is about 25 mV, not the 50 mV of an ideal 20 kohm. The node holds about 0.2 pF of its own plus the source's cascode (0.16 pF in the stand-in), so its time constant is close to the pulse's rise. That pulse therefore fires only just, with 13 to 33 ns of walk. A 40 kohm load gave about 29 mV, and a smaller load capacitance upstream helps most.

## Failures met and their fixes

- **Reset missed at time zero in co-simulation.** `d_cosim` sets the inputs before the RTL processes wait on them, so a reset held low from the start made no edge, and every output stayed unknown while the clock was stopped. The reset inverter is now an `always_comb` block, which runs once at time zero after the flops wait on it.
- **Start delayed by 1 ns.** `d_cosim` has its own output delay of 1 ns by default. The deck sets `delay=50p`.
- **Coarse time in Icarus.** The shim steps in whole time units, so a 1 ns unit would round the asynchronous start to the nanosecond. The module uses a 1 ps unit.
- **Clock edges counted twice.** An `adc_bridge` with an unknown band between `in_low` and `in_high` turns a clock edge into 0, X, 1, which is two rising edges for the RTL. The window came out at 35 cycles instead of 48, and the code at 157 instead of 88. Both thresholds are now half the supply.
- **Wide single fingers.** A PMOS of 40 um in one finger needed 0.74 V of VSG at 50 uA, and 0.57 V in four fingers. Every device now has fingers of 5 um or less.
- **Sink output resistance.** An uncascoded NMOS sink at 0.25 to 0.35 V gave only 10 to 25 kohm at 150 uA, so it set the load instead of the resistor. The fixed sink is cascoded, and the trim sink is degenerated.
- **Cascode gate not at AC ground.** The sink impedance fell from 20 to 11 kohm between 1 and 10 MHz because the cascode and mirror gates sat on about 28 kohm. Each now has 2 pF of cap_cmim.
- **Servo too fast.** The first servo crossed over near 6 MHz and cut the pulse. The trim sink is degenerated, the servo tail is 0.2 uA, and the start-up follower keeps power-up acquisition within 5 us.
- **Servo output in triode.** With too much trim current the servo output rose to within 60 mV of its tail, and the baseline sat 10 mV above the reference. The trim sink was widened and the fixed sink enlarged to 16 units.
- **Reference kicked by the pair.** The tail moves with `vtim`, and through the reference-side gate it pulled `vthr`, which then recovered over about 25 ns, so a pulse near threshold fired late. `vthr` now has 2 pF.
- **Trip level quantised.** A single DC sweep at 2 mV steps of `vtim` put every trip level on a step, which hid the pair's offset. The bench sweeps twice, the second time in 0.5 nA steps.
- **`$isunknown` on a concatenation.** In Icarus 13 it reported unknown outputs that were all known bit by bit. A reduction XOR compared with `x` does not have that problem.
