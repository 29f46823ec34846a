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


    def test_late_small_charge_fires_at_its_peak(self):
        args = (180e6, 7e-9, 0.4e-6)
        peak = max(v for _, v in measure.pulse_response(0.5e-12, *args))
        found, _ = measure.hit_threshold_delay((0.5e-12, 60e-9), (18e-12, 6e-9), *args)
        self.assertAlmostEqual(found / peak, 0.98)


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
