import atexit
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import late_arm  # noqa: E402

VDD = 1.8


def write_echo_case(path):
    """A whole-receiver echo as wrdata writes it, 10 ps apart over 50 ns.

    arm rises at 4.5 ns and falls at 40 ns, stop rises at 6.7 ns and falls at 40.105 ns.
    The comparator input steps through zero at 1 ns (an offset, before the echo), then
    follows a 60 mV ring from 2 ns whose first lobe bottoms at 4 ns and crosses zero
    upwards at exactly 6 ns."""
    time = np.round(np.arange(5001) * 10e-12, 15)
    arm = np.interp(time, [0, 4.45e-9, 4.55e-9, 39.95e-9, 40.05e-9, 1], [0, 0, VDD, VDD, 0, 0])
    stop = np.interp(time, [0, 6.65e-9, 6.75e-9, 40.1e-9, 40.11e-9, 1], [0, 0, VDD, VDD, 0, 0])
    after = np.clip(time - 2e-9, 0.0, None)
    lobe = -60e-3 * np.sin(np.pi * after / 4e-9)
    difference = np.where(time < 1.005e-9, -2e-3, np.where(time <= 2e-9, 4e-3, lobe))
    positive = 1.35 + 0.5 * difference
    negative = 1.35 - 0.5 * difference
    with open(path, "w") as handle:
        for row in zip(time, arm, positive, negative, stop):
            t = row[0]
            handle.write("".join(f" {t:.8e}  {value:.8e} " for value in row[1:]) + "\n")
    return path


CASE_FOLDER = Path(tempfile.mkdtemp())
atexit.register(shutil.rmtree, CASE_FOLDER, True)
CASE = write_echo_case(CASE_FOLDER / "late_arm_echo.txt")


def timing(arm_rise, stops):
    return {"arm_rise": arm_rise, "arm_fall": None, "crossing": 6e-9, "stops": np.array(stops)}


# EDGES

def test_edges_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.4, 1.6, 1.8, 0.2])
    assert late_arm.rising_edges(time, signal, 0.9) == pytest.approx([1.0 + 0.5 / 1.2])
    assert late_arm.falling_edges(time, signal, 0.9) == pytest.approx([3.0 + 0.9 / 1.6])


def test_edges_of_a_clock():
    time = np.linspace(0.0, 10e-9, 10001)
    clock = np.where((time % 4e-9) < 2e-9, VDD, 0.0)
    rises = late_arm.rising_edges(time, clock, VDD / 2)
    assert rises == pytest.approx([4e-9, 8e-9], abs=2e-12)


# WAVEFORM FILE

def test_case_file_gives_the_known_edges():
    time, arm, difference, stop = late_arm.read_waves(CASE)
    result = late_arm.echo_timing(time, arm, difference, stop, VDD)
    assert result["arm_rise"] == pytest.approx(4.5e-9, abs=2e-12)
    assert result["arm_fall"] == pytest.approx(40e-9, abs=2e-12)
    # The offset crossing before the lobe is not the echo's crossing.
    assert result["crossing"] == pytest.approx(6e-9, abs=2e-12)
    assert result["stops"] == pytest.approx([6.7e-9], abs=2e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(late_arm.BenchError):
        late_arm.read_waves(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(late_arm.BenchError):
        late_arm.read_waves(path)


def test_short_line_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:6])
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(late_arm.BenchError):
        late_arm.read_waves(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "truncated.txt"
    path.write_text("\n".join(CASE.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(late_arm.BenchError):
        late_arm.read_waves(path)


def test_difference_is_p_minus_n():
    time, arm, difference, stop = late_arm.read_waves(CASE)
    assert difference.min() == pytest.approx(-0.06, abs=1e-6)
    assert time[np.argmin(difference)] == pytest.approx(4e-9, abs=1e-11)
    assert difference[0] == pytest.approx(-0.002, abs=1e-9)


def test_echo_without_arm():
    time = np.linspace(0.0, 20e-9, 2001)
    difference = np.where(time < 6e-9, -0.05 * np.sin(np.pi * (time - 2e-9) / 4e-9), 0.02)
    difference[time < 2e-9] = 0.0
    result = late_arm.echo_timing(time, np.zeros_like(time), difference, np.zeros_like(time), VDD)
    assert result["arm_rise"] is None
    assert result["stops"].size == 0
    assert result["crossing"] == pytest.approx(6e-9, abs=1e-11)


def test_run_that_ends_before_the_lobe_fails():
    time = np.linspace(0.0, 1.5e-9, 100)
    flat = np.zeros_like(time)
    with pytest.raises(late_arm.BenchError):
        late_arm.echo_timing(time, flat, flat, flat, VDD)


# VERDICTS

def test_verdicts():
    delay = 4.7e-9
    assert late_arm.judge(timing(4.5e-9, []), delay) == "blocked"
    assert late_arm.judge(timing(4.5e-9, [2e-9 + delay + 0.2e-9]), delay) == "marked"
    assert late_arm.judge(timing(4.5e-9, [2e-9 + delay - 0.2e-9]), delay) == "marked"
    assert late_arm.judge(timing(4.5e-9, [2e-9 + delay + 0.3e-9]), delay) == "late"
    assert late_arm.judge(timing(4.5e-9, [2e-9 + delay - 0.3e-9]), delay) == "late"
    assert late_arm.judge(timing(4.5e-9, [2e-9 + delay, 12e-9]), delay) == "late"
    assert late_arm.judge(timing(None, [2e-9 + delay]), delay) == "late"


def test_next_ring_edge_is_late():
    delay = 4.7e-9
    assert late_arm.judge(timing(7e-9, [2e-9 + delay + 6.5e-9]), delay) == "late"


# AMPLITUDE SEARCH

def law(amplitude, threshold=1.2e-6):
    return 0.3e-9 * np.log((amplitude - threshold) / 1e-12)


def test_interpolation_follows_a_logarithmic_curve():
    amplitudes = [1.2e-6 + 1e-12 * np.exp(k) for k in (2.0, 5.0, 9.0)]
    points = [(a, law(a)) for a in amplitudes]
    target = law(1.2e-6 + 1e-12 * np.exp(6.5))
    expected = 1.2e-6 + 1e-12 * np.exp(6.5)
    forward = late_arm.next_amplitude(points, target, 1.2e-6)
    backward = late_arm.next_amplitude(points[::-1], target, 1.2e-6)
    assert forward == pytest.approx(expected, rel=1e-9)
    assert backward == pytest.approx(expected, rel=1e-9)


def test_target_below_every_lead_halves_the_overdrive():
    points = [(1.3e-6, 1e-9), (1.25e-6, 0.5e-9)]
    assert late_arm.next_amplitude(points, 0.0, 1.2e-6) == pytest.approx(1.225e-6)
    assert late_arm.next_amplitude(points[::-1], 0.0, 1.2e-6) == pytest.approx(1.225e-6)


def test_target_out_of_reach_below_the_resolution():
    points = [(1.2e-6 + 1e-12, 0.1e-9)]
    assert late_arm.next_amplitude(points, 0.0, 1.2e-6) is None


def test_point_that_bends_the_curve_back_is_dropped():
    points = [(1.21e-6, 0.2e-9), (1.22e-6, 0.1e-9), (1.24e-6, 0.6e-9)]
    for order in (points, points[::-1]):
        amplitude = late_arm.next_amplitude(order, 0.4e-9, 1.2e-6)
        assert amplitude == pytest.approx(1.2e-6 + np.sqrt(0.01e-6 * 0.04e-6), rel=1e-9)


def test_interpolation_needs_points():
    with pytest.raises(late_arm.BenchError):
        late_arm.next_amplitude([], 0.0, 1e-6)


def test_interpolation_needs_points_above_the_floor():
    with pytest.raises(late_arm.BenchError):
        late_arm.next_amplitude([(1e-6, 1e-9)], 0.0, 1.1e-6)


# SUMMARY

def test_summary_counts_and_range_in_both_orders():
    leads = [0.3e-9, None, -0.2e-9, 0.1e-9]
    verdicts = ["marked", "blocked", "blocked", "late"]
    for order in (slice(None), slice(None, None, -1)):
        figures = late_arm.summarise(leads[order], verdicts[order])
        assert figures["late_marks"] == 1
        assert figures["echoes_stepped"] == 4
        assert figures["echoes_marked"] == 1
        assert figures["echoes_blocked"] == 2
        assert figures["lead_min_ps"] == pytest.approx(-200.0)
        assert figures["lead_max_ps"] == pytest.approx(300.0)
        assert figures["lead_gap_ps"] == pytest.approx(300.0)


def test_summary_needs_echoes():
    with pytest.raises(late_arm.BenchError):
        late_arm.summarise([], [])
    with pytest.raises(late_arm.BenchError):
        late_arm.summarise([1e-10], [])


# WHOLE SCRIPT

def test_script_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "late_arm.py")], env=environment,
                         capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


# SIMULATOR FAILURES

def fake_ngspice(tmp_path, log_text, code=0, data=None):
    """An ngspice stand-in on PATH that writes the given log (and data) and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    copy = f"cp {data} late_arm_01.txt\n" if data else ""
    script.write_text("#!/bin/sh\n"
                      "while [ $# -gt 0 ]; do if [ \"$1\" = -o ]; then shift; log=$1; fi; shift; done\n"
                      f"cat > \"$log\" <<'END'\n{log_text}\nEND\n"
                      f"{copy}exit {code}\n")
    script.chmod(0o755)
    return folder


def runner_with(tmp_path, monkeypatch, folder):
    """A Runner whose ngspice is the stand-in in folder, with no models and a stub buffer."""
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {late_arm.BUFFER_CELL} A VGND VNB VPB VPWR X\n.ends\n")
    return late_arm.Runner(header, netlist, tmp_path, VDD)


@pytest.mark.parametrize("log_text, code", [
    ('echo "late_arm run done"', 0),
    ("Error: unknown subckt\nlate_arm run done", 0),
    ("doAnalyses: TRAN:  Timestep too small\nlate_arm run done", 0),
    ("late_arm run done", 1),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, log_text, code):
    runner = runner_with(tmp_path, monkeypatch, fake_ngspice(tmp_path, log_text, code))
    with pytest.raises(late_arm.BenchError):
        runner.echo(1e-6, late_arm.SEARCH_END)


def test_run_without_data_fails(tmp_path, monkeypatch):
    runner = runner_with(tmp_path, monkeypatch, fake_ngspice(tmp_path, "late_arm run done"))
    with pytest.raises(late_arm.BenchError, match="missing"):
        runner.echo(1e-6, late_arm.SEARCH_END)


def test_finished_run_gives_its_edges(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, "late_arm run done", data=CASE)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no buffer here\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    library = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        f".subckt {late_arm.BUFFER_CELL} A VGND VNB VPB VPWR X\n.ends {late_arm.BUFFER_CELL}\n")
    runner = late_arm.Runner(header, netlist, tmp_path, VDD)
    result = runner.echo(1e-6, late_arm.SEARCH_END)
    assert result["arm_rise"] == pytest.approx(4.5e-9, abs=2e-12)
    assert result["stops"] == pytest.approx([6.7e-9], abs=2e-12)
    assert late_arm.BUFFER_CELL in (tmp_path / "late_arm_buffer.spice").read_text()
    assert "amp=1.000000e-06" in (tmp_path / "late_arm_01.sp").read_text()


# HOLES

def test_widest_hole_in_both_orders():
    leads = [0.1e-9, None, -0.25e-9, -0.05e-9, -0.36e-9, 0.4e-9]
    for order in (leads, leads[::-1]):
        assert late_arm.widest_holes(order, -0.8e-9, 0.5e-9, 75e-12, 1) == pytest.approx([0.25e-9])


def test_holes_outside_the_range_or_narrow_are_left():
    assert late_arm.widest_holes([0.4e-9, 0.45e-9, 0.9e-9], -0.8e-9, 0.5e-9, 75e-12, 4) == []
    assert late_arm.widest_holes([0.1e-9, 0.15e-9, 0.2e-9], -0.8e-9, 0.5e-9, 75e-12, 4) == []
    assert late_arm.widest_holes([None, 0.1e-9], -0.8e-9, 0.5e-9, 75e-12, 4) == []


def test_widest_holes_take_the_widest_first_in_both_orders():
    leads = [0.5e-9, None, 0.1e-9, -0.1e-9, 0.15e-9, -0.4e-9]
    for order in (leads, leads[::-1]):
        holes = late_arm.widest_holes(order, -0.8e-9, 0.5e-9, 40e-12, 4)
        assert holes == pytest.approx([0.325e-9, -0.25e-9, 0.0, 0.125e-9])
        assert late_arm.widest_holes(order, -0.8e-9, 0.5e-9, 40e-12, 2) == pytest.approx([0.325e-9, -0.25e-9])
        assert late_arm.widest_holes(order, -0.8e-9, 0.5e-9, 250e-12, 4) == pytest.approx([0.325e-9, -0.25e-9])


# SIDE BY SIDE

def test_search_amplitudes_quarter_the_interval():
    assert late_arm.search_amplitudes(0.25e-6, 2e-6) == pytest.approx([0.6875e-6, 1.125e-6, 1.5625e-6])
    # Eight rounds narrow as far as sixteen halvings.
    assert (late_arm.SEARCH_POINTS + 1) ** late_arm.SEARCH_ROUNDS == 2 ** 16


def test_narrow_keeps_the_interval_around_the_first_positive_lead():
    results = [(1.0e-6, None), (1.2e-6, -0.1e-9), (1.4e-6, 0.2e-9)]
    for order in (results, results[::-1]):
        assert late_arm.narrow(0.8e-6, 1.6e-6, order) == pytest.approx((1.2e-6, 1.4e-6))
    assert late_arm.narrow(0.8e-6, 1.6e-6, [(1.0e-6, 0.3e-9), (1.2e-6, 0.5e-9)]) == pytest.approx((0.8e-6, 1.0e-6))
    assert late_arm.narrow(0.8e-6, 1.6e-6, [(1.2e-6, None), (1.0e-6, None)]) == pytest.approx((1.2e-6, 1.6e-6))


def test_bracket_raises_the_floor_and_keeps_the_armed_points_in_both_orders():
    results = [(0.9e-6, None), (1.1e-6, -0.4e-9), (1.0e-6, None), (1.3e-6, 0.2e-9)]
    for order in (results, results[::-1]):
        floor, points = late_arm.bracket(0.8e-6, [(2e-6, 0.9e-9)], order)
        assert floor == pytest.approx(1.0e-6)
        assert sorted(points) == pytest.approx([(1.1e-6, -0.4e-9), (1.3e-6, 0.2e-9), (2e-6, 0.9e-9)])


def test_bracket_keeps_a_floor_above_the_round():
    floor, points = late_arm.bracket(1.05e-6, [], [(1.0e-6, None), (1.2e-6, 0.1e-9)])
    assert floor == pytest.approx(1.05e-6)
    assert points == [(1.2e-6, 0.1e-9)]


def test_bracket_refuses_an_echo_armed_below_one_that_did_not_arm():
    with pytest.raises(late_arm.BenchError):
        late_arm.bracket(0.8e-6, [], [(1.0e-6, 0.1e-9), (1.1e-6, None)])


def test_plan_interpolates_within_the_leads_found():
    amplitudes = [1.2e-6 + 1e-12 * np.exp(k) for k in (2.0, 5.0, 9.0)]
    points = [(a, law(a)) for a in amplitudes]
    targets = [law(1.2e-6 + 1e-12 * np.exp(x)) for x in (8.0, 6.5, 3.0)]
    for order in (points, points[::-1]):
        planned = late_arm.plan(order, targets, 1.2e-6)
        assert planned == pytest.approx([1.2e-6 + 1e-12 * np.exp(x) for x in (8.0, 6.5, 3.0)], rel=1e-9)


def test_plan_halves_step_by_step_below_every_lead():
    points = [(1.3e-6, 1e-9), (1.25e-6, 0.5e-9)]
    for order in (points, points[::-1]):
        planned = late_arm.plan(order, [0.6e-9, 0.2e-9, 0.1e-9], 1.2e-6)
        assert planned[0] == pytest.approx(1.2e-6 + np.exp(np.interp(0.6e-9, [0.5e-9, 1e-9],
                                                                     np.log([0.05e-6, 0.1e-6]))))
        assert planned[1:] == pytest.approx([1.225e-6, 1.2125e-6])


def test_plan_gives_none_out_of_reach():
    planned = late_arm.plan([(1.2e-6 + 3e-12, 0.1e-9)], [0.0, -0.05e-9], 1.2e-6)
    assert planned[0] == pytest.approx(1.2e-6 + 1.5e-12)
    assert planned[1] is None


def counting_ngspice(tmp_path, data):
    """An ngspice stand-in that copies the echo case to the deck's data file and notes how many
    stand-ins run while it does."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "while [ $# -gt 0 ]; do if [ \"$1\" = -o ]; then shift; log=$1; fi; deck=$1; shift; done\n"
                      "touch \"running.$$\"\n"
                      "ls running.* | wc -l >> overlap.txt\n"
                      "sleep 0.5\n"
                      f"cp {data} \"${{deck%.sp}}.txt\"\n"
                      "echo 'late_arm run done' > \"$log\"\n"
                      "rm \"running.$$\"\n")
    script.chmod(0o755)
    return folder


def test_echoes_run_side_by_side_in_order(tmp_path, monkeypatch):
    runner = runner_with(tmp_path, monkeypatch, counting_ngspice(tmp_path, CASE))
    amplitudes = [1e-6 + 1e-9 * k for k in range(7)]
    timings = runner.echoes(amplitudes, late_arm.SEARCH_END)
    assert len(timings) == 7 and runner.count == 7
    assert all(timing["stops"] == pytest.approx([6.7e-9], abs=2e-12) for timing in timings)
    for k, amplitude in enumerate(amplitudes, start=1):
        assert f"amp={amplitude:.6e}" in (tmp_path / f"late_arm_{k:02d}.sp").read_text()
    overlap = [int(line) for line in (tmp_path / "overlap.txt").read_text().split()]
    assert max(overlap) <= late_arm.WORKERS
    assert max(overlap) >= 2


def test_interleave_runs_four_descending_runs_side_by_side():
    targets = list(late_arm.LEADS[::-1])
    order = late_arm.interleave(targets, 4)
    assert sorted(order) == sorted(targets)
    assert order[:4] == pytest.approx([0.5e-9, 0.15e-9, -0.2e-9, -0.55e-9])
    assert order[4:8] == pytest.approx([0.45e-9, 0.1e-9, -0.25e-9, -0.6e-9])
    assert order[-3:] == pytest.approx([0.2e-9, -0.15e-9, -0.5e-9])
    assert late_arm.interleave([3.0, 2.0, 1.0], 4) == [3.0, 2.0, 1.0]


def test_run_complete_at_its_stop_time_whatever_arm_does():
    time = np.linspace(0, 82e-9, 821)
    assert late_arm.run_complete(time, np.full_like(time, 1.8), 82e-9, 1.8)


def test_run_complete_once_arm_is_low_after_the_check():
    time = np.linspace(0, 50e-9, 501)
    arm = np.where((time > 4e-9) & (time < 49.9e-9), 1.8, 0.0)
    assert late_arm.run_complete(time, arm, 82e-9, 1.8)


def test_short_run_with_arm_high_or_before_the_check_fails():
    time = np.linspace(0, 50e-9, 501)
    assert not late_arm.run_complete(time, np.full_like(time, 1.8), 82e-9, 1.8)
    early = np.linspace(0, 10e-9, 101)
    assert not late_arm.run_complete(early, np.zeros_like(early), 82e-9, 1.8)
