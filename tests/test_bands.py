"""Known answers for the bands bench's measurements (benches/bands.py) on synthetic curves and waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import bands  # noqa: E402
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

VDD = 0.7


def straight(f20, f50):
    """A band's curve at every level, straight between f(0.20) and f(0.50)."""
    k = (f50 - f20) / 0.3
    return {v: f20 + k * (v - 0.20) for v in (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55)}


def plan(step=0.2e9, width=0.4e9, top=4.2e9):
    """Eight bands, band 0 fastest: band b runs top - b*step - width at 0.20 V to top - b*step at 0.50 V."""
    return {b: straight(top - b * step - width, top - b * step) for b in range(8)}


def clock(freq, t_end, step=2e-12, swing=VDD, t_stop=None):
    t = np.arange(0, t_end, step)
    v = VDD / 2 + swing / 2 * np.sin(2 * np.pi * freq * t)
    if t_stop is not None:
        v[t >= t_stop] = VDD / 2 - swing / 2
    return t, v


# LEVEL FREQUENCY

def test_level_frequency_reads_the_edges_in_its_window():
    edges = np.concatenate([np.arange(0, 2e-9, 0.5e-9), 2e-9 + np.arange(0, 10) * 0.25e-9])
    assert bands.level_frequency(edges, 2.1e-9, 4.3e-9) == pytest.approx(4.0e9)
    assert bands.level_frequency(edges, 0, 1.9e-9) == pytest.approx(2.0e9)


def test_level_frequency_fails_on_too_few_edges_or_a_bad_window():
    edges = np.arange(0, 10) * 0.25e-9
    with pytest.raises(ps.SimError):
        bands.level_frequency(edges, 0.1e-9, 0.6e-9)
    with pytest.raises(ValueError):
        bands.level_frequency(edges, 1e-9, 1e-9)
    with pytest.raises(ValueError):
        bands.level_frequency(edges[::-1], 0, 3e-9)
    with pytest.raises(ValueError):
        bands.level_frequency([0, 1e-10, float("nan"), 3e-10, 4e-10], 0, 1e-9)


# START DETECTION

def test_a_running_ring_is_started():
    t, v = clock(3e9, 4e-9)
    ok, n, sw = bands.ring_started(t, v, VDD, 2e-9)
    assert ok and n == 6 and sw == pytest.approx(VDD, rel=1e-3)


def test_a_static_ring_is_not_started():
    t = np.arange(0, 4e-9, 2e-12)
    for level in (0.569, 0.0, VDD):
        ok, n, _ = bands.ring_started(t, np.full_like(t, level), VDD, 2e-9)
        assert not ok and n == 0


def test_a_ring_that_stops_or_barely_swings_is_not_started():
    t, v = clock(3e9, 4e-9, t_stop=2.2e-9)
    assert not bands.ring_started(t, v, VDD, 2e-9)[0]
    assert bands.ring_started(t, v, VDD, 0.5e-9)[0]
    t, v = clock(3e9, 4e-9, swing=0.2)
    ok, n, sw = bands.ring_started(t, v, VDD, 2e-9)
    assert n == 6 and not ok and sw == pytest.approx(0.2, rel=1e-3)


def test_start_detection_fails_on_a_garbled_wave():
    t, v = clock(3e9, 4e-9)
    with pytest.raises(ValueError):
        bands.ring_started(t, v[:-1], VDD, 2e-9)
    bad = v.copy()
    bad[100] = float("nan")
    with pytest.raises(ValueError):
        bands.ring_started(t, bad, VDD, 2e-9)
    with pytest.raises(ValueError):
        bands.ring_started(t[::-1], v, VDD, 2e-9)
    with pytest.raises(ValueError):
        bands.ring_started(t, v, VDD, 5e-9)


# COVERAGE, SPAN AND OVERLAP

def test_coverage_reads_the_accept_points():
    curves = plan()
    lo, hi = bands.coverage(curves, 0.20, 0.50)
    assert lo == pytest.approx(4.2e9 - 7 * 0.2e9 - 0.4e9) and hi == pytest.approx(4.2e9)
    lo_e, hi_e = bands.coverage(curves, 0.15, 0.55)
    assert lo_e < lo and hi_e > hi


def test_coverage_does_not_depend_on_band_order():
    curves = plan()
    reversed_ = {b: curves[7 - b] for b in range(8)}
    assert bands.coverage(reversed_, 0.20, 0.50) == bands.coverage(curves, 0.20, 0.50)


def test_coverage_fails_on_a_missing_band_or_level_or_a_bad_frequency():
    curves = plan()
    with pytest.raises(ValueError):
        bands.coverage({b: c for b, c in curves.items() if b != 3}, 0.20, 0.50)
    gap = {b: dict(c) for b, c in curves.items()}
    del gap[5][0.50]
    with pytest.raises(ValueError):
        bands.coverage(gap, 0.20, 0.50)
    for bad in (float("nan"), -3e9, 0.0):
        garbled = {b: dict(c) for b, c in curves.items()}
        garbled[2][0.20] = bad
        with pytest.raises(ValueError):
            bands.coverage(garbled, 0.20, 0.50)


def test_span_is_signed():
    assert bands.span(straight(3.8e9, 4.2e9), 0.20, 0.50) == pytest.approx(0.4e9)
    assert bands.span(straight(4.2e9, 3.8e9), 0.20, 0.50) == pytest.approx(-0.4e9)
    assert bands.span(straight(3.8e9, 4.6e9), 0.20, 0.50) == pytest.approx(0.8e9)


def test_span_fails_on_a_missing_or_garbled_level():
    with pytest.raises(ValueError):
        bands.span({0.20: 3.8e9}, 0.20, 0.50)
    with pytest.raises(ValueError):
        bands.span({0.20: 3.8e9, 0.50: float("inf")}, 0.20, 0.50)


def test_overlap_of_two_bands():
    a, c = straight(3.8e9, 4.2e9), straight(3.6e9, 4.0e9)
    assert bands.overlap_pct(a, c, 0.20, 0.50) == pytest.approx(50.0)
    assert bands.overlap_pct(c, a, 0.20, 0.50) == pytest.approx(50.0)
    assert bands.overlap_pct(a, straight(3.7e9, 4.1e9), 0.20, 0.50) == pytest.approx(75.0)
    # a narrower band inside a wider one overlaps it wholly; a gap is negative
    assert bands.overlap_pct(a, straight(3.9e9, 4.1e9), 0.20, 0.50) == pytest.approx(100.0)
    assert bands.overlap_pct(a, straight(3.4e9, 3.7e9), 0.20, 0.50) == pytest.approx(-100 / 3)


def test_overlaps_of_the_plan_and_of_its_reversed_order():
    ovl = bands.overlaps(plan(), 0.20, 0.50)
    assert ovl == pytest.approx([50.0] * 7)
    curves = plan()
    reversed_ = {b: curves[7 - b] for b in range(8)}
    assert bands.overlaps(reversed_, 0.20, 0.50) == pytest.approx([50.0] * 7)


def test_overlap_reads_the_narrower_band_and_the_least_neighbour():
    curves = plan()
    curves[4] = straight(3.1e9, 3.3e9)   # band 4 narrowed to 200 MHz inside its place
    ovl = bands.overlaps(curves, 0.20, 0.50)
    assert ovl[3] == pytest.approx(50.0) and ovl[4] == pytest.approx(50.0)
    curves[6] = straight(2.3e9, 2.7e9)   # band 6 moved 100 MHz down: a gap to band 5
    ovl = bands.overlaps(curves, 0.20, 0.50)
    assert ovl[5] == pytest.approx(-25.0) and ovl[6] == pytest.approx(75.0)
    assert min(ovl) == pytest.approx(-25.0)


def test_overlap_fails_on_a_flat_band_or_a_garbled_one():
    with pytest.raises(ValueError):
        bands.overlap_pct(straight(3.8e9, 4.2e9), straight(3.9e9, 3.9e9), 0.20, 0.50)
    with pytest.raises(ValueError):
        bands.overlap_pct(straight(3.8e9, 4.2e9), {0.20: 3.6e9, 0.50: float("nan")}, 0.20, 0.50)


# KVCO AND ITS SPREAD

def test_kvco_on_a_straight_curve_and_a_falling_one():
    c = straight(3.8e9, 4.1e9)
    for v in bands.KVCO_AT:
        assert bands.kvco(c, v) == pytest.approx(1.0e9)
    assert bands.kvco(straight(4.1e9, 3.8e9), 0.35) == pytest.approx(-1.0e9)
    assert bands.kvco(straight(3.8e9, 4.4e9), 0.35) == pytest.approx(2.0e9)


def test_kvco_at_the_accept_points_is_exact_on_a_parabola():
    def f(v):
        return 3.5e9 + 0.6e9 * v + 4e9 * v * v
    c = {round(v, 2): f(v) for v in np.arange(0.15, 0.56, 0.05)}
    for v in bands.KVCO_AT:
        assert bands.kvco(c, v) == pytest.approx(0.6e9 + 8e9 * v)
    # from inside the window only: the accept points never read 0.15 or 0.55 V
    inside = {v: x for v, x in c.items() if 0.19 < v < 0.51}
    assert bands.kvco(inside, 0.20) == pytest.approx(bands.kvco(c, 0.20))
    assert bands.kvco(inside, 0.50) == pytest.approx(bands.kvco(c, 0.50))


def test_kvco_fails_without_its_levels_or_on_a_bad_frequency():
    with pytest.raises(ValueError):
        bands.kvco({0.20: 3e9, 0.50: 3.3e9}, 0.35)
    c = straight(3.8e9, 4.1e9)
    c[0.40] = float("nan")
    with pytest.raises(ValueError):
        bands.kvco(c, 0.35)
    assert bands.gains_at({0.20: 3e9, 0.50: 3.3e9}, 0.35) is None
    assert bands.gains_at(straight(3.8e9, 4.1e9), 0.50) == pytest.approx(1e9)


def test_kvco_spread_in_both_orders():
    gains = [1.0, 1.0, 1.0, 1.3]
    assert bands.kvco_spread_pct(gains) == pytest.approx(100 * 0.225 / 1.075)
    assert bands.kvco_spread_pct(gains[::-1]) == pytest.approx(100 * 0.225 / 1.075)
    assert bands.kvco_spread_pct([1.0, 0.7, 1.0, 1.0]) == pytest.approx(100 * 0.225 / 0.925)
    assert bands.kvco_spread_pct([2.0, 2.0, 2.0, 2.6]) == pytest.approx(bands.kvco_spread_pct(gains))


def test_kvco_spread_fails_on_a_wrong_sign_or_garbled_gains():
    for bad in ([-1.0, -1.1, -0.9], [1.0], [], [1.0, float("nan")], [1.0, -1.0]):
        with pytest.raises(ValueError):
            bands.kvco_spread_pct(bad)


def test_table1_half_range():
    assert bands.half_range_pct([1.22, 1.48, 1.30]) == pytest.approx(100 * 0.26 / 2.70)
    assert bands.half_range_pct([196e6, 254e6]) == pytest.approx(100 * 58 / 450)
    assert bands.half_range_pct([3.0, 3.0, 3.0]) == pytest.approx(0.0, abs=1e-12)
    for bad in ([1.0], [], [1.0, float("nan")], [1.0, -0.5], [0.0, 1.0]):
        with pytest.raises(ValueError):
            bands.half_range_pct(bad)


def test_report_curves_prints_the_table1_figures():
    tops = [4.2e9, 3.95e9, 3.7e9, 3.45e9, 3.2e9, 2.95e9, 2.7e9, 2.4e9]
    curves = {b: straight(top - 0.33e9 * (1 + 0.02 * b), top) for b, top in enumerate(tops)}
    printed = {}
    bands.report_curves(curves, "nominal_", "", "", lambda name, value, digits: printed.update({name: value}),
                        per_band=False)
    gains = [0.33e9 * (1 + 0.02 * b) / 0.3 for b in range(8)]
    assert printed["nominal_table1_kvco_pm_pct"] == pytest.approx(bands.half_range_pct(gains))
    assert printed["nominal_table1_step_pm_pct"] == pytest.approx(100 * 0.05 / 0.55)


# TRIM RESIDUE AND THE WORST OVER RUNS

def test_residue_against_the_target():
    assert bands.TRIM_TARGET == 198
    assert bands.residue_pct(202) == pytest.approx(100 * 4 / 198)
    assert bands.residue_pct(194) == pytest.approx(-100 * 4 / 198)
    assert bands.residue_pct(396) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        bands.residue_pct(198, 0)


def test_worst_residue_keeps_its_sign_in_both_orders():
    assert bands.worst_abs([1.5, -3.0, 2.0]) == -3.0
    assert bands.worst_abs([2.0, -3.0, 1.5]) == -3.0
    assert bands.worst_abs([-1.0, 2.5]) == 2.5
    assert bands.worst_abs([2.5, -1.0]) == 2.5
    with pytest.raises(ValueError):
        bands.worst_abs([])


def run(low, high, overlap, residue, gains=None):
    return {"low": low, "high": high, "overlap": overlap, "residue": residue, "gains": gains}


def test_rows_are_the_worst_over_nominal_and_seeds_in_both_orders():
    nominal = run(2.40e9, 4.10e9, 45.0, -1.5, [1.0, 1.0, 1.0, 1.2])
    seed = run(2.45e9, 4.02e9, 38.0, 3.5)
    other = run(2.38e9, 4.20e9, 52.0, -2.0)
    for runs in ([nominal, seed, other], [other, seed, nominal]):
        w = bands.worst_rows(runs)
        assert w["f_low"] == 2.45e9 and w["f_high"] == 4.02e9 and w["overlap"] == 38.0
        assert w["residue"] == 3.5 and w["spread_runs"] == 1
        assert w["kvco_spread"] == pytest.approx(bands.kvco_spread_pct(nominal["gains"]))
    w = bands.worst_rows([run(2.4e9, 4.1e9, 40.0, -4.5, [1, 1]), run(2.4e9, 4.1e9, 40.0, 3.0, [1, 1.5])])
    assert w["residue"] == 4.5 and w["kvco_spread"] == pytest.approx(20.0)


def test_rows_fail_without_runs_or_gains():
    with pytest.raises(ValueError):
        bands.worst_rows([])
    with pytest.raises(ValueError):
        bands.worst_rows([run(2.4e9, 4.1e9, 40.0, 1.0)])


class TableRing(bands.Ring):
    """The bench's ring with its runs replaced by a table of band-4 speeds by trim code."""

    def __init__(self, band4, seed=0):
        self.band4, self.seed, self.cache, self.scale, self.runs = band4, seed, {}, None, 0

    def freqs(self, band, trim, levels, shaped=1):
        key = (band, trim, tuple(levels), shaped)
        if key not in self.cache:
            self.runs += 1
            self.cache[key] = [self.band4[trim] * (1 + 0.05 * (4 - band)) for _ in levels]
        return self.cache[key]


def test_bench_trim_prints_the_codes_read_and_the_residue():
    speeds = [2.80e9, 2.88e9, 2.96e9, 3.04e9, 3.12e9, 3.20e9, 3.28e9, 3.36e9]
    printed = {}
    ring = TableRing(speeds, seed=3)
    code, res = bands.trim(ring, lambda name, value, digits: printed.setdefault(name, value))
    counts = {c: vco_tune.count(f) for c, f in enumerate(speeds)}
    assert code == min(range(8), key=lambda c: (abs(counts[c] - 198), c)) == 4
    assert res == pytest.approx(100 * (counts[4] - 198) / 198)
    assert printed["seed3_trim_code"] == 4 and printed["seed3_trim_residue_signed_pct"] == res
    assert ring.runs == 3 and all(f"seed3_trim{c}_count" in printed for c in (4, 2, 3))
    assert ring.scale == pytest.approx(3.12e9 / vco_tune.F_TRIM)


def test_bench_trim_on_the_end_code_reports_the_whole_residue():
    slow = [2.40e9 + 0.05e9 * c for c in range(8)]   # every code slow: 111 and a large negative residue
    code, res = bands.trim(TableRing(slow), lambda *a: None)
    assert code == 7 and res == pytest.approx(100 * (vco_tune.count(2.75e9) - 198) / 198)
    assert res < -10


def test_seed_list():
    assert ps.seed_list("1-4") == [1, 2, 3, 4]
    assert ps.seed_list("1,3,5-6") == [1, 3, 5, 6]
    for bad in ("0-2", "x", ""):
        with pytest.raises(Exception):
            ps.seed_list(bad)


def test_levels_hold_what_the_rows_read():
    assert {0.20, 0.50} <= set(bands.SEED_LEVELS)
    for v in bands.KVCO_AT:
        for lv in (bands.SHAPED_LEVELS, bands.FULL_LEVELS):
            assert bands.kvco({x: 3e9 + 1e9 * x for x in lv}, v) == pytest.approx(1e9)
    assert bands.kvco({x: 3e9 + 1e9 * x for x in bands.FALLBACK_LEVELS}, 0.35) == pytest.approx(1e9)
