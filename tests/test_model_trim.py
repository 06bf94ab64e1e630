import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic  # noqa: E402
import model  # noqa: E402
import model_trim  # noqa: E402
from offset import BenchError  # noqa: E402

STEP = 0.5e-3
DAC = np.array([(code - 16) * STEP for code in range(32)])


def ideal_chain():
    """A chain that trips at zero, with gains of 4 and 4 and the poles of the logic bench."""
    return dict(first_in=[-1.0, 1.0], first_out=[-4.0, 4.0], second_in=[-4.0, 4.0],
                second_out=[-16.0, 16.0], tau_first=0.2e-9, tau_second=0.35e-9,
                tau_second_trim=9e-9, trip=0.0, x_trip=0.0)


def write_trim_file(path, dac=DAC):
    delay = np.full((len(model_trim.TRIM_SLOPES), len(model.DEPTHS)), 1e-9)
    model_trim.trim_parameters(path, 0.76, 0.76, ideal_chain(), delay, dac)
    return path


# PARAMETER FILE

def test_trim_file_holds_the_entries_of_a_trim_at_rest(tmp_path):
    lines = write_trim_file(tmp_path / "p.txt").read_text().splitlines()
    kinds = [line.split()[0] for line in lines]
    names = [line.split()[1] for line in lines]
    assert kinds.count("scalar") == 6 and kinds.count("vector") == 7 and kinds.count("grid") == 1
    assert "tau_second_trim" in names and "dac" in names and "delay" in names
    assert not {"tia_q", "tia_p", "c_in", "arm_threshold", "clear_delay"} & set(names)
    dac_line = lines[names.index("dac")].split()
    assert int(dac_line[2]) == 32
    assert float(dac_line[3]) == pytest.approx(-8e-3)


# TRIM WITH THE NETWORK AT REST

def test_trim_only_model_picks_the_known_codes(tmp_path):
    parameters = write_trim_file(tmp_path / "p.txt")
    offsets = [3.2, -3.2, 1.1, -0.3]
    codes = model.model_trim(tmp_path, parameters, offsets, trim_only=True)
    # The search ends on the highest code that leaves the chain input at or below zero.
    assert codes == [9, 22, 13, 16]
    residuals = model.trim_residuals(offsets, codes, DAC, 0.0)
    assert residuals == pytest.approx([-0.3, -0.2, -0.4, -0.3])


def test_swapped_msb_moves_the_trim(tmp_path):
    swapped = DAC[[code ^ 16 for code in range(32)]]
    parameters = write_trim_file(tmp_path / "p.txt", swapped)
    offsets = [3.2, -3.2]
    codes = model.model_trim(tmp_path, parameters, offsets, trim_only=True)
    # Every code below 10000 adds 8 to 15.5 mV, so the search clears every bit for a positive
    # offset; a negative one keeps the MSB and trims on the lower bits alone.
    assert codes == [0, 22]
    residuals = model.trim_residuals(offsets, codes, swapped, 0.0)
    assert residuals == pytest.approx([11.2, -0.2])


def test_trim_only_model_refuses_a_whole_file(tmp_path):
    logic.ideal_parameters(tmp_path / "whole.txt")
    with pytest.raises(BenchError):
        model.model_trim(tmp_path, tmp_path / "whole.txt", [1.0], trim_only=True)


def test_whole_model_refuses_a_trim_file(tmp_path):
    parameters = write_trim_file(tmp_path / "p.txt")
    with pytest.raises(BenchError):
        model.model_trim(tmp_path, parameters, [1.0])


def test_trim_file_without_its_dac_fails(tmp_path):
    parameters = write_trim_file(tmp_path / "p.txt")
    lines = [line for line in parameters.read_text().splitlines() if not line.startswith("vector dac")]
    parameters.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model.model_trim(tmp_path, parameters, [1.0], trim_only=True)


def test_trim_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_trim.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
