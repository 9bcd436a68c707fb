import os

import pytest

from pleta import netlist, testmode
from pleta.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = """
.subckt inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u
.ends inverter
.subckt pleta_comparator INP INN CLKC Q QB VDDA VSS
XM1 FN INP TAIL VSS sg13_lv_nmos w=6u l=0.6u
XINV CLKC CLKI VDDA VSS inverter
XW FN VSS cparasitic c=2f
.ends pleta_comparator
"""


def test_devices_are_found_through_the_hierarchy_in_order():
    assert netlist.mos_paths(CELLS, "pleta_comparator") == [
        ("xm1", "sg13_lv_nmos"), ("xinv.xp", "sg13_lv_pmos"), ("xinv.xn", "sg13_lv_nmos")]
    assert netlist.device_name("xadc.xcmp.xm1", "sg13_lv_nmos") == "n.xadc.xcmp.xm1.nsg13_lv_nmos"


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        netlist.mos_paths(CELLS, "pleta_adc")


def test_template_placeholders_must_all_be_filled():
    assert netlist.substitute("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(MeasurementError):
        netlist.substitute("a @X@ @Y@", {"X": 1})


def test_log_is_read_and_checked():
    log = "ready = 1\ntrip_mv = -2.5\ndevice 0 0.001 1.01\ndevice 1 -0.002 0.99\n"
    trip, devices = testmode.parse_log(log, "deck")
    assert trip == -2.5
    assert devices == {0: (0.001, 1.01), 1: (-0.002, 0.99)}
    with pytest.raises(MeasurementError):
        testmode.parse_log(log.replace("ready = 1", "ready = 0"), "deck")
    with pytest.raises(MeasurementError):
        testmode.parse_log("ready = 1\n", "deck")


def test_draws_must_match_device_by_device():
    same = {0: (0.001, 1.0), 1: (0.002, 1.0)}
    assert testmode.compare_draws(same, dict(same), 2) == []
    assert testmode.compare_draws(same, {0: (0.001, 1.0), 1: (0.003, 1.0)}, 2) == [1]
    with pytest.raises(MeasurementError):
        testmode.compare_draws(same, {0: (0.001, 1.0)}, 2)


def test_trip_error_is_absolute():
    # an offset of +3 mV and a trip point of -2 mV disagree by 5 mV, not -5
    assert testmode.trip_error(-2.0, 3.0) == 5.0
    assert testmode.trip_error(3.0, -2.0) == 5.0


def converter_pins():
    with open(os.path.join(ROOT, "spice", "pleta_adc.spice")) as handle:
        lines = netlist.join_continuations(handle.read())
    header = [line.split() for line in lines if line.lower().startswith(".subckt pleta_adc ")]
    assert len(header) == 1
    return [pin.lower() for pin in header[0][2:]]


def test_converter_ports_follow_the_top_level():
    ports = testmode.PORTS.split()
    pins = converter_pins()
    assert len(ports) == len(pins)
    # the deck names each pin after the converter's own, with VSS as ground
    assert ports == [pin if pin != "vss" else "0" for pin in pins]
    assert ports[5] == "cal" and ports[-12:-4] == [f"trim{bit}" for bit in range(7, -1, -1)]
