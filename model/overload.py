import dataclasses

import numpy as np

from . import loop

# Linear output range of each integrator, differential, in FS: OTA1 keeps its gain to 0.5 V and
# OTA2 swings +-0.35 V a side
RANGE_FS = (0.5 / loop.FULL_SCALE_V, 0.7 / loop.FULL_SCALE_V, 0.7 / loop.FULL_SCALE_V)


@dataclasses.dataclass
class Recovery:
    detected: int              # index of the bit whose edge raised overload
    valid_low: int             # bits presented with valid low from that edge on
    recovered: int             # index of the first flagged bit after it
    flagged_out_before: int    # flagged bits with a state out of range before the detection
    flagged_out_after: int     # and from the detection on
    reset_state_fs: float      # largest state seen by the first flagged bit after the recovery


def out_of_range(states):
    """For each bit, whether any integrator state it saw lies outside that integrator's range."""
    states = [np.asarray(state, dtype=float) for state in states]
    if not 2 <= len(states) <= 3 or any(state.shape != states[0].shape or not np.all(np.isfinite(state)) for state in states):
        raise ValueError("out_of_range needs two or three finite state records of equal length")
    return np.any([np.abs(state) > limit for state, limit in zip(states, RANGE_FS)], axis=0)


def recovery(valid, flag, states):
    """The first overload of a record: valid and the overload flag as presented with each bit (0
    or 1), and the integrator states that each bit's decision saw."""
    valid, flag = np.asarray(valid), np.asarray(flag)
    if valid.shape != flag.shape or valid.ndim != 1 or not np.all(np.isin(valid, (0, 1))) or not np.all(np.isin(flag, (0, 1))):
        raise ValueError("valid and overload must be records of 0 and 1 of equal length")
    outside = out_of_range(states)
    if outside.shape != valid.shape:
        raise ValueError("the states and flags differ in length")
    rises = np.flatnonzero(np.diff(flag) == 1) + 1
    if flag[0] == 1 or len(rises) == 0:
        raise ValueError("the overload flag never rose from low")
    detected = int(rises[0])
    if valid[detected] != 0:
        raise ValueError("valid was still high on the edge that raised overload")
    later = np.flatnonzero(valid[detected:] == 1)
    if len(later) == 0:
        raise ValueError("valid never rose again after the overload")
    recovered = detected + int(later[0])
    flagged = valid == 1
    return Recovery(
        detected=detected,
        valid_low=recovered - detected,
        recovered=recovered,
        flagged_out_before=int(np.count_nonzero(flagged[:detected] & outside[:detected])),
        flagged_out_after=int(np.count_nonzero(flagged[detected:] & outside[detected:])),
        reset_state_fs=float(max(abs(np.asarray(state, dtype=float)[recovered]) for state in states)),
    )
