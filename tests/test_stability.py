import numpy as np
import pytest

from gurneyband import stability

FREQUENCY = np.array([1e9, 5e9, 9e9])
OHMS = 50.0

# Common-mode transform of a four-port ordered (p1, n1, p2, n2) into (d1, d2, c1, c2).
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)

ATTENUATOR = np.array([[0, 0.5], [0.5, 0]], dtype=complex)          # K 2.125, |delta| 0.25
ACTIVE = np.array([[1.2, 0.1], [2.0, 0]], dtype=complex)            # K -1, |delta| 0.2


def s_to_z(s):
    identity = np.eye(s.shape[-1])
    return OHMS * (identity + s) @ np.linalg.inv(identity - s)


def s_to_y(s):
    return np.linalg.inv(s_to_z(s))


def four_port(differential, common):
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[:2, :2] = differential
    mixed[2:, 2:] = common
    return MIXED.T @ mixed @ MIXED


def impedance_matrix(chain, driver, main):
    """Ten-port Z per frequency: the chain with its 50 ohm terminations, then both four-ports."""
    z = np.zeros((FREQUENCY.size, 10, 10), dtype=complex)
    for index in range(FREQUENCY.size):
        z[index, :2, :2] = np.linalg.inv(s_to_y(chain[index]) + np.eye(2) / OHMS)
        z[index, 2:6, 2:6] = s_to_z(driver[index])
        z[index, 6:10, 6:10] = s_to_z(main[index])
    return z


def repeat(matrix):
    return np.repeat(matrix[None], FREQUENCY.size, axis=0)


def test_rollett_of_known_two_ports():
    k, delta = stability.rollett(repeat(ATTENUATOR))
    assert k == pytest.approx(2.125)
    assert delta == pytest.approx(0.25)
    k, delta = stability.rollett(repeat(ACTIVE))
    assert k == pytest.approx(-1.0)
    assert delta == pytest.approx(0.2)


def test_terminations_are_removed_from_the_chain():
    z = impedance_matrix(repeat(ATTENUATOR), repeat(four_port(ATTENUATOR, ATTENUATOR)), repeat(four_port(ATTENUATOR, ATTENUATOR)))
    assert stability.chain_two_port(FREQUENCY, z) == pytest.approx(repeat(ATTENUATOR), abs=1e-9)


def test_common_mode_is_taken_not_differential():
    driver = repeat(four_port(differential=ACTIVE, common=ATTENUATOR))
    main = repeat(four_port(differential=ATTENUATOR, common=ACTIVE))
    z = impedance_matrix(repeat(ATTENUATOR), driver, main)
    assert stability.common_mode_two_port(FREQUENCY, z, stability.DRIVER) == pytest.approx(repeat(ATTENUATOR), abs=1e-9)
    assert stability.common_mode_two_port(FREQUENCY, z, stability.MAIN) == pytest.approx(repeat(ACTIVE), abs=1e-9)
    result = stability.figures(FREQUENCY, z)
    assert result["k_cm_driver"] == pytest.approx(2.125)
    assert result["k_cm_main"] == pytest.approx(-1.0)
    assert result["k_min"] == pytest.approx(-1.0)


@pytest.mark.parametrize("worst", [0, 2])
def test_worst_over_frequency_and_blocks(worst):
    chain = repeat(ATTENUATOR)
    chain[worst] = ACTIVE
    quiet = repeat(four_port(ATTENUATOR, ATTENUATOR))
    result = stability.figures(FREQUENCY, impedance_matrix(chain, quiet, quiet))
    assert result["k_min"] == pytest.approx(-1.0)
    assert result["k_chain"] == pytest.approx(-1.0)
    assert result["k_cm_driver"] == pytest.approx(2.125)
    assert result["k_min_ghz"] == pytest.approx(FREQUENCY[worst] / 1e9)
    assert result["delta_max"] == pytest.approx(0.25)


@pytest.mark.parametrize("worst", [0, 2])
def test_greatest_delta_over_frequency(worst):
    strong = np.array([[0.9, 0.1], [3.0, 0.9]], dtype=complex)   # |delta| 0.51
    quiet = repeat(four_port(ATTENUATOR, ATTENUATOR))
    main = quiet.copy()
    main[worst] = four_port(ATTENUATOR, strong)
    result = stability.figures(FREQUENCY, impedance_matrix(repeat(ATTENUATOR), quiet, main))
    assert result["delta_max"] == pytest.approx(0.51)


@pytest.mark.parametrize("strong_in", ["driver", "main"])
def test_delta_of_each_two_port(strong_in):
    strong = np.array([[0.9, 0.1], [3.0, 0.9]], dtype=complex)   # |delta| 0.51
    quiet = repeat(four_port(ATTENUATOR, ATTENUATOR))
    loud = repeat(four_port(ATTENUATOR, strong))
    driver, main = (loud, quiet) if strong_in == "driver" else (quiet, loud)
    result = stability.figures(FREQUENCY, impedance_matrix(repeat(ACTIVE), driver, main))
    other = "main" if strong_in == "driver" else "driver"
    assert result["delta_chain"] == pytest.approx(0.2)
    assert result[f"delta_cm_{strong_in}"] == pytest.approx(0.51)
    assert result[f"delta_cm_{other}"] == pytest.approx(0.25)
    assert result["delta_max"] == pytest.approx(0.51)
