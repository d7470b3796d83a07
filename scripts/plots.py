#!/usr/bin/env python3
import argparse
import datetime
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import datasheet  # noqa: E402
import sweep_table as sweep_table_file  # noqa: E402
from datasheet import ROOT, DatasheetError  # noqa: E402

LOOP_RUN = "build/datasheet/ota1_loop"
SWEEP_RUN = "build/sweep"
NETWORKS = {"hold": "hold (φ1)", "int": "integrate (φ2)", "rst": "reset in φ1", "rst2": "reset in φ2"}
WAKE_WINDOW_US = (4.0, 18.0)


def holder(runs, bench, place):
    found = [run for run in runs if run.output(bench, place)]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} runs hold bench {bench} at {place}, expected one")
    return found[0]


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def read_columns(path, names):
    return {name: np.array(values) for name, values in datasheet.read_columns(path, names).items()}


# CURVES
def noise_budget(runs, png):
    parts = {"total": "noise_uv", "switches": "switch_noise_uv", "op-amp": "opamp_noise_uv"}
    corners = datasheet.CORNERS
    used = [holder(runs, "noise", corner) for corner in corners]
    limit = datasheet.spec_rows("drivermonitor")["noise"]["max"]

    figure, axes = plt.subplots(figsize=(6, 3.2))
    width = 0.26
    for index, (label, name) in enumerate(parts.items()):
        values = [datasheet.read_figure(run.output("noise", corner), name) for run, corner in zip(used, corners)]
        bars = axes.bar(np.arange(len(corners)) + (index - 1) * width, values, width, label=label)
        axes.bar_label(bars, fmt="%.1f", fontsize=8)
    axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.text(2.45, limit, f"limit {limit:g} uV", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(np.arange(len(corners)), corners)
    axes.set_ylabel("in-band noise, rms (uV)")
    axes.set_ylim(0, 1.15 * limit)
    axes.legend(loc="upper left", fontsize=8, ncols=3)
    axes.set_title("Input-referred noise by part (estimate)", fontsize=10)
    save(figure, png)
    return list(dict.fromkeys(used))


def wake_up(runs, png):
    run = holder(runs, "modulator", "tt")
    folder = run.output("modulator", "tt").parent
    names = ["time", "v(pd)", "v(valid)", "v(bs)", "v(xdm.v1p)", "v(xdm.v1n)", "v(xdm.v2p)", "v(xdm.v2n)", "ivdda"]
    data = read_columns(folder / "transient.txt", names)
    time = data["time"] * 1e6
    pd = data["v(pd)"]
    falls = np.flatnonzero((pd[:-1] >= 0.5 * pd[0]) & (pd[1:] < 0.5 * pd[0]))
    if pd[0] < 0.9 or len(falls) != 1:
        raise DatasheetError(f"{folder / 'transient.txt'} does not start in power-down with one release")
    release = time[falls[0]]
    wake = release + datasheet.read_figure(run.output("modulator", "tt"), "wake_us")
    shown = (time >= WAKE_WINDOW_US[0]) & (time <= WAKE_WINDOW_US[1])
    time = time[shown]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 5), height_ratios=[1, 1.6, 1])
    for offset, name in enumerate(["v(pd)", "v(valid)", "v(bs)"]):
        axes[0].plot(time, data[name][shown] / pd[0] * 0.8 + 2 - offset, linewidth=0.8)
    axes[0].set_yticks([2.4, 1.4, 0.4], ["pd", "valid", "bs"])
    axes[1].plot(time, (data["v(xdm.v1p)"] - data["v(xdm.v1n)"])[shown], linewidth=0.8, label="v1")
    axes[1].plot(time, (data["v(xdm.v2p)"] - data["v(xdm.v2n)"])[shown], linewidth=0.8, label="v2")
    axes[1].set_ylabel("differential (V)")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(time, data["ivdda"][shown] * 1e6, linewidth=0.6, color="tab:red")
    axes[2].set_ylabel("i(vdda) (uA)")
    axes[2].set_xlabel("time (us)")
    for each in axes:
        each.axvline(wake, color="black", linestyle=":", linewidth=1)
    axes[0].set_title(f"Wake-up at tt, 0.3 FS input: first valid bit {wake - release:.2f} us after the pd release", fontsize=10)
    save(figure, png)
    return [run]


def ota1_loop_gain(runs, png):
    # The deck writes its loop gain only while it runs, so this curve simulates the ota1 bench at tt on its own.
    command = ["signoff", "sim", "signoff/drivermonitor.toml", "ota1", "--corner", "tt", "-j", "1", "--out", LOOP_RUN]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    folder = ROOT / LOOP_RUN / "spec/ota1/tt"

    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.5))
    for network, label in NETWORKS.items():
        data = read_columns(folder / f"loop_gain_{network}.txt", ["frequency", "tdb", "tph"])
        gain.semilogx(data["frequency"], data["tdb"], linewidth=1, label=label)
        phase.semilogx(data["frequency"], data["tph"], linewidth=1)
    margin = datasheet.spec_rows("drivermonitor")["ota1_pm"]["min"]
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(margin - 180, color="black", linestyle="--", linewidth=0.6)
    phase.text(150, margin - 178, f"{margin:g} deg margin", fontsize=8, va="bottom")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    gain.set_title("OTA1 differential loop gain in the integrator 1 networks, tt", fontsize=10)
    save(figure, png)
    return [datasheet.Run("", "drivermonitor", ROOT / LOOP_RUN, " ".join(command))]


def sweep_folder(corner):
    folder = ROOT / SWEEP_RUN / "spec/model" / corner
    if not (folder / "sweep.txt").is_file() or not (folder / "spectrum.txt").is_file():
        raise DatasheetError(f"{folder} holds no sweep; run make sweep first")
    return folder


def sweep_table(path):
    try:
        table = sweep_table_file.read_table(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    return table[:, 0], table[:, 1]


def sweep_run():
    return datasheet.Run("", "drivermonitor", ROOT / SWEEP_RUN, "make sweep")


def model_spectrum(runs, png):
    frequency, level = sweep_table(sweep_folder("tt") / "spectrum.txt")
    figure, axes = plt.subplots(figsize=(6.5, 3.5))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5)
    axes.axvline(4e3, color="black", linestyle="--", linewidth=0.8)
    axes.text(4.3e3, -20, "4 kHz", fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_ylim(-160, 5)
    axes.set_title("Output spectrum at -6 dBFS, tt (model, 2^16 samples, Hann)", fontsize=10)
    save(figure, png)
    return [sweep_run()]


def sndr_sweep(runs, png):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in datasheet.CORNERS:
        level, sndr = sweep_table(sweep_folder(corner) / "sweep.txt")
        axes.plot(level, sndr, marker=".", linewidth=1, label=corner)
    limit = datasheet.spec_rows("drivermonitor")["sndr"]["min"]
    axes.axhline(limit, color="black", linestyle="--", linewidth=0.6)
    axes.text(-98, limit + 1, f"{limit:g} dB at -6 dBFS", fontsize=8)
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR in 4 kHz (dB)")
    axes.legend(fontsize=8)
    axes.set_title("SNDR against input level (model)", fontsize=10)
    save(figure, png)
    return [sweep_run()]


def dc_inl(runs, png):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    used = []
    for corner in datasheet.CORNERS:
        run = holder(runs, "model", corner)
        path = run.output("model", corner).parent / "dc_transfer.txt"
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError):
            raise DatasheetError(f"{path} is missing or garbled") from None
        if table.shape[1] != 5 or len(table) < 3 or not np.all(np.isfinite(table)):
            raise DatasheetError(f"{path} is not a table of five columns")
        axes.plot(table[:, 0], table[:, 2], marker=".", linewidth=1, label=corner)
        used.append(run)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("mean word less the line (ppm FS)")
    axes.legend(fontsize=8)
    axes.set_title("DC transfer less its straight line (model)", fontsize=10)
    save(figure, png)
    return list(dict.fromkeys(used))


CURVES = {
    "model_spectrum.png": model_spectrum,
    "sndr_sweep.png": sndr_sweep,
    "dc_inl.png": dc_inl,
    "noise_budget.png": noise_budget,
    "wake_up.png": wake_up,
    "ota1_loop_gain.png": ota1_loop_gain,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff run folders.")
    parser.add_argument("--run", nargs=4, action="append", required=True, metavar=("KEY", "CONFIG", "FOLDER", "COMMAND"))
    parser.add_argument("--note", nargs=2, action="append", default=[], metavar=("KEY", "TEXT"))
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    args = parser.parse_args(argv)
    runs = datasheet.parse_runs(args.run, args.note)

    lines = ["| Curve | Data |", "|---|---|"]
    for name, curve in CURVES.items():
        used = curve([run for run in runs if run.config == "drivermonitor"], args.out / name)
        sources = ", ".join(f"run {run.key}" if run.key else f"`{run.command}`" for run in used)
        lines.append(f"| {name} | {sources} |")
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines += ["", f"Drawn by `make datasheet` (scripts/plots.py) on {day}, from the runs listed under the electrical "
              "characteristics."]
    datasheet.replace_block(args.datasheet, "curves", lines)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"plots: {error}")
