import numpy as np
import pytest

from kemdelta import loop


def sampled_pulse_response(k, tau, samples=6):
    """Samples n = 1.. of L(s) driven by one NRZ pulse from tau to 1 + tau (T = 1)."""
    values = []
    for n in range(1, samples + 1):
        single = min(max(n - tau, 0), 1)
        double = (n - tau) ** 2 / 2 if n < 1 + tau else n - tau - 0.5
        direct = 1.0 if tau <= n < 1 + tau else 0.0
        values.append(k.k2 * double + k.k1 * single + k.k0 * direct)
    return values


@pytest.mark.parametrize("tau", [0.0, 0.035, 0.05, 0.1, 0.3])
def test_ideal_coefficients_give_the_second_order_ntf(tau):
    # (1 - NTF)/NTF = (2 z^-1 - z^-2)/(1 - z^-1)^2 has the pulse response n + 1
    assert sampled_pulse_response(loop.ideal(tau), tau) == pytest.approx([n + 1 for n in range(1, 7)], abs=1e-12)


def test_a_wrong_direct_path_is_seen():
    k = loop.ideal(0.05)
    wrong = loop.Coefficients(k.k2, k.k1, 2 * k.k0)
    assert sampled_pulse_response(wrong, 0.05)[0] == pytest.approx(2 + k.k0)


def test_plan_values_at_one_nanosecond():
    # the plan's first cut: 1 ns of delay gives Rz = 407 Ohm and Rd2 = 53.4 kOhm
    rz, rd2 = loop.rz_and_rd2(0.05)
    assert rz == pytest.approx(407, abs=1)
    assert rd2 == pytest.approx(53.4e3, rel=1e-3)


@pytest.mark.parametrize("tau", [0.02, 0.035, 0.05, 0.08])
def test_elements_realise_g_times_the_ideal_loop(tau):
    g, rin, c1, r21, c2, period = 0.10, 20e3, 4.0e-12, 20e3, 2.5e-12, 20e-9
    rz, rd2 = loop.rz_and_rd2(tau, g, rin, c1, r21, c2, period)
    a1 = period / (rin * c1)
    k = loop.ideal(tau)
    assert a1 * rz / r21 + period / (rd2 * c2) == pytest.approx(g * k.k1, rel=1e-9)
    assert rz / rd2 == pytest.approx(g * k.k0, rel=1e-9)


def test_rz_grows_with_the_delay():
    shorter, _ = loop.rz_and_rd2(0.03)
    longer, _ = loop.rz_and_rd2(0.06)
    assert longer > 1.9 * shorter


def test_refuses_an_unrealisable_gain():
    with pytest.raises(ValueError):
        loop.rz_and_rd2(0.05, g=0.2)
    with pytest.raises(ValueError):
        loop.ideal(1.5)


@pytest.mark.parametrize("tau", [0.0, 0.046, 0.1])
@pytest.mark.parametrize("pole", [0.1, 0.15, 0.3])
def test_pole_coefficients_give_the_ntf_with_poles(tau, pole):
    # (1 - NTF)/NTF = ((2 - 2p) z^-1 + (p^2 - 1) z^-2)/(1 - z^-1)^2 has the pulse response
    # (2 - 2p) n + (p^2 - 1)(n - 1)
    expected = [(2 - 2 * pole) * n + (pole ** 2 - 1) * (n - 1) for n in range(1, 7)]
    assert sampled_pulse_response(loop.ideal(tau, pole), tau) == pytest.approx(expected, abs=1e-12)


def test_pole_lowers_the_out_of_band_gain_and_keeps_the_first_integrators():
    assert loop.out_of_band_gain(0.0) == 4
    assert loop.out_of_band_gain(0.15) == pytest.approx(3.02, abs=0.01)
    tau, g, rin, c1, r21, c2, period = 0.046, 0.10, 20e3, 4.0e-12, 20e3, 2.5e-12, 20e-9
    rz, rd2 = loop.rz_and_rd2(tau, g, rin, c1, r21, c2, period, pole=0.15)
    k = loop.ideal(tau, 0.15)
    a1 = period / (rin * c1)
    gain = a1 * period / (r21 * c2) / k.k2
    assert a1 * rz / r21 + period / (rd2 * c2) == pytest.approx(gain * k.k1, rel=1e-9)
    assert rz / rd2 == pytest.approx(gain * k.k0, rel=1e-9)
    assert rd2 < loop.rz_and_rd2(tau)[1]


# second-order loop with the resonator

@pytest.mark.parametrize("tau", [0.0, 0.046, 0.084])
def test_second_order_without_zero_pair_is_the_ideal_loop(tau):
    g, design = loop.second_order(tau, 0.15, theta=0.0)
    k = loop.ideal(tau, 0.15)
    assert g == pytest.approx(0.10 / k.k2, rel=1e-9)
    assert design.r == 0
    assert (design.b1, design.b1 * design.z + design.b2, design.b2 * design.z) == pytest.approx(
        (g * k.k2, g * k.k1, g * k.k0), rel=1e-7)


def test_second_order_pulse_response_is_the_discrete_loop():
    # (D - N)/N with N = 1 - 2 cos(theta) z^-1 + z^-2 rings at theta, so its samples are not the
    # straight line of the zero-free loop. Rz damps the resonator a little, so the match drifts
    # apart slowly.
    tau = 1.681 / 20
    g, design = loop.second_order(tau, 0.15)
    target = np.array(loop.discrete_loop2(21, 0.15)[1:])
    assert design.sampled_pulse(tau, 8) == pytest.approx(g * target[:8], rel=1e-4)
    assert design.sampled_pulse(tau, 20) == pytest.approx(g * target, rel=1e-3)
    flat = np.array(loop.discrete_loop2(21, 0.15, theta=0.0)[1:])
    assert abs(target[-1] - flat[-1]) > 0.05 * flat[-1]


def test_second_order_elements():
    # Rres sets the zero pair at fb/sqrt(3), about 289 kHz, through r a21 = theta^2
    found = loop.elements2(1.681 / 20, 0.15)
    assert loop.THETA2 * 50e6 / (2 * np.pi) == pytest.approx(288.7e3, rel=1e-3)
    assert found["rres"] == pytest.approx(1.52e6, rel=2e-3)
    assert found["rz"] == pytest.approx(691, abs=1)
    assert found["rd2"] == pytest.approx(43.2e3, rel=1e-3)
    assert found["rin"] == 25e3
    assert loop.elements2(1.681 / 20, 0.15, theta=0.0)["rres"] == float("inf")
