import numpy as np

FS_HZ = 1.024e6
OSR = 128
BAND_HZ = FS_HZ / (2 * OSR)
FULL_SCALE_V = 0.9  # differential

B1, B2 = 0.25, 0.25
K1, K2 = 2 / B1, 1 / (B1 * B2)

# THIRD-ORDER MODE
B3 = 0.25                          # b1 = b2 = b3
WEIGHTS3 = (2, 7, 9, 5)            # summer units of x, v1, v2, v3
K3 = tuple(weight / WEIGHTS3[0] for weight in WEIGHTS3[1:])
OVERLOAD_RUN = 32                  # equal decisions in a row that mean overload
STABLE_CYCLES = 1 << 14
DITHER_FS = 1.5e-4                 # white, a sample: 12 uV in the band, as the circuit's thermal noise


def run(x, b1=B1, b2=B2, k1=K1, k2=K2, v1=0.0, v2=0.0):
    """Bits y (+-1) and the integrator states v1, v2 seen by each decision."""
    x = np.asarray(x, dtype=float)
    y = np.empty(len(x))
    states = np.empty((len(x), 2))
    for n, sample in enumerate(x.tolist()):
        states[n] = v1, v2
        bit = 1.0 if sample + k1 * v1 + k2 * v2 >= 0 else -1.0
        y[n] = bit
        v1, v2 = v1 + b1 * (sample - bit), v2 + b2 * v1
    return y, states[:, 0], states[:, 1]


def run3(x, b=(B3, B3, B3), k=K3, v=(0.0, 0.0, 0.0)):
    """Bits y (+-1) and the states v1, v2, v3 seen by each decision of the third-order loop, with no
    overload detection."""
    x = np.asarray(x, dtype=float)
    b1, b2, b3 = b
    k1, k2, k3 = k
    v1, v2, v3 = v
    y = np.empty(len(x))
    states = np.empty((len(x), 3))
    for n, sample in enumerate(x.tolist()):
        states[n] = v1, v2, v3
        bit = 1.0 if sample + k1 * v1 + k2 * v2 + k3 * v3 >= 0 else -1.0
        y[n] = bit
        v1, v2, v3 = v1 + b1 * (sample - bit), v2 + b2 * v1, v3 + b3 * v2
    return y, states[:, 0], states[:, 1], states[:, 2]


def longest_run(bits):
    """Length of the longest run of equal decisions."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) == 0 or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("a bitstream holds only +1 and -1")
    edges = np.flatnonzero(np.diff(bits)) + 1
    bounds = np.concatenate([[0], edges, [len(bits)]])
    return int(np.diff(bounds).max())


def stable_dc(overloads, levels):
    """The largest level such that neither it nor any smaller level of the list, of either sign,
    overloads; overloads(level) tells whether a DC input at that level overloads. Zero stands
    when the smallest level already overloads."""
    levels = np.sort(np.asarray(levels, dtype=float))
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.isfinite(levels)) or levels[0] <= 0:
        raise ValueError("the levels must be positive and finite")
    stable = 0.0
    for level in levels:
        if overloads(level) or overloads(-level):
            break
        stable = float(level)
    return stable


def coherent_tone(samples, frequency_hz=None, fs=FS_HZ):
    """An odd bin close to the requested frequency, so the tone is coherent and not a harmonic of the record."""
    frequency_hz = frequency_hz or BAND_HZ / 4
    cycles = int(round(frequency_hz * samples / fs))
    return cycles + (cycles % 2 == 0)


def sine(samples, amplitude, cycles):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def band_powers(bits, cycles, fs=FS_HZ, band_hz=BAND_HZ, width=3):
    """(tone, harmonics, rest): in-band powers of a record with a coherent tone in bin `cycles`
    (Hann window, each tone and harmonic taken over +-width bins, DC bins left out). Rows of a 2-D
    array are records of one tone whose complex spectra are averaged first, which keeps what is
    locked to the tone and lowers the rest."""
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    if bits.ndim != 2 or bits.shape[1] < 1024 or not np.all(np.isfinite(bits)):
        raise ValueError("the spectrum needs finite records of at least 1024 samples")
    samples = bits.shape[1]
    # The periodic Hann window leaves a coherent tone in its own bin and the two beside it. The
    # symmetric one (np.hanning) leaks -70 dB into the bins two away in a record of 1024 words.
    window = np.hanning(samples + 1)[:-1]
    transforms = np.fft.rfft((bits - bits.mean(axis=1, keepdims=True)) * window, axis=1)
    spectrum = np.abs(transforms.mean(axis=0)) ** 2
    edge = int(band_hz * samples / fs)
    if not width < cycles < edge - width:
        raise ValueError("the tone lies outside the band")
    tone = spectrum[cycles - width:cycles + width + 1].sum()
    harmonics = sum(spectrum[order * cycles - width:order * cycles + width + 1].sum()
                    for order in range(2, edge // cycles + 1) if order * cycles + width <= edge)
    rest = spectrum[width:edge + 1].sum() - tone - harmonics
    return tone, harmonics, rest


def sndr_db(bits, cycles, fs=FS_HZ, band_hz=BAND_HZ, width=3):
    """In-band signal to noise and distortion of a record with a coherent tone in bin `cycles` (Hann window)."""
    tone, harmonics, rest = band_powers(bits, cycles, fs, band_hz, width)
    return 10 * np.log10(tone / (harmonics + rest))


def window_mean(bits):
    bits = np.asarray(bits, dtype=float)
    if len(bits) == 0 or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("a bitstream holds only +1 and -1")
    return bits.mean()


def word_sqnr_db(run, words=1024):
    """SQNR of the words of a -6 dBFS sine through the reference decimator, over `words` words in
    which the tone is coherent (run maps an input record to its bits)."""
    from . import decimator

    period = words * decimator.RATIO
    cycles = coherent_tone(period)
    x = sine((words + decimator.FLAGGED_WORD - 1) * decimator.RATIO, 0.5, cycles * (words + decimator.FLAGGED_WORD - 1) / words)
    rate = FS_HZ / decimator.RATIO
    return sndr_db(decimator.flagged_words(run(x)[0]), cycles, fs=rate, band_hz=rate / 2)


def overloads3(level, k=K3, dither=0.0, seed=1):
    """Whether a DC input overloads the third-order loop within STABLE_CYCLES, with white noise of
    rms dither (FS) a sample added to it."""
    x = level + dither * np.random.default_rng(seed).standard_normal(STABLE_CYCLES)
    return longest_run(run3(x, k=k)[0]) >= OVERLOAD_RUN


def second_order():
    samples = 1 << 16
    cycles = coherent_tone(samples)
    y, v1, v2 = run(sine(samples, 0.5, cycles))
    print(f"tone_bin = {cycles}")
    print(f"sqnr_db = {sndr_db(y, cycles):.2f}")
    print(f"v1_peak_fs = {np.abs(v1).max():.3f}")
    print(f"v2_peak_fs = {np.abs(v2).max():.3f}")
    worst_v2 = max(np.abs(run(np.full(4096, level))[2]).max() for level in np.linspace(-0.9, 0.9, 37))
    print(f"v2_peak_dc_fs = {worst_v2:.3f}")
    spread = [sndr_db(run(sine(samples, 0.5, bins))[0], bins) for bins in range(21, 131, 2)]
    print(f"sqnr_db_least = {min(spread):.2f}")
    print(f"sqnr_db_median = {np.median(spread):.2f}")
    print(f"sqnr_db_greatest = {max(spread):.2f}")
    window = [abs(window_mean(run(np.full(256, level))[0]) - level) * 100 for level in (0.3, -0.45)]
    print(f"window_error_pct_0p3 = {window[0]:.3f}")
    print(f"window_error_pct_m0p45 = {window[1]:.3f}")
    print(f"word_sqnr_db = {word_sqnr_db(run):.2f}")


def third_order():
    samples = 1 << 16
    cycles = coherent_tone(samples)
    y, v1, v2, v3 = run3(sine(samples, 0.5, cycles))
    print(f"sqnr3_db = {sndr_db(y, cycles):.2f}")
    spread = [sndr_db(run3(sine(samples, 0.5, bins))[0], bins) for bins in range(21, 131, 2)]
    print(f"sqnr3_db_least = {min(spread):.2f}")
    print(f"sqnr3_db_median = {np.median(spread):.2f}")
    print(f"sqnr3_db_greatest = {max(spread):.2f}")
    for name, state in (("v1", v1), ("v2", v2), ("v3", v3)):
        print(f"{name}_peak3_fs = {np.abs(state).max():.3f}")
    print(f"word_sqnr3_db = {word_sqnr_db(run3):.2f}")

    # DC inside the range, +-0.01 to +-0.75 FS
    inside = np.round(np.arange(1, 76) * 0.01, 2)
    records = [run3(np.full(STABLE_CYCLES, level)) for level in np.concatenate([inside, -inside])]
    for index, name in enumerate(("v1", "v2", "v3"), start=1):
        print(f"{name}_peak3_dc_fs = {max(np.abs(record[index]).max() for record in records):.3f}")
    print(f"longest_run3_in_range = {max(longest_run(record[0]) for record in records)}")

    # The plan's rounding of the synthesised weights beside the implemented ones, noise-free and
    # with white noise at the input of about the circuit's thermal noise
    levels = np.round(np.arange(1, 91) * 0.01, 2)
    for weights in (WEIGHTS3, (2, 6, 9, 6)):
        k = tuple(weight / weights[0] for weight in weights[1:])
        name = "".join(map(str, weights))
        for level in (0.75, -0.75):
            longest = longest_run(run3(np.full(STABLE_CYCLES, level), k=k)[0])
            print(f"longest_run3_{name}_{'m' if level < 0 else ''}0p75 = {longest}")
        print(f"stable_dc3_{name}_fs = {stable_dc(lambda level: overloads3(level, k), levels):.2f}")
        least = min(stable_dc(lambda level: overloads3(level, k, DITHER_FS, seed), levels) for seed in range(1, 5))
        print(f"stable_dc3_{name}_dithered_fs = {least:.2f}")


def main():
    second_order()
    third_order()


if __name__ == "__main__":
    main()
