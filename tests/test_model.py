import os

import numpy as np
import pytest

from pleta import model_bench, model_params, sar
from pleta.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
LEVELS = [0.0, 0.4375, -0.4375, 0.3125, -0.3125, 0.1875, -0.1875, 0.0625, -0.0625,
          0.0013, -0.0013, 0.9, -0.97, 0.5 * sar.lsb(1.0) + 1e-5]


def ideal():
    return model_params.read_parameters(IDEAL)


def convert(tmp_path, parameters, inputs=LEVELS, seed=1):
    tmp_path.mkdir(exist_ok=True)
    return model_bench.run_model(ROOT, str(tmp_path), parameters, seed, inputs, "model")


def test_ideal_model_follows_the_ideal_transfer_one_code_low(tmp_path):
    # The trial code 512 against 0 V already leaves the P plate one LSB high,
    # so the converter reads 511 there, as the transistors do.
    codes = convert(tmp_path, ideal())
    assert list(codes) == list(sar.ideal_code(LEVELS, 1.0) - 1)


def test_offset_moves_the_codes_by_its_size(tmp_path):
    parameters = ideal()
    parameters["offset"] = 10 * sar.lsb(1.0)
    codes = convert(tmp_path, parameters)
    assert list(codes) == list(sar.ideal_code(LEVELS, 1.0) - 1 + 10)


def test_parasitic_attenuates_dac_and_input_alike(tmp_path):
    parameters = ideal()
    parameters["cap_p_parasitic"] = parameters["cap_n_parasitic"] = 260e-15
    codes = convert(tmp_path, parameters)
    assert list(codes) == list(sar.ideal_code(LEVELS, 1.0) - 1)


def test_short_msb_on_the_p_side_raises_codes_above_mid_scale(tmp_path):
    # With the MSB set, 8 units fewer take 8 VREF of charge off the P plate and
    # give back 8 times the pin (about VREF/2), so the plate sits about four
    # units low, which is two codes.
    parameters = ideal()
    parameters["cap_p_9"] *= 1 - 8 / 512
    codes = convert(tmp_path, parameters, [0.01])
    assert codes[0] - (sar.ideal_code(0.01, 1.0) - 1) == 2


def test_noise_is_seeded(tmp_path):
    parameters = ideal()
    parameters["noise"] = sar.lsb(1.0)
    inputs = [0.1] * 200
    first = convert(tmp_path / "a", parameters, inputs, seed=3)
    again = convert(tmp_path / "b", parameters, inputs, seed=3)
    other = convert(tmp_path / "c", parameters, inputs, seed=4)
    assert list(first) == list(again)
    assert list(first) != list(other)
    assert 0.5 < np.std(first) < 1.5


def test_ktc_noise_spreads_the_codes(tmp_path):
    parameters = ideal()
    parameters["temperature"] = 300.0
    parameters["cap_p_0"] = parameters["cap_n_0"] = parameters["cap_p_dummy"] = parameters["cap_n_dummy"] = 0.0
    for bit in range(1, 10):
        parameters[f"cap_p_{bit}"] = parameters[f"cap_n_{bit}"] = 2 ** (bit - 1) * 1e-18
    inputs = [0.0] * 100
    assert np.std(convert(tmp_path, parameters, inputs)) > 2


@pytest.mark.parametrize("missing", ["noise", "trim_5"])
def test_missing_parameter_stops_the_model(tmp_path, missing):
    parameters = ideal()
    program = model_bench.compile_model(ROOT, str(tmp_path))
    params = tmp_path / "short.params"
    params.write_text("".join(f"{name} {parameters[name]}\n" for name in model_params.NAMES if name != missing))
    (tmp_path / "inputs.txt").write_text("0\n")
    with pytest.raises(MeasurementError):
        model_bench.run(["vvp", "-n", program, f"+params={params}", "+seed=1",
                         "+inputs=inputs.txt", "+codes=codes.txt"], str(tmp_path), "short.log")
    assert f"lacks {missing}" in (tmp_path / "short.log").read_text()


def test_unreadable_parameter_file_stops_the_model(tmp_path):
    program = model_bench.compile_model(ROOT, str(tmp_path))
    (tmp_path / "inputs.txt").write_text("0\n")
    with pytest.raises(MeasurementError):
        model_bench.run(["vvp", "-n", program, "+params=absent.params", "+seed=1",
                         "+inputs=inputs.txt", "+codes=codes.txt"], str(tmp_path), "absent.log")


@pytest.mark.parametrize("offset_mv, expected", [(0.0, ["1", "0", "1"]), (2.0, ["1", "0", "0"])])
def test_test_mode_compares_the_pins_with_the_offset(tmp_path, offset_mv, expected):
    parameters = ideal()
    parameters["offset"] = offset_mv * 1e-3
    params = tmp_path / "testmode.params"
    model_params.write_parameters(params, parameters)
    program = str(tmp_path / "testmode.vvp")
    model_bench.run(["iverilog", "-g2012", "-s", "model_testmode_tb", "-o", program,
                     os.path.join(ROOT, "tests", "cases", "model_testmode_tb.sv"),
                     os.path.join(ROOT, "model", "pleta_model.sv"),
                     os.path.join(ROOT, "rtl", "pleta_sar_logic.sv")], str(tmp_path), "build.log")
    model_bench.run(["vvp", "-n", program, f"+params={params}", "+seed=1"], str(tmp_path), "run.log")
    lines = [line.split() for line in (tmp_path / "run.log").read_text().splitlines() if line.startswith("cmp ")]
    assert [line[2] for line in lines] == expected
    assert all(line[4] == "1" for line in lines)


# Calibration
STEP = 1e-4


def calibrate(tmp_path, parameters, inputs=(0.0,), seed=1):
    tmp_path.mkdir(exist_ok=True)
    return model_bench.calibrate_model(ROOT, str(tmp_path), parameters, seed, "model", inputs)


def test_ideal_trim_array_steps_by_one_tenth_of_a_millivolt():
    parameters = ideal()
    assert [parameters[f"trim_{bit}"] for bit in range(8)] == pytest.approx([STEP * 2 ** bit for bit in range(8)])
    assert parameters["trim_half"] == pytest.approx(STEP / 2)


@pytest.mark.parametrize("offset_mv, code, residual_mv", [
    (0.0, 128, 0.0),
    (1.23, 116, 0.03),
    (-2.04, 148, -0.04),
    (20.0, 0, 7.2),
    (-20.0, 255, -7.3),
])
def test_calibration_finds_the_nearest_code(tmp_path, offset_mv, code, residual_mv):
    # The search keeps the largest code whose trip point is below zero, and the
    # half-step trial rounds it to the nearer of it and the next code up.
    parameters = ideal()
    parameters["offset"] = offset_mv * 1e-3
    found, trip, _ = calibrate(tmp_path, parameters)
    assert found == code
    assert trip == pytest.approx(residual_mv * 1e-3, abs=1e-9)


def test_calibration_removes_the_offset_from_the_conversions(tmp_path):
    parameters = ideal()
    parameters["offset"] = 2 * sar.lsb(1.0)
    plain = convert(tmp_path / "plain", parameters)
    code, trip, calibrated = calibrate(tmp_path / "calibrated", parameters, LEVELS)
    assert list(plain) == list(sar.ideal_code(LEVELS, 1.0) - 1 + 2)
    assert list(calibrated) == list(sar.ideal_code(LEVELS, 1.0) - 1)
    assert code == 128 - 39 and abs(trip) < STEP / 2


def test_calibration_does_not_see_the_pedestal(tmp_path):
    # The pedestal comes with the falling edge of SMPT, which a calibration
    # never gives, but it moves every conversion.
    parameters = ideal()
    parameters["pedestal"] = 3 * sar.lsb(1.0)
    assert list(convert(tmp_path / "plain", parameters)) == list(sar.ideal_code(LEVELS, 1.0) - 1 - 3)
    code, trip, _ = calibrate(tmp_path / "calibrated", parameters)
    assert (code, trip) == (128, pytest.approx(0.0, abs=1e-12))


def test_calibration_with_noise_is_seeded(tmp_path):
    parameters = ideal()
    parameters["offset"] = 0.87e-3
    parameters["noise"] = 0.5e-3
    first = calibrate(tmp_path / "a", parameters, seed=5)[:2]
    again = calibrate(tmp_path / "b", parameters, seed=5)[:2]
    assert first == again
    assert abs(first[0] - (128 - 8.7)) < 6


def test_calibration_without_a_trim_array_stops_the_model(tmp_path):
    parameters = dict(ideal(), **model_params.NO_TRIM)
    with pytest.raises(MeasurementError):
        calibrate(tmp_path, parameters)
    assert "no trim array" in (tmp_path / "model.log").read_text()


def test_negative_trim_weight_stops_the_model(tmp_path):
    parameters = ideal()
    parameters["trim_3"] = -parameters["trim_3"]
    with pytest.raises(MeasurementError):
        convert(tmp_path, parameters, [0.0])
    assert "trim_3 is negative" in (tmp_path / "model.log").read_text()


@pytest.mark.parametrize("text", ["", "128\n", "128 1e-4\n129 1e-4\n", "256 0\n", "12x 0\n", "128 nan\n"])
def test_bad_calibration_result_fails(tmp_path, text):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model_bench.read_calibration(str(path))


def test_absent_calibration_result_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.read_calibration(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("transistor_code, difference", [(118, 2), (114, 2), (116, 0)])
def test_trim_bench_compares_the_codes_without_noise(tmp_path, monkeypatch, transistor_code, difference):
    measured = dict(ideal(), offset=1.23e-3, noise=5e-3)
    calls = []
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setattr(model_bench.bench, "command_netlist",
                        lambda: (str(tmp_path), "header.spice", "cells.spice", ""))
    monkeypatch.setattr(model_bench.model_params, "measure_blocks",
                        lambda rundir, root, trim=False: (calls.append(trim) or measured, {"trim_step_mv": 0.1}))
    monkeypatch.setattr(model_bench.calibration, "transistor_code",
                        lambda rundir, root, header, cells: transistor_code)
    result = model_bench.measure_trim()
    assert calls == [True]
    assert (result["model_code"], result["transistor_code"]) == (116, transistor_code)
    assert result["code_diff"] == difference
    assert result["model_residual_mv"] == pytest.approx(0.03, abs=1e-6)
    assert result["trim_step_mv"] == 0.1
