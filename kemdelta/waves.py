"""Waveform files written by ngspice's wrdata, and sampling on the modulator clock."""

import math
from pathlib import Path

import numpy as np


def read_waves(path, columns=(), min_rows=2):
    """Read a wrdata file into a dict of named float arrays, time first.

    The bench writes it with `set wr_singlescale` and `set wr_vecnames` before
    `wrdata wave.txt clk dout u y`, which gives one line of column names (time first) and
    then one row of numbers per time point, every line ending in a newline. Every name in
    columns must be present. A missing, truncated or garbled file raises
    ValueError naming the file and, where there is one, the line.
    """
    path = Path(path)
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such waveform file") from None
    except OSError as exc:
        raise ValueError(f"{path}: cannot be read ({exc.strerror})") from None

    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as exc:
        line = raw.count(b"\n", 0, exc.start) + 1
        raise ValueError(f"{path}, line {line}: holds a byte that is not text") from None
    if not text:
        raise ValueError(f"{path}: is empty")

    # ngspice ends every row with a newline, so a missing one means a cut row
    lines = text.split("\n")
    if lines[-1] != "":
        raise ValueError(f"{path}, line {len(lines)}: last row is cut short (no end of line)")
    lines.pop()

    names = _read_header(path, lines[0])
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}, line 1: no column {', '.join(missing)} (found {', '.join(names)})")

    # rows
    rows = [line.split() for line in lines[1:]]
    width = len(names)
    for index, row in enumerate(rows):
        if len(row) != width:
            raise ValueError(f"{path}, line {index + 2}: {len(row)} values where the header names {width}")
    if len(rows) < max(min_rows, 1):
        raise ValueError(f"{path}: too few rows after the header ({len(rows)}, at least {max(min_rows, 1)} needed)")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.isfinite(data).all():
        for index, row in enumerate(rows):
            for token in row:
                try:
                    value = float(token)
                except ValueError:
                    raise ValueError(f"{path}, line {index + 2}: '{token}' is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}, line {index + 2}: '{token}' is not a finite number")

    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise ValueError(f"{path}, line {backwards[0] + 3}: time steps backwards")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _read_header(path, line):
    names = line.split()
    if not names:
        raise ValueError(f"{path}, line 1: header is blank")
    if _is_number(names[0]):
        raise ValueError(f"{path}, line 1: no header of column names (set wr_vecnames before wrdata)")
    if names[0] != "time":
        raise ValueError(f"{path}, line 1: first column is '{names[0]}', not 'time'")
    for name in names[1:]:
        if _is_number(name):
            raise ValueError(f"{path}, line 1: header holds a number '{name}' in place of a name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}, line 1: column {', '.join(repeated)} appears twice "
                         "(set wr_singlescale before wrdata)")
    return names


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def clock_edges(time, clock, vdd):
    """Rising and falling crossings of vdd/2, each linearly interpolated in time."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    threshold = vdd / 2
    high = clock >= threshold
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    return (_crossing_times(time, clock, threshold, rising),
            _crossing_times(time, clock, threshold, falling))


def _crossing_times(time, clock, threshold, index):
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, values, instants):
    """Linear interpolation of a vector at the given instants, all inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the waveform's time span")
    return np.interp(instants, time, values)


def decisions(waves, vdd, analog=("u", "y"), clock="clk", bit="dout"):
    """Per-decision samples as the modulator benches define them.

    Decision n takes the analog vectors at rising clock edge n and the bit from dout at the
    falling edge that follows, since dout is valid from the excess loop delay after a rising
    edge until the next rising edge. The bit is +1 where dout is at or above vdd/2, else -1.
    A rising edge with no falling edge after it ends the record and is dropped.

    Returns a dict with 'rise' and 'fall' (the edge times), 'v' and each analog name.
    """
    time = waves["time"]
    rising, falling = clock_edges(time, waves[clock], vdd)
    following = np.searchsorted(falling, rising, side="right")
    complete = following < len(falling)
    rising = rising[complete]
    falling = falling[following[complete]]

    samples = {"rise": rising, "fall": falling}
    samples["v"] = np.where(sample_at(time, waves[bit], falling) >= vdd / 2, 1.0, -1.0)
    for name in analog:
        samples[name] = sample_at(time, waves[name], rising)
    return samples
