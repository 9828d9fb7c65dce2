import numpy as np

from .wrdata import MeasurementError


def gain_at(frequency, gain_db, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, gain_db))


def _edge(frequency, gain_db, threshold, start, step):
    index = start
    while 0 <= index + step < frequency.size:
        following = index + step
        if gain_db[following] < threshold:
            fraction = (threshold - gain_db[index]) / (gain_db[following] - gain_db[index])
            return frequency[index] + fraction * (frequency[following] - frequency[index])
        index = following
    raise MeasurementError("a 3-dB edge lies outside the sweep")


def bandwidth(frequency, gain_db, target, low=1e9, high=12e9, drop_db=3.0):
    span = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(span) < 2:
        raise MeasurementError(f"fewer than two sweep points between {low:g} and {high:g} Hz")
    threshold = gain_db[span].max() - drop_db
    centre = gain_at(frequency, gain_db, target)
    if centre < threshold:
        return 0.0

    # the target becomes a sweep point of its own, so both walks start inside the span
    position = np.searchsorted(frequency, target)
    frequency = np.insert(frequency, position, target)
    gain_db = np.insert(gain_db, position, centre)
    return _edge(frequency, gain_db, threshold, position, +1) - _edge(frequency, gain_db, threshold, position, -1)
