#!/usr/bin/env python3
"""Plots of the datasheet from the benches' output of one signoff run:
python3 scripts/datasheet_plots.py build/signoff/linmark doc. Needs matplotlib."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def read(path):
    if not path.is_file():
        sys.exit(f"{path} is missing")
    return path.read_text(errors="replace")


def delays(text, prefix):
    found = re.findall(rf"^{prefix}(\d+)n = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        sys.exit(f"no {prefix} figures")
    pairs = sorted((float(level) * 1e-9, float(value)) for level, value in found)
    return np.array(pairs).T


def walk_plot(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        amplitude, delay = delays(read(run / "spec" / "walk" / corner / "run.log"), "delay_ps_")
        axes.semilogx(amplitude, delay, "o-", color=COLOURS[corner], label=f"{corner} transistors")
        amplitude, delay = delays(read(run / "spec" / "model" / corner / "command.log"), "model_delay_ps_")
        axes.semilogx(amplitude, delay, "x--", color=COLOURS[corner], label=f"{corner} model")
    axes.set_xlabel("echo amplitude (A)")
    axes.set_ylabel("stop after echo onset (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "walk.png", dpi=110)


def dac_plot(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        text = read(run / "spec" / "pa_dac" / corner / "run.log")
        block = re.search(r"Index\s+offsets\s*\n-+\n(.*?)(?:\n\s*\n|\Z)", text, re.DOTALL)
        if not block:
            sys.exit(f"pa_dac at {corner} printed no offsets")
        rows = np.array(re.findall(r"^(\d+)\s+([-+0-9.eE]+)\s*$", block.group(1), re.MULTILINE), dtype=float)
        axes.plot(rows[:, 0], rows[:, 1], ".-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset at the lm_pa1 input (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "dac.png", dpi=110)


def noise_plot(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        path = run / "spec" / "noise" / corner / "noise_spectrum.txt"
        data = np.loadtxt(path) if path.is_file() else sys.exit(f"{path} is missing")
        axes.loglog(data[:, 0], 1e9 * data[:, 1], color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at the comparator input (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=110)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    walk_plot(run, out)
    dac_plot(run, out)
    noise_plot(run, out)


if __name__ == "__main__":
    main()
