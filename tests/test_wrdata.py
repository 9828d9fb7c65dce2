from pathlib import Path

import numpy as np
import pytest

from gurneyband import wrdata
from gurneyband.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def uneven_time(stop, points, seed):
    """Time points from 0 to stop, each moved at random by up to 40 % of the mean step, like a simulator's."""
    generator = np.random.default_rng(seed)
    step = stop / (points - 1)
    time = step * (np.arange(points) + generator.uniform(-0.4, 0.4, points))
    time[0], time[-1] = 0.0, stop
    return time


def test_complex_columns_of_an_ngspice_file():
    # written by ngspice from cases/ngspice_ac.cir: 1 kohm and 1 pF, gain = 2 v(b) / v(a)
    vectors = wrdata.read(CASES / "ngspice_ac.txt", ["frequency", "gain", "v(b)"])
    frequency = vectors["frequency"]
    expected = 2 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert frequency == pytest.approx([1e9, 2e9, 3e9])
    assert vectors["gain"] == pytest.approx(expected, rel=1e-6)
    assert vectors["v(b)"] == pytest.approx(expected / 2, rel=1e-6)


def test_names_match_without_case(tmp_path):
    path = tmp_path / "t.txt"
    write_wrdata(path, "time", [0, 1, 2], {"Vout": [1.0, 2.0, 3.0]})
    assert wrdata.read(path, ["vout"])["vout"] == pytest.approx([1, 2, 3])


def test_repeated_time_points_are_dropped(tmp_path):
    path = tmp_path / "t.txt"
    write_wrdata(path, "time", [0, 1, 1, 2], {"vout": [0.0, 1.0, 5.0, 2.0]})
    vectors = wrdata.scale(wrdata.read(path, ["time", "vout"]), "time", path)
    assert vectors["time"] == pytest.approx([0, 1, 2])
    assert vectors["vout"] == pytest.approx([0, 5, 2])


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "t.txt"
    write_wrdata(path, "time", [0, 2, 1], {"vout": [0.0, 1.0, 2.0]})
    with pytest.raises(MeasurementError, match="monoton"):
        wrdata.scale(wrdata.read(path, ["time", "vout"]), "time", path)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "empty"),
        (" time vout\n", "data lines"),
        (" time vout\n 0 1\n 1\n", "fields"),
        (" time vout\n 0 1\n 1 abc\n", "not a number"),
        (" time vout\n 0 1\n 1 nan\n", "NaN"),
        (" 0 1\n 1 2\n 2 3\n", "header"),
        (" time vin\n 0 1\n 1 2\n", "no column vout"),
    ],
)
def test_bad_files_fail(tmp_path, text, reason):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=reason):
        wrdata.read(path, ["time", "vout"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        wrdata.read(tmp_path / "none.txt", ["time"])


def test_all_columns_when_no_names_are_given(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "all.txt", "time", time, {"Imain": 2 * time, "lv_m1_d": 3 * time})
    vectors = wrdata.read(tmp_path / "all.txt")
    assert sorted(vectors) == ["imain", "lv_m1_d", "time"]
    assert vectors["lv_m1_d"] == pytest.approx(3 * time)
