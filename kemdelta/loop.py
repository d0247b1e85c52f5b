"""Loop coefficients of the second-order CIFB loop with ELD compensated by Rz.

With T = 1/fs and the excess loop delay a fraction tau of T, an NRZ loop filter
L(s) = k2/(sT)^2 + k1/(sT) + k0 gives NTF = (1 - z^-1)^2 / (1 - p z^-1)^2 exactly for

    k2 = (1 - p)^2,  k1 = k2 (tau + 1/2) + 1 - p^2,  k0 = 2 (1 - p) - k1 (1 - tau) - k2 (1 - tau)^2 / 2.

With p = 0 these are k2 = 1, k1 = 1.5 + tau and k0 = tau (1.5 + tau/2). A double pole p > 0
lowers the NTF's out-of-band gain from 4 to 4/(1 + p)^2.

The circuit realises g L(s). With a1 = T/(Rin C1), a21 = T/(R21 C2), ad2 = T/(Rd2 C2),
rz1 = Rz/R21 and rz2 = Rz/Rd2:

    g k2 = a1 a21,   g k1 = a1 rz1 + ad2,   g k0 = rz2.

A single-bit quantiser has no gain of its own, so g is set by a1 a21 = g k2 and only Rd2 and Rz
follow the NTF.
"""

import dataclasses
import math

T = 20e-9


@dataclasses.dataclass(frozen=True)
class Coefficients:
    k2: float
    k1: float
    k0: float


def ideal(tau, pole=0.0):
    """Coefficients that give NTF = (1 - z^-1)^2 / (1 - pole z^-1)^2 for a delay of tau periods."""
    if not 0 <= tau < 1:
        raise ValueError(f"tau = {tau} periods is outside 0 to 1")
    if not 0 <= pole < 1:
        raise ValueError(f"NTF pole {pole} is outside 0 to 1")
    k2 = (1 - pole) ** 2
    k1 = k2 * (tau + 0.5) + 1 - pole ** 2
    k0 = 2 * (1 - pole) - k1 * (1 - tau) - k2 * (1 - tau) ** 2 / 2
    return Coefficients(k2, k1, k0)


def quantiser_gain(pole, g=0.10):
    """Comparator volts per DAC unit, a1 a21 / k2, for the loop whose pole-free gain is g."""
    return g / (1 - pole) ** 2


def out_of_band_gain(pole):
    return 4 / (1 + pole) ** 2


def rz_and_rd2(tau, g=0.10, rin=20e3, c1=4.0e-12, r21=20e3, c2=2.5e-12, period=T, pole=0.0):
    """Rz and Rd2 (Ohm) for a delay of tau periods, the other elements fixed.

    g is the loop's gain for pole = 0; a pole keeps a1 a21 and so raises g to g / k2.
    From rz2 = g k0 and g k1 = a1 Rz/R21 + T/(Rd2 C2), with Rz = g k0 Rd2:
    a1 g k0/R21 Rd2^2 - g k1 Rd2 + T/C2 = 0, of which the smaller root is taken, so that
    most of g k1 comes from DAC2 and rz1 is the smaller root of a1 rz1^2 - g k1 rz1 + a21 rz2 = 0.
    """
    k = ideal(tau, pole)
    g = g / k.k2
    a1 = period / (rin * c1)
    a21 = period / (r21 * c2)
    if not math.isclose(a1 * a21, g * k.k2, rel_tol=1e-6):
        raise ValueError(f"a1 a21 = {a1 * a21:.4g} does not equal g k2 = {g * k.k2:.4g}")
    if k.k0 == 0:
        return 0.0, period / (c2 * g * k.k1)
    quadratic = a1 * g * k.k0 / r21
    linear = -g * k.k1
    constant = period / c2
    discriminant = linear ** 2 - 4 * quadratic * constant
    if discriminant < 0:
        raise ValueError(f"no real Rd2 for tau = {tau}")
    rd2 = (-linear - math.sqrt(discriminant)) / (2 * quadratic)
    return g * k.k0 * rd2, rd2


# Second-order loop with a resonator
#
# NTF = (1 - 2 cos(theta) z^-1 + z^-2) / (1 - p z^-1)^2, with the zero pair at theta = pi/(50 sqrt(3))
# (289 kHz, fb/sqrt(3), where it leaves the least in-band noise) and the double pole p. A resistor
# Rres from y back to the first summing node makes the zeros:
#
#     x1' = b1 d - r y
#     w'  = x1 + b2 d
#     y   = w + z (x1 + b2 d)
#
# in clock periods, with x1 scaled so that w' = x1 (b1 = a1 a21 = T/(Rd1 C1) T/(R21 C2)),
# b2 = T/(Rd2 C2), r = a21 T/(Rres C1) and z = Rz C2/T. b1 stays 0.10 as in the zero-free loop, and
# g, b2 and z follow from the NTF and the delay. With theta = 0 this is ideal(tau, pole).

THETA2 = math.pi / 50 / math.sqrt(3)


def discrete_loop2(count, pole, theta=THETA2):
    """First count samples of the impulse response of (D - N)/N for the second-order NTF N/D."""
    c = math.cos(theta)
    return _discrete_loop((1.0, -2 * c, 1.0), (1.0, -2 * pole, pole * pole), count)


def _discrete_loop(numerator, denominator, count):
    """First count samples of the impulse response of (D - N)/N, the discrete loop filter of NTF N/D."""
    order = len(numerator) - 1
    top = [d - n for d, n in zip(denominator, numerator)]
    out = []
    for k in range(count):
        value = top[k] if k <= order else 0.0
        value -= sum(numerator[j] * out[k - j] for j in range(1, order + 1) if k >= j)
        out.append(value)
    return out


@dataclasses.dataclass(frozen=True)
class Filter2:
    """Coefficients per clock period of the second-order loop filter with its resonator."""
    b1: float
    b2: float
    r: float
    z: float

    def matrices(self):
        """A, B (both DACs switching together), C and the direct term of (x1, w)."""
        import numpy as np
        a = np.array([[-self.r * self.z, -self.r],
                      [1.0, 0.0]])
        b = np.array([self.b1 - self.r * self.z * self.b2, self.b2])
        c = np.array([self.z, 1.0])
        return a, b, c, self.z * self.b2

    def sampled_pulse(self, tau, count):
        """y at the clock edges 1 .. count after a DAC pulse of 1 V from tau to 1 + tau."""
        return _sampled_pulse(self.matrices(), tau, count)


def _sampled_pulse(matrices, tau, count):
    import numpy as np
    from scipy.linalg import expm
    a, b, c, direct = matrices
    size = len(a)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a
    augmented[:size, size] = b

    def move(state, length, drive):
        return (expm(augmented * length) @ np.append(state, drive))[:size]

    state = move(np.zeros(size), 1 - tau, 1.0)
    samples = [c @ state + direct]
    state = move(state, tau, 1.0)
    state = move(state, 1 - tau, 0.0)
    samples.append(c @ state)
    for _ in range(count - 2):
        state = move(state, 1.0, 0.0)
        samples.append(c @ state)
    return np.array(samples)


def second_order(tau, pole, theta=THETA2, b1=0.10):
    """g and the Filter2 whose sampled NRZ pulse response is g times the discrete loop's."""
    import numpy as np
    from scipy.optimize import least_squares
    if not 0 <= tau < 1:
        raise ValueError(f"tau = {tau} periods is outside 0 to 1")
    target = np.array(discrete_loop2(9, pole, theta)[1:])

    def build(p):
        g, b2, z = p
        return g, Filter2(b1, b2, resonator(1.0, z, theta), z)

    def residual(p):
        g, filter_ = build(p)
        return filter_.sampled_pulse(tau, len(target)) - g * target

    k = ideal(tau, pole)
    gain = b1 / k.k2
    z = (gain * k.k1 - math.sqrt((gain * k.k1) ** 2 - 4 * b1 * gain * k.k0)) / (2 * b1)
    # Rz damps the resonator a little (Q about 300), so the match is close but not exact.
    found = least_squares(residual, [gain, gain * k.k1 - b1 * z, z], xtol=1e-15, ftol=1e-15)
    if np.abs(found.fun).max() > 1e-4 * found.x[0] * np.abs(target).max():
        raise ValueError(f"no second-order loop filter matches the NTF for tau = {tau}")
    return build(found.x)


def elements2(tau, pole, theta=THETA2, rd1=20e3, c1=4.0e-12, r21=20e3, c2=2.5e-12, level=1.25, period=T):
    """Element values (Ohm, F) of the second-order loop: Rin, Rd2, Rz and Rres, the rest given.

    level is the DAC level referred to the input over the full scale, Rin = level Rd1.
    """
    a1 = period / (rd1 * c1)
    a21 = period / (r21 * c2)
    g, f = second_order(tau, pole, theta, a1 * a21)
    rres = a21 * period / (f.r * c1) if f.r else math.inf
    return {"g": g, "rin": level * rd1, "rd2": period / (f.b2 * c2), "rz": f.z * period / c2, "rres": rres}


# Third-order mode
#
# NTF = (1 - z^-1)(1 - 2 cos(theta) z^-1 + z^-2) / D(z), zeros at DC and at theta = sqrt(3/5) pi/50
# (387 kHz), D the maximally flat poles for an out-of-band gain of 1.5. The loop filter is a chain of
# three integrators with states x1, x2 and w (the charge on C3), a resonator from y back to the
# second summing node, and Rz in series with C3:
#
#     x1' = b_in u + b1 d
#     x2' = c21 x1 + b2 d - r y
#     w'  = c32 x2 + b3 d
#     y   = w + z (c32 x2 + b3 d)
#
# in clock periods, with b1 = T/(Rd1 C1), c21 = T/(R21 C2), b2 = T/(Rd2 C2), r = T/(Rres C2),
# c32 = T/(R32 C3), b3 = T/(Rd3 C3) and z = Rz C3/T. The state scale is ours to pick (b1, c21,
# c32), and g, b2, b3, z and r then follow from the NTF and the delay. The defaults hold x1, x2
# and y within 0.5 V a side at +0.5 dBFS at every corner, the lowest tones included.

THETA = math.sqrt(3 / 5) * math.pi / 50
DENOMINATOR3 = (1.0, -2.1996, 1.6893, -0.4444)

# state scale of the circuit: b1, c21 and c32
SCALE3 = (0.138, 0.288, 0.3043)


def numerator3(theta=THETA):
    c = math.cos(theta)
    return (1.0, -(1 + 2 * c), 1 + 2 * c, -1.0)


def discrete_loop3(count, theta=THETA):
    """First count samples of the impulse response of (D - N)/N, the discrete loop filter."""
    return _discrete_loop(numerator3(theta), DENOMINATOR3, count)


@dataclasses.dataclass(frozen=True)
class Filter3:
    """Coefficients per clock period of the third-order loop filter, DAC volts in, y volts out."""
    b1: float
    c21: float
    b2: float
    r: float
    c32: float
    b3: float
    z: float

    def matrices(self):
        """A, B (from the DAC, all three switching together), C and the direct term of (x1, x2, w)."""
        import numpy as np
        a = np.array([[0.0, 0.0, 0.0],
                      [self.c21, -self.r * self.z * self.c32, -self.r],
                      [0.0, self.c32, 0.0]])
        b = np.array([self.b1, self.b2 - self.r * self.z * self.b3, self.b3])
        c = np.array([0.0, self.z * self.c32, 1.0])
        return a, b, c, self.z * self.b3

    def sampled_pulse(self, tau, count):
        """y at the clock edges 1 .. count after a DAC pulse of 1 V from tau to 1 + tau."""
        return _sampled_pulse(self.matrices(), tau, count)


def resonator(c32, z, theta=THETA):
    """r that puts the x2-y resonance at theta per period, with the damping that Rz adds."""
    # s^2 + r z c32 s + r c32 = 0 has imaginary part theta when (z c32 / 2)^2 r^2 - c32 r + theta^2 = 0
    quadratic = (z * c32 / 2) ** 2
    if quadratic == 0:
        return theta ** 2 / c32
    return (c32 - math.sqrt(c32 ** 2 - 4 * quadratic * theta ** 2)) / (2 * quadratic)


def third_order(tau, b1=SCALE3[0], c21=SCALE3[1], c32=SCALE3[2], theta=THETA):
    """g and the Filter3 whose sampled NRZ pulse response is g times the discrete loop's, for a delay of tau periods."""
    import numpy as np
    from scipy.optimize import least_squares
    if not 0 <= tau < 1:
        raise ValueError(f"tau = {tau} periods is outside 0 to 1")
    target = np.array(discrete_loop3(9, theta)[1:])

    def build(p):
        g, b2, b3, z = p
        return g, Filter3(b1, c21, b2, resonator(c32, z, theta), c32, b3, z)

    def residual(p):
        g, filter_ = build(p)
        return filter_.sampled_pulse(tau, len(target)) - g * target

    # Rz damps the resonator a little (Q about 400), so the match is close but not exact.
    found = least_squares(residual, [0.4, 0.2, 0.2, tau + 0.01], xtol=1e-14, ftol=1e-14)
    if np.abs(found.fun).max() > 1e-5 * found.x[0] * target.max():
        raise ValueError(f"no third-order loop filter matches the NTF for tau = {tau}")
    return build(found.x)


def elements3(tau, rd1=20e3, rd2=34.67e3, rd3=31.40e3, b1=SCALE3[0], c21=SCALE3[1], c32=SCALE3[2], period=T):
    """Element values of the third-order loop for a delay of tau periods, the DAC resistors given.

    The DAC resistors are drawn, so the capacitors and the other resistors take up the state scale.
    """
    g, f = third_order(tau, b1, c21, c32)
    c1 = period / (rd1 * b1)
    c2 = period / (rd2 * f.b2)
    c3 = period / (rd3 * f.b3)
    return {"g": g, "rin": math.sqrt(2) * rd1, "c1": c1, "r21": period / (c21 * c2), "c2": c2,
            "rres": period / (f.r * c2), "r32": period / (c32 * c3), "c3": c3, "rz": f.z * period / c3}
