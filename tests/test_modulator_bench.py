import os
import stat
import sys
import time
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402

# A stand-in for ngspice on PATH: each deck's first line says what the run does.
#   wait N    marks itself started and ends well once N runs have started, or fails after 20 s
#   fail      ends at once with exit 1
#   abort     ends with exit 0 but prints that the simulation was aborted
#   sleep     sleeps 60 s
FAKE_NGSPICE = """#!/bin/sh
deck="$2"
read -r what count < "$deck"
case "$what" in
wait)
    touch "$deck.started"
    tries=0
    while [ "$(ls *.started | wc -l)" -lt "$count" ]; do
        tries=$((tries + 1)); [ "$tries" -gt 200 ] && exit 1; sleep 0.1
    done
    echo "Total analysis time (seconds) = 1.5" ;;
fail) exit 1 ;;
abort) echo "simulation(s) aborted" ;;
sleep) exec sleep 60 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(modulator, "POLL_S", 0.05)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def decks(folder, **lines):
    for name, line in lines.items():
        (folder / f"{name}.sp").write_text(line + "\n")


def test_both_runs_are_under_way_at_once(fake_ngspice):
    # Run one after the other, the first would wait for a second start that never comes and fail.
    decks(fake_ngspice, transient="wait 2", transient3="wait 2")
    logs = modulator.run_side_by_side(fake_ngspice, ["transient", "transient3"])
    assert sorted(logs) == ["transient", "transient3"]
    assert all("Total analysis time (seconds) = 1.5" in log for log in logs.values())


@pytest.mark.parametrize("order", [("transient", "transient3"), ("transient3", "transient")])
@pytest.mark.parametrize("failure", ["fail", "abort"])
def test_a_failed_run_ends_the_bench_and_the_other_run(fake_ngspice, order, failure):
    # The failing run is listed first and last: either way the bench ends long before the 60 s sleeper.
    decks(fake_ngspice, **{order[0]: failure, order[1]: "sleep"})
    began = time.monotonic()
    with pytest.raises(SystemExit, match=f"see .*{order[0]}.log"):
        modulator.run_side_by_side(fake_ngspice, list(order))
    assert time.monotonic() - began < 20


def test_a_log_without_the_analysis_time_fails(tmp_path):
    with pytest.raises(SystemExit, match="no total analysis time"):
        modulator.conversion_figures(tmp_path, "transient", "Accepted timepoints = 10\n", 2, 270, False, None)
