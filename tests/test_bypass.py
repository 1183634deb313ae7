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


def test_half_the_frequency_doubles_the_pulses():
    t, y = clock(500e-12, 250e-12, 4)
    pl = bypass.pulses(t, y, VDD, 0.0)
    assert all(p[1] == pytest.approx(250e-12, abs=0.05e-12) for p in pl)


def test_an_inverted_clock_swaps_high_and_low():
    t, y = clock(250e-12, 100e-12, 4)
    pl = bypass.pulses(t, [VDD - v for v in y], VDD, 0.0)
    assert [p[2] for p in pl[:2]] == ["L", "H"]
    assert pl[0][1] == pytest.approx(100e-12, abs=0.05e-12) and pl[1][1] == pytest.approx(150e-12, abs=0.05e-12)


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


@pytest.mark.parametrize("phases", [[5e-12, 100e-12, 240e-12], [240e-12, 5e-12, 100e-12]])
def test_gaps_are_listed_widest_first_with_their_lower_phase(phases):
    assert bypass.gaps(phases, 250e-12) == [pytest.approx((140e-12, 100e-12)), pytest.approx((95e-12, 5e-12)),
                                            pytest.approx((15e-12, 240e-12))]


def test_phases_beyond_the_period_are_folded():
    assert bypass.gap([10e-12, 260e-12 + 125e-12], 250e-12) == pytest.approx(125e-12)


def test_wrap():
    assert bypass.wrap(240e-12, 250e-12) == pytest.approx(-10e-12)
    assert bypass.wrap(-130e-12, 250e-12) == pytest.approx(120e-12)
    assert bypass.wrap(10e-12, 250e-12) == pytest.approx(10e-12)


def test_every_seed_sweeps_the_whole_period_offset_from_the_others():
    tv = 250e-12
    one = bypass.grid(26, 0, 2, tv)
    two = bypass.grid(26, 1, 2, tv)
    assert len(one) == len(two) == 26
    assert bypass.gap(one, tv) == pytest.approx(tv / 26) and bypass.gap(two, tv) == pytest.approx(tv / 26)
    assert two[0] - one[0] == pytest.approx(tv / 52)
    assert bypass.gap(one + two, tv) == pytest.approx(tv / 52)
    assert bypass.gap(bypass.grid(13, 0, 1, tv), tv) == pytest.approx(2 * bypass.gap(one, tv))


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
    assert bypass.ps.seed_list("1-8") == list(range(1, 9))
    assert bypass.ps.seed_list("1,3-4") == [1, 3, 4]


# RING PERIOD, CAPTURE AND CODES
def test_period_fit():
    t, y = clock(233.33e-12, 115e-12, 12)
    assert bypass.fit_period(t, y, VDD, 0.0) == pytest.approx(233.33e-12, abs=0.01e-12)
    t, y = clock(466.66e-12, 230e-12, 12)
    assert bypass.fit_period(t, y, VDD, 0.0) == pytest.approx(466.66e-12, abs=0.01e-12)


def test_a_stopped_clock_has_no_period():
    t, y = wave([(0, 0), (100e-12, VDD), (110e-12, 0), (1e-9, 0)])
    with pytest.raises(bypass.BenchError):
        bypass.fit_period(t, y, VDD, 0.0)


@pytest.mark.parametrize("period", [233.33e-12, 500e-12])
def test_a_captured_period_is_scaled_to_250ps_with_its_duty(period):
    t, y = clock(period, 0.52 * period, 6)
    pts, tv = bypass.capture_period(t, y, VDD)
    assert tv == pytest.approx(period, abs=0.01e-12)
    assert pts[0] == (0.0, VDD / 2) and pts[-1] == (250e-12, VDD / 2)
    # from a falling crossing: low first, then high for 52 % of the period
    rise = bypass.crossings([p[0] for p in pts], [p[1] for p in pts], VDD / 2, 1)
    assert len(rise) == 1 and rise[0][0] == pytest.approx(0.48 * 250e-12, abs=0.05e-12)


def test_an_inverted_clock_is_captured_from_its_falling_crossing():
    t, y = clock(250e-12, 0.4 * 250e-12, 6)
    pts, _ = bypass.capture_period(t, [VDD - v for v in y], VDD)
    rise = bypass.crossings([p[0] for p in pts], [p[1] for p in pts], VDD / 2, 1)
    assert rise[0][0] == pytest.approx(0.4 * 250e-12, abs=0.05e-12)


def test_a_flat_clock_cannot_be_captured():
    t, y = wave([(0, 0), (1e-9, 0)])
    with pytest.raises(bypass.BenchError):
        bypass.capture_period(t, y, VDD)


def test_the_replay_source_holds_every_point():
    pts = [(0.0, 0.35), (100e-12, 0.0), (150e-12, 0.7), (250e-12, 0.35)]
    line = bypass.replay_source(pts)
    assert line.startswith("Bck ckp 0 V = pwl(")
    assert line.count(",") == 2 * len(pts)


@pytest.mark.parametrize("codes, ratio, expected", [
    ((0, 4), 4.0 / 4.2836, (1, 4)),      # one band slower
    ((0, 4), 4.0 / 4.52, (2, 4)),        # two bands slower
    ((0, 4), 4.0 / 3.60, (0, 7)),        # three trim steps faster (band 0 is the fastest band)
    ((2, 4), 4.0 / 3.78, (1, 4)),        # one band faster
    ((0, 4), 4.0 / 3.98, (0, 4)),        # under half a step: vctrl's job
    ((0, 6), 2.0, (0, 7)),               # a factor of 2 runs out of codes
    ((7, 0), 0.5, (7, 0)),
])
def test_code_steps(codes, ratio, expected):
    assert bypass.code_steps(codes, ratio) == expected


# SCHEDULE
def test_sel_lands_at_each_phase_of_the_vco_cycle():
    events = [("pr", 10e-12), ("rp", 200e-12), ("pr", 245e-12), ("rp", 0.5e-12)]
    ref, sel, t_stop = bypass.schedule(events)
    for (_, ph), ts in zip(events, sel):
        crossing = ts + bypass.EDGE / 2
        assert (crossing - bypass.TF0) % bypass.T_VCO == pytest.approx(ph, abs=1e-16)
    # the reference: rising at each launch, falling 2 and 6 ns later, rising again 4 ns later
    for ts in sel:
        launch = ts - bypass.T_SEL
        assert min(abs(r - launch) for r in ref) < 1e-16
        for dt in (bypass.TR / 2, bypass.TR, 1.5 * bypass.TR):
            assert min(abs(r - launch - dt) for r in ref) < 1e-16
    assert ref == sorted(ref)
    # launches two reference cycles apart, moved by less than half a VCO period
    for a, b in zip(sel, sel[1:]):
        assert abs(b - a - 2 * bypass.TR) <= bypass.T_VCO / 2
    assert t_stop == pytest.approx(sel[-1] - bypass.T_SEL + bypass.TAIL)


def test_events_must_alternate_from_pll_to_ref():
    with pytest.raises(bypass.BenchError):
        bypass.schedule([("rp", 10e-12), ("pr", 20e-12)])
    with pytest.raises(bypass.BenchError):
        bypass.schedule([("pr", 10e-12), ("pr", 20e-12)])


def test_pairs_are_padded_with_the_first_phase():
    assert bypass.pair_events([1.0, 2.0, 3.0], [5.0]) == [("pr", 1.0), ("rp", 5.0), ("pr", 2.0), ("rp", 5.0),
                                                          ("pr", 3.0), ("rp", 5.0)]


# BISECTION AND FILLS
def ev(phase, width, req=None, seed=1):
    return {"phase": phase, "min": width, "req_phase": phase + 20e-12 if req is None else req, "seed": seed}


@pytest.mark.parametrize("widths, expected", [((120e-12, 118e-12, 119e-12), 95e-12),
                                              ((118e-12, 120e-12, 119e-12), 100e-12),
                                              ((119e-12, 120e-12, 118e-12), 105e-12)])
def test_bisection_keeps_the_narrowest_of_three(widths, expected):
    # widths at 100 ps (the best so far), 95 ps and 105 ps
    events = [ev(p, w) for p, w in zip((100e-12, 95e-12, 105e-12), widths)]
    assert bypass.bisect_step(events, 100e-12, 5e-12, 250e-12)[0] == pytest.approx(expected)


def test_bisection_ignores_events_off_its_bracket():
    events = [ev(100e-12, 120e-12), ev(103e-12, 60e-12), ev(200e-12, 50e-12)]
    assert bypass.bisect_step(events, 100e-12, 5e-12, 250e-12) == (100e-12, 120e-12)


def test_bisection_wraps_round_the_period():
    events = [ev(248e-12, 120e-12), ev(1e-12, 110e-12)]
    assert bypass.bisect_step(events, 248e-12, 3e-12, 250e-12) == (1e-12, 110e-12)


def test_bisection_onto_a_v_shaped_minimum():
    tv, best, h = 250e-12, 100e-12, 9.6e-12
    width = lambda p: 100e-12 + abs(bypass.wrap(p - 103.3e-12, tv))  # noqa: E731
    events = [ev(best, width(best))]
    for _ in range(3):
        events += [ev((best + d) % tv, width((best + d) % tv)) for d in (-h / 2, h / 2)]
        best, _ = bypass.bisect_step(events, best, h / 2, tv)
        h /= 2
    assert abs(best - 103.3e-12) <= h


def test_bisection_without_events_fails():
    with pytest.raises(bypass.BenchError):
        bypass.bisect_step([ev(10e-12, 1e-10)], 100e-12, 5e-12, 250e-12)


def test_a_wide_request_gap_is_split_in_select_phase():
    events = [ev(k * 8e-12, 120e-12, req=k * 8e-12 + 20e-12) for k in range(32)]
    events[10]["req_phase"] = 96e-12      # 96 -> 108 ps: 12 ps, two steps between sel 80 and 88 ps
    assert bypass.fill_points(events, 250e-12) == [pytest.approx(84e-12)]


def test_a_jump_of_the_request_delay_is_split_in_select_phase():
    # sel -> req_p is 27 ps below sel = 120 ps and 32 ps above it: req jumps from 142.2 to 156.8 ps
    tv, step = 250e-12, 250e-12 / 26
    events = [ev(k * step, 1e-10, req=(k * step + (27e-12 if k * step < 120e-12 else 32e-12)) % tv)
              for k in range(26)]
    assert bypass.fill_points(events, tv) == [pytest.approx(12.5 * step)]


def test_a_wide_request_gap_is_found_in_any_order():
    events = [ev(k * 8e-12, 120e-12, req=k * 8e-12) for k in range(32)]
    events[10]["req_phase"] = 76e-12      # sel 80 -> req 76, then sel 88 -> req 88
    assert bypass.fill_points(events[::-1], 250e-12) == bypass.fill_points(events, 250e-12) == [
        pytest.approx(84e-12)]


def test_the_gap_across_the_period_end_is_filled():
    events = [ev(k * 8e-12, 120e-12, req=k * 8e-12) for k in range(30)]    # 232 ps -> 250 + 0 ps: 18 ps
    assert bypass.fill_points(events, 250e-12) == [pytest.approx(238e-12), pytest.approx(244e-12)]


def test_twice_the_gap_asks_twice_the_fills():
    full = [ev(k * 8e-12, 120e-12, req=k * 8e-12) for k in range(32)]
    one = full[:10] + full[11:]           # a 16 ps gap: three steps of 5.3 ps
    two = full[:10] + full[13:]           # a 32 ps gap: five steps of 6.4 ps
    assert bypass.fill_points(one, 250e-12) == pytest.approx([72e-12 + 16e-12 / 3, 72e-12 + 32e-12 / 3])
    assert len(bypass.fill_points(two, 250e-12)) == 4


def test_no_gap_no_fill():
    assert bypass.fill_points([ev(k * 8e-12, 120e-12, req=k * 8e-12) for k in range(32)], 250e-12) == []


# EVENT ANALYSIS
def event_wave(phase, trunc=None, ack_done=True):
    """ck at 4 GHz falling at 100 ps + k 250 ps; sel falls at 1.1 ns + phase; req_p falls 20 ps later, en_p 300 ps
    later; the PLL's pulses stop at 1.6 ns; ack falls 10 ps after sel and rises at 5 ns; the reference's pulses
    start at 5.2 ns. trunc: the last high pulse (from 1.475 ns) that wide."""
    step = 0.5e-12
    t = np.arange(0, 7e-9, step)
    ck = np.where(((t - 100e-12) % 250e-12) < 125e-12, 0.0, VDD)
    sel_t, stop = 1.1e-9 + phase, 1.6e-9
    out = np.where((t < stop) & (((t - 100e-12) % 250e-12) >= 125e-12), VDD, 0.0)
    if trunc:
        out = np.where((t >= 1.475e-9) & (t < stop), np.where(t < 1.475e-9 + trunc, VDD, 0.0), out)
    out = np.where(t > 5.2e-9, np.where(((t - 5.2e-9) % 4e-9) < 2e-9, VDD, 0.0), out)
    sel = np.where(t < sel_t, VDD, 0.0)
    req = np.where(t < sel_t + 20e-12, VDD, 0.0)
    enp = np.where(t < sel_t + 300e-12, VDD, 0.0)
    ack = np.where((t < sel_t + 10e-12) | ((t > 5e-9) if ack_done else False), VDD, 0.0)
    w = {"ckp": ck, "out": out, "sel": sel, "ack": ack, "req": req, "enp": enp}
    # a 1 ps ramp on every step keeps the crossings between samples
    ramp = lambda y: list(np.convolve(y, np.ones(2) / 2, mode="same"))  # noqa: E731
    return list(t), {k: ramp(v) for k, v in w.items()}


@pytest.mark.parametrize("phase", [40e-12, 80e-12])
def test_the_phase_is_read_from_the_waveform(phase):
    t, w = event_wave(phase)
    ev, pl, rn = bypass.analyse("case", t, w, 1)
    assert len(ev) == 1 and ev[0]["dir"] == "pr"
    assert ev[0]["phase"] == pytest.approx(phase, abs=0.6e-12)
    assert ev[0]["req_phase"] == pytest.approx(phase + 20e-12, abs=0.6e-12)
    assert ev[0]["min"] == pytest.approx(125e-12, abs=1e-12)


@pytest.mark.parametrize("widths", [(60e-12, 30e-12), (30e-12, 60e-12)])
def test_a_truncated_last_pulse_is_the_events_narrowest(widths):
    found = [bypass.analyse("case", *event_wave(40e-12, trunc=w), 1)[0][0]["min"] for w in widths]
    assert found == [pytest.approx(w, abs=1e-12) for w in widths]


def test_an_event_that_does_not_complete_fails():
    t, w = event_wave(40e-12, ack_done=False)
    with pytest.raises(bypass.BenchError):
        bypass.analyse("case", t, w, 1)


def test_a_missing_sel_edge_fails():
    t, w = event_wave(40e-12)
    with pytest.raises(bypass.BenchError):
        bypass.analyse("case", t, w, 2)
