import pytest

from pleta import logic_bench
from pleta.waveform import MeasurementError

NAMES, COUNTED = logic_bench.BENCHES["logic_bench"]


def test_summary_known_answer():
    text = "FAIL 10.0 ns cycle 3: DOUT 5, expected 6\nchecks = 5886\nfailures = 2\n"
    assert logic_bench.parse_summary(text, NAMES, COUNTED) == {"checks": 5886, "failures": 2}


def test_reset_summary_known_answer():
    names, counted = logic_bench.BENCHES["logic_reset"]
    text = "UNKNOWN 0.2 ns in reset: SMPT\nreset_checks = 446\nunknown_outputs = 1\n"
    assert logic_bench.parse_summary(text, names, counted) == {"reset_checks": 446, "unknown_outputs": 1}


@pytest.mark.parametrize("text", [
    "",
    "checks = 5886\n",
    "checks = 5886\nfailures = \n",
    "checks = 5886\nfailures = x2\n",
    "checks = 5886\nfailures = -1\n",
    "checks = 5886\nfailures = 0\nfailures = 3\n",
    "checks = 0\nfailures = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(MeasurementError):
        logic_bench.parse_summary(text, NAMES, COUNTED)


def test_bench_that_cannot_compile_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "logic_bench.sv").write_text("module logic_bench; this is not verilog\nendmodule\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        logic_bench.measure("logic_bench")
