from dataclasses import dataclass, field

import numpy as np

from .wrdata import MeasurementError

PORT_OHMS = 50.0


@dataclass
class Level:
    source_volts: float   # amplitude of the open-circuit source
    output_volts: float   # amplitude across the load
    dc_watts: float
    peaks: dict = field(default_factory=dict)   # (kind, device) to Peak, over the level's window
    main_amps: float = float("nan")

    @property
    def input_dbm(self):
        return dbm(self.source_volts**2 / (8 * PORT_OHMS))

    @property
    def output_dbm(self):
        return dbm(self.output_volts**2 / (2 * PORT_OHMS))

    @property
    def gain_db(self):
        return self.output_dbm - self.input_dbm

    @property
    def pae_pct(self):
        gained = self.output_volts**2 / (2 * PORT_OHMS) - self.source_volts**2 / (8 * PORT_OHMS)
        return 100 * gained / self.dc_watts


def dbm(watts):
    return 10 * np.log10(watts * 1e3)


def bracket(levels, compression_db=1.0):
    """Levels in order of input power, the two around the compression point, and its place between them"""
    if len(levels) < 2:
        raise MeasurementError(f"{len(levels)} input level, at least 2 needed")
    for level in levels:
        if level.source_volts <= 0 or level.output_volts <= 0:
            raise MeasurementError("a level has no signal at the fundamental")
        if level.dc_watts <= 0:
            raise MeasurementError("a level draws no DC power")

    ordered = sorted(levels, key=lambda level: level.input_dbm)
    inputs = np.array([level.input_dbm for level in ordered])
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("two levels have the same input power")
    compression = ordered[0].gain_db - np.array([level.gain_db for level in ordered])

    beyond = np.nonzero(compression >= compression_db)[0]
    if beyond.size == 0:
        raise MeasurementError(
            f"no {compression_db:g}-dB compression within the sweep (at most {compression.max():.2f} dB)"
        )
    upper = beyond[0]
    lower = upper - 1
    fraction = (compression_db - compression[lower]) / (compression[upper] - compression[lower])
    return ordered, lower, upper, fraction


def compression_point(levels, compression_db=1.0):
    ordered, lower, upper, fraction = bracket(levels, compression_db)
    inputs = np.array([level.input_dbm for level in ordered])
    outputs = np.array([level.output_dbm for level in ordered])
    efficiency = np.array([level.pae_pct for level in ordered])

    def between(values):
        return values[lower] + fraction * (values[upper] - values[lower])

    return {
        "op1db_dbm": between(outputs),
        "pae_pct": between(efficiency),
        "ip1db_dbm": between(inputs),
        "gain_ss_db": ordered[0].gain_db,
        "psat_dbm": outputs.max(),
    }


def curve(levels):
    ordered = sorted(levels, key=lambda level: level.input_dbm)
    return [
        (level.input_dbm, level.output_dbm, level.gain_db, level.pae_pct, level.dc_watts * 1e3)
        for level in ordered
    ]
