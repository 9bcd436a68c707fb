import numpy as np
import pytest

from pleta import model_bench, model_params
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
    assert model_params.figure("x\noffset_mv = -1.25\n", "offset_mv", "deck") == -1.25
    for text in ("", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan-ish\n"):
        with pytest.raises(MeasurementError):
            model_params.figure(text, "offset_mv", "deck")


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
