#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import blocks

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import figures, loop, measure, overload  # noqa: E402

PERIOD = 1 / loop.FS_HZ
PD_RELEASE = 5e-6
INPUT_FS = 0.3
# The overload run wakes beyond the third-order range and steps back inside while the loop is held
# in reset. The ideal loop overloads 41 flagged decisions after waking at 0.95 FS, near edge 48.
OVERLOAD_FS = 0.95
OVERLOAD_STEP_CYCLES = 60
# Gear integration is set in the configuration's [spice] options; doc/runtime.md has the step study.
MAX_STEP = 10e-9
# ngspice's own tolerances, and 1 fF from every node to ground: the kit's cell netlists carry no
# junction or wire capacitance, and on their bare internal nodes a flop flipped with its inputs held
# (doc/failures.md). Device bypass and looser tolerances upset the kit's flops too.
TOLERANCES = "cshunt=1e-15"
# The prefix of the third-order figures when both modes run side by side (--both-orders).
THIRD_PREFIX = "third_"
# How often the side-by-side runs are looked at, s
POLL_S = 1.0
BASE_COLUMNS = ["clk", "pd", "bs", "valid", "q", "v1p", "v1n", "v2p", "v2n"]
THIRD_COLUMNS = ["v3p", "v3n", "overload", "rst"]
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def columns_of(order):
    """Columns of the transient's table after time, with the VDDA current last."""
    return BASE_COLUMNS + (THIRD_COLUMNS if order == 3 else []) + ["ivdda"]


def probes(order):
    inner = {"q", "v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "rst"}
    return [f"v(xdm.{name})" if name in inner else ("ivdda" if name == "ivdda" else f"v({name})")
            for name in columns_of(order)]


def source(name, plus, minus, levels):
    """Differential input sources about 0.9 V with 100 ohm outputs. levels is a DC input in FS or
    a list of (time, FS) corners of a piecewise-linear input."""
    if isinstance(levels, (int, float)):
        half = levels * loop.FULL_SCALE_V / 2
        return (f"v{name}p {name}p_source 0 {0.9 + half:.6f}\nr{name}p {name}p_source {plus} 100\n"
                f"v{name}n {name}n_source 0 {0.9 - half:.6f}\nr{name}n {name}n_source {minus} 100")
    corners = [(time, level * loop.FULL_SCALE_V / 2) for time, level in levels]
    positive = " ".join(f"{time:.6e} {0.9 + half:.6f}" for time, half in corners)
    negative = " ".join(f"{time:.6e} {0.9 - half:.6f}" for time, half in corners)
    return (f"v{name}p {name}p_source 0 pwl({positive})\nr{name}p {name}p_source {plus} 100\n"
            f"v{name}n {name}n_source 0 pwl({negative})\nr{name}n {name}n_source {minus} 100")


def deck(header, netlist, stop, accounting, start, name, max_step, tolerances, levels=INPUT_FS, order=2):
    wanted = probes(order)
    return f"""* DriverMonitor conversion after wake-up
.include "{header}"
.include "{netlist}"
.include "{STD_CELLS}"
.include "{ROOT}/build/sequencer/sequencer.spice"
.include "{ROOT}/spice/drivermonitor.spice"
* KLU solves this 3,700-equation circuit about a quarter faster than the default sparse solver.
.option klu
{f".option {tolerances}" if tolerances.strip() else ""}
{".option acct" if accounting else ""}
{start}

* SUPPLIES AND REFERENCES
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vddd}}
vrefp refp_source 0 1.35
rrefp refp_source refp 10
vrefn refn_source 0 0.45
rrefn refn_source refn 10

* INPUT, 100 OHM SOURCES
{source("in", "vinp", "vinn", levels)}

* CLOCK, POWER-DOWN AND MODE, 1 NS EDGES
vclk clk_source 0 pulse(0 {{vddd}} {PERIOD / 2:.6e} 1n 1n {PERIOD / 2 - 1e-9:.6e} {PERIOD:.6e})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {{vddd}} {PD_RELEASE:.6e} {{vddd}} {PD_RELEASE + 1e-9:.6e} 0)
rpd pd_source pd 100
vorder3 order3_source 0 {"{vddd}" if order == 3 else "0"}
rorder3 order3_source order3 100

xdm vdda vddd 0 vinp vinn refp refn clk pd order3 bs valid overload drivermonitor

* DOWNSTREAM FLOP INPUTS
cbs bs 0 5f
cvalid valid 0 5f
coverload overload 0 5f

.control
save {' '.join(wanted[:-1])} i(vvdda)
tran 1n {stop:.6e} 0 {max_step:.3e}
let ivdda = -i(vvdda)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {name}.txt {' '.join(wanted)}
{"rusage all" if accounting else "rusage time"}
.endc
.end
"""


def read(path, order=2):
    names = columns_of(order)
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise ValueError(f"{path} does not hold {len(names) + 1} columns")
    return dict(zip(["time", *names], table.T))


def overload_figures(columns, conversion, vddd, release):
    """The first overload of a third-order run that wakes above the range and steps back inside."""
    middle = conversion.edges + PERIOD / 2
    flag = (measure.sample(columns["time"], columns["overload"], middle) > vddd / 2).astype(int)
    found = overload.recovery(conversion.valid, flag, measure.states(conversion, 3))
    if found.detected >= len(conversion.bits) - 1 or conversion.edges[found.detected] > release + OVERLOAD_STEP_CYCLES * PERIOD:
        raise ValueError("the loop did not overload before the input stepped back inside the range")
    recovered = dataclasses.replace(conversion, valid=np.where(np.arange(len(conversion.valid)) >= found.recovered,
                                                               conversion.valid, 0))
    wake, early = measure.wake(INPUT_FS, recovered, release, order=3)
    reset = columns["rst"][(columns["time"] > conversion.edges[found.detected] + PERIOD / 2)
                           & (columns["time"] < conversion.edges[found.recovered] - PERIOD)]
    return {
        "overload_rises": int(np.count_nonzero(np.diff(flag) == 1)),
        "overload_us": (conversion.edges[found.detected] - release) * 1e6,
        "valid_low_cycles": found.valid_low,
        "rst_held": int(len(reset) > 0 and reset.min() > vddd / 2),
        "recovery_us": wake * 1e6,
        "recovery_early_bits": early,
        "reset_state_fs": found.reset_state_fs,
        "flagged_out_of_range_before": found.flagged_out_before,
        "flagged_out_of_range_after": found.flagged_out_after,
    }


def run_side_by_side(folder, names):
    """Runs each deck as its own ngspice process, all at once, and returns each one's log text.
    Each process writes straight to its log, so a long printout never holds up another run."""
    processes = {}
    for name in names:
        with open(folder / f"{name}.log", "w") as log:
            processes[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT, text=True)
    logs = {}
    while len(logs) < len(processes):
        for name, process in processes.items():
            if name in logs or process.poll() is None:
                continue
            logs[name] = (folder / f"{name}.log").read_text()
            if process.returncode != 0 or "simulation(s) aborted" in logs[name] or "Timestep too small" in logs[name]:
                for other in processes.values():
                    if other.poll() is None:
                        other.kill()
                        other.wait()
                sys.exit(f"modulator: ngspice failed, see {folder / (name + '.log')}")
        if len(logs) < len(processes):
            time.sleep(POLL_S)
    return logs


def conversion_figures(folder, name, log, order, cycles, overload_run, blocks_run):
    """The figures of one run, in print order, as name and formatted value."""
    # RUN TIME, a benchmark for doc/runtime.md that no row reads
    analysis = re.search(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    if not analysis:
        sys.exit("modulator: ngspice printed no total analysis time")
    out = {"analysis_s": f"{float(analysis[1]):.1f}"}

    vddd = float(os.environ["SIGNOFF_VDDD"])
    columns = read(folder / f"{name}.txt", order)
    release = measure.crossings(columns["time"], columns["pd"], vddd / 2, rising=False)
    if len(release) != 1:
        sys.exit("modulator: pd does not fall exactly once")
    conversion = measure.conversion(columns, vddd, float(os.environ["SIGNOFF_VDD"]))
    wrong, edges = measure.retime_errors(columns["time"], columns["clk"], columns["q"], columns["bs"], vddd, release[0])
    if overload_run:
        try:
            found = overload_figures(columns, conversion, vddd, release[0])
        except ValueError as error:
            sys.exit(f"modulator: {error}")
        out.update((key, f"{value:.5g}") for key, value in found.items())
        out["retime_errors"] = f"{wrong}"
        return out

    wake, early = measure.wake(INPUT_FS, conversion, release[0], order=order)
    valid_rise = measure.crossings(columns["time"], columns["valid"], vddd / 2, rising=True)
    out["wake_us"] = f"{wake * 1e6:.4f}"
    out["valid_us"] = f"{(valid_rise[0] - release[0]) * 1e6:.4f}"
    out["early_valid_bits"] = f"{early}"
    out["retime_errors"] = f"{wrong}"
    out["retimed_edges"] = f"{edges}"
    if cycles < 256:
        return out

    error, window = measure.dc_error_pct(INPUT_FS, conversion)
    np.savetxt(folder / f"{name}_bits.txt", window, fmt="%+d")
    start = conversion.edges[np.flatnonzero(conversion.valid)[0]]
    converting = columns["time"] >= start
    current = np.trapezoid(columns["ivdda"][converting], columns["time"][converting]) / (columns["time"][-1] - start)
    out["bit_mean"] = f"{window.mean():.5f}"
    out["dc_error_pct"] = f"{error:.4f}"
    out["ivdda_ua"] = f"{current * 1e6:.3f}"

    # MODEL OVER THE SAME WINDOW
    found = blocks_run.result()
    bits, *states = measure.window(conversion, order=order)
    third = {"v3": states[2], "third": found.third} if order == 3 else {}
    trip = found.offset3 if order == 3 else found.offset
    for key, value in figures.against_transistors(INPUT_FS, bits, states[0], states[1], found.first, found.second, trip,
                                                  **third).items():
        out[key] = f"{value:.5g}"
    for number, state in enumerate(states, 1):
        out[f"model_start_v{number}_fs"] = f"{state[0]:.4g}"
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=270, help="clock cycles after the power-down release")
    parser.add_argument("--order", type=int, choices=(2, 3), default=2, help="loop order, set by the order3 pin")
    parser.add_argument("--both-orders", action="store_true",
                        help="run second- and third-order mode side by side on one set of block figures; "
                             f"the third-order figures are printed under the prefix {THIRD_PREFIX}")
    parser.add_argument("--overload", action="store_true",
                        help=f"wake at {OVERLOAD_FS} FS and step to {INPUT_FS} FS {OVERLOAD_STEP_CYCLES} cycles after the release")
    parser.add_argument("--accounting", action="store_true", help="print ngspice's run statistics and no figures")
    parser.add_argument("--v2-start", choices=["free", "vss", "vdda"], default="free",
                        help="start OTA2's outputs at a rail in power-down, as leakage leaves them after a long one")
    parser.add_argument("--name", default="transient", help="file names of this run in the run folder")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step of the transient, s")
    parser.add_argument("--tolerances", default=TOLERANCES, help="ngspice options beside the solver, empty for strict")
    args = parser.parse_args()
    if args.overload and args.order != 3:
        parser.error("the overload run is a third-order one")
    if args.both_orders and (args.overload or args.order != 2 or args.accounting):
        parser.error("--both-orders runs the two modes at 0.3 FS, with no --order, --overload or --accounting")
    folder = Path(os.environ["SIGNOFF_DIR"])
    stop = PD_RELEASE + args.cycles * PERIOD
    rail = {"free": None, "vss": "0", "vdda": "{vdd}"}[args.v2_start]
    start = f".ic v(xdm.v2p)={rail} v(xdm.v2n)={rail}" if rail else ""
    step = PD_RELEASE + OVERLOAD_STEP_CYCLES * PERIOD
    levels = [(0, OVERLOAD_FS), (step, OVERLOAD_FS), (step + 1e-9, INPUT_FS)] if args.overload else INPUT_FS
    # run name, loop order and prefix of its figures
    runs = [(args.name, args.order, "")] + ([(args.name + "3", 3, THIRD_PREFIX)] if args.both_orders else [])
    for name, order, _ in runs:
        (folder / f"{name}.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stop, args.accounting,
                                                start, name, args.max_step, args.tolerances, levels, order))
    # The model's block simulations run beside the long transients, each as its own ngspice process.
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    blocks_run = pool.submit(blocks.measure, folder) if args.cycles >= 256 and not args.accounting else None
    logs = run_side_by_side(folder, [name for name, _, _ in runs])
    if args.accounting:
        wanted = ("Accepted timepoints", "Transient iterations", "Transient time", "Total analysis time")
        for line in logs[args.name].splitlines():
            words, _, value = line.partition("=")
            if words.strip() in wanted or words.strip().startswith("Total analysis time"):
                name = re.sub(r"\W+", "_", words.split("(")[0].strip().lower())
                print(f"{name} = {value.strip()}")
        return
    for name, order, prefix in runs:
        for key, value in conversion_figures(folder, name, logs[name], order, args.cycles, args.overload, blocks_run).items():
            print(f"{prefix}{key} = {value}")


if __name__ == "__main__":
    main()
