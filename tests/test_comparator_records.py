import importlib.util
import math
import os

import pytest

from pleta.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


energy_split = load("comparator_energy_split")
offset_split = load("comparator_offset_split")

COMPARATOR = """* cut-down comparator
.subckt pleta_comparator INP INN CLKC Q QB VDDA VSS
XMPAIRP FN INP TAIL VSS sg13_lv_nmos w=6.8u l=0.5u ng=4
XMLOADN FN FP VDDA VDDA sg13_lv_pmos w=0.15u
+ l=2u ng=1
XMLATPN LN LP VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1
XMDETN DEC LN LP VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
XMCKIP CLKI CLKIB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMQP1 QPS LPB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
Cw0 CLKI VDDA 1f
.ends pleta_comparator
"""


# Energy split

def test_every_supply_terminal_moves_to_its_group():
    text, groups, transfers = energy_split.split_supply(COMPARATOR)
    assert groups == ["clock", "decided", "latch", "preamp", "sr", "wiring"]
    assert transfers == ["xmdetn"]
    assert "XMLOADN FN FP supply_preamp supply_preamp sg13_lv_pmos w=0.15u l=2u ng=1" in text
    assert "XMDETN DEC LN LP_XMDETN supply_decided sg13_lv_pmos w=0.8u l=0.13u ng=1" in text
    assert "Vtransfer_XMDETN LP LP_XMDETN 0" in text
    assert "Cw0 CLKI supply_wiring 1f" in text
    inside = text.split(".subckt")[1].split(".ends")[0]
    devices = [line for line in inside.splitlines()[1:] if line.startswith("X")]
    assert not any("VDDA" in line.split()[1:5] for line in devices)


def test_extracted_detector_with_drain_and_source_swapped():
    swapped = COMPARATOR.replace("XMDETN DEC LN LP VDDA", "X5 LP LN DEC VDDA")
    text, _, transfers = energy_split.split_supply(swapped)
    assert transfers == ["x5"]
    assert "X5 LP_X5 LN DEC supply_decided" in text


def test_device_in_no_group_is_reported():
    stray = COMPARATOR.replace("Cw0 CLKI VDDA 1f", "XSTRAY OTHER BIAS VDDA VDDA sg13_lv_pmos w=1u l=1u")
    _, groups, _ = energy_split.split_supply(stray)
    assert "rest" in groups


def test_missing_comparator_fails():
    with pytest.raises(MeasurementError):
        energy_split.split_supply(COMPARATOR.replace("pleta_comparator", "other_cell"))


def test_energy_log_must_hold_every_figure():
    groups = ["clock", "latch"]
    log = "total_fj = 80\nenergy_clock_fj = 30\nenergy_latch_fj = 50\nsum_fj = 80\ndetector_fj = 5\nsplit_error_pct = 0\n"
    figures = energy_split.read_figures(log, groups, "log")
    assert figures["energy_latch_fj"] == 50
    with pytest.raises(MeasurementError):
        energy_split.read_figures(log.replace("energy_latch_fj = 50\n", ""), groups, "log")
    with pytest.raises(MeasurementError):
        energy_split.read_figures(log.replace("= 50", "= nan"), groups, "log")
    with pytest.raises(MeasurementError):
        energy_split.read_figures("", groups, "log")


# Offset split

def test_devices_groups_and_perturbation():
    found = offset_split.devices(COMPARATOR)
    names = {device["name"]: device for device in found}
    assert names["xmpairp"]["group"] == "pair"
    assert names["xmloadn"]["group"] == "loads"
    assert names["xmloadn"]["l"] == pytest.approx(2e-6)
    assert names["xmlatpn"]["group"] == "latch_pmos"
    assert names["xmdetn"]["group"] == "rest"
    assert names["xmdetn"]["perturbed"]
    assert not names["xmckip"]["perturbed"]
    assert not names["xmqp1"]["perturbed"]


def test_garbled_size_and_empty_cell_fail():
    with pytest.raises(MeasurementError):
        offset_split.devices(COMPARATOR.replace("w=6.8u", "w=6.8q"))
    with pytest.raises(MeasurementError):
        offset_split.devices(".subckt pleta_comparator A B\n.ends\n")


def write_mismatch(root, text):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder / "sg13g2_moslv_mismatch.lib").write_text(text)


KIT_TERMS = "".join(f".param sg13g2_lv_{kind}_{term}_mm = {value}\n"
                    for kind in ("nmos", "pmos")
                    for term, value in (("delvto", 0.004), ("factuo", 0.005), ("dw", 4e-9), ("dl", 2e-9)))


def test_kit_terms_are_read_and_a_missing_one_fails(tmp_path):
    write_mismatch(tmp_path / "good", KIT_TERMS)
    terms = offset_split.kit_mismatch(str(tmp_path / "good"))
    assert terms[("sg13_lv_pmos", "dw")] == 4e-9
    write_mismatch(tmp_path / "bad", KIT_TERMS.replace("sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_dl"))
    with pytest.raises(MeasurementError):
        offset_split.kit_mismatch(str(tmp_path / "bad"))


def test_offsets_must_cover_every_run(tmp_path):
    log = tmp_path / "split.log"
    log.write_text("run 0 offset 0.1\nrun 3 offset 1.1\nrun 4 offset -0.2\n")
    assert offset_split.offsets_from(str(log), 3, 4) == {0: 0.1, 3: 1.1, 4: -0.2}
    with pytest.raises(MeasurementError):
        offset_split.offsets_from(str(log), 3, 6)
    log.write_text("run 0 offset 0.1\nrun 3 offset nan\nrun 4 offset -0.2\n")
    with pytest.raises(MeasurementError):
        offset_split.offsets_from(str(log), 3, 4)
    log.write_text("")
    with pytest.raises(MeasurementError):
        offset_split.offsets_from(str(log), 3, 4)


def test_split_adds_parts_in_quadrature():
    terms = {(model, term): value for model in ("sg13_lv_nmos", "sg13_lv_pmos")
             for term, value in (("delvto", 0.004), ("factuo", 0.005), ("dw", 4e-9), ("dl", 2e-9))}
    found = [
        {"name": "a", "model": "sg13_lv_nmos", "w": 4e-6, "l": 1e-6, "m": 1, "group": "pair"},
        {"name": "b", "model": "sg13_lv_nmos", "w": 4e-6, "l": 1e-6, "m": 1, "group": "pair"},
        {"name": "c", "model": "sg13_lv_pmos", "w": 1e-6, "l": 1e-6, "m": 1, "group": "rest"},
    ]
    # the threshold step moves the offset 10 mV, the current-factor step 1 mV
    sensitivity = {0: (10.0, 1.0), 1: (-10.0, 0.0)}
    figures, rows = offset_split.split(found, sensitivity, terms)
    threshold = 10.0 / 0.01 * 0.002
    factor = 1.0 / 0.05 * 0.0025
    assert figures["sigma_pair_delvto_mv"] == pytest.approx(threshold * math.sqrt(2))
    assert figures["sigma_pair_factuo_mv"] == pytest.approx(factor)
    assert figures["sigma_total_mv"] == pytest.approx(math.sqrt(2 * threshold ** 2 + factor ** 2))
    assert figures["sigma_rest_mv"] == 0
    assert rows[-1].endswith("not perturbed")


def test_width_and_length_sigmas_are_the_kit_amounts():
    terms = {("sg13_lv_pmos", "dw"): 4e-9, ("sg13_lv_pmos", "dl"): 2e-9, ("sg13_lv_pmos", "delvto"): 0.0022}
    load = {"model": "sg13_lv_pmos", "w": 0.15e-6, "l": 2e-6, "m": 1}
    assert offset_split.kit_sigma(load, "w", terms) == 4e-9
    assert offset_split.kit_sigma(load, "l", terms) == 2e-9
    assert offset_split.kit_sigma(load, "delvto", terms) == pytest.approx(0.0022 / math.sqrt(0.3))


def test_each_run_puts_back_the_move_before():
    device = {"name": "xmpairp", "model": "sg13_lv_nmos", "w": 6.8e-6, "l": 0.5e-6, "m": 1}
    lines = offset_split.alter_lines([device, dict(device, name="xmpairn")], 1, 2).splitlines()
    assert lines == [
        "  if run = 3", "    alter @n.xdut.xmpairn.nsg13_lv_nmos[delvto] = 0.01", "  end",
        "  if run = 4", "    alter @n.xdut.xmpairn.nsg13_lv_nmos[delvto] = 0",
        "    alter @n.xdut.xmpairn.nsg13_lv_nmos[factuo] = 1.05", "  end",
    ]
