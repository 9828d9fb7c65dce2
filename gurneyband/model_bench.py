import argparse
import csv
import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import compression, model, spectrum, wrdata
from .wrdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

WINDOW = 2e-9            # each level's measured span, s
RAMP = 0.1e-9            # step from one level to the next, s
SETTLED_DB = 0.02        # largest change of a tone from the span before the window to the window
SETTLED_DEG = 0.2
SETTLED_SHARE = 0.005    # the same for each rail's DC current
REFERENCE_DB = 0.05      # largest difference of the first level from AC of the same deck
REFERENCE_DEG = 0.5
FIT_WORST_DB = 1.0       # largest AM-AM error of a stage's fit at any fitted level

# Three parameters cannot follow a block deep into saturation, and a fit stretched that far
# misses the knee, where the chain's 1-dB point lies. Each block is fitted over the levels
# within this much of its own compression.
FIT_RANGE_DB = 4.5

RAILS = ["vdd", "idd", "vddpa", "iddpa", "vddio", "iddio"]
CURRENTS = ["idd", "iddpa", "iddio"]
# A singular matrix in the first Newton step is reported as a warning and mended by gmin
# stepping, so only a failed step or a fallback to a transient operating point counts.
ERRORS = re.compile(r"\berror\b|aborted|timestep too small|stepping failed|transient op", re.IGNORECASE)


# STATES, BLOCKS AND SWEEPS

@dataclass(frozen=True)
class State:
    name: str
    band: int          # xb in the decks, 1 selects X
    frequency: float   # Hz
    points: int        # trapezoidal steps a period of the tone

    @property
    def tone(self):
        # A fixed step h shows the circuit a tone f as if at tan(pi f h)/(pi h). The tone is set
        # below the band centre by that factor, so the circuit sees the band centre itself.
        warp = np.pi / self.points
        return self.frequency * warp / np.tan(warp)


STATES = {
    "x": State("x", 1, 8.5e9, 28),
    "s": State("s", 0, 3.0e9, 25),
}


@dataclass(frozen=True)
class Block:
    name: str
    source_ohms: float   # resistance behind the open-circuit tone vin
    arms: int            # tone sources that make up vin, one a side for a differential drive
    signals: tuple       # tone vectors of the record, vin first


DRIVER = Block("driver", 50.0, 1, ("vin", "vdrain", "vgate"))
MAIN = Block("main", 846.0, 2, ("vin", "vdrain", "vgate", "vout"))   # 423 ohm a side in its deck
CHAIN = Block("chain", 50.0, 1, ("vin", "vdrain", "vgate", "vout"))


@dataclass(frozen=True)
class Sweep:
    levels: tuple      # available input power of each level, dBm
    first: float       # end of the first level's window, s
    spacing: float     # from one level's window end to the next, s

    def __post_init__(self):
        if len(self.levels) < model.MINIMUM_POINTS:
            raise MeasurementError(f"a sweep of {len(self.levels)} levels, at least {model.MINIMUM_POINTS} needed")
        if any(later <= earlier for earlier, later in zip(self.levels, self.levels[1:])):
            raise MeasurementError("the levels of a sweep must rise")
        if self.first < 2 * WINDOW or self.spacing < 2 * WINDOW + RAMP:
            raise MeasurementError("each level must hold two windows")

    @property
    def ends(self):
        return [self.first + number * self.spacing for number in range(len(self.levels))]

    @property
    def stop(self):
        return self.ends[-1]


# The levels reach about 4 dB of compression in the chain and in each block. Every level
# settles within a few nanoseconds from the operating point or from the level before, so
# holds of 8 ns keep the model bench within its CPU budget at tt.
ROW = {
    "x": {
        DRIVER: Sweep((-40, -26, -22, -19, -16, -13, -10, -7), 10e-9, 8e-9),
        MAIN: Sweep((-26, -4, 3, 6, 9, 12, 15, 18), 10e-9, 8e-9),
        CHAIN: Sweep((-40, -24, -21, -19, -17, -15, -13, -11), 10e-9, 8e-9),
    },
}

# The records run wider and finer, so that every corner compresses within them. The main
# stage's class-AB bias in S follows the drive more slowly, so S levels are held longer.
# Driven past the drain swing that the chain reaches at 0 dBm, the S main block's output
# wanders by about 0.5 deg from one window to the next, so its sweep stops there.
CURVES = {
    "x": {
        DRIVER: Sweep((-40, -30, -26, -22, -19, -16, -13, -10, -7, -4), 10e-9, 10e-9),
        MAIN: Sweep((-26, -10, -4, 0, 3, 6, 9, 12, 15, 18, 21, 24), 10e-9, 10e-9),
        CHAIN: Sweep((-40, -30, -26, -23, -21, -19, -17, -15, -13, -11, -9, -7), 10e-9, 10e-9),
    },
    "s": {
        DRIVER: Sweep((-40, -26, -20, -17, -14, -12, -10, -8, -6, -4, -2, 0), 10e-9, 20e-9),
        MAIN: Sweep((-26, -12, -8, -5, -3, -1, 1, 3, 5, 7), 10e-9, 20e-9),
        CHAIN: Sweep((-40, -26, -20, -17, -14, -12, -10, -8, -6, -4, -2, 0), 10e-9, 20e-9),
    },
}


def source_volts(block, dbm):
    """Amplitude of vin for an available power"""
    return np.sqrt(8 * block.source_ohms * 1e-3 * 10 ** (dbm / 10))


# DECKS

def top_deck(block, state, sweep, header, netlist, corner):
    amplitudes = [source_volts(block, level) / block.arms for level in sweep.levels]
    corners = [f"+ 0 {amplitudes[0]:.9e}"]
    for end, before, after in zip(sweep.ends, amplitudes, amplitudes[1:]):
        corners.append(f"+ {end:.9e} {before:.9e} {end + RAMP:.9e} {after:.9e}")
    lines = [
        f"Gurneyband compression model, {block.name} block, {state.name.upper()} state at {corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'gb_pa.spice'}",
        "",
        "* TONE AND SWEEP",
        f".param xb={state.band} fin={state.frequency:.9e} ftone={state.tone:.9e}",
        f".csparam fin={state.frequency:.9e}",
        f".csparam ftone={state.tone:.9e}",
        f".csparam points={state.points}",
        f".csparam stop={sweep.stop:.9e}",
        "vamp amp 0 pwl(",
        *corners,
        "+ )",
        "",
        f".include {DECKS / (block.name + '.sp')}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if ERRORS.search(line):
            raise MeasurementError(f"ngspice reports '{line.strip()}' on {deck.name}, see {log}")
    return seconds


# LEVELS

@dataclass
class Reading:
    source_dbm: float
    phasors: dict    # tone vector to its complex amplitude over the level's window
    currents: dict   # rail current to its mean
    dc_watts: float


def read_levels(path, block, state, sweep):
    """Tone phasors and rail currents of each level, each checked for settling"""
    vectors = wrdata.read(path, ["time", *block.signals, *RAILS], minimum_rows=8)
    for name in (*block.signals, *RAILS):
        if np.iscomplexobj(vectors[name]):
            raise MeasurementError(f"{Path(path).name}: {name} is complex in a transient")
    vectors = wrdata.scale(vectors, "time", path)
    time = vectors["time"]
    if abs(time[-1] - sweep.stop) > 1e-3 * WINDOW:
        raise MeasurementError(f"{Path(path).name} ends at {time[-1]:g} s, the last window at {sweep.stop:g} s")
    power = sum(vectors[rail] * vectors[current] for rail, current in zip(RAILS[::2], CURRENTS))
    tone = state.tone

    readings = []
    for number, (level, end) in enumerate(zip(sweep.levels, sweep.ends), start=1):
        start, stop, _ = spectrum.whole_periods(end - WINDOW, end, tone, align="stop")
        earlier = (2 * start - stop, start)
        phasors = {name: spectrum.phasor(time, vectors[name], tone, start, stop) for name in block.signals}
        for name, value in phasors.items():
            if abs(value) == 0:
                raise MeasurementError(f"{block.name} level {number}: no tone on {name}")

        expected = source_volts(block, level)
        if abs(abs(phasors["vin"]) / expected - 1) > 1e-3:
            raise MeasurementError(
                f"{block.name} level {number}: the source reads {abs(phasors['vin']):.6g} V, the sweep sets {expected:.6g} V"
            )

        # the span just before the window must read the same, or the hold was too short
        for name in block.signals:
            before = spectrum.phasor(time, vectors[name], tone, *earlier)
            ratio = phasors[name] / before
            moved_db, moved_deg = 20 * np.log10(abs(ratio)), np.degrees(np.angle(ratio))
            if abs(moved_db) > SETTLED_DB or abs(moved_deg) > SETTLED_DEG:
                raise MeasurementError(
                    f"{block.name} level {number} is still settling: {name} moves {moved_db:+.3f} dB"
                    f" and {moved_deg:+.3f} deg from the span before its window"
                )
        currents = {}
        for name in CURRENTS:
            currents[name] = spectrum.mean(time, vectors[name], start, stop)
            before = spectrum.mean(time, vectors[name], *earlier)
            if abs(currents[name] - before) > SETTLED_SHARE * abs(currents[name]):
                raise MeasurementError(
                    f"{block.name} level {number} is still settling: {name} moves from {1e3 * before:.4f}"
                    f" to {1e3 * currents[name]:.4f} mA"
                )
        readings.append(Reading(level, phasors, currents, spectrum.mean(time, power, start, stop)))
    return readings


def read_reference(path, names):
    vectors = wrdata.read(path, ["frequency", *names], minimum_rows=1)
    for name in names:
        if not np.iscomplexobj(vectors[name]):
            raise MeasurementError(f"{Path(path).name}: {name} is not complex")
        if vectors[name].size != 1:
            raise MeasurementError(f"{Path(path).name}: one frequency expected, found {vectors[name].size}")
    return {name: complex(vectors[name][0]) for name in names}


def check_reference(label, first, reference):
    """The first level must read the small-signal transfer of AC on the same deck"""
    ratio = first / reference
    off_db, off_deg = 20 * np.log10(abs(ratio)), np.degrees(np.angle(ratio))
    if abs(off_db) > REFERENCE_DB or abs(off_deg) > REFERENCE_DEG:
        raise MeasurementError(
            f"{label}: the first level reads {off_db:+.3f} dB and {off_deg:+.2f} deg against AC,"
            f" more than {REFERENCE_DB:g} dB or {REFERENCE_DEG:g} deg"
        )
    return off_db


# MODEL AND TRANSISTORS

def dbm_of_output(volts):
    return compression.dbm(volts**2 / (2 * compression.PORT_OHMS))


def dbm_of_source(volts):
    return compression.dbm(volts**2 / (8 * compression.PORT_OHMS))


def degrees_from_first(phasors):
    return np.degrees(np.unwrap(np.angle(phasors / phasors[0])))


def characterise(state, sweeps, folder, header, netlist, corner):
    figures = {}
    seconds = {}

    def run(block):
        # a record left by an earlier run must not stand in for one this run failed to write
        for name in (f"{block.name}.txt", f"{block.name}_ac.txt"):
            (folder / name).unlink(missing_ok=True)
        text = top_deck(block, state, sweeps[block], header, netlist, corner)
        seconds[block.name] = simulate(folder, f"{block.name}_{state.name}", text)
        return read_levels(folder / f"{block.name}.txt", block, state, sweeps[block])

    # DRIVER BLOCK
    driver = run(DRIVER)
    driver_ac = read_reference(folder / "driver_ac.txt", ["drain", "gate"])
    check_reference("driver block", driver[0].phasors["vdrain"] / driver[0].phasors["vin"], driver_ac["drain"])
    driver_fit = model.fit_stage([r.phasors["vin"] for r in driver], [r.phasors["vdrain"] for r in driver], FIT_RANGE_DB)

    # MAIN BLOCK
    # The main stage's gates load the interstage harder as the drive grows. Its input is taken
    # as the drain voltage through the interstage's small-signal transfer, so that this
    # change stays in the main stage's own curve, where the main block measured it.
    main = run(MAIN)
    main_ac = read_reference(folder / "main_ac.txt", ["gain", "link"])
    check_reference("main block", main[0].phasors["vout"] / main[0].phasors["vdrain"], main_ac["gain"])
    link = main_ac["link"]
    main_fit = model.fit_stage([link * r.phasors["vdrain"] for r in main], [r.phasors["vout"] for r in main], FIT_RANGE_DB)

    for label, fit in (("driver", driver_fit), ("main", main_fit)):
        if fit.am_am_worst_db > FIT_WORST_DB:
            raise MeasurementError(
                f"the {label} stage's Rapp curve misses a level by {fit.am_am_worst_db:.3f} dB, more than {FIT_WORST_DB:g} dB"
            )
    cascade = model.Cascade(driver_fit.stage, link, main_fit.stage)

    # CHAIN
    chain = run(CHAIN)
    chain_ac = read_reference(folder / "chain_ac.txt", ["gain", "drain", "gate"])
    first_vs_ac = check_reference("chain", 2 * chain[0].phasors["vout"] / chain[0].phasors["vin"], chain_ac["gain"])
    levels = [
        compression.Level(source_volts=abs(r.phasors["vin"]), output_volts=abs(r.phasors["vout"]), dc_watts=r.dc_watts)
        for r in chain
    ]
    point = compression.compression_point(levels)
    _, lower, upper, fraction = compression.bracket(levels)
    chain_phase = degrees_from_first(np.array([r.phasors["vout"] / r.phasors["vin"] for r in chain]))

    # COMPRESSION POINTS
    model_in, model_out = model.compression_point(cascade)
    model_phase = np.degrees(np.angle(cascade(model_in) / model_in / cascade.small_signal))
    figures["op1db_error_db"] = abs(dbm_of_output(model_out) - point["op1db_dbm"])
    figures["model_op1db_dbm"] = dbm_of_output(model_out)
    figures["chain_op1db_dbm"] = point["op1db_dbm"]
    figures["model_ip1db_dbm"] = dbm_of_source(model_in)
    figures["chain_ip1db_dbm"] = point["ip1db_dbm"]
    figures["model_gain_ss_db"] = 20 * np.log10(2 * abs(cascade.small_signal))
    figures["chain_gain_ss_db"] = point["gain_ss_db"]
    figures["chain_gain_ac_db"] = 20 * np.log10(abs(chain_ac["gain"]))
    figures["chain_first_vs_ac_db"] = first_vs_ac
    figures["chain_psat_dbm"] = point["psat_dbm"]
    figures["model_ampm_1db_deg"] = model_phase
    figures["chain_ampm_1db_deg"] = chain_phase[lower] + fraction * (chain_phase[upper] - chain_phase[lower])

    # STAGE PARAMETERS
    for label, fit in (("driver", driver_fit), ("main", main_fit)):
        figures[f"{label}_gain_db"] = 20 * np.log10(fit.stage.am_am.gain)
        figures[f"{label}_saturation_v"] = fit.stage.am_am.saturation
        figures[f"{label}_smoothness"] = fit.stage.am_am.smoothness
        figures[f"{label}_alpha_deg_per_v2"] = np.degrees(fit.stage.am_pm.alpha)
        figures[f"{label}_beta_per_v2"] = fit.stage.am_pm.beta
        figures[f"{label}_fit_levels"] = fit.points
        figures[f"{label}_fit_rms_db"] = fit.am_am_rms_db
        figures[f"{label}_fit_worst_db"] = fit.am_am_worst_db
        figures[f"{label}_ampm_fit_rms_deg"] = fit.am_pm_rms_deg
    figures["interstage_db"] = 20 * np.log10(abs(link))
    figures["interstage_deg"] = np.degrees(np.angle(link))
    figures["chain_interstage_db"] = 20 * np.log10(abs(chain_ac["gate"] / chain_ac["drain"]))
    figures["driver_block_interstage_db"] = 20 * np.log10(abs(driver_ac["gate"] / driver_ac["drain"]))

    write_curves(folder, state, cascade, link, driver, driver_fit, main, main_fit, chain, chain_phase)
    return figures, seconds


# RECORDS

def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def write_curves(folder, state, cascade, link, driver, driver_fit, main, main_fit, chain, chain_phase):
    def turned(predicted, source):
        return np.degrees(np.angle(predicted / source / cascade.small_signal))

    rows = []
    for reading, phase in zip(chain, chain_phase):
        source = abs(reading.phasors["vin"])
        predicted = complex(cascade(source))
        rows.append([
            reading.source_dbm,
            dbm_of_output(abs(reading.phasors["vout"])),
            20 * np.log10(2 * abs(reading.phasors["vout"]) / source),
            phase,
            dbm_of_output(abs(predicted)),
            20 * np.log10(2 * abs(predicted) / source),
            turned(predicted, source),
            abs(reading.phasors["vdrain"]),
            abs(reading.phasors["vgate"]),
            1e3 * reading.dc_watts,
        ])
    write_rows(
        folder / f"curves_{state.name}.csv",
        ["pin_dbm", "chain_pout_dbm", "chain_gain_db", "chain_ampm_deg", "model_pout_dbm", "model_gain_db",
         "model_ampm_deg", "chain_drain_v", "chain_gate_v", "chain_pdc_mw"],
        rows,
    )

    rows = []
    for level in np.arange(-45.0, 10.01, 0.5):
        source = source_volts(CHAIN, level)
        predicted = complex(cascade(source))
        rows.append([level, dbm_of_output(abs(predicted)), 20 * np.log10(2 * abs(predicted) / source),
                     turned(predicted, source)])
    write_rows(folder / f"model_{state.name}.csv", ["pin_dbm", "pout_dbm", "gain_db", "ampm_deg"], rows)

    for label, fit, pairs in (
        ("driver", driver_fit, [(r.phasors["vin"], r.phasors["vdrain"], r.phasors["vgate"]) for r in driver]),
        ("main", main_fit, [(link * r.phasors["vdrain"], r.phasors["vout"], r.phasors["vgate"]) for r in main]),
    ):
        rows = []
        for given, measured, gate in pairs:
            rows.append([
                abs(given), abs(measured), float(fit.stage.am_am(abs(given))),
                np.degrees(np.angle(measured / given)), np.degrees(float(fit.stage.am_pm(abs(given)))), abs(gate),
            ])
        write_rows(folder / f"{label}_{state.name}.csv",
                   ["input_v", "output_v", "fitted_v", "phase_deg", "fitted_deg", "gate_v"], rows)


# COMMAND LINE

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"]
    found = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set")
        found[name] = value
    folder = Path(found["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise MeasurementError(f"{name} {found[name]} is not a file")
    if not (Path(found["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise MeasurementError(f"no .spiceinit in SPICE_USERINIT_DIR {found['SPICE_USERINIT_DIR']}")
    return folder, Path(found["SIGNOFF_HEADER"]).resolve(), Path(found["SIGNOFF_NETLIST"]).resolve(), found["SIGNOFF_CORNER"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurneyband.model_bench",
                                     description="Compression model from block simulations against the chain")
    parser.add_argument("--curves", action="store_true", help="the wide sweeps of the records in place of the row's")
    parser.add_argument("--state", choices=sorted(STATES), default="x")
    arguments = parser.parse_args(argv)

    try:
        folder, header, netlist, corner = environment()
        table = CURVES if arguments.curves else ROW
        if arguments.state not in table:
            raise MeasurementError(f"the row's sweep is for the X state only, use --curves for {arguments.state}")
        state = STATES[arguments.state]
        figures, seconds = characterise(state, table[arguments.state], folder, header, netlist, corner)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"gurneyband.model_bench: {error}", file=sys.stderr)
        return 1

    summary = {"corner": corner, "state": state.name, "curves": arguments.curves,
               "figures": {name: float(value) for name, value in figures.items()},
               "cpu_s": {name: round(value, 1) for name, value in seconds.items()}}
    (folder / f"summary_{state.name}.json").write_text(json.dumps(summary, indent=1) + "\n")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
