# fujin-tally

fujin-tally is one readout channel for silicon photomultipliers (SiPM) in a PET detector ASIC, on IHP SG13G2 with sg13_lv devices and a 1.2 V analog supply. A regulated mirrored cascode holds the SiPM anode at a programmable DC level with an input impedance of about 7 ohm. A tenth of the photocurrent is integrated on a MIM capacitor, and the charge is then measured by discharging the capacitor at constant current while an 8-bit counter runs at 250 MHz (Wilkinson conversion). Full scale is 5 pC in the low range and 20 pC in the high range. A timing discriminator on a fifth of the current starts each conversion, and the conversion control is synthesisable SystemVerilog.

```
 bench 10 uA ─► bias_gen ─► bias currents, vcm (0.30 V), DAC current              clk, rst_n, range, int_cycles
                                                                                         │
 SiPM ─► in ──┬─ input_stage ── iout (1/10) ──┬──► integrator ── vout ──► end_comparator ─► above ─┐
 50 pF        │   M0, 1 mA sink,               │     OTA, Cf 1.1 / 4.4 pF,                        │
 40 ns        │   static copy of the bias      │     soft and hard reset                           ▼
              │        │ vg                    ├──◄─ discharge_source (0.54 / 2.17 uA) ◄── discharge ── conversion_control
              │     reg_amp ◄── vref ── ref_dac│                                                       (RTL, sg13g2_stdcell)
              │                                └──◄─ baseline_servo (null) ◄──────────── hold ─────── soft_rst, hard_rst
              └─ vtim (1/5) ──► discriminator ──► hit ──────────────────────────────────────────────► code, valid, pileup
```

## Operation

The photocurrent flows into `in`, so the cascode M0 carries the 1 mA bias less the signal. Its drain current is mirrored at 1/10 into the integrator and at 1/5 into the timing branch. A static copy of the bias (96 % of the mirrored share) and a small null current from the baseline servo take the DC part out of the integrator input, so only a tenth of the signal is integrated. While the channel is idle the integrator is held in a soft reset (about 2 Mohm of rhigh across the unit capacitor), and the servo trims the null until no current flows through that resistor.

A hit opens the soft reset and holds the servo within a nanosecond, without waiting for the clock. After `int_cycles` clock periods (48 by default, 192 ns) the discharge source is steered into the integrator, and the counter runs until the end comparator sees `vout` back at `vcm`. The code is latched with `valid`, the integrator is cleared by a hard reset, and the soft reset and the servo return. At power-up the logic is held in reset with the clock stopped, and the servo acquires the null in a fast mode (`acquire`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | SiPM anode |
| ibias | input | 10 uA bias current from the bench |
| clk | input | 250 MHz conversion clock |
| rst_n | input | asynchronous reset, active low |
| range | input | 0: 5 pC full scale, 1: 20 pC |
| dac_code[3:0] | input | input DC level, 0.200 + 0.006 * code V |
| int_cycles[5:0] | input | integration window in clock periods |
| code[7:0] | output | conversion result |
| valid, overflow, pileup, busy | output | result flags and conversion in progress |
| vdda, vssa, vddd, vssd | supply | analog and logic supplies, 1.2 V |

## Results

RESULTS_TABLE

## Using it

The project needs the `signoff` command (the project's sign-off tool), the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 with the XSPICE `d_cosim` code model, and Icarus Verilog. Only a run whose last line is `SIGNOFF PASS` is signed off. Open items stand in `signoff/pending`, and `signoff run` then ends in `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up:

```
make channel    # netlist, build the RTL, and run the whole channel at typical; prints the six codes
make test       # build everything, then signoff run on each configuration in signoff/
```

`signoff sim signoff/channel.toml BENCH --corner CORNER` runs one bench at one corner while designing.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bias_gen, ref_dac, reg_amp, input_stage, discriminator, integrator, baseline_servo, discharge_source, end_comparator |
| spice/ | hand-written levels above the cells: frontend.spice, channel.spice |
| rtl/ | conversion_control.sv |
| benches/ | ngspice decks, one for each bench of `signoff/channel.toml` |
| signoff/ | sign-off configuration, the locked limits, and the open items |
| doc/ | design review table and design notes |
