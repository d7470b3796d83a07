import math

import numpy as np

from . import loop


def synthesized(order=3, osr=loop.OSR, h_inf=1.5):
    """(zeros, poles) of the NTF that pydsm's synthesizeNTF gives with its zeros at DC."""
    from pydsm.delsig import synthesizeNTF

    zeros, poles, _ = synthesizeNTF(order, osr, 0, h_inf, 0)
    return np.asarray(zeros, dtype=complex), np.asarray(poles, dtype=complex)


def _basis(order):
    """Coefficients in z^-1 of z^-k (1 - z^-1)^(order - k) for k = 0 .. order, one row each."""
    rows = []
    for k in range(order + 1):
        term = np.concatenate([np.zeros(k), np.poly(np.ones(order - k)) if order > k else [1.0]])
        rows.append(term)
    return np.array(rows)


def denominator(gains):
    """Coefficients in z^-1 of the NTF's denominator for CIFF loop gains a1 .. an, where
    1/NTF = 1 + a1 I + ... + an I^n with I = z^-1 / (1 - z^-1) and the numerator is (1 - z^-1)^n."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or len(gains) == 0 or not np.all(np.isfinite(gains)):
        raise ValueError("the loop gains must be one or more finite numbers")
    basis = _basis(len(gains))
    return basis[0] + gains @ basis[1:]


def gains_of(poles):
    """Loop gains a1 .. an that put the NTF's poles where given (its zeros are all at DC)."""
    poles = np.asarray(poles, dtype=complex)
    target = np.real_if_close(np.poly(poles), tol=1e6)
    if np.iscomplexobj(target):
        raise ValueError("the poles must come in conjugate pairs")
    basis = _basis(len(poles))
    # the leading coefficients are 1 on both sides, so the rest is a triangular system
    return np.linalg.solve(basis[1:, 1:].T, (target - basis[0])[1:])


def weights_of(gains, b, x_weight=1.0):
    """Summer weights of v1 .. vn for the x weight given: ak is the product of the weight of vk,
    over the weight of x, and b1 .. bk."""
    gains, b = np.asarray(gains, dtype=float), np.asarray(b, dtype=float)
    if gains.shape != b.shape or not np.all(b > 0):
        raise ValueError("each loop gain needs its integrator's positive coefficient")
    return x_weight * gains / np.cumprod(b)


def gains_from_weights(weights, b):
    """ak of summer weights (x, v1 .. vn) and integrator coefficients b1 .. bn."""
    weights, b = np.asarray(weights, dtype=float), np.asarray(b, dtype=float)
    if len(weights) != len(b) + 1 or not weights[0] > 0 or not np.all(b > 0):
        raise ValueError("the weights are those of x and of each integrator, x's positive")
    return weights[1:] / weights[0] * np.cumprod(b)


def transfer(gains):
    """(zeros, poles) of the NTF of CIFF loop gains a1 .. an."""
    order = len(gains)
    return np.ones(order, dtype=complex), np.roots(denominator(gains)).astype(complex)


def out_of_band_gain(gains, points=4096):
    """Largest |NTF| on the unit circle."""
    omega = np.linspace(0, math.pi, points)
    z_inv = np.exp(-1j * omega)
    order = len(gains)
    numerator = (1 - z_inv) ** order
    denominator_value = np.polyval(denominator(gains)[::-1], z_inv)
    return float(np.max(np.abs(numerator / denominator_value)))


def main():
    b = np.full(3, loop.B3)
    zeros, poles = synthesized()
    synthesis = gains_of(poles)
    print("synthesised: " + " : ".join(f"{weight:.2f}" for weight in (2, *weights_of(synthesis, b, 2))))
    for name, weights in (("implemented", loop.WEIGHTS3), ("rounded", (2, 6, 9, 6))):
        gains = gains_from_weights(weights, b)
        _, found = transfer(gains)
        print(f"{name} {' : '.join(map(str, weights))}: a = {', '.join(f'{a:.5f}' for a in gains)}, "
              f"poles |p| = {', '.join(f'{abs(p):.4f}' for p in found)}, out-of-band gain {out_of_band_gain(gains):.3f}")
    print(f"synthesised out-of-band gain {out_of_band_gain(synthesis):.3f}, poles "
          + ", ".join(f"{p.real:.4f}{p.imag:+.4f}j" for p in poles))


if __name__ == "__main__":
    main()
