#!/usr/bin/env python3
"""Plots of the datasheet from the benches' output of one signoff run:
python3 scripts/datasheet_plots.py build/signoff/linmark doc. Needs matplotlib."""
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green",
           "ff_hot": "tab:orange"}
LIMIT_COLOUR = "tab:purple"  # apart from every corner's colour

# LIMITS
WALK_LIMIT_PS = 250
WALK_RANGE = (2e-6, 2e-3)
WIDE_RANGE = (2e-6, 20e-3)
NOISE_LIMIT_NA = 150
NOISE_BAND = (10e6, 1e9)
OFFSET_RANGE_MV = 6.0      # untrimmed offset the DAC must cover, 30 samples at ss_cold


class PlotError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


def delays(text, prefix):
    found = re.findall(rf"^{prefix}(\d+)n = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise PlotError(f"no {prefix} figures")
    pairs = sorted((float(level) * 1e-9, float(value)) for level, value in found)
    return np.array(pairs).T


def figure_of(text, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"no {name} figure")
    return float(match.group(1))


def relative_walk(amplitude, delay, low=WALK_RANGE[0], high=WALK_RANGE[1]):
    """Delays less the earliest delay within low to high, so that the walk limit is one line."""
    inside = (amplitude >= low * (1 - 1e-9)) & (amplitude <= high * (1 + 1e-9))
    if not np.any(inside):
        raise PlotError("no amplitude within the walk range")
    return delay - np.min(delay[inside])


def cumulative_noise(frequency, density, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Frequencies within low to high and the rms noise integrated from low up to each of them,
    by the trapezoid rule on the power density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise PlotError("the noise spectrum is not a rising list of frequencies")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise PlotError("the noise spectrum does not cover the band")
    f, power = frequency[band], density[band] ** 2
    steps = 0.5 * (power[1:] + power[:-1]) * np.diff(f)
    return f, np.sqrt(np.concatenate(([0.0], np.cumsum(steps))))


# PLOTS

def walk_plot(plt, run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        amplitude, delay = delays(read(run / "spec" / "walk" / corner / "run.log"), "delay_ps_")
        axes.semilogx(amplitude, relative_walk(amplitude, delay), "o-", markersize=3,
                      color=COLOURS[corner], label=corner)
    axes.hlines(WALK_LIMIT_PS, *WALK_RANGE, colors=LIMIT_COLOUR, linestyles="-",
                label="walk limit, 2 uA to 2 mA")
    axes.hlines(WALK_LIMIT_PS, WALK_RANGE[1], WIDE_RANGE[1], colors=LIMIT_COLOUR, linestyles="--",
                label="stretch, to 20 mA at tt")
    axes.set_xlabel("echo amplitude (A)")
    axes.set_ylabel("stop delay less the earliest (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "walk.png", dpi=110)


def dac_plot(plt, run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        text = read(run / "spec" / "pa_dac" / corner / "run.log")
        block = re.search(r"Index\s+offsets\s*\n-+\n(.*?)(?:\n\s*\n|\Z)", text, re.DOTALL)
        if not block:
            raise PlotError(f"pa_dac at {corner} printed no offsets")
        rows = np.array(re.findall(r"^(\d+)\s+([-+0-9.eE]+)\s*$", block.group(1), re.MULTILINE), dtype=float)
        axes.plot(rows[:, 0], rows[:, 1], ".-", color=COLOURS[corner], label=corner)
    axes.hlines([-OFFSET_RANGE_MV, OFFSET_RANGE_MV], 0, 31, colors=LIMIT_COLOUR, linestyles="--",
                label="untrimmed offset to cover")
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset at the lm_pa1 input (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "dac.png", dpi=110)


def noise_plot(plt, run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        folder = run / "spec" / "noise" / corner
        path = folder / "noise_spectrum.txt"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        data = np.loadtxt(path, ndmin=2)
        zt_ohm = 1e3 * figure_of(read(folder / "run.log"), "zt_peak_kohm")
        frequency, rms = cumulative_noise(data[:, 0], data[:, 1])
        axes.semilogx(frequency, 1e9 * rms / zt_ohm, color=COLOURS[corner], label=corner)
    axes.hlines(NOISE_LIMIT_NA, *NOISE_BAND, colors=LIMIT_COLOUR, label="noise limit")
    axes.set_xlabel("upper end of the band from 10 MHz (Hz)")
    axes.set_ylabel("noise over peak transimpedance (nA rms)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=110)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        walk_plot(plt, run, out)
        dac_plot(plt, run, out)
        noise_plot(plt, run, out)
    except (PlotError, OSError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
