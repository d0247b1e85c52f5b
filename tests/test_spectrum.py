import numpy as np
import pytest

from kemdelta import spectrum
from modulator_cases import NTF2, NTF3, ideal_loop, ntf_loop, ntf_mean_db, ntf_squared, shaped

FS = 50e6


def periodic_hann(n):
    return np.hanning(n + 1)[:-1]


def fs4_band(n):
    return np.arange(7 * n // 32, 9 * n // 32 + 1)


# tone frequency and record checks

def test_tone_frequency_is_m_over_n_times_fs():
    assert spectrum.tone_frequency(3, 1024) == 146484.375
    assert spectrum.tone_frequency(41, 8192, fs=FS) == 41 / 8192 * FS


@pytest.mark.parametrize("m, n, words", [
    (4, 1024, "even"),
    (0, 1024, "even"),
    (3, 1000, "power of two"),
    (3, 0, "power of two"),
    (513, 1024, "outside"),
    (3.5, 1024, "not an integer"),
    (3.0, 1024, "not an integer"),
])
def test_tone_frequency_refuses_incoherent_choices(m, n, words):
    with pytest.raises(ValueError, match=words):
        spectrum.tone_frequency(m, n)


def test_band_edge_and_fs4_bins():
    assert spectrum.band_edge_bin(8192) == 81
    assert spectrum.band_edge_bin(1024) == 10
    assert list(spectrum.fs4_bins(256)) == list(range(56, 73))
    assert list(spectrum.fs4_bins(8192)) == list(fs4_band(8192))
    with pytest.raises(ValueError):
        spectrum.fs4_bins(16)


# windowed spectrum and single bin

def test_coherent_tone_fills_three_hann_bins():
    n, m = 64, 5
    x = 0.8 * np.cos(2 * np.pi * m * np.arange(n) / n)
    power = np.abs(spectrum.hann_spectrum(x)) ** 2
    peak = (0.8 * n / 4) ** 2
    assert power[m] == pytest.approx(peak)
    assert power[m - 1] == pytest.approx(peak / 4)
    assert power[m + 1] == pytest.approx(peak / 4)
    others = np.delete(power, [m - 1, m, m + 1])
    assert others.max() < 1e-20 * peak


def test_single_bin_gives_amplitude_and_phase():
    n, m = 1024, 3
    k = np.arange(n)
    x = 0.7 * np.cos(2 * np.pi * m * k / n + 0.25) + 0.3 * np.cos(2 * np.pi * 5 * k / n) + 0.1
    value = spectrum.single_bin(x, m)
    assert abs(value) == pytest.approx(0.7, rel=1e-12)
    assert np.angle(value) == pytest.approx(0.25, abs=1e-12)


def test_coherent_fraction():
    n = 1024
    k = np.arange(n)
    assert spectrum.coherent_fraction(np.sin(2 * np.pi * 3 * k / n) + 0.4, 3) == pytest.approx(1.0)
    assert spectrum.coherent_fraction(np.sin(2 * np.pi * 3.5 * k / n), 3) < 0.5
    with pytest.raises(ValueError, match="flat"):
        spectrum.coherent_fraction(np.ones(n), 3)


# SNDR

def test_sndr_counts_in_band_tones_as_noise_and_skips_dc_and_out_of_band():
    n, m = 8192, 7
    edge = spectrum.band_edge_bin(n)
    k = np.arange(n)
    tone = 0.5 * np.sin(2 * np.pi * m * k / n)

    # each in-band interferer at 1e-3 adds the same noise, out of band or at DC none
    def tones(*bins):
        return sum(1e-3 * np.cos(2 * np.pi * b * k / n + 0.3 * b) for b in bins)

    assert spectrum.sndr_db(tone + tones(3) + 0.2, m) == pytest.approx(20 * np.log10(500), abs=1e-9)
    assert spectrum.sndr_db(tone + tones(3, edge - 1), m) == pytest.approx(20 * np.log10(500) - 10 * np.log10(2), abs=1e-9)
    assert spectrum.sndr_db(tone + tones(21, edge + 2, 400), m) == pytest.approx(20 * np.log10(500), abs=1e-9)


@pytest.mark.parametrize("n, m", [(8192, 3), (8192, 41), (16384, 67)])
def test_ideal_loop_sndr_matches_shaped_error(n, m):
    loop = ideal_loop(n, m)
    noise = shaped(loop["e"])
    assert np.allclose(loop["v"], loop["u"] + noise, rtol=0, atol=1e-12)

    # tone power against the in-band power of (1 - z^-1)^2 E, computed apart from the code
    window = periodic_hann(n)
    noise_power = np.abs(np.fft.rfft(noise * window)) ** 2 * 2 / (n * np.sum(window ** 2))
    bins = [k for k in range(2, int(500e3 / FS * n) + 1) if abs(k - m) > 1]
    expected = 10 * np.log10(loop["amplitude"] ** 2 / 2 / noise_power[bins].sum())

    measured = spectrum.sndr_db(loop["v"], m)
    assert measured == pytest.approx(expected, abs=0.03)
    assert 60 < measured < 70


def test_sndr_refuses_short_or_odd_sized_records():
    loop = ideal_loop(8192, 3)
    with pytest.raises(ValueError, match="8192"):
        spectrum.sndr_db(loop["v"][:4096], 3)
    with pytest.raises(ValueError, match="power of two"):
        spectrum.sndr_db(loop["v"][:8191], 3)
    with pytest.raises(ValueError, match="band"):
        spectrum.sndr_db(loop["v"], 81)


# a tone one bin off: an even bin is refused, a half-bin offset drops the SNDR

def test_even_tone_bin_is_refused():
    loop = ideal_loop(8192, 4)
    with pytest.raises(ValueError, match="even"):
        spectrum.sndr_db(loop["v"], 4)


@pytest.mark.parametrize("tone_bin", [3.5, 4])
def test_tone_off_its_bin_drops_sndr(tone_bin):
    coherent = spectrum.sndr_db(ideal_loop(8192, 3)["v"], 3)
    off = spectrum.sndr_db(ideal_loop(8192, tone_bin)["v"], 3)
    assert coherent > 60
    assert off < 25


# realised NTF near fs/4

def mean_of_ratios_db(v, y, g):
    """The estimator that realised_ntf_db replaced: the mean over the fs/4 bins of abs(V/E)^2, Hann-windowed."""
    window = periodic_hann(len(v))
    bins = fs4_band(len(v))
    output = np.fft.rfft(v * window)[bins]
    error = np.fft.rfft((v - y / g) * window)[bins]
    return 10 * np.log10(np.mean(np.abs(output / error) ** 2)), np.abs(output / error) ** 2


def impulse_response(ntf, count):
    numerator, denominator = (np.asarray(c, dtype=float) for c in ntf)
    h = np.zeros(count)
    for k in range(count):
        h[k] = (numerator[k] if k < len(numerator) else 0.0) - sum(
            denominator[j] * h[k - j] for j in range(1, min(k, len(denominator) - 1) + 1))
    return h


DESIGN_NTF2 = (NTF2[0], tuple(np.convolve([1, -0.15], [1, -0.15])))


@pytest.mark.parametrize("ntf", [NTF2, DESIGN_NTF2, NTF3], ids=["ideal2", "design2", "third"])
def test_ntf_taps_hold_the_impulse_response(ntf):
    # truncating the exact impulse response at the fit's tap count moves the figure by under 0.05 dB
    n = 256
    bins = fs4_band(n)
    h = impulse_response(ntf, spectrum.NTF_TAPS)
    truncated = np.exp(-2j * np.pi * np.outer(bins, np.arange(len(h))) / n) @ h
    error = 10 * np.log10(np.mean(np.abs(truncated) ** 2)) - ntf_mean_db(ntf, bins, n)
    assert abs(error) < 0.05


def test_ntf_taps_fit_the_third_order_mode():
    # the third-order response decays as 0.82^n, the slowest of the two; at 24 taps the fit lands
    # within 0.003 dB over these records (at 16 taps within 0.016 dB over 300 of them)
    n = 256
    exact = ntf_mean_db(NTF3, fs4_band(n), n)
    errors = []
    for seed in range(40):
        loop = ntf_loop(NTF3, n, 1, seed=seed)
        errors.append(spectrum.realised_ntf_db(loop["v"], 0.10 * loop["y"], 0.10) - exact)
    assert np.max(np.abs(errors)) < 0.01


@pytest.mark.parametrize("n, tolerance", [(256, 1e-3), (8192, 1e-3)])
def test_ntf_of_ideal_loop(n, tolerance):
    settle = 64
    loop = ideal_loop(n + settle, 3, record=n)
    bits = loop["v"][settle:]
    comparator = 0.10 * loop["y"][settle:]

    expected = 10 * np.log10(np.mean(ntf_squared(fs4_band(n), n)))
    assert expected == pytest.approx(6.08, abs=0.01)
    assert spectrum.realised_ntf_db(bits, comparator, 0.10) == pytest.approx(expected, abs=tolerance)


# Seed 471 was found by running ntf_loop(NTF2, 256, 1, seed=s) for s = 0 to 3999 and taking the
# one where mean_of_ratios_db lands furthest from the exact mean (3.36 dB high; seeds 1835 and
# 2080 also land more than 2 dB high, 3 records in 4000).
VANISHING_BIN_SEED = 471


def test_ntf_is_not_thrown_by_a_vanishing_bin():
    n = 256
    loop = ntf_loop(NTF2, n, 1, seed=VANISHING_BIN_SEED)
    bits, comparator = loop["v"], 0.10 * loop["y"]
    exact = ntf_mean_db(NTF2, fs4_band(n), n)

    old, ratios = mean_of_ratios_db(bits, comparator, 0.10)
    assert old - exact > 2
    # one bin, where E nearly vanishes, carries it
    assert 10 * np.log10(ratios.max()) > exact + 10
    assert 10 * np.log10(np.mean(np.sort(ratios)[:-1])) == pytest.approx(exact, abs=1)

    assert spectrum.realised_ntf_db(bits, comparator, 0.10) == pytest.approx(exact, abs=1e-3)


# Seed 16581 was found the same way among seeds 0 to 23999 of ntf_loop(NTF3, 256, 1, seed=s):
# mean_of_ratios_db lands 1.41 dB high there, the furthest off, with one bin at 12.3 dB.
THIRD_ORDER_SEED = 16581


def test_ntf_of_ideal_third_order_loop():
    n = 256
    loop = ntf_loop(NTF3, n, 1, seed=THIRD_ORDER_SEED)
    bits, comparator = loop["v"], 0.10 * loop["y"]
    exact = ntf_mean_db(NTF3, fs4_band(n), n)
    assert exact == pytest.approx(3.51, abs=0.01)
    assert np.abs(loop["y"]).max() < 3

    assert mean_of_ratios_db(bits, comparator, 0.10)[0] - exact > 1
    assert spectrum.realised_ntf_db(bits, comparator, 0.10) == pytest.approx(exact, abs=0.005)


def test_ntf_catches_comparator_gain_off_by_two():
    loop = ideal_loop(320, 3, record=256)
    bits, comparator = loop["v"][64:], 0.10 * loop["y"][64:]
    right = spectrum.realised_ntf_db(bits, comparator, 0.10)

    # g twice too large: E' = (V + E)/2, so the fit reads 2H/(1 + H), whose poles lie inside the circle
    response = (1 - np.exp(-2j * np.pi * fs4_band(256) / 256)) ** 2
    expected = 10 * np.log10(np.mean(np.abs(2 * response / (1 + response)) ** 2))
    assert spectrum.realised_ntf_db(bits, comparator, 0.20) == pytest.approx(expected, abs=0.01)
    assert abs(spectrum.realised_ntf_db(bits, comparator, 0.20) - right) > 0.8
    assert abs(spectrum.realised_ntf_db(bits, comparator, 0.05) - right) > 0.8


def test_ntf_needs_matching_lengths_positive_gain_and_an_error_to_fit():
    with pytest.raises(ValueError, match="length"):
        spectrum.realised_ntf_db(np.ones(256), np.ones(128), 0.1)
    with pytest.raises(ValueError, match="positive"):
        spectrum.realised_ntf_db(np.ones(256), np.ones(256), 0.0)
    with pytest.raises(ValueError, match="too short"):
        spectrum.realised_ntf_db(np.ones(64), np.ones(64), 0.1)
    with pytest.raises(ValueError, match="too little"):
        spectrum.realised_ntf_db(np.ones(256), np.ones(256), 0.1)


# swapped DAC polarity

def test_swapped_polarity_flips_gain_phase():
    loop = ideal_loop(1024, 3)
    right = spectrum.signal_gain(loop["v"], loop["u"], 3)
    swapped = spectrum.signal_gain(-loop["v"], loop["u"], 3)
    assert abs(np.degrees(np.angle(right))) < 1
    assert abs(np.degrees(np.angle(swapped))) > 179
    assert abs(swapped) == pytest.approx(abs(right))
    assert 20 * np.log10(abs(right)) == pytest.approx(0, abs=0.05)


def test_swapped_polarity_gives_a_wrong_ntf():
    n = 256
    loop = ideal_loop(n + 64, 3, record=n)
    bits, comparator = loop["v"][64:], 0.10 * loop["y"][64:]
    right = spectrum.realised_ntf_db(bits, comparator, 0.10)

    # V inverted but not Y: E' = E - 2V, so V' = -H/(1 - 2H) E' + ..., whose pole at 3.4 lies
    # outside the circle; no causal response fits it, and the fit reads far below 0 dB
    measured = spectrum.realised_ntf_db(-bits, comparator, 0.10)
    assert measured < 0
    assert right - measured > 6
