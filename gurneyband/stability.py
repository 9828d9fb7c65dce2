import numpy as np
import skrf

from .wrdata import MeasurementError

PORT_OHMS = 50.0
CHAIN = [0, 1]     # rfin, rfout
DRIVER = [2, 3, 4, 5]   # gate p, gate n, drain p, drain n
MAIN = [6, 7, 8, 9]


def rollett(s):
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    coupling = 2 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(coupling == 0):
        raise MeasurementError("a two-port has no transmission at some frequency, so K is undefined")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / coupling
    return k, np.abs(delta)


def chain_two_port(frequency, z):
    # the bench's 50 ohm terminations come out of the admittance
    y = np.linalg.inv(z[:, CHAIN][:, :, CHAIN])
    y[:, 0, 0] -= 1 / PORT_OHMS
    y[:, 1, 1] -= 1 / PORT_OHMS
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), y=y, z0=PORT_OHMS)
    return network.s


def common_mode_two_port(frequency, z, ports):
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=z[:, ports][:, :, ports], z0=PORT_OHMS
    )
    # se2gmm pairs ports 0-1 and 2-3 and orders the result d0 d1 c0 c1
    network.se2gmm(p=2)
    return network.s[:, 2:4, 2:4]


def figures(frequency, z):
    two_ports = {
        "k_chain": chain_two_port(frequency, z),
        "k_cm_driver": common_mode_two_port(frequency, z, DRIVER),
        "k_cm_main": common_mode_two_port(frequency, z, MAIN),
    }
    result = {"curves": {}}
    least_k = np.inf
    greatest_delta = 0.0
    for name, s in two_ports.items():
        k, delta = rollett(s)
        if not np.all(np.isfinite(k)) or not np.all(np.isfinite(delta)):
            raise MeasurementError(f"{name}: K or |delta| is not finite")
        result["curves"][name.replace("k_", "", 1)] = (k, delta)
        result[name] = k.min()
        result[name.replace("k_", "delta_", 1)] = delta.max()
        if k.min() < least_k:
            least_k = k.min()
            result["k_min_ghz"] = frequency[np.argmin(k)] / 1e9
        greatest_delta = max(greatest_delta, delta.max())
    result["k_min"] = least_k
    result["delta_max"] = greatest_delta
    return result
