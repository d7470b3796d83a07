import math

import numpy as np

from . import decimator, loop

WORD_FS = 2 ** (decimator.DATA_BITS - 1)   # data word of a full-scale input
LSB_UV = loop.FULL_SCALE_V / WORD_FS * 1e6
MIN_LEVELS = 3


def checked_inputs(inputs):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) < MIN_LEVELS or not np.all(np.isfinite(inputs)):
        raise ValueError(f"a DC transfer needs {MIN_LEVELS} or more finite input levels")
    if len(np.unique(inputs)) != len(inputs):
        raise ValueError("the input levels repeat")
    return inputs


def checked_words(words, count):
    if len(words) != count:
        raise ValueError(f"{len(words)} records of words for {count} input levels")
    records = [np.asarray(record, dtype=float) for record in words]
    for record in records:
        if record.ndim != 1 or len(record) < 2 or not np.all(np.isfinite(record)):
            raise ValueError("each level needs two or more finite words")
    return records


def line(inputs, means):
    """(offset, gain error, residuals) of the least-squares line through the mean outputs against
    the inputs, all in FS: the line at zero input, its slope less one, and each mean less the line."""
    inputs = checked_inputs(inputs)
    means = np.asarray(means, dtype=float)
    if means.shape != inputs.shape or not np.all(np.isfinite(means)):
        raise ValueError("the means must be finite, one for each input level")
    centred = inputs - inputs.mean()
    slope = float(np.dot(centred, means - means.mean()) / np.dot(centred, centred))
    offset = float(means.mean() - slope * inputs.mean())
    return offset, slope - 1, means - (offset + slope * inputs)


def worst(inputs, residuals):
    """(size, input): the largest residual magnitude and the input level where it lies."""
    inputs, residuals = np.asarray(inputs, dtype=float), np.asarray(residuals, dtype=float)
    if residuals.shape != inputs.shape or len(inputs) == 0 or not np.all(np.isfinite(residuals)):
        raise ValueError("the residuals must be finite, one for each input level")
    index = int(np.argmax(np.abs(residuals)))
    return float(abs(residuals[index])), float(inputs[index])


def dc_transfer(inputs, words):
    """DC transfer from the data words (LSB) taken at each input level (FS). Offset, gain error and
    INL are in ppm of full scale, INL the largest distance of a level's mean from the line, and
    the residuals' rms about the line takes out the line's two degrees of freedom."""
    inputs = checked_inputs(inputs)
    records = checked_words(words, len(inputs))
    means = np.array([record.mean() for record in records]) / WORD_FS
    offset, gain_error, residuals = line(inputs, means)
    inl, at = worst(inputs, residuals)
    return {
        "offset_ppm": offset * 1e6,
        "gain_error_ppm": gain_error * 1e6,
        "inl_ppm": inl * 1e6,
        "inl_at_fs": at,
        "residual_rms_ppm": math.sqrt(float(np.sum(residuals ** 2)) / (len(inputs) - 2)) * 1e6,
        "means_fs": means,
        "residuals_ppm": residuals * 1e6,
        "rms_lsb": np.array([record.std(ddof=1) for record in records]),
    }


def word_noise(inputs, rms, thermal):
    """Word noise over the levels (LSB): the least and greatest of the levels' rms with the level
    where each lies, their median, and the levels at which the thermal part leads, taken as those
    whose rms is under sqrt(2) thermal (the thermal part then exceeds the rest, the two adding in
    power), with the largest input among them (0 where there are none)."""
    inputs = checked_inputs(inputs)
    rms = np.asarray(rms, dtype=float)
    if rms.shape != inputs.shape or not np.all(np.isfinite(rms)) or np.any(rms < 0):
        raise ValueError("the word noise must be finite and not negative, one for each input level")
    if not (thermal >= 0 and math.isfinite(thermal)):
        raise ValueError("the thermal part must be finite and not negative")
    least, greatest = int(np.argmin(rms)), int(np.argmax(rms))
    led = np.abs(inputs[rms < math.sqrt(2) * thermal])
    return {
        "least_lsb": float(rms[least]), "least_at_fs": float(inputs[least]),
        "greatest_lsb": float(rms[greatest]), "greatest_at_fs": float(inputs[greatest]),
        "median_lsb": float(np.median(rms)),
        "thermal_led_levels": len(led), "thermal_led_within_fs": float(led.max()) if len(led) else 0.0,
    }


def sinc3_kernel(ratio=decimator.RATIO):
    """Weights of the bits in one word, summing to one."""
    box = np.ones(ratio)
    return np.convolve(np.convolve(box, box), box) / ratio ** 3


def thermal_word_rms(first_rms, second_rms, b1=loop.B1, ratio=decimator.RATIO):
    """Rms of a word (LSB) from white noise of the given rms per sample (FS) at the inputs of
    integrators 1 and 2, through the loop's linear transfers (as in circuit.in_band_power) and the
    sinc3 weights: 2 z^-1 - z^-2 from integrator 1 and z^-1 (1 - z^-1) / b1 from integrator 2."""
    if not (first_rms >= 0 and second_rms >= 0 and b1 > 0) or not all(map(math.isfinite, (first_rms, second_rms, b1))):
        raise ValueError("noise must be finite and not negative, and b1 positive")
    kernel = sinc3_kernel(ratio)
    first = np.convolve(kernel, [0.0, 2.0, -1.0])
    second = np.convolve(kernel, [0.0, 1.0, -1.0]) / b1
    power = first_rms ** 2 * np.sum(first ** 2) + second_rms ** 2 * np.sum(second ** 2)
    return math.sqrt(power) * WORD_FS
