import cmath
import dataclasses
import math

import numpy as np

from . import loop, ntf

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

    def stepper(self):
        """update() as a closure over the figures. It repeats update's arithmetic step for step,
        so the two agree to the bit, and runs the sample loops about three times faster."""
        inverse = 1 / self.gain
        high, low = 1 / self.gain_high - inverse, 1 / self.gain_low - inverse
        edge, edge_low, b, offset = self.edge, self.edge_low, self.b, self.offset
        beta_hold, beta_int, linear, settled, residual = self.beta_hold, self.beta_int, self.linear, self.settled, self.residual

        def step(v, u):
            charge = b * (u + offset)
            goal = v + charge
            held = v * (1 + (inverse + high * (v / edge) ** 2 if v >= 0 else inverse + low * (v / edge_low) ** 2) / beta_hold)
            gain_error = inverse + high * (goal / edge) ** 2 if goal >= 0 else inverse + low * (goal / edge_low) ** 2
            target = (held + charge) / (1 + gain_error / beta_int)
            change = target - v
            return target - (change * settled if abs(change) <= linear else residual(change))

        return step


def noise(integrator, count, generator):
    """The integrator's two sampled-noise sequences (switches, op-amp), each white and Gaussian."""
    switches = generator.standard_normal(count) * integrator.switch_rms
    opamp = generator.standard_normal(count) * integrator.opamp_rms
    return switches, opamp


OVERLOAD_HOLD = 16       # decisions held in reset after an overload, third-order mode


def run(x, first, second, offset=0.0, seed=1, noisy=True, v1=0.0, v2=0.0, third=None, v3=0.0):
    """Second-order mode (third is None): bits y (+-1) and the states v1, v2 seen by each decision.
    The comparator trips at u = x + k1 v1 + k2 v2 = offset.

    Third-order mode: bits y, states v1, v2, v3 and flags (1 for a flagged decision), with the trip
    point on u = x + k1 v1 + k2 v2 + k3 v3 of loop.K3. As the sequencer does, the decision that ends
    a run of loop.OVERLOAD_RUN equal flagged decisions resets the integrators, and the next
    OVERLOAD_HOLD decisions are taken with the integrators held at zero and are not flagged.

    Noise is drawn from one seeded generator in a fixed order, integrator 1 first."""
    x = np.asarray(x, dtype=float)
    count = len(x)
    if count == 0 or x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("the model needs a finite input record")
    stages = (first, second) if third is None else (first, second, third)
    generator = np.random.default_rng(seed)
    drawn = [[part * noisy for part in noise(stage, count, generator)] for stage in stages]
    into_first = (x + drawn[0][0] + drawn[0][1]).tolist()
    into_second = (drawn[1][0] + drawn[1][1]).tolist()
    inputs = x.tolist()
    y = [0.0] * count
    if third is None:
        k1, k2 = loop.K1, loop.K2
        step1, step2 = first.stepper(), second.stepper()
        states = [(0.0, 0.0)] * count
        for n in range(count):
            states[n] = v1, v2
            bit = 1.0 if inputs[n] + k1 * v1 + k2 * v2 >= offset else -1.0
            y[n] = bit
            v1, v2 = step1(v1, into_first[n] - bit), step2(v2, v1 + into_second[n])
        states = np.array(states)
        return np.array(y), states[:, 0], states[:, 1]

    k1, k2, k3 = loop.K3
    step1, step2, step3 = first.stepper(), second.stepper(), third.stepper()
    into_third = (drawn[2][0] + drawn[2][1]).tolist()
    states = [(0.0, 0.0, 0.0)] * count
    flagged = [1] * count
    last, length, held = 0.0, 0, 0
    for n in range(count):
        states[n] = v1, v2, v3
        bit = 1.0 if inputs[n] + k1 * v1 + k2 * v2 + k3 * v3 >= offset else -1.0
        y[n] = bit
        if held:
            flagged[n] = 0
            held -= 1
            continue
        length = length + 1 if bit == last else 1
        last = bit
        if length == loop.OVERLOAD_RUN:
            v1 = v2 = v3 = 0.0
            last, length, held = 0.0, 0, OVERLOAD_HOLD
            continue
        v1, v2, v3 = step1(v1, into_first[n] - bit), step2(v2, v1 + into_second[n]), step3(v3, v2 + into_third[n])
    states = np.array(states)
    return np.array(y), states[:, 0], states[:, 1], states[:, 2], np.array(flagged)


def overloads(flagged):
    """Overloads in the flags of a third-order run: each fall of the flag."""
    flagged = np.asarray(flagged)
    if flagged.ndim != 1 or len(flagged) == 0 or not np.all(np.isin(flagged, (0, 1))):
        raise ValueError("flags are a record of 0 and 1")
    return int(np.count_nonzero(np.diff(flagged) < 0))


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


def in_band_power(rms, stage, osr=loop.OSR, b1=loop.B1, b=None):
    """In-band power at the modulator input (FS^2) of white noise of the given rms per sample
    added at the input of integrator `stage`. With NTF = (1 - z^-1)^2 (second-order mode, b None)
    the first integrator's noise reaches the output through 1 - NTF = 2 z^-1 - z^-2, the second's
    through z^-1 (1 - z^-1) / b1. In third-order mode, b = (b1, b2, b3) and the loop gains
    ak = k_k b1 .. bk of loop.K3, integrator k's noise reaches the output through
    NTF (ak I + .. + a3 I^(4 - k)) / (b1 .. b(k-1)) with I = z^-1 / (1 - z^-1)."""
    edge = math.pi / osr
    if b is None:
        if stage == 1:
            integral = 5 * edge - 4 * math.sin(edge)
        elif stage == 2:
            integral = 2 * (edge - math.sin(edge)) / b1 ** 2
        else:
            raise ValueError("the second-order loop has integrators 1 and 2")
        return rms ** 2 * integral / math.pi
    b = np.asarray(b, dtype=float)
    if b.shape != (3,) or not np.all(b > 0) or stage not in (1, 2, 3):
        raise ValueError("the third-order loop has integrators 1 to 3, each with a positive coefficient")
    gains = np.asarray(loop.K3) * np.cumprod(b)
    points = 4096
    omega = (np.arange(points) + 0.5) * edge / points      # midpoints, since I has its pole at DC
    delay = np.exp(-1j * omega)
    integrating = delay / (1 - delay)
    shaping = (1 - delay) ** 3 / np.polyval(ntf.denominator(gains)[::-1], delay)
    path = sum(gains[j] * integrating ** (j - stage + 2) for j in range(stage - 1, 3)) / np.prod(b[:stage - 1])
    power = np.abs(shaping * path) ** 2
    return rms ** 2 * float(power.sum()) * edge / points / math.pi
