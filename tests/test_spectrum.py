import numpy as np
import pytest

from test_wrdata import uneven_time
from gurneyband import spectrum
from gurneyband.wrdata import MeasurementError


@pytest.mark.parametrize("frequency", [3.0e9, 8.5e9])
def test_phasor_amplitude_and_phase_on_uneven_points(frequency):
    time = uneven_time(6e-9, 4000, seed=1)
    values = 0.2 + 0.731 * np.cos(2 * np.pi * frequency * time - 0.6) + 0.1 * np.cos(4 * np.pi * frequency * time)
    start, stop, _ = spectrum.whole_periods(1e-9, 6e-9, frequency)
    amplitude = spectrum.phasor(time, values, frequency, start, stop)
    assert abs(amplitude) == pytest.approx(0.731, rel=2e-3)
    assert np.angle(amplitude) == pytest.approx(-0.6, abs=5e-3)


def test_hann_window_rejects_the_other_tone():
    time = uneven_time(20e-9, 12000, seed=2)
    values = 0.05 * np.sin(2 * np.pi * 3.0e9 * time) + 1.0 * np.sin(2 * np.pi * 8.5e9 * time)
    start, stop, _ = spectrum.whole_periods(1.3e-9, 19.1e-9, 3.0e9)
    assert abs(spectrum.phasor(time, values, 3.0e9, start, stop, window="hann")) == pytest.approx(0.05, rel=5e-3)
    start, stop, _ = spectrum.whole_periods(1.3e-9, 19.1e-9, 8.5e9)
    assert abs(spectrum.phasor(time, values, 8.5e9, start, stop, window="hann")) == pytest.approx(1.0, rel=2e-3)


def test_whole_periods_keeps_the_requested_end():
    start, stop, count = spectrum.whole_periods(0.0, 1.05e-9, 3e9)
    assert (start, count) == (0.0, 3)
    assert stop == pytest.approx(1e-9)
    start, stop, count = spectrum.whole_periods(0.0, 1.05e-9, 3e9, align="stop")
    assert stop == 1.05e-9
    assert start == pytest.approx(0.05e-9)


def test_no_whole_period_fails():
    with pytest.raises(MeasurementError):
        spectrum.whole_periods(0.0, 0.2e-9, 3e9)


def test_envelope_of_a_ramp():
    frequency = 3e9
    time = uneven_time(10e-9, 8000, seed=3)
    values = (0.1 + 0.05e9 * time) * np.sin(2 * np.pi * frequency * time)
    centres, amplitude = spectrum.envelope(time, values, frequency)
    assert centres[-1] == pytest.approx(10e-9 - 0.5 / frequency)
    assert amplitude == pytest.approx(0.1 + 0.05e9 * centres, rel=2e-3)


def test_mean_on_uneven_points():
    time = uneven_time(4e-9, 500, seed=4)
    values = 3e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert spectrum.mean(time, values, 1e-9, 3e-9) == pytest.approx(3e-3, rel=1e-3)
    ramp = 1e9 * time
    assert spectrum.mean(time, ramp, 1e-9, 3e-9) == pytest.approx(2.0, rel=1e-9)


def test_window_outside_the_record_fails():
    time = uneven_time(4e-9, 500, seed=5)
    with pytest.raises(MeasurementError):
        spectrum.phasor(time, np.sin(time), 1e9, 2e-9, 5e-9)
