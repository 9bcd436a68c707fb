import pytest

from pleta import calibration
from pleta.waveform import MeasurementError

VDD = 1.2


def levels_of(code):
    return {bit: VDD if code >> bit & 1 else 0.0 for bit in range(8)}


def calibration_log(code, rise=124e-6, fall=138e-6, done=138.4e-6):
    lines = [f"trimh_rise_s = {rise}", f"trimh_fall_s = {fall}", f"done_s = {done}"]
    lines += [f"trim_level_{bit} = {level}" for bit, level in levels_of(code).items()]
    return "\n".join(lines) + "\n"


def test_code_from_levels_reads_each_bit_in_place():
    assert calibration.code_from_levels(levels_of(145), VDD) == 145
    assert calibration.code_from_levels(levels_of(1), VDD) == 1
    assert calibration.code_from_levels(levels_of(128), VDD) == 128


def test_code_from_levels_rejects_a_line_between_the_rails():
    levels = levels_of(128)
    levels[3] = 0.6
    with pytest.raises(MeasurementError, match="between the rails"):
        calibration.code_from_levels(levels, VDD)


def test_code_from_levels_rejects_a_missing_or_unread_line():
    levels = levels_of(128)
    del levels[0]
    with pytest.raises(MeasurementError):
        calibration.code_from_levels(levels, VDD)
    levels = levels_of(128)
    levels[5] = -1
    with pytest.raises(MeasurementError, match="not read"):
        calibration.code_from_levels(levels, VDD)


def test_read_calibration_gives_code_and_end():
    code, done = calibration.read_calibration(calibration_log(77), "deck", VDD)
    assert code == 77
    assert done == pytest.approx(138.4e-6)


def test_read_calibration_fails_without_the_half_step_trial():
    with pytest.raises(MeasurementError, match="half-step"):
        calibration.read_calibration(calibration_log(77, rise=-1, fall=-1, done=-1), "deck", VDD)


def test_read_calibration_fails_when_done_comes_first():
    with pytest.raises(MeasurementError, match="DONE"):
        calibration.read_calibration(calibration_log(77, done=100e-6), "deck", VDD)


def test_read_calibration_fails_on_a_garbled_or_repeated_figure():
    text = calibration_log(77).replace("done_s = 0.0001384", "done_s = soon")
    with pytest.raises(MeasurementError, match="not a number"):
        calibration.read_calibration(text, "deck", VDD)
    with pytest.raises(MeasurementError, match="2 values"):
        calibration.read_calibration(calibration_log(77) + "done_s = 1\n", "deck", VDD)


def test_hold_code_moves_the_trim_lines_to_sources():
    text = "XDUT INP INN CLKC Q QB T7 T6 T5 T4 T3 T2 T1 T0 TH VDDA 0 pleta_comparator\nVDDA VDDA 0 1.2\n"
    held = calibration.hold_code(text, "XDUT", "0", 0b10000001)
    assert "XDUT INP INN CLKC Q QB held_trim7 held_trim6" in held
    assert "held_trimh VDDA 0 pleta_comparator" in held
    assert "VHELD_TRIM7 held_trim7 0 {vdd}" in held
    assert "VHELD_TRIM6 held_trim6 0 0" in held
    assert "VHELD_TRIM0 held_trim0 0 {vdd}" in held
    assert "VHELD_TRIMH held_trimh 0 0" in held


def test_hold_code_needs_one_instance_with_nine_trim_lines():
    with pytest.raises(MeasurementError):
        calibration.hold_code("XDUT INP INN CLKC Q QB VDDA 0 pleta_comparator\n", "XDUT", "0", 128)
    line = "XCMP A B C Q QB 1 2 3 4 5 6 7 8 9 VDDA VSS pleta_comparator\n"
    with pytest.raises(MeasurementError):
        calibration.hold_code(line + line, "XCMP", "VSS", 128)


def test_sample_header_draws_mismatch_with_the_fixed_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerRES.lib res_typ",
        ".lib /kit/cornerCAP.lib cap_typ",
        ".lib /kit/cornerHBT.lib hbt_typ",
        ".lib /kit/cornerDIO.lib dio_tt",
        ".option seed=1 method=gear reltol=1e-4",
    ]) + "\n")
    path = calibration.sample_header(str(header), 2, str(tmp_path / "sample.spice"))
    text = open(path).read()
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert "seed=2 method=gear" in text


def test_sample_header_refuses_a_sample_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=3\n")
    with pytest.raises(MeasurementError, match="already"):
        calibration.sample_header(str(header), 2, str(tmp_path / "sample.spice"))


def test_sample_header_fails_on_a_missing_header(tmp_path):
    with pytest.raises(OSError):
        calibration.sample_header(str(tmp_path / "none.spice"), 2, str(tmp_path / "sample.spice"))


def test_level_errors_keep_the_offset_in_both_directions():
    lsb = 2.0 / 1024
    pairs = [(0.0, 513), (224 * lsb, 734), (-224 * lsb, 290)]
    assert list(calibration.level_errors(pairs, 1.0)) == [1, -2, 2]
    pairs = [(0.0, 510), (224 * lsb, 737)]
    assert list(calibration.level_errors(pairs, 1.0)) == [-2, 1]


def test_level_errors_need_conversions():
    with pytest.raises(MeasurementError):
        calibration.level_errors([], 1.0)


def test_read_code_lines_probe_every_line_once():
    lines = calibration.read_code_lines("v(trim{})", "v(xadc.trimh)", 833e-9)
    for bit in range(8):
        assert lines.count(f"find v(trim{bit}) ") == 1
    assert "when v(xadc.trimh)=$&half rise=1" in lines


def test_sine_inputs_reach_the_full_scale_less_half_a_db():
    vinp, vinn, about = calibration.sine_inputs(1.0)
    assert vinp == "sin(0.5 0.47203 10000)"
    assert vinn == "sin(0.5 -0.47203 10000)"
    assert "0.944 V" in about
