import dataclasses
import math

import numpy as np
import pytest

from kemdelta import identify, loop, model, modelbench, spectrum

TAU = 1.681 / 20


def constant_quantiser(tau=TAU, vref=1.0):
    law = model.DelayLaw.constant(tau)
    return model.Quantiser(0.0, 0.0, law, law, law, vref)


def fast_filter():
    # lags of 1e-5 periods or less, so that the near-ideal OTAs add only microvolts
    return dataclasses.replace(model.ideal_filter3(TAU), lag1=1e5, lag2=2e5, lag3=3e5)


# loop filter

def test_ideal_pulse_response_is_the_designs():
    _, design = loop.third_order(TAU)
    filter_ = model.ideal_filter3(TAU)
    elapsed = np.arange(1, 11) - TAU
    together = sum(identify.pulse_response(filter_, column, elapsed) for column in (1, 2, 3))
    assert together == pytest.approx(design.sampled_pulse(TAU, 10), rel=2e-3)
    separate = identify.pulse_responses(filter_, (1, 2, 3), elapsed)
    assert sum(separate) == pytest.approx(together, rel=1e-9)


def test_response_matches_the_state_space_form():
    filter_ = model.LoopFilter3(b_in=0.1, b1=0.14, b2=0.22, b3=0.26, c21=0.288, c32=0.4, r=0.006, z=0.09,
                                leak1=2e-4, leak2=8e-4, leak3=4e-4, lag1=60.0, lag2=70.0, lag3=45.0)
    a, b, c = filter_.matrices()
    s = np.array([1e-5j, 0.0487j, 0.3j, 3j])
    found = filter_.response(s)
    for column in range(4):
        expected = [c @ np.linalg.solve(x * np.eye(6) - a, b[:, column]) for x in s]
        assert found[column] == pytest.approx(np.array(expected), rel=1e-9)
    # y subtracts from the second summing node, so DAC3's gain at DC is b3 leak2 / (r c32)
    low = filter_.response(np.array([1e-9j]))[3][0]
    assert low.real == pytest.approx(0.26 * 8e-4 / (0.006 * 0.4), rel=1e-3)


def test_sampled_y_is_the_sum_of_the_designs_dac_steps():
    _, design = loop.third_order(TAU)
    step = np.concatenate([[0.0], np.cumsum(design.sampled_pulse(TAU, 80))])
    step_from_zero = np.concatenate([[0.0], np.cumsum(design.sampled_pulse(0.0, 80))])
    record = model.simulate(fast_filter(), constant_quantiser(), 80, [0.0], 0.0, [0.0])
    v = record.v[0]

    # the DACs sit at +1 V from the first instant (last decision -1), then step by -(v[m] - v[m-1]) at m + tau
    previous = np.concatenate([[-1.0], v[:-1]])
    expected = [step_from_zero[n] - sum((v[m] - previous[m]) * step[n - m] for m in range(n)) for n in range(80)]
    assert record.y[0] == pytest.approx(expected, rel=1e-4, abs=1e-5)


def test_ideal_loop_gives_the_plans_sndr():
    # four tones of a 16384-cycle record at -3 dBFS, 6 dB below the DAC level: the plan's 81 dB
    bins = (13, 41, 79, 127)
    record = model.simulate(model.ideal_filter3(TAU), constant_quantiser(), 256 + 16384, [m / 16384 for m in bins],
                            modelbench.AMPLITUDE, [0.3, 1.9, 4.1, 2.7])
    sndr = [spectrum.sndr_db(record.v[k, 256:], m) for k, m in enumerate(bins)]
    assert np.mean(sndr) == pytest.approx(81.0, abs=1.5)


def test_design_gain_of_the_ntf():
    assert modelbench.ntf_gain(modelbench.MODES[3]) == pytest.approx(0.2664, abs=2e-4)
    assert modelbench.ntf_gain(modelbench.MODES[2]) == modelbench.NTF_G


# clamps and swing

OVERLOAD = dict(cycles=300, tones=[1 / 512], amplitude=10 ** (3 / 20), phases=[0.0])


def run(filter_, **options):
    return model.simulate(filter_, constant_quantiser(), OVERLOAD["cycles"], OVERLOAD["tones"], OVERLOAD["amplitude"],
                          OVERLOAD["phases"], **options)


def test_clamps_hold_x2_and_y_at_their_levels():
    filter_ = model.ideal_filter3(TAU)
    free = run(filter_, swing=("x2", "y"))
    assert free.swing["x2"] > 1.0 and free.swing["y"] > 1.0

    # each clamp acts on its own in the overload, each holding its state at its level
    for clamps in (model.Clamps(x2=0.7, y=1.4), model.Clamps(x2=1.4, y=0.55)):
        held = run(filter_, clamps=clamps, swing=("x2", "y"))
        for name in ("x2", "y"):
            level = getattr(clamps, name)
            assert held.swing[name] <= level * (1 + 1e-9)
            if level < 1:
                assert held.swing[name] == pytest.approx(level, rel=1e-9)
        assert np.abs(held.y).max() <= clamps.y * (1 + 1e-9)
        assert held.clamped > 10


def test_clamps_act_alike_whether_or_not_every_period_is_sub_stepped(monkeypatch):
    filter_ = model.ideal_filter3(TAU)
    clamps = model.Clamps(x2=0.8, y=0.6)
    usual = run(filter_, clamps=clamps, swing=("x1", "x2", "y"))
    monkeypatch.setattr(model, "NEAR", 0.0)
    everywhere = run(filter_, clamps=clamps, swing=("x1", "x2", "y"))
    # the sub-steps' rounding moves y by well under a microvolt
    assert np.array_equal(usual.v, everywhere.v)
    assert usual.y == pytest.approx(everywhere.y, abs=1e-6)
    assert usual.clamped == everywhere.clamped
    assert usual.swing == pytest.approx(everywhere.swing, abs=1e-6)


def test_a_clamp_that_never_acts_changes_nothing():
    filter_ = model.ideal_filter3(TAU)
    tones = [41 / 8192, 301 / 8192]
    plain = model.simulate(filter_, constant_quantiser(), 2000, tones, 0.708, [0.3, 1.9], noise_rms=2e-4)
    clamped = model.simulate(filter_, constant_quantiser(), 2000, tones, 0.708, [0.3, 1.9], noise_rms=2e-4,
                             clamps=model.Clamps(x2=1.4, y=1.4))
    assert np.array_equal(plain.v, clamped.v) and np.array_equal(plain.y, clamped.y)
    assert clamped.clamped == 0


def test_second_order_filter_has_no_clamps():
    with pytest.raises(ValueError, match="no clamps"):
        model.simulate(model.ideal_filter(TAU), model.Quantiser(0.0, 0.0, *constant_quantiser().dacs[:2], 1.0), 10,
                       [0.01], 0.5, [0.0], clamps=model.Clamps(1.0, 1.0))


def test_swing_covers_the_sampled_values_and_the_sub_steps(monkeypatch):
    filter_ = model.ideal_filter3(TAU)
    tones = [41 / 8192, 301 / 8192]
    record = model.simulate(filter_, constant_quantiser(), 3000, tones, 1.0, [0.3, 1.9], swing=("y",))
    sampled = np.abs(record.y).max()
    assert sampled <= record.swing["y"] < 1.2 * sampled
    monkeypatch.setattr(model, "NEAR", 0.0)
    again = model.simulate(filter_, constant_quantiser(), 3000, tones, 1.0, [0.3, 1.9], swing=("y",))
    assert again.swing["y"] == pytest.approx(record.swing["y"], rel=1e-9)


def test_final_state_continues_the_run():
    filter_ = model.ideal_filter3(TAU)
    whole = model.simulate(filter_, constant_quantiser(), 200, [1 / 512], 0.7, [0.4])
    first = model.simulate(filter_, constant_quantiser(), 120, [1 / 512], 0.7, [0.4])
    rest = model.simulate(filter_, constant_quantiser(), 80, [1 / 512], 0.7, [0.4 + 2 * math.pi * 120 / 512],
                          initial_state=first.state, initial_decision=first.v[:, -1])
    assert np.array_equal(whole.v[0], np.concatenate([first.v[0], rest.v[0]]))
    assert rest.y[0] == pytest.approx(whole.y[0, 120:], abs=1e-9)


# model bench

def test_recovery_count():
    assert modelbench.recovery_count([0.6, 0.2, -0.7, 0.1, 0.1], 0.5) == 3
    assert modelbench.recovery_count([0.1, -0.2], 0.5) == 0
    assert modelbench.recovery_count([-0.6, 0.1], 0.5) == 1


def test_clamps_shorten_the_ideal_loops_overload_recovery():
    filter_, quantiser = modelbench.ideal_loop(1.0, modelbench.MODES[3])
    corner = modelbench.Corner(filter_, quantiser, 0.0, {}, "", model.Clamps(x2=1.2, y=0.9))
    clamped = modelbench.recovery(corner, 1.0, corner.clamps)
    assert 0 < clamped < 20


def test_mode_is_parsed():
    assert modelbench.main(["rows", "--mode", "3"], environ={}) == 1
    assert modelbench.main(["jitter", "--mode=3"], environ={}) == 1
    assert modelbench.main(["rows", "--mode", "4"], environ={}) == 2
    assert modelbench.main(["rows", "--mode"], environ={}) == 2


def test_configuration_repeats_the_models_gain_and_bound():
    # the ntf and recovery benches' post lines must carry the numbers the model bench uses
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "signoff/kemdelta3.toml").read_text()
    gain = float(re.search(r"post ntf .*--g ([0-9.]+)", text)[1])
    bound = float(re.search(r"post recovery .*--bound ([0-9.]+)", text)[1])
    step = int(re.search(r"post recovery .*--settle ([0-9]+)", text)[1])
    after = int(re.search(r"post recovery .*--cycles ([0-9]+)", text)[1])
    assert gain == pytest.approx(modelbench.ntf_gain(modelbench.MODES[3]), abs=1e-4)
    assert bound == modelbench.RECOVERY_BOUND
    assert (step, after) == (modelbench.OVERLOAD_CYCLES, modelbench.RECOVERY_CYCLES)
