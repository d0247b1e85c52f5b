import numpy as np
import pytest

from kemdelta import post, spectrum
from modulator_cases import bench_wave, ideal_loop, write_bench_wave

N = 8192


def cosine(amplitude, m, n=N):
    return amplitude * np.cos(2 * np.pi * m * np.arange(n) / n)


# floor below 100 kHz

def test_floor_bins_leave_out_dc_the_tone_and_its_harmonics():
    # 100 kHz is bin 16 of 8192; bin 41 and its harmonics lie above it
    assert list(spectrum.floor_bins(N, 41)) == list(range(4, 17))
    # bin 5, its harmonics 10 and 15, and each one's Hann neighbours
    assert list(spectrum.floor_bins(N, 5)) == [7, 8, 12, 13]
    assert list(spectrum.floor_bins(N, 3)) == []


def test_floor_of_a_known_spur():
    # a spur fills three Hann bins of the floor, 1.5 (a N / 4)^2 in all, as the tone does
    tone = cosine(0.5, 41)
    spur = cosine(1e-4, 9)
    expected = 10 * np.log10((1e-4 / 0.5) ** 2 / 13)
    assert spectrum.floor_db(tone + spur + 0.2, 41) == pytest.approx(expected, abs=1e-6)
    assert spectrum.floor_db(2 * tone + spur, 41) == pytest.approx(expected - 20 * np.log10(2), abs=1e-6)


def test_floor_ignores_harmonics():
    tone = cosine(0.5, 5)
    spur = cosine(1e-4, 12)
    harmonics = cosine(0.1, 10) + cosine(0.05, 15)
    # bin 11 is bin 10's neighbour, so bins 12 and 13 of the four hold the spur
    expected = 10 * np.log10((1e-4 / 0.5) ** 2 * (1 + 0.25) / 4 / 1.5)
    assert spectrum.floor_db(tone + spur, 5) == pytest.approx(expected, abs=1e-6)
    assert spectrum.floor_db(tone + spur + harmonics, 5) == pytest.approx(expected, abs=1e-6)


def test_floor_of_white_noise():
    # Hann-windowed noise puts sigma^2 3N/8 in a bin, the tone 3 A^2 N^2 / 32 in its three
    n = 65536
    noise = np.random.default_rng(3).normal(0.0, 1e-3, n)
    expected = 10 * np.log10(4 * 1e-6 / (0.5 ** 2 * n))
    assert spectrum.floor_db(cosine(0.5, 301, n) + noise, 301) == pytest.approx(expected, abs=1.0)


def test_floor_refuses_garbled_records():
    tone = cosine(0.5, 41)
    broken = tone.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        spectrum.floor_db(broken, 41)
    with pytest.raises(ValueError, match="finite"):
        spectrum.floor_db(np.stack([tone, tone]), 41)
    with pytest.raises(ValueError, match="power of two"):
        spectrum.floor_db(tone[:8000], 41)
    with pytest.raises(ValueError, match="even"):
        spectrum.floor_db(tone, 40)
    with pytest.raises(ValueError, match="no bin"):
        spectrum.floor_db(cosine(0.5, 3), 3)
    with pytest.raises(ValueError, match="no power"):
        spectrum.floor_db(np.zeros(N), 41)


# the post script's spectrum command

def run_spectrum(tmp_path, capsys, loop, tone_bin):
    write_bench_wave(tmp_path / "wave.txt", bench_wave(loop))
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREFP": "1.4", "SIGNOFF_VREFN": "0.4"}
    status = post.main(["spectrum", "--cycles", str(N), "--bin", str(tone_bin)], environ)
    return status, capsys.readouterr().out.splitlines()


def test_post_spectrum_prints_the_floor(tmp_path, capsys):
    loop = ideal_loop(64 + N + 4, 41, record=N)
    status, lines = run_spectrum(tmp_path, capsys, loop, 41)
    assert status == 0
    floor = spectrum.floor_db(loop["v"][64:64 + N], 41)
    assert f"floor below 100 kHz {floor:.2f} dBc per bin" in lines[0]
    assert lines[1] == f"sndr_db = {spectrum.sndr_db(loop['v'][64:64 + N], 41):.2f}"


def test_post_spectrum_keeps_a_low_bin(tmp_path, capsys):
    loop = ideal_loop(64 + N + 4, 3, record=N)
    status, lines = run_spectrum(tmp_path, capsys, loop, 3)
    assert status == 0
    assert "no bin below 100 kHz" in lines[0]
    assert lines[1].startswith("sndr_db = ")
