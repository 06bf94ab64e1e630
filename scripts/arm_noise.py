#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import offset
import trim_noise
import trim_sequence
from late_arm import falling_edges, rising_edges
from offset import BenchError

ROOT = Path(__file__).resolve().parent.parent
SIZE_DECK = ROOT / "benches" / "arm_noise_ac.sp"
DECK = ROOT / "benches" / "arm_noise.sp"

# In normal mode the noise at the comparator input lies mostly between 1 MHz and 1 GHz (8.0 of
# 8.9 mV rms at tt), three fifths of it below 10 MHz, and what lies below 1 MHz hardly moves
# within a run. ngspice cuts its step after every point of the source, so the slow band has
# points 5 ns apart from the start, long enough for ref and the lm_arm coupling to carry it,
# and the fast band points 0.25 ns apart only from shortly before the echo. Each band is
# shaped as in trim_noise, within its own range.
SLOW_BAND = (1e6, 50e6)
SLOW_STEP = 5e-9
SLOW_RECORD = 2 ** 9            # 2.56 us, 0.39 MHz apart
FAST_BAND = (50e6, 1e9)
FAST_STEP = 0.25e-9
FAST_RECORD = 2 ** 10           # 256 ns, 3.9 MHz apart
BAND = (SLOW_BAND[0], FAST_BAND[1])

ECHO = 1e-6
AMPLITUDE = 2e-6
FAST_LEAD = 45e-9               # the fast band starts this long before the echo
LEVEL_LENGTH = 30e-9            # the level check takes this stretch before the echo
RUN_AFTER_ECHO = 70e-9
MAX_STEP = "5n"
ARM_MARGIN = 10e-9              # arm must fall this long before the run ends
MARK_WINDOW = trim_sequence.MARK_WINDOW

SEEDS = range(1, 11)
WORKERS = 5
RATIO_RANGE = (0.8, 1.25)

COLUMNS = ("time", "v(stop)", "v(arm)", "v(xrx.p2p)", "v(xrx.p2n)", "v(xrx.xtcomp.cmp)")


# SIZING

def size_noise(workdir, header, netlist):
    """Frequency and densities of the normal-mode .noise run."""
    deck = offset.write_deck(workdir, header, netlist, SIZE_DECK, (("@RECEIVER@", trim_sequence.RECEIVER),))
    (workdir / "spectrum.txt").unlink(missing_ok=True)
    offset.run_ngspice(deck, workdir, "spectrum written")
    return trim_sequence.read_columns(workdir / "spectrum.txt", ("frequency", "onoise_spectrum", "inoise_spectrum"))


def two_rate_source(seed, columns, length, fast_start):
    """Seeded current with the input-referred spectrum over BAND: the slow band over the whole
    run and the fast band added from fast_start on, each from its own stream of the seed."""
    slow_seed, fast_seed = np.random.SeedSequence(seed).spawn(2)
    slow_times, slow = trim_noise.noise_source(slow_seed, trim_noise.Spectrum(*columns, band=SLOW_BAND),
                                               length, SLOW_STEP, SLOW_RECORD)
    fast_times, fast = trim_noise.noise_source(fast_seed, trim_noise.Spectrum(*columns, band=FAST_BAND),
                                               length - fast_start, FAST_STEP, FAST_RECORD)
    fast_times = fast_times + fast_start
    before = slow_times < fast_start
    times = np.concatenate((slow_times[before], fast_times))
    currents = np.concatenate((slow[before], np.interp(fast_times, slow_times, slow) + fast))
    return times, currents


def source_comment(spectrum, seed):
    low, high = spectrum.band
    return (f"Seed {seed}: the input-referred noise of the normal-mode .noise run, {low:.3g} to {high:.3g} Hz,",
            f"which gives {1e3 * spectrum.output_rms():.3f} mV rms at the timing-comparator input.",
            f"Points {1e9 * SLOW_STEP:.3g} ns apart, and {1e9 * FAST_STEP:.3g} ns apart from "
            f"{1e9 * (ECHO - FAST_LEAD):.4g} ns on.")


# SEEDS

def stop_time():
    return ECHO + RUN_AFTER_ECHO


def run_seed(folder, header, netlist, columns, seed):
    """One echo with the seed's noise; returns the trace by column."""
    noise = folder / "noise.inc"
    length = stop_time()
    trim_noise.write_source(noise, *two_rate_source(seed, columns, length, ECHO - FAST_LEAD),
                            source_comment(trim_noise.Spectrum(*columns, band=BAND), seed))
    tokens = (("@ECHO@", f"{ECHO:.6e}"), ("@AMP@", f"{AMPLITUDE:.6e}"), ("@NOISE@", noise),
              ("@RECEIVER@", trim_sequence.RECEIVER), ("@STOP@", f"{length:.6e}"), ("@MAX_STEP@", MAX_STEP))
    deck = offset.write_deck(folder, header, netlist, DECK, tokens)
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    offset.run_ngspice(deck, folder, "arm noise run done")
    result = trim_sequence.read_columns(trace, COLUMNS)
    if result[0][-1] < length * (1 - 1e-9):
        raise BenchError(f"{trace} ends at {result[0][-1]:.4e} s, before {length:.4e} s")
    return dict(zip(COLUMNS, result))


# EDGES

def stop_edges(trace, vdd, onset, end):
    """The mark of one echo and every other stop edge of the run.

    Returns whether a stop edge falls within the mark window, the number of other stop edges
    (before the echo, a second one in the window, in the arm window after the mark, or later),
    the delay of the mark, the number of rising cmp edges while arm was high after it, and the
    arm width. arm must have fallen again well before the end of the run."""
    time = trace["time"]
    half = 0.5 * vdd
    if time[0] > 0 or time[-1] < end * (1 - 1e-9) or not time[0] < onset < end:
        raise BenchError("the run does not cover the echo and the arm window after it")
    stops = rising_edges(time, trace["v(stop)"], half)
    arm_rises = rising_edges(time, trace["v(arm)"], half)
    arm_falls = falling_edges(time, trace["v(arm)"], half)
    if trace["v(arm)"][-1] > half or (arm_falls.size and arm_falls[-1] > end - ARM_MARGIN):
        raise BenchError(f"arm is still high within {1e9 * ARM_MARGIN:.3g} ns of the end of the run")

    marks = stops[(stops >= onset) & (stops <= onset + MARK_WINDOW)]
    marked = marks.size > 0
    others = stops.size - (1 if marked else 0)
    delay = marks[0] - onset if marked else None

    cmp_edges = 0
    width = None
    armed = arm_rises[arm_rises >= onset]
    if armed.size:
        falls = arm_falls[arm_falls > armed[0]]
        width = falls[0] - armed[0]
        if marked:
            cmps = rising_edges(time, trace["v(xrx.xtcomp.cmp)"], half)
            cmp_edges = int(np.count_nonzero((cmps > marks[0]) & (cmps < falls[0])))
    return marked, others, delay, cmp_edges, width


# LEVEL CHECK

def comparator_level(trace):
    """rms of the comparator input difference about its mean over the stretch before the echo."""
    keep = trace["time"] <= ECHO
    return trim_noise.comparator_rms(trace["time"][keep], trace["v(xrx.p2p)"][keep], trace["v(xrx.p2n)"][keep],
                                     ECHO - LEVEL_LENGTH)


def level_ratio(levels, predicted):
    """rms over all seeds' stretches and its ratio to .noise; outside RATIO_RANGE the source is wrong."""
    injected = np.sqrt(np.mean(np.square(levels)))
    ratio = injected / predicted
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise BenchError(f"the injected noise gives {1e3 * injected:.3f} mV rms at the comparator input "
                         f"against {1e3 * predicted:.3f} mV from .noise")
    return injected, ratio


# RUN

def main():
    parser = argparse.ArgumentParser(description="stop edges of a 2 uA echo with seeded noise at in")
    parser.add_argument("--workers", type=int, default=WORKERS)
    try:
        arguments = parser.parse_args()
        header, netlist, workdir, vdd = offset.bench_environment()
        columns = size_noise(workdir, header, netlist)
        spectrum = trim_noise.Spectrum(*columns, band=BAND)

        def one(seed):
            folder = workdir / f"seed_{seed}"
            folder.mkdir(exist_ok=True)
            trace = run_seed(folder, header, netlist, columns, seed)
            return stop_edges(trace, vdd, ECHO, stop_time()), comparator_level(trace)

        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            results = list(pool.map(one, SEEDS))

        predicted = spectrum.output_rms(LEVEL_LENGTH)
        injected, ratio = level_ratio([level for _, level in results], predicted)
    except (BenchError, OSError, ValueError) as error:
        print(f"arm_noise: {error}", file=sys.stderr)
        return 1

    marked = 0
    extra = 0
    window_edges = 0
    for seed, ((seed_marked, others, delay, cmp_edges, width), level) in zip(SEEDS, results):
        marked += seed_marked
        extra += others
        window_edges += cmp_edges
        mark = f"mark at {1e12 * delay:.1f} ps" if seed_marked else "no mark"
        arm = f"arm {1e9 * width:.1f} ns" if width is not None else "not armed"
        print(f"seed {seed}: {mark}, {others} other stop edges, {cmp_edges} cmp edges after the mark, "
              f"{arm}, {1e3 * level:.3f} mV rms before the echo")
    print(f"predicted_mv = {1e3 * predicted:.4f}")
    print(f"injected_mv = {1e3 * injected:.4f}")
    print(f"noise_ratio = {ratio:.4f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"marked = {marked}")
    print(f"cmp_edges = {window_edges}")
    print(f"extra_edges = {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
