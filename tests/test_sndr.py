import math

import numpy as np
import pytest

from pleta import sar, sndr
from pleta.waveform import MeasurementError

VREF = 1.0


def quantised(noise_lsb=0.0, cycles=sndr.CYCLES, points=sndr.POINTS, seed=1):
    inputs = sndr.sine_inputs(VREF, cycles=cycles, points=points)
    noise = np.random.default_rng(seed).normal(0, noise_lsb * sar.lsb(VREF), inputs.size)
    return sar.ideal_code(inputs + noise, VREF)


def write_codes(path, codes, inputs=None):
    inputs = np.zeros(len(codes)) if inputs is None else inputs
    path.write_text("".join(f"{index} {value:.6e} {code}\n" for index, (value, code) in enumerate(zip(inputs, codes))))
    return str(path)


def test_ideal_quantiser_gives_the_textbook_figure():
    result = sndr.analyse(quantised())
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.2)
    assert result["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("noise_lsb", [0.5, 1.0])
def test_added_noise_lowers_sndr_by_its_power(noise_lsb):
    clean = sndr.analyse(quantised())["sndr_db"]
    noisy = sndr.analyse(quantised(noise_lsb))["sndr_db"]
    expected = 10 * math.log10(1 + 12 * noise_lsb ** 2)
    assert clean - noisy == pytest.approx(expected, abs=0.3)


def test_half_amplitude_costs_six_db():
    codes = sar.ideal_code(0.5 * sndr.sine_inputs(VREF), VREF)
    assert sndr.analyse(codes)["signal_dbfs"] == pytest.approx(-6.52, abs=0.02)


def test_record_that_is_not_coherent_fails():
    time = np.arange(sndr.POINTS)
    codes = sar.ideal_code(0.94 * np.sin(2 * np.pi * time * 409.3 / sndr.POINTS), VREF)
    with pytest.raises(MeasurementError, match="not coherent"):
        sndr.analyse(codes)


def test_wrong_length_fails():
    with pytest.raises(MeasurementError):
        sndr.analyse(quantised()[:-1])
    with pytest.raises(MeasurementError):
        sndr.analyse(quantised(cycles=409, points=8192))


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(MeasurementError):
        sndr.analyse(quantised(cycles=408), cycles=408)


def test_tone_in_another_bin_fails():
    with pytest.raises(MeasurementError):
        sndr.analyse(quantised(cycles=411), cycles=409)


def test_codes_file_round_trip(tmp_path):
    codes = quantised()
    path = write_codes(tmp_path / "codes.txt", codes)
    assert sndr.measure_file(path)["sndr_db"] == pytest.approx(61.5, abs=0.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sndr.measure_file(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("text", [
    "",
    "0 0.0 512\n1 0.0\n",
    "0 0.0 512\n1 0.0 five\n",
    "0 0.0 512\n2 0.0 512\n",
    "0 0.0 1024\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sndr.read_codes(str(path))


def test_spectrum_puts_the_tone_at_its_level():
    bins, frequency, level = sndr.spectrum_dbfs(quantised())
    assert bins[np.argmax(level[1:]) + 1] == sndr.CYCLES
    assert frequency[sndr.CYCLES] == pytest.approx(9985.35, abs=0.01)
    assert level[sndr.CYCLES] == pytest.approx(-0.5, abs=0.01)
