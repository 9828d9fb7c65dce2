import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_wrdata import uneven_time, write_wrdata
from gurneyband import post
from test_stability import ACTIVE, ATTENUATOR, FREQUENCY, four_port, impedance_matrix, repeat

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def figures(capsys, *argv):
    assert post.main(list(argv)) == 0
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


# WRITERS

def write_ac(folder):
    frequency = 0.1e9 + 0.05e9 * np.arange(399)
    gain_db = 19.0 - 3.0 * np.abs(frequency - 8.6e9) / 0.9e9
    gain = 10 ** (gain_db / 20) * np.exp(-1j * frequency / 3e9)
    write_wrdata(folder / "ac.txt", "frequency", frequency, {"gain": gain})


COMP_FIRST, COMP_SPACING = 10e-9, 10e-9
COMP_POINTS = 28
# the tone a deck with 28 trapezoidal steps a period sets so that its circuit sees 8.5 GHz
COMP_TONE = 8.5e9 * (np.pi / COMP_POINTS) / np.tan(np.pi / COMP_POINTS)


def comp_terminals(time, level, phase, devices):
    """Terminal vectors of two lv and two hv devices, each with a known peak at every level"""
    # spikes in the 1 ns after each step lie outside every window
    since_step = (time - COMP_FIRST) % COMP_SPACING
    spike = np.where((since_step > 0.1e-9) & (since_step < 1e-9), 3.0, 0.0)
    swing = np.cos(phase)
    profiles = {
        # drain to bulk 1.0 + 0.1 k
        "rising": {"d": 0.6 + (0.4 + 0.1 * level) * swing + spike, "g": 0.5 + 0 * time, "s": 0.1 + 0 * time, "b": 0 * time},
        # drain to bulk 1.22 at every level
        "steady": {"d": 0.72 + 0.5 * swing, "g": 0.4 + 0 * time, "s": 0.2 + 0 * time, "b": 0 * time},
    }
    vectors = {}
    for name, profile in zip(devices, ["rising", "steady"]):
        for terminal, values in profiles[profile].items():
            vectors[f"lv_{name}_{terminal}"] = values
    # gate to source 2.6 + 0.1 k, then a switch whose drain to gate jumps from 1.3 to 3.8 beyond compression
    vectors.update({
        "hv_main_m3_d": 1.5 + 0 * time,
        "hv_main_m3_g": 1.8 + (0.5 + 0.05 * level) * swing,
        "hv_main_m3_s": 0.2 - (0.5 + 0.05 * level) * swing,
        "hv_main_m3_b": 0 * time,
        "hv_s1_m1_d": np.where(level >= 4, 3.5, 1.0) * swing + spike,
        "hv_s1_m1_g": -0.3 + 0 * time,
        "hv_s1_m1_s": 0 * time,
        "hv_s1_m1_b": 0 * time,
    })
    return vectors


def write_comp(folder, rows, devices=("drv_m1", "main_m1"), imain_sign=1, settling_time=1e-9, drift_db=0.0, ac_offset_db=0.0, ac_frequency=8.5e9, frequency=COMP_TONE):
    """One record stepped through the levels: (available input dBm, output dBm, DC mW) with a second harmonic
    and supply ripple, COMP_SPACING apart, each read in the 2 ns before its step"""
    stop = COMP_FIRST + (len(rows) - 1) * COMP_SPACING
    time = uneven_time(stop, int(stop * frequency * 30), seed=len(rows))
    level = np.clip(np.ceil((time - COMP_FIRST) / COMP_SPACING), 0, len(rows) - 1).astype(int)
    table = np.array(rows)

    # amplitudes ramp over 0.1 ns from the end of each window, as the deck's source does
    steps = COMP_FIRST + COMP_SPACING * np.arange(len(rows) - 1)
    corners = np.sort(np.concatenate([[0.0], steps, steps + 0.1e-9]))
    index = np.concatenate([[0], np.repeat(np.arange(len(rows) - 1), 2) + np.tile([0, 1], len(rows) - 1)])

    def ramped(values):
        return np.interp(time, corners, values[index])

    source = ramped(np.sqrt(8 * 50 * 1e-3 * 10 ** (table[:, 0] / 10)))
    output = ramped(np.sqrt(2 * 50 * 1e-3 * 10 ** (table[:, 1] / 10)))
    phase = 2 * np.pi * frequency * time
    since_step = (time - COMP_FIRST) % COMP_SPACING
    settling = (since_step > 0.1e-9) & (since_step < settling_time) & (time > COMP_FIRST)
    output = np.where(settling, 0.9, 1.0) * output
    # a level that still drifts by drift_db per 2 ns reaches its table value at its window's end
    ahead = np.where(time > COMP_FIRST, since_step - COMP_SPACING, 0.0)
    output = output * 10 ** (drift_db / 2e-9 * ahead / 20)
    write_wrdata(
        folder / "comp.txt",
        "time",
        time,
        {
            "vs": source * np.cos(phase),
            "vout": output * np.cos(phase - 1.0) + 0.1 * output * np.cos(2 * phase),
            "vdd": np.full(time.size, 1.2),
            "idd": np.where(settling, 40e-3, 20e-3),
            "vddpa": np.full(time.size, 1.5),
            "iddpa": (table[level, 2] * 1e-3 - 24e-3 - 3.3e-3) / 1.5 * (1 + 0.3 * np.cos(2 * phase)),
            "vddio": np.full(time.size, 3.3),
            "iddio": np.full(time.size, 1e-3),
        },
    )
    imain = imain_sign * (20e-3 + 2e-3 * level) * (1 + 0.5 * np.cos(2 * phase)) + np.where(settling, 0.1, 0.0)
    write_wrdata(folder / "comp_terminals.txt", "time", time, {"imain": imain, **comp_terminals(time, level, phase, devices)})
    # AC of the same deck, the first level's gain offset by ac_offset_db
    gain_db = table[0, 1] - table[0, 0] + ac_offset_db
    write_wrdata(folder / "comp_ac.txt", "frequency", np.array([ac_frequency]), {"gain": np.array([10 ** (gain_db / 20) * np.exp(-0.7j)])})


def comp_argv(rows):
    return ["comp", "8.5e9", "--points", str(COMP_POINTS), "--first", f"{COMP_FIRST:g}", "--spacing", f"{COMP_SPACING:g}", "--count", str(len(rows))]


def write_wake(folder):
    time = uneven_time(300e-9, 24000, seed=21)
    after = time - 50e-9
    amplitude = np.where(after > 0, 0.3 * (1 - np.exp(-after / 8e-9)), 0.0)
    write_wrdata(
        folder / "wake.txt",
        "time",
        time,
        {
            "vout": amplitude * np.sin(2 * np.pi * 3.0e9 * time),
            "ven": 1.2 * np.clip((time - 39.95e-9) / 0.1e-9, 0, 1),
            # fc high from 60 to 90 ns, while vc_main climbs from 1.5 V to 1.95 V and falls back to 1.82 V
            "vcmain": np.interp(time, [0, 60e-9, 80e-9, 100e-9, 120e-9], [1.5, 1.5, 1.95, 1.85, 1.82]),
            "vfc": 1.2 * np.clip((time - 59.95e-9) / 0.1e-9, 0, 1) * np.clip((90.05e-9 - time) / 0.1e-9, 0, 1),
        },
    )


def write_chain(folder):
    time = uneven_time(60e-9, 20000, seed=22)
    low = 2 * np.pi * 3.0e9 * time
    high = 2 * np.pi * 8.5e9 * time
    # X gain 2 vout / vs = 4 from 0 to 20 ns, asleep from 20 to 40 ns, S gain 5 after 40 ns
    x_state = time < 20e-9
    s_state = time >= 40e-9
    source = 0.02 * np.cos(low) + 0.02 * np.cos(high)
    output = np.where(x_state, 0.04 * np.cos(high + 1) + 0.004 * np.cos(low), 0.0)
    output = output + np.where(s_state, 0.05 * np.cos(low - 2) + 0.003 * np.cos(high), 0.0)
    write_wrdata(
        folder / "chain.txt",
        "time",
        time,
        {
            "vs": source,
            "vout": output,
            "vdd": np.full(time.size, 1.2),
            "idd": np.where((time > 20e-9) & (time < 40e-9), 3e-6, 30e-3),
            "vddpa": np.full(time.size, 1.5),
            "iddpa": np.where((time > 20e-9) & (time < 40e-9), 2e-6, 30e-3),
            "vddio": np.full(time.size, 3.3),
            "iddio": np.where((time > 20e-9) & (time < 40e-9), 4e-6, 0.2e-3),
        },
    )


def write_stab(folder, chain, driver, main):
    z = impedance_matrix(chain, driver, main)
    for port in range(10):
        vectors = {f"p{node + 1}": z[:, node, port] for node in range(10)}
        write_wrdata(folder / f"stab_z{port + 1:02d}.txt", "frequency", FREQUENCY, vectors)


COMP_ROWS = [(-20, 0.0, 100.0), (-14, 6.0, 105.0), (-10, 9.6, 110.0), (-8, 10.4, 130.0), (-6, 11.0, 150.0), (-4, 10.8, 160.0)]


# FIGURES FROM FILES

def test_ac(signoff_dir, capsys):
    write_ac(signoff_dir)
    values = figures(capsys, "ac", "8.5e9")
    assert values["gain_db"] == [pytest.approx(19.0 - 3 * 0.1 / 0.9, abs=1e-4)]
    assert values["bw_ghz"] == [pytest.approx(1.8, rel=1e-5)]


def read_csv(path):
    with open(path) as handle:
        return list(csv.reader(handle))


@pytest.mark.parametrize("devices", [("drv_m1", "main_m1"), ("main_m1", "drv_m1")])
def test_comp(signoff_dir, capsys, devices):
    write_comp(signoff_dir, COMP_ROWS, devices)
    values = figures(capsys, *comp_argv(COMP_ROWS))
    assert values["gain_ss_db"] == [pytest.approx(20.0, abs=0.01)]
    assert values["ip1db_dbm"] == [pytest.approx(-9.0, abs=0.02)]
    assert values["op1db_dbm"] == [pytest.approx(10.0, abs=0.02)]
    assert values["psat_dbm"] == [pytest.approx(11.0, abs=0.01)]
    low = 100 * (1e-3 * 10**0.96 - 1e-4) / 0.110
    high = 100 * (1e-3 * 10**1.04 - 1e-3 * 10**-0.8) / 0.130
    assert values["pae_pct"] == [pytest.approx(0.5 * (low + high), rel=2e-3)]

    # compression lies halfway between levels 2 and 3, where the rising device reaches 1.25 V
    # and beats the steady one at 1.22 V
    assert values["lv_peak_v"] == [pytest.approx(1.25, abs=0.005)]
    assert values["hv_peak_v"] == [pytest.approx(2.85, abs=0.005)]
    assert values["imain_ss_ma"] == [pytest.approx(20.0, rel=1e-3)]
    assert values["imain_1db_ma"] == [pytest.approx(25.0, rel=1e-3)]

    rows = read_csv(signoff_dir / "comp_stress.csv")
    assert rows[1] == ["lv_peak_v", rows[1][1], devices[0], "db"]
    assert rows[2] == ["hv_peak_v", rows[2][1], "main_m3", "gs"]

    rows = read_csv(signoff_dir / "comp_curve.csv")
    assert rows[0][:6] == ["pin_dbm", "pout_dbm", "gain_db", "pae_pct", "pdc_mw", "imain_ma"]
    assert [float(row[0]) for row in rows[1:]] == pytest.approx([row[0] for row in COMP_ROWS], abs=0.01)
    assert [float(row[4]) for row in rows[1:]] == pytest.approx([row[2] for row in COMP_ROWS], rel=1e-3)
    assert [row[7] for row in rows[1:]] == [f"{devices[1]} db"] * 3 + [f"{devices[0]} db"] * 3
    assert [row[9] for row in rows[1:]] == ["main_m3 gs"] * 4 + ["s1_m1 dg"] * 2


def test_comp_prints_its_reference_against_ac(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS, ac_offset_db=0.03)
    values = figures(capsys, *comp_argv(COMP_ROWS))
    assert values["gain_ac_db"] == [pytest.approx(20.03, abs=0.01)]
    assert values["first_vs_ac_db"] == [pytest.approx(-0.03, abs=0.01)]
    assert values["gain_drift_db"][0] < 0.002


@pytest.mark.parametrize("offset", [0.08, -0.08])
def test_comp_first_level_away_from_ac_fails(signoff_dir, capsys, offset):
    write_comp(signoff_dir, COMP_ROWS, ac_offset_db=offset)
    assert post.main(comp_argv(COMP_ROWS)) == 1
    assert "against AC" in capsys.readouterr().err


def test_comp_tone_not_set_below_f0_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS, frequency=8.5e9)
    assert post.main(comp_argv(COMP_ROWS)) == 1
    assert "source is not at" in capsys.readouterr().err


def test_comp_reference_at_another_frequency_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS, ac_frequency=3.0e9)
    assert post.main(comp_argv(COMP_ROWS)) == 1
    assert "comp_ac.txt is at" in capsys.readouterr().err


def test_comp_without_its_reference_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS)
    (signoff_dir / "comp_ac.txt").unlink()
    assert post.main(comp_argv(COMP_ROWS)) == 1
    assert "comp_ac.txt" in capsys.readouterr().err


# 0.02 dB per 2 ns is the drift that read op1db_s 0.5 dB high; half of it still passes
@pytest.mark.parametrize("drift, settled", [(0.02, False), (-0.02, False), (0.005, True)])
def test_comp_slow_drift(signoff_dir, capsys, drift, settled):
    write_comp(signoff_dir, COMP_ROWS, drift_db=drift)
    if settled:
        values = figures(capsys, *comp_argv(COMP_ROWS))
        assert values["gain_drift_db"] == [pytest.approx(abs(drift), rel=0.05)]
    else:
        assert post.main(comp_argv(COMP_ROWS)) == 1
        assert "level 2 is still settling" in capsys.readouterr().err


def test_comp_without_compression_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS[:3])
    assert post.main(comp_argv(COMP_ROWS[:3])) == 1
    assert "no 1-dB compression" in capsys.readouterr().err


def test_comp_level_still_settling_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS, settling_time=3e-9)
    assert post.main(comp_argv(COMP_ROWS)) == 1
    assert "level 2 is still settling" in capsys.readouterr().err


@pytest.mark.parametrize("first, count", [(COMP_FIRST - 1e-9, 6), (COMP_FIRST, 5), (COMP_FIRST, 7)])
def test_comp_windows_that_miss_the_levels_fail(signoff_dir, capsys, first, count):
    write_comp(signoff_dir, COMP_ROWS)
    argv = ["comp", "8.5e9", "--points", str(COMP_POINTS), "--first", f"{first:g}", "--spacing", f"{COMP_SPACING:g}", "--count", str(count)]
    assert post.main(argv) == 1
    error = capsys.readouterr().err
    assert "source changes" in error or "record ends" in error


def test_comp_with_a_missing_terminal_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS)
    path = signoff_dir / "comp_terminals.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("hv_s1_m1_g", "hv_s1_m1_x")
    path.write_text("\n".join(lines) + "\n")
    assert post.main(comp_argv(COMP_ROWS)) == 1
    assert "s1_m1 has no vector for terminal g" in capsys.readouterr().err


def test_comp_with_a_reversed_main_current_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS, imain_sign=-1)
    assert post.main(comp_argv(COMP_ROWS)) == 1
    assert "main stage draws" in capsys.readouterr().err


def test_wake(signoff_dir, capsys):
    write_wake(signoff_dir)
    values = figures(capsys, "wake", "3.0e9")
    assert values["wake_ns"] == [pytest.approx(10 + 8 * np.log(1 / (1 - 10 ** (-0.5 / 20))), abs=0.2)]
    assert values["vc_main_peak_v"] == [pytest.approx(1.95, abs=2e-3)]
    assert values["vc_main_fc_v"] == [pytest.approx(1.90, abs=2e-3)]


def test_chain(signoff_dir, capsys):
    write_chain(signoff_dir)
    values = figures(capsys, "chain", "--gain", "8.5e9:5e-9:19e-9", "--gain", "3.0e9:45e-9:59.9e-9", "--sleep", "25e-9:35e-9")
    assert values["gain_db"] == [pytest.approx(20 * np.log10(4), abs=0.01), pytest.approx(20 * np.log10(5), abs=0.01)]
    assert values["sleep_ua"] == [pytest.approx(9.0, rel=1e-3)]
    assert values["sleep_uw"] == [pytest.approx(3.6 + 3.0 + 13.2, rel=1e-3)]


def test_stab(signoff_dir, capsys):
    chain = repeat(ATTENUATOR)
    chain[1] = ACTIVE
    write_stab(signoff_dir, chain, repeat(four_port(ACTIVE, ATTENUATOR)), repeat(four_port(ATTENUATOR, ATTENUATOR)))
    values = figures(capsys, "stab")
    assert values["k_min"] == [pytest.approx(-1.0, abs=1e-6)]
    assert values["k_min_ghz"] == [pytest.approx(5.0)]
    assert values["k_cm_driver"] == [pytest.approx(2.125, abs=1e-6)]
    assert values["delta_max"] == [pytest.approx(0.25, abs=1e-6)]
    assert values["delta_chain"] == [pytest.approx(0.25, abs=1e-6)]
    assert values["delta_cm_main"] == [pytest.approx(0.25, abs=1e-6)]


# BROKEN INPUTS

WRITERS = {
    "ac": (write_ac, ["ac", "8.5e9"], "ac.txt"),
    "comp": (lambda folder: write_comp(folder, COMP_ROWS), comp_argv(COMP_ROWS), "comp.txt"),
    "comp_terminals": (lambda folder: write_comp(folder, COMP_ROWS), comp_argv(COMP_ROWS), "comp_terminals.txt"),
    "wake": (write_wake, ["wake", "3.0e9"], "wake.txt"),
    "chain": (write_chain, ["chain", "--gain", "8.5e9:5e-9:19e-9", "--sleep", "25e-9:35e-9"], "chain.txt"),
    "stab": (
        lambda folder: write_stab(folder, repeat(ATTENUATOR), repeat(four_port(ATTENUATOR, ATTENUATOR)), repeat(four_port(ATTENUATOR, ATTENUATOR))),
        ["stab"],
        "stab_z04.txt",
    ),
}


def damage(path, how):
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "truncated":
        text = path.read_text()
        path.write_text(text[: int(len(text) * 0.6)])
    elif how == "garbled":
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif how == "header only":
        path.write_text(path.read_text().splitlines()[0] + "\n")


@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbled", "header only"])
@pytest.mark.parametrize("kind", sorted(WRITERS))
def test_broken_input_fails(signoff_dir, capsys, kind, how):
    write, argv, name = WRITERS[kind]
    write(signoff_dir)
    damage(signoff_dir / name, how)
    assert post.main(argv) == 1
    error = capsys.readouterr()
    assert error.out == ""
    assert len(error.err.strip().splitlines()) == 1


def test_missing_column_fails(signoff_dir, capsys):
    time = uneven_time(300e-9, 1000, seed=3)
    write_wrdata(signoff_dir / "wake.txt", "time", time, {"vout": np.sin(time), "en": time})
    assert post.main(["wake", "8.5e9"]) == 1
    assert "ven" in capsys.readouterr().err


def test_nan_fails(signoff_dir, capsys):
    write_ac(signoff_dir)
    text = (signoff_dir / "ac.txt").read_text().splitlines()
    text[5] = text[5].split()[0] + " nan 0"
    (signoff_dir / "ac.txt").write_text("\n".join(text) + "\n")
    assert post.main(["ac", "8.5e9"]) == 1


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ac", "8.5e9"]) == 1


# THROUGH THE MODULE ENTRY

@pytest.mark.parametrize("kind, how", [("stab", "missing"), ("ac", "empty"), ("comp", "truncated"), ("wake", "garbled")])
def test_command_exits_non_zero(tmp_path, kind, how):
    write, argv, name = WRITERS[kind]
    write(tmp_path)
    damage(tmp_path / name, how)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run(
        [sys.executable, "-m", "gurneyband.post", *argv], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert len(finished.stderr.strip().splitlines()) == 1


def test_command_prints_figures(tmp_path):
    write_ac(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run(
        [sys.executable, "-m", "gurneyband.post", "ac", "8.5e9"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert finished.returncode == 0
    assert finished.stdout.splitlines()[0].startswith("gain_db = ")
