import numpy as np

from .spectrum import envelope, mean, phasor, whole_periods
from .wrdata import MeasurementError


def edges(time, values, name="the enable"):
    """Rising and falling crossings of 50 % of the swing, in seconds"""
    low, high = values.min(), values.max()
    if high - low <= 0:
        raise MeasurementError(f"{name} never moves")
    middle = 0.5 * (low + high)
    above = values >= middle
    found = []
    for changes in (~above[:-1] & above[1:], above[:-1] & ~above[1:]):
        index = np.nonzero(changes)[0]
        fraction = (middle - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found[0], found[1]


def rising_crossing(time, values):
    rises, _ = edges(time, values)
    if rises.size == 0:
        raise MeasurementError("the enable has no rising edge")
    return rises[0]


def pulse_end(time, values, after, name):
    """Falling edge of the last pulse that starts after a given time"""
    rises, falls = edges(time, values, name)
    rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasurementError(f"{name} does not rise after {after:g} s")
    falls = falls[falls > rises[-1]]
    if falls.size == 0:
        raise MeasurementError(f"{name} is still high at the end of the record")
    return falls[0]


def wake_time(time, output, enable, frequency, final=20e-9, tolerance_db=0.5, flatness_db=0.1):
    edge = rising_crossing(time, enable)
    centres, amplitude = envelope(time, output, frequency)

    # final value
    stop = centres[-1] + 0.5 / frequency
    settled = centres - 0.5 / frequency >= stop - final - 1e-3 / frequency
    if np.count_nonzero(settled) < 2:
        raise MeasurementError("final window holds fewer than two periods")
    final_amplitude = amplitude[settled].mean()
    if final_amplitude <= 0 or amplitude[settled].min() <= 0:
        raise MeasurementError("no output at the end of the record")
    spread = 20 * np.log10(amplitude[settled].max() / amplitude[settled].min())
    if spread > flatness_db:
        raise MeasurementError(f"envelope not settled: varies {spread:.3f} dB over the final {final * 1e9:g} ns")

    # last excursion
    high = final_amplitude * 10 ** (tolerance_db / 20)
    low = final_amplitude * 10 ** (-tolerance_db / 20)
    outside = (amplitude > high) | (amplitude < low)
    if not outside.any():
        raise MeasurementError("envelope never leaves the tolerance band, so there is no wake-up to time")
    last = np.nonzero(outside)[0][-1]
    if last == amplitude.size - 1:
        raise MeasurementError("envelope outside the tolerance band at the end of the record")
    bound = high if amplitude[last] > high else low
    fraction = (bound - amplitude[last]) / (amplitude[last + 1] - amplitude[last])
    settle = centres[last] + fraction * (centres[last + 1] - centres[last])
    if settle < edge:
        raise MeasurementError("output settled before the enable rose")
    return settle - edge


def last_excursion(time, values, final, start, stop, tolerance=0.05):
    """Last time within [start, stop] that values lie outside final * (1 +- tolerance)."""
    if final == 0:
        raise MeasurementError("final value is zero")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} and {stop:g} s")
    span, ratio = time[inside], values[inside] / final
    outside = np.abs(ratio - 1) > tolerance
    if not outside.any():
        return span[0]
    last = np.nonzero(outside)[0][-1]
    if last == span.size - 1:
        raise MeasurementError(f"still outside {tolerance:.0%} of the final value at {stop:g} s")
    bound = 1 + tolerance if ratio[last] > 1 + tolerance else 1 - tolerance
    fraction = (bound - ratio[last]) / (ratio[last + 1] - ratio[last])
    return span[last] + fraction * (span[last + 1] - span[last])


def startup_times(time, reference, enable, ramp_end, ramp_final, wake_after, wake_final, tolerance=0.05):
    """Settling of the reference after a rail ramp and after a wake from power-down, in seconds."""
    final = mean(time, reference, *ramp_final)
    ramp = max(last_excursion(time, reference, final, time[0], ramp_final[1], tolerance) - ramp_end, 0.0)

    later = time >= wake_after
    edge = rising_crossing(time[later], enable[later])
    final = mean(time, reference, *wake_final)
    if np.all(np.abs(reference[(time >= edge) & (time <= edge + 1e-9)] / final - 1) <= tolerance):
        raise MeasurementError("the reference was already settled at the wake edge, so power-down did not stop it")
    wake = last_excursion(time, reference, final, edge, wake_final[1], tolerance) - edge
    return ramp, wake


def drift(time, values, start, stop, pieces, frequency=None):
    """Least-squares slope over equal pieces of [start, stop], per second.

    With a frequency, each piece holds whole periods and gives the tone's level in dB;
    without one, each piece gives the mean value.
    """
    if pieces < 3:
        raise MeasurementError(f"{pieces} pieces cannot show a slope, at least 3 needed")
    length = (stop - start) / pieces
    centres, readings = [], []
    for number in range(pieces):
        piece_start = start + number * length
        piece_stop = piece_start + length
        if frequency is None:
            readings.append(mean(time, values, piece_start, piece_stop))
        else:
            piece_start, piece_stop, _ = whole_periods(piece_start, piece_stop, frequency, align="stop")
            amplitude = abs(phasor(time, values, frequency, piece_start, piece_stop))
            if amplitude <= 0:
                raise MeasurementError(f"no tone between {piece_start:g} and {piece_stop:g} s")
            readings.append(20 * np.log10(amplitude))
        centres.append(0.5 * (piece_start + piece_stop))
    slope, _ = np.polyfit(np.array(centres), np.array(readings), 1)
    return slope
