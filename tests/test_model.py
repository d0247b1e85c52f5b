import dataclasses
import hashlib
import math

import numpy as np
import pytest

from kemdelta import identify, loop, model, modelbench, spectrum

TAU = 0.927 / 20


def constant_quantiser(tau=TAU, vref=1.0):
    law = model.DelayLaw.constant(tau)
    return model.Quantiser(0.0, 0.0, law, law, vref)


def sampled_pulse(k, tau, n):
    """DT pulse response of g L(s) = k2/s^2 + k1/s + k0 for an NRZ pulse from tau to 1 + tau."""
    if n == 1:
        return k.k0 + k.k1 * (1 - tau) + k.k2 * (1 - tau) ** 2 / 2
    return k.k1 + k.k2 * (n - tau - 0.5)


# loop filter

def test_ideal_filter_realises_the_plan_coefficients():
    filter_ = model.ideal_filter(TAU, vref=1.0, g=0.1)
    k = loop.ideal(TAU)
    assert filter_.coefficients(1.0) == pytest.approx((0.1 * k.k2, 0.1 * k.k1, 0.1 * k.k0), rel=1e-9)


def test_pulse_response_of_both_dacs_matches_the_sampled_loop():
    # a pulse of 1 V on d1 and d2 together is minus one DAC unit when vref = 1
    filter_ = model.ideal_filter(TAU, vref=1.0, g=0.1)
    k = loop.ideal(TAU)
    elapsed = np.arange(1, 8) - TAU
    both = identify.pulse_response(filter_, 1, elapsed) + identify.pulse_response(filter_, 2, elapsed)
    expected = [0.1 * sampled_pulse(k, TAU, n) for n in range(1, 8)]
    assert both == pytest.approx(expected, rel=2e-3)


def test_response_has_the_direct_path_of_rz():
    filter_ = model.LoopFilter(b_in=0.1, b1=0.1, b2=0.15, leak1=1e-3, leak2=2e-3, z=0.05, lag1=100, lag2=80)
    _, first, second = filter_.response(np.array([1e-6j, 10j]))
    # DAC2 into C2 and Rz: an integrator at low frequency, b2 z above the zero
    assert abs(second[0]) == pytest.approx(0.15 / 2e-3, rel=1e-3)
    assert abs(second[1]) == pytest.approx(abs(0.15 * (1 / (10j + 2e-3) + 0.05) * 80 / (10j + 80)), rel=1e-9)
    assert abs(first[1]) < abs(second[1])


# loop simulation

def test_bits_follow_a_dc_input():
    filter_ = model.ideal_filter(TAU, vref=1.0)
    for level in (0.3, -0.55):
        record = model.simulate(filter_, constant_quantiser(), 4096, [0.0], 0.0, [0.0], offset_input=level)
        # the DAC feeds back -v vref, so the bits' mean equals the input in DAC units
        assert np.mean(record.v[0, 256:]) == pytest.approx(level, abs=0.01)


def test_sampled_y_is_the_sum_of_the_dac_steps():
    # lags of 1e-5 periods, so that the ideal steps hold to a few microvolts
    filter_ = dataclasses.replace(model.ideal_filter(TAU, vref=1.0), lag1=1e5, lag2=2e5)
    k = loop.ideal(TAU)
    record = model.simulate(filter_, constant_quantiser(), 200, [0.0], 0.0, [0.0])
    v = record.v[0]

    def step(t):
        return 0.1 * (k.k0 + k.k1 * t + k.k2 * t * t / 2) if t > 0 else 0.0

    # the DACs start at +1 V (last decision -1) and step by -(v[m] - v[m-1]) at m + tau
    previous = np.concatenate([[-1.0], v[:-1]])
    expected = [step(n) - sum((v[m] - previous[m]) * step(n - m - TAU) for m in range(n)) for n in range(200)]
    assert record.y[0] == pytest.approx(expected, rel=1e-4, abs=1e-5)


def test_ideal_loop_ntf_near_fs4():
    filter_ = model.ideal_filter(TAU, vref=1.0)
    record = model.simulate(filter_, constant_quantiser(), 64 + 256, [1 / 256], 0.708, [0.0])
    ntf = spectrum.realised_ntf_db(record.v[0, 64:], record.y[0, 64:], 0.1)
    assert ntf == pytest.approx(6.08, abs=0.3)


def test_wrong_rz_moves_the_ntf():
    good = model.ideal_filter(TAU, vref=1.0)
    bad = dataclasses.replace(good, b2=good.b2 * 2)
    runs = [model.simulate(f, constant_quantiser(), 64 + 256, [1 / 256], 0.708, [0.0]) for f in (good, bad)]
    ntf = [spectrum.realised_ntf_db(r.v[0, 64:], r.y[0, 64:], 0.1) for r in runs]
    assert abs(ntf[1] - ntf[0]) > 1


def test_later_dac_edge_lowers_the_sndr():
    filter_ = model.ideal_filter(TAU, vref=1.0)
    results = []
    for tau in (TAU, 0.3):
        record = model.simulate(filter_, constant_quantiser(tau), 64 + 8192, [41 / 8192] * 4, 0.708,
                                [0.3, 1.9, 4.1, 2.7])
        results.append(np.mean([spectrum.sndr_db(record.v[i, 64:], 41) for i in range(4)]))
    assert results[1] < results[0] - 3


def test_comparator_threshold_moves_y_not_the_bits():
    law = model.DelayLaw.constant(TAU)
    filter_ = model.ideal_filter(TAU, vref=1.0)
    means = []
    for threshold in (0.0, 0.05):
        quantiser = model.Quantiser(threshold, threshold, law, law, 1.0)
        record = model.simulate(filter_, quantiser, 4096, [0.0], 0.0, [0.0], offset_input=0.2)
        assert np.mean(record.v[0, 256:]) == pytest.approx(0.2, abs=0.01)
        means.append(np.mean(record.y[0, 256:]))
    # the integrators hold y about the threshold
    assert means[1] - means[0] == pytest.approx(0.05, abs=0.01)


def bits_digest(bits):
    return hashlib.sha256(np.ascontiguousarray(bits, dtype=np.int8).tobytes()).hexdigest()[:16]


def test_simulate_keeps_the_records_of_the_two_stretch_code():
    # digests and samples from simulate as it was with two DACs and three fixed stretches
    filter_ = model.LoopFilter(b_in=0.0984, b1=0.0989, b2=0.1848, leak1=1.4e-4, leak2=1.2e-3, z=0.1019,
                               lag1=138.0, lag2=39.9)
    levels = (1e-4, 1e-2, 0.3)
    dac1 = model.DelayLaw(model.Edge(levels, (0.0830, 0.0827, 0.0826)), model.Edge(levels, (0.0832, 0.0828, 0.0827)))
    dac2 = model.DelayLaw(model.Edge(levels, (0.0836, 0.0833, 0.0832)), model.Edge(levels, (0.0831, 0.0834, 0.0834)))
    quantiser = model.Quantiser(6e-5, -4e-5, dac1, dac2, 1.0)

    noisy = model.simulate(filter_, quantiser, 2048, [11 / 2048, 41 / 2048, 73 / 2048], 0.708, [0.3, 1.9, 4.1],
                           noise_rms=2.2e-4, seeds=[11, 12, 13])
    assert bits_digest(noisy.v) == "f3cdafc3c2d8bade"
    assert noisy.y[:, [1, 100, 2047]] == pytest.approx(np.array([
        [-0.19508036453681044, -0.28934446706698225, 0.04830067750024014],
        [-0.1704399824413012, -0.05459902469836031, 0.28957355209813773],
        [-0.2411284931496287, 0.1718033601213904, -0.0668298146351195]]), rel=1e-12, abs=1e-15)

    start = np.array([[0.01, -0.02, 0.03, 0.05], [-0.04, 0.0, 0.02, -0.1]])
    jittered = model.simulate(filter_, quantiser, 1000, [23 / 1024, 97 / 1024], 0.5, [0.7, 2.2], noise_rms=2.2e-4,
                              jitter_rms=0.001, seeds=[5, 6], offset_input=0.01, initial_state=start)
    assert bits_digest(jittered.v) == "92b1b837fe1adc9e"
    assert jittered.y[:, [1, 500, 999]] == pytest.approx(np.array([
        [-0.1475175283180188, -0.1342591610314463, -0.16095104969927165],
        [0.2516776944637619, -0.24593025103535304, -0.12056797672535607]]), rel=1e-12, abs=1e-15)


def test_quantiser_takes_one_path_per_dac():
    law = model.DelayLaw.constant(TAU)
    quantiser = model.Quantiser(0.01, -0.01, law, law, law, 1.0)
    assert quantiser.dacs == (law, law, law) and quantiser.vref == 1.0
    assert model.Quantiser(0.01, -0.01, dacs=[law, law], vref=2.0) == model.Quantiser(0.01, -0.01, law, law, 2.0)
    with pytest.raises(ValueError):
        model.Quantiser(0.0, 0.0, law, law)
    with pytest.raises(ValueError, match="DAC paths"):
        model.simulate(model.ideal_filter(TAU), quantiser, 10, [0.01], 0.5, [0.0])


def test_seeds_must_match_the_tones():
    with pytest.raises(ValueError):
        model.simulate(model.ideal_filter(TAU), constant_quantiser(), 10, [0.01, 0.02], 0.5, [0, 0], seeds=[1])


def test_repeated_poles_are_refused():
    filter_ = model.LoopFilter(b_in=0.1, b1=0.1, b2=0.15, leak1=1e-3, leak2=1e-3, z=0.05, lag1=100, lag2=100)
    with pytest.raises(ValueError):
        model.simulate(filter_, constant_quantiser(), 10, [0.01], 0.5, [0])


# delay law

def test_edge_interpolates_in_log_level_and_extrapolates_regeneration():
    edge = model.Edge((1e-3, 1e-1), (0.05, 0.03))
    assert float(edge.delay(1e-2)) == pytest.approx(0.04)
    assert float(edge.delay(1e-4)) == pytest.approx(0.06)
    assert float(edge.delay(1.0)) == pytest.approx(0.03)


def test_delay_law_picks_the_direction():
    law = model.DelayLaw(model.Edge((1e-3, 1.0), (0.05, 0.04)), model.Edge((1e-3, 1.0), (0.07, 0.06)))
    assert law.delay(np.array([1e-3, 1e-3]), np.array([True, False])) == pytest.approx([0.05, 0.07])
    swapped = model.DelayLaw(law.falling, law.rising)
    assert swapped.delay(np.array([1e-3, 1e-3]), np.array([True, False])) == pytest.approx([0.07, 0.05])


def test_edge_refuses_unsorted_levels():
    with pytest.raises(ValueError):
        model.Edge((1e-2, 1e-3), (0.05, 0.04))


# sweeps

def test_sweep_figures():
    table = [(level, level + 80.0, level + 79.0) for level in (-80, -60, -40, -20, -10, -6)]
    table += [(-3, 74.0, 73.0), (-1, 70.0, 69.0), (0, 60.0, 55.0)]
    figures = modelbench.sweep_figures(list(reversed(table)))
    assert figures["peak_sndr_db"] == 74.0
    assert figures["peak_at_dbfs"] == -6 or figures["peak_at_dbfs"] == -3
    assert figures["dynamic_range_db"] == pytest.approx(80.0)
    assert figures["overload_dbfs"] == 0
    assert figures["overloaded_in_sweep"] == 1.0


def test_jitter_for_loss_interpolates():
    table = [(10, 64.0), (0, 66.0), (5, 65.5)]
    assert modelbench.jitter_for_loss(table, 1.0) == pytest.approx(5 + 0.5 / 1.5 * 5)
    with pytest.raises(ValueError):
        modelbench.jitter_for_loss([(0, 66.0), (5, 65.9)], 1.0)


def test_noise_per_period_gives_the_in_band_rms():
    sigma = identify.noise_per_period(30e-6, low=1e3, high=500e3, period=20e-9)
    rng = np.random.default_rng(1)
    samples = rng.normal(0.0, sigma, 2 ** 18)
    density = np.abs(np.fft.rfft(samples)) ** 2 * 2 * 20e-9 / len(samples)
    frequency = np.fft.rfftfreq(len(samples), 20e-9)
    band = (frequency >= 1e3) & (frequency <= 500e3)
    rms = math.sqrt(np.mean(density[band]) * (500e3 - 1e3))
    assert rms == pytest.approx(30e-6, rel=0.05)


def test_long_records_keep_the_tone_frequencies():
    record = modelbench.RECORD
    for tones in (modelbench.GRID, modelbench.EIGHT):
        assert modelbench.tone_bins(record, tones) == list(tones.bins)
        for short, long in zip(tones.bins, modelbench.tone_bins(4 * record, tones)):
            assert long % 2 == 1
            assert long / (4 * record) == pytest.approx(short / record, abs=1 / (4 * record))


# tone grid

def test_grid_covers_the_band_with_odd_bins():
    grid = modelbench.GRID
    frequency = np.array(grid.bins) / modelbench.RECORD * spectrum.FS
    assert len(grid.bins) >= 64
    assert all(m % 2 == 1 for m in grid.bins)
    assert len(set(grid.bins)) == len(grid.bins)
    assert frequency.min() == pytest.approx(20e3, abs=1e3)
    assert frequency.max() == pytest.approx(490e3, abs=2e3)
    assert max(np.diff(frequency)) < 2e3


def test_grid_phases_and_seeds_follow_the_index():
    grid = modelbench.GRID
    golden = (np.sqrt(5) - 1) / 2
    assert grid.phases[1] == pytest.approx(2 * np.pi * golden)
    assert grid.phases[2] == pytest.approx(2 * np.pi * (2 * golden - 1))
    assert all(0 <= phase < 2 * np.pi for phase in grid.phases)
    assert len(set(grid.seeds)) == len(grid.seeds)
    assert not set(grid.seeds) & set(modelbench.EIGHT.seeds)


def test_tones_refuse_unequal_lists():
    with pytest.raises(ValueError):
        modelbench.Tones((27, 29), (0.0,), (1, 2))
    joined = modelbench.Tones((27,), (0.5,), (1,)) + modelbench.Tones((29,), (1.5,), (2,))
    assert joined == modelbench.Tones((27, 29), (0.5, 1.5), (1, 2))


def test_grid_figures():
    # bins 41 and 301 lie below 250 kHz, 401 above it
    for bins, sndr in (((41, 301, 401), (66.0, 62.0, 70.0)), ((401, 301, 41), (70.0, 62.0, 66.0))):
        found = modelbench.grid_figures(sndr, bins)
        assert found["mean"] == pytest.approx(66.0)
        assert found["sem"] == pytest.approx(4.0 / np.sqrt(3))
        assert found["worst"] == 62.0
        assert found["worst_bin"] == 301
        assert found["low"] == pytest.approx(64.0)


def test_grid_figures_refuse_garbled_input():
    with pytest.raises(ValueError):
        modelbench.grid_figures([66.0, 65.0], [41, 119, 197])
    with pytest.raises(ValueError):
        modelbench.grid_figures([66.0, float("nan")], [41, 119])
    with pytest.raises(ValueError, match="below"):
        modelbench.grid_figures([66.0, 65.0], [401, 501])


# spectrum check

def test_initial_state_is_where_the_loop_starts():
    filter_ = model.ideal_filter(TAU, vref=1.0)
    rest = model.simulate(filter_, constant_quantiser(), 50, [41 / 8192], 0.7, [0.3])
    same = model.simulate(filter_, constant_quantiser(), 50, [41 / 8192], 0.7, [0.3], initial_state=np.zeros((1, 4)))
    assert np.array_equal(rest.y, same.y)
    moved = model.simulate(filter_, constant_quantiser(), 1, [41 / 8192], 0.0, [0.0],
                           initial_state=[[0.0, 0.0, 0.0, 0.02]])
    assert moved.y[0, 0] == pytest.approx(0.02, rel=1e-9)
    with pytest.raises(ValueError):
        model.simulate(filter_, constant_quantiser(), 10, [0.01, 0.02], 0.5, [0, 0], initial_state=np.zeros((1, 4)))


def test_state_change_over_one_period():
    filter_ = model.ideal_filter(TAU, vref=1.0)
    change = model.state_change(filter_, (0.0, 1.0, 0.0))
    # x1 ramps by b1 per period; w by the integral of x1, b1/2, less OTA1's 1 ns lag
    assert change[0] == pytest.approx(filter_.b1, rel=1e-5)
    assert change[2] == pytest.approx(filter_.b1 / 2, rel=1e-2)
    second = model.state_change(filter_, (0.0, 0.0, 2.0))
    assert second[0] == 0
    assert second[2] == pytest.approx(2 * filter_.b2, rel=1e-5)


def test_spectrum_check_seeds_move_only_the_start():
    filter_, quantiser = modelbench.ideal_loop(1.0)
    noisy = modelbench.Corner(filter_, quantiser, 1e-3, {}, "")
    found, record = modelbench.spectrum_check(noisy, 1.0, bins=(41, 23), seeds=(201, 202))
    assert sorted(found) == [23, 41]
    assert record.v.shape == (4, modelbench.CHECK_SETTLE + modelbench.CHECK_RECORD)

    # the corner's 1 mV rms of noise is left out, and each seed gives its own start
    quiet = modelbench.Corner(filter_, quantiser, 0.0, {}, "")
    again, _ = modelbench.spectrum_check(quiet, 1.0, bins=(41,), seeds=(202, 201))
    assert again[41]["sndr_db"] == [found[41]["sndr_db"][1], found[41]["sndr_db"][0]]
    assert found[41]["sndr_db"][0] != found[41]["sndr_db"][1]
    for case in found.values():
        assert all(55 < value < 75 for value in case["sndr_db"])
        # the NTF's zero pair at 289 kHz holds the floor below 100 kHz near -88 dBc per bin
        assert all(-95 < value < -82 for value in case["floor_dbc"])
