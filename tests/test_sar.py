import numpy as np
import pytest

from pleta import sar
from pleta.waveform import MeasurementError, load_wrdata

PERIOD = 1 / 1.2e6


def test_lsb_and_ideal_codes():
    assert sar.lsb(1.0) == pytest.approx(1.953125e-3)
    assert sar.ideal_code(0.0, 1.0) == 512
    assert sar.ideal_code(0.3, 1.0) == 666
    assert sar.ideal_code(-0.875, 1.0) == 64
    assert sar.ideal_code(1.5, 1.0) == 1023
    assert sar.ideal_code(-1.5, 1.0) == 0
    # halving the reference doubles the code step
    assert sar.ideal_code(0.25, 0.5) - 512 == 2 * (sar.ideal_code(0.25, 1.0) - 512)


def test_codes_and_inputs_are_read_back(record):
    levels = [0.0, 0.875, -0.875]
    codes = [512, 960, 64]
    wave = load_wrdata(record(levels, codes))
    done, read = sar.read_codes(wave, 1.2)
    assert read.tolist() == codes
    instants, vd = sar.sampled_inputs(wave, 1.2)
    assert np.allclose(vd, levels)
    pairs = sar.pair_conversions(instants, vd, done, read, PERIOD)
    assert pairs == [(pytest.approx(level), code) for level, code in zip(levels, codes)]


def test_bit_order_is_not_reversed(record):
    wave = load_wrdata(record([0.0], [1]))
    assert sar.read_codes(wave, 1.2)[1].tolist() == [1]


def test_missing_bit_fails(record):
    wave = load_wrdata(record([0.0], [512]))
    del wave["v(dout3)"]
    with pytest.raises(MeasurementError):
        sar.read_codes(wave, 1.2)


def test_bit_between_rails_fails(record):
    wave = load_wrdata(record([0.0], [512]))
    wave["v(dout3)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(MeasurementError):
        sar.read_codes(wave, 1.2)


def test_offset_is_removed_and_sign_kept():
    lsb = sar.lsb(1.0)
    pairs = [(0.0, 515), (64 * lsb, 579), (-64 * lsb, 445)]
    assert sar.level_errors(pairs, 1.0).tolist() == [0, 0, -6]


def test_no_zero_conversion_fails():
    with pytest.raises(MeasurementError):
        sar.level_errors([(0.1, 563)], 1.0)


def test_worst_keeps_sign_in_both_orders():
    assert sar.worst([1, -6]) == -6
    assert sar.worst([-6, 1]) == -6
    assert sar.worst([6, -1]) == 6
    with pytest.raises(MeasurementError):
        sar.worst([])
