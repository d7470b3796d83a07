#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import icarus  # noqa: E402
from benches.sequencer import KIT_DEFINES, KIT_MODELS  # noqa: E402
from model import decimator, loop  # noqa: E402

TESTBENCH = ROOT / "benches/decimator_tb.sv"
NETLISTS = {
    "rtl": ([ROOT / "rtl/decimator.sv"], []),
    "gates": ([ROOT / "build/decimator/decimator.v", *KIT_MODELS], KIT_DEFINES),
}
SUMMARY = ["cycles", "words", "flagged_words", "words_of_ones", "words_of_zeros", "valid_drops", "pd_drops",
           "mismatched_words", "mismatched_drdy_cycles", "mismatched_held_cycles", "unknown_reads"]
FAILURES = ["mismatched_words", "mismatched_drdy_cycles", "mismatched_held_cycles", "unknown_reads"]

# Least coverage of one run, so that a short or broken run cannot pass
LEAST = {"words": 300, "flagged_words": 150, "words_of_ones": 4, "words_of_zeros": 4, "valid_drops": 20, "pd_drops": 20}

# TIMING OF THE TESTBENCH
PERIOD_PS = 976562.5
LATE_READ_PS = 400000           # second read after each rising edge
FALL_CLEAR_PS = 10000           # asynchronous falls kept this far from rising edges
READ_CLEAR_PS = 2000            # and this far from the late read

# STIMULUS
RATIO = decimator.RATIO
LEVELS = (-0.9, -0.5, 0.0, 0.3, 0.9)
SINE = (0.5, 1000.0)            # -6 dBFS near 1 kHz
DITHER = 1e-4                   # rms, in FS a sample
KINDS = [*LEVELS, "sine", "ones", "zeros"]
WAKE_UP = (8, 20)               # cycles of valid low after pd
DROP = (1, 6)                   # cycles of valid low in a loop reset


class Stimulus:
    """Valid stretches of the loop's bitstream at several inputs, separated by wake-ups, with
    synchronous valid drops and asynchronous pd falls inside them."""

    def __init__(self, cycles, seeds):
        self.noise = np.random.default_rng(seeds[0])
        self.schedule = np.random.default_rng(seeds[1])
        self.bits, self.valid, self.fall = [], [], []
        self.low(self.span(WAKE_UP))
        while len(self.bits) < cycles:
            for kind in self.schedule.permutation(np.array(KINDS, dtype=object)):
                self.segment(kind)
                if len(self.bits) >= cycles:
                    break
        self.bits, self.valid, self.fall = (np.array(record[:cycles]) for record in (self.bits, self.valid, self.fall))

    def span(self, limits):
        return int(self.schedule.integers(limits[0], limits[1] + 1))

    def low(self, length, fall=0):
        self.bits += [0] + list(self.schedule.integers(0, 2, length - 1))
        self.valid += [0] * length
        self.fall += [fall] + [0] * (length - 1)

    def high(self, kind, length):
        if kind in ("ones", "zeros"):
            bits = np.full(length, int(kind == "ones"))
        else:
            times = np.arange(len(self.bits), len(self.bits) + length) / loop.FS_HZ
            x = SINE[0] * np.sin(2 * np.pi * SINE[1] * times) if kind == "sine" else np.full(length, float(kind))
            bits = (loop.run(x + self.noise.normal(0, DITHER, length))[0] > 0).astype(int)
        self.bits += list(bits)
        self.valid += [1] * length
        self.fall += [0] * length

    def cut(self):
        """A length of valid high that ends near a word edge or anywhere in a word."""
        choice = self.span((0, 5))
        offset = (RATIO - 1, RATIO, RATIO + 1)[choice] if choice < 3 else self.span((1, RATIO - 1))
        return RATIO * self.span((0, 3)) + offset

    def instant(self):
        while True:
            fall = int(self.schedule.integers(FALL_CLEAR_PS, int(PERIOD_PS) - FALL_CLEAR_PS))
            if abs(fall - LATE_READ_PS) >= READ_CLEAR_PS:
                return fall

    def segment(self, kind):
        """Valid stretches of one input, entered from a wake-up and left by pd or a synchronous fall."""
        if kind in ("ones", "zeros"):
            self.high(kind, RATIO * self.span((4, 6)) + self.span((0, RATIO - 1)))
        else:
            for _ in range(self.span((0, 2)) if kind != "sine" else 1):
                self.high(kind, self.cut())
                self.low(self.span(DROP))
            self.high(kind, RATIO * self.span((4, 12) if kind != "sine" else (16, 24)) + self.span((0, RATIO - 1)))
        self.low(self.span(WAKE_UP), self.instant() if self.span((0, 1)) else 0)

    def live(self):
        """valid as the testbench drives it at the early and at the late read after each edge."""
        ahead = np.append(self.valid[1:], self.valid[-1])
        falls = np.append(self.fall[1:], 0)
        early = np.where(falls > 0, 1, ahead)
        late = np.where((falls > 0) & (falls < LATE_READ_PS), 0, early)
        return early, late


def expected_words(drdy, data, flagged):
    return (flagged << 23) | (drdy << 22) | (data & 0x3FFFFF)


def write_stimulus(folder, cycles, seeds):
    """Write stimulus.hex and expected.hex for the testbench into folder."""
    stimulus = Stimulus(cycles, seeds)
    early, late = stimulus.live()
    first = expected_words(*decimator.outputs(stimulus.bits, stimulus.valid, early))
    second = expected_words(*decimator.outputs(stimulus.bits, stimulus.valid, late))
    packed = (stimulus.fall << 2) | (stimulus.valid << 1) | stimulus.bits
    (folder / "stimulus.hex").write_text("".join(f"{int(word):06x}\n" for word in packed))
    (folder / "expected.hex").write_text("".join(f"{int(b):06x}{int(a):06x}\n" for a, b in zip(first, second)))


def summary(text):
    return icarus.summary(text, SUMMARY)


def coverage_gaps(counts, cycles):
    """Parts of the stimulus that a run exercised too little."""
    gaps = [f"{name} {counts[name]} < {least}" for name, least in LEAST.items() if counts[name] < least]
    if counts["cycles"] != cycles:
        gaps.append(f"cycles {counts['cycles']} != {cycles}")
    return gaps


def simulate(name, folder, cycles, sources, defines):
    """Counts of one testbench run of the netlist in sources on the stimulus in folder."""
    for path in (folder / "stimulus.hex", folder / "expected.hex"):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    counts = summary(icarus.run(name, folder, TESTBENCH, sources, defines, [f"+cycles={cycles}", f"+folder={folder}"]))
    if gaps := coverage_gaps(counts, cycles):
        raise RuntimeError(f"the {name} run is short of its stimulus: {', '.join(gaps)}")
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=60000, help="clock cycles of each run")
    parser.add_argument("--seeds", type=int, nargs=2, default=[1, 2], help="seeds of the dither and of the schedule")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/decimator-run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = 0
    try:
        write_stimulus(folder, args.cycles, args.seeds)
        for name in NETLISTS:
            counts = simulate(name, folder, args.cycles, *NETLISTS[name])
            for key in ("words", "flagged_words", *FAILURES):
                print(f"{name}_{key} = {counts[key]}")
            failures += sum(counts[key] for key in FAILURES)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"decimator: {error}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
