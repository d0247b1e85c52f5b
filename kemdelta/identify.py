"""Loop model parameters from the block runs: delay law, loop filter, noise."""

import dataclasses
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kemdelta import model, waves

PERIOD = 20e-9

# the delay-law deck's first four decisions only settle the loop filter
SETTLING_DECISIONS = 4

# before and after each clock edge, where the DAC currents are settled
BEFORE = 0.1e-9
AFTER = 8e-9

# a DAC current that moves less than this share of its full step has no edge to time
MIN_STEP_SHARE = 0.5

# the pulse deck's rectangle, from the middle of its 20 ps edges
PULSE_START = 20.01e-9
PULSE_VOLTS = 0.1
FIT_END = 220e-9
FIT_STEP = 0.1e-9

# a fit that misses the transistor pulses by more than this at a sampling instant is refused
MAX_PULSE_ERROR = 0.01

# ac points that set the leaks and gains; above 10 MHz the pulses say more
AC_LOW = 1e3
AC_HIGH = 1e7


def delay_law(path, vdd, threshold_after_high, threshold_after_low, period=PERIOD, names=("dac1", "dac2")):
    """DelayLaw of each DAC current in names, in order, from the delay-law deck's waves.

    Each decision's level is abs(y - threshold), with the threshold set by the decision before
    it. The two decisions of each level and direction are averaged.
    """
    record = waves.read_waves(path, columns=("clk", "ydrive") + tuple(names))
    time = record["time"]
    rising, _ = waves.clock_edges(time, record["clk"], vdd)
    rising = rising[rising + AFTER < time[-1]]
    if len(rising) <= SETTLING_DECISIONS + 4:
        raise ValueError(f"{path}: {len(rising)} clock edges, too few for a delay law")

    inputs = waves.sample_at(time, record["ydrive"], rising)
    laws = []
    for name in names:
        before = waves.sample_at(time, record[name], rising - BEFORE)
        after = waves.sample_at(time, record[name], rising + AFTER)
        full = np.median(np.abs(after - before)[SETTLING_DECISIONS:])
        table = {}
        for index in range(SETTLING_DECISIONS, len(rising)):
            step = after[index] - before[index]
            if abs(step) < MIN_STEP_SHARE * full:
                raise ValueError(f"{path}: {name} has no edge after the clock edge at "
                                 f"{rising[index] * 1e9:.2f} ns (input {inputs[index] * 1e3:.3g} mV)")
            middle = (before[index] + after[index]) / 2
            crossing = _first_crossing(time, record[name], middle, rising[index], rising[index] + AFTER)
            previous_high = inputs[index - 1] > 0
            threshold = threshold_after_high if previous_high else threshold_after_low
            level = abs(inputs[index] - threshold)
            key = (inputs[index] > 0, round(math.log10(abs(inputs[index])), 3))
            table.setdefault(key, []).append((level, (crossing - rising[index]) / period))
        laws.append(model.DelayLaw(_edge(table, True, path), _edge(table, False, path)))
    return tuple(laws)


def _first_crossing(time, values, level, start, stop):
    window = np.flatnonzero((time >= start) & (time <= stop))
    above = values[window] >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not changes.size:
        raise ValueError(f"no crossing of {level:g} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    i = window[changes[0]]
    return time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i])


def _edge(table, rising, path):
    rows = sorted(tuple(np.mean(points, axis=0)) for key, points in table.items() if key[0] == rising)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two levels with {'rising' if rising else 'falling'} edges")
    return model.Edge(tuple(float(row[0]) for row in rows), tuple(float(row[1]) for row in rows))


@dataclasses.dataclass(frozen=True)
class FilterFit:
    filter: model.LoopFilter
    pulse_error: float      # largest error at a sampling instant, as a share of the response
    ac_error_db: float      # largest magnitude error from 1 kHz to 10 MHz


def loop_filter(folder, period=PERIOD, resonator=0.0):
    """LoopFilter fitted to the loop-filter deck's ac responses and DAC pulses.

    The pulses set the integrator gains, Rz and the lags, which decide y at the next sampling
    instants; the ac points from 1 kHz to 10 MHz, which hold the resonator's peak, set the leaks
    and the resonator, whose fit starts from the design's r. The input's gain is DAC1's times the
    mean ratio of their ac responses over the same points.
    """
    folder = Path(folder)
    frequency, input_ac = _ac(folder, "in")
    _, dac1_ac = _ac(folder, "d1")
    _, dac2_ac = _ac(folder, "d2")
    chosen = (frequency >= AC_LOW) & (frequency <= AC_HIGH)
    s = 2j * np.pi * frequency[chosen] * period

    instants = np.arange(PULSE_START, FIT_END, FIT_STEP)
    baseline = _pulse(folder, "none", instants)
    pulses = [(_pulse(folder, name, instants) - baseline) / PULSE_VOLTS for name in ("d1", "d2")]
    elapsed = (instants - PULSE_START) / period

    def build(theta):
        return model.LoopFilter(b_in=theta[0], b1=theta[0], b2=theta[1], leak1=math.exp(theta[2]),
                                leak2=math.exp(theta[3]), z=theta[4], lag1=math.exp(theta[5]),
                                lag2=math.exp(theta[6]), r=theta[7])

    def residuals(theta):
        candidate = build(theta)
        parts = []
        for column, measured in zip((1, 2), pulses):
            parts.append(10 * (pulse_response(candidate, column, elapsed) - measured) / np.abs(measured).max())
        _, first, second = candidate.response(s)
        error = np.concatenate([np.log(first / dac1_ac[chosen]), np.log(second / dac2_ac[chosen])])
        return np.concatenate(parts + [0.1 * error.real, 0.1 * error.imag])

    # A few starts for the two lags, within bounds, since one start can settle on a lag that
    # the pulses cannot see.
    lower = [-1.0, -1.0, math.log(1e-7), math.log(1e-7), -1.0, math.log(1.0), math.log(1.0), 0.0]
    upper = [1.0, 1.0, math.log(0.1), math.log(0.1), 1.0, math.log(1e4), math.log(1e4), 0.1]
    best = None
    for lag1, lag2 in ((150.0, 35.0), (50.0, 20.0), (500.0, 80.0), (100.0, 100.0)):
        start = np.array([0.1, 0.15, math.log(3e-4), math.log(6e-4), 0.08, math.log(lag1), math.log(lag2),
                          resonator])
        found = least_squares(residuals, start, bounds=(lower, upper))
        if best is None or found.cost < best.cost:
            best = found
    fitted = build(best.x)
    ratio = float(np.mean((input_ac[chosen] / dac1_ac[chosen]).real))
    fitted = dataclasses.replace(fitted, b_in=fitted.b1 * ratio)

    sampled = np.isclose(elapsed, np.round(elapsed), atol=1e-6) & (elapsed >= 1)
    worst = 0.0
    for column, measured in zip((1, 2), pulses):
        error = pulse_response(fitted, column, elapsed) - measured
        worst = max(worst, float(np.abs(error[sampled]).max() / np.abs(measured).max()))
    _, first, second = fitted.response(s)
    ac_db = 20 * np.log10(np.abs(np.concatenate([first / dac1_ac[chosen], second / dac2_ac[chosen]])))
    if worst > MAX_PULSE_ERROR:
        raise ValueError(f"the loop filter fit misses the transistor pulses by {100 * worst:.2f} % "
                         f"of their size at a sampling instant, more than {100 * MAX_PULSE_ERROR:g} %")
    return FilterFit(fitted, worst, float(np.abs(ac_db).max()))


def loop_filter3(folder, design, period=PERIOD):
    """LoopFilter3 fitted to the third-order deck's ac responses and DAC pulses, as loop_filter.

    The pulses from d1, d2 and d3 set b1, b2, b3, r, z and the lags; the ac points from 1 kHz
    to 10 MHz, which hold the resonator's peak, set the leaks. The fit starts from the
    coefficients of design, a LoopFilter3, and keeps its c21 and c32.
    """
    folder = Path(folder)
    frequency, input_ac = _ac(folder, "in")
    measured_ac = [_ac(folder, name)[1] for name in ("d1", "d2", "d3")]
    chosen = (frequency >= AC_LOW) & (frequency <= AC_HIGH)
    s = 2j * np.pi * frequency[chosen] * period

    instants = np.arange(PULSE_START, FIT_END, FIT_STEP)
    baseline = _pulse(folder, "none", instants)
    pulses = [(_pulse(folder, name, instants) - baseline) / PULSE_VOLTS for name in ("d1", "d2", "d3")]
    elapsed = (instants - PULSE_START) / period
    scales = [np.abs(measured).max() for measured in pulses]

    # The state scale inside the filter is not observable from y: x1 scaled by k, with b_in and
    # b1 by k and c21 by 1/k, gives the same y, and so does x2 with c32. So c21 and c32 stay at
    # the design's values, and x1 and x2 read in volts as far as the circuit holds them.
    def build(theta):
        b1, b2, b3, r, z = theta[:5]
        leak1, leak2, leak3, lag1, lag2, lag3 = np.exp(theta[5:])
        return model.LoopFilter3(b_in=b1, b1=b1, b2=b2, b3=b3, c21=design.c21, c32=design.c32, r=r, z=z,
                                 leak1=leak1, leak2=leak2, leak3=leak3, lag1=lag1, lag2=lag2, lag3=lag3)

    def residuals(theta):
        candidate = build(theta)
        responses = pulse_responses(candidate, (1, 2, 3), elapsed)
        parts = [10 * (response - measured) / scale for response, measured, scale in zip(responses, pulses, scales)]
        fitted_ac = candidate.response(s)[1:]
        error = np.concatenate([np.log(f / m[chosen]) for f, m in zip(fitted_ac, measured_ac)])
        return np.concatenate(parts + [0.1 * error.real, 0.1 * error.imag])

    # starts for the three lags, kept apart because OTA2 and OTA3 are the same cell and equal
    # lags would make A defective
    leaks = [math.log(3e-4)] * 3
    lower = [-1.0, -1.0, -1.0, 0.0, -1.0] + [math.log(1e-7)] * 3 + [math.log(1.0)] * 3
    upper = [1.0, 1.0, 1.0, 0.1, 1.0] + [math.log(0.1)] * 3 + [math.log(1e4)] * 3
    best = None
    for lags in ((150.0, 35.0, 45.0), (50.0, 20.0, 25.0), (500.0, 80.0, 60.0), (100.0, 80.0, 100.0)):
        start = np.array([design.b1, design.b2, design.b3, design.r, design.z] + leaks + [math.log(lag) for lag in lags])
        found = least_squares(residuals, start, bounds=(lower, upper))
        if best is None or found.cost < best.cost:
            best = found
    fitted = build(best.x)
    ratio = float(np.mean((input_ac[chosen] / measured_ac[0][chosen]).real))
    fitted = dataclasses.replace(fitted, b_in=fitted.b1 * ratio)

    sampled = np.isclose(elapsed, np.round(elapsed), atol=1e-6) & (elapsed >= 1)
    worst = 0.0
    for response, measured, scale in zip(pulse_responses(fitted, (1, 2, 3), elapsed), pulses, scales):
        worst = max(worst, float(np.abs((response - measured)[sampled]).max() / scale))
    fitted_ac = fitted.response(s)[1:]
    ac_db = 20 * np.log10(np.abs(np.concatenate([f / m[chosen] for f, m in zip(fitted_ac, measured_ac)])))
    if worst > MAX_PULSE_ERROR:
        raise ValueError(f"the third-order loop filter fit misses the transistor pulses by {100 * worst:.2f} % "
                         f"of their size at a sampling instant, more than {100 * MAX_PULSE_ERROR:g} %")
    return FilterFit(fitted, worst, float(np.abs(ac_db).max()))


def pulse_response(filter_, column, elapsed):
    """y after a one-period rectangle of 1 V on input column (0 u, 1 d1, 2 d2, ...), from rest."""
    a, b, c = filter_.matrices()
    lam, vectors = np.linalg.eig(a)
    driven = np.linalg.solve(vectors, b[:, column])
    seen = c @ vectors

    def step(x):
        x = np.maximum(x, 0.0)[:, None]
        gain = np.where(np.abs(lam) * x > 1e-12, np.expm1(lam * x) / np.where(lam == 0, 1, lam), x)
        return (gain * driven) @ seen

    return (step(elapsed) - step(elapsed - 1)).real


def pulse_responses(filter_, columns, elapsed):
    """pulse_response of each input column, on one eigenbasis.

    The sums are taken elementwise, since a matrix product this long starts OpenBLAS threads
    that spin on a loaded machine for a hundred times the work.
    """
    a, b, c = filter_.matrices()
    lam, vectors = np.linalg.eig(a)
    seen = c @ vectors

    def gain(x):
        x = np.maximum(x, 0.0)[:, None]
        return np.where(np.abs(lam) * x > 1e-12, np.expm1(lam * x) / np.where(lam == 0, 1, lam), x)

    pulse = gain(elapsed) - gain(elapsed - 1)
    return [(pulse * (np.linalg.solve(vectors, b[:, column]) * seen)).sum(axis=1).real for column in columns]


def _ac(folder, name):
    path = folder / f"response_{name}.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise ValueError(f"{path}: cannot be read ({exc.strerror})") from None
    if not lines or lines[0].split() != ["frequency", "re", "im"]:
        raise ValueError(f"{path}, line 1: not the header 'frequency re im'")
    try:
        data = np.array([[float(token) for token in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10 or not np.isfinite(data).all():
        raise ValueError(f"{path}: expected at least ten rows of three finite numbers")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _pulse(folder, name, instants):
    record = waves.read_waves(folder / f"pulse_{name}.txt", columns=("y",))
    return waves.sample_at(record["time"], record["y"], instants)


def noise_per_period(vn_rms, low=1e3, high=500e3, period=PERIOD):
    """Rms of a noise held for one period whose in-band density matches vn_rms over low to high.

    A sample held for T has a one-sided density of 2 sigma^2 T at low frequencies.
    """
    density = vn_rms ** 2 / (high - low)
    return math.sqrt(density / (2 * period))
