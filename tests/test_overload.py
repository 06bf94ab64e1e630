import os
import re
import sys
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import overload  # noqa: E402
from offset import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "overload_cells.spice"

RECEIVER = """\
.subckt lm_rx vdd vss in stop arm trim settle code4 code3 code2 code1 code0
xbias vdd vss ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
xtia vdd vss in out ref settle ib_tia lm_tia
xpa1 vdd vss out ref p1p p1n code4 code3 code2 code1 code0 ib_pa1 lm_pa1
cw_out out vss 15f
.ends lm_rx
"""

DECK = """\
Receiver
vdd vdd 0 1.8
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
.control
tran 10p 20n
.endc
.end
"""

BUFFER = ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n.ends\n"

PICKED = {
    "xrx.xtia.x0": (("d", "xrx.xtia.a"), ("g", "in"), ("s", "0"), ("b", "0")),
    "xrx.xtia.x2": (("r0", "xrx.out"), ("r1", "in"), ("sub", "0")),
    "xrx.xtia.x3": (("c0", "xrx.out"), ("c1", "xrx.xtia.gp")),
    "xrx.xtia.xms": (("d", "in"), ("g", "settle"), ("s", "xrx.out"), ("b", "0")),
    "xrx.xpa1.xinp": (("d", "xrx.p1n"), ("g", "xrx.out"), ("s", "xrx.xpa1.tail"), ("b", "xrx.xpa1.tail")),
    "xrx.xpa1.xinn": (("d", "xrx.p1p"), ("g", "xrx.ref"), ("s", "xrx.xpa1.tail"), ("b", "xrx.xpa1.tail")),
}


GOOD = "X9 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"


def cells(tia, pa1="xinp outn inp tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.2"):
    return "\n".join([".subckt lm_tia vdd vss in out ref settle ib", tia, ".ends",
                      ".subckt lm_pa1 vdd vss inp inn outp outn code4 code3 code2 code1 code0 ib", pa1,
                      ".ends", ""])


# NETLIST

def test_known_devices_and_nodes():
    probes = overload.watched_devices(CASE.read_text(), RECEIVER, DECK)
    assert {probe.path: probe.terminals for probe in probes} == PICKED
    assert [probe.path for probe in probes] == list(PICKED)
    assert overload.saved_nodes(probes) == ["in", "vdd", "xrx.xtia.a", "xrx.out", "xrx.xtia.gp", "settle",
                                            "xrx.p1n", "xrx.xpa1.tail", "xrx.p1p", "xrx.ref"]


def test_ports_follow_the_instances():
    deck = DECK.replace("xrx vdd 0 in stop", "xtop vdd 0 pin stop")
    receiver = RECEIVER.replace("xtia vdd vss in out ref", "xfront vdd vss in mid ref")
    receiver = receiver.replace("xpa1 vdd vss out ref", "xpa1 vdd vss mid ref")
    probes = {probe.path: probe.terminals for probe in overload.watched_devices(CASE.read_text(), receiver, deck,
                                                                                {"lm_tia": ("in", "mid")})}
    assert probes["xtop.xfront.x0"] == (("d", "xtop.xfront.a"), ("g", "pin"), ("s", "0"), ("b", "0"))
    assert probes["xtop.xfront.x2"] == (("r0", "xtop.mid"), ("r1", "pin"), ("sub", "0"))
    assert set(probes) == {"xtop.xfront.x0", "xtop.xfront.x2", "xtop.xfront.x3", "xtop.xfront.xms"}


def test_project_deck_and_receiver():
    probes = overload.watched_devices(CASE.read_text(), overload.RECEIVER.read_text(), overload.DECK.read_text())
    terminals = {probe.path: probe.terminals for probe in probes}
    assert terminals["xrx.xtia.x0"] == PICKED["xrx.xtia.x0"]
    assert terminals["xrx.xtia.x2"] == PICKED["xrx.xtia.x2"]
    assert terminals["xrx.xpa1.xinn"][1] == ("g", "xrx.ref")


# NETLISTS THAT MUST FAIL

@pytest.mark.parametrize("text", [
    "",
    "* nothing but a comment\n",
    cells("X0 a in vss vss sky130_fd_pr__nfet_01v8").replace(".subckt lm_pa1", ".subckt lm_pa2"),
    cells(GOOD + "X0 a in vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
    cells(GOOD + "X0 a in vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
    cells(GOOD + "R0 in out 100"),
    cells(GOOD + "M0 a in vss vss nmos w=1u l=1u"),
    cells(GOOD + "X0 in vss sky130_fd_pr__diode_pw2nd_05v5 area=1"),
    cells(GOOD + "X0 a in vss vss sky130_fd_pr__nfet_01v8_block") + ".subckt sky130_fd_pr__nfet_01v8_block d g s b\n.ends\n",
    cells(GOOD + "C0 in vss"),
    cells("X0 a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
    cells("X0 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1",
          "xinp outn vdd tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.2"),
    "+ in out\n" + cells("X0 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
    cells("X0 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1").replace(".ends\n.subckt lm_pa1", ".subckt lm_pa1"),
    cells("X0 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1") * 2,
])
def test_netlist_fails(text):
    with pytest.raises(BenchError):
        overload.watched_devices(text, RECEIVER, DECK)


@pytest.mark.parametrize("receiver, deck", [
    (RECEIVER.replace("lm_rx", "lm_other"), DECK),
    (RECEIVER, DECK.replace("lm_rx", "lm_other")),
    (RECEIVER, DECK.replace("xrx", "xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx\nxrx2")),
    (RECEIVER.replace("xtia vdd vss in out ref", "xtia vdd vss in out"), DECK),
    (RECEIVER, DECK.replace("xrx vdd 0 in", "xrx vdd in")),
    (RECEIVER.replace("xpa1", "* xpa1"), DECK),
])
def test_wiring_fails(receiver, deck):
    with pytest.raises(BenchError):
        overload.watched_devices(CASE.read_text(), receiver, deck)


# STRESS

TIME = np.linspace(0.0, 20e-9, 2001)


def bump(centre, width=1e-9):
    return np.exp(-0.5 * ((TIME - centre) / width) ** 2)


def probe(name, *nodes, terminals=("d", "g", "s", "b")):
    return overload.Probe("lm_tia", name, f"xrx.xtia.{name}", tuple(zip(terminals, nodes)))


def trace(**nodes):
    run = {"time": TIME}
    run.update({f"v({name})": values for name, values in nodes.items()})
    return run


# Device xa peaks at 1.4 V from d to g. Device xb's gate falls to -1.2 V as its source rises
# to 1.3 V, so its worst pair is 2.5 V with s above g, at 8 ns.
STRESS = trace(na=1.4 * bump(5e-9), nc=np.full_like(TIME, 0.2), nd=-1.2 * bump(8e-9), ne=1.3 * bump(8e-9),
               nf=0.65 * bump(8e-9))
SMALLER = probe("xa", "na", "0", "0", "0")
LARGER = probe("xb", "nc", "nd", "ne", "nf")


@pytest.mark.parametrize("order", [(SMALLER, LARGER), (LARGER, SMALLER)])
def test_worst_device_in_either_order(order):
    stress = overload.device_stress(list(order), STRESS)
    assert stress.volts == pytest.approx(2.5, abs=1e-9)
    assert stress.probe is LARGER
    assert (stress.high, stress.low) == ("s", "g")
    assert stress.time == pytest.approx(8e-9, abs=1e-12)


def test_worst_among_three_first_and_last():
    middle = probe("xc", "0", "nd", "0", "0")
    for order in ((LARGER, middle, SMALLER), (SMALLER, middle, LARGER)):
        assert overload.device_stress(list(order), STRESS).probe is LARGER


def test_positive_pair():
    stress = overload.device_stress([SMALLER], STRESS)
    assert stress.volts == pytest.approx(1.4, abs=1e-9)
    assert (stress.high, stress.low) == ("d", "g")
    assert stress.time == pytest.approx(5e-9, abs=1e-12)


def test_worst_pair_first_or_last_in_the_device():
    run = trace(up=1.5 * bump(4e-9), down=-1.5 * bump(4e-9), small=0.7 * bump(6e-9))
    first = overload.device_stress([probe("xd", "up", "down", "small", "0")], run)
    last = overload.device_stress([probe("xd", "small", "0", "up", "down")], run)
    assert (first.high, first.low) == ("d", "g")
    assert (last.high, last.low) == ("s", "b")
    assert first.volts == pytest.approx(3.0, abs=1e-9)
    assert last.volts == pytest.approx(3.0, abs=1e-9)


def test_ground_is_zero():
    run = trace(x=np.full_like(TIME, 1.7))
    stress = overload.device_stress([probe("xr", "x", "0", "0", terminals=("r0", "r1", "sub"))], run)
    assert stress.volts == pytest.approx(1.7)
    assert stress.high == "r0"


def test_description_names_device_terminals_and_nodes():
    stress = overload.device_stress([SMALLER, LARGER], STRESS)
    line = overload.describe(stress, 20e-3)
    assert line.startswith("# 20 mA echo")
    assert "xrx.xtia.xb" in line
    assert "s on ne 2.5000 V above g on nd at 8.000 ns" in line
    assert "=" not in line


def test_missing_node_fails():
    with pytest.raises(BenchError):
        overload.device_stress([probe("xa", "na", "nz", "0", "0")], STRESS)


def test_no_device_fails():
    with pytest.raises(BenchError):
        overload.device_stress([], STRESS)


# FIGURES

@pytest.mark.parametrize("high_first", [True, False])
def test_levels_of_in(high_first):
    high, low = (2e-9, 5e-9) if high_first else (5e-9, 2e-9)
    run = trace(vdd=np.full_like(TIME, 1.62), na=np.zeros_like(TIME),
                **{"in": 0.76 + 2.04 * bump(high, 0.5e-9) - 1.76 * bump(low, 0.5e-9)})
    values, stress = overload.figures(run, [probe("xa", "na", "in", "0", "0")], 1.62)
    assert values["in_max_v"] == pytest.approx(2.8, abs=1e-3)
    assert values["in_min_v"] == pytest.approx(-1.0, abs=1e-3)
    assert values["in_high_margin_v"] == pytest.approx(1.62 - 2.8, abs=1e-3)
    assert values["in_low_v"] == pytest.approx(-1.0, abs=1e-3)
    assert values["device_v_max"] == pytest.approx(2.8, abs=1e-3)
    assert (stress.high, stress.low) == ("g", "d")


def test_supply_off_the_corner_fails():
    run = trace(vdd=np.full_like(TIME, 1.8), na=np.zeros_like(TIME), **{"in": np.full_like(TIME, 0.76)})
    with pytest.raises(BenchError):
        overload.figures(run, [probe("xa", "na", "in", "0", "0")], 1.62)


# TRACE FILES

NODES = ["in", "vdd", "xrx.out"]


def write_trace(path, names, rows):
    path.write_text(" " + " ".join(names) + "\n" + "".join(" " + " ".join(row) + "\n" for row in rows))
    return path


def good_rows():
    return [[f"{time:.6e}", "0.76", "1.8", "0.76"] for time in np.linspace(0, 20e-9, 11)]


def test_trace_by_vector(tmp_path):
    names = ["time", "v(in)", "v(vdd)", "v(xrx.out)"]
    run = overload.read_trace(write_trace(tmp_path / "trace.txt", names, good_rows()), NODES)
    assert set(run) == set(names)
    assert run["v(vdd)"][3] == pytest.approx(1.8)


def test_missing_column_fails(tmp_path):
    rows = [row[:3] for row in good_rows()]
    path = write_trace(tmp_path / "trace.txt", ["time", "v(in)", "v(vdd)"], rows)
    with pytest.raises(BenchError):
        overload.read_trace(path, NODES)


def test_non_numeric_value_fails(tmp_path):
    rows = good_rows()
    rows[4][2] = "nan"
    rows[6][1] = "1.2.3"
    path = write_trace(tmp_path / "trace.txt", ["time", "v(in)", "v(vdd)", "v(xrx.out)"], rows)
    with pytest.raises(BenchError):
        overload.read_trace(path, NODES)


def test_short_run_fails(tmp_path):
    rows = good_rows()[:-2]
    path = write_trace(tmp_path / "trace.txt", ["time", "v(in)", "v(vdd)", "v(xrx.out)"], rows)
    with pytest.raises(BenchError):
        overload.read_trace(path, NODES)


def test_empty_or_missing_trace_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    for path in (tmp_path / "empty.txt", tmp_path / "missing.txt"):
        with pytest.raises(BenchError):
            overload.read_trace(path, NODES)


# WHOLE BENCH WITHOUT THE SIMULATOR

def environment(tmp_path, netlist_text, vdd="1.8"):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": vdd}


def fake_ngspice(deck, folder, finished):
    """Writes the trace that the deck asks for: in rises by 0.1 V a mA of echo and falls to -1 V."""
    text = deck.read_text()
    vectors = re.search(r"^save (.*)$", text, re.MULTILINE).group(1).split()
    amplitude = float(re.search(r"^\.param amp=(\S+)$", text, re.MULTILINE).group(1))
    time = np.linspace(0.0, overload.STOP, 201)
    columns = {vector: np.zeros_like(time) for vector in vectors}
    columns["v(vdd)"] += 1.8
    columns["v(in)"] = 0.76 + (100 * amplitude) * (time == time[40]) - 1.76 * (time == time[90])
    lines = [" time " + " ".join(vectors)]
    lines += [f" {t:.9e} " + " ".join(f"{columns[v][i]:.9e}" for v in vectors) for i, t in enumerate(time)]
    (folder / "trace.txt").write_text("\n".join(lines) + "\n")
    return finished


def test_bench_prints_both_echoes(tmp_path, capsys):
    with mock.patch.dict(os.environ, environment(tmp_path, CASE.read_text() + BUFFER)), \
            mock.patch.object(overload.offset, "run_ngspice", fake_ngspice):
        assert overload.main() == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert float(figures["in_max_v"]) == pytest.approx(2.76, abs=1e-4)
    assert float(figures["in_max_v_50ma"]) == pytest.approx(5.76, abs=1e-4)
    assert float(figures["in_high_margin_v_50ma"]) == pytest.approx(1.8 - 5.76, abs=1e-4)
    assert float(figures["in_low_v"]) == pytest.approx(-1.0, abs=1e-4)
    assert float(figures["device_v_max"]) == pytest.approx(2.76, abs=1e-4)
    assert float(figures["device_v_max_50ma"]) == pytest.approx(5.76, abs=1e-4)
    assert len(figures) == 10


def test_failed_run_prints_no_figure(tmp_path, capsys):
    def failing(deck, folder, finished):
        raise BenchError("ngspice reported 'timestep too small'")

    with mock.patch.dict(os.environ, environment(tmp_path, CASE.read_text() + BUFFER)), \
            mock.patch.object(overload.offset, "run_ngspice", failing):
        assert overload.main() == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", cells("X0 a in vss vss sky130_fd_pr__nfet_01v8").split(".subckt lm_pa1")[0]])
def test_bad_netlist_runs_nothing(tmp_path, capsys, text):
    with mock.patch.dict(os.environ, environment(tmp_path, text)), \
            mock.patch.object(overload.offset, "run_ngspice", side_effect=AssertionError("ran")):
        assert overload.main() == 1
    assert " = " not in capsys.readouterr().out


def test_missing_environment_fails(capsys):
    with mock.patch.dict(os.environ, {}, clear=True):
        assert overload.main() == 1

