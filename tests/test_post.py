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


def write_comp(folder, rows, numbers):
    """One file a level: (available input dBm, output dBm, DC mW) with a second harmonic and supply ripple."""
    frequency = 8.5e9
    for (input_dbm, output_dbm, dc_mw), number in zip(rows, numbers):
        time = uneven_time(4e-9, 3000, seed=number)
        source = np.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
        output = np.sqrt(2 * 50 * 1e-3 * 10 ** (output_dbm / 10))
        phase = 2 * np.pi * frequency * time
        # the first 1.5 ns are still settling and lie outside the 2 ns window
        output = np.where(time < 1.5e-9, 0.5, 1.0) * output
        write_wrdata(
            folder / f"comp_{number:02d}.txt",
            "time",
            time,
            {
                "vs": source * np.cos(phase),
                "vout": output * np.cos(phase - 1.0) + 0.1 * output * np.cos(2 * phase),
                "vdd": np.full(time.size, 1.2),
                "idd": np.where(time < 1.5e-9, 40e-3, 20e-3),
                "vddpa": np.full(time.size, 1.5),
                "iddpa": (dc_mw * 1e-3 - 24e-3) / 1.5 * (1 + 0.3 * np.cos(2 * phase)),
            },
        )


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


@pytest.mark.parametrize("numbers", [[1, 2, 3, 4, 5, 6], [6, 5, 4, 3, 2, 1]])
def test_comp(signoff_dir, capsys, numbers):
    write_comp(signoff_dir, COMP_ROWS, numbers)
    values = figures(capsys, "comp", "8.5e9")
    assert values["gain_ss_db"] == [pytest.approx(20.0, abs=0.01)]
    assert values["ip1db_dbm"] == [pytest.approx(-9.0, abs=0.02)]
    assert values["op1db_dbm"] == [pytest.approx(10.0, abs=0.02)]
    assert values["psat_dbm"] == [pytest.approx(11.0, abs=0.01)]
    low = 100 * (1e-3 * 10**0.96 - 1e-4) / 0.110
    high = 100 * (1e-3 * 10**1.04 - 1e-3 * 10**-0.8) / 0.130
    assert values["pae_pct"] == [pytest.approx(0.5 * (low + high), rel=2e-3)]
    with open(signoff_dir / "comp_curve.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["pin_dbm", "pout_dbm", "gain_db", "pae_pct", "pdc_mw"]
    assert [float(row[0]) for row in rows[1:]] == pytest.approx([row[0] for row in COMP_ROWS], abs=0.01)
    assert [float(row[4]) for row in rows[1:]] == pytest.approx([row[2] for row in COMP_ROWS], rel=1e-3)


def test_comp_without_compression_fails(signoff_dir, capsys):
    write_comp(signoff_dir, COMP_ROWS[:3], [1, 2, 3])
    assert post.main(["comp", "8.5e9"]) == 1
    assert "no 1-dB compression" in capsys.readouterr().err


def test_comp_with_a_gap_in_the_levels_fails(signoff_dir):
    write_comp(signoff_dir, COMP_ROWS, [1, 2, 3, 5, 6, 7])
    assert post.main(["comp", "8.5e9"]) == 1


def test_wake(signoff_dir, capsys):
    write_wake(signoff_dir)
    values = figures(capsys, "wake", "3.0e9")
    assert values["wake_ns"] == [pytest.approx(10 + 8 * np.log(1 / (1 - 10 ** (-0.5 / 20))), abs=0.2)]


def test_chain(signoff_dir, capsys):
    write_chain(signoff_dir)
    values = figures(capsys, "chain", "--gain", "8.5e9:5e-9:19e-9", "--gain", "3.0e9:45e-9:59.9e-9", "--sleep", "25e-9:35e-9")
    assert values["gain_db"] == [pytest.approx(20 * np.log10(4), abs=0.01), pytest.approx(20 * np.log10(5), abs=0.01)]
    assert values["sleep_ua"] == [pytest.approx(5.0, rel=1e-3)]


def test_stab(signoff_dir, capsys):
    chain = repeat(ATTENUATOR)
    chain[1] = ACTIVE
    write_stab(signoff_dir, chain, repeat(four_port(ACTIVE, ATTENUATOR)), repeat(four_port(ATTENUATOR, ATTENUATOR)))
    values = figures(capsys, "stab")
    assert values["k_min"] == [pytest.approx(-1.0, abs=1e-6)]
    assert values["k_min_ghz"] == [pytest.approx(5.0)]
    assert values["k_cm_driver"] == [pytest.approx(2.125, abs=1e-6)]
    assert values["delta_max"] == [pytest.approx(0.25, abs=1e-6)]


# BROKEN INPUTS

WRITERS = {
    "ac": (write_ac, ["ac", "8.5e9"], "ac.txt"),
    "comp": (lambda folder: write_comp(folder, COMP_ROWS, range(1, 7)), ["comp", "8.5e9"], "comp_03.txt"),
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
