import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from datasheet_plots import PlotError, cumulative_noise, delays, relative_walk  # noqa: E402


def test_flat_density_integrates_to_root_bandwidth():
    frequency = np.linspace(0.0, 2e9, 2001)
    density = np.full_like(frequency, 1e-9)
    f, rms = cumulative_noise(frequency, density)
    assert f[0] == pytest.approx(10e6)
    assert rms[-1] == pytest.approx(1e-9 * np.sqrt(1e9 - f[0]), rel=1e-6)
    assert rms[0] == 0.0


def test_band_cuts_the_noise_outside():
    frequency = np.linspace(1e6, 2e9, 4001)
    density = np.where(frequency > 1e9, 1e-6, 1e-9)
    _, rms = cumulative_noise(frequency, density)
    assert rms[-1] < 2e-9 * np.sqrt(1e9)


@pytest.mark.parametrize("frequency, density", [
    ([1e6, 2e6], [1e-9, 1e-9]),
    ([2e9, 1e7, 1e8], [1e-9, 1e-9, 1e-9]),
    ([1e7, 1e8, 1e9], [1e-9, 1e-9]),
])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(PlotError):
        cumulative_noise(frequency, density)


def test_walk_taken_from_earliest_in_range_both_orders():
    amplitude = np.array([2e-6, 2e-4, 2e-3, 2e-2])
    for delay in (np.array([5000.0, 4900.0, 5100.0, 3000.0]), np.array([4900.0, 5000.0, 5100.0, 3000.0])):
        relative = relative_walk(amplitude, delay)
        assert relative.min() == -1900.0
        assert relative[:3].min() == 0.0
        assert relative[:3].max() == 200.0


def test_delays_read_in_amplitude_order_and_fail_when_missing():
    text = "delay_ps_20000n = 4800\ndelay_ps_2000n = 4900.5\n"
    amplitude, delay = delays(text, "delay_ps_")
    assert list(amplitude) == pytest.approx([2e-6, 2e-5])
    assert list(delay) == [4900.5, 4800.0]
    with pytest.raises(PlotError):
        delays("walk_pp_ps = 200\n", "delay_ps_")
