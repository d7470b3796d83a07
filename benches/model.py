#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

import blocks
from blocks import ROOT

sys.path.insert(0, str(ROOT))
from model import circuit, loop  # noqa: E402

SAMPLES = 1 << 16
AMPLITUDE = 0.5           # -6 dBFS
SEED = 1
SWEEP_DBFS = np.arange(-100, 1, 5)


def locked_harmonics(first, second, offset, tone, runs=8):
    """Harmonic power over tone power that stays when the complex spectra of records with
    different noise seeds are averaged, which keeps what is locked to the tone."""
    x = loop.sine(SAMPLES, AMPLITUDE, tone)
    records = [circuit.run(x, first, second, offset, seed=seed)[0] for seed in range(SEED, SEED + runs)]
    signal, harmonics, _ = loop.band_powers(records, tone)
    return harmonics / signal


def parts(found, tone):
    """In-band parts at -6 dBFS (uV rms at the input). Distortion is the harmonic power locked to
    the tone, beside that of ideal integrators with the same noise (the 1-bit loop's own), and
    quantization is the rest of the model with its noise generators off. Switch and op-amp noise
    come from the generators' variances."""
    quiet, _, _ = circuit.run(loop.sine(SAMPLES, AMPLITUDE, tone), found.first, found.second, found.offset, noisy=False)
    signal, harmonics, rest = loop.band_powers(quiet, tone)
    distortion = locked_harmonics(found.first, found.second, found.offset, tone)
    ideal = [dataclasses.replace(circuit.Integrator.ideal(stage.b), switch_rms=stage.switch_rms, opamp_rms=stage.opamp_rms)
             for stage in (found.first, found.second)]
    loop_distortion = locked_harmonics(*ideal, 0.0, tone)
    signal_v = AMPLITUDE * loop.FULL_SCALE_V / math.sqrt(2)
    stages = ((1, found.first), (2, found.second))
    switches = sum(circuit.in_band_power(stage.switch_rms, number) for number, stage in stages)
    opamp = sum(circuit.in_band_power(stage.opamp_rms, number) for number, stage in stages)
    return {
        "quantization_uv": signal_v * math.sqrt(max((harmonics + rest) / signal - distortion, 0)) * 1e6,
        "distortion_uv": signal_v * math.sqrt(distortion) * 1e6,
        "ideal_loop_distortion_uv": signal_v * math.sqrt(loop_distortion) * 1e6,
        "switch_noise_uv": math.sqrt(switches) * loop.FULL_SCALE_V * 1e6,
        "opamp_noise_uv": math.sqrt(opamp) * loop.FULL_SCALE_V * 1e6,
        "integrator2_noise_uv": math.sqrt(circuit.in_band_power(math.hypot(found.second.switch_rms, found.second.opamp_rms), 2))
        * loop.FULL_SCALE_V * 1e6,
    }


def spectrum_dbfs(bits):
    """One-sided amplitude spectrum (Hann), 0 dBFS for a full-scale sine."""
    window = np.hanning(len(bits))
    amplitude = np.abs(np.fft.rfft((bits - bits.mean()) * window)) * 2 / window.sum()
    return np.fft.rfftfreq(len(bits), 1 / loop.FS_HZ), 20 * np.log10(np.maximum(amplitude, 1e-12))


def sweep(folder, found, tone):
    rows = []
    for level in SWEEP_DBFS:
        bits, _, _ = circuit.run(loop.sine(SAMPLES, 10 ** (level / 20), tone), found.first, found.second, found.offset, seed=SEED)
        rows.append((level, loop.sndr_db(bits, tone)))
    np.savetxt(folder / "sweep.txt", rows, fmt="%.2f", header="input_dbfs sndr_db")
    bits, _, _ = circuit.run(loop.sine(SAMPLES, AMPLITUDE, tone), found.first, found.second, found.offset, seed=SEED)
    frequency, level = spectrum_dbfs(bits)
    np.savetxt(folder / "spectrum.txt", np.column_stack([frequency, level]), fmt="%.6g", header="frequency_hz level_dbfs")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="also write SNDR against input level and the -6 dBFS spectrum")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = blocks.measure(folder)
    tone = loop.coherent_tone(SAMPLES)

    bits, _, _ = circuit.run(loop.sine(SAMPLES, AMPLITUDE, tone), found.first, found.second, found.offset, seed=SEED)
    print(f"sndr_db = {loop.sndr_db(bits, tone):.2f}")
    for name, value in parts(found, tone).items():
        print(f"{name} = {value:.3f}")
    for name, value in found.printout.items():
        print(f"{name} = {value:.5g}")
    for name, stage in (("ota1", found.first), ("ota2", found.second)):
        print(f"{name}_slews = {int(math.isfinite(stage.slew))}")
    print(f"settling_residual_ppm = {found.first.residual(0.375) / 0.375 * 1e6:.4g}")
    print(f"tone_bin = {tone}")
    if args.sweep:
        sweep(folder, found, tone)


if __name__ == "__main__":
    main()
