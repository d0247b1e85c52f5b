import numpy as np
import pytest

from kemdelta import spectrum, waves
from modulator_cases import CASES, PERIOD, bench_wave, ideal_loop, write_broken_waves

VDD = 1.8

# first rows of an ngspice-45 run: set wr_singlescale, set wr_vecnames, wrdata FILE clk dout u
NGSPICE_ROWS = (
    " time            clk             dout            u              \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-12  1.80000000e-02  1.79820180e-05  3.14159265e-06 \n"
    " 2.00000000e-12  3.60000000e-02  5.39280899e-05  6.28318531e-06 \n"
)


@pytest.fixture(scope="module")
def broken():
    return write_broken_waves(CASES / "broken")


@pytest.fixture(scope="module")
def loop():
    return ideal_loop(300, 3, record=256)


def test_reads_ngspice_rows():
    path = CASES / "wave_ngspice.txt"
    path.write_text(NGSPICE_ROWS)
    record = waves.read_waves(path, columns=("clk", "dout", "u"))
    assert list(record) == ["time", "clk", "dout", "u"]
    assert list(record["time"]) == [0.0, 1e-12, 2e-12]
    assert record["dout"][2] == 5.39280899e-05


def test_round_trip_of_generated_wave(broken):
    good, _ = broken
    record = waves.read_waves(good, columns=("clk", "dout", "u", "y"))
    assert len(record["time"]) == len(good.read_text().splitlines()) - 1
    assert np.all(np.diff(record["time"]) > 0)


@pytest.mark.parametrize("name, words", [
    # truncated
    ("cut_mid_number", r"line \d+: last row is cut short"),
    ("short_last_row", r"line \d+: 3 values where the header names 5"),
    ("one_row", r"too few rows"),
    ("header_only", r"too few rows"),
    ("empty", r"is empty"),
    ("missing_column", r"line 1: no column y"),
    # garbled
    ("not_a_number", r"line \d+: '1.2.3e-01' is not a number"),
    ("nan_value", r"line \d+: 'nan' is not a finite number"),
    ("no_header", r"line 1: no header"),
    ("wrong_first_column", r"line 1: first column is 'index'"),
    ("without_singlescale", r"line 1: column time appears twice"),
    ("time_backwards", r"line \d+: time steps backwards"),
    ("blank_line", r"line \d+: 0 values"),
    ("binary", r"line \d+: holds a byte that is not text"),
])
def test_broken_file_fails_with_file_and_line(broken, name, words):
    _, variants = broken
    path = variants[name]
    with pytest.raises(ValueError, match=words) as caught:
        waves.read_waves(path, columns=("clk", "dout", "u", "y"))
    assert str(caught.value).startswith(str(path))


def test_reported_line_is_the_bad_one(broken):
    _, variants = broken
    lines = variants["not_a_number"].read_text().splitlines()
    bad = next(number for number, line in enumerate(lines, 1) if "1.2.3e-01" in line)
    with pytest.raises(ValueError, match=f"line {bad}:"):
        waves.read_waves(variants["not_a_number"])


def test_missing_file_fails():
    path = CASES / "no_such_wave.txt"
    with pytest.raises(ValueError, match="no such waveform file") as caught:
        waves.read_waves(path)
    assert str(path) in str(caught.value)


# clock edges and sampling

def test_edges_are_interpolated_at_half_supply():
    time = np.array([0.0, 1.0, 1.5, 4.0, 6.0, 7.0, 9.0])
    clock = np.array([0.0, 0.3, 1.5, 1.8, 1.2, 0.0, 0.0])
    rising, falling = waves.clock_edges(time, clock, VDD)
    assert rising == pytest.approx([1.0 + 0.5 * 0.6 / 1.2])
    assert falling == pytest.approx([6.0 + 0.3 / 1.2])

    # a lower supply moves the threshold, so the crossing moves
    rising_low, _ = waves.clock_edges(time, clock, 1.2)
    assert rising_low == pytest.approx([1.0 + 0.5 * 0.3 / 1.2])


def test_sample_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 0.0])
    assert list(waves.sample_at(time, values, [0.25, 1.5])) == [0.5, 1.0]
    with pytest.raises(ValueError, match="outside"):
        waves.sample_at(time, values, [2.5])


@pytest.mark.parametrize("start_high", [False, True])
def test_decisions_recover_the_loop(loop, start_high):
    record = bench_wave(loop, start_high=start_high)
    samples = waves.decisions(record, VDD)
    assert len(samples["v"]) == loop["n"]
    assert np.array_equal(samples["v"], loop["v"])
    assert samples["u"] == pytest.approx(loop["u"], abs=5e-8)
    assert samples["y"] == pytest.approx(0.10 * loop["y"], abs=1e-12)
    assert np.all(samples["fall"] - samples["rise"] == pytest.approx(PERIOD / 2))


def test_bit_threshold_follows_supply(loop):
    # dout swings to 0.7 V only: a 1 at vdd = 1.2 V, a 0 at vdd = 1.8 V
    record = bench_wave(loop, vdd=1.2)
    record["dout"] = record["dout"] * 0.7 / 1.2
    record["clk"] = record["clk"] * 1.8 / 1.2
    ones = waves.decisions(record, 1.2)["v"]
    zeros = waves.decisions(record, 1.8)["v"]
    assert np.array_equal(ones, loop["v"])
    assert np.all(zeros == -1)


def test_wrong_clock_edge_changes_the_result(loop):
    record = bench_wave(loop)
    samples = waves.decisions(record, VDD)
    at_rise = np.where(waves.sample_at(record["time"], record["dout"], samples["rise"]) >= VDD / 2, 1.0, -1.0)
    y_at_fall = waves.sample_at(record["time"], record["y"], samples["fall"])

    # dout at a rising edge still holds the previous decision
    assert np.array_equal(at_rise[1:], loop["v"][:-1])

    window = slice(44, 300)
    right = spectrum.realised_ntf_db(samples["v"][window], samples["y"][window], 0.10)
    late_bits = spectrum.realised_ntf_db(at_rise[window], samples["y"][window], 0.10)
    late_input = spectrum.realised_ntf_db(samples["v"][window], y_at_fall[window], 0.10)
    assert right == pytest.approx(6.08, abs=0.2)
    assert abs(late_bits - right) > 3
    assert abs(late_input - right) > 3
