import pytest

from pleta import dc_levels, sar
from pleta.waveform import MeasurementError

LSB = sar.lsb(1.0)
LEVELS = [0.0, 0.875, -0.875, 0.625, -0.625, 0.375, -0.375, 0.125, -0.125]


def ideal(offset=0):
    return [int(sar.ideal_code(level, 1.0)) + offset for level in LEVELS]


def test_ideal_converter_with_offset_scores_zero(record):
    figures = dc_levels.measure_file(record(LEVELS, ideal(offset=3)), 1.2, 1.0)
    assert figures["conversions"] == 9
    assert figures["max_error_lsb"] == 0


def test_large_negative_error_is_caught_in_both_orders(record):
    codes = ideal()
    codes[2] -= 6
    codes[3] += 1
    assert dc_levels.measure_file(record(LEVELS, codes), 1.2, 1.0)["max_error_lsb"] == 6
    codes = ideal()
    codes[2] += 1
    codes[3] -= 6
    assert dc_levels.measure_file(record(LEVELS, codes), 1.2, 1.0)["max_error_lsb"] == 6


def test_gain_error_of_two_is_caught(record):
    codes = [512 + 2 * (code - 512) for code in ideal()]
    codes = [min(max(code, 0), 1023) for code in codes]
    assert dc_levels.measure_file(record(LEVELS, codes), 1.2, 1.0)["max_error_lsb"] > 100


def test_wrong_reference_is_caught(record):
    # the same codes judged against a reference of half the value are far off
    assert dc_levels.measure_file(record(LEVELS, ideal()), 1.2, 0.5)["max_error_lsb"] > 100


def test_missing_conversion_fails(record):
    with pytest.raises(MeasurementError):
        dc_levels.measure_file(record(LEVELS[:-1], ideal()[:-1]), 1.2, 1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dc_levels.measure_file(str(tmp_path / "none.dat"), 1.2, 1.0)
