import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import walk_trimmed  # noqa: E402
from offset import BenchError  # noqa: E402

LEVELS = walk_trimmed.LEVELS


def echo_log(delays, stop=None):
    lines = ["Circuit: whole receiver", "Doing analysis at TEMP = -20.000000"]
    if stop is not None:
        lines.append(f"stop_at_zero = {stop}")
    for level, delay in delays.items():
        lines.append(f"delay_ps_{level} = {'none' if delay is None else delay}")
    lines.append("echoes done")
    return "\n".join(lines) + "\n"


class Delays(unittest.TestCase):

    def test_known_walk(self):
        delays = dict(zip(LEVELS, (4700.0, 4690.0, 4810.5, 4650.0, 4590.0)))
        read = walk_trimmed.read_delays(echo_log(delays))
        self.assertEqual(read, delays)
        spread, unmarked = walk_trimmed.walk(read)
        self.assertAlmostEqual(spread, 220.5, places=6)
        self.assertEqual(unmarked, 0)

    def test_extremes_in_either_order(self):
        for values in ((4590.0, 4700.0, 4700.0, 4700.0, 4810.0), (4810.0, 4700.0, 4700.0, 4700.0, 4590.0)):
            with self.subTest(values=values):
                spread, _ = walk_trimmed.walk(dict(zip(LEVELS, values)))
                self.assertAlmostEqual(spread, 220.0, places=6)

    def test_unmarked_echo_is_counted_and_left_out(self):
        delays = dict(zip(LEVELS, (None, 4690.0, 4810.0, 4650.0, 4590.0)))
        read = walk_trimmed.read_delays(echo_log(delays))
        spread, unmarked = walk_trimmed.walk(read)
        self.assertEqual(unmarked, 1)
        self.assertAlmostEqual(spread, 220.0, places=6)

    def test_missing_level_fails(self):
        delays = dict(zip(LEVELS[:-1], (4700.0, 4690.0, 4810.0, 4650.0)))
        with self.assertRaises(BenchError):
            walk_trimmed.read_delays(echo_log(delays))

    def test_garbled_lines_fail(self):
        good = echo_log(dict(zip(LEVELS, (4700.0, 4690.0, 4810.0, 4650.0, 4590.0))))
        for bad in ("delay_ps_2000n = abc", "delay_ps_2000n = 4700", "delay_ps_5n = 10",
                    "delay_ps_63000n = -3", "delay_ps_63000n = nan"):
            with self.subTest(line=bad), self.assertRaises(BenchError):
                walk_trimmed.read_delays(good + bad + "\n")

    def test_empty_log_fails(self):
        with self.assertRaises(BenchError):
            walk_trimmed.read_delays("")


class DrawCheck(unittest.TestCase):

    def test_stop_on_the_side_of_the_trip(self):
        walk_trimmed.check_draw(echo_log({}, stop=0.01), 0.4e-3, 1.62)
        walk_trimmed.check_draw(echo_log({}, stop=1.61), -0.4e-3, 1.62)

    def test_stop_on_the_wrong_side_fails(self):
        for stop, trip in ((1.61, 0.4e-3), (0.01, -0.4e-3)):
            with self.subTest(stop=stop, trip=trip), self.assertRaises(BenchError):
                walk_trimmed.check_draw(echo_log({}, stop=stop), trip, 1.62)

    def test_trip_too_near_zero_is_not_judged(self):
        walk_trimmed.check_draw(echo_log({}, stop=1.61), 10e-6, 1.62)

    def test_missing_or_garbled_stop_fails(self):
        for text in (echo_log({}), echo_log({}, stop="high")):
            with self.subTest(text=text), self.assertRaises(BenchError):
                walk_trimmed.check_draw(text, 0.4e-3, 1.62)


class Environment(unittest.TestCase):

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(walk_trimmed.main(), 1)


if __name__ == "__main__":
    unittest.main()
