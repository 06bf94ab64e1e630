#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "offset_chain.sp"
SWEEP = ROOT / "benches" / "trip_sweep.inc"
RTL = ROOT / "rtl" / "lm_trim.sv"
SEARCH_BENCH = ROOT / "scripts" / "offset_search.sv"

CODES = 32
UNTRIMMED_CODE = 16
BUFFER_CELL = "sky130_fd_sc_hd__buf_4"

# ngspice carries on through errors inside a control loop, so its log is
# searched for them.
LOG_FAILURES = re.compile(
    r"^[ \t]*error|\berror:|aborted|singular matrix|timestep too small|no convergence|"
    r"is not available|gmin stepping failed|source stepping failed|unable to open|"
    r"mismatched xspice",
    re.IGNORECASE | re.MULTILINE,
)


class BenchError(Exception):
    pass


# TRIP POINTS

def crossing(inputs, outputs, threshold):
    """Input at which a swept output rises through threshold, by linear interpolation."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise BenchError("a sweep needs two or more points of input and output")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("a sweep holds a value that is not a number")

    order = np.argsort(x, kind="stable")
    x = x[order]
    y = y[order]
    if np.any(np.diff(x) <= 0):
        raise BenchError("a sweep repeats an input value")

    above = y >= threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    if above[0] or not above[-1] or changes.size != 1:
        raise BenchError("the output does not rise through the threshold exactly once")

    i = changes[0]
    return x[i] + (threshold - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def read_sweeps(path, codes=CODES):
    """Curves by code from wrdata columns: input, stop, code."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")

    inputs = {code: [] for code in range(codes)}
    outputs = {code: [] for code in range(codes)}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3 or not all(np.isfinite(values)):
            raise BenchError(f"{path}:{number}: expected three numbers, found {line!r}")
        vin, stop, tag = values
        code = int(round(tag))
        if abs(tag - code) > 1e-6 or not 0 <= code < codes:
            raise BenchError(f"{path}:{number}: {tag} is no trim code")
        inputs[code].append(vin)
        outputs[code].append(stop)

    short = [code for code in range(codes) if len(inputs[code]) < 2]
    if short:
        raise BenchError(f"{path} has no sweep for codes {short}")
    return {code: (np.array(inputs[code]), np.array(outputs[code])) for code in range(codes)}


def trip_points(curves, threshold):
    trips = np.empty(len(curves))
    for code in range(len(curves)):
        try:
            trips[code] = crossing(*curves[code], threshold)
        except BenchError as error:
            raise BenchError(f"code {code}: {error}") from None
    return trips


# DECK

def standard_cells(netlist_text, header_text):
    """The buffer's subcircuit, unless the cells already bring it."""
    if re.search(rf"^[ \t]*\.subckt\s+{BUFFER_CELL}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        return "* the cells bring the stop buffer\n"

    match = re.search(r"^[ \t]*\.include\s+\"?(\S+?)/libs\.tech/", header_text, re.IGNORECASE | re.MULTILINE)
    if match:
        pdk = Path(match.group(1))
    else:
        pdk = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    library = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"{library} is missing")

    match = re.search(rf"^[ \t]*\.subckt\s+{BUFFER_CELL}\s.*?^[ \t]*\.ends\b.*?$",
                      library.read_text(), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{library} has no {BUFFER_CELL}")
    return match.group(0) + "\n"


def write_deck(workdir, header, netlist, template=TEMPLATE, extra=()):
    """The template with every token replaced by a path; a missing token fails."""
    stdcells = workdir / "stdcells.spice"
    stdcells.write_text(standard_cells(netlist.read_text(), header.read_text()))

    deck = template.read_text()
    tokens = (("@HEADER@", header), ("@NETLIST@", netlist), ("@STDCELLS@", stdcells), *extra)
    for token, value in tokens:
        if token not in deck:
            raise BenchError(f"{template} lacks {token}")
        deck = deck.replace(token, str(value))
    path = workdir / template.name
    path.write_text(deck)
    return path


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


def write_spiceinit(workdir):
    """The start-up file of the runs in workdir. Decks run side by side there, and one that
    starts while the file is rewritten would read it empty and stop on the kit's model checks,
    so the file is replaced whole, and only when it differs."""
    path = workdir / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    spare = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    spare.write_text(SPICEINIT)
    os.replace(spare, path)


def run_ngspice(deck, workdir, finished, expected=None):
    """Runs a deck in its folder; the log must end its work with the line finished. Errors
    that the pattern expected matches (measures that a deck may miss) are passed over."""
    write_spiceinit(workdir)
    log = workdir / f"{deck.stem}.log"

    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    failure = LOG_FAILURES.search(expected.sub("", text) if expected else text)
    if failure:
        raise BenchError(f"ngspice reported {failure.group(0).strip()!r}, see {log}")
    if finished not in text:
        raise BenchError(f"{deck.name} did not finish, see {log}")
    return text


def run_sweeps(deck, workdir):
    sweeps = workdir / "sweeps.txt"
    sweeps.unlink(missing_ok=True)
    run_ngspice(deck, workdir, "sweeps written")
    return sweeps


# SEARCH

def run_search(trips, workdir):
    """Code that lm_trim picks in Icarus with stop modelled from the trip points."""
    trips_file = workdir / "trips.txt"
    trips_file.write_text("".join(f"{trip:.9e}\n" for trip in trips))
    image = workdir / "offset_search.vvp"

    steps = [
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(SEARCH_BENCH)],
        ["vvp", "-n", str(image), f"+trips={trips_file}"],
    ]
    for command in steps:
        result = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed:\n{result.stdout}")

    match = re.search(r"^picked code (\d+)$", result.stdout, re.MULTILINE)
    if not match or not 0 <= int(match.group(1)) < CODES:
        raise BenchError(f"no code from the search:\n{result.stdout}")
    return int(match.group(1))


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def bench_environment():
    """Header, netlist, run folder and supply that signoff gives a command bench."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    workdir.mkdir(parents=True, exist_ok=True)
    return header, netlist, workdir, vdd


def dc_search(header, netlist, workdir, vdd):
    """Trip points of the chain at every code, and the code that lm_trim picks from them."""
    deck = write_deck(workdir, header, netlist, extra=(("@SWEEP@", SWEEP),))
    trips = trip_points(read_sweeps(run_sweeps(deck, workdir)), 0.5 * vdd)
    with open(workdir / "trip_table.txt", "w") as table:
        table.write("code  trip_mv\n")
        for code, trip in enumerate(trips):
            table.write(f"{code:4d}  {1e3 * trip:8.4f}\n")
    return trips, run_search(trips, workdir)


def main():
    try:
        trips, picked = dc_search(*bench_environment())
    except (BenchError, OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"picked_code = {picked}")
    print(f"trimmed_mv = {1e3 * abs(trips[picked]):.4f}")
    # The offset left, with its sign, as the model takes it: the chain trips at minus it.
    print(f"residual_mv = {-1e3 * trips[picked]:.4f}")
    print(f"untrimmed_mv = {1e3 * abs(trips[UNTRIMMED_CODE]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
