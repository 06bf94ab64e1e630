import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic  # noqa: E402
import model  # noqa: E402
from offset import BenchError  # noqa: E402


# INPUT NETWORK

def write_sweep(path, inputs, levels, current_in, current_out):
    rows = []
    for level in levels:
        for x in inputs:
            rows.append(f"{x:.6e} {current_in(x, level):.9e} {current_out(x, level):.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_sweep_table_reads_the_grid_and_turns_the_out_current(tmp_path):
    inputs = np.linspace(0.5, 1.0, 11)
    levels = [0.2, 0.4, 0.6]
    write_sweep(tmp_path / "s.txt", inputs, levels, lambda x, o: x - o, lambda x, o: 2 * x + o)
    axis, q, p = model.sweep_table(tmp_path / "s.txt", levels)
    assert np.allclose(axis, inputs)
    assert q[1, 0] == pytest.approx(0.5 - 0.4)
    assert p[2, 10] == pytest.approx(-(2.0 + 0.6))


def test_sweep_table_fails_on_a_short_or_garbled_file(tmp_path):
    inputs = np.linspace(0.5, 1.0, 11)
    write_sweep(tmp_path / "s.txt", inputs, [0.2, 0.4], lambda x, o: x, lambda x, o: o)
    with pytest.raises(BenchError):
        model.sweep_table(tmp_path / "s.txt", [0.2, 0.4, 0.6])
    (tmp_path / "g.txt").write_text("0.5 1e-3 nan\n0.6 2e-3 1\n")
    with pytest.raises(BenchError):
        model.sweep_table(tmp_path / "g.txt", [0.2])
    with pytest.raises(BenchError):
        model.sweep_table(tmp_path / "missing.txt", [0.2])


def write_raster(path, rest, levels, static, capacitance, rate=5e7, swing=0.6):
    """Runs as the deck writes them: in ramps out by swing and back, and the current into in
    adds the charge of a capacitance."""
    rows = []
    for level in levels:
        for sign in (1, -1):
            ramp = swing / rate
            times = np.arange(0, 2 * ramp + 1e-12, 20e-12)
            for t in times:
                up = t <= ramp
                x = sign * (rate * t if up else swing - rate * (t - ramp))
                slope = sign * rate * (1 if up else -1)
                current = static(x, level) + capacitance * slope
                rows.append(f"{t:.6e} {rest + x:.9e} {current:.9e} {-level:.9e} {level:.6e}")
    path.write_text("\n".join(rows) + "\n")


def test_raster_cancels_the_charging_current(tmp_path, monkeypatch):
    levels = [0.25, 0.75]
    monkeypatch.setattr(model, "RASTER_LEVELS", np.array(levels))
    write_raster(tmp_path / "r.txt", 0.76, levels, lambda x, o: 1e-3 * x + 1e-4 * o, 0.5e-12)
    axis, out, q, p = model.raster_table(tmp_path / "r.txt", 0.76)
    assert np.allclose(out, levels)
    k = np.argmin(abs(axis - (0.76 + 0.3)))
    # 25 uA of charging current would double the answer at this point.
    assert q[0, k] == pytest.approx(1e-3 * 0.3 + 1e-4 * 0.25, rel=0.02)
    k = np.argmin(abs(axis - (0.76 - 0.2)))
    assert q[1, k] == pytest.approx(-1e-3 * 0.2 + 1e-4 * 0.75, rel=0.02)
    assert p[1, k] == pytest.approx(0.75, rel=1e-3)


def test_raster_fails_without_its_levels(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "RASTER_LEVELS", np.array([0.25, 0.75, 1.25]))
    write_raster(tmp_path / "r.txt", 0.76, [0.25, 0.75], lambda x, o: x, 0.0)
    with pytest.raises(BenchError):
        model.raster_table(tmp_path / "r.txt", 0.76)


def write_admittances(tmp_path, c_in, c_miller, c_out, gm, lag, feedthrough, tau_ref):
    frequency = np.logspace(6, np.log10(2e10), 87)
    s = 2j * np.pi * frequency
    g_in, g_rf, g_out = 1e-6, 8.6e-5, 1.3e-3
    y11 = g_in + g_rf + s * (c_in + c_miller)
    y12 = -g_rf - s * c_miller
    y21 = gm / (1 + s * lag) - s * c_miller
    y22 = g_out + s * (c_out + c_miller)
    ref = feedthrough + (1 - feedthrough) / (1 + s * tau_ref)
    for name, first, second in (("in_driven.txt", y11, y21), ("out_driven.txt", y12, y22)):
        columns = [frequency, first.real, first.imag, second.real, second.imag, ref.real, ref.imag]
        np.savetxt(tmp_path / name, np.column_stack(columns))
    return g_in, g_rf, g_out


def test_two_port_recovers_known_elements(tmp_path):
    g_in, g_rf, g_out = write_admittances(tmp_path, 0.47e-12, 0.09e-12, 0.71e-12, 0.027, 25e-12, 0.08, 230e-9)
    values, conductances = model.two_port(tmp_path)
    assert values["c_in"] == pytest.approx(0.47e-12, rel=0.02)
    assert values["c_miller"] == pytest.approx(0.09e-12, rel=0.02)
    assert values["c_out"] == pytest.approx(0.71e-12, rel=0.02)
    assert values["tau_drive"] == pytest.approx(25e-12, rel=0.05)
    assert values["ref_feedthrough"] == pytest.approx(0.08, rel=0.1)
    assert values["tau_ref"] == pytest.approx(230e-9, rel=0.05)
    assert conductances[0] == pytest.approx(g_in + g_rf, rel=0.02)
    assert conductances[1] == pytest.approx(-g_rf, rel=0.02)
    assert conductances[2] == pytest.approx(-0.027, rel=0.02)
    assert conductances[3] == pytest.approx(-g_out, rel=0.02)


def test_two_port_fails_on_a_negative_capacitance(tmp_path):
    write_admittances(tmp_path, 0.47e-12, -0.09e-12, 0.71e-12, 0.027, 25e-12, 0.08, 230e-9)
    with pytest.raises(BenchError):
        model.two_port(tmp_path)


# POLES

def test_single_pole_and_corner_frequency():
    frequency = np.logspace(5, 10, 101)
    tau = 1 / (2 * np.pi * 400e6)
    response = 4 / (1 + 2j * np.pi * frequency * tau)
    assert model.single_pole(frequency, response, 1e8, 1e9) == pytest.approx(tau, rel=0.01)
    assert model.corner_frequency(frequency, response) == pytest.approx(tau, rel=0.02)
    with pytest.raises(BenchError):
        model.single_pole(frequency, np.conj(response), 1e8, 1e9)
    with pytest.raises(BenchError):
        model.corner_frequency(frequency, np.full(frequency.size, 4.0 + 0j))


# COMPARATOR, ARM AND DAC

def comparator_text(delay=lambda depth, slope: 0.8e-9, clear=0.6e-9, slopes=model.SLOPES):
    return "".join(f"point {d:g} {s:g} {delay(d, s):.5E} {clear:.5E}\n"
                   for d in model.DEPTHS for s in slopes)


def test_comparator_table_places_each_point():
    grid, clear = model.comparator_table(comparator_text(lambda d, s: 1e-9 * d + 1e-19 * s))
    assert grid.shape == (len(model.SLOPES), len(model.DEPTHS))
    assert grid[model.SLOPES.index(5e9), model.DEPTHS.index(0.2)] == pytest.approx(0.2e-9 + 5e-10)
    assert clear == pytest.approx(0.6e-9)


def test_comparator_table_on_two_slopes():
    slopes = [1e9, 2e9]
    text = comparator_text(lambda d, s: 1e-9 * d + 1e-19 * s, slopes=slopes)
    grid, _ = model.comparator_table(text, slopes)
    assert grid.shape == (2, len(model.DEPTHS))
    assert grid[0, model.DEPTHS.index(0.5)] == pytest.approx(0.5e-9 + 1e-10)
    assert grid[1, model.DEPTHS.index(0.02)] == pytest.approx(0.02e-9 + 2e-10)
    # A point given twice leaves a hole in the grid.
    twice = text.replace("point 0.02 2e+09", "point 0.02 1e+09")
    with pytest.raises(BenchError):
        model.comparator_table(twice, slopes)
    with pytest.raises(BenchError):
        model.comparator_table(text)


def test_comparator_table_fails_on_missing_or_bad_points():
    text = comparator_text()
    with pytest.raises(BenchError):
        model.comparator_table(text.split("\n", 1)[1])
    with pytest.raises(BenchError):
        model.comparator_table(comparator_text(clear=-1.0))


def arm_text(threshold, delay=1e-9, width=36e-9):
    lines = []
    for depth in model.ARM_DEPTHS:
        if depth > threshold:
            rise = 2e-9 + 2e-9 * threshold / depth + delay
            lines.append(f"point {depth:g} {rise:.6E} {rise + width:.6E}")
        else:
            lines.append(f"point {depth:g} -1 -1")
    return "\n".join(lines) + "\n"


def test_arm_figures_from_known_lobes(tmp_path):
    frequency = np.logspace(4, 9, 101)
    corner = 1 / (2 * np.pi * 55e-9)
    gain = (frequency / corner) / np.sqrt(1 + (frequency / corner) ** 2)
    np.savetxt(tmp_path / "arm_coupling.txt", np.column_stack([frequency, gain]))
    figures = model.arm_figures(arm_text(0.0375), tmp_path)
    assert figures["arm_threshold"] == pytest.approx(0.0375, abs=0.0006)
    assert figures["arm_delay"] == pytest.approx(1e-9, rel=0.05)
    assert figures["arm_width"] == pytest.approx(36e-9, rel=0.01)
    assert figures["tau_arm"] == pytest.approx(55e-9, rel=0.03)


def test_arm_figures_fail_when_arm_does_not_fire_from_one_depth_on(tmp_path):
    text = arm_text(0.0375).replace("point 0.05 ", "point 0.05 -1 -1 #").replace("#", "\n#")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    with pytest.raises(BenchError):
        model.arm_figures("\n".join(lines) + "\n", tmp_path)


def test_dac_offsets_read_pa_dac_table():
    rows = "".join(f"{code}\t{(code - 16) * 0.5:.6e}\t\n" for code in range(32))
    text = f"Index   offsets         \n{'-' * 80}\n{rows}\nstep_mv = 5e-1\n"
    dac = model.dac_offsets(text)
    assert dac[0] == pytest.approx(-8e-3)
    assert dac[31] == pytest.approx(7.5e-3)
    with pytest.raises(BenchError):
        model.dac_offsets(text.replace("31\t", "30\t"))
    with pytest.raises(BenchError):
        model.dac_offsets("step_mv = 5e-1\n")


# TRANSISTORS' WALK

def test_walk_levels_are_those_of_the_walk_row():
    assert len(model.WALK_LEVELS) == 13
    assert model.WALK_LEVELS[:3] == ["2000n", "3557n", "6325n"]
    assert model.WALK_LEVELS[-2:] == ["1124683n", "2000000n"]


def test_transistor_delays_take_the_compared_levels_of_the_walk_deck():
    text = (CASES / "walk_four_a_decade.log").read_text()
    delays = model.transistor_delays(text, model.WALK_LEVELS)
    assert list(delays) == model.WALK_LEVELS
    assert delays["2000n"] == pytest.approx(4700.0)
    assert delays["3557n"] == pytest.approx(4688.0)
    assert delays["2000000n"] == pytest.approx(4556.0)
    # 20000n must not be read from 200000n or 2000000n.
    assert delays["20000n"] == pytest.approx(4652.0)


def test_transistor_delays_of_an_unmarked_or_missing_level():
    text = (CASES / "walk_four_a_decade.log").read_text()
    unmarked = text.replace("delay_ps_6325n = 4676", "no stop edge at 6325n")
    delays = model.transistor_delays(unmarked, model.WALK_LEVELS)
    assert delays["6325n"] is None
    with pytest.raises(BenchError):
        model.walk_error(delays, delays, model.WALK_LEVELS)
    with pytest.raises(BenchError):
        model.transistor_delays(text.replace("delay_ps_6325n = 4676\n", ""), model.WALK_LEVELS)
    with pytest.raises(BenchError):
        model.transistor_delays(text.replace("delay_ps_6325n = 4676", "delay_ps_6325n = x"), model.WALK_LEVELS)


# FIGURES

def test_walk_error_takes_the_worst_difference_of_walk():
    levels = ["2000n", "20000n", "2000000n"]
    transistors = {"2000n": 4900.0, "20000n": 4950.0, "2000000n": 4750.0}
    model_delays = {"2000n": 5000.0, "20000n": 5080.0, "2000000n": 4830.0}
    # Walks differ by +30 and -20 ps; a constant offset of 100 ps is no walk error.
    assert model.walk_error(model_delays, transistors, levels) == pytest.approx(30.0)
    model_delays = {"2000n": 5000.0, "20000n": 5020.0, "2000000n": 4800.0}
    assert model.walk_error(model_delays, transistors, levels) == pytest.approx(50.0)
    model_delays["20000n"] = None
    with pytest.raises(BenchError):
        model.walk_error(model_delays, transistors, levels)


def test_trim_residuals_keep_their_sign():
    dac = np.array([(code - 16) * 0.5e-3 for code in range(32)])
    residuals = model.trim_residuals([3.2, -3.2], [9, 22], dac, 0.0)
    assert residuals == pytest.approx([-0.3, -0.2])
    residuals = model.trim_residuals([3.2], [9], dac, 0.1e-3)
    assert residuals == pytest.approx([-0.4])


def test_parameter_file_is_complete_for_the_model(tmp_path):
    logic.ideal_parameters(tmp_path / "p.txt")
    lines = (tmp_path / "p.txt").read_text().splitlines()
    assert len(lines) == 29
    kinds = [line.split()[0] for line in lines]
    assert kinds.count("scalar") == 17 and kinds.count("vector") == 9 and kinds.count("grid") == 3


def test_logic_summary():
    assert logic.summary("x\n150 passed, 2 failed\n") == (150, 2)
    with pytest.raises(BenchError):
        logic.summary("FATAL: time-out\n")
