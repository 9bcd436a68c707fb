import numpy as np
import pytest

from pleta import model_records, sar
from pleta.waveform import MeasurementError

VREF = 1.0


def codes_with_width(code, extra_lsb):
    """A quantiser whose code is wider (or narrower) by extra_lsb, the codes above shifted."""
    position = model_records.density_inputs(VREF) / sar.lsb(VREF) + 512
    lower, upper = code - 0.5, code + 0.5 + extra_lsb
    shifted = np.where(position >= upper, position - extra_lsb, position)
    shifted = np.where((position >= lower) & (position < upper), code, shifted)
    return np.clip(np.rint(shifted), 0, 1023).astype(int)


def test_ideal_quantiser_is_linear():
    codes = sar.ideal_code(model_records.density_inputs(VREF), VREF)
    inner, dnl, inl, hits = model_records.code_density(codes)
    assert inner[0] == 1 and inner[-1] == 1022
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02
    assert hits[1:-1].min() > 100


@pytest.mark.parametrize("code, extra", [(700, 0.5), (300, -0.5)])
def test_wide_or_narrow_code_is_found_with_its_sign(code, extra):
    inner, dnl, inl, hits = model_records.code_density(codes_with_width(code, extra))
    assert inner[np.argmax(np.abs(dnl))] == code
    assert dnl[inner == code][0] == pytest.approx(extra, abs=0.03)
    step = inl[inner == code + 1][0] - inl[inner == code][0]
    assert step == pytest.approx(extra, abs=0.03)


def test_sine_that_misses_an_end_fails():
    codes = sar.ideal_code(0.9 * model_records.density_inputs(VREF), VREF)
    with pytest.raises(MeasurementError):
        model_records.code_density(codes)


def test_codes_out_of_range_fail():
    with pytest.raises(MeasurementError):
        model_records.code_density(np.array([0, 1023, 1024]))
    with pytest.raises(MeasurementError):
        model_records.code_density(np.array([], dtype=int))


def test_offset_draws_are_seeded_and_sized():
    first = model_records.offset_draws()
    assert first.size == 200
    assert list(first) == list(model_records.offset_draws())
    assert 2.6e-3 < np.std(first) < 3.6e-3
    assert list(model_records.offset_draws(seed=2)) != list(first)


@pytest.mark.parametrize("order", [1, -1])
def test_residual_summary_takes_the_worst_of_either_sign(order):
    residuals = (np.array([0.1, -0.62, 0.3, 0.05] + [0.0] * 96) * 1e-3)[::order]
    summary = model_records.residual_summary(residuals)
    assert summary["residual_worst_mv"] == pytest.approx(0.62)
    assert summary["residual_over_limit"] == 1
    assert summary["samples"] == 100
    assert 0.3 < summary["residual_p99_mv"] < 0.62
    assert summary["residual_mean_mv"] == pytest.approx(1.07 / 100)


@pytest.mark.parametrize("residuals", [[], [1e-4, float("nan")]])
def test_residual_summary_needs_numbers(residuals):
    with pytest.raises(MeasurementError):
        model_records.residual_summary(residuals)


def test_calibration_records_are_filed_by_corner_and_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    path = model_records.calibration_folder(str(tmp_path))
    assert path == str(tmp_path / "build" / "records" / "model-cal" / "tt-105C")
