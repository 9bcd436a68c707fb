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


def test_missing_parameter_stops_the_model(tmp_path):
    parameters = ideal()
    program = model_bench.compile_model(ROOT, str(tmp_path))
    params = tmp_path / "short.params"
    params.write_text("".join(f"{name} {parameters[name]}\n" for name in model_params.NAMES if name != "noise"))
    (tmp_path / "inputs.txt").write_text("0\n")
    with pytest.raises(MeasurementError):
        model_bench.run(["vvp", "-n", program, f"+params={params}", "+seed=1",
                         "+inputs=inputs.txt", "+codes=codes.txt"], str(tmp_path), "short.log")
    assert "lacks noise" in (tmp_path / "short.log").read_text()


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
