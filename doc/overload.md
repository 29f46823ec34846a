# Overload and pile-up

The overload deck (`benches/overload.sp`) runs the whole channel through the cases that a normal conversion never meets: a second pulse while the first one is discharged, a second pulse while the integrator is cleared, and charges of twice and ten times the low-range full scale. A normal 40 % pulse follows each of them, and it must read within 2 counts of a clean 40 % pulse at the start of the run. `pileup` must be set on the code whose integration or discharge saw the second pulse, and `overflow` on the two overloads, with no flag anywhere else.

The channel is the same as in the channel bench: every analog cell as transistors, the control logic as its RTL in Icarus through ngspice's `d_cosim`, kit buffers and inverters between them. It runs at typical (tt, 1.20 V, 27 C) in the low range, at DAC code 8 with a 48-cycle window. Reset is released at 12 us, and the nine events follow 6 us apart from 25 us on. The clock runs in bursts of 1000 cycles from 40 ns before each event, which covers a clear held by a long hit. The command is

```
make overload
```

which runs `signoff sim offline/offline.toml overload --corner typ` and keeps its output in `build/offline/overload.txt`.

## Results

Codes and flags come from the last run of `make overload`, with the input stage and the regulation amplifier extracted and the other cells from their schematics (signoff labels it "on the schematic"), on the present circuit: the discriminator with 18 fixed sink units, the DAC base with MB, and the RTL with the start on a rising edge of `hit`. They are read at the buffered pins 0.5 us before the next event. The last column is the time from the pulse to the rise of `valid`. An earlier run on the schematics before these changes gave the same codes, flags and times.

| Event | Charge | Code | pileup | overflow | Pulse to valid |
|---|---|---|---|---|---|
| clean | 40 % (2 pC) | 96 | 0 | 0 | 600 ns |
| discharge_pileup | 40 %, and 40 % again 300 ns later | 189 | 1 | 0 | 972 ns |
| after_discharge | 40 % | 96 | 0 | 0 | 600 ns |
| clear_pileup | 40 %, and 40 % again 600 ns later | 96 | 0 | 0 | 600 ns |
| after_clear | 40 % | 96 | 0 | 0 | 600 ns |
| twice_fs | 200 % (10 pC) | 255 | 0 | 1 | 1232 ns |
| after_twice | 40 % | 96 | 0 | 0 | 600 ns |
| ten_fs | 1000 % (50 pC) | 255 | 0 | 1 | 1232 ns |
| after_ten | 40 % | 96 | 0 | 0 | 600 ns |

Every rule holds, and the deck prints `overload_failures = 0`. Each normal pulse reads 96, the clean code, so none of the cases leaves anything behind 6 us later. The flags are set exactly on discharge_pileup (`pileup`) and on the two overloads (`overflow`). Icarus reported no time reversal.

The second pulse of discharge_pileup raised `hit` 662 ns before the end of the discharge, and its charge was counted with the first one (189 counts for the two pulses). The second pulse of clear_pileup raised `hit` 10.0 ns after `discharge` fell, in the hard reset. Its charge arrived while the integrator was shorted, and the next code is unchanged.

## The deck

The deck checks where each late pulse lands, because its point depends on the code. While the discharge runs, `discharge` must be high when the late `hit` rises. In the clear, `hard_rst` must be high and `discharge` low. A late pulse that misses its state counts as a failure, like a missed `valid` or a flag in the wrong place. Each `meas` result is set to -1 before it is taken, so a `meas` that fails leaves a value that fails the check.

The late pulse of the clear case was first placed 590 ns after its event. The 40 % code ends its discharge 600 ns after the pulse at typical, and `hit` follows a 2 pC pulse by about 10 ns, so the late `hit` would have risen at the very edge where the discharge ends, and its charge would have started to flow in the last cycle of the discharge. It now comes 600 ns after the event and rises 10 ns into the 32 ns of hard reset. A clean code 3 counts higher or 6 counts lower moves this edge out of the hard reset, and the deck then reports it.
