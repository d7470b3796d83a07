#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import blocks
import modulator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import icarus  # noqa: E402
from benches.sequencer import KIT_DEFINES, KIT_MODELS  # noqa: E402
from model import circuit, decimator, measure  # noqa: E402

LEVELS = (-0.7, -0.35, 0.0, 0.35, 0.7)
CYCLES = 520                    # the first flagged word ends about 391 cycles after the release
TESTBENCH = ROOT / "benches/converter_tb.sv"
GATES = [ROOT / "build/decimator/decimator.v", *KIT_MODELS]
SCALE = 1 << 21


def edge_lines(conversion):
    """valid and bs as the circuit presented them to each rising clk edge, one line an edge."""
    return "".join(f"{valid}{int(bit > 0)}\n" for valid, bit in zip(conversion.valid, conversion.bits))


def gate_words(text):
    """(edge, word, data_valid) of every drdy that the decimator's gate netlist raised."""
    words = []
    for line in text.splitlines():
        if line.startswith("UNKNOWN"):
            raise ValueError(f"the gate netlist gave an unknown drdy: {line}")
        if line.startswith("WORD"):
            match = re.fullmatch(r"WORD (\d+) (-?\d+) ([01])", line.strip())
            if not match:
                raise ValueError(f"unreadable word line: {line.strip()}")
            words.append(tuple(int(group) for group in match.groups()))
    return words


def first_flagged(words):
    flagged = [word for _, word, data_valid in words if data_valid]
    if not flagged:
        raise ValueError("the decimator flagged no word")
    return flagged[0]


def transient(folder, name, level, order, cycles):
    """The whole circuit's conversion of one DC level."""
    stop = modulator.PD_RELEASE + cycles * modulator.PERIOD
    (folder / f"{name}.sp").write_text(modulator.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stop,
                                                      False, "", name, modulator.MAX_STEP, modulator.TOLERANCES,
                                                      levels=level, order=order))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "simulation(s) aborted" in done.stdout or "Timestep too small" in done.stdout:
        raise RuntimeError(f"ngspice failed, see {folder / (name + '.log')}")
    columns = modulator.read(folder / f"{name}.txt", order)
    return measure.conversion(columns, float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VDD"]))


def model_word(level, conversion, found, order):
    """The first flagged word of the model run from the circuit's states at its first flagged bit,
    with the noise generators off, as the transistors carry no noise."""
    start = np.flatnonzero(conversion.valid)[0]
    count = decimator.FLAGGED_WORD * decimator.RATIO
    states = {"v1": conversion.v1[start], "v2": conversion.v2[start]}
    if order == 3:
        states |= {"v3": conversion.v3[start], "third": found.third}
    trip = found.offset3 if order == 3 else found.offset
    bits = circuit.run(np.full(count, level), found.first, found.second, trip, noisy=False, **states)[0]
    return int(decimator.flagged_words(bits)[0])


def convert(folder, level, order, cycles):
    """Figures of one level: the gate netlist's first flagged word, the reference decimator's
    word of the same bits, and the conversion for the model."""
    name = f"level_{level:+.2f}".replace(".", "p").replace("+", "plus").replace("-", "minus")
    conversion = transient(folder, name, level, order, cycles)
    if np.flatnonzero(conversion.valid).size == 0:
        raise RuntimeError(f"valid never rose at {level} FS")
    start = np.flatnonzero(conversion.valid)[0]
    if np.any(conversion.valid[start:] == 0):
        raise RuntimeError(f"valid fell while converting {level} FS")
    (folder / f"{name}_edges.txt").write_text(edge_lines(conversion))
    text = icarus.run(f"{name}_gates", folder, TESTBENCH, GATES, KIT_DEFINES,
                      [f"+cycles={len(conversion.bits)}", f"+edges={folder / (name + '_edges.txt')}"])
    word = first_flagged(gate_words(text))
    reference = decimator.flagged_words(conversion.bits[start:])
    if len(reference) == 0:
        raise RuntimeError(f"fewer than {decimator.FLAGGED_WORD * decimator.RATIO} flagged bits at {level} FS")
    return conversion, word, int(reference[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--order", type=int, choices=(2, 3), default=2, help="loop order, set by the order3 pin")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles after the power-down release")
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS, help="DC inputs in FS")
    parser.add_argument("--jobs", type=int, default=len(LEVELS), help="transients run side by side")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs + 1)
    blocks_run = pool.submit(blocks.measure, folder)
    runs = {level: pool.submit(convert, folder, level, args.order, args.cycles) for level in args.levels}
    try:
        found = blocks_run.result()
        results = {level: run.result() for level, run in runs.items()}
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"converter: {error}")

    mismatched = 0
    for index, level in enumerate(args.levels):
        conversion, word, reference = results[level]
        model = model_word(level, conversion, found, args.order)
        mismatched += word != reference
        print(f"level_{index}_fs = {level:.4f}")
        print(f"word_{index} = {word}")
        print(f"word_{index}_ideal = {round(level * SCALE)}")
        print(f"word_{index}_error_ppm = {(word - level * SCALE) / SCALE * 1e6:.2f}")
        print(f"word_{index}_model = {model}")
        print(f"word_{index}_model_diff_lsb = {word - model}")
    print(f"gates_against_reference = {mismatched}")


if __name__ == "__main__":
    main()
