import numpy as np

FS_HZ = 1.024e6
OSR = 128
BAND_HZ = FS_HZ / (2 * OSR)
FULL_SCALE_V = 0.9  # differential

B1, B2 = 0.25, 0.25
K1, K2 = 2 / B1, 1 / (B1 * B2)


def run(x, b1=B1, b2=B2, k1=K1, k2=K2, v1=0.0, v2=0.0):
    """Bits y (+-1) and the integrator states v1, v2 seen by each decision."""
    x = np.asarray(x, dtype=float)
    y = np.empty(len(x))
    states = np.empty((len(x), 2))
    for n, sample in enumerate(x):
        states[n] = v1, v2
        y[n] = 1.0 if sample + k1 * v1 + k2 * v2 >= 0 else -1.0
        v1, v2 = v1 + b1 * (sample - y[n]), v2 + b2 * v1
    return y, states[:, 0], states[:, 1]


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
    transforms = np.fft.rfft((bits - bits.mean(axis=1, keepdims=True)) * np.hanning(samples), axis=1)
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


def main():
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


if __name__ == "__main__":
    main()
