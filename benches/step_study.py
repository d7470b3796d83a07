#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import modulator  # noqa: E402


def load(folder, corner):
    return modulator.read(folder / "spec" / "slice" / corner / "transient.txt")


def figures(columns, vddd):
    release = measure.crossings(columns["time"], columns["pd"], vddd / 2, rising=False)[0]
    conversion = measure.conversion(columns, vddd, vddd)
    wrong, edges = measure.retime_errors(columns["time"], columns["clk"], columns["q"], columns["bs"], vddd, release)
    valid = np.flatnonzero(conversion.valid)
    return conversion, wrong, edges, int(valid[0]) if len(valid) else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("reference", type=Path, help="run folder of the 1 ns gear run")
    parser.add_argument("runs", type=Path, nargs="+", help="run folders to compare")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--vddd", type=float, required=True)
    args = parser.parse_args()

    reference = load(args.reference, args.corner)
    base, _, _, _ = figures(reference, args.vddd)
    print("| Run | bs differs from q | valid at edge | first bit unlike the reference | largest v1 difference before it | CPU |")
    print("|---|---|---|---|---|---|")
    for folder in [args.reference, *args.runs]:
        columns = load(folder, args.corner)
        conversion, wrong, edges, valid = figures(columns, args.vddd)
        count = min(len(base.bits), len(conversion.bits))
        first, deviation = measure.first_difference(base, conversion)
        cpu = (folder.parent / f"{folder.name}.cpu").read_text().split()[-1]
        unlike = first if first < count else f"none of {count}"
        valid = "never" if valid is None else valid
        print(f"| {folder.name} | {wrong} of {edges} | {valid} | {unlike} | {deviation * loop.FULL_SCALE_V * 1e6:.0f} uV | {float(cpu):.0f} s |")


if __name__ == "__main__":
    main()
