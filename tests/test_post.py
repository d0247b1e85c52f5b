import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kemdelta import post, spectrum
from modulator_cases import CASES, bench_wave, ideal_loop, ntf_squared, shaped, write_bench_wave

ROOT = Path(__file__).resolve().parents[1]
SETTLE = 64


def environment(directory, vrefp="1.4", vrefn="0.4", vdd="1.8"):
    return {"SIGNOFF_DIR": str(directory), "SIGNOFF_VDD": vdd, "SIGNOFF_VREFP": vrefp, "SIGNOFF_VREFN": vrefn}


def bench_case(name, loop, **options):
    directory = CASES / f"post_{name}"
    write_bench_wave(directory / "wave.txt", bench_wave(loop, **options))
    return directory


def run_post(capsys, argv, environ):
    status = post.main(argv, environ)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figure(out, name):
    lines = out.splitlines()
    assert len(lines) == 2
    assert "=" not in lines[0]
    label, value = lines[1].split(" = ")
    assert label == name
    return float(value)


@pytest.fixture(scope="module")
def loop():
    return ideal_loop(SETTLE + 1024 + 4, 3, record=1024)


@pytest.fixture(scope="module")
def ideal(loop):
    return bench_case("ideal", loop)


# function

def test_function_gain_of_ideal_loop(capsys, loop, ideal):
    status, out, _ = run_post(capsys, ["function"], environment(ideal))
    assert status == 0

    # V = U + (1 - z^-1)^2 E, so the gain is 1 + Q/U at the tone's bin
    window = slice(SETTLE, SETTLE + 1024)
    k = np.arange(1024)
    phasor = np.exp(-2j * np.pi * 3 * k / 1024)
    ratio = np.dot(shaped(loop["e"])[window], phasor) / np.dot(loop["u"][window], phasor)
    expected = 20 * np.log10(abs(1 + ratio))
    assert figure(out, "gain_db") == pytest.approx(expected, abs=2e-4)
    assert abs(expected) < 0.05


def test_function_scales_input_by_reference_difference(capsys, loop):
    # the same loop with a 1.4 V DAC unit: vrefp alone or twice the unit would move the gain
    directory = bench_case("unit", loop, dac_unit=1.4)
    status, out, _ = run_post(capsys, ["function"], environment(directory, vrefp="1.6", vrefn="0.2"))
    assert status == 0
    assert abs(figure(out, "gain_db")) < 0.05

    status, out, _ = run_post(capsys, ["function"], environment(directory))
    assert figure(out, "gain_db") == pytest.approx(-20 * np.log10(1.4), abs=0.05)


def test_function_refuses_tone_off_its_bin(capsys):
    directory = bench_case("off_bin", ideal_loop(SETTLE + 1024 + 4, 3.5, record=1024))
    status, _, err = run_post(capsys, ["function"], environment(directory))
    assert status == 1
    assert "not a coherent tone at bin 3" in err


def test_function_refuses_even_bin(capsys, ideal):
    status, _, err = run_post(capsys, ["function", "--bin", "4"], environment(ideal))
    assert status == 1
    assert "even" in err


def test_function_refuses_swapped_polarity(capsys, loop):
    directory = bench_case("swapped", loop, invert_bits=True)
    status, out, err = run_post(capsys, ["function"], environment(directory))
    assert status == 1
    assert out == ""
    assert "antiphase" in err


# ntf

def test_ntf_of_ideal_loop(capsys, loop, ideal):
    status, out, _ = run_post(capsys, ["ntf"], environment(ideal))
    assert status == 0
    measured = figure(out, "transistor_db")

    window = slice(SETTLE, SETTLE + 256)
    own = spectrum.realised_ntf_db(loop["v"][window], 0.10 * loop["y"][window], 0.10)
    expected = 10 * np.log10(np.mean(ntf_squared(np.arange(56, 73), 256)))
    assert measured == pytest.approx(own, abs=1e-3)
    assert measured == pytest.approx(expected, abs=0.15)


def test_ntf_settle_and_gain_options(capsys, loop, ideal):
    status, out, _ = run_post(capsys, ["ntf", "--settle", "32", "--cycles", "512", "--g", "0.2"], environment(ideal))
    assert status == 0
    window = slice(32, 32 + 512)
    own = spectrum.realised_ntf_db(loop["v"][window], 0.10 * loop["y"][window], 0.2)
    assert figure(out, "transistor_db") == pytest.approx(own, abs=1e-3)


def test_ntf_with_swapped_polarity_is_clearly_wrong(capsys, loop):
    directory = bench_case("swapped", loop, invert_bits=True)
    status, out, _ = run_post(capsys, ["ntf"], environment(directory))
    assert status == 0
    assert figure(out, "transistor_db") < 0


# failures

@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREFP", "SIGNOFF_VREFN"])
def test_missing_environment_fails(capsys, ideal, variable):
    environ = environment(ideal)
    del environ[variable]
    status, out, err = run_post(capsys, ["ntf"], environ)
    assert status == 1
    assert out == ""
    assert f"${variable} is not set" in err


def test_missing_wave_file_fails(capsys):
    directory = CASES / "post_empty_folder"
    directory.mkdir(exist_ok=True)
    status, _, err = run_post(capsys, ["function"], environment(directory))
    assert status == 1
    assert "wave.txt: no such waveform file" in err


def test_truncated_wave_fails(capsys, ideal):
    directory = CASES / "post_truncated"
    directory.mkdir(exist_ok=True)
    text = (ideal / "wave.txt").read_text()
    (directory / "wave.txt").write_text(text[:len(text) // 2])
    status, _, err = run_post(capsys, ["ntf"], environment(directory))
    assert status == 1
    assert "cut short" in err


def test_too_few_decisions_fails(capsys, ideal):
    status, _, err = run_post(capsys, ["function", "--cycles", "2048"], environment(ideal))
    assert status == 1
    assert "1092 decisions" in err


@pytest.mark.parametrize("argv", [["sndr"], ["ntf", "--cycles"], ["ntf", "--g", "x"]])
def test_bad_arguments_fail_with_usage(capsys, ideal, argv):
    status, _, err = run_post(capsys, argv, environment(ideal))
    assert status == 1
    assert "usage" in err


def test_failure_text_never_says_error(capsys, loop, ideal):
    cases = [(["function", "--bin", "4"], environment(ideal)),
             (["ntf"], environment(CASES / "post_empty_folder")),
             (["sndr"], environment(ideal))]
    for argv, environ in cases:
        status, out, err = run_post(capsys, argv, environ)
        assert status == 1
        assert "error" not in (out + err).lower()


def test_module_entry_point(ideal):
    bare = subprocess.run([sys.executable, "-m", "kemdelta.post"], cwd=ROOT, capture_output=True, text=True)
    assert bare.returncode == 2
    assert bare.stderr.startswith("usage: python3 -m kemdelta.post")

    run = subprocess.run([sys.executable, "-m", "kemdelta.post", "function"], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, **environment(ideal)})
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1].startswith("gain_db = ")


# spectrum

def test_spectrum_sndr_of_ideal_loop(capsys):
    long_loop = ideal_loop(SETTLE + 8192 + 4, 41, record=8192)
    directory = bench_case("spectrum", long_loop)
    status, out, _ = run_post(capsys, ["spectrum", "--cycles", "8192", "--bin", "41"], environment(directory))
    assert status == 0

    # the waveform path must give the bits' own SNDR
    own = spectrum.sndr_db(long_loop["v"][SETTLE:SETTLE + 8192], 41)
    assert figure(out, "sndr_db") == pytest.approx(own, abs=0.01)
    assert 60 < own < 70
