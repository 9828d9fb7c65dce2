import numpy as np
import pytest

from gurneyband import stress
from gurneyband.compression import Level
from gurneyband.stress import Peak
from gurneyband.wrdata import MeasurementError

TIME = np.linspace(0, 2e-9, 401)
SWING = np.sin(2 * np.pi * 3e9 * TIME)


def device(prefix, d, g, s, b):
    return {f"{prefix}_d": d + 0 * TIME, f"{prefix}_g": g + 0 * TIME, f"{prefix}_s": s + 0 * TIME, f"{prefix}_b": b + 0 * TIME}


def level(input_dbm, gain_db, peaks):
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    output = np.sqrt(2 * 50 * 1e-3 * 10 ** ((input_dbm + gain_db) / 10))
    return Level(source, output, 0.1, peaks=peaks)


# DEVICES FROM VECTOR NAMES

def test_devices_are_grouped_by_kind_and_name():
    vectors = {"time": TIME, "imain": TIME, **device("lv_drv_m1", 1, 0.5, 0, 0), **device("hv_s2_m2", 2, 1, 0, 0)}
    found = stress.devices(vectors)
    assert sorted(found) == [("hv", "s2_m2"), ("lv", "drv_m1")]
    assert found[("lv", "drv_m1")]["g"][0] == 0.5


def test_a_device_without_its_bulk_fails():
    vectors = device("lv_drv_m1", 1, 0.5, 0, 0)
    del vectors["lv_drv_m1_b"]
    with pytest.raises(MeasurementError, match="drv_m1 has no vector for terminal b"):
        stress.devices(vectors)


def test_no_devices_fails():
    with pytest.raises(MeasurementError, match="no device terminals"):
        stress.devices({"time": TIME, "imain": TIME})


def test_one_name_as_both_kinds_fails():
    with pytest.raises(MeasurementError, match="both lv and hv"):
        stress.devices({**device("lv_m1", 1, 0, 0, 0), **device("hv_m1", 1, 0, 0, 0)})


# PEAKS OVER A WINDOW

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_takes_the_largest_pair_of_either_sign(sign):
    # the gate swings 0.9 V about 0.3 V against a source at 1.5 V: gate to source peaks at 2.1 V
    terminals = {("hv", "m3"): {"d": 1.45 + 0 * TIME, "g": 0.3 + sign * 0.9 * SWING, "s": 1.5 + 0 * TIME, "b": 0 * TIME}}
    peak = stress.peaks(TIME, terminals, 0, 2e-9)[("hv", "m3")]
    assert peak.volts == pytest.approx(2.1, abs=1e-3)
    assert peak.pair == "gs"
    assert peak.device == "m3"


def test_peak_ignores_what_lies_outside_the_window():
    drain = np.where(TIME < 0.5e-9, 3.75, 1.0) + 0.2 * SWING
    terminals = {("lv", "m1"): {"d": drain, "g": 0.5 + 0 * TIME, "s": 0 * TIME, "b": 0 * TIME}}
    assert stress.peaks(TIME, terminals, 1e-9, 2e-9)[("lv", "m1")].volts == pytest.approx(1.2, abs=1e-3)
    assert stress.peaks(TIME, terminals, 0, 2e-9)[("lv", "m1")].volts == pytest.approx(3.75 + 0.2, abs=1e-2)


def test_a_window_without_points_fails():
    terminals = {("lv", "m1"): {terminal: 0 * TIME for terminal in "dgsb"}}
    with pytest.raises(MeasurementError, match="too few time points"):
        stress.peaks(TIME, terminals, 3e-9, 4e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_kind_in_either_order(order):
    peaks = {("lv", "a"): Peak(1.2, "a", "db"), ("lv", "b"): Peak(1.4, "b", "ds"), ("hv", "c"): Peak(3.0, "c", "dg")}
    peaks = dict(list(peaks.items())[::order])
    assert stress.worst(peaks, "lv") == Peak(1.4, "b", "ds")
    assert stress.worst(peaks, "hv") == Peak(3.0, "c", "dg")
    with pytest.raises(MeasurementError, match="no lv device"):
        stress.worst({("hv", "c"): Peak(3.0, "c", "dg")}, "lv")


# UP TO THE COMPRESSION POINT

def sweep(first, second):
    # gain 20 dB compressing 0.4 dB at level 2 and 1.6 dB at level 3, so 1 dB lies halfway
    gains = [20.0, 19.9, 19.6, 18.4, 17.0]
    rows = []
    for number, gain in enumerate(gains):
        peaks = {("lv", "a"): Peak(first[number], "a", "db"), ("lv", "b"): Peak(second[number], "b", "ds")}
        rows.append(level(-20 + 4 * number, gain, peaks))
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_worst_interpolates_at_the_compression_point(order):
    # a reaches 1.3 halfway between 1.2 and 1.4, above b's 1.25 before compression; b's 2.0 beyond is not counted
    levels = sweep([1.0, 1.1, 1.2, 1.4, 1.6], [1.25, 1.25, 1.25, 1.25, 2.0])[::order]
    assert stress.worst_to_compression(levels, "lv") == Peak(pytest.approx(1.3), "a", "db")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_can_come_before_the_compression_point(order):
    levels = sweep([1.0, 1.1, 1.2, 1.4, 1.6], [1.1, 1.45, 1.2, 1.2, 2.0])[::order]
    assert stress.worst_to_compression(levels, "lv") == Peak(1.45, "b", "ds")


def test_levels_with_different_devices_fail():
    levels = sweep([1.0] * 5, [1.0] * 5)
    del levels[1].peaks[("lv", "b")]
    with pytest.raises(MeasurementError, match="same devices"):
        stress.worst_to_compression(levels, "lv")
