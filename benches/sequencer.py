#!/usr/bin/env python3
import argparse
import os
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import icarus  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TESTBENCH = ROOT / "benches/sequencer_tb.sv"

# The kit's cells are simulated as their functional models with a 1 ns delay on each flop,
# which keeps the flops of a gate netlist from racing each other at a clock edge.
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
# The decimator's RTL beside each, whose data_valid clears the overload flag
NETLISTS = {
    "rtl": ([ROOT / "rtl/sequencer.sv", ROOT / "rtl/decimator.sv"], []),
    "gates": ([ROOT / "build/sequencer/sequencer.v", ROOT / "rtl/decimator.sv", *KIT_MODELS], KIT_DEFINES),
}
SUMMARY = ["cycles", "wakeups", "glitches", "stopped_waking", "stopped_converting", "crossings", "overloads",
           "recoveries", "overloads_cleared_by_pd", "changes_converting", "changes_in_reset", "changes_powered_down",
           "second_order_runs", "levels_converted", "mismatch_cycles", "reset_unknowns"]
CYCLES = 100000

# Least coverage of one run, so that a short or broken run cannot pass. levels_converted is
# every (mode, level) pair of the testbench's inputs.
LEAST = {"wakeups": 150, "glitches": 50, "stopped_waking": 20, "stopped_converting": 100, "crossings": 20,
         "overloads": 60, "recoveries": 10, "overloads_cleared_by_pd": 5, "changes_converting": 10,
         "changes_in_reset": 5, "changes_powered_down": 60, "second_order_runs": 10, "levels_converted": 78}

# THIRD-ORDER LOOP
# The testbench's third-order loop, in units of full scale: y = sgn(2 x + 7 v1 + 9 v2 + 5 v3),
# v1' = v1 + b (x - y), v2' = v2 + b v1, v3' = v3 + b v2, with b = 1/4.
B3 = 0.25
WEIGHTS3 = (2.0, 7.0, 9.0, 5.0)


def third_order(x):
    """Decisions (+-1) of the ideal third-order loop from zero states."""
    v1 = v2 = v3 = 0.0
    y = np.empty(len(x))
    for n, sample in enumerate(np.asarray(x, dtype=float)):
        total = WEIGHTS3[0] * sample + WEIGHTS3[1] * v1 + WEIGHTS3[2] * v2 + WEIGHTS3[3] * v3
        y[n] = 1.0 if total >= 0 else -1.0
        v1, v2, v3 = v1 + B3 * (sample - y[n]), v2 + B3 * v1, v3 + B3 * v2
    return y


def trace_stretches(text):
    """(third, x, y) of each stretch of decisions that the testbench's loop took out of reset in
    one mode, from its TRACE lines (held, third, x as IEEE bits, decision)."""
    stretches, previous = [], None
    for line in text.splitlines():
        if not line.startswith("TRACE"):
            continue
        words = line.split()
        if len(words) != 5 or any(word not in ("0", "1") for word in words[1:3] + words[4:]) or len(words[3]) != 16:
            raise ValueError(f"unreadable trace line: {line}")
        held, third = words[1] == "1", words[2] == "1"
        if not held:
            if previous != (False, third):
                stretches.append((third, [], []))
            stretches[-1][1].append(struct.unpack(">d", bytes.fromhex(words[3]))[0])
            stretches[-1][2].append(1.0 if words[4] == "1" else -1.0)
        previous = (held, third)
    if not stretches:
        raise ValueError("no trace of the loop")
    return [(third, np.array(x), np.array(y)) for third, x, y in stretches]


def summary(text):
    return icarus.summary(text, SUMMARY)


def coverage_gaps(counts, cycles):
    """Parts of the stimulus that a run exercised too little."""
    gaps = [f"{name} {counts[name]} < {least}" for name, least in LEAST.items() if counts[name] < least]
    if counts["cycles"] < cycles:
        gaps.append(f"cycles {counts['cycles']} < {cycles}")
    return gaps


def simulate(name, folder, cycles, seeds, sources, defines, least=True):
    """Counts of one testbench run of the netlist in sources, refused when short of its
    stimulus unless least is False."""
    text = icarus.run(name, folder, TESTBENCH, sources, defines,
                      [f"+cycles={cycles}", f"+input_seed={seeds[0]}", f"+pd_seed={seeds[1]}"])
    counts = summary(text)
    if least and (gaps := coverage_gaps(counts, cycles)):
        raise RuntimeError(f"the {name} run is short of its stimulus: {', '.join(gaps)}")
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles of each run")
    parser.add_argument("--seeds", type=int, nargs=2, default=[1, 2], help="seeds of the inputs and of pd")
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
