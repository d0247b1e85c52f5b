"""Loop model bench: block runs at signoff's corner, then the model's figures."""

import dataclasses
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

# the extracted delay at tt that Rz is sized for, and the NTF's double pole, so the ideal loop's
DESIGN_DELAY = 1.681e-9
DESIGN_POLE = 0.15

# -3 dBFS, full scale being vrefp - vrefn peak differential
AMPLITUDE = 10 ** (-3 / 20)

# sndr tones: odd bins spread over the band, with their phases and noise seeds, fixed
RECORD = 65536
SETTLE = 1024
TONE_BINS = (41, 119, 197, 277, 353, 431, 509, 587)
PHASES = (0.3, 1.9, 4.1, 2.7, 5.5, 0.9, 3.6, 5.0)
SEEDS = (101, 102, 103, 104, 105, 106, 107, 108)

# the ntf bench's case: bin 1 of 256 after 64 cycles, the sine starting half a period before
# the first clock edge
NTF_CYCLES = 256
NTF_SETTLE = 64
NTF_G = loop.quantiser_gain(DESIGN_POLE)

# the 8192-cycle transistor record's case, and the noise seeds that show its scatter
CHECK_RECORD = 8192
CHECK_BIN = 41
CHECK_SETTLE = 64
CHECK_SEEDS = tuple(range(201, 233))

LONG_RECORD = 262144
SWEEP_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1.5, -1, -0.5, 0)
JITTER_PS = (0, 2, 5, 10, 15, 20, 30, 50)

DECKS = {
    "delay_law": "benches/delay_law.sp",
    "loop_filter": "benches/loop_filter_response.sp",
    "noise": "benches/noise.sp",
    "comparator_offset": "benches/comparator_offset.sp",
    "ntf": "benches/ntf.sp",
}


class Refused(Exception):
    pass


@dataclasses.dataclass
class Corner:
    filter: model.LoopFilter
    quantiser: model.Quantiser
    noise_rms: float
    figures: dict
    design: str


def _volts(environ, name):
    try:
        return float(environ[name])
    except (KeyError, ValueError):
        raise Refused(f"${name} is not set to a number") from None


def measure_corner(folder, environ):
    """Run the block decks in folder and build the corner's loop model."""
    vdd = _volts(environ, "SIGNOFF_VDD")
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    printed = {}

    offset = decks.run(DECKS["comparator_offset"], folder / "comparator_offset", environ)
    after_high = _need(offset, "vos_after_set_mv", "comparator_offset") * 1e-3
    after_low = _need(offset, "vos_after_reset_mv", "comparator_offset") * 1e-3

    decks.run(DECKS["delay_law"], folder / "delay_law", environ)
    dac1, dac2 = identify.delay_law(folder / "delay_law" / "delay_law.txt", vdd, after_high, after_low, PERIOD)

    response = decks.run(DECKS["loop_filter"], folder / "loop_filter", environ)
    fit = identify.loop_filter(folder / "loop_filter", PERIOD)

    noise = decks.run(DECKS["noise"], folder / "noise", environ)
    vn = _need(noise, "vn_uvrms", "noise") * 1e-6
    noise_rms = identify.noise_per_period(vn, period=PERIOD)

    quantiser = model.Quantiser(after_high, after_low, dac1, dac2, vref)
    filter_ = fit.filter
    gk2, gk1, gk0 = filter_.coefficients(vref)
    tau = DESIGN_DELAY / PERIOD
    plan = model.ideal_filter(tau, vref, pole=DESIGN_POLE).coefficients(vref)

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
    design = f"g k2 {plan[0]:.5g}, g k1 {plan[1]:.5g}, g k0 {plan[2]:.5g}"
    return Corner(filter_, quantiser, noise_rms, printed, design)


def _need(found, name, deck):
    if name not in found or not math.isfinite(found[name]):
        raise Refused(f"the {deck} deck printed no {name}")
    return found[name]


def ideal_loop(vref):
    tau = DESIGN_DELAY / PERIOD
    law = model.DelayLaw.constant(tau)
    return model.ideal_filter(tau, vref, pole=DESIGN_POLE), model.Quantiser(0.0, 0.0, law, law, vref)


def tone_bins(record):
    """The fixed tones' bins in a record of that length, at the same frequencies made odd."""
    scale = record // RECORD
    return [m * scale + (1 - m * scale % 2) for m in TONE_BINS]


def tone_sndr(filter_, quantiser, amplitude, record=RECORD, noise_rms=0.0, jitter_rms=0.0):
    """SNDR of each fixed tone, after SETTLE cycles."""
    bins = tone_bins(record)
    result = model.simulate(filter_, quantiser, SETTLE + record, [m / record for m in bins], amplitude, PHASES,
                            noise_rms=noise_rms, jitter_rms=jitter_rms, seeds=SEEDS)
    return [float(spectrum.sndr_db(result.v[k, SETTLE:], m)) for k, m in enumerate(bins)], result.late_edges


def model_ntf(corner, vref):
    cycles = NTF_SETTLE + NTF_CYCLES
    phase = math.pi / NTF_CYCLES
    result = model.simulate(corner.filter, corner.quantiser, cycles, [1 / NTF_CYCLES], AMPLITUDE * vref, [phase],
                            noise_rms=corner.noise_rms, seeds=[SEEDS[0]])
    return float(spectrum.realised_ntf_db(result.v[0, NTF_SETTLE:], result.y[0, NTF_SETTLE:], NTF_G))


def transistor_ntf(folder, environ):
    decks.run(DECKS["ntf"], folder / "ntf", environ)
    vdd = _volts(environ, "SIGNOFF_VDD")
    record = waves.read_waves(folder / "ntf" / "wave.txt", columns=("clk", "dout", "u", "y"))
    samples = waves.decisions(record, vdd)
    return float(post.measure_ntf(samples, NTF_SETTLE, NTF_CYCLES, NTF_G))


def spectrum_check(corner, vref, seeds=(SEEDS[0],)):
    """SNDR at the transistor record's case for each noise seed; a single record scatters by dB."""
    phase = math.pi * CHECK_BIN / CHECK_RECORD
    count = len(seeds)
    result = model.simulate(corner.filter, corner.quantiser, CHECK_SETTLE + CHECK_RECORD,
                            [CHECK_BIN / CHECK_RECORD] * count, AMPLITUDE * vref, [phase] * count,
                            noise_rms=corner.noise_rms, seeds=seeds)
    return [float(spectrum.sndr_db(result.v[k, CHECK_SETTLE:], CHECK_BIN)) for k in range(count)], result


def rows(folder, environ, out):
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ)
    figures = dict(corner.figures)
    blocks_cpu = _children_cpu()

    started = time.process_time()
    sndr, late = tone_sndr(corner.filter, corner.quantiser, AMPLITUDE * vref, noise_rms=corner.noise_rms)
    figures["sndr_db"] = float(np.mean(sndr))
    worst = int(np.argmin(sndr))
    figures["worst_tone_bin"] = TONE_BINS[worst]
    figures["worst_tone_sndr_db"] = sndr[worst]
    figures["late_edges"] = late

    ideal_filter, ideal_quantiser = ideal_loop(vref)
    ideal, _ = tone_sndr(ideal_filter, ideal_quantiser, AMPLITUDE * vref)
    figures["ideal_sndr_db"] = float(np.mean(ideal))
    figures["sndr_loss_db"] = figures["ideal_sndr_db"] - figures["sndr_db"]

    figures["ntf_db"] = model_ntf(corner, vref)
    check, record = spectrum_check(corner, vref)
    figures["spectrum_check_sndr_db"] = check[0]
    scatter, _ = spectrum_check(corner, vref, CHECK_SEEDS)
    figures["spectrum_check_mean_db"] = float(np.mean(scatter))
    figures["spectrum_check_sigma_db"] = float(np.std(scatter))
    figures["spectrum_check_max_db"] = float(np.max(scatter))
    np.savez(folder / "spectrum_check.npz", v=record.v[0, CHECK_SETTLE:], y=record.y[0, CHECK_SETTLE:])
    figures["model_cpu_s"] = time.process_time() - started

    figures["transistor_ntf_db"] = transistor_ntf(folder, environ)
    figures["ntf_error_db"] = abs(figures["ntf_db"] - figures["transistor_ntf_db"])
    figures["block_cpu_s"] = _children_cpu()

    print(f"model: design coefficients {corner.design}; clock jitter 0 ps rms for the rows", file=out)
    tones = " ".join(f"{m}:{value:.2f}" for m, value in zip(TONE_BINS, sndr))
    print(f"model: tone SNDR by bin of {RECORD}, -3 dBFS: {tones}", file=out)
    print(f"model: ideal loop by bin: {' '.join(f'{m}:{value:.2f}' for m, value in zip(TONE_BINS, ideal))}", file=out)
    _write(folder, "corner.json", {"figures": figures, "filter": dataclasses.asdict(corner.filter),
                                   "tone_sndr_db": sndr, "ideal_tone_sndr_db": ideal})
    _print(figures, out)


def amplitude(folder, environ, out):
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ)
    table = []
    for dbfs in SWEEP_DBFS:
        sndr, _ = tone_sndr(corner.filter, corner.quantiser, 10 ** (dbfs / 20) * vref, noise_rms=corner.noise_rms)
        table.append((dbfs, float(np.mean(sndr)), float(np.min(sndr))))
    figures = dict(corner.figures)
    figures.update(sweep_figures(table))
    for dbfs, mean, _ in table:
        figures[f"sndr_at_{_tag(dbfs)}_db"] = mean
    _write(folder, "amplitude.json", {"dbfs_mean_worst": table, "figures": figures})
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


def long_runs(folder, environ, out):
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ)
    sndr, late = tone_sndr(corner.filter, corner.quantiser, AMPLITUDE * vref, record=LONG_RECORD,
                           noise_rms=corner.noise_rms)
    figures = dict(corner.figures)
    figures["long_sndr_db"] = float(np.mean(sndr))
    figures["long_worst_tone_sndr_db"] = float(np.min(sndr))
    figures["long_worst_tone_bin"] = tone_bins(LONG_RECORD)[int(np.argmin(sndr))]
    figures["late_edges"] = late
    _write(folder, "long.json", {"record": LONG_RECORD, "tone_sndr_db": sndr, "figures": figures})
    _print(figures, out)


def jitter(folder, environ, out):
    vref = _volts(environ, "SIGNOFF_VREFP") - _volts(environ, "SIGNOFF_VREFN")
    corner = measure_corner(folder, environ)
    table = []
    for picoseconds in JITTER_PS:
        sndr, _ = tone_sndr(corner.filter, corner.quantiser, AMPLITUDE * vref, noise_rms=corner.noise_rms,
                            jitter_rms=picoseconds * 1e-12 / PERIOD)
        table.append((picoseconds, float(np.mean(sndr))))
    figures = dict(corner.figures)
    for picoseconds, mean in table:
        figures[f"sndr_jitter_{picoseconds}ps_db"] = mean
    figures["jitter_for_1db_ps"] = jitter_for_loss(table, 1.0)
    _write(folder, "jitter.json", {"ps_mean": table, "figures": figures})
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
usage: python3 -m kemdelta.modelbench {rows,amplitude,long,jitter}

  rows       sndr, sndr_loss and ntf figures (signoff bench model)
  amplitude  SNDR against input amplitude
  long       262,144-cycle records
  jitter     SNDR against rms clock jitter

Run by signoff as a command bench from the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_VREFP and $SIGNOFF_VREFN set.
"""


def main(argv=None, environ=None, out=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    out = sys.stdout if out is None else out
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(USAGE, end="", file=sys.stderr)
        return 2
    directory = environ.get("SIGNOFF_DIR")
    if not directory:
        print("kemdelta.modelbench: $SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        COMMANDS[argv[0]](Path(directory), environ, out)
    except (Refused, ValueError, decks.SimulationFailed, post.Refused) as exc:
        print(f"kemdelta.modelbench: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
