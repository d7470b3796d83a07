import dataclasses
import math
import re

import numpy as np

from . import circuit, loop, measure, noise

# CAPACITORS (F, one side)
CS1, CS2 = 1.5e-12, 0.25e-12       # sampling capacitors at the nominal MIM density, for their kT/C
# The summer holds the units of both modes on its summing node, those of the other mode parked at VCM.
SUMMER_UNIT, SUMMER_UNITS, SUMMER_WIRE = 52e-15, 2 + 8 + 16 + 5, 10e-15

WHITE_HZ = 5e6
STEADY = 1e-3          # largest move before a transfer's step, as a share of the step: the settling bar

OTA1 = ("gain_hold_db", "gain_swing_pos_db", "gain_swing_neg_db", "out_diff_swing_pos_v", "out_diff_swing_neg_v", "beta_hold", "beta_int",
        "ugf_hold_mhz", "pm_hold_deg", "ugf_int_mhz", "pm_int_deg")
OTA2 = ("gain_db", "gain_swing_pos_db", "gain_swing_neg_db", "out_diff_swing_pos_v", "out_diff_swing_neg_v", "beta_hold", "beta_integrate", "ugf_hold_mhz", "pm_hold_deg", "ugf_integrate_mhz", "pm_integrate_deg")


def printed(text, name):
    """The number printed as `name = value` (echo, print or meas). A name printed more than once
    must carry one value each time, to the precision printed."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"{name} was not printed")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise ValueError(f"{name} was printed as {found}, not a number") from None
    if not all(math.isfinite(value) for value in values) or max(values) - min(values) > 1e-5 * max(abs(v) for v in values):
        raise ValueError(f"{name} was printed as {found}")
    return values[0]


def read(text, names):
    return {name: printed(text, name) for name in names}


def input_noise(frequency, density, white_hz=WHITE_HZ, nyquist_hz=loop.FS_HZ / 2):
    """(Nop in V^2/Hz, 1/f corner in Hz) from an input-referred noise density (V/rtHz). CDS removes
    1/f noise only where its corner lies below fs/2; otherwise the density at fs/2 stands in."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2 or not np.all(np.isfinite(density))
            or np.any(np.diff(frequency) <= 0) or not frequency[0] < white_hz < frequency[-1]):
        raise ValueError("the noise spectrum must be finite, over rising frequency, and reach the white region")
    power = density ** 2
    white = float(np.interp(white_hz, frequency, power))
    above = frequency[power > 2 * white]
    corner = float(above.max()) if len(above) else float(frequency[0])
    return (white if corner < nyquist_hz else float(np.interp(nyquist_hz, frequency, power))), corner


def loop_unity(crossover_hz, pm_deg):
    """beta omega_t (rad/s) of a loop gain beta omega_t / (s (1 + s/p2)) that crosses unity at
    crossover_hz with phase margin pm_deg. A margin of 90 deg or more is taken as a single pole."""
    if not crossover_hz > 0 or not 0 < pm_deg < 180:
        raise ValueError(f"no loop with crossover {crossover_hz} Hz and margin {pm_deg} deg")
    return 2 * math.pi * crossover_hz / math.sin(math.radians(min(pm_deg, 90)))


def second_pole(crossover_hz, pm_deg):
    """p2 (rad/s) of the same loop: the margin is 90 deg less the phase of the pole at the crossover."""
    if not crossover_hz > 0 or not 0 < pm_deg < 180:
        raise ValueError(f"no loop with crossover {crossover_hz} Hz and margin {pm_deg} deg")
    return math.inf if pm_deg >= 90 else 2 * math.pi * crossover_hz * math.tan(math.radians(pm_deg))


def step_response(time, value, at, settle=circuit.SETTLE_S):
    """(step, 20-to-80% slope) of an output that steps at time `at`, read against the level just
    before it and the level `settle` after it. The level must be steady before the step: one that
    moves by more than STEADY of the step in the 20 ns before it gives no step."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not time[0] <= at - 25e-9 or not at + settle <= time[-1]:
        raise ValueError("the record does not hold the step, the 25 ns before it and its settling time")
    before = measure.sample(time, value, at - 5e-9)
    step = float(measure.sample(time, value, at + settle) - before)
    if step == 0:
        raise ValueError("the output did not step")
    drift = abs(before - measure.sample(time, value, at - 25e-9))
    if drift > STEADY * abs(step):
        raise ValueError(f"the output moved by {drift:.3g} V in the 20 ns before its step of {step:.3g} V")
    rising = step > 0
    low = measure.crossings(time, value, before + 0.2 * step, rising)
    high = measure.crossings(time, value, before + 0.8 * step, rising)
    low, high = low[low > at], high[high > at]
    if len(low) == 0 or len(high) == 0:
        raise ValueError("the output does not pass 20% and 80% of its step")
    return step, 0.6 * abs(step) / (high[0] - low[0])


def linear_slope(step, unity, pole):
    """20-to-80% slope of the two-pole loop's linear response to a step."""
    span = np.linspace(0, 12 / min(unity, pole / 2), 20001)
    reached = 1 - np.array([circuit.step_residual(t, unity, pole) for t in span])
    times = [span[np.argmax(reached >= share)] for share in (0.2, 0.8)]
    return 0.6 * abs(step) / (times[1] - times[0])


def slew_rate(step, slope, unity, pole):
    """The measured slope where it falls short of the linear one (the OTA slewed), else inf."""
    return slope if slope < circuit.SLEW_BINDS * linear_slope(step, unity, pole) else math.inf


def sampled_noise(parts):
    """(switches, op-amp): rms per sample in FS, differential, from one side's parts (eq. 3.66)."""
    switches = parts["sw1"] + parts["sw3"] + parts["sw2"]
    opamp = parts["op_int"] + parts["op_cds"]
    return math.sqrt(2 * switches) / loop.FULL_SCALE_V, math.sqrt(2 * opamp) / loop.FULL_SCALE_V


def coefficient(step, input_fs):
    """Cs/Cf of an integrator as its transfer gives it: the output step (V) over the input that made it (FS)."""
    b = abs(step) / loop.FULL_SCALE_V / input_fs
    if not 0 < b < 1:
        raise ValueError(f"a step of {step} V from {input_fs} FS gives no coefficient between 0 and 1")
    return b


def without_gain_error(integrator, step):
    """The integrator with the static gain error taken out of b. Its settled transfer from zero is
    b u / (1 + 1/(A beta_int)), and update applies that divisor itself."""
    held_error = integrator.inverse_gain(step / loop.FULL_SCALE_V) / integrator.beta_int
    return dataclasses.replace(integrator, b=integrator.b * (1 + held_error))


def first_integrator(ota, step, input_fs, slope, nop, ron, temp_c, cs=CS1):
    """Integrator 1 from the ota1 deck's figures, its step (V) from an input (FS), its slope (V/s),
    Nop, Ron and Cs at the corner. The CDS network of the noise model is the hold network, with
    beta_cds = Cf/(Cf + C_CDS + Cin)."""
    unity, pole = loop_unity(ota["ugf_int_mhz"] * 1e6, ota["pm_int_deg"]), second_pole(ota["ugf_int_mhz"] * 1e6, ota["pm_int_deg"])
    unity_cds = loop_unity(ota["ugf_hold_mhz"] * 1e6, ota["pm_hold_deg"])
    parts = noise.Integrator(cs, ron, ota["beta_int"], ota["beta_hold"], unity, unity_cds, nop, temp_c).parts()
    switches, opamp = sampled_noise(parts)
    high, low = swing_edges(ota["out_diff_swing_pos_v"], ota["out_diff_swing_neg_v"])
    gain = [10 ** (ota[name] / 20) for name in ("gain_hold_db", "gain_swing_pos_db", "gain_swing_neg_db")]
    measured = circuit.Integrator(coefficient(step, input_fs), *gain, high, ota["beta_hold"], ota["beta_int"], unity, pole,
                                  slew_rate(step, slope, unity, pole) / loop.FULL_SCALE_V, switches, opamp, low)
    return without_gain_error(measured, step), parts


def second_integrator(ota, step, input_fs, slope, nop, ron, temp_c, cs=CS2):
    """Integrator 2 from the ota2 deck's figures, with Cs2 at the corner. It has no CDS, so the
    noise model's sampling network drops out (beta_cds = omega_cds = 0) and S3 leaves its whole kT/2Cs."""
    unity = loop_unity(ota["ugf_integrate_mhz"] * 1e6, ota["pm_integrate_deg"])
    pole = second_pole(ota["ugf_integrate_mhz"] * 1e6, ota["pm_integrate_deg"])
    parts = noise.Integrator(cs, ron, ota["beta_integrate"], 0.0, unity, 0.0, nop, temp_c).parts()
    switches, opamp = sampled_noise(parts)
    high, low = swing_edges(ota["out_diff_swing_pos_v"], ota["out_diff_swing_neg_v"])
    gain = [10 ** (ota[name] / 20) for name in ("gain_db", "gain_swing_pos_db", "gain_swing_neg_db")]
    measured = circuit.Integrator(coefficient(step, input_fs), *gain, high, ota["beta_hold"], ota["beta_integrate"],
                                  unity, pole, slew_rate(step, slope, unity, pole) / loop.FULL_SCALE_V, switches, opamp, low)
    return without_gain_error(measured, step), parts


def swing_edges(positive_v, negative_v):
    """(positive, negative) sizes in FS of the differential outputs at which the edge gains were
    taken. The bench sets them by offsets in its DC feedback, so an OTA's own offset makes them
    differ a little; they must still lie on either side of zero and within 20% of each other."""
    if not positive_v > 0 > negative_v or abs(positive_v + negative_v) > 0.2 * min(positive_v, -negative_v):
        raise ValueError(f"the edge gains were taken at {positive_v} V and {negative_v} V, not at two levels of either sign")
    return positive_v / loop.FULL_SCALE_V, -negative_v / loop.FULL_SCALE_V


def comparator_offset(offset_v, x_units=1):
    """The comparator's input offset as a trip point on u = x + k1 v1 + k2 v2 (+ k3 v3) in FS. The
    summer puts x_units of its units behind x (1 in second-order mode, 2 in third-order mode) and
    all of them, with its wiring, on the summing node, so u is attenuated by x_units Cu/Ctotal."""
    if x_units not in (1, 2):
        raise ValueError("x takes 1 summer unit in second-order mode and 2 in third-order mode")
    return offset_v * (SUMMER_UNITS * SUMMER_UNIT + SUMMER_WIRE) / (x_units * SUMMER_UNIT * loop.FULL_SCALE_V)


def table(path, width):
    """The columns that ngspice's wrdata wrote, one row a point (a header line of names is skipped)."""
    with open(path) as file:
        rows = [line.split() for line in file if line.strip()]
    if rows and not _numeric(rows[0]):
        rows = rows[1:]
    if len(rows) < 2 or any(len(row) != width or not _numeric(row) for row in rows):
        raise ValueError(f"{path} is not a table of {width} numeric columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data


def _numeric(row):
    try:
        [float(value) for value in row]
    except ValueError:
        return False
    return True


def sndr_over_seeds(records, cycles):
    """(worst, mean) SNDR in dB of records of one tone that differ only in their noise seed."""
    records = np.asarray(records, dtype=float)
    if records.ndim != 2 or len(records) < 2:
        raise ValueError("SNDR over seeds needs two or more records")
    values = [loop.sndr_db(record, cycles) for record in records]
    return float(min(values)), float(np.mean(values))


def error_parts(records, cycles, amplitude, noise_powers):
    """Shares of the tone power (power ratios) that add up to the mean in-band error of records of
    one tone of the given amplitude (FS) with different noise seeds: 'distortion', the harmonic
    power that stays when their complex spectra are averaged (locked to the tone); each named noise
    power of noise_powers, given as in-band power at the input (FS^2); and 'quantization', the rest."""
    records = np.asarray(records, dtype=float)
    if records.ndim != 2 or len(records) < 2:
        raise ValueError("the parts need two or more records")
    if not amplitude > 0 or not noise_powers or not all(power >= 0 and math.isfinite(power) for power in noise_powers.values()):
        raise ValueError(f"the parts need a tone amplitude and noise powers that are finite and not negative: {noise_powers}")
    each = np.array([loop.band_powers(record, cycles) for record in records])
    total = float(np.mean((each[:, 1] + each[:, 2]) / each[:, 0]))
    signal, harmonics, _ = loop.band_powers(records, cycles)
    parts = {"distortion": float(harmonics / signal)}
    parts |= {name: power / (amplitude ** 2 / 2) for name, power in noise_powers.items()}
    rest = total - sum(parts.values())
    if rest < 0:
        raise ValueError(f"the parts exceed the records' mean in-band error ({total:.3g} of the tone power)")
    return {"quantization": rest, **parts}


def fitted(first, second, x, bits, v1, v2, rounds=2):
    """The two integrators with b1 and b2 set so that the model, fed the decisions and input of a
    clocked record from its first states, fits the record's own b1 and b2 (measure.fit_coefficients).
    Integrator 2 is fed the record's v1, its own input in the circuit."""
    target = measure.fit_coefficients(x, bits, v1, v2)
    for _ in range(rounds):
        got = model_fit(first, second, x, bits, v1, v2)
        first = dataclasses.replace(first, b=coefficient_in_range(first.b * target[0] / got[0]))
        second = dataclasses.replace(second, b=coefficient_in_range(second.b * target[1] / got[1]))
    return first, second


def model_fit(first, second, x, bits, v1, v2, third=None, v3=None):
    """(b1, b2) of the model's own states, fitted as the record's are: integrator 1 fed the
    record's input and decisions, integrator 2 the record's v1, each from the record's first state;
    and b3 after them where third and v3 are given, integrator 3 fed the record's v2."""
    drive = np.broadcast_to(np.asarray(x, dtype=float), np.shape(bits)) - np.asarray(bits, dtype=float)
    model1, model2 = circuit.track(first, drive, v1[0]), circuit.track(second, v1, v2[0])
    fits = [measure.fit_coefficients(x, bits, model1, v2)[0], measure.fit_coefficients(x, bits, v1, model2)[1]]
    if third is not None:
        model3 = circuit.track(third, v2, v3[0])
        fits.append(measure.fit_coefficients(x, bits, v1, v2, model3)[2])
    return tuple(fits)


def coefficient_in_range(b):
    if not 0 < b < 1:
        raise ValueError(f"a fitted coefficient of {b} lies outside 0 to 1")
    return b


def own_offset(integrator, inputs, states, rounds=3):
    """(states, offset): the integrator fed the inputs from the record's first state, with the
    input offset (FS) that leaves no steady drift against the record's states. The drift is taken
    again from each new track, because the integrator's gain error depends on its state."""
    offset = 0.0
    for _ in range(rounds):
        tracked = circuit.track(dataclasses.replace(integrator, offset=offset), inputs, states[0])
        offset += measure.drift(states - tracked) / integrator.b
    return circuit.track(dataclasses.replace(integrator, offset=offset), inputs, states[0]), offset


def against_transistors(x, bits, v1, v2, first, second, offset, v3=None, third=None):
    """The model against a transistor record of a DC input x: its decisions (+-1) and the states
    v1, v2 that each saw (FS), and v3 in third-order mode (third and v3 given). The model starts
    from the record's first states with no noise, as the transistors carry none. Its bitstream mean
    is set against the record's, its integrators, fed the record's inputs (x and the decisions for
    integrator 1, v1 for integrator 2, v2 for integrator 3), track the record's states, and the
    coefficients fitted to the record stand against the same fit of the model."""
    if (v3 is None) != (third is None):
        raise ValueError("third-order mode needs both integrator 3 and its states")
    held = [v1, v2] if v3 is None else [v1, v2, v3]
    bits, *held = (np.asarray(column, dtype=float) for column in (bits, *held))
    if any(state.shape != bits.shape for state in held) or bits.ndim != 1:
        raise ValueError("the record's decisions and states differ in length")
    stages = [first, second] if third is None else [first, second, third]
    starts = dict(zip(("v1", "v2", "v3"), (state[0] for state in held)))
    model_bits = circuit.run(np.full(len(bits), x), first, second, offset, noisy=False, third=third, **starts)[0]
    # Offsets are untrimmed and differ from sample to sample, so each tracking integrator takes the
    # record's own: the input offset that turns the steady drift of the model against the record
    # into none. An offset of 0.01 FS at integrator 2 alone moves v2 by 0.6 FS over 256 cycles.
    inputs = [x - bits] + held[:-1]
    tracked = [own_offset(stage, drive, state) for stage, drive, state in zip(stages, inputs, held)]
    fit = measure.fit_coefficients(x, bits, *held)
    model = model_fit(first, second, x, bits, held[0], held[1], third, None if third is None else held[2])
    found = {
        "model_bit_mean": loop.window_mean(model_bits),
        "mean_diff_pct": measure.mean_difference_pct(model_bits, bits),
    }
    for number, (states, _), state in zip((1, 2, 3), tracked, held):
        found[f"model_tracks_v{number}_pct"] = measure.tracking_pct(states, state)
    found |= {f"b{number}_fit": got for number, got in zip((1, 2, 3), fit)}
    found |= {f"b{number}_model": own for number, own in zip((1, 2, 3), model)}
    found |= {f"b{number}_fit_error_pct": abs(got / own - 1) * 100 for number, got, own in zip((1, 2, 3), fit, model)}
    for number, (_, input_offset) in zip((1, 2, 3), tracked):
        found[f"v{number}_offset_fs"] = input_offset
    return found
