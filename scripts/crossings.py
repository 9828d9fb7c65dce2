import argparse
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "crossings/gurneyband.toml"
OUT = Path("build/crossings")
FIGURE = re.compile(r"\w+=[-+]?[0-9.]+(e[-+]?[0-9]+)?(\.\.[-+]?[0-9.]+(e[-+]?[0-9]+)?)?")

CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ss_cold_bcs", "ff_hot_wcs", "ff_cold_wcs"]

# Longest first, so the two slots finish close together
BENCHES = ["wake_x", "pd", "quiescent", "wake_s", "startup", "stab_s", "stab_x", "ac_s", "ac_x"]


@dataclass
class Run:
    bench: str
    corner: str
    at: list = field(default_factory=list)
    status: str = "not run"
    cpu: float = 0.0
    wall: float = 0.0
    figures: str = ""
    rows: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    @property
    def label(self):
        return ".".join([self.corner, *(item.replace("=", "_") for item in self.at), self.bench])


def runs():
    plan = [Run(bench, corner) for bench in BENCHES for corner in CROSSINGS]

    # vdd absent with vdd_pa and vdd_io up
    for corner in ["ff_hot", "ss_cold"]:
        plan.append(Run("pd", corner, ["vdd=0"]))
        for shift, shift_b in [(1, 0), (0, 1), (1, 1)]:
            plan.append(Run("io_first", corner, [f"shift={shift}", f"shift_b={shift_b}"]))
    return plan


def simulate(run):
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--samples", "0", "-j", "1",
               "--out", str(OUT / "runs" / run.label)]
    for item in run.at:
        command += ["--at", item]

    log = OUT / f"{run.label}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)

        # wait4 gives the CPU time of this run alone, ngspice included
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.wall = time.monotonic() - start
    run.cpu = usage.ru_utime + usage.ru_stime

    text = log.read_text()
    heading = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}\b[^:]*: (.+)$", re.MULTILINE)
    found, run.errors = [], []
    for line in heading.findall(text):
        (found if all(map(FIGURE.fullmatch, line.split(", "))) else run.errors).append(line)
    run.figures = "; ".join(found)
    run.rows = re.findall(r"^row .+$", text, re.MULTILINE)
    missed = sum(" missed " in row for row in run.rows)
    if process.returncode != 0 and missed:
        run.status = f"FAILED (signoff sim exit {process.returncode}, {missed} row missed)"
    elif process.returncode != 0:
        run.status = f"FAILED (signoff sim exit {process.returncode})"
    elif not found:
        run.status = "FAILED (no figure line)"
    else:
        run.status = "ran"


def schedule(plan, slots):
    lock = threading.Lock()
    busy = set()
    pending = list(plan)
    wake = threading.Condition(lock)

    # Two runs of one bench would share its run folder under build/signoff, so a bench runs once at a time
    def worker():
        while True:
            with wake:
                while True:
                    if not pending:
                        return
                    choice = next((run for run in pending if run.bench not in busy), None)
                    if choice:
                        pending.remove(choice)
                        busy.add(choice.bench)
                        break
                    wake.wait()
            try:
                simulate(choice)
            except OSError as error:
                choice.status = f"FAILED ({error})"
            with wake:
                busy.discard(choice.bench)
                wake.notify_all()
            print(f"{choice.label}: {choice.status}, {choice.cpu / 60:.2f} CPU min", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(slots)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def summary(plan, wall, commit):
    lines = [f"crossings on the schematic, commit {commit}", ""]
    for run in plan:
        at = f" at {' '.join(run.at)}" if run.at else ""
        lines.append(f"{run.bench} {run.corner}{at}: {run.status}, CPU {run.cpu / 60:.2f} min, wall {run.wall / 60:.2f} min")
        if run.figures:
            lines.append(f"  figures: {run.figures}")
        lines += [f"  error: {error}" for error in run.errors]
        lines += [f"  {row}" for row in run.rows]
    failed = [run for run in plan if run.status != "ran"]
    lines += [
        "",
        f"runs: {len(plan)}, failed: {len(failed)}",
        f"CPU: {sum(run.cpu for run in plan) / 60:.1f} min, wall: {wall / 60:.1f} min",
    ]
    lines += [f"failed: {run.label} ({run.status})" for run in failed]
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    return failed


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossing corners")
    parser.add_argument("--slots", type=int, default=2, help="simulations at once")
    parser.add_argument("--only", nargs="*", help="run only these labels")
    arguments = parser.parse_args()

    plan = runs()
    if arguments.only:
        plan = [run for run in plan if run.label in arguments.only]
        if not plan:
            sys.exit("no run matches --only")
    OUT.mkdir(parents=True, exist_ok=True)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    if dirty:
        commit += " with uncommitted changes"

    start = time.monotonic()
    schedule(plan, arguments.slots)
    failed = summary(plan, time.monotonic() - start, commit)
    print((OUT / "summary.txt").read_text(), end="")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
