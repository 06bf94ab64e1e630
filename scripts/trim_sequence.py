from dataclasses import dataclass
from pathlib import Path

import numpy as np

import offset
from late_arm import falling_edges, rising_edges
from offset import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_sequence.sp"
RECEIVER = ROOT / "cells" / "lm_rx.spice"
LOGIC = ROOT / "build" / "lm_trim.vvp"

CODES = offset.CODES
CLOCK_PERIOD = 100e-9
CLOCK_DELAY = 50e-9        # first clock edge after the reset release
# ref follows the step that out takes at the reset release (up to 50 mV) with about 250 ns,
# which at 0.5 us still moved the first decision by 2 to 3 trim steps. The request therefore
# waits 2 us, off the clock edges.
TRIM_DELAY = 2.02e-6
TRIM_LENGTH = 1.1e-6
ECHO_DELAY = 400e-9        # echo after trim falls
QUIET_BEFORE = 300e-9      # no stop edge this long before an echo
MARK_WINDOW = 10e-9
RUN_AFTER_ECHO = 50e-9
RUN_AFTER_DONE = 120e-9    # a run without an echo ends this long after done is due
CLOCKS_TO_DONE = 8
SAMPLE_DELAY = 40e-9       # code read this long after a clock edge
BIT_MARGIN = 0.2           # a code line must lie within this share of the supply from a rail

COLUMNS = ("time", "v(clk)", "v(trim)", "v(settle)", "v(done)", "v(code4)", "v(code3)", "v(code2)",
           "v(code1)", "v(code0)", "v(stop)", "v(arm)", "v(in)", "v(xrx.out)", "v(xrx.ref)", "v(vdd)")


@dataclass(frozen=True)
class Timing:
    ramp: float                 # supply ramp; zero starts from the operating point
    release: float              # rst_n rises
    echo_amplitude: float = 0.0

    @property
    def clock(self):
        return self.release + CLOCK_DELAY

    @property
    def trim(self):
        return self.release + TRIM_DELAY

    @property
    def trim_end(self):
        return self.trim + TRIM_LENGTH

    @property
    def echo(self):
        return self.trim_end + ECHO_DELAY if self.echo_amplitude > 0 else None

    @property
    def stop(self):
        if self.echo is not None:
            return self.echo + RUN_AFTER_ECHO
        done_due = self.clock + np.ceil((self.trim - self.clock) / CLOCK_PERIOD) * CLOCK_PERIOD \
            + (CLOCKS_TO_DONE - 1) * CLOCK_PERIOD
        return done_due + RUN_AFTER_DONE


# RUN

def run(workdir, header, netlist, vdd, timing, noise=None):
    """Runs the sequence and returns its trace; noise is an include with a source at in."""
    if noise is None:
        noise = workdir / "no_noise.inc"
        noise.write_text("* no noise source\n")
    from_ramp = timing.ramp > 0
    echo = timing.echo if timing.echo is not None else 1.0
    tokens = (
        ("@VDD_START@", 0 if from_ramp else vdd),
        ("@RAMP@", f"{timing.ramp:.6e}" if from_ramp else "1n"),
        ("@RELEASE@", f"{timing.release:.6e}"),
        ("@CLOCK@", f"{timing.clock:.6e}"),
        ("@TRIM@", f"{timing.trim:.6e}"),
        ("@TRIM_END@", f"{timing.trim_end:.6e}"),
        ("@ECHO@", f"{echo:.6e}"),
        ("@AMP@", f"{timing.echo_amplitude:.6e}"),
        ("@NOISE@", noise),
        ("@RECEIVER@", RECEIVER),
        ("@LOGIC@", LOGIC.name),
        ("@STEP@", "1n"),
        ("@STOP@", f"{timing.stop:.6e}"),
        ("@MAX_STEP@", "0.5u" if from_ramp else "10n"),
        ("@UIC@", "uic" if from_ramp else ""),
    )
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing, make rtl builds it")
    # ngspice lowers the case of a model's string parameters, so the logic image is named from
    # the run folder, where a link stands for it, and never by a path that may hold capitals.
    link = workdir / LOGIC.name
    if not link.is_symlink():
        link.symlink_to(LOGIC)
    deck = offset.write_deck(workdir, header, netlist, DECK, tokens)
    trace = workdir / "trace.txt"
    trace.unlink(missing_ok=True)
    offset.run_ngspice(deck, workdir, "trim sequence done")
    return read_trace(trace, timing.stop)


def read_trace(path, stop):
    """Columns of the sequence's wrdata file by vector name; the run must reach stop."""
    columns = read_columns(path, COLUMNS)
    if columns[0][-1] < stop * (1 - 1e-9):
        raise BenchError(f"{path} ends at {columns[0][-1]:.4e} s, before {stop:.4e} s")
    return dict(zip(COLUMNS, columns))


def read_columns(path, names):
    """Columns of a wrdata file with vector names, which must be exactly names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise BenchError(f"{path} does not start with the columns {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(np.isfinite(values)):
            raise BenchError(f"{path}:{number}: expected {len(names)} numbers, found {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path} does not rise in its first column")
    return data.T


# TRIM

def code_at(trace, when, vdd):
    """Trim code on the code lines at a time; a line between the rails fails."""
    code = 0
    for bit in range(4, -1, -1):
        level = np.interp(when, trace["time"], trace[f"v(code{bit})"])
        if BIT_MARGIN * vdd < level < (1 - BIT_MARGIN) * vdd:
            raise BenchError(f"code{bit} is at {level:.3f} V at {1e6 * when:.4f} us")
        code = 2 * code + int(level > 0.5 * vdd)
    return code


def trim_steps(trace, vdd, timing):
    """Code after each clock edge from the trim request until done, and stop just before it."""
    time = trace["time"]
    half = 0.5 * vdd
    edges = rising_edges(time, trace["v(clk)"], half)
    edges = edges[edges > timing.trim]
    dones = rising_edges(time, trace["v(done)"], half)
    dones = dones[dones > timing.trim]
    if dones.size == 0:
        raise BenchError("done never rose after the trim request")
    done = dones[0]
    if np.any(falling_edges(time, trace["v(done)"], half) > done):
        raise BenchError("done fell again after the trim")

    edges = edges[edges < done]
    if edges.size == 0:
        raise BenchError("done rose before any clock edge of the trim")
    steps = [(edge, np.interp(edge - 1e-9, time, trace["v(stop)"]) > half,
              code_at(trace, edge + SAMPLE_DELAY, vdd)) for edge in edges]

    final = code_at(trace, done + SAMPLE_DELAY, vdd)
    held = code_at(trace, time[-1], vdd)
    if held != final:
        raise BenchError(f"the code moved from {final} to {held} after done")
    return final, edges.size, steps


def code_error(code, dc_code):
    """Distance in steps between the trimmed code and the DC search's code."""
    for value in (code, dc_code):
        if not (isinstance(value, (int, np.integer)) and 0 <= value < CODES):
            raise BenchError(f"{value!r} is no trim code")
    return abs(int(code) - int(dc_code))


# ECHO

def echo_mark(trace, vdd, onset):
    """Whether stop rises once within the window after onset and never shortly before, and when."""
    time = trace["time"]
    if time[0] > onset - QUIET_BEFORE or time[-1] < onset + MARK_WINDOW:
        raise BenchError("the run does not cover the echo and the stretch before it")
    stops = rising_edges(time, trace["v(stop)"], 0.5 * vdd)
    stops = stops[stops >= onset - QUIET_BEFORE]
    early = stops[stops < onset]
    inside = stops[(stops >= onset) & (stops <= onset + MARK_WINDOW)]
    late = stops[stops > onset + MARK_WINDOW]
    marked = early.size == 0 and inside.size == 1 and late.size == 0
    return marked, (inside[0] - onset if inside.size else None)


# REPORT

def describe(steps):
    """The search in one line: stop before each clock edge (H or L), then the code after it."""
    return "search: " + " ".join(f"{'H' if stop else 'L'}{code}" for _, stop, code in steps)
