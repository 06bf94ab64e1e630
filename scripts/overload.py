#!/usr/bin/env python3
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

import offset
import trim_sequence
from offset import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "overload.sp"
RECEIVER = trim_sequence.RECEIVER

# Echo amplitudes with the suffix of their figures, each its own run
ECHOES = ((20e-3, ""), (50e-3, "_50ma"))
STOP = 20e-9
MAX_STEP = "10p"

# The nets of lm_rx whose devices are judged, in each cell. lm_pa1 takes out and ref on the
# gates of its input pair.
WATCHED = {"lm_tia": ("in", "out"), "lm_pa1": ("out", "ref")}
RECEIVER_CELL = "lm_rx"
INPUT = "in"
SUPPLY = "vdd"
GROUND = "0"
SUPPLY_TOLERANCE = 1e-3

# Terminals of the kit's devices by model, in the order of their subcircuits
TERMINALS = (
    (re.compile(r"sky130_fd_pr__[np]fet_\w+"), ("d", "g", "s", "b")),
    (re.compile(r"sky130_fd_pr__res_x?high_po(_\w+)?"), ("r0", "r1", "sub")),
    (re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]"), ("c0", "c1")),
)

INLINE_COMMENT = re.compile(r"\s[$;].*")
EQUALS = re.compile(r"\s*=\s*")


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    terminals: tuple            # (terminal, node of the cell)


@dataclass(frozen=True)
class Probe:
    cell: str
    name: str
    path: str                   # the instance in the deck
    terminals: tuple            # (terminal, node of the deck)


@dataclass(frozen=True)
class Stress:
    volts: float
    probe: Probe
    high: str                   # the terminal at the higher voltage then
    low: str
    time: float


# NETLIST

def statements(text):
    """Numbered statements with continuations joined, comments dropped, in lower case."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number} continues no statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return [(number, EQUALS.sub("=", line)) for number, line in lines]


def fields(line):
    """Words of a statement before its parameters."""
    words = []
    for word in line.split():
        if "=" in word or word == "params:":
            break
        words.append(word)
    return words


def subcircuits(lines):
    """Ports and body of every subcircuit, by name."""
    found = {}
    current = None
    for number, line in lines:
        keyword = line.split()[0]
        if keyword == ".subckt":
            words = fields(line)
            if current is not None or len(words) < 2:
                raise BenchError(f"line {number}: {line!r} opens no subcircuit here")
            current = words[1]
            if current in found:
                raise BenchError(f"subcircuit {current} is defined twice")
            found[current] = (tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append((number, line))
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def device(cell, number, line, defined):
    """The kit device of one statement of a cell, or None for wiring capacitance."""
    words = line.split()
    name = words[0]
    if name.startswith("c"):
        # Extracted wiring capacitance carries no device voltage.
        if len(fields(line)) != 4:
            raise BenchError(f"{cell} line {number}: capacitor not understood: {line!r}")
        return None
    if not name.startswith("x"):
        raise BenchError(f"{cell} line {number}: {name} is no kit device")

    *nodes, model = fields(line)[1:] or [""]
    if model in defined:
        raise BenchError(f"{cell} line {number}: {name} is an instance of {model}, and only flat cells are read")
    for pattern, terminals in TERMINALS:
        if pattern.fullmatch(model):
            break
    else:
        raise BenchError(f"{cell} line {number}: {name} is of {model or 'no model'}, which the bench does not know")
    if len(nodes) != len(terminals):
        raise BenchError(f"{cell} line {number}: {name} has {len(nodes)} nodes, {model} takes {len(terminals)}")
    return Device(cell, name, tuple(zip(terminals, nodes)))


def read_cells(text, names):
    """Ports and kit devices of each named cell of a netlist."""
    lines = statements(text)
    found = subcircuits(lines)
    cells = {}
    for name in names:
        if name not in found:
            raise BenchError(f"the netlist has no subcircuit {name}")
        ports, body = found[name]
        devices = [device(name, number, line, found) for number, line in body]
        cells[name] = (ports, [item for item in devices if item is not None])
    return cells


# HIERARCHY

def instances_of(lines, model):
    """Name and nodes of each x line of a model."""
    found = []
    for number, line in lines:
        words = fields(line)
        if words[0].startswith("x") and len(words) > 1 and words[-1] == model:
            found.append((words[0], tuple(words[1:-1])))
    return found


def top_level(lines):
    """The statements of a deck outside its subcircuits and its control block."""
    kept = []
    depth = 0
    control = False
    for number, line in lines:
        keyword = line.split()[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not control and depth == 0:
            kept.append((number, line))
    return kept


def one_instance(lines, model, where):
    found = instances_of(lines, model)
    if len(found) != 1:
        raise BenchError(f"{where} holds {len(found)} instances of {model}, not one")
    return found[0]


def port_nodes(ports, nodes, what):
    if len(ports) != len(nodes):
        raise BenchError(f"{what} has {len(nodes)} nodes for {len(ports)} ports")
    return dict(zip(ports, nodes))


def placements(cells, receiver_text, deck_text):
    """For each cell, a map from its nodes to the net of lm_rx (None inside the cell) and the
    node of the deck."""
    receiver = subcircuits(statements(receiver_text))
    if RECEIVER_CELL not in receiver:
        raise BenchError(f"the receiver netlist has no subcircuit {RECEIVER_CELL}")
    receiver_ports, receiver_body = receiver[RECEIVER_CELL]
    top_name, top_nodes = one_instance(top_level(statements(deck_text)), RECEIVER_CELL, "the deck")
    top = port_nodes(receiver_ports, top_nodes, f"{top_name} of the deck")

    def deck_node(net):
        if net == GROUND:
            return GROUND
        return top[net] if net in top else f"{top_name}.{net}"

    maps = {}
    for cell, (ports, _) in cells.items():
        name, nodes = one_instance(receiver_body, cell, RECEIVER_CELL)
        nets = port_nodes(ports, nodes, f"{name} of {RECEIVER_CELL}")
        prefix = f"{top_name}.{name}"

        def place(node, nets=nets, prefix=prefix):
            if node == GROUND:
                return None, GROUND
            if node in nets:
                return nets[node], deck_node(nets[node])
            return None, f"{prefix}.{node}"

        maps[cell] = (prefix, place)
    return maps


def watched_devices(netlist_text, receiver_text, deck_text, watched=WATCHED):
    """Every device of the watched cells with a terminal on one of their watched nets, with
    its terminals on the nodes of the deck."""
    cells = read_cells(netlist_text, watched)
    maps = placements(cells, receiver_text, deck_text)
    probes = []
    for cell, nets in watched.items():
        prefix, place = maps[cell]
        picked = []
        for item in cells[cell][1]:
            placed = [(terminal, *place(node)) for terminal, node in item.terminals]
            if any(net in nets for _, net, _ in placed):
                picked.append(Probe(cell, item.name, f"{prefix}.{item.name}",
                                    tuple((terminal, node) for terminal, _, node in placed)))
        if not picked:
            raise BenchError(f"{cell} has no device on {' or '.join(nets)}")
        probes.extend(picked)
    return probes


def saved_nodes(probes):
    """The input, the supply and every node of the probed devices but ground, once each."""
    nodes = [INPUT, SUPPLY]
    for probe in probes:
        for _, node in probe.terminals:
            if node != GROUND and node not in nodes:
                nodes.append(node)
    return nodes


# STRESS

def voltage(trace, node):
    if node == GROUND:
        return np.zeros_like(trace["time"])
    vector = f"v({node})"
    if vector not in trace:
        raise BenchError(f"the trace has no {vector}")
    return trace[vector]


def device_stress(probes, trace):
    """Largest voltage between two terminals of any probed device, on the first device that
    reaches it."""
    worst = None
    for probe in probes:
        for (first, first_node), (second, second_node) in combinations(probe.terminals, 2):
            difference = voltage(trace, first_node) - voltage(trace, second_node)
            index = int(np.argmax(np.abs(difference)))
            size = float(abs(difference[index]))
            if worst is None or size > worst.volts:
                high, low = (first, second) if difference[index] >= 0 else (second, first)
                worst = Stress(size, probe, high, low, float(trace["time"][index]))
    if worst is None:
        raise BenchError("no device to judge")
    return worst


def figures(trace, probes, vdd):
    """Extremes of in against the supply and the worst device voltage of one run."""
    supply = voltage(trace, SUPPLY)
    if np.max(np.abs(supply - vdd)) > SUPPLY_TOLERANCE:
        raise BenchError(f"vdd of the run lies between {supply.min():.4f} and {supply.max():.4f} V, "
                         f"not at the corner's {vdd:.4f} V")
    level = voltage(trace, INPUT)
    high = float(np.max(level))
    low = float(np.min(level))
    values = {"in_max_v": high, "in_min_v": low, "in_high_margin_v": vdd - high, "in_low_v": low}
    stress = device_stress(probes, trace)
    values["device_v_max"] = stress.volts
    return values, stress


# RUN

def read_trace(path, nodes, stop=STOP):
    """The run's wrdata columns by vector name; the run must reach stop."""
    names = ("time", *(f"v({node})" for node in nodes))
    columns = trim_sequence.read_columns(path, names)
    if columns[0][0] > 0 or columns[0][-1] < stop * (1 - 1e-9):
        raise BenchError(f"{path} runs from {columns[0][0]:.4e} to {columns[0][-1]:.4e} s, not 0 to {stop:.4e} s")
    return dict(zip(names, columns))


def run_echo(workdir, header, netlist, nodes, amplitude):
    folder = workdir / f"echo_{round(amplitude * 1e3)}ma"
    folder.mkdir(exist_ok=True)
    vectors = " ".join(f"v({node})" for node in nodes)
    tokens = (("@RECEIVER@", RECEIVER), ("@AMP@", f"{amplitude:.6e}"), ("@VECTORS@", vectors),
              ("@STOP@", f"{STOP:.6e}"), ("@MAX_STEP@", MAX_STEP))
    deck = offset.write_deck(folder, header, netlist, DECK, tokens)
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    offset.run_ngspice(deck, folder, "overload run done")
    return read_trace(trace, nodes)


def describe(stress, amplitude):
    probe = stress.probe
    nodes = dict(probe.terminals)
    return (f"# {1e3 * amplitude:.0f} mA echo, worst device {probe.cell} {probe.name} ({probe.path}), "
            f"{stress.high} on {nodes[stress.high]} {stress.volts:.4f} V above {stress.low} on "
            f"{nodes[stress.low]} at {1e9 * stress.time:.3f} ns")


def main():
    try:
        header, netlist, workdir, vdd = offset.bench_environment()
        probes = watched_devices(netlist.read_text(), RECEIVER.read_text(), DECK.read_text())
        nodes = saved_nodes(probes)
        with ThreadPoolExecutor(max_workers=len(ECHOES)) as pool:
            traces = list(pool.map(lambda echo: run_echo(workdir, header, netlist, nodes, echo[0]), ECHOES))
        results = [figures(trace, probes, vdd) for trace in traces]
    except (BenchError, OSError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    counts = [f"{sum(probe.cell == cell for probe in probes)} of {cell} on {' or '.join(nets)}"
              for cell, nets in WATCHED.items()]
    print(f"# devices judged, {' and '.join(counts)}, with {len(nodes)} nodes saved")
    for (amplitude, suffix), (values, stress) in zip(ECHOES, results):
        for name, value in values.items():
            print(f"{name}{suffix} = {value:.4f}")
        print(describe(stress, amplitude))
    return 0


if __name__ == "__main__":
    sys.exit(main())
