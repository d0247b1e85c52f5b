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
