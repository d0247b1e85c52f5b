import numpy as np
import pytest

from kemdelta import post
from modulator_cases import CASES, bench_wave, ideal_loop, write_bench_wave

SETTLE = 64


def environment(directory):
    return {"SIGNOFF_DIR": str(directory), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREFP": "1.4", "SIGNOFF_VREFN": "0.4"}


def run_post(capsys, argv, environ):
    status = post.main(argv, environ)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figure(out, name):
    label, value = out.splitlines()[-1].split(" = ")
    assert label == name
    return float(value)


# function bench of the third-order mode, whose DAC level is sqrt(2) V referred to the input

@pytest.fixture(scope="module")
def third_order_level():
    loop = ideal_loop(SETTLE + 1024 + 4, 3, record=1024)
    directory = CASES / "post_dac_level"
    write_bench_wave(directory / "wave.txt", bench_wave(loop, dac_unit=np.sqrt(2)))
    return directory


def test_dac_level_refers_the_bits_to_the_input(capsys, third_order_level):
    status, out, _ = run_post(capsys, ["function", "--dac-level", "1.41421356"], environment(third_order_level))
    assert status == 0
    assert abs(figure(out, "gain_db")) < 0.05


def test_without_the_dac_level_the_gain_reads_3_db_low(capsys, third_order_level):
    status, out, _ = run_post(capsys, ["function"], environment(third_order_level))
    assert status == 0
    assert figure(out, "gain_db") == pytest.approx(-3.01, abs=0.05)


def test_dac_level_must_be_positive(capsys, third_order_level):
    status, _, err = run_post(capsys, ["function", "--dac-level", "0"], environment(third_order_level))
    assert status == 1
    assert "not positive" in err


# recovery bench

def recovery_case(name, last_outside, cycles=400, step=150):
    """y of 0.8 V until decision last_outside (included), then 0.2 V, in alternating signs."""
    signs = np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    y = np.where(np.arange(cycles) <= last_outside, 0.8, 0.2) * signs
    loop = {"n": cycles, "y": y, "v": np.sign(y), "tone_bin": 1, "record": cycles, "amplitude": 0.0, "phase": 0.0}
    directory = CASES / f"post_recovery_{name}"
    write_bench_wave(directory / "wave.txt", bench_wave(loop, g=1.0))
    return directory


@pytest.mark.parametrize("last_outside, expected", [(186, 37), (149, 0), (150, 1), (399, 250)])
def test_recovery_counts_cycles_after_the_step(capsys, last_outside, expected):
    directory = recovery_case(str(last_outside), last_outside)
    argv = ["recovery", "--settle", "150", "--cycles", "250", "--bound", "0.5"]
    status, out, _ = run_post(capsys, argv, environment(directory))
    assert status == 0
    assert figure(out, "cycles") == expected


def test_recovery_bound_is_on_y_in_volts(capsys):
    # the same record under a bound above 0.8 V has recovered at once
    directory = recovery_case("loose", 186)
    argv = ["recovery", "--settle", "150", "--cycles", "250", "--bound", "0.9"]
    status, out, _ = run_post(capsys, argv, environment(directory))
    assert status == 0
    assert figure(out, "cycles") == 0


def test_recovery_refuses_a_short_record(capsys):
    directory = recovery_case("short", 186, cycles=300)
    argv = ["recovery", "--settle", "150", "--cycles", "250"]
    status, _, err = run_post(capsys, argv, environment(directory))
    assert status == 1
    assert "decisions" in err
