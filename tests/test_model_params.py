import os
import re

import numpy as np
import pytest

from pleta import bench, model_bench, model_params
from pleta.waveform import MeasurementError

VREF = 1.0
VCM = 0.6
UNIT = 1 / 1160
RATIO_P = np.array([UNIT * 2 ** bit for bit in range(10)]) * (1 + 0.002 * np.arange(10))
RATIO_N = np.array([UNIT * 2 ** bit for bit in range(10)]) * (1 - 0.001 * np.arange(10))
GAIN_P = RATIO_P.sum() + UNIT
GAIN_N = RATIO_N.sum() + 1.1 * UNIT
PEDESTAL = 0.3e-3


def dac_record(ratio_p=RATIO_P, ratio_n=RATIO_N, gain_p=GAIN_P, gain_n=GAIN_N):
    """Top plates and pins around each read instant of the DAC sequence."""
    reads = model_params.read_times(VREF)
    bits = np.array([model_params.FIRST_CODE >> bit & 1 for bit in range(10)])
    step = model_params.INPUT_STEP
    points = [
        (reads["released"], VCM, VCM, 0.5, 0.5),
        (reads["stepped"], VCM + gain_p * step, VCM - gain_n * step, 0.5 + step, 0.5 - step),
        (reads["first_code"], VCM + ratio_p @ bits - gain_p * 0.5 + PEDESTAL,
         VCM + ratio_n @ (1 - bits) - gain_n * 0.5, 0.5, 0.5),
    ]
    for index, bit in enumerate(reversed(range(10))):
        points.append((reads["before"][index], VCM, VCM, 0.5, 0.5))
        points.append((reads["after"][index], VCM + ratio_p[bit], VCM - ratio_n[bit], 0.5, 0.5))
    points.sort()
    time, topp, topn, vinp, vinn = [], [], [], [], []
    for at, p, n, inp, inn in points:
        for offset in (-2e-9, 2e-9):
            time.append(at + offset)
            topp.append(p)
            topn.append(n)
            vinp.append(inp)
            vinn.append(inn)
    return {"time": np.array(time), "v(xadc.topp)": np.array(topp), "v(xadc.topn)": np.array(topn),
            "v(vinp_src)": np.array(vinp), "v(vinn_src)": np.array(vinn)}


def test_weights_are_read_back():
    weights = model_params.dac_weights(dac_record(), VREF)
    assert weights["ratio_p"] == pytest.approx(RATIO_P, rel=1e-9)
    assert weights["ratio_n"] == pytest.approx(RATIO_N, rel=1e-9)
    assert weights["gain_p"] == pytest.approx(GAIN_P, rel=1e-9)
    assert weights["gain_n"] == pytest.approx(GAIN_N, rel=1e-9)
    assert weights["pedestal"] == pytest.approx(PEDESTAL, abs=1e-9)


def test_capacitances_keep_the_ratios():
    values = model_params.capacitances(model_params.dac_weights(dac_record(), VREF))
    total = sum(values[f"cap_p_{bit}"] for bit in range(10)) + values["cap_p_dummy"] + values["cap_p_parasitic"]
    assert values["cap_p_9"] / total == pytest.approx(RATIO_P[9], rel=1e-9)
    assert values["cap_p_dummy"] / total == pytest.approx(UNIT, rel=1e-6)
    total_n = sum(values[f"cap_n_{bit}"] for bit in range(10)) + values["cap_n_dummy"] + values["cap_n_parasitic"]
    assert values["cap_n_dummy"] / total_n == pytest.approx(1.1 * UNIT, rel=1e-6)
    assert values["cap_p_parasitic"] / total == pytest.approx(1 - GAIN_P, rel=1e-9)


def test_swapped_plates_fail():
    record = dac_record()
    record["v(xadc.topp)"], record["v(xadc.topn)"] = record["v(xadc.topn)"], record["v(xadc.topp)"]
    with pytest.raises(MeasurementError):
        model_params.dac_weights(record, VREF)


def test_wrong_reference_fails():
    with pytest.raises(MeasurementError):
        model_params.dac_weights(dac_record(), 2 * VREF)


def test_missing_waveform_fails():
    record = dac_record()
    del record["v(xadc.topn)"]
    with pytest.raises(MeasurementError):
        model_params.dac_weights(record, VREF)


def test_bit_phases_balance_the_plates_around_vcm():
    for phase in model_params.bit_phases(VREF):
        assert phase["after"] - phase["before"] == 1 << phase["bit"]
        balance = 511.5 + phase["input"] / (2 * VREF / 1024)
        assert balance == pytest.approx((phase["before"] + phase["after"]) / 2)


def test_figure_must_be_printed_once():
    assert bench.figure("x\noffset_mv = -1.25\n", "offset_mv", "deck") == -1.25
    for text in ("", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan-ish\n"):
        with pytest.raises(MeasurementError):
            bench.figure(text, "offset_mv", "deck")


def test_parameter_file_round_trip(tmp_path):
    values = {name: float(index) for index, name in enumerate(model_params.NAMES)}
    path = tmp_path / "model.params"
    model_params.write_parameters(path, values)
    assert model_params.read_parameters(path) == values
    del values["cap_n_3"]
    with pytest.raises(MeasurementError):
        model_params.write_parameters(path, values)


@pytest.mark.parametrize("text", ["vdd\n", "vdd one\n", "vdd 1.2\n"])
def test_bad_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model_params.read_parameters(path)


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_worst_in_either_order(order):
    levels = np.array([0.0, 0.4375, -0.4375][::order])
    transistor = np.array([511, 735, 287][::order])
    model = np.array([511, 737, 286][::order])
    result = model_bench.compare(levels, transistor, model)
    assert result["max_code_diff_lsb"] == 2
    assert result["worst_level_v"] == 0.4375
    assert (result["worst_code_transistor"], result["worst_code_model"]) == (735, 737)


def test_compare_reports_a_code_below_the_transistors_as_positive():
    result = model_bench.compare(np.array([0.0, 0.4375]), np.array([511, 735]), np.array([511, 700]))
    assert result["max_code_diff_lsb"] == 35
    assert result["worst_code_model"] == 700


def test_compare_needs_equal_lists():
    with pytest.raises(MeasurementError):
        model_bench.compare([0.0, 0.1], [511, 560], [511])


def test_a_bit_without_capacitance_is_read_not_rejected():
    ratio_p = RATIO_P.copy()
    ratio_p[0] = 0.0
    weights = model_params.dac_weights(dac_record(ratio_p=ratio_p, gain_p=ratio_p.sum()), VREF)
    assert weights["ratio_p"][0] == pytest.approx(0.0, abs=1e-12)
    assert model_params.capacitances(weights)["cap_p_dummy"] == pytest.approx(0.0, abs=1e-20)


# Trim array
TRIPS = {0: -11.9e-3, 128: 0.9e-3, 255: 13.4e-3}


def test_trim_weights_are_binary_from_the_ends():
    values, figures = model_params.trim_weights(TRIPS)
    step = 25.3e-3 / 255
    assert values["trim_0"] == pytest.approx(step)
    assert values["trim_7"] == pytest.approx(128 * step)
    assert values["trim_half"] == pytest.approx(step / 2)
    assert figures["trim_step_mv"] == pytest.approx(1e3 * step)
    assert figures["trim_down_mv"] == pytest.approx(12.8)
    assert figures["trim_up_mv"] == pytest.approx(12.5)
    assert figures["trim_middle_steps"] == pytest.approx(12.8e-3 / step - 128)


def test_trim_that_lowers_the_trip_point_fails():
    with pytest.raises(MeasurementError):
        model_params.trim_weights({0: TRIPS[255], 128: TRIPS[128], 255: TRIPS[0]})
    with pytest.raises(MeasurementError):
        model_params.trim_weights({0: 1e-3, 128: 1e-3, 255: 1e-3})


def test_trim_needs_all_three_codes():
    with pytest.raises(MeasurementError):
        model_params.trim_weights({0: TRIPS[0], 255: TRIPS[255]})


def test_trim_trips_are_read_from_the_log():
    text = "trip_mv_0 = -11.9\ntrip_mv_128 = 0.9\ntrip_mv_255 = 13.4\n"
    assert model_params.trim_trips(text, "deck") == pytest.approx(TRIPS)
    with pytest.raises(MeasurementError):
        model_params.trim_trips("trip_mv_0 = -11.9\ntrip_mv_255 = 13.4\n", "deck")


def test_comparator_ports_join_continuation_lines():
    text = ("* cells\n.subckt pleta_comparator INP INN CLKC Q QB TRIM7 TRIM6 TRIM5 TRIM4\n"
            "+ TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDA VSS\nX1 a b c d sg13_lv_nmos\n.ends pleta_comparator\n")
    assert model_params.comparator_ports(text) == model_params.COMPARATOR_PORTS
    with pytest.raises(MeasurementError):
        model_params.comparator_ports("* nothing\n")


def test_comparator_without_trim_lines_is_not_measured(tmp_path):
    text = ".subckt pleta_comparator INP INN CLKC Q QB VDDA VSS\n.ends pleta_comparator\n"
    with pytest.raises(MeasurementError, match="trim lines"):
        model_params.comparator_trim(str(tmp_path), str(tmp_path), "header", "cells", text)


def test_stand_in_logic_holds_the_trim_at_the_middle_code():
    text = model_params.logic_standin(1.2, VREF)
    ports = text.splitlines()[1].split()
    assert ports[:6] == [".subckt", "pleta_logic", "CLK", "RST_N", "TEST", "CAL"]
    assert ports[-11:] == [f"TRIM{bit}" for bit in range(7, -1, -1)] + ["TRIMH", "VDDD", "VSS"]
    assert "xinv_trim7 TRIM7 a_trim7_n VDDD VSS sg13g2_inv_1" in text
    assert "VTRIM7_N a_trim7_n VSS 0" in text
    for line in ["trim6", "trim0", "trimh"]:
        assert f"V{line.upper()} a_{line} VSS 0" in text
        assert f"xbuf_{line} {line.upper()} a_{line} VDDD VSS sg13g2_buf_1" in text


def test_benches_without_calibration_write_no_trim():
    assert set(model_params.NO_TRIM) == {f"trim_{bit}" for bit in range(8)} | {"trim_half"}
    assert not any(model_params.NO_TRIM.values())


def test_stand_in_logic_has_the_ports_of_the_logic():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "spice", "pleta_logic.spice")) as handle:
        logic = re.sub(r"\n\+", " ", handle.read())
    real = re.search(r"^\.subckt pleta_logic (.*)$", logic, re.MULTILINE).group(1).split()
    stand_in = model_params.logic_standin(1.2, VREF).splitlines()[1].split()[2:]
    assert stand_in == real


def test_blocks_with_trim_stop_before_simulating_an_untrimmed_comparator(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pleta_comparator INP INN CLKC Q QB VDDA VSS\n.ends pleta_comparator\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(cells)),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VREF", "1.0"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    with pytest.raises(MeasurementError, match="trim lines"):
        model_params.measure_blocks(str(tmp_path), str(tmp_path), trim=True)
    assert list(tmp_path.iterdir()) == [cells]


@pytest.mark.parametrize("noise", [0.0, -1e-4, 831.798, float("nan")])
def test_implausible_noise_estimate_fails(noise):
    with pytest.raises(MeasurementError):
        model_params.plausible_noise(noise, "deck")


def test_plausible_noise_estimate_passes():
    assert model_params.plausible_noise(0.47e-3, "deck") == 0.47e-3
