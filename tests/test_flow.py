from pathlib import Path

import pytest

from flow import run

CASE = (Path(__file__).parent / "cases/flow_timing.log").read_text()


# TIMING
def test_timing_takes_the_worst_corner_of_each_check():
    figures = run.read_timing(CASE)
    assert figures["setup_slack_ns"] == pytest.approx(9.6023)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.8375)
    assert figures["hold_slack_ns"] == pytest.approx(0.0954)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.7117)
    assert figures["constraint_warnings"] == 0 and figures["electrical_violations"] == 0


@pytest.mark.parametrize("lines", [["path delay 1.5000", "clk -0.2500"], ["clk -0.2500", "path delay 1.5000"]])
def test_worst_slack_in_either_order(lines):
    assert run.worst_slack(["Group Slack", "-----", *lines]) == pytest.approx(-0.25)


def test_timing_counts_warnings_and_violations():
    text = CASE.replace("SECTION setup slow", "Warning: There is 1 unconstrained endpoint.\nSECTION setup slow")
    text = text.replace("SECTION end", "max slew\n_43_/D 1.5000 1.7000 -0.2000 (VIOLATED)\nSECTION end")
    figures = run.read_timing(text)
    assert figures["constraint_warnings"] == 1 and figures["electrical_violations"] == 1


@pytest.mark.parametrize("text", [
    CASE.replace("SECTION end", ""),
    CASE.replace("SECTION hold fast", "SECTION hold typical"),
    CASE.replace("0.0954", "INF"),
    CASE.replace("clk                                     0.7117", ""),
    CASE.replace("SECTION hold slow", "SECTION setup slow"),
])
def test_timing_refuses_a_garbled_session(text):
    with pytest.raises(ValueError):
        run.read_timing(text)


# ROUTING
def test_route_violations_from_the_metrics():
    assert run.route_violations({"detailedroute__route__drc_errors__iter:0": 5, "detailedroute__route__drc_errors": 2}) == 2


def test_route_violations_refuse_missing_metrics():
    with pytest.raises(ValueError):
        run.route_violations({"detailedroute__route__drc_errors__iter:0": 5})
