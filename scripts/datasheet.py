"""Write doc/datasheet.md and its plots from a finished sign-off run of signoff/gurneyband.toml."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gurneyband import spectrum, wrdata  # noqa: E402
from gurneyband.wrdata import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
STATES = {"s": ("S state", 3.0e9), "x": ("X state", 8.5e9)}

# benches whose netlist holds the drawn core as extracted, the other blocks as schematics
ON_THE_CHAIN = {"ac_s", "ac_x", "stab_s", "stab_x", "comp_s", "comp_x", "wake_s", "wake_x", "pd", "quiescent", "startup", "chain"}
VIEWS = {"model": "model against the extracted chain", "logic": "RTL in Icarus", "flow": "routed controller"}


class DatasheetError(Exception):
    pass


# READING THE RUN

def rows_of(configuration):
    rows = []
    for path in configuration:
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def values_of(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run the sign-off first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {record}") from None
            values.setdefault(record["row"], []).append((record["where"], number))
    return values


def verdicts_of(run):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the datasheet needs a whole signoff run")
    report = json.loads(path.read_text())
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise DatasheetError(f"{path} has no spec check")
    verdicts = {item["name"]: item for item in spec["items"]}

    # stretch rows gate nothing, so the check gives them a note instead of an item
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if found:
            verdicts[found[1]] = {"name": found[1], "status": "pass" if found[2] == "met" else "fail", "text": note}
    return report["verdict"], verdicts


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    return folder


# TABLE OF ROWS

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def view_of(row):
    bench = row["figure"].split(".")[0]
    if bench in VIEWS:
        return VIEWS[bench]
    if bench in ON_THE_CHAIN:
        return "extracted core"
    raise DatasheetError(f"row {row['name']} reads bench {bench}, which has no view here")


def status_of(row, verdicts):
    item = verdicts.get(row["name"])
    if item is None:
        raise DatasheetError(f"the sign-off judged no row {row['name']}")
    if row.get("stretch"):
        return "stretch, " + ("met" if item["status"] == "pass" else "not met")
    if row.get("out_of_reach") and item["status"] != "pass":
        return "unmet, out of reach"
    return {"pass": "met", "fail": "**not met**"}.get(item["status"], f"**{item['status']}**")


def runs_of(row, values):
    """A row's figure in each run, read at its worst where the run printed it more than once, as the sign-off does"""
    found = values.get(row["name"])
    if not found:
        raise DatasheetError(f"values.csv has no figure for row {row['name']}")
    worst = min if "min" in row else max
    runs = {}
    for where, value in found:
        runs[where] = worst(runs[where], value) if where in runs else value
    return runs


def figures_of(row, values):
    runs = runs_of(row, values)
    numbers = np.array(list(runs.values()))
    return numbers.min(), runs.get("tt"), numbers.max(), len(runs)


def number(value):
    return "" if value is None else f"{value:.4g}"


def row_table(rows, values, verdicts):
    lines = ["| Row | Limit | Minimum | Typical (tt) | Maximum | Unit | Runs | View | Status |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        least, typical, greatest, count = figures_of(row, values)
        about = row["about"].replace("|", "\\|")
        lines.append(
            f"| {about} ({row['name']}) | {limit_text(row)} | {number(least)} | {number(typical)} | {number(greatest)} "
            f"| {row.get('unit', '')} | {count} | {view_of(row)} | {status_of(row, verdicts)} |"
        )
    return "\n".join(lines)


def open_rows(rows, values, verdicts):
    lines = []
    for row in rows:
        if row.get("stretch") or verdicts[row["name"]]["status"] == "pass":
            continue
        order = sorted(runs_of(row, values).items(), key=lambda pair: pair[1], reverse="min" in row)
        (best_where, best), (worst_where, worst_value) = order[0], order[-1]
        kind = "unmet and out of reach on this kit" if row.get("out_of_reach") else "open"
        unit = row.get("unit", "")
        lines.append(
            f"- {row['name']} ({row['about']}, {limit_text(row)} {unit}) is {kind}: worst {worst_value:.4g} {unit} at {worst_where},"
            f" best {best:.4g} {unit} at {best_where}."
        )
    return "\n".join(lines) if lines else "Every binding row is met."


# PLOTS

def figure_file(folder, name):
    path = folder / name
    plt.savefig(path, dpi=90)
    plt.close()
    return path


def plot_gain(spec, folder):
    _, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, (state, (title, centre)) in zip(axes, STATES.items()):
        for corner in CORNERS:
            path = run_folder(spec, f"ac_{state}", corner) / "ac.txt"
            vectors = wrdata.scale(wrdata.read(path, ["frequency", "gain"]), "frequency", path)
            axis.plot(vectors["frequency"] / 1e9, 20 * np.log10(np.abs(vectors["gain"])), color=COLOURS[corner], label=corner)
        axis.axvline(centre / 1e9, color="grey", linestyle=":")
        axis.axhline(12, color="grey", linestyle="--")
        axis.set(title=title, xlabel="Frequency (GHz)", ylabel="Gain (dB)", ylim=(-10, 30))
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7)
    plt.tight_layout()
    return figure_file(folder, "gain.png")


def read_table(path, names=None):
    """Columns of a CSV the benches write, as numbers; names picks some where others hold text"""
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if len(records) < 2:
        raise DatasheetError(f"{path} holds fewer than two rows")
    try:
        return {name: np.array([float(record[name]) for record in records]) for name in names or records[0]}
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


def plot_compression(spec, folder):
    _, axes = plt.subplots(3, 2, figsize=(9, 7.5), sharex="col")
    for column, (state, (title, _)) in enumerate(STATES.items()):
        for corner in CORNERS:
            path = run_folder(spec, f"comp_{state}", corner) / "comp_curve.csv"
            curve = read_table(path, ["pin_dbm", "pout_dbm", "gain_db", "pae_pct"])
            for row, name in enumerate(["pout_dbm", "gain_db", "pae_pct"]):
                axes[row, column].plot(curve["pin_dbm"], curve[name], marker=".", color=COLOURS[corner], label=corner)
        axes[0, column].set(title=title, ylabel="Output (dBm)")
        axes[1, column].set(ylabel="Gain (dB)")
        axes[2, column].set(ylabel="PAE (%)", xlabel="Available input (dBm)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 1].legend(fontsize=7)
    plt.tight_layout()
    return figure_file(folder, "compression.png")


def plot_am_pm(spec, folder):
    run = run_folder(spec, "model", "tt")
    chain = read_table(run / "curves_x.csv")
    fitted = read_table(run / "model_x.csv")
    inside = (fitted["pin_dbm"] >= chain["pin_dbm"].min() - 2) & (fitted["pin_dbm"] <= chain["pin_dbm"].max() + 2)
    _, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    axes[0].plot(fitted["pin_dbm"][inside], fitted["gain_db"][inside], label="model")
    axes[0].plot(chain["pin_dbm"], chain["chain_gain_db"], "o", label="transistors")
    axes[0].set(ylabel="Gain (dB)")
    axes[1].plot(fitted["pin_dbm"][inside], fitted["ampm_deg"][inside], label="model")
    axes[1].plot(chain["pin_dbm"], chain["chain_ampm_deg"], "o", label="transistors")
    axes[1].set(ylabel="Phase from small signal (deg)")
    for axis in axes:
        axis.set(xlabel="Available input (dBm)", title="8.5 GHz, X state, tt")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    plt.tight_layout()
    return figure_file(folder, "am_pm.png")


def plot_wake(spec, folder):
    _, axes = plt.subplots(2, 2, figsize=(9, 5), sharex="col")
    for column, (state, (title, centre)) in enumerate(STATES.items()):
        path = run_folder(spec, f"wake_{state}", "tt") / "wake.txt"
        vectors = wrdata.scale(wrdata.read(path, ["time", "vout", "ven", "vcmain", "vfc"]), "time", path)
        time = vectors["time"]
        centres, amplitude = spectrum.envelope(time, vectors["vout"], centre)
        final = amplitude[-1]
        axes[0, column].plot(centres * 1e9, 20 * np.log10(np.maximum(amplitude, 1e-9) / final))
        axes[0, column].axhspan(-0.5, 0.5, color="grey", alpha=0.2)
        axes[0, column].set(title=f"{title}, tt", ylabel="Output against final (dB)", ylim=(-30, 3))
        axes[1, column].plot(time * 1e9, vectors["ven"], label="en")
        axes[1, column].plot(time * 1e9, vectors["vfc"], label="fc")
        axes[1, column].plot(time * 1e9, vectors["vcmain"], label="vc_main")
        axes[1, column].set(xlabel="Time (ns)", ylabel="Volts")
        axes[1, column].legend(fontsize=7)
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    plt.tight_layout()
    return figure_file(folder, "wake.png")


def plot_stability(spec, folder):
    _, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex=True)
    for column, (state, (title, _)) in enumerate(STATES.items()):
        for corner in CORNERS:
            curve = read_table(run_folder(spec, f"stab_{state}", corner) / "stab_curve.csv")
            parts = [name[2:] for name in curve if name.startswith("k_")]
            k = np.min([curve[f"k_{part}"] for part in parts], axis=0)
            delta = np.max([curve[f"delta_{part}"] for part in parts], axis=0)
            frequency = curve["frequency_ghz"]
            axes[0, column].semilogy(frequency, k, color=COLOURS[corner], label=corner)
            axes[1, column].plot(frequency, delta, color=COLOURS[corner])
        axes[0, column].axhline(1, color="grey", linestyle="--")
        axes[1, column].axhline(1, color="grey", linestyle="--")
        axes[0, column].set(title=f"{title}, least of the three two-ports", ylabel="K")
        axes[1, column].set(xlabel="Frequency (GHz)", ylabel="|delta|", ylim=(0, 1.1))
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 1].legend(fontsize=7)
    plt.tight_layout()
    return figure_file(folder, "stability.png")


def plot_mismatch(rows, values, folder):
    _, axes = plt.subplots(1, 2, figsize=(9, 3))
    named = {row["name"]: row for row in rows}
    for axis, (name, label) in zip(axes, [("gain_x_mismatch", "Gain at 8.5 GHz (dB)"), ("pdc_q_mismatch", "Quiescent power, worse state (mW)")]):
        found = list(runs_of(named[name], values).values())
        if len(found) < 2:
            raise DatasheetError(f"values.csv has fewer than two samples of {name}")
        axis.hist(found, bins=8, color="tab:grey")
        axis.set(xlabel=label, ylabel="Samples", title=f"{name}, {len(found)} samples at tt")
    plt.tight_layout()
    return figure_file(folder, "mismatch.png")


# DOCUMENT

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/gurneyband", help="the sign-off's output folder")
    parser.add_argument("--label", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)

    try:
        spec = arguments.run / "spec"
        configuration = [ROOT / "signoff/gurneyband.limits.toml", ROOT / "signoff/gurneyband.toml"]
        rows = rows_of(configuration)
        values = values_of(spec)
        verdict, verdicts = verdicts_of(arguments.run)
        pictures = arguments.out / "datasheet"
        pictures.mkdir(parents=True, exist_ok=True)
        plots = {
            "gain": plot_gain(spec, pictures),
            "compression": plot_compression(spec, pictures),
            "am_pm": plot_am_pm(spec, pictures),
            "wake": plot_wake(spec, pictures),
            "stability": plot_stability(spec, pictures),
            "mismatch": plot_mismatch(rows, values, pictures),
        }
        table = row_table(rows, values, verdicts)
        text = (ROOT / "scripts/datasheet.md.in").read_text()
        text = text.replace("@RUN@", arguments.label).replace("@VERDICT@", verdict).replace("@ROWS@", table)
        text = text.replace("@OPEN@", open_rows(rows, values, verdicts))
        for name, path in plots.items():
            text = text.replace(f"@{name.upper()}@", path.relative_to(arguments.out).as_posix())
        (arguments.out / "datasheet.md").write_text(text)
    except (DatasheetError, MeasurementError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
