#!/usr/bin/env python3
import argparse
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
DASH = "–"


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    label: str
    figure: str                  # BENCH.NAME as the bench prints it
    unit: str
    conditions: str = ""
    corners: tuple = CORNERS
    samples: int = 0             # mismatch samples at each corner, in place of the nominal run
    spec: tuple = ()             # rows of the specification that judge this figure
    config: str = "drivermonitor"
    several: object = None       # min or max, for a figure printed more than once in a run
    statistic: str = ""          # mean or sigma over the samples of each corner, in place of each sample
    scale: float = 1.0           # from the unit printed to the row's unit


# ELECTRICAL CHARACTERISTICS
ROWS = [
    Row("Analog supply current, converting", "modulator.ivdda_ua", "uA", "0.3 FS DC input", spec=("active_current",)),
    Row("Analog supply current, power-down", "pd.ipd_na", "nA", "settled after a long power-down, clk running",
        corners=("ff_hot",), spec=("pd_current",)),
    Row("Wake-up, pd release to first valid bit", "modulator.wake_us", "us", "after 5 us of power-down",
        spec=("wake", "wake_stretch")),
    Row("Flagged bits before the loop obeys its equations", "modulator.early_valid_bits", "bits", "",
        spec=("valid_not_early",)),
    Row("Edges where bs differs from the decision", "modulator.retime_errors", "edges", "rising clk edges after the pd release",
        spec=("retiming",)),
    Row("Wake-up, OTA2 outputs starting at vss and at vdda", "wake_rails.wake_us", "us", "worse of the two",
        spec=("wake_from_rails",), several=max),
    Row("Flagged bits before the loop obeys its equations, same wake-ups", "wake_rails.early_valid_bits", "bits",
        "worse of the two", spec=("rails_valid_not_early",), several=max),
    Row("Edges where bs differs from the decision, same wake-ups", "wake_rails.retime_errors", "edges", "worse of the two",
        spec=("rails_retiming",), several=max),
    Row("DC error, 256-bit mean after wake-up", "modulator.dc_error_pct", "% FS", "0.3 FS DC input",
        spec=("function_typ", "function")),
    Row("Input-referred in-band noise, rms", "noise.noise_uv", "uV", "estimate from .noise and sampled-noise terms",
        spec=("noise",)),
    Row("Switch part of the noise", "noise.switch_noise_uv", "uV", "estimate"),
    Row("Op-amp part of the noise", "noise.opamp_noise_uv", "uV", "estimate"),
    Row("Integrator 1 settling error at 400 ns", "integrator1.settle_error_pct", "%", "in the loop bench",
        spec=("settling",)),
    Row("Integrator 1 settling error at 400 ns, mismatch", "integrator1.settle_error_pct", "%", "10 samples at tt",
        corners=("tt",), samples=10, spec=("settling_mismatch",)),
    Row("Integrator 1 settling error at 400 ns, drawn integrator 1 alone", "integrator1.settle_error_pct", "%",
        "integrator 1 configuration", config="integrator1", spec=("settling",)),
    Row("Integrator 1 static error against Cs/Cf", "integrator1.static_error_pct", "%", "held φ2"),
    Row("OTA1 DC gain", "ota1.gain_db", "dB", "worst network, at 100 Hz", spec=("ota1_gain",)),
    Row("OTA1 gain at the swing edge", "ota1.gain_swing_db", "dB", "0.5 V differential, worse edge, at 100 Hz",
        spec=("ota1_gain_swing",)),
    Row("OTA1 loop unity-gain frequency", "ota1.ugf_int_mhz", "MHz", "integrating network (φ2)"),
    Row("OTA1 phase margin", "ota1.pm_deg", "deg", "worst of hold, integrate, reset", spec=("ota1_pm",)),
    Row("OTA1 CM loop phase margin", "ota1.cm_pm_deg", "deg", "worst phase", spec=("ota1_cm_pm",)),
    Row("OTA1 supply current", "ota1.idd_ua", "uA", "operating point"),
    Row("OTA2 DC gain", "ota2.gain_db", "dB"),
    Row("OTA2 phase margin", "ota2.pm_deg", "deg", "worst of hold, integrate, reset", spec=("ota2_pm",)),
    Row("OTA2 CM loop phase margin", "ota2.cm_pm_deg", "deg", "worst phase", spec=("ota2_cm_pm",)),
    Row("Comparator decision for 1 mV, slower sign", "comparator.t_decide_ns", "ns", "from the strobe"),
    Row("Switch on-resistance at 0.9 V", "switch.ron_900", "Ω", "transmission gate, mid-rail"),
    Row("Bias start-up to 95% of its current", "bias.start_us", "us", "worse of pd release and supply ramp",
        spec=("bias_start",)),
    Row("Bias start-up, mismatch", "bias.start_us", "us", "20 samples at tt", corners=("tt",), samples=20,
        spec=("bias_start_mismatch",)),
    Row("OTA1 bias current", "bias.ib1_ua", "uA", "ib1 output of the bias cell"),
    Row("SNDR in 4 kHz", "model.sndr_db", "dB", "-6 dBFS sine, 2^16 samples, worst of 8 noise seeds",
        spec=("sndr", "sndr_stretch")),
    Row("SNDR in 4 kHz, mean of the seeds", "model.sndr_mean_db", "dB", "-6 dBFS sine, 8 noise seeds"),
    Row("Quantization noise in 4 kHz", "model.quantization_uv", "uV", "-6 dBFS sine"),
    Row("Distortion in 4 kHz", "model.distortion_uv", "uV", "-6 dBFS sine, harmonics locked to the tone"),
    Row("Switch noise in 4 kHz, both integrators", "model.switch_noise_uv", "uV", "sampled-noise terms"),
    Row("Op-amp noise in 4 kHz, both integrators", "model.opamp_noise_uv", "uV", "sampled-noise terms"),
    Row("SNDR in 4 kHz, third-order mode", "model.sndr3_db", "dB", "-6 dBFS sine, 2^16 samples, worst of 8 noise seeds",
        spec=("sndr3",)),
    Row("Largest stable DC input, third-order mode", "model.stable_dc3_fs", "FS",
        "either sign, 0.01 FS steps, no overload in 16,384 cycles", spec=("stable_dc3",)),
    Row("SNR of the words, -6 dBFS", "model.word_snr_db", "dB", "1,024 words through the sinc3 decimator"),
    Row("SNR of the words, -6 dBFS, third-order mode", "model.word_snr3_db", "dB", "1,024 words through the sinc3 decimator"),
    Row("DC offset, input-referred, untrimmed, mean", "modulator_offset.offset_pct", "ppm FS",
        "3 fixed-seed mismatch samples a corner (Offset)", samples=3, config="offsets", statistic="mean", scale=1e4),
    Row("DC offset, input-referred, untrimmed, sigma", "modulator_offset.offset_pct", "ppm FS",
        "the same samples", samples=3, config="offsets", statistic="sigma", scale=1e4),
    Row("DC gain error of the words", "model.dc_gain_error_ppm", "ppm FS",
        "line through 37 levels, -0.9 to 0.9 FS, 192 words each after wake-up; the record's floor, no gain error modelled"),
    Row("Residual of a level's mean word, rms", "model.dc_residual_rms_ppm", "ppm FS",
        "same 37 levels: the floor that 192 words leave on a level's mean"),
    Row("Integral nonlinearity of the words, DC", "model.dc_inl_ppm", "ppm FS",
        "largest of the 37 residuals, as the floor gives it; no nonlinearity modelled"),
    Row("Word noise, rms, least over the levels", "model.word_noise_least_lsb", "LSB",
        "each of the 37 levels about its own mean"),
    Row("Word noise, rms, median over the levels", "model.word_noise_median_lsb", "LSB", "same levels"),
    Row("Word noise, rms, greatest over the levels", "model.word_noise_greatest_lsb", "LSB",
        "same levels, quantization dominates"),
    Row("Level of the greatest word noise", "model.word_noise_greatest_at_fs", "FS", "same levels"),
    Row("Word noise, rms, thermal part alone", "model.word_noise_thermal_lsb", "LSB",
        "noise generators through the loop and the sinc3 weights"),
    Row("Levels at which the thermal part leads the word noise", "model.word_noise_thermal_led_levels", "levels",
        "of 37, word noise under sqrt(2) times the thermal part"),
    Row("Largest such level", "model.word_noise_thermal_led_within_fs", "FS", "size of the input"),
    Row("Model against transistors, 256-bit means", "modulator.mean_diff_pct", "% FS", "0.3 FS DC input",
        spec=("agreement",)),
    Row("Model's integrator 1 against v1 of the transistors", "modulator.model_tracks_v1_pct", "% FS",
        "largest difference over 256 cycles, fed x and the decisions", spec=("model_tracks_v1",)),
    Row("Model's integrator 2 against v2 of the transistors", "modulator.model_tracks_v2_pct", "% FS",
        "largest difference over 256 cycles, fed v1", spec=("model_tracks_v2",)),
    Row("b1 fitted to the transistors against the model's", "modulator.b1_fit_error_pct", "%", "256 cycles",
        spec=("b1_fit",)),
    Row("b2 fitted to the transistors against the model's", "modulator.b2_fit_error_pct", "%", "256 cycles",
        spec=("b2_fit",)),
    Row("Analog supply current, converting, third-order mode", "modulator.third_ivdda_ua", "uA", "0.3 FS DC input",
        spec=("active_current3",)),
    Row("Wake-up, pd release to first valid bit, third-order mode", "modulator.third_wake_us", "us", "after 5 us of power-down",
        spec=("wake3",)),
    Row("Flagged bits before the loop obeys its equations, third-order mode", "modulator.third_early_valid_bits", "bits", "",
        spec=("valid_not_early3",)),
    Row("Edges where bs differs from the decision, third-order mode", "modulator.third_retime_errors", "edges",
        "rising clk edges after the pd release", spec=("retiming3",)),
    Row("DC error, 256-bit mean after wake-up, third-order mode", "modulator.third_dc_error_pct", "% FS", "0.3 FS DC input",
        spec=("function3",)),
    Row("Model against transistors, 256-bit means, third-order mode", "modulator.third_mean_diff_pct", "% FS", "0.3 FS DC input",
        spec=("agreement3",)),
    Row("Model's integrator 1 against v1, third-order mode", "modulator.third_model_tracks_v1_pct", "% FS",
        "largest difference over 256 cycles", spec=("model_tracks_v1_3",)),
    Row("Model's integrator 2 against v2, third-order mode", "modulator.third_model_tracks_v2_pct", "% FS",
        "largest difference over 256 cycles", spec=("model_tracks_v2_3",)),
    Row("Model's integrator 3 against v3 of the transistors", "modulator.third_model_tracks_v3_pct", "% FS",
        "largest difference over 256 cycles, fed v2", spec=("model_tracks_v3",)),
    Row("b1 fitted to the transistors against the model's, third-order mode", "modulator.third_b1_fit_error_pct", "%",
        "256 cycles", spec=("b1_fit3",)),
    Row("b2 fitted to the transistors against the model's, third-order mode", "modulator.third_b2_fit_error_pct", "%",
        "256 cycles", spec=("b2_fit3",)),
    Row("b3 fitted to the transistors against the model's", "modulator.third_b3_fit_error_pct", "%", "256 cycles",
        spec=("b3_fit",)),
    Row("Overload flag rises, third-order mode", "overload.overload_rises", "times", "wake at 0.95 FS, step to 0.3 FS",
        corners=("tt",), spec=("overload_flag",)),
    Row("Cycles of valid low after an overload", "overload.valid_low_cycles", "cycles", "same run", corners=("tt",),
        spec=("overload_valid_low",)),
    Row("Largest integrator state after the overload's reset", "overload.reset_state_fs", "FS",
        "at the first flagged bit after it", corners=("tt",), spec=("overload_reset",)),
    Row("Flagged bits after the recovery before the loop obeys its equations", "overload.recovery_early_bits", "bits",
        "same run", corners=("tt",), spec=("overload_recovery",)),
    Row("Flagged bits from the overload on, an integrator beyond its swing", "overload.flagged_out_of_range_after", "bits",
        "same run", corners=("tt",), spec=("overload_flagged_out",)),
    Row("Flagged bits before the overload is detected, an integrator beyond its swing", "overload.flagged_out_of_range_before",
        "bits", "same run, the detector acts on the 32nd equal decision", corners=("tt",)),
    Row("Edges where bs differs from the decision, overload run", "overload.retime_errors", "edges", "same run",
        corners=("tt",), spec=("overload_retiming",)),
    Row("Sequencer cycles unlike the reference model, and unknown outputs after reset", "sequencer.failures", "cycles",
        "RTL and gate netlist", corners=("tt",), spec=("sequencer_bench",)),
    Row("Sequencer setup slack, routed", "flow.setup_slack_ns", "ns", "slow and fast Liberty, 5% derate",
        corners=("tt",), spec=("sequencer_setup",)),
    Row("Sequencer hold slack, routed", "flow.hold_slack_ns", "ns", "slow and fast Liberty, 5% derate",
        corners=("tt",), spec=("sequencer_hold",)),
    Row("Sequencer violations after detailed routing", "flow.route_violations", "", "", corners=("tt",),
        spec=("sequencer_route",)),
    Row("Sequencer slew, capacitance, fanout and pulse-width violations, routed", "flow.electrical_violations", "",
        "slow and fast Liberty", corners=("tt",), spec=("sequencer_electrical",)),
    Row("Reads unlike a restart after a 2 ns pd pulse", "pd_pulse.pulse_misses", "reads", "routed sequencer",
        spec=("pd_pulse_clears",)),
    Row("Decimator words unlike the reference model, and unknown outputs", "decimator.failures", "",
        "RTL and gate netlist", corners=("tt",), spec=("decimator_bench",)),
    Row("Decimator setup slack, routed", "decimator_flow.setup_slack_ns", "ns", "slow and fast Liberty, 5% derate",
        corners=("tt",), spec=("decimator_setup",)),
    Row("Decimator hold slack, routed", "decimator_flow.hold_slack_ns", "ns", "slow and fast Liberty, 5% derate",
        corners=("tt",), spec=("decimator_hold",)),
    Row("Decimator violations after detailed routing", "decimator_flow.route_violations", "", "", corners=("tt",),
        spec=("decimator_route",)),
    Row("Decimator slew, capacitance, fanout and pulse-width violations, routed", "decimator_flow.electrical_violations",
        "", "slow and fast Liberty", corners=("tt",), spec=("decimator_electrical",)),
    Row("Decimator cells, routed", "decimator_flow.cells", "", "buffers and clock tree included", corners=("tt",),
        spec=("decimator_cells",)),
    Row("Decimator VDDD current", "decimator_flow.vddd_current_ua", "uA", "1.024 MHz, steady conversion, worse Liberty corner",
        corners=("tt",), spec=("decimator_vddd_current",)),
]

# NETLISTS
# Drawn cells that each bench simulates. A bench in WHOLLY_DRAWN is marked extracted when all of them
# were; the others stay schematic with their extracted parts named.
DRAWN = {
    "ota1": ("ota1", "tg"),
    "integrator1": ("integrator1",),
    "switch": ("tg",),
    "noise": ("ota1", "tg"),
    "ota2": ("tg",),
    "pd": ("integrator1", "tg"),
    "modulator": ("integrator1", "tg"),
    "overload": ("integrator1", "tg"),
    "slice": ("integrator1", "tg"),
    "wake_rails": ("integrator1", "tg"),
    "modulator_offset": ("integrator1", "tg"),
}
WHOLLY_DRAWN = {"ota1", "integrator1", "switch"}
# Benches whose figures come from no transistor netlist
FIXED_NETLISTS = {"model": "model", "sequencer": "RTL and gates in Icarus", "flow": "routed",
                  "decimator": "RTL and gates in Icarus", "decimator_flow": "routed", "pd_pulse": "routed sequencer, kit cells"}
CELL_NAMES = {"integrator1": "integrator 1", "ota1": "OTA1", "tg": "switches"}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


# RUN FOLDERS
@dataclass(frozen=True)
class Run:
    key: str
    config: str
    folder: Path
    command: str
    note: str = ""

    def output(self, bench, place):
        """The log that a bench printed to at one corner or sample, or None."""
        base = self.folder / "spec" / bench / place
        for name in ("run.log", "command.log"):
            if (base / name).is_file():
                return base / name
        return None

    def extracted(self, cell):
        netlists = self.folder / "netlists"
        return (netlists / f"{cell}.spice").is_file() and not (netlists / f"{cell}.schematic.spice").is_file()


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures.setdefault(match[1], []).append(match[2])
    return figures


def read_figure(path, name, several=None):
    """The figure printed under name. A bench that prints it more than once needs several = min or max."""
    found = printed_figures(path.read_text(errors="replace")).get(name, [])
    if not found:
        raise DatasheetError(f"{path}: {name} was not printed")
    if len(found) > 1 and several is None:
        raise DatasheetError(f"{path}: {name} printed {len(found)} times")
    values = []
    for token in found:
        try:
            value = float(token)
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {token} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} = {token} is not finite")
        values.append(value)
    return several(values) if len(values) > 1 else values[0]


def read_columns(path, names):
    """Columns of a wrdata file that has the vector names in its first line."""
    if not path.is_file():
        raise DatasheetError(f"no data at {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = [[float(token) for token in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise DatasheetError(f"{path} holds a value that is not a number") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows) or not all(math.isfinite(value) for row in rows for value in row):
        raise DatasheetError(f"{path} is garbled")
    return {name: [row[header.index(name)] for row in rows] for name in names}


def places(corners, samples):
    if samples:
        return [f"{corner}_sample_{index}" for corner in corners for index in range(1, samples + 1)]
    return list(corners)


def statistic(values, name):
    """Mean or sigma over the samples of each corner, keyed by corner."""
    corners = dict.fromkeys(place.rsplit("_sample_", 1)[0] for place in values)
    found = {}
    for corner in corners:
        each = [value for place, value in values.items() if place.rsplit("_sample_", 1)[0] == corner]
        if name == "mean":
            found[corner] = sum(each) / len(each)
        elif name == "sigma" and len(each) > 1:
            mean = sum(each) / len(each)
            found[corner] = math.sqrt(sum((value - mean) ** 2 for value in each) / (len(each) - 1))
        else:
            raise DatasheetError(f"no {name or 'statistic'} of {len(each)} samples at {corner}")
    return found


def gather(runs, config, figure, corners, samples, several=None):
    """Figure at each corner or sample, and the runs that made them."""
    bench, name = figure.split(".", 1)
    values, used = {}, []
    for place in places(corners, samples):
        holders = [run for run in runs if run.config == config and run.output(bench, place)]
        if not holders:
            raise DatasheetError(f"no run of {config} holds bench {bench} at {place}")
        if len(holders) > 1:
            raise DatasheetError(f"runs {', '.join(run.key for run in holders)} both hold bench {bench} at {place}")
        run = holders[0]
        values[place] = read_figure(run.output(bench, place), name, several)
        if run not in used:
            used.append(run)
    return values, used


def netlist(bench, runs):
    if bench in FIXED_NETLISTS:
        return FIXED_NETLISTS[bench]
    labels = []
    for run in runs:
        drawn = DRAWN.get(bench, ())
        extracted = [cell for cell in drawn if run.extracted(cell)]
        if not extracted:
            label = "schematic"
        elif bench in WHOLLY_DRAWN and len(extracted) == len(drawn):
            label = "extracted"
        else:
            label = "schematic, " + " and ".join(CELL_NAMES[cell] for cell in extracted) + " extracted"
        if label not in labels:
            labels.append(label)
    return "; ".join(labels)


# LIMITS
def spec_rows(config):
    rows = {}
    for name in (f"signoff/{config}.limits.toml", f"signoff/{config}.toml"):
        path = ROOT / name
        if path.is_file():
            for row in tomllib.loads(path.read_text()).get("spec", []):
                rows[row["name"]] = row
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {fmt(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"≤ {fmt(row['max'])}{unit}")
    text = ", ".join(parts)
    if row.get("corners"):
        text += f" at {', '.join(row['corners'])}"
    return f"{text} (stretch)" if row.get("stretch") else text


def where(values, value):
    """Every corner or sample at which the figure takes this value."""
    tied = [place for place, each in values.items() if each == value]
    return "all" if len(tied) == len(values) > 1 else ", ".join(tied)


def direction(row):
    """The worse end of a row's figure: the least against a min, the greatest against a max."""
    if ("min" in row) == ("max" in row):
        raise DatasheetError(f"row {row['name']} needs exactly one of min and max")
    return min if "min" in row else max


# FORMATTING
def fmt(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    return f"{value:.4g}"


def run_keys(runs):
    return ", ".join(run.key for run in runs)


def characteristics(rows, runs):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Netlist | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        values, used = gather(runs, row.config, row.figure, row.corners, row.samples, row.several)
        if row.statistic:
            values = statistic(values, row.statistic)
        values = {place: value * row.scale for place, value in values.items()}
        low, high = min(values.values()), max(values.values())
        typical = fmt(values["tt"]) if "tt" in values else DASH
        limits = spec_rows(row.config)
        missing = [name for name in row.spec if name not in limits]
        if missing:
            raise DatasheetError(f"no row {', '.join(missing)} in signoff/{row.config}")
        texts = [limit_text(limits[name]) for name in row.spec]
        specification = ", ".join(dict.fromkeys(texts)) or DASH
        # Logic benches have no process corner, so their single run needs no label.
        bench = row.figure.split(".")[0]
        logic = bench in FIXED_NETLISTS and bench != "model"
        only = "" if row.corners == CORNERS or row.samples or logic else f"{', '.join(row.corners)} only"
        conditions = ", ".join(part for part in (row.conditions, only) if part) or DASH
        lines.append(f"| {row.label} | {conditions} | {fmt(low)} ({where(values, low)}) | {typical} | "
                     f"{fmt(high)} ({where(values, high)}) | {row.unit} | {specification} | {netlist(bench, used)} | "
                     f"{run_keys(used)} |")
    return lines


def statuses(runs, config, about):
    """The status that signoff wrote for a row in each run's spec/table.md."""
    found = []
    for run in runs:
        table = run.folder / "spec" / "table.md"
        status = f"not judged in run {run.key}"
        if table.is_file():
            for line in table.read_text().splitlines():
                cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
                if cells[0] == about:
                    status = cells[-1]
        if status not in found:
            found.append(status)
    return found


def result_entries(rows):
    """(configuration, row of the specification) for each row named in the characteristics, in their order."""
    return list(dict.fromkeys((row.config, name) for row in rows for name in row.spec))


def results(entries, runs):
    lines = ["| Row | Limit | Result | Worst at | Netlist | Status | Run |", "|---|---|---|---|---|---|---|"]
    for config, name in entries:
        limits = spec_rows(config)
        if name not in limits:
            raise DatasheetError(f"no row {name} in signoff/{config}")
        row = limits[name]
        # signoff runs mismatch samples at tt unless the row names its corners
        corners = tuple(row.get("corners", ("tt",) if row.get("samples") else CORNERS))
        pick = direction(row)
        values, used = gather(runs, config, row["figure"], corners, row.get("samples", 0), pick)
        value = pick(values.values())
        status = statuses(used, config, row["about"])
        unit = f" {row['unit']}" if row.get("unit") else ""
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['about']} | {limit_text(row)} | {fmt(value)}{unit} | {where(values, value)} | "
                     f"{netlist(bench, used)} | {'; '.join(status)} | {run_keys(used)} |")
    return lines


def run_table(runs):
    lines = ["| Run | Command | Date (UTC) | Note |", "|---|---|---|---|"]
    for run in runs:
        logs = list((run.folder / "spec").glob("*/*/*.log"))
        if not logs:
            raise DatasheetError(f"run {run.key} at {run.folder} holds no bench output")
        stamp = max(log.stat().st_mtime for log in logs)
        day = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
        lines.append(f"| {run.key} | `{run.command}` | {day} | {run.note or DASH} |")
    return lines


def parse_runs(specs, notes):
    keys = [key for key, *_ in specs]
    if len(set(keys)) != len(keys):
        raise DatasheetError(f"run keys {', '.join(keys)} repeat")
    unknown = [key for key, _ in notes if key not in keys]
    if unknown:
        raise DatasheetError(f"notes on runs {', '.join(unknown)} that are not given")
    text = dict(notes)
    return [Run(key, config, Path(folder), command, text.get(key, "")) for key, config, folder, command in specs]


# MARKED BLOCKS
def replace_block(path, marker, lines):
    begin, end = f"<!-- {marker} begin -->", f"<!-- {marker} end -->"
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path} needs one {begin} before one {end}")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    path.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the characteristics and results tables from signoff run folders.")
    parser.add_argument("--run", nargs=4, action="append", required=True, metavar=("KEY", "CONFIG", "FOLDER", "COMMAND"),
                        help="a signoff run folder, the configuration it ran and the command that made it")
    parser.add_argument("--note", nargs=2, action="append", default=[], metavar=("KEY", "TEXT"), help="a note on a run")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = parser.parse_args(argv)

    runs = parse_runs(args.run, args.note)
    for run in runs:
        if not (run.folder / "spec").is_dir():
            raise DatasheetError(f"run {run.key}: {run.folder} is not a signoff run folder")
    sheet = characteristics(ROWS, runs)
    readme = results(result_entries(ROWS), runs)
    key = run_table(runs)
    replace_block(args.datasheet, "characteristics", sheet + [""] + key)
    replace_block(args.readme, "results", readme + [""] + key)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
