import dataclasses

import numpy as np

from . import loop

SETTLED_CYCLES = 16      # cycles that must follow the loop equations from the wake bit on
STEP_TOLERANCE_FS = 0.03
DECISION_MARGIN_FS = 0.1


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2 or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ValueError("crossings needs two finite columns of equal length over rising time")
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise ValueError("a sample time lies outside the record")
    return np.interp(at, time, value)


@dataclasses.dataclass
class Conversion:
    """Bits in the order the sequencer presents them, each with the edge that presents it."""

    edges: np.ndarray      # rising clk edge that presents bit n
    bits: np.ndarray       # +-1
    valid: np.ndarray      # 0 or 1
    v1: np.ndarray         # integrator states in full-scale units, held in the phi1 before the decision of bit n
    v2: np.ndarray
    v3: np.ndarray = None  # integrator 3, where the transient holds it


def conversion(columns, vddd, vdda, state_lead=10e-9):
    """Read bits, valid and the held integrator states from a transient's columns (SI units).
    Integrator 3's state is read where the columns hold both v3p and v3n."""
    for name in ("time", "clk", "bs", "valid", "v1p", "v1n", "v2p", "v2n"):
        if name not in columns:
            raise ValueError(f"the transient has no column {name}")
    if ("v3p" in columns) != ("v3n" in columns):
        raise ValueError("the transient holds one side of v3 only")
    time = columns["time"]
    rises = crossings(time, columns["clk"], vddd / 2, rising=True)
    falls = crossings(time, columns["clk"], vddd / 2, rising=False)
    # Bit n is decided at the clk fall before the edge that presents it; its states are held just before that fall.
    decided = np.array([falls[falls < edge].max() if np.any(falls < edge) else np.nan for edge in rises])
    keep = np.isfinite(decided) & (rises + (rises[1] - rises[0]) / 2 < time[-1])
    rises, decided = rises[keep], decided[keep]
    middle = rises + (rises[1] - rises[0]) / 2
    bits = np.where(sample(time, columns["bs"], middle) > vddd / 2, 1.0, -1.0)
    valid = (sample(time, columns["valid"], middle) > vddd / 2).astype(int)
    held = decided - state_lead
    v1 = (sample(time, columns["v1p"], held) - sample(time, columns["v1n"], held)) / loop.FULL_SCALE_V
    states = [(sample(time, columns[f"{name}p"], held) - sample(time, columns[f"{name}n"], held)) / loop.FULL_SCALE_V
              for name in ("v1", "v2", "v3") if f"{name}p" in columns]
    return Conversion(rises, bits, valid, *states)


def trip_point(u, bits, margin=DECISION_MARGIN_FS):
    """(threshold, wrong decisions): the comparator trip point on u = x + k1 v1 + k2 v2 that leaves
    the fewest decisions of the wrong sign more than margin away from it, the one nearest zero
    among equals, and how many such decisions it still leaves."""
    u, bits = np.asarray(u, dtype=float), np.asarray(bits, dtype=float)
    if len(u) == 0 or u.shape != bits.shape or not np.all(np.isfinite(u)) or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("trip_point needs finite levels and decisions of +-1, equal in number")
    # the count changes only where a threshold passes u + margin of a high or u - margin of a low decision
    steps = np.unique(np.where(bits > 0, u + margin, u - margin))
    candidates = np.concatenate([[0.0, steps[0] - 1.0, steps[-1] + 1.0], (steps[:-1] + steps[1:]) / 2])
    wrong = np.array([np.count_nonzero(((bits > 0) & (u - level <= -margin)) | ((bits < 0) & (u - level >= margin)))
                      for level in candidates])
    fewest = np.flatnonzero(wrong == wrong.min())
    best = fewest[np.argmin(np.abs(candidates[fewest]))]
    return float(candidates[best]), int(wrong[best])


def states(conversion, order):
    """The integrator states of a conversion that the loop of the given order uses."""
    if order == 2:
        return conversion.v1, conversion.v2
    if order == 3:
        if conversion.v3 is None:
            raise ValueError("a third-order conversion needs the states of integrator 3")
        return conversion.v1, conversion.v2, conversion.v3
    raise ValueError(f"the loop has order 2 or 3, not {order}")


def quantizer_input(x, conversion, order=2):
    """u that the comparator weighs: x + k1 v1 + k2 v2, or x + k1 v1 + k2 v2 + k3 v3 with loop.K3."""
    weights = (loop.K1, loop.K2) if order == 2 else loop.K3
    return x + sum(weight * state for weight, state in zip(weights, states(conversion, order)))


def follows_loop(x, conversion, b1=loop.B1, b2=loop.B2, trip=0.0, order=2, b3=loop.B3):
    """For each bit but the last, whether its decision and the integrator steps after it obey the
    loop equations of the given order, with the comparator tripping at u = trip."""
    c = conversion
    held = states(c, order)
    u = quantizer_input(x, c, order)[:-1] - trip
    ok = (np.abs(u) < DECISION_MARGIN_FS) | (np.sign(u) == c.bits[:-1])
    inputs = [(b1, x - c.bits[:-1]), (b2, held[0][:-1])] + ([(b3, held[1][:-1])] if order == 3 else [])
    for state, (b, drive) in zip(held, inputs):
        ok &= np.abs(np.diff(state) - b * drive) < STEP_TOLERANCE_FS
    return ok


def wake(x, conversion, pd_release, order=2):
    """(wake time, flagged bits before it): the wake bit is the first flagged bit from which
    SETTLED_CYCLES cycles follow the loop equations of the given order."""
    flagged = np.flatnonzero(conversion.valid)
    if len(flagged) == 0:
        raise ValueError("valid never rose")
    if np.any(conversion.valid[flagged[0]:] == 0):
        raise ValueError("valid fell again while converting")
    # The comparator's own offset moves its trip point, which the loop shapes away, so each
    # decision is judged against the trip point read from the flagged bits.
    u = quantizer_input(x, conversion, order)
    trip, _ = trip_point(u[flagged], conversion.bits[flagged])
    good = follows_loop(x, conversion, trip=trip, order=order)
    for index in flagged:
        if index + SETTLED_CYCLES <= len(good) and good[index:index + SETTLED_CYCLES].all():
            return conversion.edges[index] - pd_release, int(index - flagged[0])
    raise ValueError("no flagged bit is followed by a run of cycles that obey the loop equations")


def retime_errors(time, clk, decision, bs, vddd, released, guard=20e-9):
    """Rising clk edges after the power-down release where bs just after the edge differs from
    the comparator decision just before it."""
    columns = [np.asarray(column, dtype=float) for column in (time, clk, decision, bs)]
    if any(column.shape != columns[0].shape or not np.all(np.isfinite(column)) for column in columns):
        raise ValueError("retiming needs four finite columns of equal length")
    time, clk, decision, bs = columns
    edges = crossings(time, clk, vddd / 2, rising=True)
    edges = edges[(edges > released) & (edges - guard > time[0]) & (edges + guard < time[-1])]
    if len(edges) == 0:
        raise ValueError("no rising clk edge after the release")
    before = sample(time, decision, edges - guard) > vddd / 2
    after = sample(time, bs, edges + guard) > vddd / 2
    return int(np.count_nonzero(before != after)), len(edges)


def first_difference(reference, run):
    """(first bit index where two conversions differ, or the common length, and the largest v1
    difference in FS before it) for runs of one circuit under two simulator settings."""
    count = min(len(reference.bits), len(run.bits))
    if count == 0:
        raise ValueError("a conversion holds no bits")
    unlike = np.flatnonzero(reference.bits[:count] != run.bits[:count])
    first = int(unlike[0]) if len(unlike) else count
    deviation = float(np.abs(reference.v1[:first] - run.v1[:first]).max()) if first else 0.0
    return first, deviation


def dc_error_pct(x, conversion, count=256):
    flagged = np.flatnonzero(conversion.valid)
    if len(flagged) == 0 or flagged[0] + count > len(conversion.bits):
        raise ValueError(f"fewer than {count} valid bits")
    window = conversion.bits[flagged[0]:flagged[0] + count]
    return abs(loop.window_mean(window) - x) * 100, window


def mean_difference_pct(model_bits, circuit_bits):
    """100 times the difference of the means of two bitstream windows of equal length (% FS)."""
    if len(model_bits) != len(circuit_bits):
        raise ValueError("the two windows differ in length")
    return abs(loop.window_mean(model_bits) - loop.window_mean(circuit_bits)) * 100


def window(conversion, count=256, order=2):
    """(bits, v1, v2) of the first count flagged bits, each with the states its decision saw, and
    v3 after them in third-order mode."""
    flagged = np.flatnonzero(conversion.valid)
    if len(flagged) == 0 or flagged[0] + count > len(conversion.bits):
        raise ValueError(f"fewer than {count} valid bits")
    span = slice(flagged[0], flagged[0] + count)
    if np.any(conversion.valid[span] == 0):
        raise ValueError("valid fell inside the window")
    return (conversion.bits[span], *(state[span] for state in states(conversion, order)))


def tracking_pct(model, circuit):
    """100 times the largest difference of two state records of equal length (% FS)."""
    model, circuit = np.asarray(model, dtype=float), np.asarray(circuit, dtype=float)
    if model.shape != circuit.shape or model.ndim != 1 or len(model) == 0 or not np.all(np.isfinite(model - circuit)):
        raise ValueError("tracking compares two finite state records of equal length")
    return float(np.max(np.abs(model - circuit)) * 100)


def fit_steps(x, bits, v1, v2, v3=None):
    """(b1, offset1, b2, offset2) that fit the steps of a state record by least squares:
    v1[n+1] - v1[n] = b1 (x - y[n] + offset1) and v2[n+1] - v2[n] = b2 (v1[n] + offset2), and
    (b3, offset3) after them where v3 is given: v3[n+1] - v3[n] = b3 (v2[n] + offset3). The
    offsets are those of the circuit, referred to each integrator's input (FS)."""
    held = [v1, v2] if v3 is None else [v1, v2, v3]
    bits, *held = (np.asarray(column, dtype=float) for column in (bits, *held))
    x = np.broadcast_to(np.asarray(x, dtype=float), bits.shape)
    if (len(bits) < 3 or any(state.shape != bits.shape for state in held) or not np.all(np.isin(bits, (-1.0, 1.0)))
            or not all(np.all(np.isfinite(state)) for state in held) or not np.all(np.isfinite(x))):
        raise ValueError("the fit needs three or more decisions of +-1 with finite states and input")
    fits = []
    for drive, state in zip([(x - bits)[:-1]] + [state[:-1] for state in held[:-1]], held):
        columns = np.column_stack([drive, np.ones(len(drive))])
        if np.linalg.matrix_rank(columns) < 2:
            raise ValueError("an integrator's input never moves, so its coefficient has nothing to fit")
        (b, intercept), *_ = np.linalg.lstsq(columns, np.diff(state), rcond=None)
        if b == 0:
            raise ValueError("an integrator's state does not follow its input")
        fits += [float(b), float(intercept / b)]
    return tuple(fits)


def drift(difference):
    """Steady drift per cycle of a difference that starts at zero: the least-squares slope through
    the origin over the cycle count."""
    difference = np.asarray(difference, dtype=float)
    if difference.ndim != 1 or len(difference) < 2 or not np.all(np.isfinite(difference)):
        raise ValueError("a drift needs two or more finite differences")
    cycles = np.arange(len(difference))
    return float(cycles @ difference / (cycles @ cycles))


def fit_coefficients(x, bits, v1, v2, v3=None):
    """(b1, b2) of fit_steps, and b3 after them where v3 is given."""
    return fit_steps(x, bits, v1, v2, v3)[::2]