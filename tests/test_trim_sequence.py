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
import power_up  # noqa: E402
import trim_sequence  # noqa: E402
from offset import BenchError  # noqa: E402

VDD = 1.8
TIMING = trim_sequence.Timing(ramp=0.0, release=300e-9)
STEP = 1e-9


def trace(codes_after_edges, stops_before_edges=None, done_edge=8, end=None, stop_edges=()):
    """A trace in which the code lines take codes_after_edges at the clock edges after the trim request."""
    end = end or TIMING.stop + 10e-9
    time = np.arange(0.0, end + STEP / 2, STEP)
    clock = np.zeros_like(time)
    edges = TIMING.clock + 0.5e-9 + trim_sequence.CLOCK_PERIOD * np.arange(40)
    for edge in edges:
        clock[(time > edge) & (time <= edge + 50e-9)] = VDD
    after_trim = edges[edges > TIMING.trim]

    code = np.full_like(time, 16.0)
    for edge, value in zip(after_trim, codes_after_edges):
        code[time > edge + 1e-9] = value
    done = np.where(time > after_trim[done_edge - 1] + 1e-9, VDD, 0.0) if done_edge else np.zeros_like(time)

    stop = np.zeros_like(time)
    for edge, high in zip(after_trim, stops_before_edges or ()):
        if high:
            stop[(time > edge - 20e-9) & (time <= edge)] = VDD
    for edge in stop_edges:
        stop[(time > edge) & (time <= edge + 5e-9)] = VDD

    columns = {"time": time, "v(clk)": clock, "v(trim)": np.where(time > TIMING.trim, VDD, 0.0),
               "v(settle)": np.where(time < TIMING.release, VDD, 0.0), "v(done)": done}
    for bit in range(5):
        columns[f"v(code{bit})"] = VDD * ((code.astype(int) >> bit) & 1)
    columns["v(stop)"] = stop
    for name in ("v(arm)", "v(in)", "v(xrx.out)", "v(xrx.ref)"):
        columns[name] = np.full_like(time, 0.75)
    columns["v(vdd)"] = np.full_like(time, VDD)
    return columns


def write(directory, columns, names=trim_sequence.COLUMNS):
    path = Path(directory) / "trace.txt"
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


class Timing(unittest.TestCase):

    def test_sequence_from_the_release(self):
        self.assertAlmostEqual(TIMING.clock, 350e-9, delta=1e-15)
        self.assertAlmostEqual(TIMING.trim, 2320e-9, delta=1e-15)
        self.assertIsNone(TIMING.echo)
        # done is due at the eighth clock edge after the request, 2350 ns + 7 periods
        self.assertAlmostEqual(TIMING.stop, 3050e-9 + trim_sequence.RUN_AFTER_DONE, delta=1e-15)

    def test_echo_after_the_trim(self):
        timing = trim_sequence.Timing(ramp=10e-6, release=160e-6, echo_amplitude=2e-6)
        self.assertAlmostEqual(timing.echo, 160e-6 + 2.02e-6 + 1.1e-6 + 400e-9, delta=1e-14)
        self.assertAlmostEqual(timing.stop, timing.echo + 50e-9, delta=1e-14)


class Trace(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.mkdtemp()
        self.columns = trace([16, 16, 24, 20, 22, 21, 21, 21])

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_reads_columns_by_name(self):
        read = trim_sequence.read_trace(write(self.directory, self.columns), TIMING.stop)
        np.testing.assert_allclose(read["v(code4)"], self.columns["v(code4)"])
        np.testing.assert_allclose(read["time"], self.columns["time"], rtol=1e-8)

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            trim_sequence.read_trace(Path(self.directory) / "trace.txt", TIMING.stop)

    def test_other_columns_fail(self):
        names = list(trim_sequence.COLUMNS)
        names[5], names[9] = names[9], names[5]
        with self.assertRaises(BenchError):
            trim_sequence.read_trace(write(self.directory, self.columns, names), TIMING.stop)

    def test_garbled_lines_fail(self):
        path = write(self.directory, self.columns)
        text = path.read_text()
        width = len(trim_sequence.COLUMNS)
        for bad in (" 1.0" * (width - 1), " 1.0" * (width + 1), " 1.0" * (width - 1) + " x",
                    " 1.0" * (width - 1) + " nan"):
            with self.subTest(line=bad), self.assertRaises(BenchError):
                path.write_text(text + bad + "\n")
                trim_sequence.read_trace(path, TIMING.stop)

    def test_run_that_ends_early_fails(self):
        path = write(self.directory, trace([16] * 8, end=TIMING.stop - 200e-9))
        with self.assertRaises(BenchError):
            trim_sequence.read_trace(path, TIMING.stop)


class Steps(unittest.TestCase):

    def test_codes_after_each_edge_and_the_held_code(self):
        codes = [16, 16, 24, 20, 22, 21, 21, 21]
        stops = [False, False, False, True, False, True, False, True]
        code, clocks, steps = trim_sequence.trim_steps(trace(codes, stops), VDD, TIMING)
        self.assertEqual(code, 21)
        self.assertEqual(clocks, 8)
        self.assertEqual([step[2] for step in steps], codes)
        self.assertEqual([step[1] for step in steps], stops)
        self.assertEqual(trim_sequence.describe(steps), "search: L16 L16 L24 H20 L22 H21 L21 H21")

    def test_bit_order(self):
        for final in (0b00011, 0b11000, 0b10110, 0b01101):
            with self.subTest(final=final):
                code, _, _ = trim_sequence.trim_steps(trace([16] * 7 + [final]), VDD, TIMING)
                self.assertEqual(code, final)

    def test_done_late_counts_its_clocks(self):
        columns = trace([16, 16, 24, 20, 22, 21, 21, 21, 21], done_edge=9)
        code, clocks, _ = trim_sequence.trim_steps(columns, VDD, TIMING)
        self.assertEqual((code, clocks), (21, 9))

    def test_no_done_fails(self):
        with self.assertRaises(BenchError):
            trim_sequence.trim_steps(trace([16] * 8, done_edge=0), VDD, TIMING)

    def test_done_that_falls_fails(self):
        columns = trace([16] * 8)
        columns["v(done)"][-5:] = 0.0
        with self.assertRaises(BenchError):
            trim_sequence.trim_steps(columns, VDD, TIMING)

    def test_code_that_moves_after_done_fails(self):
        columns = trace([16] * 8)
        columns["v(code0)"][-5:] = VDD
        with self.assertRaises(BenchError):
            trim_sequence.trim_steps(columns, VDD, TIMING)

    def test_code_line_between_the_rails_fails(self):
        columns = trace([16] * 8)
        columns["v(code2)"][:] = 0.5 * VDD
        with self.assertRaises(BenchError):
            trim_sequence.trim_steps(columns, VDD, TIMING)


class CodeError(unittest.TestCase):

    def test_distance_in_either_order(self):
        for code, dc_code, steps in ((15, 16, 1), (16, 15, 1), (3, 9, 6), (9, 3, 6), (31, 0, 31), (12, 12, 0)):
            with self.subTest(code=code, dc_code=dc_code):
                self.assertEqual(trim_sequence.code_error(code, dc_code), steps)

    def test_no_code_fails(self):
        for code in (32, -1, 15.5, None, "15"):
            with self.subTest(code=code), self.assertRaises(BenchError):
                trim_sequence.code_error(code, 15)
            with self.subTest(dc_code=code), self.assertRaises(BenchError):
                trim_sequence.code_error(15, code)


class EchoMark(unittest.TestCase):

    ONSET = 2.0e-6

    def mark(self, stop_edges, end=None):
        columns = trace([16] * 8, end=end or self.ONSET + 50e-9, stop_edges=stop_edges)
        return trim_sequence.echo_mark(columns, VDD, self.ONSET)

    def test_one_edge_in_the_window_is_a_mark(self):
        # stop is high from the first sample after 4.9 ns, so it crosses half way at 4.5 ns
        marked, delay = self.mark([self.ONSET + 4.9e-9])
        self.assertTrue(marked)
        self.assertAlmostEqual(delay, 4.5e-9, delta=1e-12)

    def test_early_late_and_double_edges_are_no_mark(self):
        cases = {
            "before": [self.ONSET - 100e-9, self.ONSET + 4.9e-9],
            "twice": [self.ONSET + 1e-9, self.ONSET + 7e-9],
            "late": [self.ONSET + 12e-9],
            "after": [self.ONSET + 4.9e-9, self.ONSET + 30e-9],
            "none": [],
        }
        for name, edges in cases.items():
            with self.subTest(name):
                marked, _ = self.mark(edges)
                self.assertFalse(marked)

    def test_run_that_misses_the_window_fails(self):
        with self.assertRaises(BenchError):
            self.mark([], end=self.ONSET + 5e-9)


class Environment(unittest.TestCase):

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(power_up.main(), 1)


if __name__ == "__main__":
    unittest.main()
