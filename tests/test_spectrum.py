import os

import numpy as np
import pytest

from pleta import spectrum
from pleta.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(cycles=7, points=64, amplitude=0.85, harmonics=None, phase=0.3):
    """A sampled sine with harmonics given as {order: level in dBc}."""
    k = np.arange(points)
    wave = amplitude * np.sin(2 * np.pi * cycles * k / points + phase)
    for order, level in (harmonics or {}).items():
        wave += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * cycles * k / points + order * phase + 1.0)
    return wave - 0.002


def write_record(path, held, period=spectrum.PERIOD):
    with open(path, "w") as handle:
        handle.write("time held\n")
        for index, value in enumerate(held):
            handle.write(f"{(index + 1) * period + 1.25e-6:.9e} {value:.9e}\n")
    return str(path)


def test_pure_sine_has_no_distortion():
    figures = spectrum.analyse(tone())
    assert figures["hd3_dbc"] < -150
    assert figures["fundamental_v"] == pytest.approx(0.85, rel=1e-6)


def test_known_third_harmonic_is_read_within_half_a_db():
    assert spectrum.analyse(tone(harmonics={3: -70}))["hd3_dbc"] == pytest.approx(-70, abs=0.5)
    assert spectrum.analyse(tone(harmonics={3: -80}))["hd3_dbc"] == pytest.approx(-80, abs=0.5)


def test_second_and_third_are_told_apart_in_both_orders():
    figures = spectrum.analyse(tone(harmonics={2: -60, 3: -75}))
    assert figures["hd2_dbc"] == pytest.approx(-60, abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(-75, abs=0.5)
    figures = spectrum.analyse(tone(harmonics={2: -75, 3: -60}))
    assert figures["hd2_dbc"] == pytest.approx(-75, abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=0.5)
    assert figures["thd_dbc"] == pytest.approx(-59.87, abs=0.1)


def test_folded_harmonic_of_a_longer_record():
    # 13 cycles in 128 points: the fifth harmonic folds to bin 63
    figures = spectrum.analyse(tone(cycles=13, points=128, harmonics={3: -72, 5: -66}), cycles=13, points=128)
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.5)
    assert figures["thd_dbc"] == pytest.approx(-65.03, abs=0.1)


def test_seventh_harmonic_folds_into_the_distortion():
    # 7 cycles in 64 points: the seventh folds to bin 15, the ninth to bin 1
    figures = spectrum.analyse(tone(harmonics={7: -80, 9: -85}))
    assert figures["hd3_dbc"] < -150
    assert figures["thd_dbc"] == pytest.approx(-78.81, abs=0.1)


def test_non_coherent_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.analyse(tone(cycles=7.3))


def test_wrong_length_fails():
    with pytest.raises(MeasurementError):
        spectrum.analyse(tone()[:-1])
    with pytest.raises(MeasurementError):
        spectrum.analyse(tone(points=128))


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(MeasurementError):
        spectrum.analyse(tone(cycles=8), cycles=8)


def test_record_without_the_tone_fails():
    with pytest.raises(MeasurementError):
        spectrum.analyse(np.zeros(64))


def test_record_file_is_read(tmp_path):
    figures = spectrum.measure_file(write_record(tmp_path / "sine.dat", tone(harmonics={3: -78})))
    assert figures["hd3_dbc"] == pytest.approx(-78, abs=0.5)


def test_record_with_wrong_spacing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spectrum.measure_file(write_record(tmp_path / "sine.dat", tone(), period=2 * spectrum.PERIOD))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spectrum.measure_file(str(tmp_path / "none.dat"))


def test_garbled_files_fail():
    for name in ("sine_not_finite.dat", "not_a_number.dat", "short_row.dat", "empty.dat", "no_header.dat"):
        with pytest.raises(MeasurementError):
            spectrum.measure_file(os.path.join(CASES, name))
