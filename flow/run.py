#!/usr/bin/env python3
import argparse
import filecmp
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import decimator, sequencer  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
VOLTS = {"slow": 1.60, "fast": 1.95}
MINUTES = 15

# FLOORPLANS
# The sequencer's 100 cells (1,050 um2) sit in a 60 um core, wide enough for one met4 and one
# met5 strap of the stock grid.
FLOORPLANS = {
    "sequencer": {"DIE_AREA": "0 0 70 70", "CORE_AREA": "5 5 65 65", "PLACE_DENSITY": "0.5"},
    "decimator": {"CORE_UTILIZATION": "40", "PLACE_DENSITY": "0.5"},
}

# POWER
# Input activity of a steady conversion, in toggles a clock cycle: the loop's decision and bs
# change on about half the cycles, and pd, order3 and valid hold.
ACTIVITY = {
    "sequencer": {"decision": 0.5, "pd": 0.0, "order3": 0.0, "word": 0.0},
    "decimator": {"bs": 0.5, "valid": 0.0},
}

# pd has no input delay on purpose (a max delay bounds it), so check_setup leaves that test out.
TIMING = """define_corners {corners}
{libraries}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "SECTION constraints"
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks
{reports}
puts "SECTION electrical"
report_check_types -violators -max_slew -max_capacitance -max_fanout -min_pulse_width
{activity}
{power}
puts "SECTION end"
"""

ELECTRICAL_HEADINGS = {"max slew", "max capacitance", "max fanout", "min pulse width"}


class Design:
    def __init__(self, name):
        if name not in FLOORPLANS:
            raise RuntimeError(f"no floorplan for {name}")
        self.name = name
        self.netlist = ROOT / f"build/{name}/{name}.v"
        self.routed = ROOT / f"build/{name}/{name}_routed.v"
        self.sdc = ROOT / f"flow/{name}.sdc"
        self.work = ROOT / f"build/flow/{name}"
        self.results = self.work / f"results/sky130hd/{name}/base"
        self.logs = self.work / f"logs/sky130hd/{name}/base"


def timing_script(odb, spef, sdc, activity):
    libraries = "\n".join(f"read_liberty -corner {corner} {path}" for corner, path in CORNERS.items())
    reports = "\n".join(
        f'puts "SECTION {check} {corner}"\n'
        f"report_checks -path_delay {delay} -scenes {corner} -format slack_only -digits 4"
        for corner in CORNERS for check, delay in (("setup", "max"), ("hold", "min")))
    power = "\n".join(f'puts "SECTION power {corner}"\nreport_power -corner {corner} -digits 8' for corner in CORNERS)
    inputs = "\n".join(f"set_power_activity -input_ports {port} -activity {value}" for port, value in activity.items())
    return TIMING.format(corners=" ".join(CORNERS), libraries=libraries, odb=odb, sdc=sdc, spef=spef, reports=reports,
                         activity=inputs, power=power)


def sections(text):
    """Lines of the timing session's output under each SECTION marker."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("SECTION "):
            current = line[len("SECTION "):].strip()
            if current in found:
                raise ValueError(f"section {current} twice")
            found[current] = []
        elif current is not None and line.strip():
            found[current].append(line.strip())
    if "end" not in found:
        raise ValueError("the timing session stopped early")
    return found


def worst_slack(lines):
    """Worst slack of an OpenSTA slack_only report, over its path groups."""
    slacks = []
    for line in lines:
        if line.startswith("Group") or set(line) <= {"-"}:
            continue
        match = re.fullmatch(r"(.+?)\s+(-?\d+\.\d+)", line)
        if not match:
            raise ValueError(f"unread slack line: {line}")
        slacks.append(float(match[2]))
    if not slacks:
        raise ValueError("no timed path")
    return min(slacks)


def electrical_violations(lines):
    """Violating pins of report_check_types -violators. Every line must be a heading, a table
    header or a violation, so that a changed report cannot read as zero."""
    count = 0
    for line in lines:
        if line in ELECTRICAL_HEADINGS or line.startswith("Pin ") or set(line) <= {"-"}:
            continue
        if not re.fullmatch(r"\S+(\s+-?\d+(\.\d+)?)+\s+\(VIOLATED\)", line):
            raise ValueError(f"unread electrical line: {line}")
        count += 1
    return count


def total_power(lines):
    """Total power (W) of an OpenSTA report_power."""
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise ValueError("no single Total line in the power report")
    numbers = totals[0].split()[1:]
    if len(numbers) < 4:
        raise ValueError(f"unread power line: {totals[0]}")
    return float(numbers[3])


def read_timing(text):
    parts = sections(text)
    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            key = f"{check} {corner}"
            if key not in parts:
                raise ValueError(f"no {key} report")
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(parts[key])
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    for name in ("constraints", "electrical"):
        if name not in parts:
            raise ValueError(f"no {name} report")
    figures["constraint_warnings"] = len(parts["constraints"])
    figures["electrical_violations"] = electrical_violations(parts["electrical"])
    for corner in CORNERS:
        if f"power {corner}" not in parts:
            raise ValueError(f"no power {corner} report")
        figures[f"vddd_current_{corner}_ua"] = total_power(parts[f"power {corner}"]) / VOLTS[corner] * 1e6
    figures["vddd_current_ua"] = max(figures[f"vddd_current_{corner}_ua"] for corner in CORNERS)
    return figures


def route_violations(metrics):
    """Violations left by detailed routing, from the route step's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"{key} missing from the route metrics")
    return int(metrics[key])


def cell_count(text):
    """Cell instances of a routed netlist, buffers included."""
    if not re.search(r"\bmodule\s+\w+", text) or "endmodule" not in text:
        raise ValueError("not a netlist")
    count = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", text, re.M))
    if count == 0:
        raise ValueError("no cell instances")
    return count


def route(design):
    """Places and routes the design's Yosys netlist with the stock flow."""
    if not design.netlist.is_file():
        raise RuntimeError(f"{design.netlist} is missing")
    shutil.rmtree(design.work, ignore_errors=True)
    design.work.mkdir(parents=True)
    home = design.work / "home"
    home.mkdir()
    tools = {name: shutil.which(name) for name in ("openroad", "yosys", "klayout")}
    if missing := [name for name, path in tools.items() if not path]:
        raise RuntimeError(f"missing tool: {', '.join(missing)}")
    floorplan = [f"{key}={value}" for key, value in FLOORPLANS[design.name].items()]
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"DESIGN={design.name}",
               *floorplan, f"WORK_HOME={design.work}", "NUM_CORES=2", f"OPENROAD_EXE={tools['openroad']}",
               f"YOSYS_EXE={tools['yosys']}", "finish"]
    # KLayout keeps its settings under HOME, so the flow gets a home of its own in the build.
    environment = os.environ | {"HOME": str(home)}
    with open(design.work / "make.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=MINUTES * 60)
    if done.returncode != 0:
        raise RuntimeError(f"the flow failed, see {design.work / 'make.log'}")
    if not filecmp.cmp(design.netlist, design.results / "1_2_yosys.v", shallow=False):
        raise RuntimeError(f"the flow did not take {design.netlist} as its netlist")
    shutil.copyfile(design.results / "6_final.v", design.routed)


def routed_failures(design, folder):
    """Failures of the design's own testbench on its routed netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = [design.routed, *sequencer.KIT_MODELS]
    if design.name == "sequencer":
        counts = sequencer.simulate("routed", folder, sequencer.CYCLES, [1, 2], [*netlist, ROOT / "rtl/decimator.sv"],
                                    sequencer.KIT_DEFINES)
        return counts["mismatch_cycles"] + counts["reset_unknowns"]
    if design.name == "decimator":
        decimator.write_stimulus(folder, 60000, [1, 2])
        counts = decimator.simulate("routed", folder, 60000, netlist, sequencer.KIT_DEFINES)
        return sum(counts[key] for key in decimator.FAILURES)
    raise RuntimeError(f"no testbench for {design.name}")


def check(design, folder):
    """Figures of the routed design: timing at both corners, violations, cells and power."""
    for path in (design.routed, design.results / "6_final.odb", design.results / "6_final.spef"):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make {design.name}")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "timing.tcl"
    script.write_text(timing_script(design.results / "6_final.odb", design.results / "6_final.spef", design.sdc,
                                    ACTIVITY[design.name]))
    session = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    (folder / "timing.log").write_text(session.stdout + session.stderr)
    if session.returncode != 0:
        raise RuntimeError(f"the timing session failed, see {folder / 'timing.log'}")
    figures = read_timing(session.stdout)
    figures["route_violations"] = route_violations(json.loads((design.logs / "5_2_route.json").read_text()))
    figures["cells"] = cell_count(design.routed.read_text())
    figures["routed_failures"] = routed_failures(design, folder / "testbench")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["route", "check"])
    parser.add_argument("design", choices=sorted(FLOORPLANS))
    args = parser.parse_args()
    try:
        design = Design(args.design)
        if args.step == "route":
            route(design)
            return
        folder = Path(os.environ.get("SIGNOFF_DIR", design.work / "check"))
        figures = check(design, folder)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired, json.JSONDecodeError) as error:
        sys.exit(f"flow: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if figures["constraint_warnings"] or figures["routed_failures"]:
        sys.exit(f"flow: see {folder / 'timing.log'} and the routed testbench run")


if __name__ == "__main__":
    main()
