import numpy as np
import pytest

from test_wrdata import uneven_time, write_wrdata
from gurneyband import model, model_bench
from gurneyband.model import Cascade, Rapp, Saleh, Stage
from gurneyband.wrdata import MeasurementError

FLAT = Saleh(0.0, 0.0, 0.0)


# RAPP CURVE

def test_rapp_at_its_knee():
    # G A_in = A_sat gives A_sat / 2^(1/(2p))
    curve = Rapp(gain=10.0, saturation=2.0, smoothness=1.0)
    assert curve(0.2) == pytest.approx(2.0 / np.sqrt(2))
    assert curve(1e-6) == pytest.approx(1e-5, rel=1e-9)


def test_rapp_one_db_point_in_closed_form():
    # p = 1: G A_in / A_sat = sqrt(10^0.1 - 1) = 0.508847, and the output is 1 dB under G A_in
    curve = Rapp(gain=10.0, saturation=2.0, smoothness=1.0)
    assert curve.compression_output() == pytest.approx(2.0 * 0.508847 * 0.891251, rel=1e-5)

    source, output = model.compression_point(Stage(curve, FLAT))
    assert source == pytest.approx(2.0 * 0.508847 / 10.0, rel=1e-5)
    assert output == pytest.approx(0.907021, rel=1e-5)
    assert 20 * np.log10(output / source) == pytest.approx(20 - 1.0, abs=1e-9)


@pytest.mark.parametrize("smoothness", [0.4, 1.0, 3.0, 12.0])
def test_numeric_one_db_point_agrees_with_the_formula(smoothness):
    curve = Rapp(gain=4.0, saturation=0.7, smoothness=smoothness)
    _, output = model.compression_point(Stage(curve, FLAT))
    assert output == pytest.approx(curve.compression_output(), rel=1e-8)
    _, output = model.compression_point(Stage(curve, FLAT), compression_db=3.0)
    assert output == pytest.approx(curve.compression_output(3.0), rel=1e-8)


def test_sharper_knee_compresses_later_in_output():
    soft = Rapp(gain=4.0, saturation=0.7, smoothness=0.5).compression_output()
    hard = Rapp(gain=4.0, saturation=0.7, smoothness=5.0).compression_output()
    assert soft < hard < 0.7


@pytest.mark.parametrize("values", [(0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, float("nan"))])
def test_rapp_rejects_a_parameter_that_is_not_positive(values):
    with pytest.raises(MeasurementError):
        Rapp(*values)


# SALEH AM-PM

def test_saleh_phase_saturates_at_alpha_over_beta():
    curve = Saleh(offset=0.5, alpha=-2.0, beta=4.0)
    assert curve(0.0) == pytest.approx(0.5)
    assert curve(0.5) == pytest.approx(0.5 - 2.0 * 0.25 / 2.0)
    assert curve(1e6) == pytest.approx(0.5 - 0.5, abs=1e-9)


def test_saleh_rejects_a_negative_beta():
    with pytest.raises(MeasurementError):
        Saleh(0.0, 1.0, -0.1)


# CASCADE

def test_cascade_small_signal_carries_every_phase():
    first = Stage(Rapp(3.0, 1.0, 2.0), Saleh(0.2, 0.0, 0.0))
    second = Stage(Rapp(2.0, 1.0, 2.0), Saleh(-0.5, 0.0, 0.0))
    cascade = Cascade(first, 0.5 * np.exp(1j * 1.0), second)
    assert abs(cascade.small_signal) == pytest.approx(3.0)
    assert np.angle(cascade.small_signal) == pytest.approx(0.2 + 1.0 - 0.5)
    assert np.angle(cascade(1e-6)) == pytest.approx(0.7)


def test_cascade_behind_a_linear_stage_compresses_at_the_second_stage():
    # The first stage stays linear, so the cascade's 1-dB output is the second stage's own.
    linear = Stage(Rapp(5.0, 1e6, 2.0), FLAT)
    limiter = Stage(Rapp(2.0, 0.8, 1.5), Saleh(0.0, -1.0, 1.0))
    cascade = Cascade(linear, 0.25, limiter)
    source, output = model.compression_point(cascade)
    alone_source, alone_output = model.compression_point(limiter)
    assert output == pytest.approx(alone_output, rel=1e-6)
    assert source == pytest.approx(alone_source / (5.0 * 0.25), rel=1e-6)


def test_two_compressing_stages_compress_earlier_than_either():
    first = Stage(Rapp(4.0, 1.0, 2.0), FLAT)
    second = Stage(Rapp(2.0, 1.0, 2.0), FLAT)
    cascade = Cascade(first, 1.0, second)
    _, output = model.compression_point(cascade)
    _, alone = model.compression_point(second)
    assert output < alone


def test_cascade_rejects_a_zero_link():
    stage = Stage(Rapp(2.0, 1.0, 2.0), FLAT)
    with pytest.raises(MeasurementError):
        Cascade(stage, 0.0, stage)


def test_an_amplifier_that_never_compresses_fails():
    class Linear:
        small_signal = 2.0

        def __call__(self, amplitude):
            return 2.0 * amplitude

    with pytest.raises(MeasurementError, match="never falls"):
        model.compression_point(Linear())


# FITS

SOURCES = np.geomspace(1e-3, 0.6, 9)


def test_rapp_fit_recovers_its_parameters():
    truth = Rapp(gain=8.0, saturation=1.2, smoothness=2.5)
    fitted, errors = model.fit_rapp(SOURCES, truth(SOURCES))
    assert fitted.gain == pytest.approx(8.0, rel=1e-5)
    assert fitted.saturation == pytest.approx(1.2, rel=1e-5)
    assert fitted.smoothness == pytest.approx(2.5, rel=1e-4)
    assert np.max(np.abs(errors)) < 1e-6


def test_rapp_fit_in_either_order():
    truth = Rapp(gain=3.0, saturation=0.5, smoothness=0.8)
    forward, _ = model.fit_rapp(SOURCES, truth(SOURCES))
    backward, _ = model.fit_rapp(SOURCES[::-1], truth(SOURCES)[::-1])
    assert backward.smoothness == pytest.approx(forward.smoothness, rel=1e-6)
    assert backward.saturation == pytest.approx(0.5, rel=1e-4)


def test_saleh_fit_recovers_its_parameters():
    truth = Saleh(offset=0.4, alpha=-1.5, beta=3.0)
    fitted, errors = model.fit_saleh(SOURCES, truth(SOURCES))
    assert fitted.offset == pytest.approx(0.4, abs=1e-6)
    assert fitted.alpha == pytest.approx(-1.5, rel=1e-4)
    assert fitted.beta == pytest.approx(3.0, rel=1e-4)
    assert np.max(np.abs(errors)) < 1e-6


def test_saleh_fit_unwraps_a_phase_across_pi():
    truth = Saleh(offset=np.pi - 0.05, alpha=0.8, beta=1.0)
    wrapped = np.angle(np.exp(1j * truth(SOURCES)))
    fitted, _ = model.fit_saleh(SOURCES, wrapped)
    assert fitted.alpha == pytest.approx(0.8, rel=1e-4)


def test_stage_fit_from_phasors_keeps_the_sign_of_the_phase():
    truth = Stage(Rapp(6.0, 0.9, 1.7), Saleh(-1.1, 0.6, 2.0))
    inputs = SOURCES * np.exp(1j * np.linspace(0.0, 3.0, SOURCES.size))
    fit = model.fit_stage(inputs, truth(inputs))
    assert fit.stage.am_pm.offset == pytest.approx(-1.1, abs=1e-6)
    assert fit.stage.am_pm.alpha == pytest.approx(0.6, rel=1e-4)
    assert fit.stage.am_am.gain == pytest.approx(6.0, rel=1e-5)
    assert fit.am_am_worst_db < 1e-6


def test_levels_past_the_fit_range_are_left_out():
    # the two highest levels collapse 10 dB further than the curve, as a block past saturation
    # the curve itself reaches 3.3 dB of compression at 0.2 V
    truth = Stage(Rapp(6.0, 0.9, 1.7), FLAT)
    sources = np.geomspace(1e-3, 0.2, 9)
    outputs = truth(sources)
    outputs[-2:] *= 10 ** (-10 / 20)
    limited = model.fit_stage(sources, outputs, compression_limit_db=4.5)
    assert limited.points == sources.size - 2
    assert limited.stage.am_am.smoothness == pytest.approx(1.7, rel=1e-4)
    whole = model.fit_stage(sources, outputs)
    assert whole.points == sources.size
    assert whole.am_am_worst_db > 0.5


def test_a_fit_range_that_keeps_too_few_levels_fails():
    truth = Stage(Rapp(6.0, 0.9, 1.7), FLAT)
    with pytest.raises(MeasurementError, match="at least 5"):
        model.fit_stage(SOURCES, truth(SOURCES), compression_limit_db=0.001)


def test_a_rapp_fit_needs_five_points():
    truth = Rapp(8.0, 1.2, 2.5)
    with pytest.raises(MeasurementError, match="at least 5"):
        model.fit_rapp(SOURCES[:4], truth(SOURCES[:4]))


@pytest.mark.parametrize("damage", ["nan", "zero", "negative", "repeat", "short", "complex"])
def test_garbled_points_fail(damage):
    inputs = SOURCES.copy()
    outputs = Rapp(8.0, 1.2, 2.5)(SOURCES)
    if damage == "nan":
        outputs[3] = np.nan
    elif damage == "zero":
        outputs[3] = 0.0
    elif damage == "negative":
        inputs[2] = -inputs[2]
    elif damage == "repeat":
        inputs[4] = inputs[5]
    elif damage == "short":
        outputs = outputs[:-1]
    elif damage == "complex":
        outputs = outputs * 1j
    with pytest.raises(MeasurementError):
        model.fit_rapp(inputs, outputs)


def test_garbled_phases_fail():
    with pytest.raises(MeasurementError):
        model.fit_saleh(SOURCES, np.full(SOURCES.size, np.inf))


# BENCH: TONE, DECK AND LEVELS

def test_tone_is_warped_back_to_the_band_centre():
    state = model_bench.STATES["x"]
    step = 1 / state.tone / state.points
    assert np.tan(np.pi * state.tone * step) / (np.pi * step) == pytest.approx(8.5e9, rel=1e-12)
    assert state.tone == pytest.approx(8.464302e9, rel=1e-6)


def test_available_power_of_the_source():
    # 0 dBm available behind 50 ohm is an open-circuit amplitude of sqrt(0.4) V
    assert model_bench.source_volts(model_bench.CHAIN, 0.0) == pytest.approx(np.sqrt(0.4))
    assert model_bench.source_volts(model_bench.MAIN, 0.0) == pytest.approx(np.sqrt(8 * 846e-3))


def test_top_deck_steps_the_tone_after_each_window(tmp_path):
    sweep = model_bench.Sweep((-30, -20, -10, -5, 0), 10e-9, 8e-9)
    text = model_bench.top_deck(model_bench.MAIN, model_bench.STATES["x"], sweep, tmp_path / "h.spice", tmp_path / "n.spice", "tt")
    lines = text.splitlines()
    assert lines[0].startswith("Gurneyband")
    assert f".include {tmp_path / 'h.spice'}" in lines
    assert f".csparam stop={42e-9:.9e}" in lines
    corners = [line.split()[1:] for line in lines if line.startswith("+ ") and len(line.split()) > 2]
    times = [float(value) for row in corners for value in row[0::2]]
    volts = [float(value) for row in corners for value in row[1::2]]
    assert times == sorted(times)
    assert times[1:3] == pytest.approx([10e-9, 10.1e-9])
    # two arms make the open-circuit amplitude, so each carries half
    assert volts[0] == pytest.approx(0.5 * np.sqrt(8 * 846 * 1e-3 * 10**-3))
    assert volts[-1] == pytest.approx(0.5 * np.sqrt(8 * 846 * 1e-3))


def test_a_sweep_needs_rising_levels_and_room_for_two_windows():
    with pytest.raises(MeasurementError):
        model_bench.Sweep((-30, -20, -25, -10, 0), 10e-9, 8e-9)
    with pytest.raises(MeasurementError):
        model_bench.Sweep((-30, -20, -10, -5, 0), 10e-9, 3e-9)


SWEEP = model_bench.Sweep((-30, -20, -15, -10, -5), 10e-9, 8e-9)
STATE = model_bench.STATES["x"]
GAIN = 4.0 * np.exp(-0.7j)


def record(path, drift=0.0, stop=None, drop=None):
    """A driver-block record with a gain of GAIN from vin to vdrain at every level"""
    stop = SWEEP.stop if stop is None else stop
    time = uneven_time(stop, 2 * int(stop * STATE.tone * STATE.points), seed=3)
    amplitude = np.full(time.size, model_bench.source_volts(model_bench.DRIVER, SWEEP.levels[0]))
    for end, level in zip(SWEEP.ends, SWEEP.levels[1:]):
        amplitude[time > end] = model_bench.source_volts(model_bench.DRIVER, level)
    carrier = np.exp(2j * np.pi * STATE.tone * time)
    growth = 1 + drift * time / stop
    vectors = {
        "vin": np.real(amplitude * carrier),
        "vdrain": np.real(GAIN * growth * amplitude * carrier),
        "vgate": np.real(0.3 * GAIN * amplitude * carrier),
        "vdd": np.full(time.size, 1.2), "idd": np.full(time.size, 0.024),
        "vddpa": np.full(time.size, 1.5), "iddpa": np.full(time.size, 0.043),
        "vddio": np.full(time.size, 3.3), "iddio": np.full(time.size, 0.0005),
    }
    if drop:
        del vectors[drop]
    write_wrdata(path, "time", time, vectors)
    return path


def test_levels_read_the_tone_of_each_window(tmp_path):
    readings = model_bench.read_levels(record(tmp_path / "driver.txt"), model_bench.DRIVER, STATE, SWEEP)
    assert [reading.source_dbm for reading in readings] == list(SWEEP.levels)
    for reading, level in zip(readings, SWEEP.levels):
        assert abs(reading.phasors["vin"]) == pytest.approx(model_bench.source_volts(model_bench.DRIVER, level), rel=1e-4)
        ratio = reading.phasors["vdrain"] / reading.phasors["vin"]
        assert abs(ratio) == pytest.approx(4.0, rel=1e-4)
        assert np.angle(ratio) == pytest.approx(-0.7, abs=1e-3)
        assert reading.dc_watts == pytest.approx(1.2 * 0.024 + 1.5 * 0.043 + 3.3 * 0.0005, rel=1e-6)


def test_a_level_still_moving_fails(tmp_path):
    # 0.1 dB over the whole record moves about 0.005 dB a window, 1 dB about 0.05 dB
    model_bench.read_levels(record(tmp_path / "driver.txt", drift=0.0115), model_bench.DRIVER, STATE, SWEEP)
    with pytest.raises(MeasurementError, match="still settling"):
        model_bench.read_levels(record(tmp_path / "driver.txt", drift=0.122), model_bench.DRIVER, STATE, SWEEP)


def test_a_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ends at"):
        model_bench.read_levels(record(tmp_path / "driver.txt", stop=40e-9), model_bench.DRIVER, STATE, SWEEP)


def test_a_record_without_a_rail_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no column iddpa"):
        model_bench.read_levels(record(tmp_path / "driver.txt", drop="iddpa"), model_bench.DRIVER, STATE, SWEEP)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.read_levels(tmp_path / "driver.txt", model_bench.DRIVER, STATE, SWEEP)


def test_a_sweep_that_disagrees_with_the_record_fails(tmp_path):
    other = model_bench.Sweep((-30, -20, -14, -10, -5), 10e-9, 8e-9)
    with pytest.raises(MeasurementError, match="the sweep sets"):
        model_bench.read_levels(record(tmp_path / "driver.txt"), model_bench.DRIVER, STATE, other)


def test_first_level_against_ac():
    assert model_bench.check_reference("chain", 1.004, 1.0) == pytest.approx(20 * np.log10(1.004))
    with pytest.raises(MeasurementError, match="against AC"):
        model_bench.check_reference("chain", 1.01, 1.0)
    with pytest.raises(MeasurementError, match="against AC"):
        model_bench.check_reference("chain", np.exp(1j * np.radians(1.0)), 1.0)
