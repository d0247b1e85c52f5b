"""Decimation filter: the FIR's design, the bit-true model of rtl/, and the RTL benches."""

import dataclasses
import functools
import math
import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from kemdelta import model, modelbench, spectrum

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/reset_sync.sv", "rtl/cic.sv", "rtl/fir_coefficients.sv", "rtl/compressor_tree.sv", "rtl/fir.sv",
       "rtl/decimator.sv")
COEFFICIENT_FILE = "rtl/fir_coefficients.sv"
GENERATOR = "python3 -m kemdelta.decimator coefficients"

CLOCK = spectrum.FS
BAND = spectrum.FB

# CIC
CIC_ORDER = 5
CIC_RATIO = 20
CIC_WIDTH = 24
CIC_GAIN = CIC_RATIO ** CIC_ORDER

# FIR: type II linear phase, so its response is zero at its own Nyquist frequency
FIR_RATIO = 2
FIR_TAPS = 40
PAIRS = FIR_TAPS // 2
FIR_RATE = CLOCK / CIC_RATIO
PASSBAND = BAND
STOPBAND = 750e3
STOP_WEIGHT = 5.0
DESIGN_GRID = 2000
DESIGN_PASSES = 80
COEFFICIENT_WIDTH = 19
ACCUMULATOR_WIDTH = 44
SHIFT = 21

# output words
RATIO = CIC_RATIO * FIR_RATIO
PCM_WIDTH = 20
FULL_SCALE = 393216
PCM_LIMIT = 2 ** (PCM_WIDTH - 1) - 1

# The coefficients sum to the even number nearest FULL_SCALE 2^SHIFT / CIC_GAIN, since each
# pair adds twice. The exact gain is then 393215.94 per unit of bitstream, which rounds to
# FULL_SCALE for a stream of all ones and to -FULL_SCALE for all zeros.
COEFFICIENT_SUM = 2 * round(FULL_SCALE * 2 ** SHIFT / CIC_GAIN / 2)

# Clock edges counted from the one after which rst_n rises. The reset synchroniser frees the
# datapath at edge 3, when the integrators take the reset value (0) of the register that retimes
# din to the rising edge, and from edge 4 on the bit that din held two edges before. The combs
# of CIC sample m run on edges 20 m + 19 to 20 m + 23 of the datapath, the FIR shifts the sample
# in on the next edge, and a word that the sample completes is out 25 edges later.
RESET_EDGES = 3
UNUSED_BITS = RESET_EDGES - 1
INPUT_LAG = UNUSED_BITS - 1
COMB_START = CIC_RATIO - 1
FIR_START = COMB_START + CIC_ORDER
FIR_EDGES = PAIRS + 5
FIRST_VALID = RESET_EDGES + CIC_RATIO + FIR_START + FIR_EDGES

# SNDR lost through the decimator: tones of the model bench's level at odd bins between 20 and
# 490 kHz of a record of RECORD_WORDS words, one noise seed per tone
RECORD_WORDS = 1024
RECORD_BITS = RECORD_WORDS * RATIO
LOSS_TONES = 64
LOSS_SETTLE = 1024
LOSS_SEEDS = tuple(3000 + k for k in range(LOSS_TONES))

# RTL bench
BENCH_SEED = 77
LOOP_BITS = 20000
RANDOM_BITS = 8000
RUN_BITS = 4000


class Refused(Exception):
    pass


# FIR design

def cic_response(f):
    """Gain of the CIC at frequencies f (Hz), 1 at DC."""
    x = np.pi * np.asarray(f, dtype=float) / CLOCK
    small = np.abs(np.sin(x)) < 1e-12
    ratio = np.sin(CIC_RATIO * x) / (CIC_RATIO * np.where(small, 1.0, np.sin(x)))
    return np.where(small, 1.0, ratio) ** CIC_ORDER


def fir_response(taps, f):
    """Complex response of the FIR at frequencies f (Hz), at its input rate."""
    n = np.arange(len(taps))
    return np.exp(-2j * np.pi * np.outer(np.atleast_1d(f), n) / FIR_RATE) @ np.asarray(taps, dtype=float)


def design():
    """Float taps: the CIC's droop inverted up to PASSBAND, zero from STOPBAND, near-equiripple.

    Lawson's iteration reweights a least-squares fit by its own error until the error is level,
    which approaches the minimax filter that remez would give for a constant target.
    """
    passband = np.linspace(0, PASSBAND, DESIGN_GRID)
    stopband = np.linspace(STOPBAND, FIR_RATE / 2, DESIGN_GRID)
    f = np.concatenate([passband, stopband])
    target = np.concatenate([1 / cic_response(passband), np.zeros(DESIGN_GRID)])
    weight = np.concatenate([np.ones(DESIGN_GRID), np.full(DESIGN_GRID, STOP_WEIGHT)])

    # symmetric taps h[k] = h[N - 1 - k], so the response is a cosine series in the first half
    k = np.arange(PAIRS)
    basis = 2 * np.cos(2 * np.pi * np.outer(f, PAIRS - 0.5 - k) / FIR_RATE)
    lawson = np.ones(len(f))
    for _ in range(DESIGN_PASSES):
        root = np.sqrt(lawson)
        half, *_ = np.linalg.lstsq(basis * root[:, None], target * root, rcond=None)
        error = np.abs(basis @ half - target) * weight
        lawson = lawson * error / error.max()
        lawson = lawson / lawson.mean()
    return np.concatenate([half, half[::-1]])


@functools.lru_cache
def coefficients():
    """The design quantised to integers that sum to COEFFICIENT_SUM, as a read-only array of FIR_TAPS."""
    taps = design()
    scaled = taps[:PAIRS] * COEFFICIENT_SUM / taps.sum()
    half = np.round(scaled).astype(np.int64)

    # move the taps that rounding moved furthest until the half sums exactly
    short = COEFFICIENT_SUM // 2 - int(half.sum())
    residual = scaled - half
    order = np.argsort(-residual if short > 0 else residual, kind="stable")
    for index in order[:abs(short)]:
        half[index] += 1 if short > 0 else -1

    if np.abs(half).max() >= 2 ** (COEFFICIENT_WIDTH - 1):
        raise ValueError(f"a coefficient of {np.abs(half).max()} does not fit {COEFFICIENT_WIDTH} bits")
    full = np.concatenate([half, half[::-1]])
    if np.abs(full).sum() * CIC_GAIN + 2 ** (SHIFT - 1) >= 2 ** (ACCUMULATOR_WIDTH - 1):
        raise ValueError(f"the largest sum does not fit the {ACCUMULATOR_WIDTH}-bit accumulator")
    full.setflags(write=False)
    return full


def coefficient_file():
    """Text of the RTL coefficient ROM, one entry per tap pair."""
    half = coefficients()[:PAIRS]
    width = COEFFICIENT_WIDTH
    address = max(1, (PAIRS - 1).bit_length())
    lines = [f"// Generated by {GENERATOR} from the FIR design in kemdelta/decimator.py; do not edit.",
             "",
             "module fir_coefficients (",
             f"    input  logic {f'[{address - 1}:0]':<{len(f'signed [{width - 1}:0]')}} address,",
             f"    output logic signed [{width - 1}:0] coefficient",
             ");",
             "    always_comb",
             "        case (address)"]
    for k, value in enumerate(half):
        sign = "-" if value < 0 else " "
        label = f"{address}'d{k}:".ljust(len(f"{address}'d{PAIRS - 1}:"))
        lines.append(f"            {label} coefficient = {sign}{width}'sd{abs(int(value))};")
    lines += ["            default: coefficient = '0;",
              "        endcase",
              "endmodule",
              ""]
    return "\n".join(lines)


def write_coefficients(root=ROOT):
    path = Path(root) / COEFFICIENT_FILE
    path.write_text(coefficient_file())
    return path


def cascade_response(f):
    """Gain of CIC and quantised FIR at f (Hz), 1 at DC."""
    taps = coefficients()
    return np.abs(cic_response(f) * fir_response(taps, f)) / taps.sum()


def filter_figures():
    """Passband ripple, FIR stopband, worst alias into the band and step overshoot, from the quantised taps."""
    taps = coefficients()
    passband = np.linspace(0, PASSBAND, 5001)
    ripple = np.abs(20 * np.log10(cascade_response(passband))).max()

    stopband = np.linspace(STOPBAND, FIR_RATE / 2, 5001)
    fir_stop = np.abs(fir_response(taps, stopband)) / taps.sum()

    # every frequency up to CLOCK / 2 that folds into the band at the word rate
    rate = CLOCK / RATIO
    aliases = []
    for k in range(1, RATIO // 2 + 1):
        aliases.append(np.linspace(k * rate - PASSBAND, min(k * rate + PASSBAND, CLOCK / 2), 4001))
    alias = cascade_response(np.concatenate(aliases))

    step = np.cumsum(bit_weights()[::-1])
    return {"passband_ripple_db": float(ripple),
            "stopband_db": float(-20 * np.log10(fir_stop.max())),
            "alias_db": float(-20 * np.log10(alias.max())),
            "step_overshoot_pct": float((step.max() / step[-1] - 1) * 100)}


# bit-true model

def _signed(value, width):
    return np.where(value >> (width - 1), value - (1 << width), value)


def cic(x):
    """CIC samples (last axis) of datapath inputs x of +1 and -1, wrapping at CIC_WIDTH bits as the RTL does.

    Each integrator after the first adds the value that the one before it held on the previous
    edge, and the combs take the last integrator's value from the edge before the decimation point.
    """
    mask = (1 << CIC_WIDTH) - 1
    x = np.asarray(x, dtype=np.int64)
    zero = np.zeros(x.shape[:-1] + (1,), dtype=np.int64)
    stage = np.cumsum(x, axis=-1) & mask
    for _ in range(CIC_ORDER - 1):
        stage = np.concatenate([zero, np.cumsum(stage[..., :-1], axis=-1)], axis=-1) & mask
    taken = stage[..., COMB_START - 1::CIC_RATIO]
    for _ in range(CIC_ORDER):
        taken = (taken - np.concatenate([zero, taken[..., :-1]], axis=-1)) & mask
    return _signed(taken, CIC_WIDTH)


def fir_sums(samples):
    """Each word's sum before rounding: the taps times CIC samples 2 w + 1 back to 2 w + 2 - FIR_TAPS."""
    taps = coefficients()
    samples = np.asarray(samples, dtype=np.int64)
    count = samples.shape[-1] // FIR_RATIO
    padded = np.concatenate([np.zeros(samples.shape[:-1] + (FIR_TAPS - 1,), dtype=np.int64), samples], axis=-1)
    total = np.zeros(samples.shape[:-1] + (count,), dtype=np.int64)
    for k, tap in enumerate(taps):
        start = FIR_TAPS - 1 + FIR_RATIO - 1 - k
        total += int(tap) * padded[..., start:start + FIR_RATIO * count:FIR_RATIO]
    return total


def to_pcm(total):
    """Round half up at SHIFT bits, then saturate at +-PCM_LIMIT."""
    rounded = (np.asarray(total, dtype=np.int64) + (1 << (SHIFT - 1))) >> SHIFT
    return np.clip(rounded, -PCM_LIMIT, PCM_LIMIT)


@dataclasses.dataclass(frozen=True)
class Words:
    values: np.ndarray
    clocks: np.ndarray


def valid_clock(word):
    return FIRST_VALID + RATIO * np.asarray(word)


def decimate(bits):
    """Words and the edges at which valid rises with them, for the bits din holds after each edge.

    bits[k] is din after edge k, counted from the edge after which rst_n rises; only the words
    whose valid edge lies within len(bits) edges are returned.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("the bits are not a row of 0 and 1")
    held = np.concatenate([[0], bits[UNUSED_BITS:]])
    values = to_pcm(fir_sums(cic(np.where(held > 0, 1, -1))))
    clocks = valid_clock(np.arange(len(values)))
    keep = clocks <= len(bits)
    return Words(values[keep], clocks[keep])


def decimate_records(bits):
    """Words of each row of a (tones, n) array of 0 and 1 bits, with the datapath starting at the row's first bit."""
    x = np.where(np.asarray(bits) > 0, 1, -1)
    return to_pcm(fir_sums(cic(x)))


@functools.lru_cache
def bit_weights():
    """Weight of each bit in a word's sum, by how many edges before the word's valid edge din held it."""
    span = FIRST_VALID + (FIR_TAPS + CIC_ORDER) * CIC_RATIO
    weights = np.zeros(span + RATIO)
    for phase in range(RATIO):
        position = RATIO + phase
        x = np.zeros(position + span - INPUT_LAG, dtype=np.int64)
        x[position - INPUT_LAG] = 1
        sums = fir_sums(cic(x))
        clocks = valid_clock(np.arange(len(sums)))
        later = clocks >= position
        weights[clocks[later] - position] += sums[later]
    weights = weights[:np.flatnonzero(weights)[-1] + 1]
    return weights


def latency_from_weights():
    """Edges from a din step to the valid of the word that reads half-way, from the weights' centre."""
    weights = bit_weights()
    centre = np.dot(np.arange(len(weights)), weights) / weights.sum()
    return int(math.floor(centre))


# SNDR lost through the decimator

def in_band_sndr(x, m, edge):
    """SNDR of a coherent tone at bin m of a Hann-windowed record of any length, over bins 2 to edge.

    The bins are those of spectrum.sndr_db: the tone's three bins against the rest of the band,
    DC and its Hann neighbour left out.
    """
    x = np.asarray(x, dtype=float)
    power = np.abs(np.fft.rfft(x * spectrum.hann(x.shape[-1]), axis=-1)) ** 2
    signal = power[..., m - 1:m + 2].sum(axis=-1)
    noise = power[..., spectrum.FIRST_NOISE_BIN:edge + 1].sum(axis=-1) - signal
    return 10 * np.log10(signal / noise)


def loss_tones():
    edge = int(math.floor(BAND / CLOCK * RECORD_BITS + 1e-9))
    low = int(math.ceil(20e3 / CLOCK * RECORD_BITS))
    high = int(math.floor(490e3 / CLOCK * RECORD_BITS))
    bins = [int(b) | 1 for b in np.linspace(low, high, LOSS_TONES)]
    if len(set(bins)) != LOSS_TONES or bins[-1] + 1 > edge:
        raise ValueError(f"{LOSS_TONES} tones do not fit the band of a {RECORD_BITS}-bit record")
    phases = [2 * math.pi * (k * modelbench.GOLDEN % 1) for k in range(LOSS_TONES)]
    return bins, phases, edge


def loop_bits(order):
    """Bits of the ideal loop of that order (0 and 1), one row per tone, and the tones' bins."""
    bins, phases, _ = loss_tones()
    filter_, quantiser = modelbench.ideal_loop(1.0, modelbench.MODES[order])
    tail = bit_weights().size + RATIO
    record = model.simulate(filter_, quantiser, LOSS_SETTLE + RECORD_BITS + tail, [m / RECORD_BITS for m in bins],
                            modelbench.AMPLITUDE, phases, seeds=LOSS_SEEDS)
    return (record.v > 0).astype(np.int8), bins


def sndr_loss(bits, bins):
    """SNDR of each tone's bits minus that of its words, over the band, on the same stretch of the record.

    The words are those whose weights centre on the bits' record, so both spectra see the same
    noise, and the loss is the filter's alone.
    """
    _, _, edge = loss_tones()
    words = decimate_records(bits)
    shift = latency_from_weights() - FIRST_VALID + INPUT_LAG
    first = -(-(LOSS_SETTLE + shift + RATIO // 2) // RATIO)
    start = first * RATIO - shift - RATIO // 2
    stream = np.where(bits[:, start:start + RECORD_BITS] > 0, 1.0, -1.0)
    decimated = words[:, first:first + RECORD_WORDS].astype(float)
    if decimated.shape[-1] != RECORD_WORDS:
        raise ValueError("the loop's record is too short for the decimated record")
    return np.array([in_band_sndr(stream[k], m, edge) - in_band_sndr(decimated[k], m, edge)
                     for k, m in enumerate(bins)])


def dc_gain():
    """Word per unit of bitstream mean at DC, before rounding: the accumulator's sum for all ones over 2^SHIFT."""
    ones = np.ones(bit_weights().size + RATIO, dtype=np.int64)
    return int(fir_sums(cic(ones))[-1]) / 2 ** SHIFT


def codes_1v():
    """Word for 1 V at DC in each mode, to the nearest code: dc_gain() times the ideal loop's DC gain from u to the bits."""
    codes = {}
    for order in (2, 3):
        filter_, quantiser = modelbench.ideal_loop(1.0, modelbench.MODES[order])
        codes[order] = round(dc_gain() * filter_.b_in / (filter_.b1 * quantiser.vref))
    return codes


# RTL bench stimulus

def _align(length, offset):
    """First edge at or after length that lies offset edges before a valid edge."""
    return length + (FIRST_VALID - offset - length) % RATIO


def bench_stimulus(third, second):
    """Bits for the RTL bench: both loops, random streams, long runs, a step and both saturations.

    Returns the bits and the edge at which the step's first one is on din; the step is placed
    so that the word latency_from_weights() edges later reads exactly half-way.
    """
    generator = np.random.default_rng(BENCH_SEED)
    parts = [np.asarray(third[:LOOP_BITS]), np.asarray(second[:LOOP_BITS]),
             generator.integers(0, 2, RANDOM_BITS), (generator.random(RANDOM_BITS) < 0.85).astype(int),
             np.ones(RUN_BITS, dtype=int), np.zeros(RUN_BITS, dtype=int)]
    bits = np.concatenate(parts).astype(np.int8)

    latency = latency_from_weights()
    step = _align(len(bits), latency)
    bits = np.concatenate([bits, np.zeros(step - len(bits), dtype=np.int8), np.ones(RUN_BITS // 2, dtype=np.int8)])

    # a word from the bits that follow the signs of its weights, then from their opposites
    weights = bit_weights()
    for sign in (1, -1):
        end = _align(len(bits) + weights.size, 0)
        pattern = (sign * weights[::-1] > 0).astype(np.int8)
        gap = end + 1 - weights.size - len(bits)
        bits = np.concatenate([bits, generator.integers(0, 2, gap).astype(np.int8), pattern])
    bits = np.concatenate([bits, generator.integers(0, 2, RATIO * PAIRS * 2).astype(np.int8)])
    return bits, step


def write_bench_files(folder, name, bits, words):
    stimulus = Path(folder) / f"{name}_stimulus.txt"
    expected = Path(folder) / f"{name}_expected.txt"
    stimulus.write_text("".join(f"{int(b)}\n" for b in bits))
    expected.write_text("".join(f"{int(c)} {int(v)}\n" for c, v in zip(words.clocks, words.values)))
    return stimulus, expected


def run_icarus(folder, top, plusargs):
    """Compile rtl/ and tb/TOP.sv into folder and run it; its printed figures as a dict."""
    folder = Path(folder)
    binary = folder / f"{top}.vvp"
    sources = [str(ROOT / path) for path in RTL] + [str(ROOT / "tb" / f"{top}.sv")]
    for path in sources:
        if not Path(path).is_file():
            raise Refused(f"{path} is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(binary), "-s", top] + sources,
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.is_file():
        raise Refused(f"iverilog failed on {top}: {compiled.stderr.strip()[-2000:]}")
    ran = subprocess.run(["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in plusargs.items()],
                         capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error:" in ran.stdout:
        raise Refused(f"vvp failed on {top} (exit {ran.returncode}): {(ran.stdout + ran.stderr).strip()[-2000:]}")
    printed = {}
    for line in ran.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                printed[name] = int(value)
            except ValueError:
                pass
    return printed


def _need(printed, names, top):
    missing = [name for name in names if name not in printed]
    if missing:
        raise Refused(f"{top} printed no {', '.join(missing)}")
    return [printed[name] for name in names]


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# commands

def bench(folder, out):
    """The model's figures, then every word of the RTL against the model's."""
    started = time.process_time() + _children_cpu()
    figures = filter_figures()

    # SNDR lost on both loops' bitstreams
    records = {}
    for order, suffix in ((3, ""), (2, "2")):
        bits, bins = loop_bits(order)
        loss = sndr_loss(bits, bins)
        figures[f"sndr_loss{suffix}_db"] = float(loss.mean())
        figures[f"sndr_loss{suffix}_sem_db"] = float(loss.std(ddof=1) / math.sqrt(len(loss)))
        figures[f"sndr_loss{suffix}_worst_tone_db"] = float(loss.max())
        records[order] = bits[LOSS_TONES // 4]

    # 1 V codes
    codes = codes_1v()
    figures["full_scale_word"] = int(decimate(np.ones(2 * FIRST_VALID + bit_weights().size, dtype=np.int8)).values[-1])
    figures["dc_gain"] = dc_gain()
    figures["code_1v2"] = codes[2]
    figures["code_1v3"] = codes[3]

    # every word of the RTL against the model's
    bits, step = bench_stimulus(records[3], records[2])
    words = decimate(bits)
    after = np.flatnonzero((words.clocks > step) & (words.values >= 0))
    if after.size == 0 or words.values[after[0]] != 0:
        raise Refused("the model's step does not give a half-way word of 0")
    saturated = np.count_nonzero(np.abs(words.values) == PCM_LIMIT)
    if not (words.values == PCM_LIMIT).any() or not (words.values == -PCM_LIMIT).any():
        raise Refused("the bench's stimulus does not saturate the words both ways")
    stimulus, expected = write_bench_files(folder, "decimator", bits, words)
    printed = run_icarus(folder, "decimator_tb", {"stimulus": stimulus, "expected": expected, "step": step})
    failures, compared, rtl_latency = _need(printed, ("failures", "words", "latency"), "decimator_tb")

    figures["failures"] = failures
    figures["words"] = compared
    figures["model_words"] = len(words.values)
    figures["saturated_words"] = saturated
    figures["latency_clocks"] = int(words.clocks[after[0]] - step)
    figures["rtl_latency_clocks"] = rtl_latency
    figures["bench_cpu_s"] = time.process_time() + _children_cpu() - started
    print(f"decimator: {len(bits)} bits, third- and second-order loops at {modelbench.AMPLITUDE:.4f} V, "
          f"random streams, runs of ones and zeros, a step at edge {step}, both saturations", file=out)
    _print(figures, out)


def reset_stimulus():
    return np.random.default_rng(BENCH_SEED + 1).integers(0, 2, 4 * RATIO * FIR_TAPS).astype(np.int8)


def reset(folder, out):
    """Resets at several points of the count; unknown outputs after each release, and the restart's words."""
    started = time.process_time() + _children_cpu()
    bits = reset_stimulus()
    words = decimate(bits)
    stimulus, expected = write_bench_files(folder, "reset", bits, words)
    printed = run_icarus(folder, "reset_tb", {"stimulus": stimulus, "expected": expected})
    names = ("reset_unknowns", "reset_output_errors", "restart_mismatches", "restart_words", "resets")
    figures = dict(zip(names, _need(printed, names, "reset_tb")))
    if figures["restart_words"] == 0 or figures["resets"] == 0:
        raise Refused("the reset test compared no words or applied no reset")
    figures["reset_cpu_s"] = time.process_time() + _children_cpu() - started
    _print(figures, out)


def _print(figures, out):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}", file=out)
        else:
            print(f"{name} = {float(value):.8g}", file=out)


COMMANDS = {"bench": bench, "reset": reset}

USAGE = """\
usage: python3 -m kemdelta.decimator coefficients
       python3 -m kemdelta.decimator {bench,reset} [...] [--out DIR]

  coefficients  write rtl/fir_coefficients.sv from the FIR design
  bench         the model's figures, then the self-checking RTL bench (failures)
  reset         the reset test (reset_unknowns)

bench and reset work in --out, else in $SIGNOFF_DIR, else in a temporary folder.
"""


def main(argv=None, environ=None, out=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    environ = os.environ if environ is None else environ
    out = sys.stdout if out is None else out
    if argv == ["coefficients"]:
        print(f"wrote {write_coefficients()}", file=out)
        return 0

    folder = None
    if len(argv) >= 2 and argv[-2] == "--out":
        folder = argv[-1]
        argv = argv[:-2]
    if not argv or any(command not in COMMANDS for command in argv):
        print(USAGE, end="", file=sys.stderr)
        return 2
    folder = folder or environ.get("SIGNOFF_DIR")
    try:
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            for command in argv:
                COMMANDS[command](Path(folder), out)
        else:
            with tempfile.TemporaryDirectory(prefix="decimator_") as scratch:
                for command in argv:
                    COMMANDS[command](Path(scratch), out)
    except (Refused, ValueError, OSError) as exc:
        print(f"kemdelta.decimator: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
