import importlib.util
import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("offset", ROOT / "scripts" / "offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)

THRESHOLD = 0.9


def sweep_file(directory, curves):
    path = Path(directory) / "sweeps.txt"
    with open(path, "w") as handle:
        for code, (inputs, outputs) in curves.items():
            for vin, stop in zip(inputs, outputs):
                handle.write(f" {vin:.8e}  {stop:.8e}  {float(code):.8e} \n")
    return path


def step_curve(trip, points=8, spacing=10e-6):
    """A stop curve that rises through the threshold at trip, as ngspice writes it."""
    inputs = trip + spacing * (np.arange(points) - points / 2 + 0.25)
    outputs = np.clip(THRESHOLD + 4e3 * (inputs - trip), 0.0, 1.8)
    return inputs, outputs


class Crossing(unittest.TestCase):

    def test_interpolates_between_the_points_around_the_threshold(self):
        inputs = [-1e-3, 0.0, 1e-3, 2e-3]
        outputs = [0.0, 0.3, 1.5, 1.8]
        self.assertAlmostEqual(offset.crossing(inputs, outputs, THRESHOLD), 0.5e-3, delta=1e-12)

    def test_negative_trip(self):
        inputs = [-4e-3, -3e-3, -2e-3, -1e-3]
        outputs = [0.0, 0.6, 1.8, 1.8]
        self.assertAlmostEqual(offset.crossing(inputs, outputs, THRESHOLD), -2.75e-3, delta=1e-12)

    def test_input_order_does_not_matter(self):
        inputs, outputs = step_curve(-0.3137e-3)
        forward = offset.crossing(inputs, outputs, THRESHOLD)
        backward = offset.crossing(inputs[::-1], outputs[::-1], THRESHOLD)
        self.assertAlmostEqual(forward, -0.3137e-3, delta=1e-9)
        self.assertEqual(forward, backward)

    def test_falling_curve_fails(self):
        inputs, outputs = step_curve(0.2e-3)
        with self.assertRaises(offset.BenchError):
            offset.crossing(inputs, outputs[::-1], THRESHOLD)

    def test_curve_without_crossing_fails(self):
        inputs = np.linspace(-1e-3, 1e-3, 11)
        for level in (0.0, 1.8, THRESHOLD - 1e-6):
            with self.subTest(level=level), self.assertRaises(offset.BenchError):
                offset.crossing(inputs, np.full(11, level), THRESHOLD)

    def test_two_crossings_fail(self):
        inputs = np.linspace(-1e-3, 1e-3, 5)
        with self.assertRaises(offset.BenchError):
            offset.crossing(inputs, [0.0, 1.8, 0.0, 1.8, 1.8], THRESHOLD)

    def test_malformed_curves_fail(self):
        cases = {
            "one point": ([0.0], [1.8]),
            "lengths differ": ([0.0, 1e-3, 2e-3], [0.0, 1.8]),
            "not a number": ([0.0, 1e-3, 2e-3], [0.0, float("nan"), 1.8]),
            "repeated input": ([0.0, 1e-3, 1e-3], [0.0, 0.0, 1.8]),
        }
        for name, (inputs, outputs) in cases.items():
            with self.subTest(name), self.assertRaises(offset.BenchError):
                offset.crossing(inputs, outputs, THRESHOLD)


class SweepFile(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.mkdtemp()
        self.trips = (15.3 - np.arange(offset.CODES)) * 0.5e-3

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_trip_points_by_code_in_any_order(self):
        codes = list(range(offset.CODES))
        np.random.default_rng(7).shuffle(codes)
        path = sweep_file(self.directory, {code: step_curve(self.trips[code]) for code in codes})
        trips = offset.trip_points(offset.read_sweeps(path), THRESHOLD)
        np.testing.assert_allclose(trips, self.trips, atol=1e-9)

    def test_missing_file_fails(self):
        with self.assertRaises(offset.BenchError):
            offset.read_sweeps(Path(self.directory) / "sweeps.txt")

    def test_missing_code_fails(self):
        curves = {code: step_curve(self.trips[code]) for code in range(offset.CODES) if code != 9}
        with self.assertRaises(offset.BenchError):
            offset.read_sweeps(sweep_file(self.directory, curves))

    def test_garbled_lines_fail(self):
        good = sweep_file(self.directory, {code: step_curve(self.trips[code]) for code in range(offset.CODES)})
        text = good.read_text()
        for bad in ("2.0e-3 1.8\n", "2.0e-3 1.8 3.0 4.0\n", "2.0e-3 abc 3.0\n", "2.0e-3 nan 3.0\n",
                    "2.0e-3 1.8 3.5\n", "2.0e-3 1.8 32.0\n", "2.0e-3 1.8 -1.0\n"):
            with self.subTest(line=bad), self.assertRaises(offset.BenchError):
                good.write_text(text + bad)
                offset.read_sweeps(good)

    def test_truncated_file_fails(self):
        path = sweep_file(self.directory, {code: step_curve(self.trips[code]) for code in range(offset.CODES)})
        text = path.read_text()
        path.write_text(text[: len(text) // 2 + 7])
        with self.assertRaises(offset.BenchError):
            offset.trip_points(offset.read_sweeps(path), THRESHOLD)


class Search(unittest.TestCase):

    def setUp(self):
        self.directory = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.directory)

    def expected(self, trips):
        # The search keeps a bit while stop is low, which ends on the highest
        # code whose trip point is not below zero.
        kept = [code for code in range(offset.CODES) if trips[code] >= 0]
        return max(kept) if kept else 0

    def test_picks_the_code_nearest_above_the_trip(self):
        for offset_mv in (0.0, 0.2, -0.2, 3.0, -3.3, 7.9, -7.9, 11.0, -11.0):
            trips = (offset_mv + (np.arange(offset.CODES) - 16) * 0.5) * -1e-3
            with self.subTest(offset_mv=offset_mv):
                picked = offset.run_search(trips, self.directory)
                self.assertEqual(picked, self.expected(trips))
                if abs(offset_mv) < 7.5:
                    self.assertLess(abs(trips[picked]), 0.5e-3 + 1e-12)

    def test_uneven_steps(self):
        rng = np.random.default_rng(3)
        steps = rng.uniform(0.3e-3, 0.7e-3, offset.CODES)
        trips = 1.1e-3 - np.cumsum(steps) + steps[0] * 16
        picked = offset.run_search(trips, self.directory)
        self.assertEqual(picked, self.expected(trips))

    def test_short_trip_file_fails(self):
        with self.assertRaises(offset.BenchError):
            offset.run_search(np.zeros(offset.CODES - 1), self.directory)


class StandardCells(unittest.TestCase):

    def test_cells_that_bring_the_buffer_are_kept(self):
        netlist = ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n.ends\n"
        self.assertNotIn(".subckt", offset.standard_cells(netlist, ""))

    def test_buffer_is_taken_from_the_kit(self):
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
        self.assertTrue((pdk / "libs.ref").is_dir(), f"{pdk} has no libs.ref")
        header = f".include {pdk}/libs.tech/combined/continuous/models_fet.spice\n"
        text = offset.standard_cells("* no cells\n", header)
        self.assertRegex(text, r"^\.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X")
        self.assertRegex(text.strip().splitlines()[-1], r"^\.ends")
        self.assertEqual(text.count(".subckt"), 1)


class Environment(unittest.TestCase):

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(offset.main(), 1)


if __name__ == "__main__":
    unittest.main()


def test_spiceinit_written_whole_and_kept_when_equal(tmp_path):
    offset.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    assert "ng_nomodcheck" in path.read_text()
    first = path.stat().st_ino
    offset.write_spiceinit(tmp_path)
    assert path.stat().st_ino == first
    path.write_text("set num_threads=4\n")
    offset.write_spiceinit(tmp_path)
    assert path.read_text() == offset.SPICEINIT
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_log_failures_catch_a_missing_logic_image():
    log = ("Using SPARSE 1.3 as Direct Linear Solver\n"
           "/tmp/run/build/lm_trim.vvp: Unable to open input file.\n"
           "Instance: atrim   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0.\n")
    assert offset.LOG_FAILURES.search(log)
    assert not offset.LOG_FAILURES.search("No. of Data Rows : 5965\ntrim sequence done\n")
