import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from .wrdata import MeasurementError

# Three parameters a curve, and two more points to judge the fit by
MINIMUM_POINTS = 5


# STAGE CURVES

@dataclass(frozen=True)
class Rapp:
    """AM-AM of a stage: A_out = G A_in / (1 + (G A_in / A_sat)^(2p))^(1/(2p))"""
    gain: float         # G, small-signal voltage gain
    saturation: float   # A_sat, output amplitude in V
    smoothness: float   # p

    def __post_init__(self):
        for name in ("gain", "saturation", "smoothness"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise MeasurementError(f"Rapp {name} must be positive, got {value}")

    def __call__(self, amplitude):
        linear = self.gain * np.asarray(amplitude, dtype=float)
        power = 2 * self.smoothness
        return linear / (1 + (linear / self.saturation) ** power) ** (1 / power)

    def compression_output(self, compression_db=1.0):
        """Output amplitude at which the gain has fallen by compression_db"""
        power = 2 * self.smoothness
        drive = (10 ** (power * compression_db / 20) - 1) ** (1 / power)   # G A_in / A_sat there
        return self.saturation * drive * 10 ** (-compression_db / 20)


@dataclass(frozen=True)
class Saleh:
    """AM-PM of a stage: phi(A_in) = phi_0 + alpha A_in^2 / (1 + beta A_in^2)"""
    offset: float   # phi_0, small-signal phase in rad
    alpha: float    # rad/V^2
    beta: float     # 1/V^2

    def __post_init__(self):
        if not all(math.isfinite(value) for value in (self.offset, self.alpha, self.beta)):
            raise MeasurementError("Saleh parameters must be finite")
        if self.beta < 0:
            raise MeasurementError(f"Saleh beta must not be negative, got {self.beta}")

    def __call__(self, amplitude):
        square = np.asarray(amplitude, dtype=float) ** 2
        return self.offset + self.alpha * square / (1 + self.beta * square)


@dataclass(frozen=True)
class Stage:
    am_am: Rapp
    am_pm: Saleh

    @property
    def small_signal(self):
        return self.am_am.gain * np.exp(1j * self.am_pm.offset)

    def __call__(self, phasor):
        """Output phasor for an input phasor"""
        phasor = np.asarray(phasor, dtype=complex)
        amplitude = np.abs(phasor)
        return self.am_am(amplitude) * np.exp(1j * (np.angle(phasor) + self.am_pm(amplitude)))


@dataclass(frozen=True)
class Cascade:
    first: Stage
    link: complex   # linear transfer from the first stage's output to the second's input
    second: Stage

    def __post_init__(self):
        if not (np.isfinite(self.link) and abs(self.link) > 0):
            raise MeasurementError(f"the link between the stages must be finite and nonzero, got {self.link}")

    @property
    def small_signal(self):
        return self.first.small_signal * self.link * self.second.small_signal

    def __call__(self, phasor):
        return self.second(self.link * self.first(phasor))


# COMPRESSION POINT

def compression_point(amplifier, compression_db=1.0):
    """Input and output amplitude at which |output / input| has fallen compression_db below small signal.

    amplifier is a Stage or a Cascade. Its gain must fall steadily with drive, as a Rapp curve's does.
    """
    reference_db = 20 * np.log10(abs(amplifier.small_signal))

    def shortfall(log_amplitude):
        amplitude = math.exp(log_amplitude)
        return reference_db - 20 * np.log10(abs(amplifier(amplitude)) / amplitude) - compression_db

    # bracket from a drive far below any knee, doubling upward
    log_amplitude = math.log(1e-9)
    if shortfall(log_amplitude) >= 0:
        raise MeasurementError("the amplifier is already compressed at 1 nV")
    for _ in range(200):
        upper = log_amplitude + math.log(2)
        if shortfall(upper) >= 0:
            break
        log_amplitude = upper
    else:
        raise MeasurementError(f"the gain never falls by {compression_db:g} dB")

    root = brentq(shortfall, log_amplitude, upper, xtol=1e-12)
    amplitude = math.exp(root)
    return amplitude, abs(amplifier(amplitude))


# FITS

@dataclass(frozen=True)
class Fit:
    stage: Stage
    points: int   # levels taken into the fit
    am_am_rms_db: float
    am_am_worst_db: float
    am_pm_rms_deg: float
    am_pm_worst_deg: float


def _points(inputs, values, positive=True):
    """Points in order of input amplitude, after the checks that every fit needs"""
    inputs = np.asarray(inputs)
    values = np.asarray(values)
    if inputs.ndim != 1 or inputs.shape != values.shape:
        raise MeasurementError(f"inputs and values must be two lists of equal length, got {inputs.shape} and {values.shape}")
    if inputs.size < MINIMUM_POINTS:
        raise MeasurementError(f"{inputs.size} points, at least {MINIMUM_POINTS} needed for a fit")
    if np.iscomplexobj(inputs) or np.iscomplexobj(values):
        raise MeasurementError("amplitudes and phases must be real")
    inputs, values = inputs.astype(float), values.astype(float)
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(values))):
        raise MeasurementError("a point is NaN or infinite")
    if np.any(inputs <= 0) or (positive and np.any(values <= 0)):
        raise MeasurementError("every point needs a positive input and output amplitude")
    order = np.argsort(inputs)
    inputs, values = inputs[order], values[order]
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("two points have the same input")
    return inputs, values


def fit_rapp(inputs, outputs):
    """Rapp curve through (input amplitude, output amplitude) points, fitted in dB"""
    inputs, outputs = _points(inputs, outputs)
    measured_db = 20 * np.log10(outputs)
    largest = outputs.max()

    def residuals(parameters):
        curve = Rapp(*np.exp(parameters))
        return 20 * np.log10(curve(inputs)) - measured_db

    # Output never reaches A_sat, so its bound starts at the largest output. A few starting
    # values of p keep the solver off a poor local minimum.
    lower = np.log([1e-6 * outputs[0] / inputs[0], largest, 0.2])
    upper = np.log([1e6 * outputs[0] / inputs[0], 1e3 * largest, 50.0])
    best = None
    for smoothness in (0.5, 1.0, 2.0, 4.0):
        start = np.log([outputs[0] / inputs[0], 1.5 * largest, smoothness])
        result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac")
        if best is None or result.cost < best.cost:
            best = result
    return Rapp(*(float(value) for value in np.exp(best.x))), residuals(best.x)


def fit_saleh(inputs, phases):
    """Saleh AM-PM through (input amplitude, phase in rad) points.

    For a given beta the curve is linear in phi_0 and alpha, so only beta is searched.
    """
    inputs, phases = _points(inputs, phases, positive=False)
    phases = np.unwrap(phases)
    scale = inputs.max() ** 2

    def solve(beta):
        shape = inputs**2 / (1 + beta * inputs**2)
        matrix = np.column_stack([np.ones_like(shape), shape])
        (offset, alpha), *_ = np.linalg.lstsq(matrix, phases, rcond=None)
        return Saleh(float(offset), float(alpha), float(beta))

    def cost(log_beta):
        curve = solve(math.exp(log_beta) / scale)
        return float(np.sum((curve(inputs) - phases) ** 2))

    found = minimize_scalar(cost, bounds=(math.log(1e-4), math.log(1e4)), method="bounded", options={"xatol": 1e-9})
    candidates = [solve(0.0), solve(math.exp(found.x) / scale)]
    best = min(candidates, key=lambda curve: float(np.sum((curve(inputs) - phases) ** 2)))
    return best, best(inputs) - phases


def fit_stage(inputs, outputs, compression_limit_db=None):
    """Stage model from the input and output phasors of a block at each level.

    With a limit, only the levels within that much compression of the lowest level are fitted.
    """
    inputs = np.asarray(inputs, dtype=complex)
    outputs = np.asarray(outputs, dtype=complex)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise MeasurementError(f"inputs and outputs must be two lists of equal length, got {inputs.shape} and {outputs.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("a point is NaN or infinite")
    if np.any(inputs == 0) or np.any(outputs == 0):
        raise MeasurementError("every point needs a nonzero input and output")

    amplitudes = np.abs(inputs)
    if compression_limit_db is not None:
        gain_db = 20 * np.log10(np.abs(outputs) / amplitudes)
        compression = gain_db[np.argmin(amplitudes)] - gain_db
        kept = compression <= compression_limit_db
        inputs, outputs, amplitudes = inputs[kept], outputs[kept], amplitudes[kept]

    am_am, am_am_errors = fit_rapp(amplitudes, np.abs(outputs))
    am_pm, am_pm_errors = fit_saleh(amplitudes, np.angle(outputs / inputs))
    return Fit(
        stage=Stage(am_am, am_pm),
        points=int(amplitudes.size),
        am_am_rms_db=float(np.sqrt(np.mean(am_am_errors**2))),
        am_am_worst_db=float(np.max(np.abs(am_am_errors))),
        am_pm_rms_deg=float(np.degrees(np.sqrt(np.mean(am_pm_errors**2)))),
        am_pm_worst_deg=float(np.degrees(np.max(np.abs(am_pm_errors)))),
    )
