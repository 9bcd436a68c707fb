import os

import numpy as np
import pytest

from conftest import PERIOD, write_wrdata
from pleta import netlist, power
from pleta.waveform import MeasurementError


def power_record(path, vdda_amps, vref_amps, conversions=4, spike=0.0, vddd_amps=0.0):
    time = np.arange(0, 12 * conversions * PERIOD + 2 * PERIOD, 2e-9)
    done = np.where(((time / PERIOD) % 12 >= 11) & ((time / PERIOD) % 12 < 12), 1.2, 0.0)
    charge_vdda = -vdda_amps * time
    # a short charge step at each conversion, as the DAC switching gives
    charge_vref = -vref_amps * time - spike * np.floor(time / (12 * PERIOD))
    charge_vddd = -vddd_amps * time
    write_wrdata(path, {"time": time, "v(done)": done, "charge_vdda": charge_vdda, "charge_vref": charge_vref,
                        "charge_vddd": charge_vddd})
    return str(path)


def test_known_currents(tmp_path):
    figures = power.measure_file(power_record(tmp_path / "p.dat", 1e-6, 0.5e-6), 1.2, 1.0)
    assert figures["vdda_uw"] == pytest.approx(1.2, rel=1e-3)
    assert figures["vref_uw"] == pytest.approx(0.5, rel=1e-3)
    assert figures["analog_uw"] == pytest.approx(1.7, rel=1e-3)


def test_supplies_are_not_swapped(tmp_path):
    figures = power.measure_file(power_record(tmp_path / "p.dat", 2e-6, 0.0), 1.2, 1.0)
    assert figures["vdda_uw"] == pytest.approx(2.4, rel=1e-3)
    assert figures["vref_uw"] == pytest.approx(0.0, abs=1e-6)
    assert figures["logic_uw"] == pytest.approx(0.0, abs=1e-6)


def test_logic_power_is_apart_from_the_analog(tmp_path):
    # 0.5 uA from the 1.2 V logic supply is 0.6 uW, and none of it is analog
    figures = power.measure_file(power_record(tmp_path / "p.dat", 1e-6, 0.0, vddd_amps=0.5e-6), 1.2, 1.0)
    assert figures["logic_uw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["analog_uw"] == pytest.approx(1.2, rel=1e-3)


def test_two_done_pulses_bound_one_conversion(tmp_path):
    path = power_record(tmp_path / "p.dat", 1e-6, 0.0, conversions=2)
    assert power.measure_file(path, 1.2, 1.0)["conversions"] == 1
    with pytest.raises(MeasurementError):
        power.measure_file(path, 1.2, 1.0, skip=1)


def test_charge_steps_count_once_a_conversion(tmp_path):
    # 1 pC a conversion of 10 us from 1.0 V is 0.1 uW
    figures = power.measure_file(power_record(tmp_path / "p.dat", 0.0, 0.0, spike=1e-12), 1.2, 1.0)
    assert figures["vref_uw"] == pytest.approx(0.1, rel=1e-2)


def test_too_few_conversions_fail(tmp_path):
    with pytest.raises(MeasurementError):
        power.measure_file(power_record(tmp_path / "p.dat", 1e-6, 0.0, conversions=1), 1.2, 1.0)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "p.dat"
    write_wrdata(path, {"time": np.array([0.0, 1.0]), "v(done)": np.array([0.0, 0.0])})
    with pytest.raises(MeasurementError):
        power.measure_file(str(path), 1.2, 1.0)


def test_deck_connects_every_converter_pin():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    texts = {}
    for name in ("benches/power.sp", "spice/pleta_adc.spice"):
        with open(os.path.join(root, name)) as handle:
            texts[name] = netlist.join_continuations(handle.read())
    instance = [line.split() for line in texts["benches/power.sp"] if line.startswith("XADC ")]
    header = [line.split() for line in texts["spice/pleta_adc.spice"] if line.startswith(".subckt pleta_adc ")]
    assert len(instance) == 1 and len(header) == 1
    assert instance[0][-1] == "pleta_adc"
    nodes, pins = instance[0][1:-1], [pin.lower() for pin in header[0][2:]]
    assert nodes == [pin if pin != "vss" else "0" for pin in pins]
    # CAL held low through a bench buffer
    assert any(line.split()[:3] == ["XBCAL", "cal", "cal_src"] for line in texts["benches/power.sp"])
    assert "VCAL cal_src 0 0" in texts["benches/power.sp"]


def test_the_deck_takes_each_setting_s_options_and_step_limit():
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "power.sp")) as handle:
        template = handle.read()
    first = power.SETTINGS[0]
    text = netlist.substitute(template, {"HEADER": "h.spice", "NETLIST": "c.spice", "STDCELL": "s.spice",
                                         "LOGIC": "l.spice", "HIERARCHY": "", "CYCLES": power.CYCLES,
                                         "METHOD": first.options, "MAX_STEP": first.max_step})
    assert f".options {first.options} rshunt=1e13\n" in text
    assert f".tran 20n {{tfirst + {power.CYCLES} * tclk}} 0 {first.max_step}\n" in text
    assert str(first) == f"{first.options} and a {first.max_step} step limit"
