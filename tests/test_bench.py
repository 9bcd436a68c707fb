import os

import pytest

from pleta import bench
from pleta.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")

DECK = """deck of a divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
let level = v(b)
echo "level = $&level"
{last}
.endc
.end
"""


def test_run_deck_returns_the_log_beside_the_deck(tmp_path):
    folder = tmp_path / "run.sp.d"
    folder.mkdir()
    deck = folder / "divider.sp"
    deck.write_text(DECK.format(last=""))
    text = bench.run_deck(str(folder), str(deck))
    assert "level = 0.75" in text
    assert (folder / "divider.log").read_text() == text


def test_deck_that_quits_with_an_error_fails(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK.format(last="quit 1"))
    with pytest.raises(MeasurementError, match="exited 1"):
        bench.run_deck(str(tmp_path), str(deck))


def test_a_stop_that_ends_in_an_error_exit_is_an_analysis_stop(tmp_path):
    # After a stopped transient the power deck's script failed on and ngspice
    # exited 1, which hid the stop from the bench that reruns a stopped deck.
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK.format(last='echo "doAnalyses: TRAN:  Timestep too small; time = 5.9e-06"\nquit 1'))
    with pytest.raises(bench.AnalysisStopped, match="Timestep too small"):
        bench.run_deck(str(tmp_path), str(deck))


def test_absent_deck_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.run_deck(str(tmp_path), str(tmp_path / "absent.sp"))


def test_deck_past_its_time_limit_fails(tmp_path):
    deck = tmp_path / "slow.sp"
    deck.write_text(DECK.format(last="tran 1n 1"))
    with pytest.raises(MeasurementError, match="did not finish"):
        bench.run_deck(str(tmp_path), str(deck), timeout=1)


def test_log_of_a_stopped_transient_fails():
    # Excerpt of the test-mode comparator deck's log at ff_hot, sample 2, with
    # the comparator with the trim array: the transient stopped, the resume
    # started again from zero and the bisection lost its counter.
    with open(os.path.join(CASES, "ngspice_stopped.log")) as handle:
        text = handle.read()
    with pytest.raises(MeasurementError, match="Timestep too small"):
        bench.check_log(text, "testmode_comparator.log")


def test_script_that_reads_a_lost_vector_fails(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK.format(last="let lost = count + 1"))
    with pytest.raises(MeasurementError, match="ngspice stopped"):
        bench.run_deck(str(tmp_path), str(deck))


def test_clean_log_passes():
    assert bench.check_log("level = 0.75\n", "divider.log") == "level = 0.75\n"


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_a_stopped_trial_that_ran_again_counts_as_a_retry():
    text = read_case("trim_retried.log")
    assert bench.check_retried(text, "comparator_trim.log") == text
    assert bench.retried_trials(text) == 1


def test_a_stop_without_its_retry_fails():
    with pytest.raises(MeasurementError, match="1 stopped transients and 0 retries"):
        bench.check_retried(read_case("trim_stopped_without_retry.log"), "comparator_trim.log")


def test_a_lost_vector_fails_a_deck_that_retries():
    text = read_case("trim_retried.log") + "Warning from checkvalid: vector trips is not available or has zero length.\n"
    with pytest.raises(MeasurementError, match="is not available"):
        bench.check_retried(text, "comparator_trim.log")


def test_a_stop_in_a_deck_without_retries_is_an_analysis_stop():
    with pytest.raises(bench.AnalysisStopped, match="ngspice stopped"):
        bench.check_log(read_case("trim_retried.log"), "comparator_trim.log")


def stopping_deck(folder, stops):
    """A deck writer whose first stops decks report a stop."""
    def write(method, attempt):
        deck = folder / f"divider_{attempt}.sp"
        stop = 'echo "doAnalyses: TRAN:  Timestep too small; time = 5.9e-06"' if attempt < stops else ""
        deck.write_text(DECK.format(last=f'echo "method = {method}"\n{stop}'))
        return str(deck)
    return write


def test_a_stopped_deck_runs_again_with_trap(tmp_path, capsys):
    text, runs = bench.run_methods(str(tmp_path), stopping_deck(tmp_path, 1))
    assert runs == 2
    assert "method = method=trap\n" in text
    assert "run again with method=trap:" in capsys.readouterr().out


def test_a_deck_that_stops_twice_runs_with_a_node_capacitance(tmp_path, capsys):
    text, runs = bench.run_methods(str(tmp_path), stopping_deck(tmp_path, 2))
    assert runs == 3
    assert "method = method=trap cshunt=1e-17" in text
    assert "run again with method=trap cshunt=1e-17" in capsys.readouterr().out


def test_a_deck_that_stops_with_every_setting_fails(tmp_path):
    with pytest.raises(bench.AnalysisStopped):
        bench.run_methods(str(tmp_path), stopping_deck(tmp_path, len(bench.METHODS)))


def test_a_deck_that_runs_through_runs_once(tmp_path):
    text, runs = bench.run_methods(str(tmp_path), stopping_deck(tmp_path, 0))
    assert runs == 1
    assert "method = method=gear" in text


def test_the_settings_can_come_in_another_order(tmp_path):
    order = (bench.TRAP_CSHUNT, bench.GEAR)
    text, runs = bench.run_methods(str(tmp_path), stopping_deck(tmp_path, 1), order)
    assert runs == 2
    assert "method = method=gear" in text
