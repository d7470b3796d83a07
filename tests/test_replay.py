import json
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
from model import circuit  # noqa: E402
from scripts import replay  # noqa: E402

CASE = Path(__file__).parent / "cases" / "modulator_window_tt.json"
NAMES = ["time", "v(clk)", "v(pd)", "v(bs)", "v(valid)", "v(xdm.q)", "v(xdm.v1p)", "v(xdm.v1n)", "v(xdm.v2p)", "v(xdm.v2n)"]


def test_columns_are_read_by_name_in_any_order(tmp_path):
    path = tmp_path / "transient.txt"
    names = NAMES[::-1]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(row * 10 + index) for index in range(len(names)))
                                                       for row in range(3)) + "\n")
    got = replay.columns(path)
    assert list(got["time"]) == [9, 19, 29] and list(got["v2n"]) == [0, 10, 20] and list(got["clk"]) == [8, 18, 28]


@pytest.mark.parametrize("header, row", [(NAMES[:-1], "1 " * 9), (NAMES, "1 " * 9 + "nan"), (NAMES, "1 " * 9)])
def test_garbled_transient_fails(tmp_path, header, row):
    path = tmp_path / "transient.txt"
    path.write_text(" ".join(header) + "\n" + row + "\n" + row + "\n")
    with pytest.raises(SystemExit):
        replay.columns(path)


def test_replay_reads_each_simulation_from_its_log(tmp_path, monkeypatch):
    (tmp_path / "ota1.log").write_text("gain_db = 70\n")
    monkeypatch.setattr(blocks, "REPLAY", True)
    assert blocks.simulate(tmp_path, "ota1", "* never run") == "gain_db = 70\n"
    assert not (tmp_path / "ota1.sp").exists()
    with pytest.raises(SystemExit):
        blocks.simulate(tmp_path, "ota2", "* never run")


def test_table_of_the_recorded_run():
    case = json.loads(CASE.read_text())
    first, second = (circuit.Integrator(**case[name]) for name in ("first", "second"))
    found = types.SimpleNamespace(first=first, second=second, offset=case["offset"],
                                  printout={"b1_static": first.b * 0.992, "b2_static": second.b})
    lines = replay.table(found, *(np.array(case[name]) for name in ("bits", "v1", "v2")))
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]] for line in lines[2:]}
    assert len(rows) == 10 and float(rows["b1 +2%"][0]) == pytest.approx(first.b * 1.02, abs=1e-5)
    assert float(rows["as simulated"][2]) < 0.05 < float(rows["b1 +2%"][2]) and float(rows["b1 -2%"][2]) > 0.05
    assert float(rows["as simulated"][3]) < 0.02 < float(rows["b2 -2%"][3]) and float(rows["b2 +5%"][3]) > 0.02
    assert float(rows["b1, b2 of the static transfer"][4]) == pytest.approx(0.8, abs=0.1)
