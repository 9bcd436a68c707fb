import pytest

from pleta import delay_curve
from pleta.waveform import MeasurementError


def table(path, rows, header="input_mv delay_ns"):
    path.write_text(header + "\n" + "".join(f"{value} {delay}\n" for value, delay in rows))
    return str(path)


def curve(delay_up=1.0, delay_down=1.0):
    rows = []
    for step in range(2, 13):
        magnitude = 0.1 * 10 ** (step / 4)
        rows += [(magnitude, delay_up * (10 - step / 2)), (-magnitude, delay_down * (10 - step / 2))]
    return rows


def test_known_answer_and_csv(tmp_path):
    csv_path = tmp_path / "curve.csv"
    figures = delay_curve.measure_file(table(tmp_path / "t.txt", curve()), 105, str(csv_path))
    assert figures["delay_0p3mv_ns"] == pytest.approx(9.0)
    assert figures["delay_1mv_ns"] == pytest.approx(8.0)
    assert figures["delay_100mv_ns"] == pytest.approx(4.0)
    lines = csv_path.read_text().splitlines()
    assert lines[0] == "input_mv,delay_ns,temp_c"
    assert len(lines) == 23
    assert lines[1] == "-100,4,105"


def test_slower_sign_is_taken_in_both_orders(tmp_path):
    slow_up = delay_curve.measure_file(table(tmp_path / "a.txt", curve(delay_up=2.0)), 0)
    slow_down = delay_curve.measure_file(table(tmp_path / "b.txt", curve(delay_down=2.0)), 0)
    assert slow_up["delay_1mv_ns"] == pytest.approx(16.0)
    assert slow_down["delay_1mv_ns"] == pytest.approx(16.0)


@pytest.mark.parametrize("change", ["header", "short", "word", "unpaired", "negative", "missing"])
def test_garbled_or_missing_table_fails(tmp_path, change):
    rows = curve()
    header = "input_mv delay_ns"
    if change == "header":
        header = "time delay"
    elif change == "short":
        rows = rows[:-1]
    elif change == "word":
        rows[3] = (rows[3][0], "nan_ns")
    elif change == "unpaired":
        rows[1] = (-0.2, rows[1][1])
    elif change == "negative":
        rows[5] = (rows[5][0], -1.0)
    path = table(tmp_path / "t.txt", rows, header)
    if change == "missing":
        path = str(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        delay_curve.measure_file(path, 0)
