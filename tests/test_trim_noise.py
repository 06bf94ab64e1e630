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
import trim_noise  # noqa: E402
import trim_sequence  # noqa: E402
from offset import BenchError  # noqa: E402

NAMES = ("frequency", "onoise_spectrum", "inoise_spectrum")


def single_pole(density=3e-12, gain=5e4, corner=10e6, points_per_decade=50):
    """Flat input noise through a single-pole transimpedance, as ngspice lists it."""
    frequency = np.logspace(4, 9, 5 * points_per_decade + 1)
    input_density = np.full_like(frequency, density)
    output_density = density * gain / np.sqrt(1 + (frequency / corner) ** 2)
    return frequency, output_density, input_density


class Spectrum(unittest.TestCase):

    def test_single_pole_rms(self):
        frequency, output_density, input_density = single_pole()
        spectrum = trim_noise.Spectrum(frequency, output_density, input_density, band=(1e5, 1e9))
        expected = 3e-12 * 5e4 * np.sqrt(10e6 * (np.arctan(100) - np.arctan(0.01)))
        self.assertAlmostEqual(spectrum.output_rms() / expected, 1.0, delta=0.005)

    def test_window_removes_the_slow_part(self):
        # A flat output density over 10 kHz to 1 MHz, about the mean over 10 us, loses what
        # lies below about 100 kHz: 1 - sinc^2 integrates to 1 - 0.045 over this band.
        frequency = np.logspace(4, 6, 2001)
        flat = np.full_like(frequency, 1e-6)
        spectrum = trim_noise.Spectrum(frequency, flat, flat, band=(1e4, 1e6))
        whole = spectrum.output_rms() ** 2
        windowed = spectrum.output_rms(10e-6) ** 2
        lost = np.trapezoid(np.sinc(frequency * 10e-6) ** 2, frequency) / (1e6 - 1e4)
        self.assertAlmostEqual(windowed / whole, 1 - lost, delta=1e-3)
        self.assertLess(windowed, 0.97 * whole)

    def test_input_power_is_interpolated_and_zero_outside(self):
        frequency = np.array([1e4, 1e5, 1e6, 1e7])
        input_density = np.array([1e-9, 1e-10, 1e-11, 1e-12])
        spectrum = trim_noise.Spectrum(frequency, input_density, input_density, band=(1e4, 1e7))
        power = spectrum.input_power([5e3, 1e4, np.sqrt(1e5 * 1e6), 1e7, 2e7])
        np.testing.assert_allclose(power, [0.0, 1e-18, 1e-21, 1e-24, 0.0], rtol=1e-9)

    def test_band_outside_the_spectrum_fails(self):
        frequency, output_density, input_density = single_pole()
        for band in ((1e3, 1e8), (1e5, 2e9)):
            with self.subTest(band=band), self.assertRaises(BenchError):
                trim_noise.Spectrum(frequency, output_density, input_density, band=band)

    def test_bad_densities_fail(self):
        frequency, output_density, input_density = single_pole()
        negative = output_density.copy()
        negative[7] = -1e-9
        zero = input_density.copy()
        zero[3] = 0.0
        for output, inputs in ((negative, input_density), (output_density, zero)):
            with self.assertRaises(BenchError):
                trim_noise.Spectrum(frequency, output, inputs, band=(1e5, 1e9))


class Source(unittest.TestCase):

    def flat(self, density, band=(1e5, 100e6)):
        frequency = np.logspace(4, 9, 101)
        values = np.full_like(frequency, np.sqrt(density))
        return trim_noise.Spectrum(frequency, values, values, band=band)

    def test_rms_follows_the_density(self):
        # The samples carry the density raised by the loss of the linear interpolation.
        density = 4e-24
        times, currents = trim_noise.noise_source(7, self.flat(density, (1e5, 20e6)), 160e-6)
        frequency = np.linspace(1e5, 20e6, 10001)
        expected = np.sqrt(np.trapezoid(density / np.sinc(frequency * 5e-9) ** 4, frequency))
        self.assertAlmostEqual(np.std(currents) / expected, 1.0, delta=0.03)
        self.assertAlmostEqual(times[1] - times[0], trim_noise.SAMPLE_STEP, delta=1e-18)
        self.assertEqual(currents[0], 0.0)

    def test_density_in_the_band_and_none_outside(self):
        band = (2e6, 40e6)
        step = trim_noise.SAMPLE_STEP
        _, currents = trim_noise.noise_source(3, self.flat(1e-22, band), 160e-6)
        frequency = np.fft.rfftfreq(currents.size, step)
        periodogram = 2 * step / currents.size * np.abs(np.fft.rfft(currents)) ** 2
        compensated = periodogram * np.sinc(frequency * step) ** 4
        inside = (frequency > 3e6) & (frequency < 39e6)
        outside = (frequency > 45e6) | ((frequency > 2e5) & (frequency < 1.5e6))
        self.assertAlmostEqual(np.mean(compensated[inside]) / 1e-22, 1.0, delta=0.05)
        self.assertLess(np.mean(periodogram[outside]), 1e-3 * 1e-22)

    def test_seed_repeats_and_seeds_differ(self):
        spectrum = self.flat(1e-22)
        _, first = trim_noise.noise_source(5, spectrum, 2e-6)
        _, again = trim_noise.noise_source(5, spectrum, 2e-6)
        _, other = trim_noise.noise_source(6, spectrum, 2e-6)
        np.testing.assert_array_equal(first, again)
        self.assertGreater(np.std(first - other), 0.5 * np.std(first))

    def test_record_shorter_than_the_run_fails(self):
        with self.assertRaises(BenchError):
            trim_noise.noise_source(1, self.flat(1e-22), 200e-6)

    def test_source_lines(self):
        directory = Path(tempfile.mkdtemp())
        try:
            path = directory / "noise.inc"
            trim_noise.write_source(path, [0.0, 1e-9, 2e-9], [0.0, 2.5e-7, -1.25e-7], ("sized here",))
            lines = path.read_text().splitlines()
            self.assertEqual(lines[0], "* sized here")
            self.assertEqual(lines[1], "inoise 0 in pwl(")
            self.assertEqual([float(field) for field in lines[3][1:].split()], [1e-9, 2.5e-7])
            self.assertEqual(lines[-1], "+ )")
        finally:
            shutil.rmtree(directory)


class Columns(unittest.TestCase):

    def setUp(self):
        self.directory = Path(tempfile.mkdtemp())
        self.path = self.directory / "spectrum.txt"
        frequency, output_density, input_density = single_pole()
        lines = [" frequency       onoise_spectrum inoise_spectrum"]
        lines += [f" {f:.8e}  {o:.8e}  {i:.8e} " for f, o, i in zip(frequency, output_density, input_density)]
        self.text = "\n".join(lines) + "\n"
        self.path.write_text(self.text)

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_reads_a_spectrum(self):
        frequency, output_density, _ = trim_sequence.read_columns(self.path, NAMES)
        self.assertEqual(frequency.size, 251)
        self.assertAlmostEqual(output_density[0], 3e-12 * 5e4 / np.sqrt(1 + 1e-6), delta=1e-15)

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            trim_sequence.read_columns(self.directory / "none.txt", NAMES)

    def test_other_columns_fail(self):
        with self.assertRaises(BenchError):
            trim_sequence.read_columns(self.path, ("frequency", "inoise_spectrum", "onoise_spectrum"))

    def test_garbled_lines_fail(self):
        for bad in (" 2e9 1e-9\n", " 2e9 1e-9 1e-12 4\n", " 2e9 abc 1e-12\n", " 2e9 nan 1e-12\n", " 1e3 1e-9 1e-12\n"):
            with self.subTest(line=bad), self.assertRaises(BenchError):
                self.path.write_text(self.text + bad)
                trim_sequence.read_columns(self.path, NAMES)


class Level(unittest.TestCase):

    def test_rms_of_the_difference_about_its_mean(self):
        time = np.linspace(0.0, 11e-6, 110001)
        positive = 0.9 + 0.004 + 0.003 * np.sin(2 * np.pi * 2e6 * time)
        negative = 0.9 - 0.001 * np.sin(2 * np.pi * 2e6 * time)
        rms = trim_noise.comparator_rms(time, positive, negative, 1e-6)
        self.assertAlmostEqual(rms, 0.004 / np.sqrt(2), delta=1e-6)

    def test_window_past_the_run_fails(self):
        time = np.linspace(0.0, 1e-6, 11)
        with self.assertRaises(BenchError):
            trim_noise.comparator_rms(time, time, time, 2e-6)


class Environment(unittest.TestCase):

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), mock.patch.object(sys, "argv", ["trim_noise.py"]):
            self.assertEqual(trim_noise.main(), 1)


if __name__ == "__main__":
    unittest.main()
