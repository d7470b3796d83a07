from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"
CASE = (CASES / "flow_timing.log").read_text()
ELECTRICAL = (CASES / "flow_electrical.log").read_text().split("\n", 1)[1]


# TIMING
def test_timing_takes_the_worst_corner_of_each_check():
    figures = run.read_timing(CASE)
    assert figures["setup_slack_ns"] == pytest.approx(9.6023)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.8375)
    assert figures["hold_slack_ns"] == pytest.approx(0.0954)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.7117)
    assert figures["constraint_warnings"] == 0 and figures["electrical_violations"] == 0
    assert figures["vddd_current_slow_ua"] == pytest.approx(1.30744e-06 / 1.60 * 1e6, rel=1e-4)
    assert figures["vddd_current_fast_ua"] == pytest.approx(1.49489e-06 / 1.95 * 1e6, rel=1e-4)
    assert figures["vddd_current_ua"] == figures["vddd_current_slow_ua"]


@pytest.mark.parametrize("lines", [["path delay 1.5000", "clk -0.2500"], ["clk -0.2500", "path delay 1.5000"]])
def test_worst_slack_in_either_order(lines):
    assert run.worst_slack(["Group Slack", "-----", *lines]) == pytest.approx(-0.25)


def test_timing_counts_warnings_and_violations():
    text = CASE.replace("SECTION setup slow", "Warning: There is 1 unconstrained endpoint.\nSECTION setup slow")
    text = text.replace("SECTION power slow", "max slew\n_43_/D 1.5000 1.7000 -0.2000 (VIOLATED)\nSECTION power slow")
    figures = run.read_timing(text)
    assert figures["constraint_warnings"] == 1 and figures["electrical_violations"] == 1


def test_electrical_violations_of_an_unbuffered_netlist():
    # seven slow edges and one overloaded output in the report of the Yosys netlist
    text = CASE.replace("SECTION electrical\n", ELECTRICAL)
    assert run.read_timing(text)["electrical_violations"] == 8


def test_an_unread_electrical_line_fails():
    with pytest.raises(ValueError):
        run.electrical_violations(["max slew", "_39_/Q 1.51 2.16 -0.66 (VIOLATED)", "_18_/A slew too high"])
    with pytest.raises(ValueError):
        run.electrical_violations(["max transition", "_39_/Q 1.51 2.16 -0.66 (VIOLATED)"])


@pytest.mark.parametrize("text", [
    CASE.replace("SECTION end", ""),
    CASE.replace("SECTION electrical\n", ""),
    CASE.replace("SECTION power fast", "SECTION power typical"),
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


# CELLS
def test_cell_count_of_a_netlist():
    text = "module top (a, y);\n sky130_fd_sc_hd__inv_1 _1_ (.A(a),\n    .Y(n));\n sky130_fd_sc_hd__buf_2 output2 (.A(n),\n    .X(y));\nendmodule\n"
    assert run.cell_count(text) == 2
    with pytest.raises(ValueError):
        run.cell_count("module top (a);\nendmodule\n")
    with pytest.raises(ValueError):
        run.cell_count("")


# POWER
def test_power_takes_the_total_column():
    lines = ["Group Internal Switching Leakage Total", "Sequential 1e-06 2e-06 3e-07 3.3e-06 40%",
             "Total 2.0e-06 3.0e-06 4.0e-07 5.4e-06 100.0%"]
    assert run.total_power(lines) == pytest.approx(5.4e-06)
    with pytest.raises(ValueError):
        run.total_power(lines[:2])
    with pytest.raises(ValueError):
        run.total_power(lines + lines[-1:])


def test_timing_script_sets_each_input_activity():
    script = run.timing_script("a.odb", "a.spef", "a.sdc", {"bs": 0.5, "valid": 0.0})
    assert "set_power_activity -input_ports bs -activity 0.5" in script
    assert "set_power_activity -input_ports valid -activity 0.0" in script
    assert script.index("SECTION power slow") < script.index("SECTION power fast") < script.index("SECTION end")
