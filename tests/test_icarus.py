import pytest

from benches import icarus

NAMES = ["cycles", "failures"]


def test_summary_reads_each_count_once():
    text = "MISMATCH at 5 ns\nSUMMARY cycles = 120\nSUMMARY failures = 3\n$finish called\n"
    assert icarus.summary(text, NAMES) == {"cycles": 120, "failures": 3}


@pytest.mark.parametrize("text", [
    "SUMMARY cycles = 120\n",
    "SUMMARY cycles = 120\nSUMMARY failures = 3\nSUMMARY failures = 0\n",
    "SUMMARY cycles = 120\nSUMMARY failures = x\n",
    "SUMMARY cycles = 120\nSUMMARY failures = 3\nSUMMARY stray = 1\n",
    "",
])
def test_summary_refuses_missing_repeated_or_garbled_counts(text):
    with pytest.raises(ValueError):
        icarus.summary(text, NAMES)


def test_run_fails_on_a_missing_file_and_a_failed_compile(tmp_path):
    testbench = tmp_path / "bench.sv"
    with pytest.raises(RuntimeError):
        icarus.run("rtl", tmp_path, testbench, [], [], [])
    testbench.write_text("module bench; initial begin $display(\"SUMMARY cycles = 1\"); end\n")
    with pytest.raises(RuntimeError):
        icarus.run("rtl", tmp_path, testbench, [], [], [])


def test_run_returns_the_output(tmp_path):
    testbench = tmp_path / "bench.sv"
    testbench.write_text("module bench; initial begin $display(\"SUMMARY cycles = 1\"); $finish; end endmodule\n")
    assert "SUMMARY cycles = 1" in icarus.run("rtl", tmp_path, testbench, [], [], [])
