import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import bandwidth, compression, settling, spectrum, stability, wrdata
from .wrdata import MeasurementError

PORTS = 10


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(name)
    if not path.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def transient(path, names):
    vectors = wrdata.read(path, ["time", *names], minimum_rows=8)
    for name in names:
        if np.iscomplexobj(vectors[name]):
            raise MeasurementError(f"{Path(path).name}: {name} is complex in a transient")
    return wrdata.scale(vectors, "time", path)


def window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected START:STOP, got {text}") from None
    if not stop > start:
        raise argparse.ArgumentTypeError(f"window {text} does not run forward")
    return start, stop


def tone_window(text):
    try:
        frequency, start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected F0:START:STOP, got {text}") from None
    if not (frequency > 0 and stop > start):
        raise argparse.ArgumentTypeError(f"bad gain window {text}")
    return frequency, start, stop


# KINDS

def ac(arguments, out):
    path = folder() / "ac.txt"
    vectors = wrdata.scale(wrdata.read(path, ["frequency", "gain"], minimum_rows=3), "frequency", path)
    if not np.iscomplexobj(vectors["gain"]):
        raise MeasurementError("ac.txt: gain is not complex")
    magnitude = np.abs(vectors["gain"])
    if np.any(magnitude <= 0):
        raise MeasurementError("ac.txt: gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    frequency = vectors["frequency"]
    out("gain_db", bandwidth.gain_at(frequency, gain_db, arguments.f0))
    out("bw_ghz", bandwidth.bandwidth(frequency, gain_db, arguments.f0) / 1e9)


def stab(arguments, out):
    base = folder()
    names = [f"p{port}" for port in range(1, PORTS + 1)]
    frequency = None
    columns = []
    for port in range(1, PORTS + 1):
        path = base / f"stab_z{port:02d}.txt"
        vectors = wrdata.scale(wrdata.read(path, ["frequency", *names], minimum_rows=2), "frequency", path)
        if frequency is None:
            frequency = vectors["frequency"]
        elif vectors["frequency"].shape != frequency.shape or not np.allclose(vectors["frequency"], frequency):
            raise MeasurementError(f"{path.name}: frequencies differ from stab_z01.txt")
        if not all(np.iscomplexobj(vectors[name]) for name in names):
            raise MeasurementError(f"{path.name}: node voltages are not complex")
        columns.append(np.stack([vectors[name] for name in names], axis=1))

    # column j holds the voltages for a 1 A injection at port j
    z = np.stack(columns, axis=2)
    try:
        result = stability.figures(frequency, z)
    except np.linalg.LinAlgError:
        raise MeasurementError("the impedance matrix is singular") from None
    for name in ["k_min", "delta_max", "k_chain", "k_cm_driver", "k_cm_main", "k_min_ghz"]:
        out(name, result[name])


def comp(arguments, out):
    base = folder()
    paths = sorted(base.glob("comp_[0-9][0-9].txt"))
    if not paths:
        raise MeasurementError(f"no comp_NN.txt in {base}")
    expected = [base / f"comp_{number:02d}.txt" for number in range(1, len(paths) + 1)]
    for path in expected:
        if not path.is_file():
            raise MeasurementError(f"missing file {path}")

    levels = []
    for path in expected:
        vectors = transient(path, ["vs", "vout", "vdd", "idd", "vddpa", "iddpa"])
        time = vectors["time"]
        start, stop, _ = spectrum.whole_periods(time[-1] - arguments.window, time[-1], arguments.f0, align="stop")
        power = vectors["vdd"] * vectors["idd"] + vectors["vddpa"] * vectors["iddpa"]
        levels.append(
            compression.Level(
                source_volts=abs(spectrum.phasor(time, vectors["vs"], arguments.f0, start, stop)),
                output_volts=abs(spectrum.phasor(time, vectors["vout"], arguments.f0, start, stop)),
                dc_watts=spectrum.mean(time, power, start, stop),
            )
        )

    result = compression.compression_point(levels)
    for name in ["op1db_dbm", "pae_pct", "ip1db_dbm", "gain_ss_db", "psat_dbm"]:
        out(name, result[name])

    with open(base / "comp_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "pout_dbm", "gain_db", "pae_pct", "pdc_mw"])
        for row in compression.curve(levels):
            writer.writerow([f"{value:.6g}" for value in row])


def wake(arguments, out):
    path = folder() / "wake.txt"
    vectors = transient(path, ["vout", "ven"])
    seconds = settling.wake_time(vectors["time"], vectors["vout"], vectors["ven"], arguments.f0, final=arguments.final)
    out("wake_ns", seconds * 1e9)


def startup(arguments, out):
    path = folder() / "startup.txt"
    vectors = transient(path, ["vref", "ven"])
    ramp, wake = settling.startup_times(
        vectors["time"], vectors["vref"], vectors["ven"],
        arguments.ramp_end, arguments.ramp_final, arguments.wake_after, arguments.wake_final,
    )
    out("start_ramp_ns", ramp * 1e9)
    out("start_wake_ns", wake * 1e9)
    out("start_ns", max(ramp, wake) * 1e9)


def chain(arguments, out):
    if not arguments.gain and arguments.sleep is None:
        raise MeasurementError("chain needs --gain or --sleep")
    path = folder() / "chain.txt"
    vectors = transient(path, ["vs", "vout", "vdd", "idd", "vddpa", "iddpa"])
    time = vectors["time"]

    # A Hann window over whole periods of F0 keeps the other tone's leakage far below the measured one.
    # The gain is 2 vout / vs, the same transducer gain as S21 in the ac kind.
    for frequency, start, stop in arguments.gain:
        start, stop, _ = spectrum.whole_periods(start, stop, frequency)
        source = spectrum.phasor(time, vectors["vs"], frequency, start, stop, window="hann")
        output = spectrum.phasor(time, vectors["vout"], frequency, start, stop, window="hann")
        if abs(source) == 0 or abs(output) == 0:
            raise MeasurementError(f"no signal at {frequency:g} Hz between {start:g} and {stop:g} s")
        out("gain_db", 20 * np.log10(2 * abs(output) / abs(source)))

    if arguments.sleep is not None:
        start, stop = arguments.sleep
        current = spectrum.mean(time, vectors["idd"], start, stop) + spectrum.mean(time, vectors["iddpa"], start, stop)
        out("sleep_ua", current * 1e6)


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="python3 -m gurneyband.post", description="Figures from a bench's wrdata files")
    kinds = top.add_subparsers(dest="kind", required=True)

    command = kinds.add_parser("ac")
    command.add_argument("f0", type=float)
    command.set_defaults(run=ac)

    command = kinds.add_parser("stab")
    command.set_defaults(run=stab)

    command = kinds.add_parser("comp")
    command.add_argument("f0", type=float)
    command.add_argument("--window", type=float, default=2e-9)
    command.set_defaults(run=comp)

    command = kinds.add_parser("wake")
    command.add_argument("f0", type=float)
    command.add_argument("--final", type=float, default=20e-9)
    command.set_defaults(run=wake)

    command = kinds.add_parser("startup")
    command.add_argument("--ramp-end", type=float, required=True)
    command.add_argument("--ramp-final", type=window, required=True)
    command.add_argument("--wake-after", type=float, required=True)
    command.add_argument("--wake-final", type=window, required=True)
    command.set_defaults(run=startup)

    command = kinds.add_parser("chain")
    command.add_argument("--gain", type=tone_window, action="append", default=[])
    command.add_argument("--sleep", type=window)
    command.set_defaults(run=chain)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    lines = []

    def out(name, value):
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} = {value:.6g}")

    try:
        arguments.run(arguments, out)
    except MeasurementError as error:
        print(f"gurneyband.post {arguments.kind}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
