#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from offset import BenchError, crossing, environment, run_ngspice, standard_cells  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
RTL = ROOT / "rtl" / "lm_trim.sv"

# Amplitudes of the walk row, four a decade from 2 uA to 2 mA as the walk bench sweeps them on
# its way to 20 mA, and offsets in both signs across the DAC range at ss_cold, where its step is
# smallest (-6.6 to +6.2 mV).
WALK_LEVELS = [f"{round(2000 * 10 ** (k / 4))}n" for k in range(13)]
TRIM_OFFSETS_MV = [round(-6.0 + 12.0 * k / 19, 3) for k in range(20)]

# GRIDS
# in is swept finely about its rest level and coarsely to the levels of a 20 mA echo; out is
# forced at every level it reaches. The raster covers the excursions of echoes up to 2 mA.
FINE_SPAN = 0.4
FINE_STEP = "4m"
WIDE = "-1.2 3.0 50m"
OUT_LEVELS = np.round(np.arange(0.05, 1.7501, 0.1), 3)
RASTER_LEVELS = np.round(np.arange(0.05, 1.7501, 0.1), 3)
RASTER_SWING = 0.6
RASTER_STEP = 0.002
CHAIN_FINE = "-0.04 0.04 1m"
CHAIN_WIDE = "-0.9 0.9 20m"
DEPTHS = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
SLOPES = [2e8, 5e8, 1e9, 2e9, 5e9, 1e10]
ARM_DEPTHS = [round(0.015 + 0.001 * k, 3) for k in range(46)] + [0.08, 0.1, 0.3, 1.0]

# Measures that a deck expects to fail, where an edge does not come.
EXPECTED = re.compile(r"^Error: measure\s+t_(rise|fall|stop|clear)\b.*$", re.IGNORECASE | re.MULTILINE)


# DECKS

def fill(template, workdir, tokens, name=None):
    """The template with every token replaced, written as name (the template's own name unless
    given); a token left over or missing fails."""
    text = template.read_text()
    for token, value in tokens.items():
        if token not in text:
            raise BenchError(f"{template.name} lacks {token}")
        text = text.replace(token, str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template.name} keeps {left.group(0)}")
    path = workdir / (name or template.name)
    path.write_text(text)
    return path


def with_netlist(deck, workdir, header, netlist, stdcells):
    """A bench deck with the kit's header and the netlist included after its first .param line.
    Its includes of leaf cells are dropped, and $ROOT is written out."""
    lines = deck.read_text().splitlines()
    out = [lines[0]]
    placed = False
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\$ROOT/cells/lm_(?!rx\b)", line):
            continue
        line = line.replace("$ROOT", str(ROOT))
        out.append(line)
        if not placed and line.lstrip().lower().startswith(".param"):
            out += [f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcells}"']
            placed = True
    if not placed:
        raise BenchError(f"{deck.name} has no .param line")
    path = workdir / deck.name
    path.write_text("\n".join(out) + "\n")
    return path


def run_deck(deck, workdir, finished):
    return run_ngspice(deck, workdir, finished, EXPECTED)


def load(path, columns):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} does not hold {columns} columns of numbers")
    return data


def echoed(text, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no {name} in the log")
    return float(match.group(1))


# INPUT NETWORK

def sweep_table(path, levels):
    """Currents into in and out (as the circuit pushes them) on a grid of in by out."""
    data = load(path, 3)
    rows = len(data) // len(levels)
    if rows * len(levels) != len(data) or rows < 2:
        raise BenchError(f"{path} does not split into {len(levels)} levels of out")
    inputs = data[:rows, 0]
    if np.any(np.diff(inputs) <= 0) or not np.allclose(data[:, 0].reshape(len(levels), rows), inputs):
        raise BenchError(f"{path} is not one sweep of in for each level of out")
    return inputs, data[:, 1].reshape(len(levels), rows), -data[:, 2].reshape(len(levels), rows)


def raster_table(path, rest_in):
    """Currents at speed on the raster grid, by level of out. Each run ramps in out and back
    once, and the two passes are averaged, which cancels the charging of the input capacitance."""
    data = load(path, 5)
    runs = np.split(data, np.flatnonzero(np.diff(data[:, 0]) < 0) + 1)
    grid = np.round(np.arange(-RASTER_SWING, RASTER_SWING + RASTER_STEP / 2, RASTER_STEP), 6)
    tables = {}
    for run in runs:
        _, level_in, current_in, current_out, level_out = run.T
        level = float(np.round(np.median(level_out), 3))
        excursion = level_in - rest_in
        sign = 1.0 if excursion.max() > -excursion.min() else -1.0
        rising = np.gradient(level_in) > 0
        passes = []
        for values in (current_in, -current_out):
            both = []
            for part in (rising, ~rising):
                x = excursion[part]
                order = np.argsort(x)
                both.append(np.interp(grid, x[order], values[part][order], left=np.nan, right=np.nan))
            passes.append(0.5 * (both[0] + both[1]))
        entry = tables.setdefault(level, [np.full(grid.size, np.nan), np.full(grid.size, np.nan)])
        side = (np.sign(grid) == sign) | (grid == 0)
        for table, values in zip(entry, passes):
            usable = side & np.isfinite(values)
            table[usable] = values[usable]
    levels = np.array(sorted(tables))
    if levels.shape != RASTER_LEVELS.shape or not np.allclose(levels, RASTER_LEVELS):
        raise BenchError(f"the raster holds levels {levels}, expected {RASTER_LEVELS}")
    q = np.array([tables[level][0] for level in levels])
    p = np.array([tables[level][1] for level in levels])
    for table in (q, p):
        for row in table:
            known = np.isfinite(row)
            if known.sum() < 0.9 * row.size:
                raise BenchError("a raster run covers too little of its range")
            row[~known] = np.interp(grid[~known], grid[known], row[known])
    return grid + rest_in, levels, q, p


def bilinear(axis_x, axis_y, table, x, y):
    i = np.clip(np.searchsorted(axis_x, x) - 1, 0, len(axis_x) - 2)
    j = np.clip(np.searchsorted(axis_y, y) - 1, 0, len(axis_y) - 2)
    a = np.clip((x - axis_x[i]) / (axis_x[i + 1] - axis_x[i]), 0, 1)
    b = np.clip((y - axis_y[j]) / (axis_y[j + 1] - axis_y[j]), 0, 1)
    return ((1 - a) * (1 - b) * table[j, i] + a * (1 - b) * table[j, i + 1]
            + (1 - a) * b * table[j + 1, i] + a * b * table[j + 1, i + 1])


def tia_tables(workdir, rest_in, rest_out, conductances):
    """The static currents of lm_tia, with the clamps' current at speed from the raster. At
    speed the clamp gates follow out through their coupling capacitors and not through their
    diodes, so a clamp conducts more once out has moved. The raster's own difference with out at
    rest, which is the ramps' error alone, is taken off every level."""
    fine_in, fine_q, fine_p = sweep_table(workdir / "static_fine.txt", OUT_LEVELS)
    wide_in, wide_q, wide_p = sweep_table(workdir / "static_wide.txt", OUT_LEVELS)
    below = wide_in < fine_in[0] - 1e-9
    above = wide_in > fine_in[-1] + 1e-9
    axis_in = np.concatenate([wide_in[below], fine_in, wide_in[above]])
    q = np.hstack([wide_q[:, below], fine_q, wide_q[:, above]])
    p = np.hstack([wide_p[:, below], fine_p, wide_p[:, above]])

    raster_in, raster_out, raster_q, _ = raster_table(workdir / "raster.txt", rest_in)
    static_q = np.array([[bilinear(axis_in, OUT_LEVELS, q, x, y) for x in raster_in] for y in raster_out])
    excess = raster_q - static_q
    excess -= np.array([np.interp(rest_out, raster_out, column) for column in excess.T])
    inside = (axis_in >= raster_in[0]) & (axis_in <= raster_in[-1])
    for j, level in enumerate(OUT_LEVELS):
        q[j, inside] += bilinear(raster_in, raster_out, excess, axis_in[inside], level)

    # The grids put the rest point a little off zero current, and their slopes at rest are
    # secants over a grid step, where the raster's error also shows. Both tables are shifted so
    # that the model rests where the transistors do, and their slopes at rest are set to the
    # admittances at speed.
    x = axis_in[np.newaxis, :] - rest_in
    y = OUT_LEVELS[:, np.newaxis] - rest_out
    for table, (along_in, along_out) in ((q, conductances[:2]), (p, conductances[2:])):
        h_in, h_out = 1e-4, 1e-3
        at_rest = bilinear(axis_in, OUT_LEVELS, table, rest_in, rest_out)
        slope_in = (bilinear(axis_in, OUT_LEVELS, table, rest_in + h_in, rest_out)
                    - bilinear(axis_in, OUT_LEVELS, table, rest_in - h_in, rest_out)) / (2 * h_in)
        slope_out = (bilinear(axis_in, OUT_LEVELS, table, rest_in, rest_out + h_out)
                     - bilinear(axis_in, OUT_LEVELS, table, rest_in, rest_out - h_out)) / (2 * h_out)
        table += -at_rest + (along_in - slope_in) * x + (along_out - slope_out) * y
    return axis_in, q, p


def two_port(workdir):
    """Capacitances and the input device's lag from the admittances at rest, fitted from
    20 MHz to 2 GHz, where the slow bias nodes no longer follow."""
    driven_in = load(workdir / "in_driven.txt", 7)
    driven_out = load(workdir / "out_driven.txt", 7)
    frequency = driven_in[:, 0]
    omega = 2 * np.pi * frequency
    y11 = driven_in[:, 1] + 1j * driven_in[:, 2]
    y21 = driven_in[:, 3] + 1j * driven_in[:, 4]
    y12 = driven_out[:, 1] + 1j * driven_out[:, 2]
    y22 = driven_out[:, 3] + 1j * driven_out[:, 4]
    ref = driven_out[:, 5] + 1j * driven_out[:, 6]

    band = (frequency >= 2e7) & (frequency <= 2e9)
    if band.sum() < 5:
        raise BenchError("the admittances hold too few points from 20 MHz to 2 GHz")
    c_miller = -np.median(y12[band].imag / omega[band])
    c_in = np.median(y11[band].imag / omega[band]) - c_miller
    c_out = np.median(y22[band].imag / omega[band]) - c_miller
    gm = abs(y21[0])
    tau_drive = np.median(((gm / (y21[band] + 1j * omega[band] * c_miller)) - 1).imag / omega[band])

    # ref is a low-pass of out with a share of out passed at speed.
    fast = (frequency >= 1e8) & (frequency <= 5e8)
    feedthrough = float(np.median(abs(ref[fast])))
    slow = (frequency >= 1e6) & (frequency <= 3e6)
    low_pass = (1 - feedthrough) / (ref[slow] - feedthrough) - 1
    tau_ref = float(np.median(low_pass.imag / omega[slow]))

    values = dict(c_in=c_in, c_miller=c_miller, c_out=c_out, tau_drive=tau_drive,
                  tau_ref=tau_ref, ref_feedthrough=feedthrough)
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"the admittances give {name} = {value}")

    # Slopes of the currents that the circuit draws from in and pushes into out, against in
    # and out, where the capacitances hardly count yet.
    low = (frequency >= 2e7) & (frequency <= 5e7)
    conductances = (float(np.median(y11[low].real)), float(np.median(y12[low].real)),
                    -float(np.median(y21[low].real)), -float(np.median(y22[low].real)))
    return values, conductances


# CHAIN AND DISCRIMINATOR

def increasing(inputs, outputs):
    order = np.argsort(inputs, kind="stable")
    x, y = inputs[order], outputs[order]
    keep = np.concatenate([[True], np.diff(x) > 1e-9])
    return x[keep], y[keep]


def single_pole(frequency, response, low, high):
    """Time constant from the phase of a response between low and high."""
    band = (frequency >= low) & (frequency <= high)
    phase = -np.angle(response[band])
    if band.sum() < 3 or np.any(phase <= 0):
        raise BenchError("no lagging phase to fit a pole to")
    return float(np.median(np.tan(phase) / (2 * np.pi * frequency[band])))


def corner_frequency(frequency, response):
    """Time constant of the -3 dB point below the response's low-frequency level."""
    magnitude = abs(response)
    below = np.flatnonzero(magnitude < magnitude[0] / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise BenchError("the response never falls 3 dB")
    k = below[0]
    f = np.interp(magnitude[0] / np.sqrt(2), [magnitude[k], magnitude[k - 1]], [frequency[k], frequency[k - 1]])
    return 1 / (2 * np.pi * f)


def chain_tables(workdir):
    fine = load(workdir / "chain_fine.txt", 4)
    wide = load(workdir / "chain_wide.txt", 4)
    data = np.vstack([wide[(wide[:, 0] < fine[0, 0]) | (wide[:, 0] > fine[-1, 0])], fine])
    first_in, first_out = increasing(data[:, 0], data[:, 1])
    second_in, second_out = increasing(data[:, 1], data[:, 2])

    normal = load(workdir / "chain_ac.txt", 5)
    narrow = load(workdir / "chain_ac_trim.txt", 5)
    frequency = normal[:, 0]
    first = normal[:, 1] + 1j * normal[:, 2]
    second = normal[:, 3] + 1j * normal[:, 4]
    tau_first = single_pole(frequency, first, 1e8, 1e9)
    tau_second = single_pole(frequency, second / first, 1e8, 1e9)
    narrow_first = narrow[:, 1] + 1j * narrow[:, 2]
    narrow_second = narrow[:, 3] + 1j * narrow[:, 4]
    tau_second_trim = corner_frequency(narrow[:, 0], narrow_second / narrow_first)

    # The chain trips where the lm_pa2 output difference crosses zero. The comparator's own
    # offset, a few mV there, is under 0.1 mV at the lm_pa1 input and is left out.
    x_trip = crossing(data[:, 0], data[:, 2], 0.0)
    level = 0.0
    return dict(first_in=first_in, first_out=first_out, second_in=second_in, second_out=second_out,
                tau_first=tau_first, tau_second=tau_second, tau_second_trim=tau_second_trim,
                trip=level, x_trip=x_trip)


def comparator_table(text, slopes=SLOPES):
    points = re.findall(r"^point ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(points) != len(DEPTHS) * len(slopes):
        raise BenchError(f"the comparator gave {len(points)} of {len(DEPTHS) * len(slopes)} points")
    values = np.array(points, dtype=float)
    grid = np.full((len(slopes), len(DEPTHS)), np.nan)
    for depth, slope, delay, _ in values:
        grid[slopes.index(min(slopes, key=lambda s: abs(s - slope))),
             DEPTHS.index(min(DEPTHS, key=lambda d: abs(d - depth)))] = delay
    if np.any(np.isnan(grid)):
        raise BenchError("the comparator's points do not cover its grid")
    clear = values[:, 3]
    if np.any(values[:, 2] <= 0) or np.any(clear <= 0):
        raise BenchError("a comparator delay is not positive")
    return grid, float(np.median(clear))


def arm_figures(text, workdir):
    """Threshold between the deepest lobe that does not arm and the shallowest that does; delay
    from the lobe passing the threshold, width, and the coupling's time constant."""
    points = re.findall(r"^point ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(points) != len(ARM_DEPTHS):
        raise BenchError(f"lm_arm gave {len(points)} of {len(ARM_DEPTHS)} points")
    values = np.array(points, dtype=float)
    fired = values[:, 1] > 0
    if fired[0] or not fired[-1] or np.any(np.diff(fired.astype(int)) < 0):
        raise BenchError("arm does not fire from one depth on")
    k = np.flatnonzero(fired)[0]
    threshold = 0.5 * (values[k - 1, 0] + values[k, 0])
    # The lobe falls linearly from 2 ns to -depth at 4 ns.
    crossing = 2e-9 + 2e-9 * threshold / values[fired, 0]
    delay = float(np.median(values[fired, 1] - crossing))
    width = float(np.median(values[fired, 2] - values[fired, 1]))
    coupling = load(workdir / "arm_coupling.txt", 2)
    tau = corner_frequency(coupling[::-1, 0], coupling[::-1, 1])
    return dict(arm_threshold=threshold, arm_delay=delay, arm_width=width, tau_arm=tau)


def dac_offsets(text):
    """Offsets in V that each code adds at the lm_pa1 input, from pa_dac's printed table."""
    block = re.search(r"Index\s+offsets\s*\n-+\n(.*?)(?:\n\s*\n|\Z)", text, re.DOTALL)
    if not block:
        raise BenchError("pa_dac printed no offsets")
    rows = re.findall(r"^(\d+)\s+([-+0-9.eE]+)\s*$", block.group(1), re.MULTILINE)
    if [int(code) for code, _ in rows] != list(range(32)):
        raise BenchError("pa_dac's offsets are not the 32 codes in order")
    return 1e-3 * np.array([float(value) for _, value in rows])


# PARAMETER FILE

def write_parameters(path, scalars, vectors, grids):
    with open(path, "w") as out:
        out.write("")
        for name, value in scalars.items():
            out.write(f"scalar {name} {value:.9e}\n")
        for name, values in vectors.items():
            out.write(f"vector {name} {len(values)} " + " ".join(f"{v:.9e}" for v in values) + "\n")
        for name, values in grids.items():
            flat = np.asarray(values).ravel()
            out.write(f"grid {name} {flat.size} " + " ".join(f"{v:.9e}" for v in flat) + "\n")


# MODEL RUNS

def icarus(workdir, bench, image_name):
    image = (workdir / image_name).resolve()
    command = ["iverilog", "-g2012", "-o", str(image), str(MODEL / "lm_rx_model.sv"), str(RTL), str(MODEL / bench)]
    result = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}")
    return image


def vvp(image, workdir, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout):
        raise BenchError(f"vvp {' '.join(arguments)} failed:\n{result.stdout}")
    return result.stdout


def model_delays(workdir, parameters, levels, offset_mv=0.0, workers=1):
    image = (workdir / "walk.vvp").resolve()
    if not image.is_file():
        icarus(workdir, "lm_rx_walk_tb.sv", image.name)

    def one(level):
        amplitude = float(level[:-1]) * 1e-9
        text = vvp(image, workdir, f"+lm_rx_params={parameters}", f"+amplitude={amplitude:.6e}",
                   f"+lm_rx_offset_mv={offset_mv:.6f}")
        match = re.search(r"^delay_ps = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not match and "unmarked" not in text:
            raise BenchError(f"the walk bench gave no result at {level}:\n{text}")
        return float(match.group(1)) if match else None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(levels, pool.map(one, levels)))


def fine_levels():
    """Nine amplitudes a decade from 2 uA to 20 mA, named in nA like the walk bench's."""
    return [f"{round(2000 * 10 ** (k / 9))}n" for k in range(37)]


def read_offsets(path):
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise BenchError(f"{path}:{number}: {line!r} is no offset") from None
    if not values:
        raise BenchError(f"{path} holds no offsets")
    return values


def model_trim(workdir, parameters, offsets_mv, trim_only=False):
    image = icarus(workdir, "lm_rx_trim_tb.sv", "trim.vvp")
    listing = workdir / "offsets.txt"
    listing.write_text("".join(f"{offset}\n" for offset in offsets_mv))
    extra = ["+lm_rx_trim_only"] if trim_only else []
    text = vvp(image, workdir, f"+lm_rx_params={parameters}", f"+offsets={listing}", *extra)
    codes = re.findall(r"^trimmed ([-+0-9.eE]+) (\d+)$", text, re.MULTILINE)
    if len(codes) != len(offsets_mv):
        raise BenchError(f"the trim bench trimmed {len(codes)} of {len(offsets_mv)} offsets:\n{text}")
    return [int(code) for _, code in codes]


def transistor_delays(text, levels):
    """Delays that the walk deck prints by level, None where it names the level unmarked."""
    delays = {}
    for level in levels:
        match = re.search(rf"^delay_ps_{level} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if match:
            delays[level] = float(match.group(1))
        elif re.search(rf"^no stop edge at {level}\s*$", text, re.MULTILINE):
            delays[level] = None
        else:
            raise BenchError(f"the walk deck printed nothing at {level}")
    return delays


# FIGURES

def walk_error(model, transistors, levels):
    """Largest difference of walk, each delay taken from that of the smallest echo."""
    if any(model[level] is None or transistors[level] is None for level in levels):
        raise BenchError("an echo is unmarked, so walk cannot be compared")
    reference = levels[0]
    return max(abs((model[level] - model[reference]) - (transistors[level] - transistors[reference]))
               for level in levels)


def trim_residuals(offsets_mv, codes, dac, x_trip):
    """Offset left at the lm_pa1 input after trim, in mV."""
    return [offset + 1e3 * (dac[code] - dac[16] - x_trip) for offset, code in zip(offsets_mv, codes)]


# BLOCK RUNS

def rest_levels(workdir, common):
    """in and out at rest, with the admittances there left for two_port."""
    text = run_deck(fill(BENCHES / "model_tia_ac.sp", workdir, common), workdir, "admittances written")
    return echoed(text, "rest_in"), echoed(text, "rest_out")


def chain_run(workdir, common, stdcells, rest_out, wide=CHAIN_WIDE):
    """The chain's tables and poles, and the comparator's common mode."""
    tokens = dict(common, **{"@STDCELLS@": stdcells, "@REST_OUT@": f"{rest_out:.6f}",
                             "@FINE@": CHAIN_FINE, "@WIDE@": wide})
    run_deck(fill(BENCHES / "model_chain.sp", workdir, tokens), workdir, "chain written")
    return chain_tables(workdir), float(np.median(load(workdir / "chain_fine.txt", 4)[:, 3]))


def comparator_run(workdir, common, stdcells, common_mode, slopes=SLOPES, name=None):
    """Delay of stop over DEPTHS and slopes; a name of its own lets runs share the folder."""
    tokens = dict(common, **{"@STDCELLS@": stdcells, "@COMMON@": f"{common_mode:.6f}",
                             "@DEPTHS@": " ".join(f"{d:g}" for d in DEPTHS),
                             "@SLOPES@": " ".join(f"{s:g}" for s in slopes)})
    tokens.pop("@WORK@")
    text = run_deck(fill(BENCHES / "model_comparator.sp", workdir, tokens, name), workdir, "points written")
    return comparator_table(text, slopes)


def dac_run(workdir, header, netlist, stdcells):
    text = run_deck(with_netlist(BENCHES / "pa_dac.sp", workdir, header, netlist, stdcells),
                    workdir, "step_min_mv")
    return dac_offsets(text)


# STREAMS
# Two streams share the work. The network's operating point comes first, since the chain is
# driven about the rest level of out.

def network_and_arm(workdir, common, stdcells, rest_in, rest_out, conductances, common_mode):
    tokens = dict(common, **{
        "@FINE_SPAN@": FINE_SPAN, "@FINE_STEP@": FINE_STEP, "@WIDE@": WIDE,
        "@LEVELS_DC@": "0.05 1.75 0.1",
        "@LEVELS@": " ".join(f"{level:g}" for level in RASTER_LEVELS),
        "@SWINGS@": f"{RASTER_SWING:g} {-RASTER_SWING:g}"})
    (workdir / "raster.txt").unlink(missing_ok=True)
    text = run_deck(fill(BENCHES / "model_tia.sp", workdir, tokens), workdir, "raster written")
    if abs(echoed(text, "rest_in") - rest_in) > 1e-3 or abs(echoed(text, "rest_out") - rest_out) > 1e-3:
        raise BenchError("lm_tia rests at other levels with and without its load")
    axis_in, tia_q, tia_p = tia_tables(workdir, rest_in, rest_out, conductances)

    delay_grid, clear_delay = comparator_run(workdir, common, stdcells, common_mode)

    tokens = dict(common, **{"@STDCELLS@": stdcells, "@COMMON@": f"{common_mode:.6f}",
                             "@DEPTHS@": " ".join(f"{d:g}" for d in ARM_DEPTHS), "@LENGTH@": "60n"})
    text = run_deck(fill(BENCHES / "model_arm.sp", workdir, tokens), workdir, "points written")
    return axis_in, tia_q, tia_p, delay_grid, clear_delay, arm_figures(text, workdir)


def dac_and_walk(workdir, header, netlist, stdcells, transistors):
    dac = dac_run(workdir, header, netlist, stdcells)
    walk = None
    if transistors:
        walk = run_deck(with_netlist(BENCHES / "walk.sp", workdir, header, netlist, stdcells),
                        workdir, "unmarked =")
    return dac, walk


def main():
    # The transistors' walk is simulated again only at the corners named here. Elsewhere the
    # walk bench has it, and the model's delays are printed alone.
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", nargs="*", default=[], metavar="CORNER")
    parser.add_argument("--fine", action="store_true", help="also walk in fine steps to 20 mA")
    parser.add_argument("--offsets", metavar="FILE", help="also walk with each residual offset in mV")
    arguments = parser.parse_args()
    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        workdir = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        compare = environment("SIGNOFF_CORNER") in arguments.transistors
        workdir.mkdir(parents=True, exist_ok=True)
        stdcells = workdir / "stdcells.spice"
        stdcells.write_text(standard_cells(netlist.read_text(), header.read_text()))
        common = {"@HEADER@": header, "@NETLIST@": netlist, "@WORK@": workdir}

        # BLOCK RUNS
        rest_in, rest_out = rest_levels(workdir, common)
        network, conductances = two_port(workdir)
        chain, common_mode = chain_run(workdir, common, stdcells, rest_out)
        with ThreadPoolExecutor(max_workers=2) as pool:
            first = pool.submit(network_and_arm, workdir, common, stdcells, rest_in, rest_out,
                                conductances, common_mode)
            second = pool.submit(dac_and_walk, workdir, header, netlist, stdcells, compare)
            axis_in, tia_q, tia_p, delay_grid, clear_delay, arm = first.result()
            dac, walk_text = second.result()

        # PARAMETERS
        parameters = workdir / "lm_rx_model.txt"
        scalars = dict(rest_in=rest_in, rest_out=rest_out, **network,
                       tau_first=chain["tau_first"], tau_second=chain["tau_second"],
                       tau_second_trim=chain["tau_second_trim"], trip=chain["trip"],
                       clear_delay=clear_delay, **arm)
        vectors = dict(tia_in=axis_in, tia_out=OUT_LEVELS, first_in=chain["first_in"],
                       first_out=chain["first_out"], second_in=chain["second_in"],
                       second_out=chain["second_out"], depth=DEPTHS, slope=SLOPES, dac=dac)
        write_parameters(parameters, scalars, vectors, dict(tia_q=tia_q, tia_p=tia_p, delay=delay_grid))

        # MODEL AGAINST TRANSISTORS
        model = model_delays(workdir, parameters, WALK_LEVELS, workers=2)
        transistors = transistor_delays(walk_text, WALK_LEVELS) if compare else None

        # RECORDED RUNS
        fine = model_delays(workdir, parameters, fine_levels(), workers=4) if arguments.fine else None
        trimmed = []
        if arguments.offsets:
            for offset_mv in read_offsets(arguments.offsets):
                trimmed.append((offset_mv, model_delays(workdir, parameters, WALK_LEVELS, offset_mv, workers=4)))
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for level in WALK_LEVELS:
        if model[level] is not None:
            print(f"model_delay_ps_{level} = {model[level]:.2f}")
        if transistors and transistors[level] is not None:
            print(f"transistor_delay_ps_{level} = {transistors[level]:.2f}")
    marked = [model[level] for level in WALK_LEVELS if model[level] is not None]
    print(f"model_unmarked = {len(WALK_LEVELS) - len(marked)}")
    if len(marked) == len(WALK_LEVELS):
        print(f"model_walk_pp_ps = {max(marked) - min(marked):.2f}")
    if transistors:
        try:
            print(f"walk_error_ps = {walk_error(model, transistors, WALK_LEVELS):.2f}")
            print(f"delay_error_ps = {max(abs(model[l] - transistors[l]) for l in WALK_LEVELS):.2f}")
        except BenchError as error:
            print(f"model: {error}", file=sys.stderr)

    if fine:
        for level, delay in fine.items():
            print(f"fine_delay_ps_{level} = {delay:.2f}" if delay is not None else f"fine echo {level} unmarked")
        narrow = [fine[level] for level in fine_levels()[:28]]
        print(f"fine_unmarked = {sum(delay is None for delay in fine.values())}")
        if None not in narrow:
            print(f"fine_walk_pp_ps = {max(narrow) - min(narrow):.2f}")
        if None not in fine.values():
            print(f"fine_walk_wide_pp_ps = {max(fine.values()) - min(fine.values()):.2f}")
    if trimmed:
        worst, unmarked = 0.0, 0
        for offset_mv, delays in trimmed:
            marked = [delay for delay in delays.values() if delay is not None]
            unmarked += len(delays) - len(marked)
            walk = max(marked) - min(marked) if marked else float("nan")
            worst = max(worst, walk)
            print(f"residual {offset_mv:+.3f} mV: walk {walk:.1f} ps, {len(delays) - len(marked)} unmarked")
        print(f"trimmed_unmarked = {unmarked}")
        print(f"trimmed_walk_pp_ps = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
