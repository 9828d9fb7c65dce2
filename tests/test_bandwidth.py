import numpy as np
import pytest

from gurneyband import bandwidth
from gurneyband.wrdata import MeasurementError


def grid(step):
    """Sweep from 0.1 to 20 GHz whose points fall on every peak used here."""
    return 0.1e9 + step * np.arange(int(round(19.9e9 / step)) + 1)


def band_pass(frequency, centre, peak_db, half_width):
    """A gain curve in dB that falls 3 dB exactly half_width away from centre on either side, linear in dB."""
    return peak_db - 3.0 * np.abs(frequency - centre) / half_width


def test_edges_of_a_known_band_pass():
    frequency = grid(0.05e9)
    gain_db = band_pass(frequency, 8.6e9, 19.0, 0.9e9)
    assert bandwidth.gain_at(frequency, gain_db, 8.5e9) == pytest.approx(19.0 - 3 * 0.1 / 0.9, abs=1e-9)
    assert bandwidth.bandwidth(frequency, gain_db, 8.5e9) == pytest.approx(1.8e9, rel=1e-6)


def test_asymmetric_band_pass_in_both_directions():
    frequency = grid(0.1e9)
    gain_db = np.where(frequency < 3e9, 22 - 3 * (3e9 - frequency) / 0.2e9, 22 - 3 * (frequency - 3e9) / 0.6e9)
    assert bandwidth.bandwidth(frequency, gain_db, 3.0e9) == pytest.approx(0.8e9, rel=1e-6)
    mirrored = np.where(frequency < 3e9, 22 - 3 * (3e9 - frequency) / 0.6e9, 22 - 3 * (frequency - 3e9) / 0.2e9)
    assert bandwidth.bandwidth(frequency, mirrored, 3.0e9) == pytest.approx(0.8e9, rel=1e-6)


def test_peak_outside_the_target_band_gives_zero():
    frequency = grid(0.05e9)
    gain_db = band_pass(frequency, 5e9, 20.0, 0.5e9)
    assert bandwidth.bandwidth(frequency, gain_db, 8.5e9) == 0.0


def test_peak_above_twelve_gigahertz_is_ignored():
    frequency = grid(0.05e9)
    gain_db = np.maximum(band_pass(frequency, 8.5e9, 15.0, 1e9), band_pass(frequency, 15e9, 25.0, 0.5e9))
    assert bandwidth.bandwidth(frequency, gain_db, 8.5e9) == pytest.approx(2e9, rel=1e-6)


def test_edge_outside_the_sweep_fails():
    frequency = np.linspace(7e9, 10e9, 100)
    gain_db = band_pass(frequency, 8.5e9, 19.0, 3e9)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        bandwidth.bandwidth(frequency, gain_db, 8.5e9, low=7e9, high=10e9)


def test_target_outside_the_sweep_fails():
    frequency = np.linspace(1e9, 5e9, 100)
    with pytest.raises(MeasurementError):
        bandwidth.gain_at(frequency, np.zeros(100), 8.5e9)
