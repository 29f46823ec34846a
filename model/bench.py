#!/usr/bin/env python3
"""Model bench: block parameters from the transistors at one corner, then the model's sweeps."""

import bisect
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FS = (5e-12, 20e-12)
RANGES = ("low", "high")
CLOCK = 4e-9
EDGE = 50e-12

# Design values that the block deck does not measure. They go into the parameter
# file under their own names, so that no reader takes them for measurements.
# The discriminator's filter starts from its design value and is fitted.
HIT_TAU_DESIGN = 7e-9
DESIGN = {
    "disc_servo_tau_design": 0.4e-6,
    "hit_hysteresis_design": 0.3,
    "servo_tau_design": 0.5e-6,
    "r_soft_design": 2.2e6,
    "r_acquire_design": 0.1e6,
    "r_hard_design": 1e3,
}

# Transistor timeline, in seconds
# Each conversion starts at its pulse's start, as a forced conversion does in the
# model's sweep. A start 10 ns later, as from the discriminator, lets the servo's
# proportional path take part of the charge before the hold, which made the
# transistors' high-range gain 1 to 3 % lower than the forced model's.
START_AFTER_PULSE = 0.0
WINDOW = 49 * CLOCK          # 48 cycles and the synchroniser
FIRST_EVENT = 5e-6
EVENT_SPACING = 4e-6
SLOT_ACQUIRE = 5e-6
SLOT_TRACK = 2e-6
SHARE_WINDOW = 300e-9
SHARE_SPACING = 600e-9

# Conversions on the transistors: name, range, connect, charge, discharged
EVENTS = [
    ("pedestal_low", 0, 0, 0.0, False),
    ("pedestal_high", 1, 1, 0.0, False),
    ("low_10", 0, 0, 0.10 * FS[0], True),
    ("low_20", 0, 0, 0.20 * FS[0], True),
    ("low_90", 0, 0, 0.90 * FS[0], True),
    ("high_20", 1, 1, 0.20 * FS[1], True),
    ("high_90", 1, 1, 0.90 * FS[1], True),
    ("fast_ramp", 1, 0, 0.50 * FS[0], True),
    ("ceiling", 0, 0, 2.40 * FS[0], False),
]
# Share pulses: half of full scale in each range at every code, and 20 and 90 % at code 8
# for the droop of the share with the output swing
# for the droop of the share with the output swing. The range units switch once a slot,
# because their switch leaves a step on the integrator input that a small pulse would see.
SHARE_PULSES = [(0, 0.5), (1, 0.5)]
DROOP_PULSES = [(0, 0.5), (0, 0.2), (0, 0.9), (1, 0.5), (1, 0.2), (1, 0.9)]


class Controls:
    """Levels of one control line, as a list of (time, level) changes."""

    def __init__(self, level):
        self.changes = [(0.0, level)]

    def set(self, t, level):
        if t <= self.changes[-1][0]:
            raise MeasureError(f"control changes out of order at {t:.4g} s")
        self.changes.append((t, level))

    def pwl(self, high):
        text = {0: "0", 1: high}
        points = [f"0 {text[self.changes[0][1]]}"]
        for (t, level), (_, last) in zip(self.changes[1:], self.changes):
            points.append(f"{t:.12g} {text[last]} {t + EDGE:.12g} {text[level]}")
        return "pwl(" + " ".join(points) + ")"


def expected_discharge(charge, high, connect):
    """Design value of the discharge time, which sets how long the bench discharges."""
    current = 2.24e-6 if high else 0.56e-6
    return 0.1 * charge / current


def timeline():
    lines = {name: Controls(level) for name, level in
             [("soft", 1), ("hard", 0), ("conn", 0), ("hold", 0), ("dis", 0), ("acq", 1), ("range", 0)]}
    bits = [Controls(1 if (8 >> b) & 1 else 0) for b in range(4)]
    pulses = []
    events = []
    lines["acq"].set(1e-6, 0)

    def conversion(t_pulse, high, connect, charge, discharged):
        t_hit = t_pulse + START_AFTER_PULSE
        lines["soft"].set(t_hit, 0)
        lines["hold"].set(t_hit + 1e-12, 1)
        if connect:
            lines["conn"].set(t_hit + 2e-12, 1)
        t_dis = t_hit + WINDOW
        t_end = t_dis
        if discharged:
            t_end = t_dis + 1.25 * expected_discharge(charge, high, connect) + 100e-9
            lines["dis"].set(t_dis, 1)
            lines["dis"].set(t_end, 0)
        lines["hard"].set(t_end + 1e-12, 1)
        lines["hard"].set(t_end + 32e-9, 0)
        lines["soft"].set(t_end + 32e-9 + 1e-12, 1)
        if connect:
            lines["conn"].set(t_end + 32e-9 + 2e-12, 0)
        lines["hold"].set(t_end + 96e-9, 0)
        if charge > 0:
            pulses.append((t_pulse, charge))
        return t_hit, t_dis, t_end

    t = FIRST_EVENT
    range_now = 0
    for name, high, connect, charge, discharged in EVENTS:
        if high != range_now:
            lines["range"].set(t - 2e-6, high)
            range_now = high
        t_hit, t_dis, t_end = conversion(t, high, connect, charge, discharged)
        events.append(dict(name=name, high=high, connect=connect, charge=charge,
                           discharged=discharged, t_pulse=t, t_hit=t_hit, t_dis=t_dis, t_end=t_end))
        t += EVENT_SPACING
    if range_now:
        lines["range"].set(t - 2e-6, 0)

    # DAC code slots: acquire through the code step and track. The hold and the
    # servo's switch step come first and a hard reset clears them, then each
    # pulse of the slot starts from a hard reset of its own.
    slots = []
    for code in range(16):
        for b in range(4):
            level = (code >> b) & 1
            if level != bits[b].changes[-1][1]:
                bits[b].set(t, level)
        lines["acq"].set(t + 1e-9, 1)
        lines["acq"].set(t + SLOT_ACQUIRE, 0)
        t_hold = t + SLOT_ACQUIRE + SLOT_TRACK
        lines["soft"].set(t_hold, 0)
        lines["hold"].set(t_hold + 1e-12, 1)
        lines["hard"].set(t_hold + 50e-9, 1)
        connected = 0
        t_pulse = t_hold + 200e-9
        slot_pulses = DROOP_PULSES if code == 8 else SHARE_PULSES
        measured = []
        for high, fraction in slot_pulses:
            if high != connected:
                lines["conn"].set(t_pulse - 80e-9, high)
                connected = high
            lines["hard"].set(t_pulse - 40e-9, 0)
            charge = fraction * FS[high]
            pulses.append((t_pulse, charge))
            measured.append(dict(high=high, fraction=fraction, charge=charge, t_pulse=t_pulse))
            lines["hard"].set(t_pulse + SHARE_WINDOW + 20e-9, 1)
            t_pulse += SHARE_SPACING
        t_release = t_pulse - SHARE_SPACING + SHARE_WINDOW + 60e-9
        lines["hard"].set(t_release, 0)
        lines["soft"].set(t_release + 1e-12, 1)
        if connected:
            lines["conn"].set(t_release + 2e-12, 0)
        lines["hold"].set(t_release + 60e-9, 0)
        slots.append(dict(code=code, pulses=measured))
        t = t_release + 1e-6
    return lines, bits, pulses, events, slots, t


def write_deck(path, header, netlist, lines, bits, pulses, t_stop):
    deck = [
        "model: block benches of the analog channel for the real-number model",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/frontend.spice",
        "",
        "* Supplies and bench bias",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "ibias vdda ibias dc 10u",
        "",
        "* SiPM model: 50 pF, pulses of 1 ns rise and 40 ns decay, charge = amplitude * 39 ns",
        "csipm in 0 50p",
        "iac 0 in dc 0 ac 1",
    ]
    for k, (t, charge) in enumerate(pulses):
        deck.append(f"isipm{k} 0 in exp(0 {charge / 39e-9:.6g} {t:.12g} 1n {t:.12g} 40n)")
    deck += ["", "* DAC code bits"]
    for b, bit in enumerate(bits):
        deck.append(f"vbit{b} bit{b} 0 {bit.pwl('{vddd}')}")
        deck.append(f"rbit{b} bit{b} code{b} 1k")
    deck += ["", "* Threshold code 4",
             "rthr0 0 threshold0 1k", "rthr1 0 threshold1 1k", "rthr2 vddd threshold2 1k"]
    deck += ["", "* Controls as the logic drives them, through kit buffers"]
    pins = dict(soft="soft_rst", hard="hard_rst", conn="connect", hold="hold",
                dis="discharge", acq="acquire", range="range")
    for name, pin in pins.items():
        deck.append(f"vctl_{name} {name}_src 0 {lines[name].pwl('{vddd}')}")
        deck.append(f"r{name} {name}_src {name}_in 100")
        deck.append(f"xb{name} {pin} {name}_in vddd 0 sg13g2_buf_1")
    deck += [
        "",
        "* Analog channel as in analog_channel, with three ammeters on the integrator node:",
        "* viout (front-end output), vcf (into the integrator) and vdis (discharge source)",
        "xfront in iout vtim vcm b_int b_srv b_dis b_cmp b_disc code0 code1 code2 code3 ibias vdda 0 frontend",
        "viout iout inn dc 0",
        "vcf inn inn_int dc 0",
        "vdis dis_out inn dc 0",
        "xdisc vtim hit b_disc threshold0 threshold1 threshold2 vdda 0 discriminator",
        "xint inn_int vcm vout soft_rst hard_rst connect acquire b_int vdda 0 integrator",
        "xservo vout inn hold inn acquire b_srv vdda 0 baseline_servo",
        "xdis dis_out discharge range vcm b_dis vdda 0 discharge_source",
        "xend vout vcm above b_cmp vdda 0 end_comparator",
        "chit hit 0 5f",
        "cabove above 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vout) v(vcm) v(above) v(hit) v(discharge) i(viout) i(vcf) i(vdis)",
        "ac dec 40 1meg 3g",
        "let front_gain = mag(i(viout))",
        "wrdata ac.txt front_gain",
        f"tran 0.1n {t_stop:.12g} 0 10n",
        "let vout = v(vout)",
        "let vcm = v(vcm)",
        "let above = v(above)",
        "let hit = v(hit)",
        "let discharge = v(discharge)",
        "let i_front = i(viout)",
        "let i_cf = i(vcf)",
        "let i_dis = i(vdis)",
        "wrdata tran.txt vout vcm above hit discharge i_front i_cf i_dis",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")


def write_spiceinit(run_dir):
    """Kit device models for ngspice, read from the run folder."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, name + ".osdi")
        if not os.path.isfile(path):
            raise MeasureError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def check_ngspice_log(text, log):
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "timestep too small" in lower or "singular matrix" in lower:
            raise MeasureError(f"ngspice: {line.strip()} (see {log})")


WAVES = ["time", "vout", "vcm", "above", "hit", "discharge", "i_front", "i_cf", "i_dis"]


def extract(run_dir, events, slots, vdd, vddd):
    waves = dict(zip(WAVES, measure.read_columns(os.path.join(run_dir, "tran.txt"), WAVES)))
    freqs, front_gain = measure.read_columns(os.path.join(run_dir, "ac.txt"), ["frequency", "front_gain"])
    return extract_waves(waves, freqs, front_gain, events, slots, vdd, vddd)


def extract_waves(waves, freqs, front_gain, events, slots, vdd, vddd):
    """Model parameters from the block deck's waveforms, as a dict, and a report of the events."""
    t, vout, vcm, above, hit, dis, i_cf, i_dis = (waves[name] for name in
                                                  ("time", "vout", "vcm", "above", "hit", "discharge", "i_cf", "i_dis"))
    params = {}
    report = {}

    params["bandwidth_hz"] = measure.bandwidth(freqs, front_gain, 1e6)
    params["vcm"] = measure.mean(t, vcm, FIRST_EVENT - 1e-6, FIRST_EVENT - 0.1e-6)
    params["idle_offset"] = measure.mean(t, vout, FIRST_EVENT - 1e-6, FIRST_EVENT - 0.1e-6) - params["vcm"]

    # Conversions: discharge edge to the end comparator's fall
    by_name = {}
    for event in events:
        name, t_hit = event["name"], event["t_hit"]
        if event["charge"] > 0:
            event["hit_delay"] = measure.crossing(t, hit, vdd / 2, "rise", event["t_pulse"],
                                                  event["t_pulse"] + 150e-9) - event["t_pulse"]
        if event["discharged"]:
            t_dis = measure.crossing(t, dis, vddd / 2, "rise", event["t_dis"] - 5e-9, event["t_dis"] + 5e-9)
            if measure.value_at(t, above, t_dis) < vdd / 2:
                raise MeasureError(f"{name}: above is low when the discharge starts")
            t_fall = measure.crossing(t, above, vdd / 2, "fall", t_dis, event["t_end"])
            event["discharge_time"] = t_fall - t_dis
            event["counts"] = (t_fall - t_dis) / CLOCK
            event["fall_level"] = measure.value_at(t, vout, t_fall) - measure.value_at(t, vcm, t_fall)
            event["fall_slope"] = (measure.value_at(t, vout, t_fall) - measure.value_at(t, vout, t_fall - 40e-9)) / 40e-9
            span = event["discharge_time"] - 60e-9
            if span >= 40e-9:
                event["i_source"] = measure.mean(t, i_dis, t_dis + 20e-9, t_dis + 20e-9 + span)
                event["i_net"] = measure.mean(t, i_cf, t_dis + 20e-9, t_dis + 20e-9 + span)
            event["t_dis_measured"] = t_dis
        by_name[name] = event

    # Feedback capacitance: charge into the integrator over the swing it made
    for r, name in enumerate(("low_90", "high_90")):
        event = by_name[name]
        start, stop = event["t_pulse"] - 5e-9, event["t_dis_measured"]
        charge = -measure.integral(t, i_cf, start, stop)
        swing = measure.value_at(t, vout, stop) - measure.value_at(t, vout, start)
        if swing <= 0:
            raise MeasureError(f"{name}: no swing at the integrator output")
        params[f"cf_{RANGES[r]}"] = charge / swing

    # Pedestal and residual with no charge: step at the hold, then a slope
    for r, name in enumerate(("pedestal_low", "pedestal_high")):
        event = by_name[name]
        cf = params[f"cf_{RANGES[r]}"]
        start, stop = event["t_hit"] - 5e-9, event["t_dis"]
        middle = 0.5 * (event["t_hit"] + stop)
        v_start = measure.value_at(t, vout, start)
        v_middle = measure.value_at(t, vout, middle)
        v_stop = measure.value_at(t, vout, stop)
        residual = cf * (v_stop - v_middle) / (stop - middle)
        params[f"i_residual_{RANGES[r]}"] = residual
        params[f"q_pedestal_{RANGES[r]}"] = cf * (v_stop - v_start) - residual * (stop - event["t_hit"])

    # Discharge current of each range, as the integrator receives it. The model
    # adds the residual throughout the conversion, so it is added back here.
    for r, names in enumerate((("low_20", "low_90"), ("high_20", "high_90"))):
        for n in names:
            if "i_net" not in by_name[n]:
                raise MeasureError(f"{n}: discharge of {by_name[n]['discharge_time']:.3g} s is too short to measure")
        net = sum(by_name[n]["i_net"] for n in names) / 2
        params[f"i_discharge_{RANGES[r]}"] = net + params[f"i_residual_{RANGES[r]}"]
        report[f"i_source_{RANGES[r]}"] = sum(by_name[n]["i_source"] for n in names) / 2

    # Late start of the discharge, from the small charges, whose pulse has ended. The
    # residual flows before and through the discharge, so it is taken off the current.
    # The pulse's tail still flows at the discharge edge, and the model carries it
    # itself, so it is taken off too, as the 40 ns decay of its level just before.
    lags = []
    for r, name in enumerate(("low_20", "high_20")):
        residual = params[f"i_residual_{RANGES[r]}"]
        t_dis = by_name[name]["t_dis_measured"]
        tail = measure.mean(t, i_cf, t_dis - 12e-9, t_dis - 2e-9) + residual
        first = bisect.bisect_left(t, t_dis - 5e-9) - 1
        last = bisect.bisect_right(t, t_dis + 65e-9) + 1
        times = t[first:last]
        net = [value + residual - tail * math.exp(-(moment - t_dis + 7e-9) / 40e-9)
               for moment, value in zip(times, i_cf[first:last])]
        lags.append(measure.discharge_lag(times, net, params[f"i_discharge_{RANGES[r]}"], t_dis))
    params["discharge_lag"] = sum(lags) / 2

    # End comparator from the unit-Cf ramps against the slow ones
    ramps = [by_name[n] for n in ("low_20", "low_90", "high_20", "high_90", "fast_ramp")]
    offset, delay = measure.comparator_offset_delay([e["fall_slope"] for e in ramps],
                                                    [e["fall_level"] for e in ramps])
    params["end_offset"] = offset
    params["end_delay"] = delay

    # Output ceiling
    ceiling = by_name["ceiling"]
    params["vout_max"] = measure.maximum(t, vout, ceiling["t_pulse"], ceiling["t_dis"])

    # Discriminator: threshold and delay that give the delays of the smallest and the
    # largest charge, with the design filter or the shortest longer one that can
    fired = [(e["charge"], e["hit_delay"]) for e in events if e["charge"] > 0]
    taus = [HIT_TAU_DESIGN + k * 0.5e-9 for k in range(47)]
    threshold, hit_delay, hit_tau = measure.hit_fit(fired, params["bandwidth_hz"], DESIGN["disc_servo_tau_design"], taus)
    params["hit_threshold"] = threshold
    params["hit_delay"] = hit_delay
    params["hit_tau"] = hit_tau

    # Share of the input charge that reaches the integrator, every DAC code, each range. Each
    # pulse starts from a hard reset with the null held, so the current into the integrator
    # just before it (the residual) is taken off. The share falls with the output swing, and
    # the 20, 50 and 90 % pulses at code 8 give that droop in the model's own equation.
    pulse_fraction = measure.pulse_fraction(SHARE_WINDOW)
    for slot in slots:
        for pulse in slot["pulses"]:
            t_pulse = pulse["t_pulse"]
            idle = measure.mean(t, i_cf, t_pulse - 25e-9, t_pulse - 2e-9)
            charge = -(measure.integral(t, i_cf, t_pulse - 2e-9, t_pulse + SHARE_WINDOW)
                       - idle * (SHARE_WINDOW + 2e-9))
            pulse["share"] = charge / (pulse["charge"] * pulse_fraction)
            pulse["swing"] = charge / params[f"cf_{RANGES[pulse['high']]}"]
    code8 = slots[8]["pulses"]
    for r in (0, 1):
        points = [p for p in code8 if p["high"] == r]
        _, droop = measure.share_droop([p["swing"] for p in points], [p["share"] for p in points])
        params[f"share_droop_{RANGES[r]}"] = droop
        for slot in slots:
            half = [p for p in slot["pulses"] if p["high"] == r and p["fraction"] == 0.5][0]
            params[f"share_{RANGES[r]}_{slot['code']}"] = half["share"] * measure.swing_factor(droop * half["swing"])

    report["events"] = by_name
    return params, report


def sweep_points():
    """Stimulus lines: the linearity sweep, the step and gain points, and every DAC code.

    Every line is a forced conversion, started at the pulse's start, so charges under the
    discriminator's threshold convert too. A start from the model's own hit comes after a
    part of the pulse has reached Cf, some of which the servo's proportional path takes
    before the hold. The prediction leaves that out, and it costs up to 2 counts at full
    scale, so such starts are left to the logic bench."""
    lines = []
    for r in (0, 1):
        for k in range(64):
            fraction = 0.01 + 0.99 * k / 63
            lines.append((r, 8, 48, fraction * FS[r], f"sweep_{RANGES[r]}_{k}"))
        for pct in (20, 50, 80, 90):
            lines.append((r, 8, 48, pct / 100 * FS[r], f"point_{RANGES[r]}_{pct}"))
        for code in range(16):
            for pct in (20, 90):
                lines.append((r, code, 48, pct / 100 * FS[r], f"code_{RANGES[r]}_{code}_{pct}"))
    return [(r, code, window, charge, 1, label) for r, code, window, charge, label in lines]


def read_sweep(path, expected):
    results = {}
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for row in rows:
        if len(row) != 9:
            raise MeasureError(f"{path}: garbled line {' '.join(row)}")
        label = row[0]
        results[label] = dict(charge=float(row[4]), code=int(row[5]), overflow=int(row[6]),
                              predicted=int(row[7]), fired=int(row[8]))
    missing = [label for label in expected if label not in results]
    if missing:
        raise MeasureError(f"{path}: no result for {len(missing)} conversions, first {missing[0]}")
    return results


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: environment not set by signoff: {error}", file=sys.stderr)
        return 1

    try:
        # Transistors
        lines, bits, pulses, events, slots, t_stop = timeline()
        write_deck(os.path.join(run_dir, "blocks.sp"), header, netlist, lines, bits, pulses, t_stop + 1e-6)
        write_spiceinit(run_dir)
        log = os.path.join(run_dir, "blocks.log")
        text = run(["ngspice", "-b", "blocks.sp"], log, run_dir)
        check_ngspice_log(text, log)
        params, report = extract(run_dir, events, slots, vdd, vddd)
        with open(os.path.join(run_dir, "model_params.txt"), "w") as handle:
            for name, value in list(params.items()) + list(DESIGN.items()):
                handle.write(f"{name} {value:.9g}\n")

        # Model
        vvp = os.path.join(run_dir, "sweep.vvp")
        run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model/channel_model.sv"),
             os.path.join(ROOT, "model/sweep_tb.sv"), os.path.join(ROOT, "rtl/conversion_control.sv")],
            os.path.join(run_dir, "iverilog.log"), run_dir)
        points = sweep_points()
        with open(os.path.join(run_dir, "stimulus.txt"), "w") as handle:
            for r, code, window, charge, forced, label in points:
                handle.write(f"{r} {code} {window} {charge:.6e} {forced} {label}\n")
        text = run(["vvp", "-n", vvp, "+model_params=model_params.txt", "+stimulus=stimulus.txt",
                    "+out=sweep.txt"], os.path.join(run_dir, "sweep.log"), run_dir)
        if "fatal" in text.lower() or "error" in text.lower():
            raise MeasureError("the model sweep reported an error, see sweep.log")
        results = read_sweep(os.path.join(run_dir, "sweep.txt"), [p[5] for p in points])
    except (MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = []
    try:
        for r, name in enumerate(RANGES):
            codes = [results[f"sweep_{name}_{k}"]["code"] for k in range(64)]
            charges = [results[f"sweep_{name}_{k}"]["charge"] for k in range(64)]
            point = {pct: results[f"point_{name}_{pct}"]["code"] for pct in (20, 50, 80, 90)}
            for step in measure.steps(point[20], point[50], point[80]):
                figures.append(("min_step_counts", step))
            figures.append(("inl_pct", measure.inl_pct(charges, codes, FS[r])))
            upper = [k for k in range(64) if charges[k] >= 0.05 * FS[r]]
            figures.append((f"inl_from_5pct_{name}_pct",
                            measure.inl_pct([charges[k] for k in upper], [codes[k] for k in upper], FS[r])))

            # Gain between 20 and 90 % of full scale, model against transistors
            model_gain = measure.gain(0.2 * FS[r], point[20], 0.9 * FS[r], point[90])
            low, high = report["events"][f"{name}_20"], report["events"][f"{name}_90"]
            transistor_gain = measure.gain(low["charge"], low["counts"], high["charge"], high["counts"])
            figures.append(("gain_error_pct", measure.gain_error_pct(model_gain, transistor_gain)))
            figures.append((f"gain_{name}_per_pc", model_gain))
            figures.append((f"transistor_gain_{name}_per_pc", transistor_gain))
            for event in report["events"].values():
                if event["discharged"] and event["connect"] == r and event["high"] == r:
                    figures.append((f"transistor_counts_{event['name']}", event["counts"]))
            for pct in (20, 50, 80, 90):
                figures.append((f"code_{name}_{pct}", point[pct]))
            for code in range(16):
                a = results[f"code_{name}_{code}_20"]
                b = results[f"code_{name}_{code}_90"]
                figures.append((f"gain_code{code}_{name}_per_pc",
                                measure.gain(a["charge"], a["code"], b["charge"], b["code"])))
        figures.append(("prediction_miss_counts", max(abs(v["code"] - v["predicted"]) for v in results.values())))
    except (MeasureError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # Parameters in readable units
    scale = dict(bandwidth_hz=("bandwidth_mhz", 1e-6), vcm=("vcm_v", 1), cf_low=("cf_low_pf", 1e12),
                 cf_high=("cf_high_pf", 1e12), i_discharge_low=("i_discharge_low_ua", 1e6),
                 i_discharge_high=("i_discharge_high_ua", 1e6), i_residual_low=("i_residual_low_na", 1e9),
                 i_residual_high=("i_residual_high_na", 1e9), q_pedestal_low=("q_pedestal_low_fc", 1e15),
                 q_pedestal_high=("q_pedestal_high_fc", 1e15), end_offset=("end_offset_mv", 1e3),
                 end_delay=("end_delay_ns", 1e9), vout_max=("vout_max_v", 1),
                 idle_offset=("idle_offset_mv", 1e3), discharge_lag=("discharge_lag_ns", 1e9),
                 hit_threshold=("hit_threshold_ua", 1e6), hit_delay=("hit_delay_ns", 1e9),
                 hit_tau=("hit_tau_ns", 1e9))
    for key, (name, factor) in scale.items():
        figures.append((name, params[key] * factor))
    figures.append(("i_source_low_ua", report["i_source_low"] * 1e6))
    figures.append(("i_source_high_ua", report["i_source_high"] * 1e6))
    figures.append(("share_low_code8", params["share_low_8"]))
    figures.append(("share_high_code8", params["share_high_8"]))
    figures.append(("share_droop_low_per_v", params["share_droop_low"]))
    figures.append(("share_droop_high_per_v", params["share_droop_high"]))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
