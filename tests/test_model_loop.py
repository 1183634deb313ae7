"""Loop equations of model/loop_equations.py against answers worked by hand."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_equations as loop  # noqa: E402

# R1-C1 alone: G = Icp KVCO (1 + s R1 C1) / (N C1 s^2). With K = Icp KVCO / (N C1) and tau = R1 C1, |G| = 1 at
# w^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2, and PM = atan(w tau), less w Tref / 2 for the sampling delay.
# Icp 1 mA, KVCO 1 GHz/V, N 10, C1 100 pF, R1 1 kohm: K = 1e15, tau = 100 ns, w = 1.004939e8 rad/s (15.994 MHz),
# PM 84.32 deg without the delay, 72.80 deg with it.
ZERO_ONLY = loop.Filter(r1=1e3, c1=100e-12, c2=0.0, r3=0.0, c3=0.0)


def hand_case():
    k, tau = 1e-3 * 1e9 / (10 * 100e-12), 1e3 * 100e-12
    w = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    return w, math.degrees(math.atan(w * tau))


def test_hand_case_without_delay():
    w, pm = hand_case()
    bw, margin = loop.bandwidth_margin(loop.Loop(1e-3, 1e9, 10, ZERO_ONLY, sampling_delay=False))
    assert bw == pytest.approx(w / (2 * math.pi), rel=1e-6)
    assert bw == pytest.approx(15.994e6, rel=1e-4)
    assert margin == pytest.approx(pm, abs=1e-4)
    assert margin == pytest.approx(84.32, abs=0.01)


def test_sampling_delay_costs_phase():
    w, pm = hand_case()
    bw, margin = loop.bandwidth_margin(loop.Loop(1e-3, 1e9, 10, ZERO_ONLY))
    assert bw == pytest.approx(w / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(pm - math.degrees(w * 2e-9), abs=1e-4)
    assert margin == pytest.approx(72.80, abs=0.01)


def test_phase_detector_gain_is_icp_over_two_pi():
    # |G| far below the zero is Icp KVCO / (N C1 w^2): no stray 2 pi either way
    lp = loop.Loop(1e-3, 1e9, 10, ZERO_ONLY, sampling_delay=False)
    w = 1e5
    assert abs(lp.open_loop(1j * w)) == pytest.approx(1e-3 * 1e9 / (10 * 100e-12 * w * w), rel=1e-4)


def test_doubling_n_halves_the_gain():
    a = loop.Loop(1e-3, 1e9, 10, ZERO_ONLY)
    b = loop.Loop(1e-3, 1e9, 20, ZERO_ONLY)
    assert abs(a.open_loop(2e6j)) == pytest.approx(2 * abs(b.open_loop(2e6j)), rel=1e-9)


def test_filter_impedance_by_hand():
    # R1 1k, C1 100p, C2 5p, R3 2k, C3 1p at 10 MHz, summed by hand as admittances
    f = loop.Filter(r1=1e3, c1=100e-12, c2=5e-12, r3=2e3, c3=1e-12)
    s = 2j * math.pi * 10e6
    y1 = 1 / (1e3 + 1 / (s * 100e-12))
    y3 = 1 / (2e3 + 1 / (s * 1e-12))
    z = 1 / (y1 + s * 5e-12 + y3) * (1 / (s * 1e-12)) / (2e3 + 1 / (s * 1e-12))
    assert f.impedance(s) == pytest.approx(z, rel=1e-12)
    # the VCO port adds to C3
    g = loop.Filter(r1=1e3, c1=100e-12, c2=5e-12, r3=2e3, c3=0.6e-12, cport=0.4e-12)
    assert g.impedance(s) == pytest.approx(z, rel=1e-12)


def test_corner_spread_scales_r_and_c():
    f = loop.Filter.at_corner(1.1, 0.9, cport=50e-15)
    assert (f.r1, f.r3) == pytest.approx((913.0, 1210.0))
    assert (f.c1, f.c2, f.c3) == pytest.approx((108e-12, 3.6e-12, 0.72e-12))
    assert f.cport == 50e-15


def test_third_pole_and_delay_lower_the_margin():
    # sign checks: the third pole and the delay each take phase, the zero gives it
    base = loop.Loop(60e-6 * 16, 1.05e9, 16, loop.Filter(cport=100e-15))
    _, pm = loop.bandwidth_margin(base)
    _, pm_nodelay = loop.bandwidth_margin(loop.Loop(60e-6 * 16, 1.05e9, 16, loop.Filter(cport=100e-15),
                                                    sampling_delay=False))
    _, pm_bigport = loop.bandwidth_margin(loop.Loop(60e-6 * 16, 1.05e9, 16, loop.Filter(cport=2e-12)))
    assert pm_nodelay > pm > pm_bigport
    assert 0 < pm_nodelay - pm < 10


def test_design_centre():
    # the plan's first cut: I_u 60 uA, KVCO 1.05 GHz/V, tt passives, about 8 MHz and 59 degrees
    bw, pm = loop.bandwidth_margin(loop.Loop(60e-6 * 16, 1.05e9, 16, loop.Filter(cport=100e-15)))
    assert 7.0e6 < bw < 9.5e6
    assert 54 < pm < 64


def test_closed_loop_3db_above_unity_gain():
    lp = loop.Loop(60e-6 * 16, 1.05e9, 16, loop.Filter(cport=100e-15))
    bw, _ = loop.bandwidth_margin(lp)
    f3 = loop.closed_loop_3db(lp)
    assert abs(lp.closed_loop(2j * math.pi * f3)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert bw < f3 < 3 * bw


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.unity_gain(loop.Loop(1e-15, 1.0, 16))


def test_divider_latency_costs_phase_not_gain():
    # 100 ps at the hand case's 15.994 MHz crossing: 0.576 degrees, on top of the sampling delay's 11.52
    w, pm = hand_case()
    bw, margin = loop.bandwidth_margin(loop.Loop(1e-3, 1e9, 10, ZERO_ONLY, sampling_delay=False, latency=100e-12))
    assert bw == pytest.approx(w / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(pm - math.degrees(w * 100e-12), abs=1e-4)
    assert margin == pytest.approx(83.74, abs=0.01)
    _, both = loop.bandwidth_margin(loop.Loop(1e-3, 1e9, 10, ZERO_ONLY, latency=100e-12))
    assert both == pytest.approx(72.80 - 0.576, abs=0.01)
    lp = loop.Loop(1e-3, 1e9, 10, ZERO_ONLY, latency=100e-12)
    assert lp.phase_deg(w) == pytest.approx(math.degrees(__import__("cmath").phase(lp.open_loop(1j * w))), abs=1e-6)
