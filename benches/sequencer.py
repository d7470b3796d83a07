#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import icarus  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TESTBENCH = ROOT / "benches/sequencer_tb.sv"

# The kit's cells are simulated as their functional models with a 1 ns delay on each flop,
# which keeps the flops of a gate netlist from racing each other at a clock edge.
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
NETLISTS = {
    "rtl": ([ROOT / "rtl/sequencer.sv"], []),
    "gates": ([ROOT / "build/sequencer/sequencer.v", *KIT_MODELS], KIT_DEFINES),
}
SUMMARY = ["cycles", "wakeups", "glitches", "stopped_waking", "stopped_converting", "mismatch_cycles", "reset_unknowns"]

# Least coverage of one run, so that a short or broken run cannot pass
LEAST = {"wakeups": 100, "glitches": 50, "stopped_waking": 20, "stopped_converting": 50}


def summary(text):
    return icarus.summary(text, SUMMARY)


def coverage_gaps(counts, cycles):
    """Parts of the stimulus that a run exercised too little."""
    gaps = [f"{name} {counts[name]} < {least}" for name, least in LEAST.items() if counts[name] < least]
    if counts["cycles"] < cycles:
        gaps.append(f"cycles {counts['cycles']} < {cycles}")
    return gaps


def simulate(name, folder, cycles, seeds, sources, defines):
    """Counts of one testbench run of the netlist in sources."""
    text = icarus.run(name, folder, TESTBENCH, sources, defines,
                      [f"+cycles={cycles}", f"+decision_seed={seeds[0]}", f"+pd_seed={seeds[1]}"])
    counts = summary(text)
    if gaps := coverage_gaps(counts, cycles):
        raise RuntimeError(f"the {name} run is short of its stimulus: {', '.join(gaps)}")
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=50000, help="clock cycles of each run")
    parser.add_argument("--seeds", type=int, nargs=2, default=[1, 2], help="seeds of the decisions and of pd")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq-run"))
    folder.mkdir(parents=True, exist_ok=True)

    failures = 0
    for name in NETLISTS:
        try:
            counts = simulate(name, folder, args.cycles, args.seeds, *NETLISTS[name])
        except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            sys.exit(f"sequencer: {error}")
        for key in ("cycles", "mismatch_cycles", "reset_unknowns"):
            print(f"{name}_{key} = {counts[key]}")
        failures += counts["mismatch_cycles"] + counts["reset_unknowns"]
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
