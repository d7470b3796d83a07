import numpy as np

RATIO = 128
WIDTH = 23                      # holds +-RATIO**3, which 22 bits cannot
DATA_BITS = 22
DATA_MAX = (1 << (DATA_BITS - 1)) - 1
FLAGGED_WORD = 3                # the first word whose 3 RATIO - 2 bit window follows the first valid bit


def wrap(value, width=WIDTH):
    """Two's complement value of the low `width` bits."""
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def flags(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isin(values, (0, 1))):
        raise ValueError(f"{name} must be a record of 0 and 1")
    return values.astype(int)


def kernel():
    """The sinc3 kernel: three boxes of RATIO ones convolved, 3 RATIO - 2 taps summing to RATIO**3."""
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def registers(bits, valid):
    """drdy, data and the data_valid flag as the registers hold them after each rising clk edge,
    where edge n samples bits[n] and valid[n]. A bit of 1 counts +1 and a bit of 0 counts -1.

    Within each stretch of valid high that starts at edge n0, a word is read on every edge
    n = n0 + k RATIO - 1 (k = 1, 2, ...). It is the +-1 stream of the stretch, zero before n0,
    convolved with the sinc3 kernel and read at n - 2, so its window ends two bits before the
    edge, saturated to DATA_MAX. data holds the last word, and data_valid is high from the
    FLAGGED_WORD-th word of the stretch. Everything is zero while valid is low."""
    bits, valid = flags(bits, "bits"), flags(valid, "valid")
    if len(bits) != len(valid):
        raise ValueError("bits and valid differ in length")
    drdy = np.zeros(len(bits), dtype=int)
    data = np.zeros(len(bits), dtype=int)
    flagged = np.zeros(len(bits), dtype=int)

    edges = np.flatnonzero(np.diff(np.r_[0, valid, 0]))
    for start, stop in zip(edges[::2], edges[1::2]):
        filtered = np.convolve(2 * bits[start:stop] - 1, kernel())
        for number, end in enumerate(range(start + RATIO - 1, stop, RATIO), start=1):
            drdy[end] = 1
            data[end:stop] = min(int(filtered[end - start - 2]), DATA_MAX)
            flagged[end:stop] = int(number >= FLAGGED_WORD)
    return drdy, data, flagged


def outputs(bits, valid, live):
    """The module's outputs read after each edge, while the valid input is live[n]: the registers
    while it is high, and zero while it is low."""
    live = flags(live, "live")
    drdy, data, flagged = registers(bits, valid)
    if len(live) != len(drdy):
        raise ValueError("live and bits differ in length")
    return drdy * live, data * live, flagged * live


def flagged_words(bits):
    """Words flagged valid in a record of +-1 bits that follows a wake-up, valid throughout."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.isin(bits, (-1, 1))):
        raise ValueError("a bitstream holds only +1 and -1")
    drdy, data, flagged = registers((bits > 0).astype(int), np.ones(len(bits), dtype=int))
    return data[(drdy == 1) & (flagged == 1)]
