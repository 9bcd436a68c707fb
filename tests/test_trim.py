import os

import pytest

from pleta import trim
from pleta.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_a_stopped_trial_that_ran_again_counts_as_a_retry():
    assert trim.check_retries(read("trim_retried.log"), "comparator_trim.sp") == 1


def test_a_stop_without_its_retry_fails():
    with pytest.raises(MeasurementError, match="1 stopped transients and 0 retries"):
        trim.check_retries(read("trim_stopped_without_retry.log"), "comparator_trim.sp")


def test_a_lost_vector_fails():
    text = read("trim_retried.log") + "Warning from checkvalid: vector trips is not available or has zero length.\n"
    with pytest.raises(MeasurementError, match="is not available"):
        trim.check_retries(text, "comparator_trim.sp")


def test_a_clean_log_has_no_retries():
    assert trim.check_retries("code 128 trimh 0 trip 0.1 mV\nbackward_steps = 0\n", "comparator_trim.sp") == 0
