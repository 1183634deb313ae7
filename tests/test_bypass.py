"""Pulse-width measurements of the bypass bench on waveforms with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import bypass  # noqa: E402

VDD = 0.7
CASES = ROOT / "tests/cases"


def wave(points, step=0.5e-12):
    """A piecewise-linear waveform through (t, v) points, sampled every step."""
    t = np.arange(points[0][0], points[-1][0] + step / 2, step)
    return list(t), list(np.interp(t, [p[0] for p in points], [p[1] for p in points]))


def clock(period, high, n, edge=10e-12, t0=50e-12):
    """n cycles of a clock with linear edges, high for `high` between its vdd/2 crossings."""
    pts = [(0.0, 0.0)]
    for k in range(n):
        r = t0 + k * period
        pts += [(r - edge / 2, 0.0), (r + edge / 2, VDD), (r + high - edge / 2, VDD), (r + high + edge / 2, 0.0)]
    pts.append((t0 + n * period, 0.0))
    return wave(pts)


# PULSE WIDTHS
def test_a_4ghz_clock_has_125ps_pulses():
    t, y = clock(250e-12, 125e-12, 6)
    pl = bypass.pulses(t, y, VDD, 0.0)
    assert len(pl) == 11
    assert all(p[1] == pytest.approx(125e-12, abs=0.05e-12) for p in pl)
    assert [p[2] for p in pl[:3]] == ["H", "L", "H"]


def test_high_and_low_widths_are_told_apart():
    t, y = clock(250e-12, 100e-12, 4)
    pl = bypass.pulses(t, y, VDD, 0.0)
    highs = [p[1] for p in pl if p[2] == "H"]
    lows = [p[1] for p in pl if p[2] == "L"]
    assert highs == pytest.approx([100e-12] * 4, abs=0.05e-12)
    assert lows == pytest.approx([150e-12] * 3, abs=0.05e-12)


def test_a_clipped_pulse_is_the_narrowest():
    pts = [(0, 0), (95e-12, 0), (105e-12, VDD), (220e-12, VDD), (230e-12, 0), (345e-12, 0), (355e-12, VDD),
           (400e-12, VDD), (410e-12, 0), (600e-12, 0)]
    t, y = wave(pts)
    pl = bypass.pulses(t, y, VDD, 0.0)
    assert bypass.narrowest(pl, []) == pytest.approx(55e-12, abs=0.05e-12)


def test_pulses_before_t0_are_ignored():
    pts = [(0, 0), (10e-12, VDD), (40e-12, VDD), (50e-12, 0), (300e-12, 0), (310e-12, VDD), (500e-12, VDD),
           (510e-12, 0), (700e-12, 0)]
    t, y = wave(pts)
    assert bypass.narrowest(bypass.pulses(t, y, VDD, 100e-12), []) == pytest.approx(200e-12, abs=0.05e-12)


# RUNTS
def test_a_runt_that_never_crosses_mid_rail_is_counted_with_its_width():
    # from low, up to 0.3 V (above the 20 % band, below vdd/2) and back: left the band 0.14 V for 20 ps
    pts = [(0, 0), (100e-12, 0), (120e-12, 0.3), (140e-12, 0), (300e-12, 0)]
    t, y = wave(pts)
    assert bypass.pulses(t, y, VDD, 0.0) == []
    rn = bypass.runts(t, y, VDD, 0.0)
    assert len(rn) == 1 and rn[0][2] == "H"
    # read on the samples (0.5 ps apart), not interpolated
    assert rn[0][1] == pytest.approx((140e-12 - 0.14 / 0.3 * 20e-12) - (100e-12 + 0.14 / 0.3 * 20e-12), abs=0.6e-12)


def test_a_dip_from_high_is_a_low_runt():
    pts = [(0, VDD), (100e-12, VDD), (110e-12, 0.4), (120e-12, VDD), (300e-12, VDD)]
    t, y = wave(pts)
    rn = bypass.runts(t, y, VDD, 0.0)
    assert len(rn) == 1 and rn[0][2] == "L"
    assert bypass.narrowest([], rn) == rn[0][1]


def test_full_swings_are_not_runts():
    t, y = clock(250e-12, 125e-12, 4)
    assert bypass.runts(t, y, VDD, 0.0) == []


# WORST PICKS, IN BOTH ORDERS
@pytest.mark.parametrize("widths", [[125e-12, 60e-12, 90e-12], [90e-12, 125e-12, 60e-12]])
def test_narrowest_of_unequal_pulses(widths):
    pl = [(k * 1e-9, w, "H") for k, w in enumerate(widths)]
    assert bypass.narrowest(pl, []) == 60e-12


@pytest.mark.parametrize("pl, rn", [([(0, 80e-12, "H")], [(1e-9, 30e-12, "L")]),
                                    ([(0, 30e-12, "H")], [(1e-9, 80e-12, "L")])])
def test_narrowest_over_pulses_and_runts(pl, rn):
    assert bypass.narrowest(pl, rn) == 30e-12


def test_no_pulse_fails():
    with pytest.raises(bypass.BenchError):
        bypass.narrowest([], [])


@pytest.mark.parametrize("duties, expected", [([49.0, 53.0, 48.0], 53.0), ([53.0, 48.0, 49.0], 53.0),
                                              ([46.0, 52.0], 46.0), ([52.0, 46.0], 46.0)])
def test_duty_furthest_from_half(duties, expected):
    assert bypass.furthest_from_half(duties) == expected


def test_duty_of_a_clock():
    pl = [(0, 130e-12, "H"), (0, 120e-12, "L")] * 3
    assert bypass.duty(pl, 250e-12) == pytest.approx(52.0)
    pl = [(0, 120e-12, "H"), (0, 130e-12, "L")] * 3
    assert bypass.duty(pl, 250e-12) == pytest.approx(48.0)


# PHASE COVERAGE
@pytest.mark.parametrize("phases", [[0.0, 10e-12, 30e-12], [30e-12, 0.0, 10e-12]])
def test_largest_gap_wraps_round_the_period(phases):
    assert bypass.gap(phases, 40e-12) == pytest.approx(20e-12)
    assert bypass.gap(phases, 60e-12) == pytest.approx(30e-12)


def test_no_phases_is_an_infinite_gap():
    assert math.isinf(bypass.gap([], 250e-12))


# WAVEFORM FILES
def test_a_good_file_reads():
    t, cols = bypass.load_wave(CASES / "bypass_wave_ok.dat")
    assert t == [0.0, 1e-12, 2e-12] and cols[1] == [0.0, 0.0, 0.35]


@pytest.mark.parametrize("name", ["bypass_wave_garbled.dat", "bypass_wave_short_line.dat"])
def test_a_garbled_file_fails(name):
    with pytest.raises(bypass.BenchError):
        bypass.load_wave(CASES / name)


def test_a_missing_file_fails():
    with pytest.raises(OSError):
        bypass.load_wave(CASES / "bypass_no_such_file.dat")


def test_seed_lists():
    assert bypass.seed_list("1-8") == list(range(1, 9))
    assert bypass.seed_list("1,3-4") == [1, 3, 4]
