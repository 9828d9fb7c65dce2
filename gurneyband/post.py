import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import bandwidth, compression, settling, spectrum, stability, stress, wrdata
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


def rail_power(vectors):
    return vectors["vdd"] * vectors["idd"] + vectors["vddpa"] * vectors["iddpa"] + vectors["vddio"] * vectors["iddio"]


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


def ac_record(path, minimum_rows):
    vectors = wrdata.scale(wrdata.read(path, ["frequency", "gain"], minimum_rows=minimum_rows), "frequency", path)
    if not np.iscomplexobj(vectors["gain"]):
        raise MeasurementError(f"{Path(path).name}: gain is not complex")
    return vectors


# KINDS

def ac(arguments, out):
    vectors = ac_record(folder() / "ac.txt", minimum_rows=3)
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
    for name in ["k_min", "delta_max", "k_chain", "k_cm_driver", "k_cm_main", "delta_chain", "delta_cm_driver", "delta_cm_main", "k_min_ghz"]:
        out(name, result[name])

    with open(base / "stab_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        parts = list(result["curves"])
        writer.writerow(["frequency_ghz", *(f"{kind}_{part}" for part in parts for kind in ("k", "delta"))])
        for index, hertz in enumerate(frequency):
            numbers = [hertz / 1e9]
            for part in parts:
                k, delta = result["curves"][part]
                numbers += [k[index], delta[index]]
            writer.writerow([f"{value:.6g}" for value in numbers])


def comp(arguments, out):
    base = folder()
    path = base / "comp.txt"
    vectors = transient(path, ["vs", "vout", "vdd", "idd", "vddpa", "iddpa", "vddio", "iddio"])
    time = vectors["time"]
    probes_path = base / "comp_terminals.txt"
    probes = wrdata.scale(wrdata.read(probes_path, minimum_rows=8), "time", probes_path)
    if probes["time"].shape != time.shape or not np.allclose(probes["time"], time, rtol=0, atol=1e-15):
        raise MeasurementError("comp_terminals.txt and comp.txt have different time points")
    if "imain" not in probes:
        raise MeasurementError("comp_terminals.txt has no column imain")
    terminals = stress.devices(probes)

    # the record ends with the last level's window, so a sweep that disagrees with the deck fails here
    last = arguments.first + (arguments.count - 1) * arguments.spacing
    if abs(time[-1] - last) > 1e-3 * arguments.window:
        raise MeasurementError(f"the record ends at {time[-1]:g} s, the last window at {last:g} s")

    # the deck sets its tone below f0 so that its fixed trapezoidal step shows the circuit f0
    warp = np.pi / arguments.points
    tone = arguments.f0 * warp / np.tan(warp)

    power = rail_power(vectors)
    levels = []
    drifts = []
    for number in range(arguments.count):
        end = arguments.first + number * arguments.spacing
        start, stop, count = spectrum.whole_periods(end - arguments.window, end, tone, align="stop")
        period = 1 / tone
        opening = spectrum.phasor(time, vectors["vs"], tone, start, start + period)
        closing = spectrum.phasor(time, vectors["vs"], tone, stop - period, stop)
        if count < 2 or abs(abs(closing) - abs(opening)) > 0.01 * max(abs(opening), abs(closing)):
            raise MeasurementError(f"the source changes inside the window of level {number + 1}")
        if abs(np.angle(closing / opening)) > 0.01:
            raise MeasurementError(f"the source is not at {tone:.6g} Hz in the window of level {number + 1}")
        main_amps = spectrum.mean(time, probes["imain"], start, stop)
        if main_amps <= 0:
            raise MeasurementError(f"the main stage draws {main_amps:g} A at level {number + 1}")

        # a slope over the span before the window's end, so a slow bias shows as an error
        output = abs(spectrum.phasor(time, vectors["vout"], tone, start, stop))
        span = stop - arguments.span
        pieces = int(round(arguments.span / arguments.window))
        gain_drift = settling.drift(time, vectors["vout"], span, stop, pieces, tone) * arguments.window
        current_drift = settling.drift(time, probes["imain"], span, stop, pieces) * arguments.window / main_amps
        drifts.append((gain_drift, current_drift))
        if abs(gain_drift) > arguments.drift_db or abs(current_drift) > arguments.drift_current:
            raise MeasurementError(
                f"level {number + 1} is still settling: {gain_drift:+.4f} dB and {100 * current_drift:+.3f} %"
                f" of main current per {1e9 * arguments.window:g} ns over the last {1e9 * arguments.span:g} ns"
            )
        levels.append(
            compression.Level(
                source_volts=abs(spectrum.phasor(time, vectors["vs"], tone, start, stop)),
                output_volts=output,
                dc_watts=spectrum.mean(time, power, start, stop),
                peaks=stress.peaks(time, terminals, start, stop),
                main_amps=main_amps,
            )
        )

    result = compression.compression_point(levels)
    for name in ["op1db_dbm", "pae_pct", "ip1db_dbm", "gain_ss_db", "psat_dbm"]:
        out(name, result[name])

    # the small-signal reference is the first level, which must agree with AC of the same deck
    reference = ac_record(base / "comp_ac.txt", minimum_rows=1)
    if not np.isclose(reference["frequency"][0], arguments.f0, rtol=1e-6):
        raise MeasurementError(f"comp_ac.txt is at {reference['frequency'][0]:g} Hz, not {arguments.f0:g} Hz")
    gain_ac_db = 20 * np.log10(abs(reference["gain"][0]))
    first_vs_ac_db = levels[0].gain_db - gain_ac_db
    out("gain_ac_db", gain_ac_db)
    out("first_vs_ac_db", first_vs_ac_db)
    if abs(first_vs_ac_db) > arguments.reference_db:
        raise MeasurementError(
            f"the first level reads {first_vs_ac_db:+.3f} dB against AC, more than {arguments.reference_db:g} dB"
        )
    out("gain_drift_db", max(abs(gain) for gain, _ in drifts))
    out("current_drift_pct", 100 * max(abs(current) for _, current in drifts))
    worst = {kind: stress.worst_to_compression(levels, kind) for kind in stress.KINDS}
    out("lv_peak_v", worst["lv"].volts)
    out("hv_peak_v", worst["hv"].volts)
    ordered, lower, upper, fraction = compression.bracket(levels)
    out("imain_ss_ma", ordered[0].main_amps * 1e3)
    out("imain_1db_ma", 1e3 * (ordered[lower].main_amps + fraction * (ordered[upper].main_amps - ordered[lower].main_amps)))

    with open(base / "comp_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "pout_dbm", "gain_db", "pae_pct", "pdc_mw", "imain_ma", "lv_peak_v", "lv_device", "hv_peak_v", "hv_device"])
        for row, level in zip(compression.curve(levels), ordered):
            lv, hv = stress.worst(level.peaks, "lv"), stress.worst(level.peaks, "hv")
            numbers = [*row, level.main_amps * 1e3, lv.volts]
            writer.writerow([f"{value:.6g}" for value in numbers] + [f"{lv.device} {lv.pair}", f"{hv.volts:.6g}", f"{hv.device} {hv.pair}"])

    with open(base / "comp_peaks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "kind", "device", "pair", "peak_v"])
        for level in ordered:
            for (kind, device), peak in sorted(level.peaks.items()):
                writer.writerow([f"{level.input_dbm:.6g}", kind, device, peak.pair, f"{peak.volts:.6g}"])

    with open(base / "comp_stress.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "volts", "device", "pair"])
        for kind in stress.KINDS:
            writer.writerow([f"{kind}_peak_v", f"{worst[kind].volts:.6g}", worst[kind].device, worst[kind].pair])


def wake(arguments, out):
    path = folder() / "wake.txt"
    vectors = transient(path, ["vout", "ven", "vcmain", "vfc"])
    time = vectors["time"]
    seconds = settling.wake_time(time, vectors["vout"], vectors["ven"], arguments.f0, final=arguments.final)
    out("wake_ns", seconds * 1e9)
    end = settling.pulse_end(time, vectors["vfc"], settling.rising_crossing(time, vectors["ven"]), "fc")
    out("vc_main_peak_v", vectors["vcmain"].max())
    out("vc_main_fc_v", np.interp(end, time, vectors["vcmain"]))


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
    vectors = transient(path, ["vs", "vout", "vdd", "idd", "vddpa", "iddpa", "vddio", "iddio"])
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
        current = sum(spectrum.mean(time, vectors[name], start, stop) for name in ["idd", "iddpa", "iddio"])
        out("sleep_ua", current * 1e6)
        power = rail_power(vectors)
        out("sleep_uw", spectrum.mean(time, power, start, stop) * 1e6)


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
    command.add_argument("--first", type=float, required=True, help="end of the first level's window, s")
    command.add_argument("--spacing", type=float, required=True, help="time from one level's window to the next, s")
    command.add_argument("--count", type=int, required=True)
    command.add_argument("--window", type=float, default=2e-9)
    command.add_argument("--points", type=int, required=True, help="trapezoidal steps a period of the tone")
    command.add_argument("--span", type=float, default=8e-9, help="span before each window's end over which drift is fitted, s")
    command.add_argument("--drift-db", type=float, default=0.01, help="largest gain drift per window length, dB")
    command.add_argument("--drift-current", type=float, default=0.0025, help="largest main-current drift per window length, share")
    command.add_argument("--reference-db", type=float, default=0.05, help="largest difference of the first level from AC, dB")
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
