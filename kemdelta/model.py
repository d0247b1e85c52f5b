"""Loop model of the modulator: the loop filter between events, a clocked comparator, NRZ DACs."""

import dataclasses
import math

import numpy as np

from kemdelta import loop


@dataclasses.dataclass(frozen=True)
class LoopFilter:
    """Time is in clock periods T. The loop filter is the state-space system

        x1' = -leak1 x1 + b_in u + b1 d1          first integrator (OTA1, C1)
        x1l' = lag1 (x1 - x1l)                    OTA1's closed-loop lag
        w' = -leak2 w + x1l + b2 d2               charge on C2
        y' = lag2 (w + z (x1l + b2 d2) - y)       Rz in series with C2, then OTA2's lag

    where u is the differential input and d1, d2 the differential DAC voltages, all in volts, and
    z = Rz C2 / T. Each leak is the integrator's loss from its OTA's finite gain. Between events
    the inputs are constant or a sine, so simulate advances the state exactly in the eigenbasis of A.
    """
    b_in: float
    b1: float
    b2: float
    leak1: float
    leak2: float
    z: float
    lag1: float
    lag2: float

    def matrices(self):
        """A, B (columns u, d1, d2) and C of the state (x1, x1l, w, y)."""
        a = np.array([
            [-self.leak1, 0, 0, 0],
            [self.lag1, -self.lag1, 0, 0],
            [0, 1, -self.leak2, 0],
            [0, self.lag2 * self.z, self.lag2, -self.lag2],
        ])
        b = np.array([
            [self.b_in, self.b1, 0],
            [0, 0, 0],
            [0, 0, self.b2],
            [0, 0, self.lag2 * self.z * self.b2],
        ])
        c = np.array([0, 0, 0, 1.0])
        return a, b, c

    def response(self, s):
        """Transfer functions from u, d1 and d2 to y at s (in units of 1/T)."""
        s = np.asarray(s, dtype=complex)
        second = (1 / (s + self.leak2) + self.z) * self.lag2 / (s + self.lag2)
        first = 1 / (s + self.leak1) * self.lag1 / (s + self.lag1)
        return self.b_in * first * second, self.b1 * first * second, self.b2 * second

    def coefficients(self, vref):
        """Realised g k2, g k1 and g k0 per DAC unit, with the lags and leaks left out."""
        return (vref * self.b1, vref * (self.b1 * self.z + self.b2), vref * self.b2 * self.z)


def ideal_filter(tau, vref=1.0, g=0.10, pole=0.0):
    """The design's loop filter for a delay of tau periods and an NTF pole, with near-ideal OTAs.

    As in the circuit, a1 a21 stays g for any pole, so the comparator's gain is g / k2. The leaks
    (1e-6 and 2e-6 per period, about 120 dB of DC gain) and lags (1000 and 2000 per period, 8 and
    16 GHz) are not zero only so that A keeps four distinct eigenvalues.
    """
    k = loop.ideal(tau, pole)
    gain = g / k.k2 / vref
    b1 = gain * k.k2
    z = _solve_z(b1, gain * k.k1, gain * k.k0)
    b2 = gain * k.k1 - b1 * z
    return LoopFilter(b_in=b1, b1=b1, b2=b2, leak1=1e-6, leak2=2e-6, z=z, lag1=1000.0, lag2=2000.0)


def _solve_z(b1, k1, k0):
    # b2 z = k0 with b2 = k1 - b1 z, so b1 z^2 - k1 z + k0 = 0; the smaller root keeps most of k1 on DAC2
    if k0 == 0:
        return 0.0
    return (k1 - math.sqrt(k1 * k1 - 4 * b1 * k0)) / (2 * b1)


@dataclasses.dataclass(frozen=True)
class Edge:
    """One direction's delay, in periods, against abs(y - threshold) in volts.

    Between levels the delay is linear in log(level). Below the lowest level it goes on with the
    slope of the first segment (regeneration), above the highest it stays at the last value.
    """
    levels: tuple
    delays: tuple

    def __post_init__(self):
        if len(self.levels) < 2 or len(self.delays) != len(self.levels):
            raise ValueError("an edge needs at least two levels and one delay for each")
        if self.levels[0] <= 0 or np.any(np.diff(self.levels) <= 0):
            raise ValueError(f"the levels {self.levels} are not positive and increasing")

    def delay(self, level):
        logs = np.log(self.levels)
        x = np.log(np.maximum(level, 1e-12))
        slope = (self.delays[1] - self.delays[0]) / (logs[1] - logs[0])
        inside = np.interp(x, logs, self.delays)
        return np.where(x < logs[0], self.delays[0] + slope * (x - logs[0]), inside)


@dataclasses.dataclass(frozen=True)
class DelayLaw:
    """A DAC path's delay from the clock edge to its half-way current, for each direction."""
    rising: Edge
    falling: Edge

    def delay(self, level, rising):
        return np.where(rising, self.rising.delay(level), self.falling.delay(level))

    @classmethod
    def constant(cls, delay):
        edge = Edge((1e-3, 1.0), (delay, delay))
        return cls(edge, edge)


@dataclasses.dataclass(frozen=True)
class Quantiser:
    """Comparator thresholds after a +1 and after a -1 decision, and the two DAC paths.

    At each rising clock edge the comparator decides v = +1 when y is above the threshold that
    the last decision sets. Each DAC then switches to -v vref after the delay of its own path for
    that direction and for abs(y - threshold).
    """
    threshold_after_high: float
    threshold_after_low: float
    dac1: DelayLaw
    dac2: DelayLaw
    vref: float


# a DAC edge later than this share of the period is held there, and counted
LATEST_EDGE = 0.9


@dataclasses.dataclass
class Record:
    v: np.ndarray
    y: np.ndarray
    late_edges: int


class _Eigen:
    """A = V diag(lam) V^-1, with the input matrix and output row in the eigenbasis."""

    def __init__(self, a, b, c):
        lam, vectors = np.linalg.eig(a)
        if len(set(np.round(lam, 12))) < len(lam):
            raise ValueError(f"the loop filter has repeated poles {lam}, so A is not diagonalisable")
        inverse = np.linalg.inv(vectors)
        rebuilt = (vectors * lam) @ inverse
        if not np.allclose(rebuilt, a, rtol=1e-9, atol=1e-9 * np.abs(a).max()):
            raise ValueError("the loop filter's eigenbasis does not rebuild A; its poles are too close")
        self.lam = lam
        self.inverse = inverse
        self.b = inverse @ b
        self.c = c @ vectors

    def step(self, state, length, drive):
        """Advance the eigen-state (tones, 4) by length (tones,) periods with a constant drive (tones, 3)."""
        grow = np.exp(np.outer(length, self.lam))
        gain = np.where(np.abs(self.lam) * length[:, None] > 1e-12,
                        (grow - 1) / np.where(self.lam == 0, 1, self.lam), length[:, None])
        return grow * state + gain * (drive @ self.b.T)


def simulate(filter_, quantiser, cycles, tones, amplitude, phases, noise_rms=0.0, jitter_rms=0.0,
             seeds=None, offset_input=0.0, initial_state=None):
    """Run the loop for cycles periods with one sine per tone (frequency in cycles per period).

    amplitude is the differential input peak in volts; phases in radians; noise_rms the input
    noise held for each period (volts rms); jitter_rms the clock edges' rms error in periods.
    seeds gives each tone's noise and jitter generator. initial_state (tones, 4) is the state
    (x1, x1l, w, y) at the first edge, rest if None. Returns the bits and the sampled y.
    """
    tones = np.atleast_1d(np.asarray(tones, dtype=float))
    phases = np.broadcast_to(np.asarray(phases, dtype=float), tones.shape)
    count = len(tones)
    seeds = list(range(1, count + 1)) if seeds is None else list(seeds)
    if len(seeds) != count:
        raise ValueError(f"{len(seeds)} seeds for {count} tones")
    a, b, c = filter_.matrices()
    eigen = _Eigen(a, b, c)

    # forced response to the sine, x_p(t) = Im(X e^(j (2 pi f t + phase))) and y_p = c x_p
    omega = 2 * np.pi * tones
    forced_state = np.array([np.linalg.solve(1j * w * np.eye(4) - a, b[:, 0]) for w in omega]) * amplitude
    forced = forced_state @ c

    # each generator gives its noise first, then its jitter
    generators = [np.random.default_rng(seed) for seed in seeds]
    noise = np.array([g.normal(0.0, 1.0, cycles) for g in generators]) * noise_rms + offset_input
    if jitter_rms > 0:
        jitter = np.array([g.normal(0.0, 1.0, cycles + 1) for g in generators]) * jitter_rms
        instants = np.arange(cycles + 1)[None, :] + jitter
    else:
        instants = np.broadcast_to(np.arange(cycles + 1.0), (count, cycles + 1))

    # the free part starts at the initial state minus the forced state
    start = (forced_state * np.exp(1j * (omega * instants[:, 0] + phases))[:, None]).imag
    if initial_state is not None:
        initial_state = np.asarray(initial_state, dtype=float)
        if initial_state.shape != (count, 4):
            raise ValueError(f"initial state of shape {initial_state.shape} for {count} tones of 4 states")
        start = start - initial_state
    state = -start @ eigen.inverse.T

    # bits as int8, since the long records hold hundreds of tones
    bits = np.empty((count, cycles), dtype=np.int8)
    samples = np.empty((count, cycles))
    last = -np.ones(count)
    late = 0
    vref = quantiser.vref
    for n in range(cycles):
        now = instants[:, n]
        y = (state @ eigen.c).real + (forced * np.exp(1j * (omega * now + phases))).imag
        threshold = np.where(last > 0, quantiser.threshold_after_high, quantiser.threshold_after_low)
        v = np.where(y > threshold, 1.0, -1.0)
        flip = v != last
        level = np.abs(y - threshold)
        rising = v > 0
        delay1 = np.where(flip, quantiser.dac1.delay(level, rising), 0.0)
        delay2 = np.where(flip, quantiser.dac2.delay(level, rising), 0.0)
        period = instants[:, n + 1] - now
        limit = LATEST_EDGE * period
        late += int(np.count_nonzero((delay1 > limit) | (delay2 > limit)))
        delay1 = np.minimum(delay1, limit)
        delay2 = np.minimum(delay2, limit)

        # three stretches: both DACs old, the earlier one new, both new
        first = np.minimum(delay1, delay2)
        second = np.maximum(delay1, delay2)
        old = -vref * last
        new = -vref * v
        input_noise = noise[:, n]
        drive = np.stack([input_noise, old, old], axis=1)
        state = eigen.step(state, first, drive)
        drive = np.stack([input_noise, np.where(delay1 <= delay2, new, old), np.where(delay2 < delay1, new, old)], axis=1)
        state = eigen.step(state, second - first, drive)
        drive = np.stack([input_noise, new, new], axis=1)
        state = eigen.step(state, period - second, drive)

        bits[:, n] = v
        samples[:, n] = y
        last = v
    return Record(bits, samples, late)


def state_change(filter_, drive, length=1.0):
    """Change of the state (x1, x1l, w, y) from rest over length periods under a constant drive (u, d1, d2)."""
    a, b, c = filter_.matrices()
    eigen = _Eigen(a, b, c)
    drive = np.asarray(drive, dtype=float)[None, :]
    moved = eigen.step(np.zeros((1, 4), dtype=complex), np.array([float(length)]), drive)
    return (moved @ np.linalg.inv(eigen.inverse).T).real[0]

