"""Loop model bench: block runs at signoff's corner, then the model's figures."""

import dataclasses
import functools
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from kemdelta import decks, identify, loop, model, post, spectrum, waves

PERIOD = 20e-9

# the extracted delay at tt that Rz is sized for, the NTF's double pole and zero pair, and the DAC
# level over full scale (Rin / Rd1), so the ideal loop's
DESIGN_DELAY = 1.681e-9
DESIGN_POLE = 0.15
DESIGN_THETA = loop.THETA2
DESIGN_LEVEL = 1.25

# the delay that the third-order mode's Rz is sized for
DESIGN_DELAY3 = 1.681e-9

# -3 dBFS, full scale being vrefp - vrefn peak differential
AMPLITUDE = 10 ** (-3 / 20)

RECORD = 65536
SETTLE = 1024


@dataclasses.dataclass(frozen=True)
class Tones:
    """Tone bins of a RECORD-cycle record, with each tone's phase (radians) and noise seed."""
    bins: tuple
    phases: tuple
    seeds: tuple

    def __post_init__(self):
        if not len(self.bins) == len(self.phases) == len(self.seeds):
            raise ValueError(f"{len(self.bins)} bins, {len(self.phases)} phases and {len(self.seeds)} seeds")

    def __add__(self, other):
        return Tones(self.bins + other.bins, self.phases + other.phases, self.seeds + other.seeds)


# sndr grid: every odd bin from 27 to 641 (20.6 to 489.0 kHz), phases from the golden-ratio
# sequence and one noise seed per tone, all fixed by the tone's index k
GRID_BINS = tuple(range(27, 642, 2))
GOLDEN = (math.sqrt(5) - 1) / 2
GRID = Tones(GRID_BINS,
             tuple(2 * math.pi * (k * GOLDEN % 1) for k in range(len(GRID_BINS))),
             tuple(1000 + k for k in range(len(GRID_BINS))))

# the grid's tones below this frequency get a mean of their own
LOW_BAND = 250e3

# the eight tones that the rows were judged on before, run beside the grid and printed as text
EIGHT = Tones((41, 119, 197, 277, 353, 431, 509, 587),
              (0.3, 1.9, 4.1, 2.7, 5.5, 0.9, 3.6, 5.0),
              (101, 102, 103, 104, 105, 106, 107, 108))

# the ntf bench's case: bin 1 of 256 after 64 cycles, the sine starting half a period before
# the first clock edge
NTF_CYCLES = 256
NTF_SETTLE = 64
NTF_G = loop.second_order(DESIGN_DELAY / PERIOD, DESIGN_POLE, DESIGN_THETA)[0]
NTF_SEED = 101

# the 8192-cycle transistor records' cases, and the seeds that show their scatter
CHECK_RECORD = 8192
CHECK_BINS = (41, 23)
CHECK_SETTLE = 64
CHECK_SEEDS = tuple(range(201, 233))

LONG_RECORD = 262144
SWEEP_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1.5, -1, -0.5, 0)
JITTER_PS = (0, 2, 5, 10, 15, 20, 30, 50)

# the third-order loop loses 0.5 dB near 1.6 ps, so its sweep is finer at the low end
JITTER3_PS = (0, 1, 1.5, 2, 2.5, 3, 5, 10)

# swing of the third-order loop: the grid's tones at +0.5 dBFS, for SWING_CYCLES after SETTLE
SWING_DBFS = 0.5
SWING_CYCLES = 16384
SWING_STATES = ("x1", "x2", "y")

# The overload bench's case: a tone in bin 1 of 512 cycles (97.66 kHz) from rest, +3 dBFS for
# 150 cycles, then -6 dBFS for 150. The loop has recovered once y stays within 0.35 V, 30 % above
# the ideal loop's largest sampled y at -6 dBFS (0.27 V). Like the bench's transient, the run is
# noiseless.
OVERLOAD_RECORD = 512
OVERLOAD_DBFS = 3
OVERLOAD_CYCLES = 150
RECOVERY_DBFS = -6
RECOVERY_CYCLES = 150
RECOVERY_BOUND = 0.35

DECKS = {
    "delay_law": "benches/delay_law.sp",
    "loop_filter": "benches/loop_filter_response.sp",
    "noise": "benches/noise.sp",
    "comparator_offset": "benches/comparator_offset.sp",
    "ntf": "benches/ntf.sp",
}

DECKS3 = {
    "delay_law": "benches/delay_law3.sp",
    "loop_filter": "benches/loop_filter_response3.sp",
    "noise": "benches/noise3.sp",
    "comparator_offset": "benches/comparator_offset.sp",
    "ntf": "benches/ntf3.sp",
    "clamp": "benches/clamp.sp",
}


@dataclasses.dataclass(frozen=True)
class Mode:
    order: int
    decks: dict
    design_delay: float
    dacs: tuple


MODES = {2: Mode(2, DECKS, DESIGN_DELAY, ("dac1", "dac2")),
         3: Mode(3, DECKS3, DESIGN_DELAY3, ("dac1", "dac2", "dac3"))}


class Refused(Exception):
    pass


@dataclasses.dataclass
class Corner:
    filter: model.LoopFilter
    quantiser: model.Quantiser
    noise_rms: float
    figures: dict
    design: str
    clamps: model.Clamps = None


def _volts(environ, name):
    try:
        return float(environ[name])
    except (KeyError, ValueError):
        raise Refused(f"${name} is not set to a number") from None


def measure_corner(folder, environ, mode=MODES[2]):
    """Run the block decks in folder and build the corner's loop model."""
    if mode.order == 3:
        return _measure_corner3(folder, environ)
    vdd = _volts(environ, "SIGNOFF_VDD")
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    printed = {}

    offset = decks.run(DECKS["comparator_offset"], folder / "comparator_offset", environ)
    after_high = _need(offset, "vos_after_set_mv", "comparator_offset") * 1e-3
    after_low = _need(offset, "vos_after_reset_mv", "comparator_offset") * 1e-3

    decks.run(DECKS["delay_law"], folder / "delay_law", environ)
    dac1, dac2 = identify.delay_law(folder / "delay_law" / "delay_law.txt", vdd, after_high, after_low, PERIOD)

    response = decks.run(DECKS["loop_filter"], folder / "loop_filter", environ)
    tau = DESIGN_DELAY / PERIOD
    design = _ideal_filter2(tau, vref)
    fit = identify.loop_filter(folder / "loop_filter", PERIOD, resonator=design.r)

    noise = decks.run(DECKS["noise"], folder / "noise", environ)
    vn = _need(noise, "vn_uvrms", "noise") * 1e-6
    noise_rms = identify.noise_per_period(vn, period=PERIOD)

    quantiser = model.Quantiser(after_high, after_low, dac1, dac2, vref)
    filter_ = fit.filter
    gk2, gk1, gk0 = filter_.coefficients(vref)
    plan = design.coefficients(vref)

    printed["trim_code"] = _need(response, "trim_code", "loop_filter")
    printed["threshold_after_high_mv"] = after_high * 1e3
    printed["threshold_after_low_mv"] = after_low * 1e3
    for name, law in (("dac1", dac1), ("dac2", dac2)):
        for direction, edge in (("rise", law.rising), ("fall", law.falling)):
            for label, level in (("1mv", 1e-3), ("10mv", 10e-3), ("100mv", 100e-3)):
                printed[f"{name}_{direction}_{label}_ns"] = float(edge.delay(level)) * PERIOD * 1e9
    printed["b_in"] = filter_.b_in
    printed["b1"] = filter_.b1
    printed["b2"] = filter_.b2
    printed["rz_c2_over_t"] = filter_.z
    printed["r"] = filter_.r
    printed["integrator1_gain_db"] = 20 * math.log10(abs(filter_.b1 * vref) / filter_.leak1)
    printed["integrator2_gain_db"] = 20 * math.log10(abs(filter_.b2 * vref) / filter_.leak2)
    printed["ota1_lag_mhz"] = filter_.lag1 / (2 * math.pi * PERIOD) / 1e6
    printed["ota2_lag_mhz"] = filter_.lag2 / (2 * math.pi * PERIOD) / 1e6
    printed["g_k2"], printed["g_k1"], printed["g_k0"] = gk2, gk1, gk0
    printed["fit_pulse_error_pct"] = fit.pulse_error * 100
    printed["fit_ac_error_db"] = fit.ac_error_db
    printed["vn_uvrms"] = vn * 1e6
    printed["noise_per_period_uv"] = noise_rms * 1e6
    # design values, printed as text so that no constant reads as a measured figure
    text = f"g k2 {plan[0]:.5g}, g k1 {plan[1]:.5g}, g k0 {plan[2]:.5g}, r {design.r:.5g}, b_in {design.b_in:.5g}"
    return Corner(filter_, quantiser, noise_rms, printed, text)


def _measure_corner3(folder, environ):
    mode = MODES[3]
    vdd = _volts(environ, "SIGNOFF_VDD")
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    printed = {}

    offset = decks.run(mode.decks["comparator_offset"], folder / "comparator_offset", environ)
    after_high = _need(offset, "vos_after_set_mv", "comparator_offset") * 1e-3
    after_low = _need(offset, "vos_after_reset_mv", "comparator_offset") * 1e-3

    decks.run(mode.decks["delay_law"], folder / "delay_law", environ)
    laws = identify.delay_law(folder / "delay_law" / "delay_law.txt", vdd, after_high, after_low, PERIOD,
                              names=mode.dacs)

    response = decks.run(mode.decks["loop_filter"], folder / "loop_filter", environ)
    fit = identify.loop_filter3(folder / "loop_filter", model.ideal_filter3(mode.design_delay / PERIOD), PERIOD)

    noise = decks.run(mode.decks["noise"], folder / "noise", environ)
    vn = _need(noise, "vn_uvrms", "noise") * 1e-6
    noise_rms = identify.noise_per_period(vn, period=PERIOD)

    clamp = decks.run(mode.decks["clamp"], folder / "clamp", environ)
    clamps = model.Clamps(x2=_need(clamp, "clamp_level_x2_v", "clamp"), y=_need(clamp, "clamp_level_y_v", "clamp"))

    quantiser = model.Quantiser(after_high, after_low, *laws, vref)
    filter_ = fit.filter
    printed["trim_code"] = _need(response, "trim_code", "loop_filter")
    printed["threshold_after_high_mv"] = after_high * 1e3
    printed["threshold_after_low_mv"] = after_low * 1e3
    for name, law in zip(mode.dacs, laws):
        for direction, edge in (("rise", law.rising), ("fall", law.falling)):
            for label, level in (("1mv", 1e-3), ("10mv", 10e-3), ("100mv", 100e-3)):
                printed[f"{name}_{direction}_{label}_ns"] = float(edge.delay(level)) * PERIOD * 1e9
    for name in ("b_in", "b1", "b2", "b3", "r"):
        printed[name] = getattr(filter_, name)
    printed["rz_c3_over_t"] = filter_.z
    for k in (1, 2, 3):
        gain = getattr(filter_, f"b{k}") * vref / getattr(filter_, f"leak{k}")
        printed[f"integrator{k}_gain_db"] = 20 * math.log10(abs(gain))
    for k in (1, 2, 3):
        printed[f"ota{k}_lag_mhz"] = getattr(filter_, f"lag{k}") / (2 * math.pi * PERIOD) / 1e6
    printed["fit_pulse_error_pct"] = fit.pulse_error * 100
    printed["fit_ac_error_db"] = fit.ac_error_db
    printed["vn_uvrms"] = vn * 1e6
    printed["noise_per_period_uv"] = noise_rms * 1e6
    printed["clamp_level_x2_v"] = clamps.x2
    printed["clamp_level_y_v"] = clamps.y
    printed["clamp_na_at_250mv_side"] = _need(clamp, "clamp_na_at_250mv_side", "clamp")
    plan = model.ideal_filter3(mode.design_delay / PERIOD, vref)
    design = (f"b1 {plan.b1:.5g}, b2 {plan.b2:.5g}, b3 {plan.b3:.5g}, r {plan.r:.5g}, z {plan.z:.5g} "
              f"with c21 {plan.c21:g} and c32 {plan.c32:g} for {mode.design_delay * 1e9:g} ns")
    return Corner(filter_, quantiser, noise_rms, printed, design, clamps)


def _need(found, name, deck):
    if name not in found or not math.isfinite(found[name]):
        raise Refused(f"the {deck} deck printed no {name}")
    return found[name]


def _ideal_filter2(tau, vref):
    return model.ideal_filter(tau, vref, pole=DESIGN_POLE, theta=DESIGN_THETA, level=DESIGN_LEVEL)


def ideal_loop(vref, mode=MODES[2]):
    tau = mode.design_delay / PERIOD
    law = model.DelayLaw.constant(tau)
    if mode.order == 3:
        return model.ideal_filter3(tau, vref), model.Quantiser(0.0, 0.0, law, law, law, vref)
    return _ideal_filter2(tau, vref), model.Quantiser(0.0, 0.0, law, law, vref)


@functools.lru_cache
def _design_gain3(delay):
    g, _ = loop.third_order(delay / PERIOD)
    return g


def ntf_gain(mode=MODES[2]):
    """Comparator volts per DAC unit for the realised NTF: the second-order NTF_G, or the third-order design's g."""
    return _design_gain3(mode.design_delay) if mode.order == 3 else NTF_G


def tone_bins(record, tones=GRID):
    """The tones' bins in a record of that length, at the same frequencies made odd."""
    scale = record // RECORD
    return [m * scale + (1 - m * scale % 2) for m in tones.bins]


def tone_sndr(filter_, quantiser, amplitude, record=RECORD, noise_rms=0.0, jitter_rms=0.0, tones=GRID, clamps=None):
    """SNDR of each tone after SETTLE cycles, all tones in one run of the loop."""
    sndr, result = tone_record(filter_, quantiser, amplitude, record, noise_rms, jitter_rms, tones, clamps)
    return sndr, result.late_edges


def tone_record(filter_, quantiser, amplitude, record=RECORD, noise_rms=0.0, jitter_rms=0.0, tones=GRID,
                clamps=None):
    """tone_sndr's SNDR of each tone, and the loop's record."""
    bins = tone_bins(record, tones)
    result = model.simulate(filter_, quantiser, SETTLE + record, [m / record for m in bins], amplitude,
                            tones.phases, noise_rms=noise_rms, jitter_rms=jitter_rms, seeds=tones.seeds,
                            clamps=clamps)
    return [float(spectrum.sndr_db(result.v[k, SETTLE:], m)) for k, m in enumerate(bins)], result


def grid_figures(sndr, bins, record=RECORD):
    """Mean SNDR over the tones, its standard error, the worst tone and the mean below LOW_BAND."""
    sndr = np.asarray(sndr, dtype=float)
    bins = np.asarray(bins)
    if len(sndr) != len(bins) or len(sndr) < 2:
        raise ValueError(f"{len(sndr)} SNDR values for {len(bins)} tones")
    if not np.all(np.isfinite(sndr)):
        raise ValueError("a tone's SNDR is not a finite number")
    low = bins / record * spectrum.FS < LOW_BAND
    if not low.any():
        raise ValueError(f"no tone lies below {LOW_BAND / 1e3:g} kHz")
    worst = int(np.argmin(sndr))
    return {"mean": float(np.mean(sndr)), "sem": float(np.std(sndr, ddof=1) / math.sqrt(len(sndr))),
            "worst": float(sndr[worst]), "worst_bin": int(bins[worst]), "low": float(np.mean(sndr[low]))}


def model_ntf(corner, vref, mode=MODES[2]):
    cycles = NTF_SETTLE + NTF_CYCLES
    phase = math.pi / NTF_CYCLES
    result = model.simulate(corner.filter, corner.quantiser, cycles, [1 / NTF_CYCLES], AMPLITUDE * vref, [phase],
                            noise_rms=corner.noise_rms, seeds=[NTF_SEED], clamps=corner.clamps)
    return float(spectrum.realised_ntf_db(result.v[0, NTF_SETTLE:], result.y[0, NTF_SETTLE:], ntf_gain(mode)))


def transistor_ntf(folder, environ, mode=MODES[2]):
    decks.run(mode.decks["ntf"], folder / "ntf", environ)
    vdd = _volts(environ, "SIGNOFF_VDD")
    record = waves.read_waves(folder / "ntf" / "wave.txt", columns=("clk", "dout", "u", "y"))
    samples = waves.decisions(record, vdd)
    return float(post.measure_ntf(samples, NTF_SETTLE, NTF_CYCLES, ntf_gain(mode)))


def spectrum_check(corner, vref, bins=CHECK_BINS, seeds=CHECK_SEEDS):
    """SNDR and floor below 100 kHz of each seed at the transistor records' cases, one run for all.

    The transistor transient is noiseless, so the model runs without its thermal noise here and
    each seed only sets a random initial loop-filter state. Each state's rms is its change over
    one period from rest under a full DAC step, so the records differ from the first decision on.
    Decision n sees the sine at phase 2 pi m (n + 1/2) / N, as the deck's sine starts half a
    period before the first rising clock edge.
    """
    dacs = len(corner.quantiser.dacs)
    scale = np.abs(model.state_change(corner.filter, (0.0,) + (vref,) * dacs))
    cases = [(m, seed) for m in bins for seed in seeds]
    start = np.array([np.random.default_rng(seed).normal(0.0, 1.0, len(scale)) * scale for _, seed in cases])
    result = model.simulate(corner.filter, corner.quantiser, CHECK_SETTLE + CHECK_RECORD,
                            [m / CHECK_RECORD for m, _ in cases], AMPLITUDE * vref,
                            [math.pi * m / CHECK_RECORD for m, _ in cases], seeds=[seed for _, seed in cases],
                            initial_state=start)
    found = {m: {"sndr_db": [], "floor_dbc": []} for m in bins}
    for k, (m, _) in enumerate(cases):
        bits = result.v[k, CHECK_SETTLE:]
        found[m]["sndr_db"].append(float(spectrum.sndr_db(bits, m)))
        found[m]["floor_dbc"].append(float(spectrum.floor_db(bits, m)))
    return found, result


def rows(folder, environ, out, mode=MODES[2]):
    if mode.order == 3:
        return rows3(folder, environ, out)
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ)
    figures = dict(corner.figures)

    # the grid and the eight earlier tones share one run of the loop
    started = time.process_time()
    tones = GRID + EIGHT
    count = len(GRID.bins)
    sndr, late = tone_sndr(corner.filter, corner.quantiser, AMPLITUDE * vref, noise_rms=corner.noise_rms,
                           tones=tones)
    ideal_filter, ideal_quantiser = ideal_loop(vref)
    ideal, _ = tone_sndr(ideal_filter, ideal_quantiser, AMPLITUDE * vref, tones=tones)

    for prefix, values in (("", sndr), ("ideal_", ideal)):
        found = grid_figures(values[:count], GRID.bins)
        figures[f"{prefix}sndr_db"] = found["mean"]
        figures[f"{prefix}sndr_sem_db"] = found["sem"]
        figures[f"{prefix}worst_tone_sndr_db"] = found["worst"]
        figures[f"{prefix}worst_tone_bin"] = found["worst_bin"]
        figures[f"{prefix}sndr_below_250khz_db"] = found["low"]
    figures["late_edges"] = late
    figures["sndr_loss_db"] = figures["ideal_sndr_db"] - figures["sndr_db"]
    loss = np.subtract(ideal[:count], sndr[:count])
    figures["sndr_loss_sem_db"] = float(np.std(loss, ddof=1) / math.sqrt(count))

    figures["ntf_db"] = model_ntf(corner, vref)
    check, record = spectrum_check(corner, vref)
    for m, case in check.items():
        figures[f"spectrum_check_{m}_mean_db"] = float(np.mean(case["sndr_db"]))
        figures[f"spectrum_check_{m}_sigma_db"] = float(np.std(case["sndr_db"], ddof=1))
        figures[f"spectrum_check_{m}_lowest_db"] = float(np.min(case["sndr_db"]))
        figures[f"spectrum_check_{m}_highest_db"] = float(np.max(case["sndr_db"]))
        figures[f"spectrum_check_{m}_floor_dbc"] = float(np.mean(case["floor_dbc"]))
    np.savez(folder / "spectrum_check.npz", bin=CHECK_BINS[0], v=record.v[0, CHECK_SETTLE:],
             y=record.y[0, CHECK_SETTLE:])
    figures["model_cpu_s"] = time.process_time() - started

    figures["transistor_ntf_db"] = transistor_ntf(folder, environ)
    figures["ntf_error_db"] = abs(figures["ntf_db"] - figures["transistor_ntf_db"])
    figures["block_cpu_s"] = _children_cpu()

    eight_model = float(np.mean(sndr[count:]))
    eight_ideal = float(np.mean(ideal[count:]))
    print(f"model: design coefficients {corner.design}; clock jitter 0 ps rms for the rows", file=out)
    print(f"model: grid of {count} odd bins {GRID.bins[0]} to {GRID.bins[-1]} of {RECORD}, -3 dBFS; "
          f"tone SNDR in corner.json", file=out)
    print(f"model: the eight earlier tones (bins {', '.join(map(str, EIGHT.bins))}) give {eight_model:.2f} dB, "
          f"the ideal loop {eight_ideal:.2f} dB, a loss of {eight_ideal - eight_model:.2f} dB", file=out)
    _write(folder, "corner.json", {
        "figures": figures, "filter": dataclasses.asdict(corner.filter),
        "quantiser": dataclasses.asdict(corner.quantiser), "noise_rms": corner.noise_rms, "record": RECORD,
        "tone_bins": list(GRID.bins), "tone_sndr_db": sndr[:count], "ideal_tone_sndr_db": ideal[:count],
        "eight_tone_bins": list(EIGHT.bins), "eight_tone_sndr_db": sndr[count:],
        "eight_ideal_tone_sndr_db": ideal[count:],
        "spectrum_check": {str(m): case for m, case in check.items()}})
    _print(figures, out)


def rows3(folder, environ, out):
    """The third-order mode's rows: SNDR and its loss, NTF, swing and overload recovery."""
    mode = MODES[3]
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ, mode)
    figures = dict(corner.figures)

    started = time.process_time()
    count = len(GRID.bins)
    sndr, result = tone_record(corner.filter, corner.quantiser, AMPLITUDE * vref, noise_rms=corner.noise_rms,
                               clamps=corner.clamps)
    # The ideal loop carries the corner's input noise, with the same seeds, since in this mode the
    # thermal noise is a planned share of the SNDR (about 82 dB of SNR against an 81 dB ceiling);
    # the row then holds what the realised circuit loses beyond it. The noiseless ideal loop is
    # printed beside it.
    ideal_filter, ideal_quantiser = ideal_loop(vref, mode)
    ideal, _ = tone_sndr(ideal_filter, ideal_quantiser, AMPLITUDE * vref, noise_rms=corner.noise_rms)
    quiet, _ = tone_sndr(ideal_filter, ideal_quantiser, AMPLITUDE * vref)
    figures["ideal_noiseless_sndr_db"] = float(np.mean(quiet))

    for prefix, values in (("", sndr), ("ideal_", ideal)):
        found = grid_figures(values, GRID.bins)
        figures[f"{prefix}sndr_db"] = found["mean"]
        figures[f"{prefix}sndr_sem_db"] = found["sem"]
        figures[f"{prefix}worst_tone_sndr_db"] = found["worst"]
        figures[f"{prefix}worst_tone_bin"] = found["worst_bin"]
        figures[f"{prefix}sndr_below_250khz_db"] = found["low"]
    figures["late_edges"] = result.late_edges
    figures["clamped_instants"] = result.clamped
    figures["sndr_loss_db"] = figures["ideal_sndr_db"] - figures["sndr_db"]
    figures["sndr_loss_sem_db"] = float(np.std(np.subtract(ideal, sndr), ddof=1) / math.sqrt(count))
    figures["ntf_db"] = model_ntf(corner, vref, mode)

    peaks, swing_clamped = swing(corner, vref)
    figures["swing_v"] = max(peaks.values())
    for name, peak in peaks.items():
        figures[f"swing_{name}_v"] = peak
    figures["recovery_cycles"] = recovery(corner, vref, corner.clamps)
    unclamped = recovery(corner, vref, None)

    # the 8192-cycle transistor record's case, bin 41 alone in this mode
    check, record = spectrum_check(corner, vref, bins=CHECK_BINS[:1])
    for m, case in check.items():
        figures[f"spectrum_check_{m}_mean_db"] = float(np.mean(case["sndr_db"]))
        figures[f"spectrum_check_{m}_sigma_db"] = float(np.std(case["sndr_db"], ddof=1))
        figures[f"spectrum_check_{m}_lowest_db"] = float(np.min(case["sndr_db"]))
        figures[f"spectrum_check_{m}_highest_db"] = float(np.max(case["sndr_db"]))
        figures[f"spectrum_check_{m}_floor_dbc"] = float(np.mean(case["floor_dbc"]))
    np.savez(folder / "spectrum_check.npz", bin=CHECK_BINS[0], v=record.v[0, CHECK_SETTLE:],
             y=record.y[0, CHECK_SETTLE:])
    figures["model_cpu_s"] = time.process_time() - started

    figures["transistor_ntf_db"] = transistor_ntf(folder, environ, mode)
    figures["ntf_error_db"] = abs(figures["ntf_db"] - figures["transistor_ntf_db"])
    figures["block_cpu_s"] = _children_cpu()

    print(f"model: design coefficients {corner.design}; clock jitter 0 ps rms for the rows", file=out)
    print(f"model: grid of {count} odd bins {GRID.bins[0]} to {GRID.bins[-1]} of {RECORD}, -3 dBFS; "
          f"tone SNDR in corner.json", file=out)
    print(f"model: swing per side over {SWING_CYCLES} cycles of the grid at +{SWING_DBFS:g} dBFS, "
          f"{swing_clamped} sampling instants at a clamp", file=out)
    never = "" if unclamped < RECOVERY_CYCLES else ", so it does not recover"
    print(f"model: with the clamps removed the overload case takes {unclamped} cycles{never}", file=out)
    _write(folder, "corner.json", {
        "figures": figures, "filter": dataclasses.asdict(corner.filter),
        "quantiser": dataclasses.asdict(corner.quantiser), "clamps": dataclasses.asdict(corner.clamps),
        "noise_rms": corner.noise_rms, "record": RECORD, "tone_bins": list(GRID.bins), "tone_sndr_db": sndr,
        "ideal_tone_sndr_db": ideal, "recovery_cycles_unclamped": unclamped})
    _print(figures, out)


def swing(corner, vref, cycles=SWING_CYCLES, tones=GRID):
    """Largest abs value per side of x1, x2 and y at +0.5 dBFS over the grid, and the instants at a clamp."""
    bins = tone_bins(RECORD, tones)
    result = model.simulate(corner.filter, corner.quantiser, SETTLE + cycles, [m / RECORD for m in bins],
                            10 ** (SWING_DBFS / 20) * vref, tones.phases, noise_rms=corner.noise_rms,
                            seeds=tones.seeds, clamps=corner.clamps, swing=SWING_STATES)
    return {name: value / 2 for name, value in result.swing.items()}, result.clamped


def recovery(corner, vref, clamps):
    """Cycles after the overload case's +3 dBFS stretch until y stays within RECOVERY_BOUND."""
    tone = [1 / OVERLOAD_RECORD]
    first = model.simulate(corner.filter, corner.quantiser, OVERLOAD_CYCLES, tone,
                           10 ** (OVERLOAD_DBFS / 20) * vref, [0.0], clamps=clamps)
    after = model.simulate(corner.filter, corner.quantiser, RECOVERY_CYCLES, tone,
                           10 ** (RECOVERY_DBFS / 20) * vref, [2 * math.pi * OVERLOAD_CYCLES / OVERLOAD_RECORD],
                           initial_state=first.state, initial_decision=first.v[:, -1], clamps=clamps)
    return recovery_count(after.y[0], RECOVERY_BOUND)


def recovery_count(y, bound):
    """Samples up to the last one whose abs(y) exceeds bound, 0 if none does."""
    beyond = np.flatnonzero(np.abs(np.asarray(y, dtype=float)) > bound)
    return int(beyond[-1]) + 1 if beyond.size else 0


def amplitude(folder, environ, out, mode=MODES[2]):
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ, mode)
    started = time.process_time()
    table = []
    for dbfs in SWEEP_DBFS:
        sndr, _ = tone_sndr(corner.filter, corner.quantiser, 10 ** (dbfs / 20) * vref, noise_rms=corner.noise_rms,
                            clamps=corner.clamps)
        table.append((dbfs, float(np.mean(sndr)), float(np.min(sndr))))
    figures = dict(corner.figures)
    figures.update(sweep_figures(table))
    for dbfs, mean, _ in table:
        figures[f"sndr_at_{_tag(dbfs)}_db"] = mean
    figures["model_cpu_s"] = time.process_time() - started
    _write(folder, "amplitude.json", {"dbfs_mean_worst": table, "tone_bins": list(GRID.bins), "figures": figures})
    _print(figures, out)


def sweep_figures(table):
    """Peak SNDR, dynamic range and overload point from (dBFS, mean SNDR, worst SNDR) rows.

    The dynamic range extends the small-signal law, SNDR = amplitude + DR, from the points at
    -20 dBFS and below. The overload point is the lowest amplitude above the peak whose mean
    SNDR lies 6 dB or more under the peak; 0 dBFS counts as not overloaded.
    """
    table = sorted(table)
    levels = np.array([row[0] for row in table], dtype=float)
    sndr = np.array([row[1] for row in table], dtype=float)
    small = levels <= -20
    if np.count_nonzero(small) < 2:
        raise ValueError("the sweep needs two or more points at -20 dBFS or below")
    peak = int(np.argmax(sndr))
    over = [level for level, value in zip(levels[peak:], sndr[peak:]) if value <= sndr[peak] - 6]
    return {"peak_sndr_db": float(sndr[peak]), "peak_at_dbfs": float(levels[peak]),
            "dynamic_range_db": float(np.mean(sndr[small] - levels[small])),
            "overload_dbfs": float(over[0]) if over else 0.0, "overloaded_in_sweep": float(bool(over))}


def long_runs(folder, environ, out, mode=MODES[2]):
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ, mode)
    started = time.process_time()
    sndr, late = tone_sndr(corner.filter, corner.quantiser, AMPLITUDE * vref, record=LONG_RECORD,
                           noise_rms=corner.noise_rms, clamps=corner.clamps)
    bins = tone_bins(LONG_RECORD)
    found = grid_figures(sndr, bins, LONG_RECORD)
    figures = dict(corner.figures)
    figures["long_sndr_db"] = found["mean"]
    figures["long_sndr_sem_db"] = found["sem"]
    figures["long_worst_tone_sndr_db"] = found["worst"]
    figures["long_worst_tone_bin"] = found["worst_bin"]
    figures["long_sndr_below_250khz_db"] = found["low"]
    figures["late_edges"] = late
    figures["model_cpu_s"] = time.process_time() - started
    _write(folder, "long.json", {"record": LONG_RECORD, "tone_bins": bins, "tone_sndr_db": sndr, "figures": figures})
    _print(figures, out)


def jitter(folder, environ, out, mode=MODES[2]):
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ, mode)
    started = time.process_time()
    table = []
    for picoseconds in (JITTER3_PS if mode.order == 3 else JITTER_PS):
        sndr, _ = tone_sndr(corner.filter, corner.quantiser, AMPLITUDE * vref, noise_rms=corner.noise_rms,
                            jitter_rms=picoseconds * 1e-12 / PERIOD, clamps=corner.clamps)
        table.append((picoseconds, float(np.mean(sndr))))
    figures = dict(corner.figures)
    for picoseconds, mean in table:
        figures[f"sndr_jitter_{_tag_ps(picoseconds)}ps_db"] = mean
    figures["jitter_for_1db_ps"] = jitter_for_loss(table, 1.0)
    if mode.order == 3:
        figures["jitter_for_0p5db_ps"] = jitter_for_loss(table, 0.5)
    figures["model_cpu_s"] = time.process_time() - started
    _write(folder, "jitter.json", {"ps_mean": table, "tone_bins": list(GRID.bins), "figures": figures})
    _print(figures, out)


def jitter_for_loss(table, loss_db):
    """rms jitter at which the mean SNDR first falls loss_db under the clean clock's, interpolated."""
    table = sorted(table)
    if table[0][0] != 0:
        raise ValueError("the jitter sweep must start with a clean clock")
    clean = table[0][1]
    for (low, low_sndr), (high, high_sndr) in zip(table, table[1:]):
        if high_sndr <= clean - loss_db:
            return low + (clean - loss_db - low_sndr) / (high_sndr - low_sndr) * (high - low)
    raise ValueError(f"the sweep up to {table[-1][0]} ps never costs {loss_db} dB")


def _tag(dbfs):
    return ("m" if dbfs < 0 else "") + f"{abs(dbfs):g}".replace(".", "p") + "dbfs"


def _tag_ps(picoseconds):
    return f"{picoseconds:g}".replace(".", "p")


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _write(folder, name, data):
    (folder / name).write_text(json.dumps(data, indent=1, default=float) + "\n")


def _print(figures, out):
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}", file=out)


COMMANDS = {"rows": rows, "amplitude": amplitude, "long": long_runs, "jitter": jitter}

USAGE = """\
usage: python3 -m kemdelta.modelbench {rows,amplitude,long,jitter} [--mode 2|3]

  rows       sndr, sndr_loss and ntf figures (signoff bench model), and in mode 3 swing and
             overload recovery
  amplitude  SNDR against input amplitude
  long       262,144-cycle records of the same tones
  jitter     SNDR against rms clock jitter

--mode picks the second-order loop (2, the default) or the third-order one (3). Run by signoff
as a command bench from the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_VREFP and $SIGNOFF_VREFN set.
"""


def _arguments(argv):
    """The command and mode of argv, or None when it does not parse."""
    if not argv or argv[0] not in COMMANDS:
        return None
    rest = list(argv[1:])
    if len(rest) == 1 and rest[0].startswith("--mode="):
        rest = rest[0].split("=", 1)
    if not rest:
        return argv[0], MODES[2]
    if len(rest) == 2 and rest[0] == "--mode" and rest[1] in ("2", "3"):
        return argv[0], MODES[int(rest[1])]
    return None


def main(argv=None, environ=None, out=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    out = sys.stdout if out is None else out
    parsed = _arguments(argv)
    if parsed is None:
        print(USAGE, end="", file=sys.stderr)
        return 2
    command, mode = parsed
    directory = environ.get("SIGNOFF_DIR")
    if not directory:
        print("kemdelta.modelbench: $SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        COMMANDS[command](Path(directory), environ, out, mode)
    except (Refused, ValueError, decks.SimulationFailed, post.Refused) as exc:
        print(f"kemdelta.modelbench: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
