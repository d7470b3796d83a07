import cmath
import dataclasses
import math

import numpy as np

from . import loop

SETTLE_S = 400e-9        # integrating phase, as the settling row takes it
SLEW_BINDS = 0.9         # a step slews when its peak slope falls below this share of the linear one


def step_residual(time, unity, pole):
    """Share of a step still to settle after time, for a loop gain unity/(s (1 + s/pole)) closed to
    1/(1 + s/unity + s^2/(unity pole))."""
    if math.isinf(unity):
        return 0.0
    if math.isinf(pole):
        return math.exp(-unity * time)
    root = cmath.sqrt(pole * pole - 4 * unity * pole)
    fast, slow = (-pole - root) / 2, (-pole + root) / 2
    if abs(fast - slow) < 1e-9 * abs(slow):
        return ((1 - slow * time) * cmath.exp(slow * time)).real
    return ((fast * cmath.exp(slow * time) - slow * cmath.exp(fast * time)) / (fast - slow)).real


def peak_rate(unity, pole):
    """Largest slope of the closed loop's unit step response (1/s): unity for a single pole."""
    if math.isinf(pole) or math.isinf(unity):
        return unity
    span = np.linspace(0, 12 / min(unity, pole / 2), 4001)
    residual = np.array([step_residual(t, unity, pole) for t in span])
    return float(np.max(-np.diff(residual) / np.diff(span)))


@dataclasses.dataclass(frozen=True)
class Integrator:
    """One SC integrator as its block simulations describe it. Levels are in full scale."""

    b: float                 # Cs/Cf
    gain: float              # OTA DC gain at zero output (V/V)
    gain_high: float         # at +edge
    gain_low: float          # at -edge
    edge: float              # output at which gain_high was taken
    beta_hold: float         # feedback factor holding (phi1)
    beta_int: float          # feedback factor integrating (phi2)
    unity: float             # loop unity-gain frequency while integrating, beta omega_t (rad/s)
    pole: float              # second pole of that loop (rad/s), inf for a single pole
    slew: float              # output slew rate (FS/s), inf where it does not bind
    switch_rms: float        # sampled switch noise per sample, referred to the integrator input
    opamp_rms: float         # sampled op-amp noise per sample, the same
    edge_low: float = math.nan   # size of the negative output at which gain_low was taken, edge where not given
    offset: float = 0.0          # input-referred offset added to each input (FS)
    settled: float = dataclasses.field(init=False, repr=False)   # share of a linear step left at SETTLE_S
    linear: float = dataclasses.field(init=False, repr=False)    # largest step that does not slew

    def __post_init__(self):
        if math.isnan(self.edge_low):
            object.__setattr__(self, "edge_low", self.edge)
        values = (self.b, self.gain, self.gain_high, self.gain_low, self.edge, self.edge_low, self.beta_hold, self.beta_int,
                  self.unity, self.pole, self.slew)
        if (not all(value > 0 for value in values) or not (self.switch_rms >= 0 and self.opamp_rms >= 0)
                or not math.isfinite(self.offset)):
            raise ValueError(f"integrator figures must be positive: {self}")
        object.__setattr__(self, "settled", step_residual(SETTLE_S, self.unity, self.pole))
        linear = math.inf if math.isinf(self.slew) else self.slew / peak_rate(self.unity, self.pole)
        object.__setattr__(self, "linear", linear)

    @classmethod
    def ideal(cls, b):
        inf = math.inf
        return cls(b, inf, inf, inf, 1.0, 1.0, 1.0, inf, inf, inf, 0.0, 0.0)

    def inverse_gain(self, v):
        """1/A at output v, parabolic between the gain at zero and the gain at the edge on v's side."""
        edge_gain, edge = (self.gain_high, self.edge) if v >= 0 else (self.gain_low, self.edge_low)
        return 1 / self.gain + (1 / edge_gain - 1 / self.gain) * (v / edge) ** 2

    def residual(self, step):
        """Part of an output step not reached at the end of the integrating phase. The OTA slews
        until the rest of the step can settle linearly, as in the usual one-pole model, and the
        linear part follows the two-pole loop."""
        if abs(step) <= self.linear:
            return step * self.settled
        slewing = (abs(step) - self.linear) / self.slew
        if slewing >= SETTLE_S:
            return math.copysign(abs(step) - self.slew * SETTLE_S, step)
        return math.copysign(self.linear, step) * step_residual(SETTLE_S - slewing, self.unity, self.pole)

    def update(self, v, u):
        """State after one transfer of input u into the integrator holding v. Charge conservation at
        the summing node, whose error is -v/A in both phases, gives
        v' (1 + 1/(A beta_int)) = v (1 + 1/(A beta_hold)) + b (u + offset)."""
        charge = self.b * (u + self.offset)
        goal = v + charge
        held = v * (1 + self.inverse_gain(v) / self.beta_hold)
        target = (held + charge) / (1 + self.inverse_gain(goal) / self.beta_int)
        return target - self.residual(target - v)


def noise(integrator, count, generator):
    """The integrator's two sampled-noise sequences (switches, op-amp), each white and Gaussian."""
    switches = generator.standard_normal(count) * integrator.switch_rms
    opamp = generator.standard_normal(count) * integrator.opamp_rms
    return switches, opamp


def run(x, first, second, offset=0.0, seed=1, noisy=True, v1=0.0, v2=0.0):
    """Bits y (+-1) and the states v1, v2 seen by each decision. The comparator trips at
    u = x + k1 v1 + k2 v2 = offset. Noise is drawn from one seeded generator in a fixed order."""
    x = np.asarray(x, dtype=float)
    count = len(x)
    if count == 0 or not np.all(np.isfinite(x)):
        raise ValueError("the model needs a finite input record")
    generator = np.random.default_rng(seed)
    drawn = [part * noisy for part in (*noise(first, count, generator), *noise(second, count, generator))]
    into_first = x + drawn[0] + drawn[1]
    into_second = drawn[2] + drawn[3]
    y = np.empty(count)
    states = np.empty((count, 2))
    for n in range(count):
        states[n] = v1, v2
        y[n] = 1.0 if x[n] + loop.K1 * v1 + loop.K2 * v2 >= offset else -1.0
        v1, v2 = first.update(v1, into_first[n] - y[n]), second.update(v2, v1 + into_second[n])
    return y, states[:, 0], states[:, 1]


def track(integrator, inputs, start):
    """States of an integrator fed the given inputs (FS) from the state start, with no noise: one
    state before each input."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) < 2 or not np.all(np.isfinite(inputs)) or not math.isfinite(start):
        raise ValueError("tracking needs two or more finite inputs and a finite starting state")
    states = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        states[n] = start
        start = integrator.update(start, u)
    return states


def in_band_power(rms, stage, osr=loop.OSR, b1=loop.B1):
    """In-band power at the modulator input (FS^2) of white noise of the given rms per sample
    added at the input of integrator `stage` (1 or 2). With NTF = (1 - z^-1)^2 the first
    integrator's noise reaches the output through 1 - NTF = 2 z^-1 - z^-2, the second's through
    z^-1 (1 - z^-1) / b1."""
    edge = math.pi / osr
    if stage == 1:
        integral = 5 * edge - 4 * math.sin(edge)
    elif stage == 2:
        integral = 2 * (edge - math.sin(edge)) / b1 ** 2
    else:
        raise ValueError("the loop has integrators 1 and 2")
    return rms ** 2 * integral / math.pi
