import argparse
import csv
import json
import os
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

CONFIG = "signoff/gurneyband.toml"
LIMITS = "signoff/gurneyband.limits.toml"
OUT = Path("build/model_curves")
RECORD = OUT / "record.json"
DOC = Path("doc/model_curves.rst")
STATES = ["x", "s"]
STATE_NAMES = {"x": "X state, 8.5 GHz", "s": "S state, 3.0 GHz"}


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def timed(command, log, environment=None):
    """Exit status and CPU seconds of one command and its children"""
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def failure_of(text):
    lines = [line for line in text.splitlines() if line.startswith("gurneyband.model_bench:")]
    return lines[-1].split(": ", 1)[1] if lines else "no figures and no error message"


# RUNS

def run_corner(corner, parts):
    """The row's own run through signoff, then the wide sweeps of each state on its header and netlist"""
    base = OUT / corner
    base.mkdir(parents=True, exist_ok=True)
    entry = {}

    # The row run also leaves the corner's header, netlist and start-up file for the sweeps below.
    row = base / "row"
    folder = row / "spec" / "model" / corner
    if "row" in parts:
        status, cpu = timed(["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", str(row)],
                            base / "row.log")
        summary = folder / "summary_x.json"
        # signoff exits non-zero when the figure misses its row, which is still a record
        if summary.is_file():
            entry["row"] = {"status": "ran", "cpu_s": cpu, "signoff_exit": status, "summary": json.loads(summary.read_text())}
        else:
            message = failure_of((folder / "command.log").read_text()) if (folder / "command.log").is_file() else "no run folder"
            entry["row"] = {"status": "failed", "cpu_s": cpu, "error": message}
    elif not (folder / "header.spice").is_file():
        raise SystemExit(f"{folder} holds no header from an earlier row run, so run the row part first")

    for state in (state for state in STATES if state in parts):
        target = base / f"curves_{state}"
        target.mkdir(exist_ok=True)
        environment = dict(os.environ)
        environment.update({
            "SIGNOFF_DIR": str(target.resolve()),
            "SIGNOFF_HEADER": str((folder / "header.spice").resolve()),
            "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve()),
            "SIGNOFF_CORNER": corner,
            "SPICE_USERINIT_DIR": str((row / "spice").resolve()),
        })
        log = target / "command.log"
        status, cpu = timed([sys.executable, "-m", "gurneyband.model_bench", "--curves", "--state", state], log, environment)
        text = log.read_text()
        if status == 0:
            entry[state] = {"status": "ran", "cpu_s": cpu, "summary": json.loads((target / f"summary_{state}.json").read_text())}
        else:
            entry[state] = {"status": "failed", "cpu_s": cpu, "error": failure_of(text)}
    return entry


def run(arguments):
    plan = arguments.corners or corners()
    OUT.mkdir(parents=True, exist_ok=True)
    record = json.loads(RECORD.read_text()) if RECORD.is_file() else {"corners": {}}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout:
        commit += " with uncommitted changes"

    lock = threading.Lock()
    pending = list(plan)

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                corner = pending.pop(0)
            start = time.monotonic()
            entry = run_corner(corner, arguments.parts)
            for part in entry.values():
                part["wall_s"] = time.monotonic() - start
                part["commit"] = commit
            with lock:
                record["corners"].setdefault(corner, {}).update(entry)
                RECORD.write_text(json.dumps(record, indent=1) + "\n")
            states = ", ".join(f"{part} {result['status']}" for part, result in entry.items())
            print(f"{corner}: {states}, {sum(result['cpu_s'] for result in entry.values()) / 60:.1f} CPU min", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(arguments.slots)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    failed = [corner for corner in plan if any(record["corners"][corner][part]["status"] != "ran" for part in arguments.parts)]
    return 1 if failed else 0


# DOCUMENT

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def number(value, digits=2):
    # rounding first keeps a small negative value from printing as -0.0
    return f"{round(value, digits) + 0.0:.{digits}f}"


def comparison_rows(record, part):
    rows, failures = [], []
    for corner in corners():
        result = record["corners"].get(corner, {}).get(part)
        if result is None:
            rows.append([corner, "not run", "", "", "", "", "", ""])
            continue
        if result["status"] != "ran":
            rows.append([corner, "failed", "", "", "", "", "", number(result["cpu_s"] / 60, 1)])
            failures.append(f"- {corner}: {result['error'].replace(str(Path.cwd()) + '/', '')}")
            continue
        figures = result["summary"]["figures"]
        rows.append([
            corner, number(figures["chain_op1db_dbm"]), number(figures["model_op1db_dbm"]),
            number(figures["model_op1db_dbm"] - figures["chain_op1db_dbm"]),
            number(figures["chain_gain_ss_db"]), number(figures["model_gain_ss_db"]),
            f"{number(figures['chain_ampm_1db_deg'], 1)} / {number(figures['model_ampm_1db_deg'], 1)}",
            number(result["cpu_s"] / 60, 1),
        ])
    return rows, failures


def curve_rows(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return [
            [number(float(row["pin_dbm"]), 0), number(float(row["chain_pout_dbm"])), number(float(row["model_pout_dbm"])),
             number(float(row["chain_gain_db"])), number(float(row["model_gain_db"])),
             number(float(row["chain_ampm_deg"]), 1), number(float(row["model_ampm_deg"]), 1)]
            for row in reader
        ]


def document(arguments):
    if not RECORD.is_file():
        sys.exit(f"{RECORD} does not exist, so there is nothing to write up (run this script's run step first)")
    record = json.loads(RECORD.read_text())
    commits = sorted({part["commit"] for entry in record["corners"].values() for part in entry.values()})
    header = ["Corner", "OP1dB chain (dBm)", "OP1dB model (dBm)", "Model - chain (dB)", "Gain chain (dB)",
              "Gain model (dB)", "AM-PM at 1 dB, chain / model (deg)", "CPU (min)"]

    lines = [
        "Compression model curves",
        "========================",
        "",
        "This page is generated by scripts/model_curves.py (``make model-curves``) from its runs in",
        "build/model_curves, and is not edited by hand.",
        "",
        "The model is a cascade of two stages fitted to block simulations at the same corner: the",
        "driver block (balun, driver and interstage, loaded by the main stage's gates with its",
        "drains held at DC) and the main block (interstage, main stage and output network into",
        "50 ohm, driven at the interstage primary through the driver's output impedance). Each",
        "stage has a Rapp AM-AM curve and a Saleh AM-PM term, fitted over the levels within 4.5 dB",
        "of the block's own compression, and the interstage's small-signal transfer links them.",
        "The transistor figures come from the extracted chain (gb_core from Magic's merged",
        "extraction, the other blocks from their schematics) with static controls, stepped in",
        "level within one transient at the band centre. Gains are transducer gains between 50 ohm",
        "ports.",
        "",
        "AM-PM is the phase of the output against the input, from its small-signal value, and the",
        "tables give it at each one's own 1-dB point.",
        "",
        f"Runs at commit {', '.join(commits)}. The CPU time of each entry includes its three",
        "simulations (driver block, main block and chain).",
        "",
        "Output 1-dB compression point",
        "-----------------------------",
        "",
        "The specification's row compares the model with the transistors at 8.5 GHz at tt, within",
        "1 dB. The sweeps of the model bench, as the sign-off runs it:",
        "",
    ]
    rows, failures = comparison_rows(record, "row")
    lines += table(header, rows)
    if failures:
        lines += ["Runs that failed, with the bench's message:", "", *failures, ""]

    for state in STATES:
        title = f"Wide sweeps, {STATE_NAMES[state]}"
        lines += [title, "-" * len(title), ""]
        rows, failures = comparison_rows(record, state)
        lines += table(header, rows)
        if failures:
            lines += ["Runs that failed, with the bench's message:", "", *failures, ""]

        path = OUT / "tt" / f"curves_{state}" / f"curves_{state}.csv"
        if path.is_file():
            lines += [
                "AM-AM and AM-PM at tt, chain against model at each level of the chain's sweep:",
                "",
                *table(["Pin (dBm)", "Pout chain", "Pout model", "Gain chain", "Gain model", "AM-PM chain", "AM-PM model"],
                       curve_rows(path)),
            ]

    lines += [
        "Every corner's curves (chain, model, each block against its fit) are in",
        "build/model_curves/CORNER/curves_STATE as CSV files.",
    ]
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    return 0


def main():
    parser = argparse.ArgumentParser(description="AM-AM and AM-PM of the model and the transistors, both states, every corner")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("run", help="simulate, two corners at once")
    step.add_argument("--slots", type=int, default=2, help="corners at once, one simulation each")
    step.add_argument("--corners", nargs="*", help="only these corners")
    step.add_argument("--parts", nargs="*", choices=["row", *STATES], default=["row", *STATES],
                      help="only these runs; the sweeps reuse the header of an earlier row run")
    step.set_defaults(go=run)
    step = steps.add_parser("doc", help=f"write {DOC} from the record")
    step.set_defaults(go=document)
    arguments = parser.parse_args()
    sys.exit(arguments.go(arguments))


if __name__ == "__main__":
    main()
