"""SAR logic testbench on Icarus."""

import pathlib
import re
import subprocess

RUNNER = pathlib.Path(__file__).parent / "logic" / "run.sh"


def test_sar_logic():
    result = subprocess.run([str(RUNNER)], capture_output=True, text=True, timeout=600)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary and int(summary[-1][0]) > 0 and int(summary[-1][1]) == 0
