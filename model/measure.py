"""Measurements of the model bench: waveform reading, crossings, fits and linearity."""

import math


class MeasureError(Exception):
    pass


# Waveform files

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    index = [header.index(name) for name in names]
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    for a, b in zip(columns[0], columns[0][1:]):
        if b < a:
            raise MeasureError(f"{path}: the first column is not in order")
    return columns


# Points on a waveform

def _search(times, t):
    low, high = 0, len(times) - 1
    if t < times[0] or t > times[-1]:
        raise MeasureError(f"time {t:.4g} s outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    return low


def value_at(times, values, t):
    i = _search(times, t)
    if i + 1 >= len(times) or times[i + 1] == times[i]:
        return values[i]
    f = (t - times[i]) / (times[i + 1] - times[i])
    return values[i] + f * (values[i + 1] - values[i])


def crossing(times, values, level, edge, start, stop):
    """First time in [start, stop] at which values cross level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    i = _search(times, start)
    while i + 1 < len(times) and times[i] <= stop:
        a, b = values[i], values[i + 1]
        if (edge == "rise" and a < level <= b) or (edge == "fall" and a > level >= b):
            t = times[i] + (level - a) / (b - a) * (times[i + 1] - times[i])
            if start <= t <= stop:
                return t
        i += 1
    raise MeasureError(f"no {edge} through {level:.4g} between {start:.4g} and {stop:.4g} s")


def integral(times, values, start, stop):
    """Trapezoidal integral from start to stop, with the ends interpolated."""
    if stop <= start:
        raise MeasureError("integral over an empty interval")
    total = 0.0
    t_last, v_last = start, value_at(times, values, start)
    i = _search(times, start) + 1
    while i < len(times) and times[i] < stop:
        total += 0.5 * (v_last + values[i]) * (times[i] - t_last)
        t_last, v_last = times[i], values[i]
        i += 1
    v_stop = value_at(times, values, stop)
    total += 0.5 * (v_last + v_stop) * (stop - t_last)
    return total


def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def maximum(times, values, start, stop):
    i = _search(times, start)
    best = value_at(times, values, start)
    while i < len(times) and times[i] <= stop:
        best = max(best, values[i])
        i += 1
    return best


# Straight lines and linearity

def line_fit(xs, ys):
    """Least-squares straight line, returned as (slope, intercept)."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a straight line needs two points or more")
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("a straight line needs two distinct abscissae")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def inl_pct(charges, codes, full_scale):
    """Largest deviation from the best straight line, in % of its code at full scale."""
    slope, intercept = line_fit(charges, codes)
    fs_code = slope * full_scale + intercept
    if fs_code <= 0:
        raise MeasureError("the straight line gives no positive code at full scale")
    worst = max(abs(code - (slope * q + intercept)) for q, code in zip(charges, codes))
    return 100.0 * worst / fs_code


def steps(code_20, code_50, code_80):
    """Code steps over 20, 50 and 80 % of full scale."""
    return code_50 - code_20, code_80 - code_50


def gain(q_low, code_low, q_high, code_high):
    """Code per pC between two charges given in C."""
    if q_high == q_low:
        raise MeasureError("a gain needs two different charges")
    return (code_high - code_low) / ((q_high - q_low) * 1e12)


def gain_error_pct(model_gain, transistor_gain):
    if transistor_gain == 0:
        raise MeasureError("transistor gain of zero")
    return abs(model_gain / transistor_gain - 1.0) * 100.0


# Block parameters

def discharge_lag(times, current, steady, start, length=60e-9):
    """Charge that a current switched on at start lacks against a step to its steady value,
    over length, in seconds of that value. The integral begins 2 ns early to take in the
    switch's own edge."""
    if steady <= 0:
        raise MeasureError("the steady current must be positive")
    deficit = steady * length - integral(times, current, start - 2e-9, start + length)
    return deficit / steady


def pulse_fraction(window, rise=1e-9, decay=40e-9):
    """Share of the charge of a SiPM pulse (rise and decay exponentials) delivered within window."""
    if window <= 0:
        raise MeasureError("pulse window must be positive")
    return (decay * (1 - math.exp(-window / decay)) - rise * (1 - math.exp(-window / rise))) / (decay - rise)


def bandwidth(freqs, magnitudes, reference_freq):
    """First frequency above the reference at which the magnitude falls 3 dB below it."""
    reference = None
    for f, m in zip(freqs, magnitudes):
        if f >= reference_freq:
            reference = m
            start = f
            break
    if reference is None or reference <= 0:
        raise MeasureError("no reference point for the bandwidth")
    return crossing(freqs, magnitudes, reference / math.sqrt(2), "fall", start, freqs[-1])


def swing_factor(x):
    """-ln(1 - x) / x, the ratio of the charge to the swing of an integrator whose gain
    falls by a share x of itself over that swing."""
    if x >= 1:
        raise MeasureError(f"a droop over the swing of {x:.3g} leaves no gain")
    if abs(x) < 1e-6:
        return 1 + x / 2 + x * x / 3
    return -math.log(1 - x) / x


def share_droop(swings, shares, lowest=-1.0):
    """Share at zero swing and droop d of an integrator with dV/dq = share (1 - d V) / Cf, from
    pulses that each gave a swing (V) and a mean share (swing * Cf over the input charge).
    Such a pulse's share at zero swing is its mean share times swing_factor(d * swing), and d
    is the value that brings the pulses to one share."""
    if len(swings) != len(shares) or len(swings) < 2:
        raise MeasureError("the droop needs two pulses or more")
    if any(s <= 0 for s in swings) or any(s <= 0 for s in shares) or len(set(swings)) < 2:
        raise MeasureError("the droop needs positive shares at distinct swings")

    def spread(d):
        logs = [math.log(share * swing_factor(d * swing)) for swing, share in zip(swings, shares)]
        middle = sum(logs) / len(logs)
        return sum((v - middle) ** 2 for v in logs)

    low, high = lowest, 0.999 / max(swings)
    points = [low + (high - low) * k / 400 for k in range(401)]
    best = min(range(len(points)), key=lambda k: spread(points[k]))
    if best == 0 or best == len(points) - 1:
        raise MeasureError("the droop lies outside the range searched")
    a, b = points[best - 1], points[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if spread(c) < spread(d):
            b = d
        else:
            a = c
    droop = 0.5 * (a + b)
    zero = [share * swing_factor(droop * swing) for swing, share in zip(swings, shares)]
    return sum(zero) / len(zero), droop


def comparator_offset_delay(slopes, levels):
    """Threshold offset and delay of a comparator from the level at which it fell on ramps of
    different slopes: level = offset + slope * delay, slope in V/s (negative for a falling ramp)."""
    delay, offset = line_fit(slopes, levels)
    return offset, delay


def pulse_response(charge, bandwidth_hz, tau, base_tau, step=100e-12, length=400e-9):
    """Timing current of the model for a SiPM pulse: the input pole, the discriminator's pole,
    less its baseline, on the model's own time step. Returns a list of (time, current)."""
    amplitude = charge / 39e-9
    a_front = 1 - math.exp(-step * 2 * math.pi * bandwidth_hz)
    a_timing = 1 - math.exp(-step / tau)
    a_base = 1 - math.exp(-step / base_tau)
    front = timing = base = 0.0
    points = []
    for k in range(int(length / step)):
        t = k * step
        current = amplitude * (math.exp(-t / 40e-9) - math.exp(-t / 1e-9))
        front += (current - front) * a_front
        timing += (front - timing) * a_timing
        base += (timing - base) * a_base
        points.append((t + step, timing - base))
    return points


def first_above(points, threshold):
    for t, value in points:
        if value > threshold:
            return t
    return None


def hit_threshold_delay(small, large, bandwidth_hz, tau, base_tau):
    """Threshold current and delay that put the model's hit at the measured delays of a small
    and a large charge, each given as (charge, delay)."""
    (q_small, d_small), (q_large, d_large) = small, large
    if q_small >= q_large:
        raise MeasureError("the small charge must be the smaller")
    small_points = pulse_response(q_small, bandwidth_hz, tau, base_tau)
    large_points = pulse_response(q_large, bandwidth_hz, tau, base_tau)
    peak = max(value for _, value in small_points)

    def predicted(threshold):
        t_small = first_above(small_points, threshold)
        t_large = first_above(large_points, threshold)
        return t_small - t_large + d_large

    # The threshold may go up to the small charge's peak. A delay that even the peak
    # cannot give is beyond what the model's filters can reproduce.
    low, high = peak * 1e-3, peak * (1 - 1e-9)
    if d_small < predicted(low) or d_small > predicted(high):
        raise MeasureError(f"no threshold gives a delay of {d_small * 1e9:.4g} ns for {q_small:.3g} C "
                           f"(from {predicted(low) * 1e9:.4g} to {predicted(high) * 1e9:.4g} ns)")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if predicted(middle) < d_small:
            low = middle
        else:
            high = middle
    threshold = 0.5 * (low + high)
    delay = d_large - first_above(large_points, threshold)
    return threshold, delay


def hit_fit(delays, bandwidth_hz, base_tau, taus):
    """Threshold, delay and filter time constant of the model's discriminator for the measured
    delays, each (charge, delay). The threshold and delay come from the smallest and the
    largest charge, with the first time constant of taus (the design value, then longer ones)
    for which the smallest charge can reach its delay. A comparator that fires late on a small
    overdrive needs the longer filter. No time constant that gives that delay fails."""
    points = sorted(delays)
    if len(points) < 2:
        raise MeasureError("the discriminator fit needs two charges or more")
    for tau in taus:
        try:
            threshold, delay = hit_threshold_delay(points[0], points[-1], bandwidth_hz, tau, base_tau)
        except MeasureError:
            continue
        return threshold, delay, tau
    raise MeasureError(f"no time constant from {min(taus) * 1e9:.3g} to {max(taus) * 1e9:.3g} ns gives "
                       f"a delay of {points[0][1] * 1e9:.4g} ns for {points[0][0]:.3g} C")
