import re
from dataclasses import dataclass
from itertools import combinations

import numpy as np

from .compression import bracket
from .wrdata import MeasurementError

KINDS = ("lv", "hv")
TERMINALS = ("d", "g", "s", "b")
PAIRS = list(combinations(TERMINALS, 2))
TERMINAL_NAME = re.compile(r"^(lv|hv)_(\w+)_([dgsb])$")


@dataclass
class Peak:
    volts: float
    device: str
    pair: str   # two terminal letters, drain first


def devices(vectors):
    """Terminal voltages of each device, keyed (kind, device), from vectors named kind_device_terminal"""
    found = {}
    for name, values in vectors.items():
        match = TERMINAL_NAME.match(name.lower())
        if match:
            kind, device, terminal = match.groups()
            found.setdefault((kind, device), {})[terminal] = values
    if not found:
        raise MeasurementError("no device terminals (vectors named lv_DEVICE_T or hv_DEVICE_T)")

    for (kind, device), terminals in sorted(found.items()):
        missing = [terminal for terminal in TERMINALS if terminal not in terminals]
        if missing:
            raise MeasurementError(f"{kind} device {device} has no vector for terminal {', '.join(missing)}")
    names = [device for _, device in found]
    for device in set(names):
        if names.count(device) > 1:
            raise MeasurementError(f"device {device} is listed as both lv and hv")
    return found


def peaks(time, terminals, start, stop):
    """Largest voltage across any terminal pair of each device between start and stop"""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"too few time points between {start:g} and {stop:g} s for the device peaks")
    result = {}
    for key, voltages in terminals.items():
        worst = None
        for first, second in PAIRS:
            volts = np.abs(voltages[first][inside] - voltages[second][inside]).max()
            if worst is None or volts > worst.volts:
                worst = Peak(float(volts), key[1], first + second)
        result[key] = worst
    return result


def worst(peaks, kind):
    candidates = [peak for (each, _), peak in peaks.items() if each == kind]
    if not candidates:
        raise MeasurementError(f"no {kind} device")
    return max(candidates, key=lambda peak: peak.volts)


def worst_to_compression(levels, kind, compression_db=1.0):
    """Largest pair voltage of one kind over every level up to the compression point

    Below the point each level counts as read. At the point each device's peak is interpolated
    between the two levels around it, as the compression point itself is.
    """
    ordered, lower, upper, fraction = bracket(levels, compression_db)
    for level in ordered[: upper + 1]:
        if set(level.peaks) != set(ordered[0].peaks):
            raise MeasurementError("the levels do not hold the same devices")

    candidates = [worst(level.peaks, kind) for level in ordered[: lower + 1]]
    at_point = {}
    for key, below in ordered[lower].peaks.items():
        above = ordered[upper].peaks[key]
        volts = below.volts + fraction * (above.volts - below.volts)
        pair = below.pair if below.volts >= above.volts else above.pair
        at_point[key] = Peak(volts, below.device, pair)
    candidates.append(worst(at_point, kind))
    return max(candidates, key=lambda peak: peak.volts)
