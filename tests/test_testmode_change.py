import numpy as np
import pytest

from conftest import PERIOD, conversion_record, write_wrdata
from pleta import testmode_change
from pleta.waveform import MeasurementError


def record(tmp_path, codes, testen_from=23.5, testen_to=35.5):
    # three conversion slots; the middle DONE is the interrupted one
    columns = conversion_record([0.3, 0.3, 0.3, 0.3], list(codes) + [0])
    cycle = columns["time"] / PERIOD
    keep = cycle < 47.9
    columns = {name: values[keep] for name, values in columns.items()}
    cycle = cycle[keep]
    columns["v(xadc.testen)"] = np.where((cycle >= testen_from) & (cycle < testen_to), 1.2, 0.0)
    path = tmp_path / "t.dat"
    write_wrdata(path, columns)
    return str(path)


def test_equal_codes_score_zero(tmp_path):
    figures = testmode_change.measure_file(record(tmp_path, [665, 665, 666]), 1.2)
    assert figures["code_diff_lsb"] == 1
    assert figures["testen_high_cycles"] == pytest.approx(12, abs=0.02)


def test_large_error_of_either_sign_is_caught(tmp_path):
    assert testmode_change.measure_file(record(tmp_path, [665, 512, 665]), 1.2)["code_diff_lsb"] == 153
    assert testmode_change.measure_file(record(tmp_path, [665, 665, 818]), 1.2)["code_diff_lsb"] == 153


def test_test_mode_in_the_wrong_place_fails(tmp_path):
    with pytest.raises(MeasurementError):
        testmode_change.measure_file(record(tmp_path, [665, 665, 665], testen_from=5.5, testen_to=8.5), 1.2)


def test_no_test_mode_fails(tmp_path):
    with pytest.raises(MeasurementError):
        testmode_change.measure_file(record(tmp_path, [665, 665, 665], testen_from=99, testen_to=99), 1.2)
