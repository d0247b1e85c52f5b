"""Ideal second-order bitstreams and synthetic bench waveforms for the measurement tests.

The tests call these functions and write their inputs into tests/cases on every run.
Running this file by hand writes the same waveform files.
"""

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
PERIOD = 20e-9
EDGE = 100e-12
FIRST_RISE = 15e-9


def ideal_loop(n, tone_bin, record=None, dbfs=-3.0, phase=0.4):
    """Error-feedback loop V = U + (1 - z^-1)^2 E with a single-bit quantiser, in DAC units.

    Y is the quantiser input, V = sign(Y) and E = V - Y, starting from E = 0, for n cycles.
    The tone u[k] = A sin(2 pi tone_bin k / record + phase) is coherent in any window of
    record cycles (n by default), and sits off a bin where tone_bin is not an integer.
    """
    record = n if record is None else record
    amplitude = 10 ** (dbfs / 20)
    u = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(n) / record + phase)
    y = np.empty(n)
    v = np.empty(n)
    e = np.empty(n)
    last, before_last = 0.0, 0.0
    for k in range(n):
        y[k] = u[k] - 2 * last + before_last
        v[k] = 1.0 if y[k] >= 0 else -1.0
        e[k] = v[k] - y[k]
        before_last, last = last, e[k]
    return {"u": u, "y": y, "v": v, "e": e, "n": n, "tone_bin": tone_bin, "record": record,
            "amplitude": amplitude, "phase": phase}


# NTFs as (numerator, denominator) in powers of z^-1: the ideal second-order one, and the
# third-order mode's, with zeros at DC and at theta = sqrt(3/5) pi/50 and poles D(z)
NTF2 = ((1.0, -2.0, 1.0), (1.0,))
THETA3 = np.sqrt(3 / 5) * np.pi / 50
NTF3 = ((1.0, -(1 + 2 * np.cos(THETA3)), 1 + 2 * np.cos(THETA3), -1.0), (1.0, -2.1996, 1.6893, -0.4444))


def ntf_loop(ntf, n, tone_bin, record=None, dbfs=-3.0, phase=0.4, seed=None, warmup=64):
    """Single-bit loop V = U + NTF E in DAC units, with NTF = B/D given as (B, D), b0 = d0 = 1.

    The quantiser input is Y = U + (NTF - 1) E, the output of the loop filter (1 - NTF)/NTF
    driven by U - V, and V = sign(Y), E = V - Y. The loop starts from rest. With a seed it
    first runs warmup cycles with a dither uniform in -0.1 to 0.1 on the input, so that the
    record of n cycles after them starts from a random state of the loop's own.
    """
    numerator, denominator = (np.asarray(c, dtype=float) for c in ntf)
    order = max(len(numerator), len(denominator)) - 1
    b = np.zeros(order + 1)
    d = np.zeros(order + 1)
    b[:len(numerator)] = numerator
    d[:len(denominator)] = denominator
    record = n if record is None else record
    amplitude = 10 ** (dbfs / 20)
    first = -warmup if seed is not None else 0
    u = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(first, n) / record + phase)
    if seed is not None:
        u[:warmup] += np.random.default_rng(seed).uniform(-0.1, 0.1, warmup)
    # past errors and past outputs (NTF - 1) E, newest first
    errors = np.zeros(order)
    outputs = np.zeros(order)
    y = np.empty(len(u))
    v = np.empty(len(u))
    e = np.empty(len(u))
    for k in range(len(u)):
        w = np.dot(b[1:] - d[1:], errors) - np.dot(d[1:], outputs)
        y[k] = u[k] + w
        v[k] = 1.0 if y[k] >= 0 else -1.0
        e[k] = v[k] - y[k]
        errors = np.concatenate([[e[k]], errors[:-1]])
        outputs = np.concatenate([[w], outputs[:-1]])
    return {"u": u[-first:], "y": y[-first:], "v": v[-first:], "e": e[-first:], "n": n}


def ntf_mean_db(ntf, bins, n):
    """Mean of abs(NTF)^2 on the unit circle at the given bins of an n-point record, in dB."""
    z = np.exp(-2j * np.pi * np.asarray(bins) / n)
    numerator, denominator = (np.polyval(np.asarray(c, dtype=float)[::-1], z) for c in ntf)
    return 10 * np.log10(np.mean(np.abs(numerator / denominator) ** 2))


def shaped(e):
    """(1 - z^-1)^2 applied to e, starting from rest."""
    padded = np.concatenate([[0.0, 0.0], e])
    return padded[2:] - 2 * padded[1:-1] + padded[:-2]


def ntf_squared(bins, n):
    """abs((1 - z^-1)^2)^2 on the unit circle at the given bins of an n-point record."""
    return np.abs(1 - np.exp(-2j * np.pi * np.asarray(bins) / n)) ** 4


def header_line(names):
    return " " + " ".join(f"{name:<15}" for name in names) + "\n"


def row_line(tokens):
    return " ".join(tokens) + " \n"


def write_table(path, names, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(header_line(names))
        np.savetxt(handle, np.column_stack(columns), fmt="% .8e", delimiter=" ", newline=" \n")


def bench_wave(loop, g=0.10, dac_unit=1.0, vdd=1.8, eld=1e-9, invert_bits=False, start_high=False):
    """Waveforms of a modulator bench that realises the given ideal loop.

    Rising edge n crosses vdd/2 at FIRST_RISE + n PERIOD, the comparator input y holds
    g Y[n] for 100 ps either side of it, and dout moves to bit n around eld after it.
    One more rising edge closes the record without a falling edge after it.
    """
    n = loop["n"]
    rises = FIRST_RISE + PERIOD * np.arange(n + 1)
    half = EDGE / 2

    # clock
    clock_times = [0.0]
    clock_levels = [vdd if start_high else 0.0]
    if start_high:
        clock_times += [FIRST_RISE - PERIOD / 2 - half, FIRST_RISE - PERIOD / 2 + half]
        clock_levels += [vdd, 0.0]
    for rise in rises[:-1]:
        clock_times += [rise - half, rise + half, rise + PERIOD / 2 - half, rise + PERIOD / 2 + half]
        clock_levels += [0.0, vdd, vdd, 0.0]
    clock_times += [rises[-1] - half, rises[-1] + half]
    clock_levels += [0.0, vdd]

    # comparator input, held around each sampling instant
    comparator_times = np.column_stack([rises[:-1] - 2 * half, rises[:-1] + 2 * half]).ravel()
    comparator_levels = np.repeat(g * loop["y"], 2)

    # bits, one excess loop delay after each rising edge
    high = (loop["v"] > 0) != invert_bits
    levels = np.where(high, vdd, 0.0)
    bit_times = np.column_stack([rises[:-1] + eld - half, rises[:-1] + eld + half]).ravel()
    bit_levels = np.column_stack([np.concatenate([[0.0], levels[:-1]]), levels]).ravel()

    end = rises[-1] + 1e-9
    quarter = rises[:-1] + PERIOD / 4
    time = np.unique(np.concatenate([clock_times, comparator_times, bit_times, quarter,
                                     quarter + PERIOD / 2, [end]]))
    frequency = loop["tone_bin"] / (loop["record"] * PERIOD)
    u = dac_unit * loop["amplitude"] * np.sin(2 * np.pi * frequency * (time - FIRST_RISE) + loop["phase"])
    return {
        "time": time,
        "clk": np.interp(time, clock_times, clock_levels),
        "dout": np.interp(time, bit_times, bit_levels),
        "u": u,
        "y": np.interp(time, comparator_times, comparator_levels),
    }


def write_bench_wave(path, wave, names=("time", "clk", "dout", "u", "y")):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_table(path, names, [wave[name] for name in names])
    return path


def write_broken_waves(directory):
    """Truncated and garbled variants of a short good file; returns its path and theirs by name."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    good = write_bench_wave(directory / "wave_good.txt", bench_wave(ideal_loop(32, 1)))
    lines = good.read_text().splitlines(keepends=True)
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    middle = len(rows) // 2

    def table(header_names, token_rows):
        return header_line(header_names) + "".join(row_line(tokens) for tokens in token_rows)

    def replaced(column, token):
        changed = [list(tokens) for tokens in rows]
        changed[middle][column] = token
        return table(names, changed)

    texts = {
        # truncated
        "cut_mid_number": "".join(lines)[:-9],
        "short_last_row": table(names, rows[:-1] + [rows[-1][:3]]),
        "one_row": table(names, rows[:1]),
        "header_only": table(names, []),
        "empty": "",
        "missing_column": table(names[:-1], [tokens[:-1] for tokens in rows]),
        # garbled
        "not_a_number": replaced(2, "1.2.3e-01"),
        "nan_value": replaced(3, "nan"),
        "no_header": "".join(lines[1:]),
        "wrong_first_column": table(["index"] + names[1:], rows),
        "without_singlescale": table(sum((["time", name] for name in names[1:]), []),
                                     [sum(([tokens[0], token] for token in tokens[1:]), []) for tokens in rows]),
        "time_backwards": table(names, rows[:middle] + rows[middle - 3:]),
        "blank_line": table(names, rows[:middle] + [[]] + rows[middle:]),
    }
    variants = {}
    for name, text in texts.items():
        variants[name] = directory / f"wave_{name}.txt"
        variants[name].write_text(text)
    variants["binary"] = directory / "wave_binary.txt"
    variants["binary"].write_bytes(table(names, rows[:middle]).encode() + b"\x00\xff\x17\n")
    return good, variants


if __name__ == "__main__":
    write_bench_wave(CASES / "post_ideal" / "wave.txt", bench_wave(ideal_loop(1100, 3, record=1024)))
    write_broken_waves(CASES / "broken")
