import importlib.util
import pathlib

SPICE = pathlib.Path(__file__).parent.parent / "spice"


def load_generator():
    spec = importlib.util.spec_from_file_location("pleta_cdac", SPICE / "pleta_cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_array_is_the_generated_one():
    assert load_generator().netlist() == (SPICE / "pleta_cdac.spice").read_text()


def test_array_has_1024_units_a_side():
    text = (SPICE / "pleta_cdac.spice").read_text()
    units = [line for line in text.splitlines() if line.startswith("XC") and "cap_cmim" in line]
    assert len(units) == 1024
    assert " m=" not in text
