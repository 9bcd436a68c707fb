import json
import os

import pytest

from pleta import flow
from pleta.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
METRICS = os.path.join(CASES, "flow_route_metrics.json")
TIMING = os.path.join(CASES, "flow_timing.log")


def timing_text():
    with open(TIMING) as handle:
        return handle.read()


def write_metrics(path, **changes):
    with open(METRICS) as handle:
        metrics = json.load(handle)
    metrics.update(changes)
    for key, value in list(metrics.items()):
        if value is None:
            del metrics[key]
    path.write_text(json.dumps(metrics))
    return str(path)


def test_route_counts_are_the_final_ones():
    # the first router iteration had 148 errors, the final count is 3
    assert flow.route_violations(METRICS) == {"drc": 3, "antenna": 1}


def test_route_violations_add_drc_and_antenna():
    slack = {corner: {"setup": 1.0, "hold": 0.5, "gating_setup": 2.0, "gating_hold": 0.25}
             for corner in flow.CORNERS}
    figures = flow.figures({"drc": 3, "antenna": 1}, slack)
    assert figures["route_violations"] == 4
    assert figures["hold_slack_fast_ns"] == 0.5
    assert figures["gating_hold_slack_slow_ns"] == 0.25


def test_route_metrics_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError):
        flow.route_violations(str(tmp_path / "absent.json"))
    with pytest.raises(MeasurementError):
        flow.route_violations(write_metrics(tmp_path / "a.json", detailedroute__route__drc_errors=None))
    with pytest.raises(MeasurementError):
        flow.route_violations(write_metrics(tmp_path / "b.json", detailedroute__antenna__violating__nets="ERR"))
    with pytest.raises(MeasurementError):
        flow.route_violations(write_metrics(tmp_path / "c.json", detailedroute__route__drc_errors=-1))
    garbled = tmp_path / "d.json"
    garbled.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(MeasurementError):
        flow.route_violations(str(garbled))


def test_corner_slack_known_answer():
    slack = flow.corner_slack(timing_text(), "case")
    assert slack["setup"] == pytest.approx(207.3279)
    assert slack["hold"] == pytest.approx(-0.0421)
    assert slack["gating_setup"] == pytest.approx(416.2325)


def test_worst_gating_slack_in_both_orders():
    text = timing_text()
    assert flow.corner_slack(text, "case")["gating_hold"] == pytest.approx(-0.0421)
    swapped = text.replace("gating slack min 0.6135 at CLK ^\ngating slack min -0.0421 at CLK ^",
                           "gating slack min -0.0421 at CLK ^\ngating slack min 0.6135 at CLK ^")
    assert swapped != text
    assert flow.corner_slack(swapped, "case")["gating_hold"] == pytest.approx(-0.0421)


def test_missing_or_garbled_timing_fails():
    text = timing_text()
    with pytest.raises(MeasurementError):
        flow.corner_slack("", "case")
    with pytest.raises(MeasurementError):
        flow.corner_slack(text.replace("worst slack max 207.3279\n", ""), "case")
    with pytest.raises(MeasurementError):
        flow.corner_slack(text.replace("gating slack max 416.2325 at CLK v\n", ""), "case")
    with pytest.raises(MeasurementError):
        flow.corner_slack(text.replace("worst slack min -0.0421", "worst slack min INF?"), "case")
    with pytest.raises(MeasurementError):
        flow.corner_slack(text + "worst slack max 12.0\n", "case")
    with pytest.raises(MeasurementError):
        flow.corner_slack(text.replace("worst slack max 207.3279", "worst slack max INF"), "case")


def test_gating_check_on_the_wrong_edge_fails():
    # a gate that sees CLK itself, not inverted, would be checked at the other edge
    text = timing_text().replace("416.2325 at CLK v", "416.2325 at CLK ^")
    with pytest.raises(MeasurementError):
        flow.corner_slack(text, "case")
    text = timing_text().replace("0.6135 at CLK ^", "0.6135 at CLK v")
    with pytest.raises(MeasurementError):
        flow.corner_slack(text, "case")


def test_derate_must_be_in_the_constraints(tmp_path):
    good = tmp_path / "good.sdc"
    good.write_text("create_clock -name CLK -period 833.3330 [get_ports {CLK}]\n"
                    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    flow.check_derate(str(good))
    bad = tmp_path / "bad.sdc"
    bad.write_text("set_timing_derate -early 0.9500\n")
    with pytest.raises(MeasurementError):
        flow.check_derate(str(bad))
    with pytest.raises(MeasurementError):
        flow.check_derate(str(tmp_path / "absent.sdc"))
