import numpy as np
import pytest

from gurneyband import compression
from gurneyband.compression import Level
from gurneyband.wrdata import MeasurementError


def level(input_dbm, output_dbm, dc_mw):
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    output = np.sqrt(2 * 50 * 1e-3 * 10 ** (output_dbm / 10))
    return Level(source, output, dc_mw * 1e-3)


# Gain 20 dB, compressing by 0.4 dB at 0 dBm in and 1.6 dB at 2 dBm in, so 1 dB at 1 dBm in and 20 dBm out.
CURVE = [(-10, 10.0, 100.0), (-4, 16.0, 105.0), (0, 19.6, 110.0), (2, 20.4, 130.0), (4, 21.0, 150.0), (6, 20.8, 160.0)]


def test_powers_of_one_level():
    # 1 V behind 50 ohm makes 2.5 mW available, 1 V across 50 ohm is 10 mW
    one = Level(source_volts=1.0, output_volts=1.0, dc_watts=0.1)
    assert one.input_dbm == pytest.approx(10 * np.log10(2.5))
    assert one.output_dbm == pytest.approx(10.0)
    assert one.gain_db == pytest.approx(10 * np.log10(4))
    assert one.pae_pct == pytest.approx(7.5)


@pytest.mark.parametrize("order", [1, -1])
def test_one_db_point_in_either_order(order):
    levels = [level(*row) for row in CURVE][::order]
    result = compression.compression_point(levels)
    assert result["gain_ss_db"] == pytest.approx(20.0)
    assert result["ip1db_dbm"] == pytest.approx(1.0)
    assert result["op1db_dbm"] == pytest.approx(20.0)

    # PAE interpolated halfway between the 0 and 2 dBm levels
    low = 100 * (1e-3 * 10**1.96 - 1e-3) / 0.110
    high = 100 * (1e-3 * 10**2.04 - 1e-3 * 10**0.2) / 0.130
    assert result["pae_pct"] == pytest.approx(0.5 * (low + high))
    assert result["psat_dbm"] == pytest.approx(21.0)


def test_saturated_output_is_the_highest_not_the_last():
    levels = [level(*row) for row in CURVE]
    assert compression.compression_point(levels)["psat_dbm"] == pytest.approx(21.0)
    assert compression.compression_point(levels[::-1])["psat_dbm"] == pytest.approx(21.0)


def test_first_crossing_is_taken_after_expansion():
    rows = [(-10, 10.0, 100), (-5, 15.5, 100), (0, 19.5, 100), (5, 23.0, 100), (10, 28.5, 100)]
    result = compression.compression_point([level(*row) for row in rows])
    assert result["ip1db_dbm"] == pytest.approx(5 * 0.5 / 1.5)


def test_no_compression_within_the_sweep_fails():
    rows = [(-10, 10.0, 100), (0, 19.5, 100), (5, 24.2, 100)]
    with pytest.raises(MeasurementError, match="no 1-dB compression"):
        compression.compression_point([level(*row) for row in rows])


def test_one_level_fails():
    with pytest.raises(MeasurementError):
        compression.compression_point([level(-10, 10, 100)])
