import numpy as np
import pytest

from conftest import conversion_record, write_wrdata
from pleta import powerup
from pleta.waveform import MeasurementError


def test_settling_known_answer():
    assert powerup.settling([700, 640, 666, 664, 665, 666, 665]) == (665, 2)
    assert powerup.settling([665, 665, 665, 665]) == (665, 0)


def test_late_excursion_counts_in_either_direction():
    assert powerup.settling([665, 665, 667, 665, 665, 665, 665]) == (665, 3)
    assert powerup.settling([665, 665, 663, 665, 665, 665, 665]) == (665, 3)


def test_unsettled_or_short_record_fails():
    with pytest.raises(MeasurementError):
        powerup.settling([600, 620, 640, 660])
    with pytest.raises(MeasurementError):
        powerup.settling([665, 665, 665])


def test_record_known_answer(tmp_path):
    codes = [670, 667, 665, 665, 666, 665]
    columns = conversion_record([0.3] * len(codes), codes)
    columns["v(xadc.vcm)"] = 0.6 * (1 - np.exp(-columns["time"] / 20e-6))
    path = tmp_path / "powerup.dat"
    write_wrdata(path, columns)
    table = tmp_path / "codes.csv"
    figures = powerup.measure_file(str(path), 1.2, str(table))
    assert figures["conversions"] == 6
    assert figures["settled_code"] == 665
    assert figures["first_settled_conversion"] == 3
    assert figures["first_settled_us"] == pytest.approx((12 * 2 + 11) / 1.2, abs=0.01)
    assert table.read_text().splitlines()[3].startswith("3,")


def test_record_without_vcm_fails(tmp_path):
    path = tmp_path / "powerup.dat"
    write_wrdata(path, conversion_record([0.3] * 5, [665] * 5))
    with pytest.raises(MeasurementError):
        powerup.measure_file(str(path), 1.2)
