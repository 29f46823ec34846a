"""Tests of the model bench's measurements, on signals with a known answer."""

import math
import os
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")


def case(name):
    return os.path.join(CASES, name)


class Waveforms(unittest.TestCase):

    def test_columns(self):
        t, vout, i_cf = measure.read_columns(case("wave_good.txt"), ["time", "vout", "i_cf"])
        self.assertEqual(len(t), 5)
        self.assertAlmostEqual(vout[2], 0.32)
        self.assertAlmostEqual(i_cf[4], -1e-6)

    def test_bad_files_fail(self):
        for name in ("wave_nan.txt", "wave_garbled.txt", "wave_short_line.txt", "wave_empty.txt", "absent.txt"):
            with self.assertRaises(MeasureError, msg=name):
                measure.read_columns(case(name), ["time", "vout"])

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_columns(case("wave_good.txt"), ["time", "above"])


class Points(unittest.TestCase):

    def setUp(self):
        # Triangle: rises 0 to 1 V over 10 ns, falls back over the next 10 ns
        self.t = [k * 1e-9 for k in range(21)]
        self.v = [min(k, 20 - k) / 10 for k in range(21)]

    def test_crossings(self):
        self.assertAlmostEqual(measure.crossing(self.t, self.v, 0.25, "rise", 0, 20e-9), 2.5e-9, delta=1e-15)
        self.assertAlmostEqual(measure.crossing(self.t, self.v, 0.25, "fall", 0, 20e-9), 17.5e-9, delta=1e-15)

    def test_crossing_outside_window_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossing(self.t, self.v, 0.25, "fall", 0, 15e-9)
        with self.assertRaises(MeasureError):
            measure.crossing(self.t, self.v, 1.5, "rise", 0, 20e-9)
        with self.assertRaises(MeasureError):
            measure.value_at(self.t, self.v, 30e-9)

    def test_integral_and_mean(self):
        # Area of the triangle is 10 ns V, of its first quarter 1.25 ns V
        self.assertAlmostEqual(measure.integral(self.t, self.v, 0, 20e-9), 10e-9, delta=1e-18)
        self.assertAlmostEqual(measure.integral(self.t, self.v, 0, 5e-9), 1.25e-9, delta=1e-18)
        self.assertAlmostEqual(measure.mean(self.t, self.v, 0, 20e-9), 0.5)
        with self.assertRaises(MeasureError):
            measure.integral(self.t, self.v, 5e-9, 5e-9)

    def test_maximum_either_side(self):
        early = [1.0, 0.2, 0.1, 0.0]
        late = [0.0, 0.1, 0.2, 1.0]
        times = [0.0, 1.0, 2.0, 3.0]
        self.assertEqual(measure.maximum(times, early, 0, 3), 1.0)
        self.assertEqual(measure.maximum(times, late, 0, 3), 1.0)


class Linearity(unittest.TestCase):

    def test_line_fit(self):
        slope, intercept = measure.line_fit([0, 1, 2, 3], [-2, 1, 4, 7])
        self.assertAlmostEqual(slope, 3)
        self.assertAlmostEqual(intercept, -2)
        with self.assertRaises(MeasureError):
            measure.line_fit([1, 1], [2, 3])
        with self.assertRaises(MeasureError):
            measure.line_fit([1], [2])

    def test_inl_of_a_parabola(self):
        # Points (0, 0), (1, 1), (2, 4): line 2x - 1/3, worst residual 2/3, code 11/3 at full scale
        self.assertAlmostEqual(measure.inl_pct([0, 1, 2], [0, 1, 4], 2), 100 * (2 / 3) / (11 / 3))

    def test_inl_worst_in_either_place(self):
        charges = [0, 1, 2, 3, 4]
        straight = [10, 20, 30, 40, 50]
        first = [13, 20, 30, 40, 50]
        last = [10, 20, 30, 40, 53]
        self.assertEqual(measure.inl_pct(charges, straight, 4), 0)
        # A bump of 3 at one end leaves a worst residual of 1.2 at either end
        self.assertAlmostEqual(measure.inl_pct(charges, first, 4), 100 * 1.2 / 49.4)
        self.assertAlmostEqual(measure.inl_pct(charges, last, 4), 100 * 1.2 / 51.8)

    def test_steps_keep_sign(self):
        self.assertEqual(measure.steps(40, 100, 160), (60, 60))
        self.assertEqual(measure.steps(100, 40, 160), (-60, 120))

    def test_gain(self):
        self.assertAlmostEqual(measure.gain(1e-12, 50, 4.5e-12, 210), 160 / 3.5)
        self.assertAlmostEqual(measure.gain(4.5e-12, 210, 1e-12, 50), 160 / 3.5)
        with self.assertRaises(MeasureError):
            measure.gain(1e-12, 50, 1e-12, 60)

    def test_gain_error_is_a_magnitude(self):
        self.assertAlmostEqual(measure.gain_error_pct(47.94, 47.0), 2.0)
        self.assertAlmostEqual(measure.gain_error_pct(46.06, 47.0), 2.0)
        self.assertAlmostEqual(measure.gain_error_pct(94.0, 47.0), 100.0)
        with self.assertRaises(MeasureError):
            measure.gain_error_pct(47.0, 0)


class BlockParameters(unittest.TestCase):

    def test_discharge_lag(self):
        # A current that ramps from 0 to 0.5 uA over 20 ns lacks 10 ns of it
        times = [k * 1e-9 for k in range(-10, 101)]
        current = [0.5e-6 * min(max(t / 20e-9, 0.0), 1.0) for t in times]
        self.assertAlmostEqual(measure.discharge_lag(times, current, 0.5e-6, 0.0), 10e-9, delta=1e-12)
        # 10 % over the steady value for 60 ns, and half a sample of the edge before it
        high = [0.55e-6 * (t >= 0) for t in times]
        self.assertAlmostEqual(measure.discharge_lag(times, high, 0.5e-6, 0.0), -6.55e-9, delta=1e-12)
        with self.assertRaises(MeasureError):
            measure.discharge_lag(times, current, -0.5e-6, 0.0)

    def test_pulse_fraction(self):
        self.assertAlmostEqual(measure.pulse_fraction(2e-6), 1.0, places=9)
        expected = (40 * (1 - math.exp(-1)) - (1 - math.exp(-40))) / 39
        self.assertAlmostEqual(measure.pulse_fraction(40e-9), expected)
        with self.assertRaises(MeasureError):
            measure.pulse_fraction(0)

    def test_bandwidth_of_one_pole(self):
        freqs = [1e6 * 10 ** (k / 100) for k in range(301)]
        magnitudes = [0.1 / math.sqrt(1 + (f / 170e6) ** 2) for f in freqs]
        self.assertAlmostEqual(measure.bandwidth(freqs, magnitudes, 1e6) / 170e6, 1.0, delta=0.002)
        with self.assertRaises(MeasureError):
            measure.bandwidth(freqs, [0.1] * len(freqs), 1e6)

    def test_comparator_offset_and_delay(self):
        slopes = [-0.49e6, -0.50e6, -1.97e6]
        levels = [10.8e-3 + s * 25e-9 for s in slopes]
        for order in (slice(None), slice(None, None, -1)):
            offset, delay = measure.comparator_offset_delay(slopes[order], levels[order])
            self.assertAlmostEqual(offset, 10.8e-3, places=9)
            self.assertAlmostEqual(delay, 25e-9, places=15)

    def test_hit_threshold_and_delay(self):
        threshold, delay = 6e-6, 4e-9
        args = (180e6, 7e-9, 0.4e-6)
        measured = []
        for charge in (0.5e-12, 18e-12):
            points = measure.pulse_response(charge, *args)
            measured.append((charge, measure.first_above(points, threshold) + delay))
        found, found_delay = measure.hit_threshold_delay(measured[0], measured[1], *args)
        self.assertAlmostEqual(found / threshold, 1.0, delta=0.02)
        self.assertAlmostEqual(found_delay, delay, delta=0.2e-9)
        with self.assertRaises(MeasureError):
            measure.hit_threshold_delay(measured[1], measured[0], *args)
        with self.assertRaises(MeasureError):
            measure.hit_threshold_delay((0.5e-12, 1e-6), measured[1], *args)


    def test_longer_filter_for_a_late_small_charge(self):
        args = (180e6, 0.4e-6)
        measured = []
        for charge in (0.5e-12, 2e-12, 18e-12):
            points = measure.pulse_response(charge, 180e6, 12e-9, 0.4e-6)
            measured.append((charge, measure.first_above(points, 6e-6) + 4e-9))
        taus = [k * 0.5e-9 for k in range(14, 61)]
        threshold, delay, tau = measure.hit_fit(measured, *args, taus)
        # The design filter cannot give the smallest charge's delay, a longer one can
        self.assertGreater(tau, 7e-9)
        self.assertLessEqual(tau, 12e-9)
        for charge, measured_delay in (measured[0], measured[-1]):
            points = measure.pulse_response(charge, 180e6, tau, 0.4e-6)
            self.assertAlmostEqual(measure.first_above(points, threshold) + delay, measured_delay, delta=0.3e-9)
        with self.assertRaises(MeasureError):
            measure.hit_fit([(0.5e-12, 150e-9)] + measured[1:], *args, taus)

    def test_small_charge_after_its_peak_fails(self):
        args = (180e6, 7e-9, 0.4e-6)
        with self.assertRaises(MeasureError):
            measure.hit_threshold_delay((0.5e-12, 60e-9), (18e-12, 6e-9), *args)

    def test_share_and_droop_of_an_ideal_integrator(self):
        cf, share, droop = 1.1e-12, 0.093, 0.126
        swings, shares = [], []
        for fraction in (0.2, 0.5, 0.9):
            charge = fraction * 5e-12
            swing = (1 - math.exp(-droop * share * charge / cf)) / droop
            swings.append(swing)
            shares.append(cf * swing / charge)
        found_share, found_droop = measure.share_droop(swings, shares)
        self.assertAlmostEqual(found_share / share, 1.0, delta=1e-6)
        self.assertAlmostEqual(found_droop / droop, 1.0, delta=1e-5)
        with self.assertRaises(MeasureError):
            measure.share_droop([0.1, 0.1], [0.09, 0.09])


class IdealIntegrator(unittest.TestCase):
    """The bench's whole extraction on the waveforms of an ideal integrator, driven through
    the bench's own timeline, must give back the parameters that made them."""

    STEP = 0.5e-9
    VDD = 1.2
    VCM = 0.3
    IDLE = 2e-3
    CF = (1.1e-12, 4.4e-12)
    SHARE = (0.093, 0.098)
    DROOP = (0.126, 0.052)
    RESIDUAL = (-1.1e-9, 1.5e-9)
    PEDESTAL = (-4.5e-15, 5.8e-15)
    DISCHARGE = (0.49e-6, 2.09e-6)
    LAG = 1.5e-9
    OFFSET = -14e-3
    DELAY = 23e-9
    BANDWIDTH = 175e6
    THRESHOLD = 8e-6
    HIT_TAU = 7e-9
    HIT_DELAY = 5e-9

    @classmethod
    def setUpClass(cls):
        lines, _, pulses, events, slots, t_stop = bench.timeline()
        cls.events, cls.slots = events, slots
        cls.waves = cls.simulate(lines, pulses, t_stop)
        freqs = [1e6 * 10 ** (k / 40) for k in range(140)]
        gains = [0.1 / math.sqrt(1 + (f / cls.BANDWIDTH) ** 2) for f in freqs]
        cls.params, _ = bench.extract_waves(cls.waves, freqs, gains, events, slots, cls.VDD, cls.VDD)

    @classmethod
    def simulate(cls, lines, pulses, t_stop):
        dt = cls.STEP
        steps = int(t_stop / dt)
        base = cls.VCM + cls.IDLE

        # Control changes on the grid, in their own order
        changes = {}
        for name, line in lines.items():
            for t, level in line.changes[1:]:
                changes.setdefault(round(t / dt), []).append((t, name, level))
        level = {name: line.changes[0][1] for name, line in lines.items()}
        hit_times = {}
        for t, charge in pulses:
            points = measure.pulse_response(charge, cls.BANDWIDTH, cls.HIT_TAU,
                                            bench.DESIGN["disc_servo_tau_design"])
            hit_times[round(t / dt)] = (t + measure.first_above(points, cls.THRESHOLD) + cls.HIT_DELAY
                                        if max(v for _, v in points) > cls.THRESHOLD else None)

        def signal(t):
            total = 0.0
            for start, charge in pulses:
                if start <= t < start + 2e-6:
                    x = t - start
                    total += charge / 39e-9 * (math.exp(-x / 40e-9) - math.exp(-x / 1e-9))
            return total

        times, vout, i_cf, dis, hit = [], [], [], [], []
        v, v_hold, dis_since, hit_rise = base, base, None, []
        for k in range(steps):
            t = k * dt
            edge_current = 0.0
            for _, name, value in sorted(changes.get(k, [])):
                if name == "hold" and value and not level["hold"]:
                    v_hold = v
                    c = cls.CF[level["conn"]]
                    v += cls.PEDESTAL[level["range"]] / c
                    edge_current = cls.PEDESTAL[level["range"]] / dt
                if name == "conn" and value and not level["conn"]:
                    v = base + (v - base) * cls.CF[0] / cls.CF[1]
                if name == "dis" and value:
                    dis_since = t
                level[name] = value
            if k in hit_times and hit_times[k] is not None:
                hit_rise.append(hit_times[k])

            def external(moment, voltage, since):
                high = level["conn"]
                current = cls.SHARE[high] * signal(moment)
                if level["hold"]:
                    current = current * (1 - cls.DROOP[high] * (voltage - v_hold)) + cls.RESIDUAL[high]
                if level["dis"] and moment - since >= cls.LAG - 1e-15:
                    on = 0.5 if abs(moment - since - cls.LAG) < 1e-15 else 1.0
                    current -= on * cls.DISCHARGE[level["range"]]
                return current

            g = (level["soft"] / 2.2e6 + level["acq"] / 0.1e6 + level["hard"] / 1e3)
            c = cls.CF[level["conn"]]
            now = external(t, v, dis_since)
            times.append(t)
            vout.append(v)
            i_cf.append(-now - edge_current)
            dis.append(cls.VDD * level["dis"])
            guess = v + now * dt / c
            later = external(t + dt, guess, dis_since)
            v = base + (v - base) * math.exp(-dt * g / c) + 0.5 * (now + later) * dt / c

        # Comparators, each a ramp over two steps centred on its edge
        def ramp(edges, start_high):
            values = []
            index = 0
            state = start_high
            for t in times:
                while index < len(edges) and edges[index][0] < t - dt:
                    state = edges[index][1]
                    index += 1
                if index < len(edges) and abs(edges[index][0] - t) <= dt:
                    edge, rising = edges[index]
                    share = 0.5 + (t - edge) / (2 * dt)
                    values.append(cls.VDD * (share if rising else 1 - share))
                else:
                    values.append(cls.VDD * state)
            return values

        trip = cls.VCM + cls.OFFSET
        edges = []
        for k in range(1, len(times)):
            a, b = vout[k - 1] - trip, vout[k] - trip
            if (a > 0) != (b > 0):
                edges.append((times[k - 1] + a / (a - b) * dt + cls.DELAY, b > 0))
        above = ramp(edges, 1)
        hit_edges = []
        for t in sorted(hit_rise):
            hit_edges += [(t, True), (t + 60e-9, False)]
        hits = ramp(hit_edges, 0)
        discharge = [cls.VDD * (d > 0) for d in dis]
        zero = [0.0] * len(times)
        return dict(time=times, vout=vout, vcm=[cls.VCM] * len(times), above=above, hit=hits,
                    discharge=discharge, i_front=zero, i_cf=i_cf, i_dis=zero)

    def check(self, name, expected, tolerance=0.01):
        found = self.params[name]
        self.assertAlmostEqual(found / expected, 1.0, delta=tolerance, msg=f"{name}: {found:.6g} for {expected:.6g}")

    def test_feedback_capacitance(self):
        for r, name in enumerate(bench.RANGES):
            self.check(f"cf_{name}", self.CF[r])

    def test_share_at_every_code(self):
        for r, name in enumerate(bench.RANGES):
            for code in range(16):
                self.check(f"share_{name}_{code}", self.SHARE[r])

    def test_droop(self):
        for r, name in enumerate(bench.RANGES):
            self.check(f"share_droop_{name}", self.DROOP[r])

    def test_residual_and_pedestal(self):
        for r, name in enumerate(bench.RANGES):
            self.check(f"i_residual_{name}", self.RESIDUAL[r])
            self.check(f"q_pedestal_{name}", self.PEDESTAL[r])

    def test_discharge(self):
        for r, name in enumerate(bench.RANGES):
            self.check(f"i_discharge_{name}", self.DISCHARGE[r])
        self.check("discharge_lag", self.LAG, 0.05)

    def test_levels_and_comparator(self):
        self.check("vcm", self.VCM)
        self.check("idle_offset", self.IDLE)
        self.check("end_offset", self.OFFSET)
        self.check("end_delay", self.DELAY)

    def test_discriminator(self):
        self.check("bandwidth_hz", self.BANDWIDTH)
        self.check("hit_threshold", self.THRESHOLD, 0.02)
        self.check("hit_tau", self.HIT_TAU)
        self.check("hit_delay", self.HIT_DELAY, 0.05)


class Sweep(unittest.TestCase):

    def test_results(self):
        results = bench.read_sweep(case("sweep_good.txt"), ["sweep_low_0", "point_low_20"])
        self.assertEqual(results["point_low_20"]["code"], 48)
        self.assertAlmostEqual(results["sweep_low_0"]["charge"], 5e-14)

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(MeasureError):
            bench.read_sweep(case("sweep_good.txt"), ["sweep_low_0", "point_low_50"])
        with self.assertRaises(MeasureError):
            bench.read_sweep(case("sweep_garbled.txt"), ["sweep_low_0"])


class ModelParameterFile(unittest.TestCase):
    """The model reads its parameter file; a bad one must stop it."""

    VVP = os.path.join(ROOT, "build", "model", "sweep.vvp")

    def convert(self, params):
        return subprocess.run(["vvp", "-n", self.VVP, f"+model_params={case(params)}",
                               f"+stimulus={case('stimulus_one.txt')}", "+out=/dev/null"],
                              capture_output=True, text=True)

    def test_good_file_runs(self):
        result = self.convert("params_good.txt")
        self.assertIn("1 conversions", result.stdout)
        self.assertNotIn("FATAL", result.stdout.upper())

    def test_bad_files_stop(self):
        for name in ("params_garbled.txt", "params_unknown.txt", "absent.txt"):
            result = self.convert(name)
            self.assertIn("FATAL", (result.stdout + result.stderr).upper(), msg=name)
            self.assertNotIn("1 conversions", result.stdout, msg=name)


if __name__ == "__main__":
    unittest.main()
