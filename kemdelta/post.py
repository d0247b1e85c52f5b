"""Figures of the function, ntf and spectrum benches from the wave.txt that their decks write.

Run from the project's root after the ngspice run, for example
`python3 -m kemdelta.post function --settle 64 --cycles 1024 --bin 3`.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kemdelta import spectrum, waves

USAGE = """\
usage: python3 -m kemdelta.post {function,ntf,spectrum,recovery} [--settle CYCLES] [--cycles N] [--bin M] [--g G]
                                [--dac-level RATIO]

  function  prints gain_db, the single-bin gain from the input to the bits (1024 cycles, bin 3)
  ntf       prints transistor_db, the realised NTF near fs/4 (256 cycles)
  spectrum  prints sndr_db, the in-band SNDR of a long record (8192 cycles)
  recovery  prints cycles, the cycles after an overload ends until y stays inside --bound

Reads $SIGNOFF_DIR/wave.txt (time clk dout u y) and takes $SIGNOFF_VDD, $SIGNOFF_VREFP and
$SIGNOFF_VREFN from the environment. --settle drops cycles at the start (64), --g is the
comparator volts per DAC unit (0.10), --dac-level the DAC level referred to the input over
vrefp - vrefn (1, or sqrt(2) in the third-order mode).
"""

DEFAULT_CYCLES = {"function": 1024, "ntf": 256, "spectrum": 8192, "recovery": 150}

# a coherent input keeps all but a trace of its AC power in the tone's bin
MIN_COHERENT_FRACTION = 0.9


class Refused(Exception):
    """A run that cannot be measured, with the reason."""


class _Parser(argparse.ArgumentParser):
    # argparse's own failure text is replaced, so no log line looks like a simulator failure
    def error(self, message):
        raise Refused(f"{message}\n{USAGE}")


def _parser():
    parser = _Parser(prog="python3 -m kemdelta.post", add_help=False)
    parser.add_argument("command", choices=sorted(DEFAULT_CYCLES))
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--bin", type=int, default=3)
    parser.add_argument("--g", type=float, default=0.10)
    parser.add_argument("--dac-level", type=float, default=1.0)
    parser.add_argument("--bound", type=float, default=0.5)
    return parser


def _environment_volts(environ, name):
    text = environ.get(name)
    if text is None:
        raise Refused(f"${name} is not set (signoff sets it for the corner)")
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"${name} is '{text}', not a number in volts") from None
    if not math.isfinite(value):
        raise Refused(f"${name} is '{text}', not a finite number")
    return value


def _window(samples, settle, cycles, names):
    available = len(samples["v"])
    if available < settle + cycles:
        raise Refused(f"the waveform holds {available} decisions, {settle} settling "
                      f"plus {cycles} measured needed")
    return {name: samples[name][settle:settle + cycles] for name in names}


def measure_function(samples, settle, cycles, tone_bin, dac_unit):
    """Signal gain in dB and its phase in degrees, from bits against u / dac_unit."""
    record = _window(samples, settle, cycles, ("v", "u"))
    spectrum.check_record(cycles)
    spectrum.check_tone_bin(tone_bin, cycles)
    inputs = record["u"] / dac_unit

    fraction = spectrum.coherent_fraction(inputs, tone_bin)
    if fraction < MIN_COHERENT_FRACTION:
        raise Refused(f"the input is not a coherent tone at bin {tone_bin} of {cycles} "
                      f"(that bin holds {100 * fraction:.1f} % of its AC power)")

    gain = spectrum.signal_gain(record["v"], inputs, tone_bin)
    phase = math.degrees(np.angle(gain))

    # an inverted bitstream has the same magnitude, so refuse it on its phase
    if abs(phase) > 90:
        raise Refused(f"the bits are in antiphase with the input (phase {phase:.1f} deg), "
                      "so the DAC or output polarity is swapped")
    return 20 * math.log10(abs(gain)), phase


def measure_ntf(samples, settle, cycles, g):
    """Realised NTF near fs/4 in dB."""
    record = _window(samples, settle, cycles, ("v", "y"))
    return spectrum.realised_ntf_db(record["v"], record["y"], g)


def measure_recovery(samples, settle, cycles, bound):
    """Cycles after decision settle until abs(y) stays at or below bound, within the next cycles.

    A loop that never settles reads cycles, the whole window.
    """
    record = _window(samples, settle, cycles, ("y",))
    if not bound > 0:
        raise Refused(f"the swing bound {bound:g} V is not positive")
    outside = np.flatnonzero(np.abs(record["y"]) > bound)
    return int(outside[-1] + 1) if outside.size else 0


def run(argv, environ, out):
    options = _parser().parse_args(argv)
    cycles = options.cycles if options.cycles is not None else DEFAULT_CYCLES[options.command]
    if options.settle < 0:
        raise Refused(f"--settle {options.settle} is negative")

    directory = environ.get("SIGNOFF_DIR")
    if not directory:
        raise Refused("$SIGNOFF_DIR is not set (signoff sets it to the run's folder)")
    vdd = _environment_volts(environ, "SIGNOFF_VDD")
    dac_unit = _environment_volts(environ, "SIGNOFF_VREFP") - _environment_volts(environ, "SIGNOFF_VREFN")
    if not dac_unit > 0:
        raise Refused(f"vrefp - vrefn is {dac_unit:g} V, not positive")
    if not options.dac_level > 0:
        raise Refused(f"--dac-level {options.dac_level:g} is not positive")
    dac_unit *= options.dac_level
    if not vdd > 0:
        raise Refused(f"vdd is {vdd:g} V, not positive")

    record = waves.read_waves(Path(directory) / "wave.txt", columns=("clk", "dout", "u", "y"))
    samples = waves.decisions(record, vdd)

    if options.command == "function":
        gain_db, phase = measure_function(samples, options.settle, cycles, options.bin, dac_unit)
        print(f"function: bin {options.bin} of {cycles} decisions after {options.settle} settling cycles, "
              f"DAC unit {dac_unit:.4f} V, phase {phase:.2f} deg", file=out)
        print(f"gain_db = {gain_db:.4f}", file=out)
    elif options.command == "recovery":
        cycles_out = measure_recovery(samples, options.settle, cycles, options.bound)
        peak = float(np.max(np.abs(samples["y"][:options.settle]))) if options.settle else 0.0
        print(f"recovery: {cycles} decisions after the step at decision {options.settle}, bound "
              f"{options.bound:g} V on y, largest y before the step {peak:.3f} V", file=out)
        print(f"cycles = {cycles_out}", file=out)
    elif options.command == "spectrum":
        record = _window(samples, options.settle, cycles, ("v",))
        sndr = spectrum.sndr_db(record["v"], options.bin)
        # the floor stays on the text line, since the spectrum target's figure is sndr_db alone
        if len(spectrum.floor_bins(cycles, options.bin)):
            floor = f"floor below 100 kHz {spectrum.floor_db(record['v'], options.bin):.2f} dBc per bin"
        else:
            floor = "no bin below 100 kHz clear of the tone's harmonics for a floor"
        print(f"spectrum: bin {options.bin} of {cycles} decisions after {options.settle} settling cycles, "
              f"{floor}", file=out)
        print(f"sndr_db = {sndr:.2f}", file=out)
    else:
        ntf_db = measure_ntf(samples, options.settle, cycles, options.g)
        print(f"ntf: {cycles} decisions after {options.settle} settling cycles, "
              f"{len(spectrum.fs4_bins(cycles))} bins around fs/4, g {options.g:g}", file=out)
        print(f"transistor_db = {ntf_db:.3f}", file=out)


def main(argv=None, environ=None, out=None):
    """Entry point; returns the exit status and reports a refusal on stderr."""
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    out = sys.stdout if out is None else out
    if not argv:
        print(USAGE, end="", file=sys.stderr)
        return 2
    if argv[0] in ("-h", "--help"):
        print(USAGE, end="", file=out)
        return 0
    try:
        run(argv, environ, out)
    except (Refused, ValueError) as exc:
        print(f"kemdelta.post: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
