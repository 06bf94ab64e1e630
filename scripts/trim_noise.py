#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import offset
import trim_sequence
from offset import BenchError

ROOT = Path(__file__).resolve().parent.parent
SIZE_DECK = ROOT / "benches" / "trim_noise_ac.sp"

# The record is long enough that noise well below the clock, which holds still over a search,
# comes in as a random offset. Above 50 MHz the trim band limit leaves under 2 % of the power.
# ngspice cuts its step after every point of the source, so the points are 5 ns apart, and the
# loss of the linear interpolation between them is made up within the band.
BAND = (10e3, 50e6)
SAMPLE_STEP = 5e-9
RECORD = 2 ** 15                # 164 us, 6.1 kHz apart
RELEASE = 300e-9

CHECK_SEED = 1000

# One DC search serves every seed, and the seeds' transients share the cores.
SEEDS = range(1, 11)
WORKERS = 5
CHECK_LENGTH = 10e-6
CHECK_SETTLE = 1e-6
CHECK_STOP = CHECK_SETTLE + CHECK_LENGTH


# SIZING

class Spectrum:
    """Output and input-referred noise densities of a .noise run over the band."""

    def __init__(self, frequency, output_density, input_density, band=BAND):
        low, high = band
        if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
            raise BenchError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                             f"does not cover {low:.3g} to {high:.3g} Hz")
        if np.any(output_density < 0) or np.any(input_density <= 0):
            raise BenchError("the spectrum holds a density that is negative or zero")
        self.band = band
        self.frequency = np.asarray(frequency, dtype=float)
        self.output_density = np.asarray(output_density, dtype=float)
        self.input_density = np.asarray(input_density, dtype=float)

    def input_power(self, frequency):
        """Input-referred power density in A^2/Hz, interpolated in log-log, zero outside the band."""
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.band
        inside = (frequency >= low) & (frequency <= high)
        power = np.zeros_like(frequency)
        power[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(self.frequency),
                                         2 * np.log(self.input_density)))
        return power

    def output_rms(self, window=None):
        """Output rms over the band; with a window, about the mean over that length."""
        low, high = self.band
        inside = (self.frequency >= low * (1 - 1e-9)) & (self.frequency <= high * (1 + 1e-9))
        f = self.frequency[inside]
        power = self.output_density[inside] ** 2
        if window is not None:
            power = power * (1 - np.sinc(f * window) ** 2)
        return np.sqrt(np.trapezoid(power, f))


def noise_source(seed, spectrum, length, step=SAMPLE_STEP, record=RECORD):
    """Seeded current with the input-referred spectrum, the first length of a longer record."""
    if not 0 < length <= record * step:
        raise BenchError(f"a noise record of {record * step:.3g} s cannot cover {length:.3g} s")
    frequency = np.fft.rfftfreq(record, step)
    interpolation = np.sinc(frequency * step) ** 4
    scale = np.sqrt(spectrum.input_power(frequency) / interpolation * record / (4 * step))
    rng = np.random.default_rng(seed)
    bins = scale * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size))
    samples = np.fft.irfft(bins, n=record)
    count = int(np.ceil(length / step)) + 1
    # The source starts from zero so that the operating point carries none of it. Only the
    # change from there reaches the comparator, through the DC block and ref.
    return step * np.arange(count), samples[:count] - samples[0]


def write_source(path, times, currents, comment):
    lines = [f"* {line}" for line in comment]
    lines.append("inoise 0 in pwl(")
    lines += [f"+ {t:.6e} {i:.6e}" for t, i in zip(times, currents)]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def run_size_deck(workdir, header, netlist, noise, check_stop=0.0):
    tokens = (("@CHECK_STOP@", f"{check_stop:.6e}"), ("@NOISE@", noise),
              ("@RECEIVER@", trim_sequence.RECEIVER))
    deck = offset.write_deck(workdir, header, netlist, SIZE_DECK, tokens)
    for name in ("spectrum.txt", "check.txt"):
        (workdir / name).unlink(missing_ok=True)
    offset.run_ngspice(deck, workdir, "check written" if check_stop > 0 else "spectrum written")
    names = ("frequency", "onoise_spectrum", "inoise_spectrum")
    return Spectrum(*trim_sequence.read_columns(workdir / "spectrum.txt", names))


def size_noise(workdir, header, netlist):
    placeholder = workdir / "no_noise.inc"
    placeholder.write_text("* no noise source\n")
    return run_size_deck(workdir, header, netlist, placeholder)


def source_comment(spectrum, seed, length):
    low, high = spectrum.band
    return (f"Seed {seed}: the input-referred noise of the trim-mode .noise run, {low:.3g} to {high:.3g} Hz,",
            f"which gives {1e3 * spectrum.output_rms():.3f} mV rms at the timing-comparator input",
            f"({1e3 * spectrum.output_rms(length):.3f} mV about the mean over this {1e6 * length:.3g} us record).")


# LEVEL CHECK

def comparator_rms(time, positive, negative, start):
    """rms of the comparator input difference about its mean from start on."""
    if time[-1] <= start:
        raise BenchError("the check ends before its window")
    window = time >= start
    t = time[window]
    difference = positive[window] - negative[window]
    mean = np.trapezoid(difference, t) / (t[-1] - t[0])
    return np.sqrt(np.trapezoid((difference - mean) ** 2, t) / (t[-1] - t[0]))


def check(workdir, header, netlist):
    """rms at the comparator input with the seeded source, and what the .noise run predicts."""
    spectrum = size_noise(workdir, header, netlist)
    noise = workdir / "noise.inc"
    write_source(noise, *noise_source(CHECK_SEED, spectrum, CHECK_STOP),
                 source_comment(spectrum, CHECK_SEED, CHECK_LENGTH))
    run_size_deck(workdir, header, netlist, noise, CHECK_STOP)
    time, positive, negative = trim_sequence.read_columns(
        workdir / "check.txt", ("time", "v(xrx.p2p)", "v(xrx.p2n)"))
    if time[-1] < CHECK_STOP * (1 - 1e-9):
        raise BenchError("the check run ended early")
    return spectrum.output_rms(CHECK_LENGTH), comparator_rms(time, positive, negative, CHECK_SETTLE)


# RUN

def main():
    try:
        header, netlist, workdir, vdd = offset.bench_environment()
        if sys.argv[1:] == ["--check"]:
            predicted, measured = check(workdir, header, netlist)
            print(f"predicted_mv = {1e3 * predicted:.4f}")
            print(f"injected_mv = {1e3 * measured:.4f}")
            print(f"noise_ratio = {measured / predicted:.4f}")
            return 0
        if sys.argv[1:]:
            raise BenchError(f"unknown arguments {sys.argv[1:]}")

        trips, dc_code = offset.dc_search(header, netlist, workdir, vdd)
        spectrum = size_noise(workdir, header, netlist)
        timing = trim_sequence.Timing(ramp=0.0, release=RELEASE)

        # The source's points lie halfway between the clock edges, which fall on its 5 ns grid.
        # A point at an edge cut the step there, and d_cosim stopped one seed on a time
        # reversal when ngspice then rejected the step after the logic had taken the edge.
        def trim_with(seed):
            folder = workdir / f"seed_{seed}"
            folder.mkdir(exist_ok=True)
            noise = folder / "noise.inc"
            times, currents = noise_source(seed, spectrum, timing.stop)
            write_source(noise, times + SAMPLE_STEP / 2, currents,
                         source_comment(spectrum, seed, timing.stop))
            trace = trim_sequence.run(folder, header, netlist, vdd, timing, noise)
            return trim_sequence.trim_steps(trace, vdd, timing)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(trim_with, SEEDS))
    except (BenchError, OSError, ValueError) as error:
        print(f"trim_noise: {error}", file=sys.stderr)
        return 1

    print(f"comparator_noise_mv = {1e3 * spectrum.output_rms():.4f}")
    print(f"dc_code = {dc_code}")
    print(f"dc_trip_mv = {1e3 * trips[dc_code]:.4f}")
    errors = []
    for seed, (code, clocks, steps) in zip(SEEDS, results):
        errors.append(trim_sequence.code_error(code, dc_code))
        print(f"seed {seed}: code {code}, done at clock {clocks}, {errors[-1]} steps off; {trim_sequence.describe(steps)}")
    print(f"seeds = {len(SEEDS)}")
    print(f"code_error_steps = {max(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
