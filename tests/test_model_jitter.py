"""Noise transfer of model/jitter.py against a nodal solve and integrals worked by hand."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import jitter  # noqa: E402
import loop_equations as loop  # noqa: E402


def nodal(filt, s, i_cp, vn1, vn3):
    """Nodes nz (C1), vcp, vctrl; sources in series with R1 and R3, solved as a matrix."""
    c3t = filt.c3 + filt.cport
    g1, g3 = 1 / filt.r1, 1 / filt.r3
    a = np.array([[g1 + s * filt.c1, -g1, 0],
                  [-g1, g1 + s * filt.c2 + g3, -g3],
                  [0, -g3, g3 + s * c3t]], complex)
    b = np.array([-vn1 * g1, i_cp + vn1 * g1 + vn3 * g3, -vn3 * g3], complex)
    return np.linalg.solve(a, b)[2]


@pytest.mark.parametrize("f", [1e5, 8e6, 3e8])
def test_filter_responses_match_a_nodal_solve(f):
    filt = loop.Filter(cport=60e-15)
    s = 2j * math.pi * f
    pump, r1, r3 = jitter.filter_responses(filt, s)
    assert pump == pytest.approx(nodal(filt, s, 1, 0, 0), rel=1e-9)
    assert abs(r1) == pytest.approx(abs(nodal(filt, s, 0, 1, 0)), rel=1e-9)
    assert abs(r3) == pytest.approx(abs(nodal(filt, s, 0, 0, 1)), rel=1e-9)


def test_flat_psd_integrates_by_hand():
    f = jitter.frequencies()
    psd = np.full_like(f, 1e-14)
    expected = math.sqrt(1e-14 * (100e6 - 20e3)) / (2 * math.pi * 4e9) * 1e12
    assert jitter.jitter_ps(psd, f, 4e9) == pytest.approx(expected, rel=1e-3)


def test_reference_follows_n_squared_inside_the_loop():
    lp = loop.Loop(60e-6 * 16, 1e9, 16, loop.Filter(cport=60e-15))
    f = np.array([20e3])
    psd = jitter.output_phase_psd(lp, 25, np.array([0.0]), f)
    assert psd["reference"][0] == pytest.approx(2e-15 * 256, rel=1e-3)
    assert psd["pump_bias"][0] == 0.0


def test_resistor_noise_grows_with_temperature_and_r():
    lp = loop.Loop(60e-6 * 16, 1e9, 16, loop.Filter(cport=60e-15))
    flat = lambda x: 0.0  # noqa: E731
    cold, _ = jitter.budget(lp, -40, flat, 4e9)
    hot, _ = jitter.budget(lp, 125, flat, 4e9)
    assert hot["r1"] / cold["r1"] == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-6)


def test_ring_psd_by_hand():
    f = np.array([1e5, 1e6, 1e7])
    nf = np.array([1e4, 1e6, 1e8, 1e9])
    white = np.full(4, 1e-22)
    pink = white + np.array([1e-18, 1e-20, 0.0, 0.0])
    phases = np.arange(8) / 8
    flat = [(x, nf, pink) for x in phases]
    # the same sensitivity at every phase: the whole noise counts, on each of the 8 nodes
    s = 2e13
    got = jitter.ring_psd(phases, np.full(8, s), flat, f)
    want = 8 * s * s * np.interp(np.log(f), np.log(nf), pink) / (2 * math.pi * f) ** 2
    assert got == pytest.approx(want, rel=1e-9)
    # a sensitivity that changes sign half way through the cycle: flicker cancels, white noise does not
    alt = jitter.ring_psd(phases, np.array([s, s, s, s, -s, -s, -s, -s]), flat, f)
    assert alt == pytest.approx(8 * s * s * 1e-22 / (2 * math.pi * f) ** 2, rel=1e-6)
    assert jitter.ring_psd(phases, np.full(8, s), [(x, nf, white) for x in phases], f) == pytest.approx(alt, rel=1e-6)
