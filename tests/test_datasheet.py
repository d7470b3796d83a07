import shutil
from pathlib import Path

import pytest

from scripts import datasheet
from scripts.datasheet import DatasheetError, Row, Run

CASE = Path(__file__).parent / "cases" / "datasheet_run"


@pytest.fixture
def folder(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "run"))


def run_of(folder, key="A"):
    return Run(key, "drivermonitor", folder, "signoff sim signoff/drivermonitor.toml ota1 --out run")


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# FIGURES
def test_deck_and_command_figures_are_read():
    assert datasheet.read_figure(CASE / "spec/ota1/ff_hot/run.log", "gain_db") == pytest.approx(61.25)
    assert datasheet.read_figure(CASE / "spec/noise/tt/command.log", "switch_noise_uv") == pytest.approx(8.46)
    assert datasheet.read_figure(CASE / "spec/ota1/tt/run.log", "ugf_hold_hz") == pytest.approx(1.5e7)


@pytest.mark.parametrize("printed", ["gain_db = nan", "gain_db = 6l.25", "gain_db = ", "gain_db = inf"])
def test_garbled_figure_fails(folder, printed):
    log = folder / "spec/ota1/ff_hot/run.log"
    log.write_text(log.read_text().replace("gain_db = 6.1250000000e+01", printed))
    with pytest.raises(DatasheetError):
        datasheet.read_figure(log, "gain_db")


def test_missing_figure_fails():
    with pytest.raises(DatasheetError):
        datasheet.read_figure(CASE / "spec/ota1/ff_hot/run.log", "idd_ua")


def test_figure_printed_twice_needs_a_pick():
    log = CASE / "spec/wake_rails/tt/command.log"
    with pytest.raises(DatasheetError):
        datasheet.read_figure(log, "wake_us")
    assert datasheet.read_figure(log, "wake_us", max) == pytest.approx(9.16)
    assert datasheet.read_figure(CASE / "spec/wake_rails/ss_cold/command.log", "wake_us", max) == pytest.approx(8.184)


# CHARACTERISTICS
def test_min_typ_max_in_both_orders():
    rows = [Row("OTA1 DC gain", "ota1.gain_db", "dB"), Row("OTA1 phase margin", "ota1.pm_deg", "deg")]
    gain, margin = datasheet.characteristics(rows, [run_of(CASE)])[2:]
    assert cells(gain)[2:5] == ["61.25 (ff_hot)", "68", "70.5 (ss_cold)"]
    assert cells(margin)[2:5] == ["60.5 (ss_cold)", "70", "80.25 (ff_hot)"]
    assert cells(gain)[-1] == "A"


def test_limits_come_from_the_locked_rows():
    line = datasheet.characteristics([Row("Noise", "noise.noise_uv", "uV", spec=("noise",))], [run_of(CASE)])[2]
    assert cells(line)[2:7] == ["11.33 (ss_cold)", "13.08", "15.26 (ff_hot)", "uV", "≤ 35 uV"]


OFFSETS = Path(__file__).parent / "cases" / "offsets_run"


def test_mean_and_sigma_over_the_samples_of_each_corner():
    # samples at tt -0.0100, -0.0018 and -0.0066 % FS: mean -61.33 ppm, sigma 41.20 ppm
    run = Run("D", "offsets", OFFSETS, "signoff sim corners/offsets.toml modulator_offset --samples 3")
    rows = [Row("Offset, mean", "modulator_offset.offset_pct", "ppm FS", samples=3, config="offsets", statistic="mean", scale=1e4),
            Row("Offset, sigma", "modulator_offset.offset_pct", "ppm FS", samples=3, config="offsets", statistic="sigma", scale=1e4)]
    mean, sigma = datasheet.characteristics(rows, [run])[2:]
    assert cells(mean)[2:5] == ["-73.33 (ff_hot)", "-61.33", "-43.33 (ss_cold)"]
    assert cells(sigma)[2:5] == ["27.1 (ss_cold)", "41.2", "47.61 (ff_hot)"]


def test_statistic_needs_its_samples(tmp_path):
    folder = Path(shutil.copytree(OFFSETS, tmp_path / "run"))
    shutil.rmtree(folder / "spec/modulator_offset/tt_sample_3")
    run = Run("D", "offsets", folder, "signoff sim")
    with pytest.raises(DatasheetError):
        datasheet.characteristics([Row("Offset", "modulator_offset.offset_pct", "ppm FS", samples=3, config="offsets",
                                       statistic="mean")], [run])
    with pytest.raises(DatasheetError):
        datasheet.statistic({"tt_sample_1": 1.0}, "sigma")
    with pytest.raises(DatasheetError):
        datasheet.statistic({"tt_sample_1": 1.0, "tt_sample_2": 2.0}, "median")


def test_row_at_one_corner_has_no_typical():
    line = datasheet.characteristics([Row("OTA2 DC gain", "ota2.gain_db", "dB", corners=("ff_hot",))], [run_of(CASE)])[2]
    assert cells(line)[1:5] == ["ff_hot only", "62 (ff_hot)", "–", "62 (ff_hot)"]


def test_missing_corner_fails(folder):
    shutil.rmtree(folder / "spec/ota1/ss_cold")
    with pytest.raises(DatasheetError):
        datasheet.characteristics([Row("OTA1 DC gain", "ota1.gain_db", "dB")], [run_of(folder)])


def test_missing_sample_fails():
    with pytest.raises(DatasheetError):
        datasheet.characteristics([Row("Gain", "ota1.gain_db", "dB", corners=("tt",), samples=2)], [run_of(CASE)])


def test_two_runs_of_one_bench_fail():
    with pytest.raises(DatasheetError):
        datasheet.characteristics([Row("OTA1 DC gain", "ota1.gain_db", "dB")], [run_of(CASE), run_of(CASE, "B")])


def test_unknown_specification_row_fails():
    with pytest.raises(DatasheetError):
        datasheet.characteristics([Row("Gain", "ota1.gain_db", "dB", spec=("no_such_row",))], [run_of(CASE)])


def test_netlist_follows_the_run():
    run = run_of(CASE)
    assert datasheet.netlist("ota1", [run]) == "extracted"
    assert datasheet.netlist("ota2", [run]) == "schematic, switches extracted"
    assert datasheet.netlist("bias", [run]) == "schematic"
    assert datasheet.netlist("model", [run]) == "model"


def test_netlist_of_a_schematic_run(folder):
    (folder / "netlists/ota1.spice").rename(folder / "netlists/ota1.schematic.spice")
    (folder / "netlists/tg.spice").rename(folder / "netlists/tg.schematic.spice")
    assert datasheet.netlist("ota1", [run_of(folder)]) == "schematic"


# RESULTS
def test_results_take_the_worse_end_and_the_status():
    gain, noise = datasheet.results([("drivermonitor", "ota1_gain"), ("drivermonitor", "noise")], [run_of(CASE)])[2:]
    assert cells(gain)[1:4] == ["≥ 60 dB", "61.25 dB", "ff_hot"]
    assert cells(gain)[5] == "met"
    assert cells(noise)[1:4] == ["≤ 35 uV", "15.26 uV", "ff_hot"]
    assert cells(noise)[5] == "not judged in run A"


def test_results_of_a_figure_printed_twice():
    line = datasheet.results([("drivermonitor", "wake_from_rails")], [run_of(CASE)])[2]
    assert cells(line)[2:4] == ["9.16 us", "tt"]


def test_direction_needs_one_limit():
    assert datasheet.direction({"name": "a", "min": 1}) is min
    assert datasheet.direction({"name": "a", "max": 1}) is max
    with pytest.raises(DatasheetError):
        datasheet.direction({"name": "a", "min": 1, "max": 2})


# COLUMNS AND BLOCKS
def test_columns_are_read_by_name():
    data = datasheet.read_columns(CASE / "spec/ota1/tt/loop_gain_hold.txt", ["frequency", "tph"])
    assert data["frequency"] == [100, 1e6, 1e7]
    assert data["tph"] == [-90, -95, -110]


@pytest.mark.parametrize("text", ["", " frequency tdb\n 1 2\n", " frequency tdb tph\n 1 2 3\n 2 x 3\n",
                                  " frequency tdb tph\n 1 2 3\n 2 3\n", " frequency tdb tph\n 1 2 3\n 2 nan 3\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_columns(path, ["frequency", "tdb", "tph"])


def test_block_is_replaced_between_its_markers(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("head\n<!-- table begin -->\nold\n<!-- table end -->\ntail\n")
    datasheet.replace_block(path, "table", ["new", "lines"])
    assert path.read_text() == "head\n<!-- table begin -->\nnew\nlines\n<!-- table end -->\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", "<!-- table end -->\n<!-- table begin -->\n",
                                  "<!-- table begin -->\n<!-- table begin -->\n<!-- table end -->\n"])
def test_block_without_its_markers_fails(tmp_path, text):
    path = tmp_path / "sheet.md"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.replace_block(path, "table", ["new"])


def test_main_fails_on_a_folder_that_is_no_run(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.main(["--run", "A", "drivermonitor", str(tmp_path), "signoff sim"])


def test_runs_take_their_notes_and_refuse_repeated_keys():
    runs = datasheet.parse_runs([["A", "drivermonitor", "x", "signoff run"], ["B", "integrator1", "y", "signoff sim"]],
                                [["B", "before the layout change"]])
    assert [run.note for run in runs] == ["", "before the layout change"]
    with pytest.raises(DatasheetError):
        datasheet.parse_runs([["A", "drivermonitor", "x", "a"], ["A", "drivermonitor", "y", "b"]], [])
    with pytest.raises(DatasheetError):
        datasheet.parse_runs([["A", "drivermonitor", "x", "a"]], [["C", "no such run"]])


def test_ties_name_every_place():
    assert datasheet.where({"tt": 1.0, "ss_cold": 2.0, "ff_hot": 1.0}, 1.0) == "tt, ff_hot"
    assert datasheet.where({"tt": 1.0, "ss_cold": 1.0, "ff_hot": 1.0}, 1.0) == "all"
    assert datasheet.where({"ff_hot": 3.0}, 3.0) == "ff_hot"


def test_limit_names_its_corners_and_stretch():
    limits = datasheet.spec_rows("drivermonitor")
    assert datasheet.limit_text(limits["pd_current"]) == "≤ 100 nA at ff_hot"
    assert datasheet.limit_text(limits["wake_stretch"]) == "≤ 10 us (stretch)"
    assert datasheet.limit_text(limits["ota1_gain"]) == "≥ 60 dB"


def test_results_follow_the_rows_of_the_characteristics():
    rows = [Row("a", "modulator.wake_us", "us", spec=("wake", "wake_stretch")), Row("b", "ota1.gain_db", "dB"),
            Row("c", "integrator1.settle_error_pct", "%", config="integrator1", spec=("settling",)),
            Row("d", "modulator.wake_us", "us", spec=("wake",))]
    assert datasheet.result_entries(rows) == [("drivermonitor", "wake"), ("drivermonitor", "wake_stretch"),
                                              ("integrator1", "settling")]
