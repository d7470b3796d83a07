#!/usr/bin/env python3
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
from benches import sequencer  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/sky130hd/sequencer/base"
LOGS = WORK / "logs/sky130hd/sequencer/base"
NETLIST = ROOT / "build/sequencer/sequencer.v"
SDC = ROOT / "flow/sequencer.sdc"
MINUTES = 15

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
puts "SECTION end"
"""


def timing_script(odb, spef):
    libraries = "\n".join(f"read_liberty -corner {corner} {path}" for corner, path in CORNERS.items())
    reports = "\n".join(
        f'puts "SECTION {check} {corner}"\n'
        f"report_checks -path_delay {delay} -scenes {corner} -format slack_only -digits 4"
        for corner in CORNERS for check, delay in (("setup", "max"), ("hold", "min")))
    return TIMING.format(corners=" ".join(CORNERS), libraries=libraries, odb=odb, sdc=SDC, spef=spef, reports=reports)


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
    figures["electrical_violations"] = sum(1 for line in parts["electrical"] if "(VIOLATED)" in line)
    return figures


def route_violations(metrics):
    """Violations left by detailed routing, from the route step's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"{key} missing from the route metrics")
    return int(metrics[key])


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    home = WORK / "home"
    home.mkdir()
    tools = {name: shutil.which(name) for name in ("openroad", "yosys", "klayout")}
    if missing := [name for name, path in tools.items() if not path]:
        raise RuntimeError(f"missing tool: {', '.join(missing)}")
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={WORK}",
               "NUM_CORES=2", f"OPENROAD_EXE={tools['openroad']}", f"YOSYS_EXE={tools['yosys']}", "finish"]
    # KLayout keeps its settings under HOME, so the flow gets a home of its own in the build.
    environment = os.environ | {"HOME": str(home)}
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=MINUTES * 60)
    if done.returncode != 0:
        raise RuntimeError(f"the flow failed, see {WORK / 'make.log'}")
    if not filecmp.cmp(NETLIST, RESULTS / "1_2_yosys.v", shallow=False):
        raise RuntimeError("the flow did not take build/sequencer/sequencer.v as its netlist")


def main():
    try:
        if not NETLIST.is_file():
            raise RuntimeError(f"{NETLIST} is missing: run make sequencer")
        run_flow()
        script = WORK / "timing.tcl"
        script.write_text(timing_script(RESULTS / "6_final.odb", RESULTS / "6_final.spef"))
        session = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                                 timeout=300)
        (WORK / "timing.log").write_text(session.stdout + session.stderr)
        if session.returncode != 0:
            raise RuntimeError(f"the timing session failed, see {WORK / 'timing.log'}")
        figures = read_timing(session.stdout)
        figures["route_violations"] = route_violations(json.loads((LOGS / "5_2_route.json").read_text()))

        # The routed netlist must still pass the sequencer's own testbench.
        folder = WORK / "testbench"
        folder.mkdir()
        counts = sequencer.simulate("routed", folder, 50000, [1, 2], [RESULTS / "6_final.v", *sequencer.KIT_MODELS],
                                    sequencer.KIT_DEFINES)
        figures["routed_failures"] = counts["mismatch_cycles"] + counts["reset_unknowns"]
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired, json.JSONDecodeError) as error:
        sys.exit(f"flow: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if figures["constraint_warnings"] or figures["routed_failures"]:
        sys.exit(f"flow: see {WORK / 'timing.log'} and the routed testbench run")


if __name__ == "__main__":
    main()
