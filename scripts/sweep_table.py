#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_table(path):
    """The two columns that model.py --sweep wrote, under a header line marked with #."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} is not a table of two columns")
    return table


def read(folder, corner):
    return read_table(Path(folder) / "spec" / "model" / corner / "sweep.txt")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: sweep_table.py RUN_FOLDER")
    tables = [read(sys.argv[1], corner) for corner in CORNERS]
    levels = tables[0][:, 0]
    if any(not np.array_equal(table[:, 0], levels) for table in tables):
        sys.exit("sweep_table: the corners were swept over different levels")
    print("| Input (dBFS) | " + " | ".join(f"SNDR {corner} (dB)" for corner in CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for index, level in enumerate(levels):
        print(f"| {level:g} | " + " | ".join(f"{table[index, 1]:.1f}" for table in tables) + " |")


if __name__ == "__main__":
    main()
