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


def registers(bits, valid):
    """drdy, data and the data_valid flag as the registers hold them after each rising clk edge,
    where edge n samples bits[n] and valid[n]. A bit of 1 counts +1 and a bit of 0 counts -1."""
    bits, valid = flags(bits, "bits"), flags(valid, "valid")
    if len(bits) != len(valid):
        raise ValueError("bits and valid differ in length")
    drdy = np.zeros(len(bits), dtype=int)
    data = np.zeros(len(bits), dtype=int)
    flagged = np.zeros(len(bits), dtype=int)

    integrators, delays = [0, 0, 0], [0, 0, 0]
    phase = words = word = flag = 0
    for n, (bit, high) in enumerate(zip(bits, valid)):
        if not high:
            integrators, delays = [0, 0, 0], [0, 0, 0]
            phase = words = word = flag = 0
            continue

        # INTEGRATORS AT fs
        # Each takes the output of the one before as it stood before this edge.
        inputs = [1 if bit else -1, *integrators[:2]]
        integrators = [wrap(state + step) for state, step in zip(integrators, inputs)]
        carry = integrators[2]

        # DIFFERENTIATORS AT fs / RATIO
        if phase == RATIO - 1:
            for stage in range(3):
                carry, delays[stage] = wrap(carry - delays[stage]), carry
            word = min(carry, DATA_MAX)
            words = min(words + 1, FLAGGED_WORD)
            flag = int(words == FLAGGED_WORD)
            drdy[n] = 1
        phase = (phase + 1) % RATIO
        data[n], flagged[n] = word, flag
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
