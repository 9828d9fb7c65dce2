import numpy as np
from scipy.interpolate import CubicSpline

from .wrdata import MeasurementError

POINTS_PER_PERIOD = 64


def whole_periods(start, stop, frequency, align="start"):
    count = int(np.floor((stop - start) * frequency + 1e-9))
    if count < 1:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds no whole period at {frequency:g} Hz")
    length = count / frequency
    if align == "start":
        return start, start + length, count
    return stop - length, stop, count


def resample(time, values, start, stop, points):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 4:
        raise MeasurementError(f"too few time points ({inside}) between {start:g} and {stop:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, CubicSpline(time, values)(grid)


def phasor(time, values, frequency, start, stop, window="rectangular"):
    """Complex amplitude A, with values close to Re(A exp(j w t))"""
    _, _, count = whole_periods(start, stop, frequency)
    if abs(count - (stop - start) * frequency) > 1e-6 * count:
        raise MeasurementError("phasor window is not a whole number of periods")
    points = count * POINTS_PER_PERIOD
    grid, samples = resample(time, values, start, stop, points)
    if window == "rectangular":
        weights = np.ones(points)
    elif window == "hann":
        weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    else:
        raise ValueError(window)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.sum(weights * samples * rotation) / np.sum(weights)


def envelope(time, values, frequency):
    """Amplitude over each whole period, counted back from the end of the record"""
    start, stop, count = whole_periods(time[0], time[-1], frequency, align="stop")
    points = count * POINTS_PER_PERIOD
    grid, samples = resample(time, values, start, stop, points)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    amplitude = 2 * np.abs((samples * rotation).reshape(count, POINTS_PER_PERIOD).mean(axis=1))
    centres = start + (np.arange(count) + 0.5) / frequency
    return centres, amplitude


def mean(time, values, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"averaging window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)
