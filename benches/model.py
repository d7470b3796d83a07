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
SEED = SEEDS[0]           # the sweep, the spectrum, the DC transfer and the stability search
SWEEP_DBFS = np.arange(-100, 1, 5)
DC_LEVELS = np.round(np.arange(-18, 19) * 0.05, 2)   # -0.9 to +0.9 FS
DC_WORDS = 192            # flagged words a level (doc/model.md)
STABLE_LEVELS = np.round(np.arange(1, 91) * 0.01, 2)


@dataclasses.dataclass(frozen=True)
class Mode:
    """The loop in one mode: its integrators and the comparator's trip point."""

    stages: tuple
    offset: float
    name: str             # "" in second-order mode, "3" in third-order mode, as the figures carry it

    def run(self, x, seed=SEED, noisy=True):
        """Bits, and the overloads among them (none in second-order mode)."""
        first, second, *third = self.stages
        found = circuit.run(x, first, second, self.offset, seed=seed, noisy=noisy, third=third[0] if third else None)
        return found[0], circuit.overloads(found[4]) if third else 0

    def coefficients(self):
        """b1, b2, b3 in third-order mode, None in second-order mode, as circuit.in_band_power takes them."""
        return tuple(stage.b for stage in self.stages) if len(self.stages) == 3 else None

    def in_band_power(self, rms, number):
        return circuit.in_band_power(rms, number, b1=self.stages[0].b, b=self.coefficients())

    def ideal(self):
        """Ideal integrators with the same noise and b, and the comparator's trip point at zero."""
        stages = tuple(dataclasses.replace(circuit.Integrator.ideal(stage.b), switch_rms=stage.switch_rms, opamp_rms=stage.opamp_rms)
                       for stage in self.stages)
        return dataclasses.replace(self, stages=stages, offset=0.0)


def modes(found):
    return (Mode((found.first, found.second), found.offset, ""),
            Mode((found.first, found.second, found.third), found.offset3, "3"))


def records(mode, tone):
    """(records, overloads): one -6 dBFS record for each noise seed, and the overloads in all of them."""
    x = loop.sine(SAMPLES, AMPLITUDE, tone)
    runs = [mode.run(x, seed=seed) for seed in SEEDS]
    return np.array([bits for bits, _ in runs]), sum(count for _, count in runs)


def figures_of(mode, tone):
    """SNDR over the seeds and its parts (uV rms at the input) from the same records. The switch
    and op-amp parts are the generators' in-band powers, distortion is the harmonic power locked
    to the tone, and quantization is the rest of the records' mean in-band error, so the parts add
    up to parts_sndr_db. Beside them stand the quantization of the loop with its noise generators
    off and the locked distortion of ideal integrators with the same noise (the 1-bit loop's own)."""
    m = mode.name
    bits, overloads = records(mode, tone)
    worst, mean = figures.sndr_over_seeds(bits, tone)
    numbered = list(enumerate(mode.stages, start=1))
    noise_powers = {
        "switch_noise": sum(mode.in_band_power(stage.switch_rms, number) for number, stage in numbered),
        "opamp_noise": sum(mode.in_band_power(stage.opamp_rms, number) for number, stage in numbered),
    }
    parts = figures.error_parts(bits, tone, AMPLITUDE, noise_powers)

    quiet, _ = mode.run(loop.sine(SAMPLES, AMPLITUDE, tone), noisy=False)
    quiet_error = loop.band_powers(quiet, tone)
    signal, loop_harmonics, _ = loop.band_powers(records(mode.ideal(), tone)[0], tone)

    signal_v = AMPLITUDE * loop.FULL_SCALE_V / math.sqrt(2)
    found = {f"sndr{m}_db": worst, f"sndr{m}_mean_db": mean, f"sine_overloads{m}": overloads}
    found |= {f"{name}{m}_uv": signal_v * math.sqrt(share) * 1e6 for name, share in parts.items()}
    found[f"parts_sndr{m}_db"] = -10 * math.log10(sum(parts.values()))
    found[f"quiet_quantization{m}_uv"] = signal_v * math.sqrt((quiet_error[1] + quiet_error[2]) / quiet_error[0]) * 1e6
    found[f"ideal_loop_distortion{m}_uv"] = signal_v * math.sqrt(loop_harmonics / signal) * 1e6
    for number, stage in numbered[1:]:
        power = mode.in_band_power(math.hypot(stage.switch_rms, stage.opamp_rms), number)
        found[f"integrator{number}_noise{m}_uv"] = math.sqrt(power) * loop.FULL_SCALE_V * 1e6
    return found


def word_snr_db(mode):
    """(SNR, overloads) of the words of a -6 dBFS sine through the reference decimator
    (loop.word_sqnr_db). A record that overloads has no contiguous words, and its SNR is nan."""
    counted = []

    def run(x):
        bits, overloads = mode.run(x)
        counted.append(overloads)
        return bits, overloads

    snr = loop.word_sqnr_db(run)
    return (snr if counted[0] == 0 else math.nan), counted[0]


def stable_dc(mode):
    """The largest DC level of STABLE_LEVELS below which no level of either sign overloads the loop
    in loop.STABLE_CYCLES cycles, with the noise generators on."""
    return loop.stable_dc(lambda level: mode.run(np.full(loop.STABLE_CYCLES, level))[1] > 0, STABLE_LEVELS)


def dc_words(mode, noisy):
    """The first DC_WORDS flagged words after a wake-up at each DC level. Every level takes the
    same noise seed, so the noise's own mean over the record is common to the levels and lands in
    the offset, not in the gain error or the INL."""
    samples = (DC_WORDS + decimator.FLAGGED_WORD - 1) * decimator.RATIO
    found = []
    for level in DC_LEVELS:
        bits, _ = mode.run(np.full(samples, level), noisy=noisy)
        words = decimator.flagged_words(bits)
        if len(words) != DC_WORDS:
            raise SystemExit(f"{len(words)} flagged words at {level} FS, not {DC_WORDS}")
        found.append(words)
    return found


def dc_figures(folder, mode):
    """DC transfer of the model through the reference decimator, with the noise generators on
    and off, the per-level word noise, and the per-level table in dc_transfer.txt."""
    noisy = transfer.dc_transfer(DC_LEVELS, dc_words(mode, True))
    quiet = transfer.dc_transfer(DC_LEVELS, dc_words(mode, False))
    thermal = transfer.thermal_word_rms(*(math.hypot(stage.switch_rms, stage.opamp_rms) for stage in mode.stages),
                                        b1=mode.stages[0].b)
    table = np.column_stack([DC_LEVELS, noisy["means_fs"], noisy["residuals_ppm"], noisy["rms_lsb"], quiet["rms_lsb"]])
    np.savetxt(folder / "dc_transfer.txt", table, fmt=("%.2f", "%.10f", "%.4f", "%.2f", "%.2f"),
               header="input_fs mean_fs residual_ppm word_rms_lsb quiet_word_rms_lsb")
    spread = transfer.word_noise(DC_LEVELS, noisy["rms_lsb"], thermal)
    return {
        "dc_offset_ppm": noisy["offset_ppm"],
        "dc_gain_error_ppm": noisy["gain_error_ppm"],
        "dc_inl_ppm": noisy["inl_ppm"],
        "dc_inl_at_fs": noisy["inl_at_fs"],
        "dc_residual_rms_ppm": noisy["residual_rms_ppm"],
        "dc_words": DC_WORDS,
        **{f"word_noise_{name}": value for name, value in spread.items()},
        "word_noise_thermal_lsb": thermal,
        "word_noise_quiet_zero_lsb": quiet["rms_lsb"][np.flatnonzero(DC_LEVELS == 0)[0]],
        "dc_offset_quiet_ppm": quiet["offset_ppm"],
        "dc_gain_error_quiet_ppm": quiet["gain_error_ppm"],
        "dc_inl_quiet_ppm": quiet["inl_ppm"],
    }


def spectrum_dbfs(bits):
    """One-sided amplitude spectrum (Hann), 0 dBFS for a full-scale sine."""
    window = np.hanning(len(bits))
    amplitude = np.abs(np.fft.rfft((bits - bits.mean()) * window)) * 2 / window.sum()
    return np.fft.rfftfreq(len(bits), 1 / loop.FS_HZ), 20 * np.log10(np.maximum(amplitude, 1e-12))


def sweep(folder, mode, tone):
    rows = []
    for level in SWEEP_DBFS:
        bits, _ = mode.run(loop.sine(SAMPLES, 10 ** (level / 20), tone))
        rows.append((level, loop.sndr_db(bits, tone)))
    np.savetxt(folder / "sweep.txt", rows, fmt="%.2f", header="input_dbfs sndr_db")
    bits, _ = mode.run(loop.sine(SAMPLES, AMPLITUDE, tone))
    frequency, level = spectrum_dbfs(bits)
    np.savetxt(folder / "spectrum.txt", np.column_stack([frequency, level]), fmt="%.6g", header="frequency_hz level_dbfs")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="also write SNDR against input level and the -6 dBFS spectrum")
    parser.add_argument("--jobs", type=int, default=1, help="block simulations run side by side, one ngspice process each")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = blocks.measure(folder, jobs=args.jobs)
    tone = loop.coherent_tone(SAMPLES)
    second, third = modes(found)

    # SECOND-ORDER MODE
    for name, value in figures_of(second, tone).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in dc_figures(folder, second).items():
        print(f"{name} = {value:.4g}")
    print(f"word_snr_db = {word_snr_db(second)[0]:.2f}")

    # THIRD-ORDER MODE
    for name, value in figures_of(third, tone).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"stable_dc3_fs = {stable_dc(third):.2f}")
    snr, overloads = word_snr_db(third)
    print(f"word_snr3_db = {snr:.2f}")
    print(f"word_overloads3 = {overloads}")

    # BLOCKS
    for name, value in found.printout.items():
        print(f"{name} = {value:.5g}")
    for name, stage in (("ota1", found.first), ("ota2", found.second)):
        print(f"{name}_slews = {int(math.isfinite(stage.slew))}")
    print(f"settling_residual_ppm = {found.first.residual(0.375) / 0.375 * 1e6:.4g}")
    print(f"tone_bin = {tone}")
    if args.sweep:
        sweep(folder, second, tone)


if __name__ == "__main__":
    main()
