"""Loop model of the modulator: the loop filter between events, a clocked comparator, NRZ DACs."""

import dataclasses
import math

import numpy as np

from kemdelta import loop


@dataclasses.dataclass(frozen=True)
class LoopFilter:
    """Time is in clock periods T. The loop filter is the state-space system

        x1' = -leak1 x1 + b_in u + b1 d1 - r y    first integrator (OTA1, C1), resonator Rres from y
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
    r: float = 0.0

    STATES = ("x1", "x1l", "w", "y")

    def matrices(self):
        """A, B (columns u, d1, d2) and C of the state (x1, x1l, w, y)."""
        a = np.array([
            [-self.leak1, 0, 0, -self.r],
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
        closed = second / (1 + self.r * first * second)
        return self.b_in * first * closed, self.b1 * first * closed, self.b2 * closed

    def coefficients(self, vref):
        """Realised g k2, g k1 and g k0 per DAC unit, with the lags and leaks left out."""
        return (vref * self.b1, vref * (self.b1 * self.z + self.b2), vref * self.b2 * self.z)


def ideal_filter(tau, vref=1.0, g=0.10, pole=0.0, theta=0.0, level=1.0):
    """The design's loop filter for a delay of tau periods, NTF pole and zero pair, near-ideal OTAs.

    As in the circuit, a1 a21 stays g for any pole or zero, so the comparator's gain is about
    g / k2. theta places the NTF's zero pair (kemdelta.loop.second_order), and level is the DAC
    level referred to the input, Rin / Rd1. The leaks (1e-6 and 2e-6 per period, about 120 dB of
    DC gain) and lags (1000 and 2000 per period, 8 and 16 GHz) are not zero only so that A keeps
    four distinct eigenvalues.
    """
    if theta:
        _, design = loop.second_order(tau, pole, theta, g)
        b1, b2, z, r = design.b1 / vref, design.b2 / vref, design.z, design.r
    else:
        k = loop.ideal(tau, pole)
        gain = g / k.k2 / vref
        b1 = gain * k.k2
        z = _solve_z(b1, gain * k.k1, gain * k.k0)
        b2 = gain * k.k1 - b1 * z
        r = 0.0
    return LoopFilter(b_in=b1 / level, b1=b1, b2=b2, leak1=1e-6, leak2=2e-6, z=z, lag1=1000.0, lag2=2000.0, r=r)


def _solve_z(b1, k1, k0):
    # b2 z = k0 with b2 = k1 - b1 z, so b1 z^2 - k1 z + k0 = 0; the smaller root keeps most of k1 on DAC2
    if k0 == 0:
        return 0.0
    return (k1 - math.sqrt(k1 * k1 - 4 * b1 * k0)) / (2 * b1)


@dataclasses.dataclass(frozen=True)
class LoopFilter3:
    """The third-order loop filter in clock periods, with each OTA's leak and lag as in LoopFilter:

        x1' = -leak1 x1 + b_in u + b1 d1
        x1l' = lag1 (x1 - x1l)
        x2' = -leak2 x2 + c21 x1l + b2 d2 - r y       resonator Rres from y
        x2l' = lag2 (x2 - x2l)
        w' = -leak3 w + c32 x2l + b3 d3                charge on C3
        y' = lag3 (w + z (c32 x2l + b3 d3) - y)        Rz in series with C3, then OTA3's lag

    with z = Rz C3 / T. x1 and x2 are in volts when c21 and c32 are the circuit's.
    """
    b_in: float
    b1: float
    b2: float
    b3: float
    c21: float
    c32: float
    r: float
    z: float
    leak1: float
    leak2: float
    leak3: float
    lag1: float
    lag2: float
    lag3: float

    STATES = ("x1", "x1l", "x2", "x2l", "w", "y")

    def matrices(self):
        """A, B (columns u, d1, d2, d3) and C of the state (x1, x1l, x2, x2l, w, y)."""
        lag3z = self.lag3 * self.z
        a = np.array([
            [-self.leak1, 0, 0, 0, 0, 0],
            [self.lag1, -self.lag1, 0, 0, 0, 0],
            [0, self.c21, -self.leak2, 0, 0, -self.r],
            [0, 0, self.lag2, -self.lag2, 0, 0],
            [0, 0, 0, self.c32, -self.leak3, 0],
            [0, 0, 0, lag3z * self.c32, self.lag3, -self.lag3],
        ])
        b = np.array([
            [self.b_in, self.b1, 0, 0],
            [0, 0, 0, 0],
            [0, 0, self.b2, 0],
            [0, 0, 0, 0],
            [0, 0, 0, self.b3],
            [0, 0, 0, lag3z * self.b3],
        ])
        c = np.array([0, 0, 0, 0, 0, 1.0])
        return a, b, c

    def response(self, s):
        """Transfer functions from u, d1, d2 and d3 to y at s (in units of 1/T)."""
        s = np.asarray(s, dtype=complex)
        first = self.lag1 / ((s + self.lag1) * (s + self.leak1))
        second = self.lag2 / ((s + self.lag2) * (s + self.leak2))
        third = self.lag3 / (s + self.lag3) * (1 / (s + self.leak3) + self.z)
        closed = third / (1 + self.r * self.c32 * second * third)
        chain = self.c21 * self.c32 * first * second * closed
        return (self.b_in * chain, self.b1 * chain, self.b2 * self.c32 * second * closed, self.b3 * closed)

    def limit(self, x, drive, clamps):
        """Physical states x (tones, 6) with OTA2 and OTA3 held at the clamps, and which tones were held.

        The third clamp holds y, so the charge on C3 may not go past the level less the drop
        that the current into C3 makes across Rz.
        """
        x = x.copy()
        over = np.zeros(len(x), dtype=bool)
        for index in (2, 3):
            over |= np.abs(x[:, index]) > clamps.x2
            x[:, index] = np.clip(x[:, index], -clamps.x2, clamps.x2)
        direct = self.z * (self.c32 * x[:, 3] + self.b3 * drive[:, 3])
        high = clamps.y - direct
        low = -clamps.y - direct
        over |= (x[:, 4] > high) | (x[:, 4] < low) | (np.abs(x[:, 5]) > clamps.y)
        x[:, 4] = np.minimum(np.maximum(x[:, 4], low), high)
        x[:, 5] = np.clip(x[:, 5], -clamps.y, clamps.y)
        return x, over

    def clamp_levels(self, clamps):
        """Clamped states by index, with their levels."""
        return {2: clamps.x2, 3: clamps.x2, 5: clamps.y}


@dataclasses.dataclass(frozen=True)
class Clamps:
    """Differential levels (volts) at which the clamps hold OTA2's and OTA3's outputs."""
    x2: float
    y: float


def ideal_filter3(tau, vref=1.0):
    """The third-order design (kemdelta.loop.third_order) for a delay of tau periods, near-ideal OTAs.

    The input resistor is sqrt(2) times Rd1, so b_in is b1 / sqrt(2). Leaks and lags are small
    and large only to keep six distinct eigenvalues, as in ideal_filter.
    """
    _, design = loop.third_order(tau)
    return LoopFilter3(b_in=design.b1 / math.sqrt(2) / vref, b1=design.b1 / vref, b2=design.b2 / vref,
                       b3=design.b3 / vref, c21=design.c21, c32=design.c32, r=design.r, z=design.z,
                       leak1=1e-6, leak2=2e-6, leak3=3e-6, lag1=1000.0, lag2=2000.0, lag3=3000.0)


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
        logs = np.log(self.levels)
        object.__setattr__(self, "_logs", logs)
        object.__setattr__(self, "_slope", (self.delays[1] - self.delays[0]) / (logs[1] - logs[0]))

    def delay(self, level):
        return self.delay_at_log(np.log(np.maximum(level, 1e-12)))

    def delay_at_log(self, x):
        logs = self._logs
        inside = np.interp(x, logs, self.delays)
        return np.where(x < logs[0], self.delays[0] + self._slope * (x - logs[0]), inside)


@dataclasses.dataclass(frozen=True)
class DelayLaw:
    """A DAC path's delay from the clock edge to its half-way current, for each direction."""
    rising: Edge
    falling: Edge

    def delay(self, level, rising):
        return np.where(rising, self.rising.delay(level), self.falling.delay(level))

    def delay_at_log(self, x, rising):
        return np.where(rising, self.rising.delay_at_log(x), self.falling.delay_at_log(x))

    @classmethod
    def constant(cls, delay):
        edge = Edge((1e-3, 1.0), (delay, delay))
        return cls(edge, edge)


@dataclasses.dataclass(frozen=True, init=False)
class Quantiser:
    """Comparator thresholds after a +1 and after a -1 decision, and one DelayLaw per DAC.

    At each rising clock edge the comparator decides v = +1 when y is above the threshold that
    the last decision sets. Each DAC then switches to -v vref after the delay of its own path for
    that direction and for abs(y - threshold). Built as Quantiser(high, low, dac1, ..., dacN, vref).
    """
    threshold_after_high: float
    threshold_after_low: float
    dacs: tuple
    vref: float

    def __init__(self, threshold_after_high, threshold_after_low, *paths, dacs=None, vref=None):
        if dacs is None:
            if vref is None:
                *paths, vref = paths
            dacs = paths
        dacs = tuple(dacs)
        if not dacs or not all(isinstance(law, DelayLaw) for law in dacs) or isinstance(vref, DelayLaw):
            raise ValueError("a quantiser needs one DelayLaw for each DAC, then vref")
        object.__setattr__(self, "threshold_after_high", threshold_after_high)
        object.__setattr__(self, "threshold_after_low", threshold_after_low)
        object.__setattr__(self, "dacs", dacs)
        object.__setattr__(self, "vref", vref)


# a DAC edge later than this share of the period is held there, and counted
LATEST_EDGE = 0.9

# Clamps and swing are looked at inside a period on sub-steps of at most 1/SUBSTEPS period, and
# only for tones with a watched state above NEAR of its level (or of the largest swing so far) at
# either end of the period. Over one period the states' curvature moves them by a few hundredths
# of a clamp level at most, so a tone below NEAR at both ends cannot reach the level between them.
SUBSTEPS = 8
NEAR = 0.8


@dataclasses.dataclass
class Record:
    v: np.ndarray
    y: np.ndarray
    late_edges: int
    clamped: int = 0        # sampling instants with a state held at its clamp, over all tones
    swing: dict = None      # largest abs(state) of each watched state, over sub-steps and tones
    state: np.ndarray = None    # physical state at the instant after the last decision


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
        self.vectors = vectors
        self.inverse = inverse
        self.b = inverse @ b
        self.c = c @ vectors

    def step(self, state, length, drive):
        """Advance the eigen-state (tones, n) by length (tones,) periods with a constant drive (tones, inputs)."""
        grow = np.exp(np.outer(length, self.lam))
        gain = np.where(np.abs(self.lam) * length[:, None] > 1e-12,
                        (grow - 1) / np.where(self.lam == 0, 1, self.lam), length[:, None])
        return grow * state + gain * (drive @ self.b.T)


class _Watch:
    """Clamps and swing maxima between clock edges, on sub-steps near a level."""

    def __init__(self, filter_, eigen, forced_state, omega, phases, clamps, swing):
        self.filter = filter_
        self.eigen = eigen
        self.forced_state = forced_state
        self.omega = omega
        self.phases = phases
        self.clamps = clamps
        levels = filter_.clamp_levels(clamps) if clamps is not None else {}
        self.swing_index = [filter_.STATES.index(name) for name in swing]
        self.rows = sorted(set(levels) | set(self.swing_index))
        self.clamp_columns = [self.rows.index(i) for i in levels]
        self.clamp_levels = np.array(list(levels.values()))
        self.swing_columns = [self.rows.index(i) for i in self.swing_index]
        self.swing = np.zeros(len(self.swing_index))
        self.held = 0

    def physical(self, state, instants, tones=slice(None), rows=None):
        rows = self.rows if rows is None else rows
        rotation = np.exp(1j * (self.omega[tones] * instants + self.phases[tones]))
        return ((state @ self.eigen.vectors[rows].T).real
                + (self.forced_state[tones][:, rows] * rotation[:, None]).imag)

    def near(self, start, end):
        """Tones near a clamp, and tones near the largest swing so far, at either end of the period."""
        clamp = np.zeros(len(start), dtype=bool)
        swing = np.zeros(len(start), dtype=bool)
        for x in (start, end):
            if self.clamp_columns:
                clamp |= (np.abs(x[:, self.clamp_columns]) > NEAR * self.clamp_levels).any(axis=1)
            if self.swing_columns:
                swing |= (np.abs(x[:, self.swing_columns]) > NEAR * self.swing).any(axis=1)
        return clamp, swing & ~clamp

    def substeps(self, begin, stretches, tones):
        """One period for the given tones in sub-steps, clamping as it goes; the state at its end."""
        state = stretches[0][2][tones]
        now = begin[tones]
        every = list(range(len(self.filter.STATES)))
        over = np.zeros(len(now), dtype=bool)
        for length, drive, _ in stretches:
            length = length[tones]
            drive = drive[tones]
            pieces = max(1, math.ceil(length.max() * SUBSTEPS - 1e-9))
            piece = length / pieces
            for _ in range(pieces):
                state = self.eigen.step(state, piece, drive)
                now = now + piece
                x = self.physical(state, now, tones, every)
                limited, over = self.filter.limit(x, drive, self.clamps)
                if over.any():
                    state[over] = state[over] + (limited[over] - x[over]) @ self.eigen.inverse.T
                if self.swing_index:
                    self.swing = np.maximum(self.swing, np.abs(limited[:, self.swing_index]).max(axis=0))
        self.held += int(np.count_nonzero(over))
        return state

    def sweep(self, begin, stretches, tones):
        """Largest swing of the given tones over one period's sub-steps, all sub-steps at once."""
        now = begin[tones]
        rows = self.swing_index
        lam = self.eigen.lam
        safe = np.where(lam == 0, 1, lam)
        for length, drive, state in stretches:
            length = length[tones]
            pieces = max(1, math.ceil(length.max() * SUBSTEPS - 1e-9))
            times = length[:, None] * (np.arange(1, pieces + 1) / pieces)
            grow = np.exp(times[:, :, None] * lam)
            moved = grow * state[tones][:, None, :] + (grow - 1) / safe * (drive[tones] @ self.eigen.b.T)[:, None, :]
            rotation = np.exp(1j * (self.omega[tones, None] * (now[:, None] + times) + self.phases[tones, None]))
            x = ((moved @ self.eigen.vectors[rows].T).real
                 + (self.forced_state[tones][:, None, rows] * rotation[:, :, None]).imag)
            self.swing = np.maximum(self.swing, np.abs(x).max(axis=(0, 1)))
            now = now + length


def simulate(filter_, quantiser, cycles, tones, amplitude, phases, noise_rms=0.0, jitter_rms=0.0,
             seeds=None, offset_input=0.0, initial_state=None, initial_decision=None, clamps=None, swing=()):
    """Run the loop for cycles periods with one sine per tone (frequency in cycles per period).

    amplitude is the differential input peak in volts; phases in radians; noise_rms the input
    noise held for each period (volts rms); jitter_rms the clock edges' rms error in periods.
    seeds gives each tone's noise and jitter generator. initial_state (tones, states) is the
    filter's state at the first edge, rest if None, and initial_decision the decision before it
    (-1 if None). clamps (Clamps) holds the clamped states at their levels, and swing names the
    states whose largest abs value the record keeps. Returns the bits and the sampled y.
    """
    tones = np.atleast_1d(np.asarray(tones, dtype=float))
    phases = np.broadcast_to(np.asarray(phases, dtype=float), tones.shape)
    count = len(tones)
    seeds = list(range(1, count + 1)) if seeds is None else list(seeds)
    if len(seeds) != count:
        raise ValueError(f"{len(seeds)} seeds for {count} tones")
    a, b, c = filter_.matrices()
    size = len(a)
    dacs = b.shape[1] - 1
    if len(quantiser.dacs) != dacs:
        raise ValueError(f"the quantiser has {len(quantiser.dacs)} DAC paths for a loop filter with {dacs} DACs")
    if clamps is not None and not hasattr(filter_, "limit"):
        raise ValueError(f"{type(filter_).__name__} has no clamps")
    eigen = _Eigen(a, b, c)

    # forced response to the sine, x_p(t) = Im(X e^(j (2 pi f t + phase))) and y_p = c x_p
    omega = 2 * np.pi * tones
    forced_state = np.array([np.linalg.solve(1j * w * np.eye(size) - a, b[:, 0]) for w in omega]) * amplitude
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
        if initial_state.shape != (count, size):
            raise ValueError(f"initial state of shape {initial_state.shape} for {count} tones of {size} states")
        start = start - initial_state
    state = -start @ eigen.inverse.T

    watch = None
    if clamps is not None or swing:
        watch = _Watch(filter_, eigen, forced_state, omega, phases, clamps, tuple(swing))
        ends = watch.physical(state, instants[:, 0])

    # bits as int8, since the long records hold hundreds of tones
    bits = np.empty((count, cycles), dtype=np.int8)
    samples = np.empty((count, cycles))
    last = -np.ones(count) if initial_decision is None else np.array(np.broadcast_to(initial_decision, count), float)
    late = 0
    vref = quantiser.vref
    for n in range(cycles):
        now = instants[:, n]
        y = (state @ eigen.c).real + (forced * np.exp(1j * (omega * now + phases))).imag
        threshold = np.where(last > 0, quantiser.threshold_after_high, quantiser.threshold_after_low)
        v = np.where(y > threshold, 1.0, -1.0)
        flip = v != last
        level = np.log(np.maximum(np.abs(y - threshold), 1e-12))
        rising = v > 0
        found = {}
        for law in quantiser.dacs:
            if id(law) not in found:
                found[id(law)] = np.where(flip, law.delay_at_log(level, rising), 0.0)
        delays = np.stack([found[id(law)] for law in quantiser.dacs], axis=1)
        period = instants[:, n + 1] - now
        limit = LATEST_EDGE * period
        late += int(np.count_nonzero((delays > limit[:, None]).any(axis=1)))
        delays = np.minimum(delays, limit[:, None])

        # one stretch before the first DAC edge, one after each
        order = np.argsort(delays, axis=1, kind="stable")
        edges = np.sort(delays, axis=1)
        rank = np.argsort(order, axis=1)
        old = -vref * last
        new = -vref * v
        input_noise = noise[:, n]
        begin = 0.0
        stretches = []
        for k in range(dacs + 1):
            end = edges[:, k] if k < dacs else period
            length = end - begin
            begin = end
            # DACs that share a path switch together, so their stretch has no length at all
            if not length.any():
                continue
            drive = np.column_stack([input_noise, np.where(rank < k, new[:, None], old[:, None])])
            stretches.append((length, drive, state))
            state = eigen.step(state, length, drive)

        if watch is not None:
            starts = ends
            ends = watch.physical(state, instants[:, n + 1])
            clamp, swing_only = watch.near(starts, ends)
            if swing_only.any():
                watch.sweep(now, stretches, np.flatnonzero(swing_only))
            if clamp.any():
                near = np.flatnonzero(clamp)
                state[near] = watch.substeps(now, stretches, near)
                ends[near] = watch.physical(state[near], instants[near, n + 1], near)

        bits[:, n] = v
        samples[:, n] = y
        last = v
    final = (state @ eigen.vectors.T).real + (forced_state * np.exp(1j * (omega * instants[:, cycles] + phases))[:, None]).imag
    record = Record(bits, samples, late, state=final)
    if watch is not None:
        record.clamped = watch.held
        record.swing = dict(zip(swing, watch.swing.tolist()))
    return record


def state_change(filter_, drive, length=1.0):
    """Change of the state from rest over length periods under a constant drive (u, d1, ..., dN)."""
    a, b, c = filter_.matrices()
    eigen = _Eigen(a, b, c)
    drive = np.asarray(drive, dtype=float)[None, :]
    moved = eigen.step(np.zeros((1, len(a)), dtype=complex), np.array([float(length)]), drive)
    return (moved @ np.linalg.inv(eigen.inverse).T).real[0]
