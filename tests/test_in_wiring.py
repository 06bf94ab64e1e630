import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import in_wiring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "in_wiring_known.spice"


def run_bench(tmp_path, text=None):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "in_wiring.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def cell(*lines):
    return "\n".join([".subckt lm_tia vdd vss in out ref settle ib", *lines, ".ends", ""])


# KNOWN SUM
# 10 + 2.5 + 0.5 + 1 + 1.5 fF; in_x, xin and the other cell's in do not count.

def test_known_sum(tmp_path):
    run = run_bench(tmp_path, CASE.read_text())
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "in_wiring_ff = 15.50"


def test_units():
    assert in_wiring.value("3f") == pytest.approx(3e-15)
    assert in_wiring.value("3a") == pytest.approx(3e-18)
    assert in_wiring.value("3p") == pytest.approx(3e-12)
    assert in_wiring.value("3e-15") == pytest.approx(3e-15)
    assert in_wiring.value("3Meg") == pytest.approx(3e6)


def test_either_terminal():
    assert in_wiring.wiring(cell("C0 in vss 4f")) == pytest.approx(4e-15)
    assert in_wiring.wiring(cell("C0 vss in 4f")) == pytest.approx(4e-15)
    assert in_wiring.wiring(cell("C0 in vss 4f", "C1 vdd in 1f")) == pytest.approx(5e-15)


def test_similar_names_do_not_count():
    text = cell("C0 in vss 1f", "C1 in_x vss 7f", "C2 xin vss 9f", "C3 x1_in vss 5f")
    assert in_wiring.wiring(text) == pytest.approx(1e-15)


# INPUTS THAT MUST FAIL

def test_missing_file_fails(tmp_path):
    run = run_bench(tmp_path)
    assert run.returncode != 0


def test_no_capacitor_on_in_fails(tmp_path):
    run = run_bench(tmp_path, cell("C0 out vss 4f"))
    assert run.returncode != 0
    assert "in_wiring_ff" not in run.stdout


def test_garbled_value_fails(tmp_path):
    run = run_bench(tmp_path, cell("C0 in vss 4f", "C1 in out 2x5f"))
    assert run.returncode != 0
    assert "in_wiring_ff" not in run.stdout


def test_short_capacitor_line_fails(tmp_path):
    run = run_bench(tmp_path, cell("C0 in vss 4f", "C1 in 2f"))
    assert run.returncode != 0


def test_missing_cell_fails(tmp_path):
    run = run_bench(tmp_path, ".subckt other in out\nC0 in out 1f\n.ends\n")
    assert run.returncode != 0


def test_empty_file_fails(tmp_path):
    run = run_bench(tmp_path, "")
    assert run.returncode != 0
