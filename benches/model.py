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
from model import circuit, decimator, figures, loop, transfer  # noqa: E402

SAMPLES = 1 << 16
AMPLITUDE = 0.5           # -6 dBFS
SEEDS = range(1, 9)
SEED = SEEDS[0]           # the sweep and the spectrum
SWEEP_DBFS = np.arange(-100, 1, 5)
DC_LEVELS = np.round(np.arange(-18, 19) * 0.05, 2)   # -0.9 to +0.9 FS
DC_WORDS = 192            # flagged words a level (doc/model.md)


def records(first, second, offset, tone):
    """One -6 dBFS record for each noise seed."""
    x = loop.sine(SAMPLES, AMPLITUDE, tone)
    return np.array([circuit.run(x, first, second, offset, seed=seed)[0] for seed in SEEDS])


def figures_of(found, tone):
    """SNDR over the seeds and its parts (uV rms at the input) from the same records. The switch
    and op-amp parts are the generators' in-band powers, distortion is the harmonic power locked
    to the tone, and quantization is the rest of the records' mean in-band error, so the parts add
    up to parts_sndr_db. Beside them stand the quantization of the loop with its noise generators
    off and the locked distortion of ideal integrators with the same noise (the 1-bit loop's own)."""
    bits = records(found.first, found.second, found.offset, tone)
    worst, mean = figures.sndr_over_seeds(bits, tone)
    stages = ((1, found.first), (2, found.second))
    noise_powers = {
        "switch_noise": sum(circuit.in_band_power(stage.switch_rms, number) for number, stage in stages),
        "opamp_noise": sum(circuit.in_band_power(stage.opamp_rms, number) for number, stage in stages),
    }
    parts = figures.error_parts(bits, tone, AMPLITUDE, noise_powers)

    quiet, _, _ = circuit.run(loop.sine(SAMPLES, AMPLITUDE, tone), found.first, found.second, found.offset, noisy=False)
    quiet_error = loop.band_powers(quiet, tone)
    ideal = [dataclasses.replace(circuit.Integrator.ideal(stage.b), switch_rms=stage.switch_rms, opamp_rms=stage.opamp_rms)
             for stage in (found.first, found.second)]
    signal, loop_harmonics, _ = loop.band_powers(records(*ideal, 0.0, tone), tone)

    signal_v = AMPLITUDE * loop.FULL_SCALE_V / math.sqrt(2)
    uv = {f"{name}_uv": signal_v * math.sqrt(share) * 1e6 for name, share in parts.items()}
    return {
        "sndr_db": worst,
        "sndr_mean_db": mean,
        **uv,
        "parts_sndr_db": -10 * math.log10(sum(parts.values())),
        "quiet_quantization_uv": signal_v * math.sqrt((quiet_error[1] + quiet_error[2]) / quiet_error[0]) * 1e6,
        "ideal_loop_distortion_uv": signal_v * math.sqrt(loop_harmonics / signal) * 1e6,
        "integrator2_noise_uv": math.sqrt(circuit.in_band_power(math.hypot(found.second.switch_rms, found.second.opamp_rms), 2))
        * loop.FULL_SCALE_V * 1e6,
    }


def dc_words(found, noisy):
    """The first DC_WORDS flagged words after a wake-up at each DC level. Every level takes the
    same noise seed, so the noise's own mean over the record is common to the levels and lands in
    the offset, not in the gain error or the INL."""
    samples = (DC_WORDS + decimator.FLAGGED_WORD - 1) * decimator.RATIO
    records = []
    for level in DC_LEVELS:
        bits, _, _ = circuit.run(np.full(samples, level), found.first, found.second, found.offset, seed=SEED, noisy=noisy)
        words = decimator.flagged_words(bits)
        if len(words) != DC_WORDS:
            raise SystemExit(f"{len(words)} flagged words at {level} FS, not {DC_WORDS}")
        records.append(words)
    return records


def dc_figures(folder, found):
    """DC transfer of the model through the reference decimator, with the noise generators on
    and off, and the per-level table of the noisy one in dc_transfer.txt."""
    noisy = transfer.dc_transfer(DC_LEVELS, dc_words(found, True))
    quiet = transfer.dc_transfer(DC_LEVELS, dc_words(found, False))
    table = np.column_stack([DC_LEVELS, noisy["means_fs"], noisy["residuals_ppm"], noisy["rms_lsb"]])
    np.savetxt(folder / "dc_transfer.txt", table, fmt=("%.2f", "%.10f", "%.4f", "%.2f"),
               header="input_fs mean_fs residual_ppm word_rms_lsb")
    stages = (found.first, found.second)
    return {
        "dc_offset_ppm": noisy["offset_ppm"],
        "dc_gain_error_ppm": noisy["gain_error_ppm"],
        "dc_inl_ppm": noisy["inl_ppm"],
        "dc_inl_at_fs": noisy["inl_at_fs"],
        "word_noise_lsb": noisy["noise_lsb"],
        "word_noise_uv": noisy["noise_lsb"] * transfer.LSB_UV,
        "word_noise_quiet_lsb": quiet["noise_lsb"],
        "word_noise_thermal_lsb": transfer.thermal_word_rms(*(math.hypot(stage.switch_rms, stage.opamp_rms) for stage in stages),
                                                            b1=found.first.b),
        "dc_offset_quiet_ppm": quiet["offset_ppm"],
        "dc_gain_error_quiet_ppm": quiet["gain_error_ppm"],
        "dc_inl_quiet_ppm": quiet["inl_ppm"],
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

    for name, value in figures_of(found, tone).items():
        print(f"{name} = {value:.3f}")
    for name, value in dc_figures(folder, found).items():
        print(f"{name} = {value:.4g}")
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
