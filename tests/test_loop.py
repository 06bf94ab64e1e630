import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import loop  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loop_two_pole.spice"


def expected_margin(gate=1e-15):
    f = np.logspace(5, 10, 200001)
    s = 2j * np.pi * f
    cin = 1.5e-12 + gate
    feedback = 12e3 + 1 / (s * cin)
    load = 1 / (1 / 10e3 + s * 1e-12 + 1 / feedback)
    t = 2e-3 * load / (1 + s * 12e3 * cin)
    i = np.flatnonzero(np.abs(t) < 1)[0]
    j = np.searchsorted(f, 1e6)
    return 180 + np.degrees(np.angle(t[i])), f[i], np.abs(t[j])


def run_bench(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "loop.py")], env=env,
                          capture_output=True, text=True, timeout=300)


# KNOWN LOOP

def test_two_pole_loop_margin(tmp_path):
    run = run_bench(tmp_path, CASE.read_text())
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    margin, unity, gain = expected_margin()
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=1.0)
    assert float(figures["f_unity_mhz"]) == pytest.approx(unity / 1e6, rel=0.03)
    assert float(figures["loop_dc_gain"]) == pytest.approx(gain, rel=0.02)


def test_two_pole_loop_with_a_loaded_break(tmp_path):
    netlist = CASE.read_text()
    assert "cg g s 1f" in netlist
    run = run_bench(tmp_path, netlist.replace("cg g s 1f", "cg g s 1p"))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    margin, unity, gain = expected_margin(gate=1e-12)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=1.0)
    assert float(figures["f_unity_mhz"]) == pytest.approx(unity / 1e6, rel=0.03)


def test_known_margin_is_not_trivial():
    margin, unity, gain = expected_margin()
    assert 20 < margin < 70
    assert 20e6 < unity < 500e6
    assert 15 < gain < 20
    loaded, _, _ = expected_margin(gate=1e-12)
    assert loaded - margin > 4


# NETLIST SURGERY

def test_probe_moves_only_gates_on_the_input():
    text = (".subckt lm_tia vdd vss in out ref settle ib\n"
            "xm1 a in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
            "xm3 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1\n+ l=0.15\n"
            "xmpf vss gp in in sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
            "xrf in out vss sky130_fd_pr__res_high_po w=0.69 l=24\n"
            ".ends lm_tia\n")
    probed, moved = loop.insert_probe(text)
    assert moved == 2
    assert "xm1 a tian_f vss vss" in probed
    assert "xm3 out tian_f vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15" in probed
    assert "xmpf vss gp in in" in probed
    assert "xrf in out vss" in probed
    assert probed.index("vtian tian_f in") < probed.index(".ends lm_tia")


def test_probe_needs_the_cell():
    with pytest.raises(loop.BenchError):
        loop.insert_probe(".subckt lm_other a b\nxm1 a in b b sky130_fd_pr__nfet_01v8\n.ends\n")


def test_probe_needs_a_gate_on_the_input():
    with pytest.raises(loop.BenchError):
        loop.insert_probe(".subckt lm_tia vdd vss in out\nr1 in out 1k\n.ends lm_tia\n")


# RESULTS

def test_missing_figure_fails():
    with pytest.raises(loop.BenchError):
        loop.read_figures("pm_deg = 60\nloop_dc_gain = 20\n")


def test_garbled_figure_fails():
    with pytest.raises(loop.BenchError):
        loop.read_figures("pm_deg = sixty\nloop_dc_gain = 20\nf_unity_mhz = 100\n")


def test_broken_run_fails(tmp_path):
    run = run_bench(tmp_path, CASE.read_text().replace(".subckt lm_tia", ".subckt lm_tia_renamed"))
    assert run.returncode != 0
