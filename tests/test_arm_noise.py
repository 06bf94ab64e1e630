import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import arm_noise  # noqa: E402
import trim_sequence  # noqa: E402
from offset import BenchError  # noqa: E402

VDD = 1.8
ONSET = arm_noise.ECHO
END = arm_noise.stop_time()
STEP = 10e-12


def pulses(time, edges, width):
    """A rail-to-rail signal high for width after each edge, with 20 ps ramps."""
    signal = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 20e-12 + 0.5, 0.0, 1.0)
        fall = np.clip((time - edge - width) / 20e-12 + 0.5, 0.0, 1.0)
        signal += VDD * (rise - fall)
    return signal


def trace(stops=(), arms=((2e-9, 40e-9),), cmps=(), end=END):
    """stop edges are held until the end of their arm window; arms are (delay, width) after onset."""
    time = np.arange(0.0, end + STEP / 2, STEP)
    arm = sum((pulses(time, [ONSET + delay], width) for delay, width in arms), np.zeros_like(time))
    arm_fall = ONSET + arms[0][0] + arms[0][1] if arms else end
    stop = sum((pulses(time, [edge], max(arm_fall - edge, 1e-9)) for edge in stops), np.zeros_like(time))
    return {"time": time, "v(stop)": stop, "v(arm)": arm, "v(xrx.p2p)": np.full_like(time, 0.9),
            "v(xrx.p2n)": np.full_like(time, 0.9), "v(xrx.xtcomp.cmp)": pulses(time, cmps, 0.5e-9)}


class Edges(unittest.TestCase):

    def test_one_mark(self):
        marked, others, delay, cmp_edges, width = arm_noise.stop_edges(trace([ONSET + 4.9e-9]), VDD, ONSET, END)
        self.assertTrue(marked)
        self.assertEqual(others, 0)
        self.assertAlmostEqual(delay, 4.9e-9, delta=2e-12)
        self.assertAlmostEqual(width, 40e-9, delta=2e-12)
        self.assertEqual(cmp_edges, 0)

    def test_edge_in_the_arm_window_after_the_mark(self):
        # The first stop falls at the arm fall in this trace, so the second rises separately.
        run = trace([ONSET + 4.9e-9])
        run["v(stop)"] = pulses(run["time"], [ONSET + 4.9e-9, ONSET + 20e-9], 5e-9)
        marked, others, *_ = arm_noise.stop_edges(run, VDD, ONSET, END)
        self.assertTrue(marked)
        self.assertEqual(others, 1)

    def test_early_and_late_edges_count(self):
        for extra in (ONSET - 30e-9, ONSET + 60e-9, ONSET + 7e-9):
            with self.subTest(extra=extra):
                run = trace([ONSET + 4.9e-9])
                run["v(stop)"] = pulses(run["time"], sorted([ONSET + 4.9e-9, extra]), 1e-9)
                marked, others, delay, *_ = arm_noise.stop_edges(run, VDD, ONSET, END)
                self.assertTrue(marked)
                self.assertEqual(others, 1)
                self.assertAlmostEqual(delay, 4.9e-9, delta=2e-12)

    def test_unmarked_echo(self):
        marked, others, delay, _, width = arm_noise.stop_edges(trace(), VDD, ONSET, END)
        self.assertFalse(marked)
        self.assertEqual(others, 0)
        self.assertIsNone(delay)
        self.assertAlmostEqual(width, 40e-9, delta=2e-12)

    def test_mark_after_the_window_is_late(self):
        marked, others, *_ = arm_noise.stop_edges(trace([ONSET + 12e-9]), VDD, ONSET, END)
        self.assertFalse(marked)
        self.assertEqual(others, 1)

    def test_cmp_edges_while_armed_after_the_mark(self):
        cmps = [ONSET + 4.5e-9, ONSET + 10e-9, ONSET + 25e-9, ONSET + 50e-9]
        result = arm_noise.stop_edges(trace([ONSET + 4.9e-9], cmps=cmps), VDD, ONSET, END)
        self.assertEqual(result[3], 2)

    def test_unarmed_echo(self):
        marked, others, delay, cmp_edges, width = arm_noise.stop_edges(trace(arms=()), VDD, ONSET, END)
        self.assertFalse(marked)
        self.assertIsNone(width)

    def test_arm_high_at_the_end_fails(self):
        for arms in (((2e-9, 200e-9),), ((2e-9, END - ONSET - 2e-9 - 5e-9),)):
            with self.subTest(arms=arms), self.assertRaises(BenchError):
                arm_noise.stop_edges(trace([ONSET + 4.9e-9], arms=arms), VDD, ONSET, END)

    def test_short_run_fails(self):
        with self.assertRaises(BenchError):
            arm_noise.stop_edges(trace([ONSET + 4.9e-9], end=ONSET + 50e-9), VDD, ONSET, END)


class Level(unittest.TestCase):

    def test_level_before_the_echo_only(self):
        time = np.arange(0.0, END, 0.1e-9)
        positive = 0.9 + 0.002 * np.sin(2 * np.pi * 200e6 * time)
        positive[time > ONSET] += 0.5 * np.sin(2 * np.pi * 100e6 * time[time > ONSET])
        positive[time < ONSET - arm_noise.LEVEL_LENGTH] += 0.3
        run = {"time": time, "v(xrx.p2p)": positive, "v(xrx.p2n)": np.full_like(time, 0.9)}
        self.assertAlmostEqual(arm_noise.comparator_level(run), 0.002 / np.sqrt(2), delta=2e-5)

    def test_pooled_level_against_the_prediction(self):
        injected, ratio = arm_noise.level_ratio([3e-3, 4e-3], 3.6e-3)
        self.assertAlmostEqual(injected, np.sqrt(12.5e-6), delta=1e-9)
        self.assertAlmostEqual(ratio, np.sqrt(12.5e-6) / 3.6e-3, delta=1e-9)

    def test_level_off_by_half_or_double_fails(self):
        for factor in (0.5, 2.0):
            with self.subTest(factor=factor), self.assertRaises(BenchError):
                arm_noise.level_ratio([factor * 5e-3, factor * 5e-3], 5e-3)


class Source(unittest.TestCase):

    LENGTH = arm_noise.stop_time()
    FAST_START = arm_noise.ECHO - arm_noise.FAST_LEAD

    def flat(self, density):
        frequency = np.logspace(5, 10, 101)
        values = np.full_like(frequency, np.sqrt(density))
        return frequency, values, values

    def test_grid_and_start(self):
        times, currents = arm_noise.two_rate_source(4, self.flat(1e-22), self.LENGTH, self.FAST_START)
        steps = np.diff(times)
        before = times[:-1] < self.FAST_START
        self.assertEqual(currents[0], 0.0)
        self.assertGreaterEqual(times[-1], self.LENGTH)
        np.testing.assert_allclose(steps[before], arm_noise.SLOW_STEP, rtol=1e-6)
        np.testing.assert_allclose(steps[~before], arm_noise.FAST_STEP, rtol=1e-6)

    def one_band(self, density, band):
        """Density inside band and a negligible one outside it."""
        frequency, values, _ = self.flat(density)
        inside = (frequency >= band[0]) & (frequency <= band[1])
        values = np.where(inside, values, 1e-20 * values)
        return frequency, values, values

    def expected(self, density, band, step):
        frequency = np.linspace(*band, 10001)
        return np.sqrt(np.trapezoid(density / np.sinc(frequency * step) ** 4, frequency))

    def test_fast_band_from_its_start(self):
        density = 1e-22
        spectrum = self.one_band(density, (60e6, 1e10))
        times, currents = arm_noise.two_rate_source(4, spectrum, self.LENGTH, self.FAST_START)
        after = times >= self.FAST_START
        expected = self.expected(density, (60e6, arm_noise.FAST_BAND[1]), arm_noise.FAST_STEP)
        self.assertLess(np.max(np.abs(currents[~after])), 1e-6 * expected)
        self.assertAlmostEqual(np.std(currents[after]) / expected, 1.0, delta=0.12)

    def test_slow_band_over_the_whole_run(self):
        density = 1e-22
        spectrum = self.one_band(density, (1e5, 40e6))
        times, currents = arm_noise.two_rate_source(4, spectrum, self.LENGTH, self.FAST_START)
        after = times >= self.FAST_START
        expected = self.expected(density, (arm_noise.SLOW_BAND[0], 40e6), arm_noise.SLOW_STEP)
        self.assertAlmostEqual(np.std(currents[~after]) / expected, 1.0, delta=0.25)
        # After the fast start the slow band is interpolated onto the fine grid.
        self.assertLess(np.std(np.diff(currents[after])), 0.1 * np.std(np.diff(currents[~after])))

    def test_seed_repeats_and_seeds_differ(self):
        _, first = arm_noise.two_rate_source(5, self.flat(1e-22), self.LENGTH, self.FAST_START)
        _, again = arm_noise.two_rate_source(5, self.flat(1e-22), self.LENGTH, self.FAST_START)
        _, other = arm_noise.two_rate_source(6, self.flat(1e-22), self.LENGTH, self.FAST_START)
        np.testing.assert_array_equal(first, again)
        self.assertGreater(np.std(first - other), 0.5 * np.std(first))

    def test_spectrum_short_of_the_band_fails(self):
        frequency = np.logspace(5, 8.5, 101)
        values = np.full_like(frequency, 1e-11)
        with self.assertRaises(BenchError):
            arm_noise.two_rate_source(1, (frequency, values, values), self.LENGTH, self.FAST_START)


class Trace(unittest.TestCase):

    def setUp(self):
        self.directory = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_other_columns_fail(self):
        path = self.directory / "trace.txt"
        names = ("time", "v(stop)", "v(arm)")
        path.write_text(" " + " ".join(names) + "\n 0 0 0\n 1e-9 0 0\n")
        with self.assertRaises(BenchError):
            trim_sequence.read_columns(path, arm_noise.COLUMNS)

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), mock.patch.object(sys, "argv", ["arm_noise.py"]):
            self.assertEqual(arm_noise.main(), 1)


if __name__ == "__main__":
    unittest.main()
