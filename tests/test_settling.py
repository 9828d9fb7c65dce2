import numpy as np
import pytest

from test_wrdata import uneven_time
from gurneyband import settling
from gurneyband.wrdata import MeasurementError

FREQUENCY = 3e9
EDGE = 40e-9        # en crosses half swing here
DELAY = 10e-9       # output starts this long after the edge
TAU = 8e-9


def record(tau=TAU, stop=300e-9, wobble=0.0):
    time = uneven_time(stop, 60000, seed=11)
    growth = np.where(time > EDGE + DELAY, 1 - np.exp(-(time - EDGE - DELAY) / tau), 0.0)
    amplitude = 0.3 * growth * (1 + wobble * np.sin(2 * np.pi * time / 40e-9))
    output = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    enable = np.clip((time - (EDGE - 50e-12)) / 100e-12, 0, 1) * 1.2
    return time, output, enable


def test_enable_edge_at_half_swing():
    time = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    enable = np.array([0, 0, 0.3, 1.2, 1.2])
    assert settling.rising_crossing(time, enable) == pytest.approx(2e-9 + 0.3e-9 / 0.9)


def test_exponential_settling():
    time, output, enable = record()
    # 0.5 dB below final is 1 - exp(-t/tau) = 10**(-0.5/20)
    expected = DELAY + TAU * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert settling.wake_time(time, output, enable, FREQUENCY) == pytest.approx(expected, abs=0.2e-9)


def test_overshoot_counts_from_above():
    time, _, enable = record()
    after = time - EDGE - DELAY
    amplitude = np.where(after > 0, 0.3 * (1 + 0.2 * np.exp(-after / 10e-9)), 0.0)
    output = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    # the envelope comes down to 10**(0.5/20) of final once 0.2 exp(-t/10 ns) = 0.0593
    expected = DELAY + 10e-9 * np.log(0.2 / (10 ** (0.5 / 20) - 1))
    assert settling.wake_time(time, output, enable, FREQUENCY) == pytest.approx(expected, abs=0.3e-9)


def test_not_flat_at_the_end_fails():
    # a 2 % wobble moves the envelope by about 0.3 dB within the last 20 ns
    time, output, enable = record(wobble=0.02)
    with pytest.raises(MeasurementError, match="not settled"):
        settling.wake_time(time, output, enable, FREQUENCY)


def test_flat_within_a_tenth_of_a_decibel_passes():
    # a 0.2 % wobble stays under 0.04 dB
    time, output, enable = record(wobble=0.002)
    assert settling.wake_time(time, output, enable, FREQUENCY) > 0


def test_enable_without_edge_fails():
    time, output, _ = record()
    with pytest.raises(MeasurementError):
        settling.wake_time(time, output, np.full(time.size, 1.2), FREQUENCY)


# REFERENCE START-UP

def startup_record(wake_tau=6e-9, ramp_lag=0.0, stop=2e-6):
    time = uneven_time(stop, 40000, seed=5)
    final = 0.13
    ramp = final * np.clip((time - ramp_lag) / 1e-6, 0, 1)
    asleep = (time >= 1.4e-6) & (time < 1.61e-6)
    awake = time >= 1.61e-6
    reference = np.where(time < 1.4e-6, ramp, 0.0)
    reference = np.where(awake, final * (1 - np.exp(-(time - 1.61e-6) / wake_tau)), reference)
    reference[asleep] = 0.0
    enable = np.where(awake | (time < 1.4e-6), 1.2, 0.0)
    return time, reference, enable


def test_startup_wake_is_exponential():
    time, reference, enable = startup_record()
    ramp, wake = settling.startup_times(time, reference, enable, 1e-6, (1.3e-6, 1.4e-6), 1.5e-6, (1.9e-6, 2e-6))
    assert wake == pytest.approx(6e-9 * np.log(1 / 0.05), abs=0.3e-9)
    # a reference that follows the rail is within 5 % of final 50 ns before the ramp ends
    assert ramp == 0.0


def test_startup_lagging_ramp_counts_past_its_end():
    time, reference, enable = startup_record(ramp_lag=200e-9)
    ramp, _ = settling.startup_times(time, reference, enable, 1e-6, (1.3e-6, 1.4e-6), 1.5e-6, (1.9e-6, 2e-6))
    # 95 % of final is reached 0.95 us after the lagging start
    assert ramp == pytest.approx(200e-9 - 50e-9, abs=2e-9)


def test_startup_slow_wake_is_longer():
    fast = settling.startup_times(*startup_record(wake_tau=3e-9), 1e-6, (1.3e-6, 1.4e-6), 1.5e-6, (1.9e-6, 2e-6))
    slow = settling.startup_times(*startup_record(wake_tau=12e-9), 1e-6, (1.3e-6, 1.4e-6), 1.5e-6, (1.9e-6, 2e-6))
    assert slow[1] == pytest.approx(4 * fast[1], rel=0.05)


def test_startup_reference_never_stopped_fails():
    time, reference, enable = startup_record()
    reference = np.where(time > 1.2e-6, 0.13, reference)
    with pytest.raises(MeasurementError):
        settling.startup_times(time, reference, enable, 1e-6, (1.3e-6, 1.4e-6), 1.5e-6, (1.9e-6, 2e-6))


def test_startup_not_settled_at_end_fails():
    time, reference, enable = startup_record(wake_tau=200e-9)
    with pytest.raises(MeasurementError):
        settling.startup_times(time, reference, enable, 1e-6, (1.3e-6, 1.4e-6), 1.5e-6, (1.9e-6, 2e-6))


# END OF A PULSE

def pulse(time, edges):
    level = np.zeros(time.size)
    for rise, fall in edges:
        level += np.clip((time - rise + 0.05e-9) / 0.1e-9, 0, 1) * np.clip((fall + 0.05e-9 - time) / 0.1e-9, 0, 1)
    return 1.2 * level


def test_pulse_end_takes_the_fall_of_the_last_pulse_after_the_start():
    time = np.linspace(0, 200e-9, 20001)
    fc = pulse(time, [(10e-9, 20e-9), (60e-9, 90e-9), (130e-9, 150e-9)])
    assert settling.pulse_end(time, fc, 50e-9, "fc") == pytest.approx(150e-9, abs=1e-12)
    assert settling.pulse_end(time, fc, 100e-9, "fc") == pytest.approx(150e-9, abs=1e-12)
    assert settling.pulse_end(time, pulse(time, [(60e-9, 90e-9)]), 50e-9, "fc") == pytest.approx(90e-9, abs=1e-12)


def test_pulse_still_high_or_never_raised_fails():
    time = np.linspace(0, 200e-9, 20001)
    with pytest.raises(MeasurementError, match="still high"):
        settling.pulse_end(time, pulse(time, [(60e-9, 300e-9)]), 50e-9, "fc")
    with pytest.raises(MeasurementError, match="does not rise after"):
        settling.pulse_end(time, pulse(time, [(10e-9, 20e-9)]), 50e-9, "fc")
    with pytest.raises(MeasurementError, match="fc never moves"):
        settling.pulse_end(time, np.zeros(time.size), 50e-9, "fc")
