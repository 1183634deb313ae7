"""Known answers for the measurements of the block design benches (pfd_lockwin, presc23, fcount, refmon, vco_port)."""
import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import pfd_lockwin  # noqa: E402
import pleat_spice as ps  # noqa: E402
import presc23  # noqa: E402
import refmon  # noqa: E402
import vco_port  # noqa: E402

SKEWS_PS = [round(s * 1e12) for s in pfd_lockwin.SKEWS]


def window(lo, hi):
    """inwin over the sweep for a window from -lo to +hi ps (edges between sweep points)."""
    return [-lo < s < hi for s in SKEWS_PS]


# ---- LOCK WINDOW EDGES ----
def test_window_edges_of_an_unequal_window():
    lo, hi, side_err, dead = pfd_lockwin.edges(window(77, 75), [s > 0 for s in SKEWS_PS])
    assert (lo, hi, side_err, dead) == (77, 75, 0, 0)
    lo, hi, _, _ = pfd_lockwin.edges(window(61, 99), [s > 0 for s in SKEWS_PS])
    assert (lo, hi) == (61, 99)


def test_window_side_of_the_wrong_sign():
    iw = window(77, 75)
    _, _, side_err, dead = pfd_lockwin.edges(iw, [s < 0 for s in SKEWS_PS])
    assert side_err == sum(1 for w in iw if not w) and dead == 150


def test_window_side_dead_band():
    _, _, side_err, dead = pfd_lockwin.edges(window(77, 75), [s > 4 for s in SKEWS_PS])
    assert side_err == 0 and dead == 4


@pytest.mark.parametrize("iw", [
    [s != 0 and -77 < s < 75 for s in SKEWS_PS],            # out of window at zero skew
    [s > -152 and s < 75 for s in SKEWS_PS],                # no edge on the negative side
    [-77 < s < 75 and s != 30 for s in SKEWS_PS],           # two windows
])
def test_window_refuses_what_is_not_one_window(iw):
    with pytest.raises(ps.SimError):
        pfd_lockwin.edges(iw, [s > 0 for s in SKEWS_PS])


def test_read_bits_levels_and_midrail():
    r = {"iw0": 0.69, "sd0": 0.01, "iw1": 0.02, "sd1": 0.7}
    assert pfd_lockwin.read_bits(r, 2, 0.7) == ([True, False], [False, True])
    with pytest.raises(ps.SimError):
        pfd_lockwin.read_bits({"iw0": 0.35, "sd0": 0.0}, 1, 0.7)
    with pytest.raises(KeyError):
        pfd_lockwin.read_bits({"iw0": 0.7}, 1, 0.7)


# ---- PRESCALER FMAX SEARCH ----
def fake_prescaler(monkeypatch, fcut):
    calls = []

    def divides(f, mc, d):
        calls.append(f)
        return f < fcut
    monkeypatch.setattr(presc23, "divides", divides)
    return calls


@pytest.mark.parametrize("fcut", [7.3e9, 12.1e9, 4.05e9])
def test_fmax_lands_within_one_percent_below_the_limit(monkeypatch, fcut):
    fake_prescaler(monkeypatch, fcut)
    fm, bad = presc23.fmax(0, None, 4.0e9)
    assert bad == 0 and fcut / 1.0101 <= fm < fcut


def test_fmax_counts_a_failure_below_the_requirement(monkeypatch):
    fake_prescaler(monkeypatch, 5.0e9)
    fm, bad = presc23.fmax(1, None, 6.0e9)
    assert bad == 1 and fm < 5.0e9


def test_fmax_of_a_prescaler_that_never_divides(monkeypatch):
    fake_prescaler(monkeypatch, 0.5e9)
    fm, bad = presc23.fmax(0, None, 4.0e9)
    assert fm == 0.0 and bad >= 1


# ---- LOOP BANDWIDTH AND MARGIN ----
def open_loop(w, icp, kvco, n, cport, tref):
    """The loop gain written from the filter's node equations: vcp with C2, R1-C1 and R3 to C3 + port."""
    s = 1j * w
    r1, c1, c2, r3, c3 = 830.0, 120e-12, 4e-12, 1100.0, 0.8e-12 + cport
    y_vcp = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    v_ctrl = (1 / y_vcp) / (1 + s * r3 * c3)
    return icp * v_ctrl * kvco / (s * n) * cmath.exp(-s * tref / 2)


@pytest.mark.parametrize("kvco,n,cport", [(0.6e9, 16, 45e-15), (1.05e9, 10, 105e-15), (2.3e9, 16, 0.0)])
def test_loop_crossover_and_margin_against_the_node_equations(kvco, n, cport):
    fc, pm = vco_port.loop(60e-6 * n, kvco, n, cport)
    g = open_loop(2 * math.pi * fc, 60e-6 * n, kvco, n, cport, 4e-9)
    assert abs(g) == pytest.approx(1.0, rel=1e-6)
    assert pm == pytest.approx(180 + math.degrees(cmath.phase(g)), abs=1e-6)


def test_loop_sampling_delay_costs_wc_tref_over_two():
    fc0, pm0 = vco_port.loop(960e-6, 1.05e9, 16, 50e-15, tref=0.0)
    fc4, pm4 = vco_port.loop(960e-6, 1.05e9, 16, 50e-15, tref=4e-9)
    assert fc4 == pytest.approx(fc0, rel=1e-9)
    assert pm0 - pm4 == pytest.approx(math.degrees(2 * math.pi * fc0 * 2e-9), rel=1e-6)


def test_loop_gain_follows_icp_over_n_and_kvco():
    base = vco_port.loop(600e-6, 1.0e9, 10, 50e-15)
    assert vco_port.loop(960e-6, 1.0e9, 16, 50e-15) == pytest.approx(base, rel=1e-9)
    assert vco_port.loop(600e-6, 2.0e9, 10, 50e-15)[0] > 1.3 * base[0]


def test_loop_refuses_a_loop_without_gain():
    with pytest.raises((ValueError, ps.SimError)):
        vco_port.loop(0.0, 1.0e9, 16, 50e-15)


# ---- REFERENCE MONITOR STIMULUS ----
def test_refmon_stimulus_stops_low_then_high():
    edges, runs, lasts, firsts, tstop = refmon.stimulus(3)
    assert len(edges) == 24 + 24 + 1 + 4
    levels = [lv for _, lv in edges]
    assert levels[:4] == [1, 0, 1, 0]
    assert lasts[0] == edges[23][0] and levels[23] == 0
    assert lasts[1] == edges[48][0] and levels[48] == 1
    assert firsts == [edges[24][0], edges[49][0]]
    assert firsts[0] - lasts[0] == pytest.approx(10e-9, abs=2 * refmon.JIT)
    assert firsts[1] - lasts[1] == pytest.approx(8e-9, abs=2 * refmon.JIT)
    assert tstop > edges[-1][0]


def test_refmon_stimulus_jitter_is_bounded_and_seeded():
    edges, *_ = refmon.stimulus(5)
    nominal = [1e-9 + k * refmon.TREF / 2 for k in range(24)]
    assert max(abs(e - t) for (e, _), t in zip(edges, nominal)) <= refmon.JIT
    assert max(abs(e - t) for (e, _), t in zip(edges, nominal)) > refmon.JIT / 4
    assert refmon.stimulus(5) == refmon.stimulus(5)
    assert refmon.stimulus(5)[0] != refmon.stimulus(6)[0]


# ---- MEASURES READ FROM A RUN ----
def fake_run(monkeypatch, module, result):
    """The module's ngspice run replaced by a dict of measures (or an exception); header and netlists emptied."""
    def run(deck, d, name="run", **kw):
        if isinstance(result, Exception):
            raise result
        return result(deck) if callable(result) else dict(result)
    monkeypatch.setattr(module.ps, "run", run)
    monkeypatch.setattr(module.ps, "header", lambda *a, **k: "* header\n")
    monkeypatch.setattr(module.ps, "header_noseed", lambda *a, **k: "* header\n")
    monkeypatch.setattr(module.ps, "netlist_includes", lambda: "* netlists\n")


def out_edges(period, ratio, k0, count, offset=3e-12):
    return {f"t{k}": offset + (k - k0) * ratio * period for k in range(k0, k0 + count)}


@pytest.mark.parametrize("mc", [0, 1])
def test_divides_reads_the_output_periods(monkeypatch, mc):
    f = 5e9
    n = 2 + mc
    k0 = presc23.START // n + 1
    fake_run(monkeypatch, presc23, out_edges(1 / f, n, k0, presc23.JUDGE + 1))
    assert presc23.divides(f, mc, None) is True
    fake_run(monkeypatch, presc23, out_edges(1 / f, 5 - n, k0, presc23.JUDGE + 1))
    assert presc23.divides(f, mc, None) is False


def test_divides_catches_one_long_period_and_lost_edges(monkeypatch):
    f = 5e9
    k0 = presc23.START // 2 + 1
    edges = out_edges(1 / f, 2, k0, presc23.JUDGE + 1)
    edges[f"t{k0 + 4}"] += 1 / f
    fake_run(monkeypatch, presc23, edges)
    assert presc23.divides(f, 0, None) is False
    fake_run(monkeypatch, presc23, ps.SimError("a measure failed: ['meas tran t7 : out of interval']"))
    assert presc23.divides(f, 0, None) is False
    fake_run(monkeypatch, presc23, ps.SimError("ngspice failed (exit 1): timestep too small"))
    with pytest.raises(ps.SimError):
        presc23.divides(f, 0, None)


def count_levels(count, vdd, undecided=()):
    out = {}
    for pre in ("a", "b"):
        for b in range(9):
            out[f"{pre}{b}"] = 0.36 if b in undecided else (vdd if count >> b & 1 else 0.0)
    return out


def test_fcount_reads_its_bits_msb_to_lsb(monkeypatch):
    import fcount
    vdd = ps.vdd()
    fake_run(monkeypatch, fcount, count_levels(320, vdd))
    assert fcount.run_f(5e9, None) == ([320, 320], 0)
    fake_run(monkeypatch, fcount, count_levels(1, vdd))
    assert fcount.run_f(5e9, None) == ([1, 1], 0)


def test_fcount_refuses_an_undecided_bit(monkeypatch):
    import fcount
    fake_run(monkeypatch, fcount, count_levels(256, ps.vdd(), undecided=(3,)))
    _, bad = fcount.run_f(5e9, None)
    assert bad == 2


def test_refmon_fall_and_rise_times(monkeypatch, tmp_path):
    edges, runs, lasts, firsts, _ = refmon.stimulus(2)
    r = {"tfl": lasts[0] + 3.4e-9, "tfh": lasts[1] + 3.7e-9, "tr0": firsts[0] + 40e-12, "tr1": firsts[1] + 55e-12}
    r.update({f"okrun{k}": 0.69 - 0.01 * k for k in range(len(runs))})
    fake_run(monkeypatch, refmon, r)
    fig, _ = refmon.one("", tmp_path, 2)
    assert fig["fall_low"] == pytest.approx(3.4) and fig["fall_high"] == pytest.approx(3.7)
    assert fig["rise"] == pytest.approx(55.0) and fig["okrun"] == pytest.approx(0.69 - 0.01 * (len(runs) - 1))


def test_refmon_refuses_a_monitor_that_never_fell(monkeypatch, tmp_path):
    edges, runs, lasts, firsts, _ = refmon.stimulus(2)
    r = {"tfl": firsts[0] + 1e-9, "tfh": lasts[1] + 3.7e-9, "tr0": firsts[0] + 40e-12, "tr1": firsts[1] + 55e-12}
    r.update({f"okrun{k}": 0.69 for k in range(len(runs))})
    fake_run(monkeypatch, refmon, r)
    with pytest.raises(ps.SimError):
        refmon.one("", tmp_path, 2)


def test_port_capacitance_is_the_mean_over_the_swing(monkeypatch, tmp_path):
    per_level = [1e-15, 2e-15, 3e-15, 4e-15, 5e-15]

    def measures(deck):
        for tag in ("b0s", "b0f", "b7s", "b7f"):
            (tmp_path / f"vco_port_{tag}.log").write_text("")
        return {f"c_{tag}_{k}": per_level[k] * (2 if tag == "b7s" else 1)
                for tag in ("b0s", "b0f", "b7s", "b7f") for k in range(len(vco_port.LEVELS))}
    fake_run(monkeypatch, vco_port, measures)
    caps = vco_port.port_caps(None, tmp_path, vctrls=[0.35])
    assert caps[(0, 1, 0.35)] == pytest.approx(3e-15)
    assert caps[(7, 1, 0.35)] == pytest.approx(6e-15)


def test_port_capacitance_refuses_a_missing_measure(monkeypatch, tmp_path):
    def measures(deck):
        for tag in ("b0s", "b0f", "b7s", "b7f"):
            (tmp_path / f"vco_port_{tag}.log").write_text("")
        return {"c_b0s_0": 1e-15}
    fake_run(monkeypatch, vco_port, measures)
    with pytest.raises(ps.SimError):
        vco_port.port_caps(None, tmp_path, vctrls=[0.35])


# ---- LOCK WINDOW SEARCH NEAR THE EDGES ----
def fake_sweep(monkeypatch, lo, hi):
    monkeypatch.setattr(pfd_lockwin, "sweep", lambda inc, d, skews: (
        [-lo * 1e-12 < s < hi * 1e-12 for s in skews], [s > 0 for s in skews]))


def test_near_edge_sweep_gives_the_full_sweep_answer(monkeypatch):
    fake_sweep(monkeypatch, 81, 71)
    iw, sd = pfd_lockwin.sweep_near("", None, 77, 75, 10)
    assert pfd_lockwin.edges(iw, sd) == (81, 71, 0, 0)


def test_near_edge_sweep_refuses_an_edge_outside_its_span(monkeypatch):
    fake_sweep(monkeypatch, 95, 75)
    with pytest.raises(ps.SimError):
        pfd_lockwin.sweep_near("", None, 77, 75, 10)


# ---- FREQUENCY COUNTER READS AND JUDGEMENT ----
def levels_of(count, vdd, pre="a"):
    return {f"{pre}{b}": (vdd if count >> b & 1 else 0.0) for b in range(9)}


def test_fcount_count_is_msb_first_and_each_read_kept_apart(monkeypatch):
    import fcount
    vdd = ps.vdd()
    assert fcount.read_count(levels_of(321, vdd), "a", vdd) == (321, [])     # 261 if the bits were reversed
    fake_run(monkeypatch, fcount, {**levels_of(200, vdd, "a"), **levels_of(201, vdd, "b")})
    assert fcount.run_f(5e9, None) == ([200, 201], 0)
    fake_run(monkeypatch, fcount, {**levels_of(201, vdd, "a"), **levels_of(200, vdd, "b")})
    assert fcount.run_f(5e9, None) == ([201, 200], 0)


def test_fcount_refuses_a_missing_or_garbled_bit():
    import fcount
    vdd = ps.vdd()
    r = levels_of(256, vdd)
    r["a5"] = float("nan")
    count, undecided = fcount.read_count(r, "a", vdd)
    assert [b for b, _ in undecided] == [5]
    del r["a5"]
    with pytest.raises(KeyError):
        fcount.read_count(r, "a", vdd)


def test_fcount_expected_count_is_half_the_clock_over_the_gate():
    import fcount
    assert fcount.expected_count(4.0e9) == pytest.approx(256.0)
    assert fcount.expected_count(2.5e9) == pytest.approx(160.0)


@pytest.mark.parametrize("first,second,misses", [
    (256, 256, 0), (255, 255, 0), (257, 257, 0),
    (258, 258, 1), (254, 254, 1),            # off by two on either side
    (256, 257, 1), (257, 256, 1),            # the count moved between the reads, both orders
    (258, 254, 2), (512, 512, 1), (128, 128, 1),
])
def test_fcount_misses(first, second, misses):
    import fcount
    assert fcount.count_misses(first, second, 256.0) == misses


# ---- PRESCALER PERIODS AND REQUIREMENT ----
@pytest.mark.parametrize("edges,ratio,ok", [
    ([0, 2, 4, 6], 2, True), ([0, 3, 6, 9], 3, True),
    ([0, 2, 4, 6], 3, False), ([0, 3, 6, 9], 2, False),
    ([0, 4, 8], 2, False),                   # divides by twice the ratio
    ([0, 2, 4.2, 6], 2, True), ([0, 2, 4.3, 6.3], 2, False),
    ([0, 4, 2, 6], 2, False),                # two edges swapped
])
def test_presc23_periods_hold(edges, ratio, ok):
    period = 0.2e-9
    assert presc23.periods_hold([3e-12 + e * period for e in edges], period, ratio) is ok


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, float("nan"), 1.8e-9]])
def test_presc23_periods_refuse_too_few_or_garbled_edges(edges):
    with pytest.raises(ps.SimError):
        presc23.periods_hold(edges, 0.2e-9, 2)


def test_presc23_misses_count_an_fmax_below_the_requirement():
    assert presc23.misses(4.9e9, 0, 5.0e9) == 1
    assert presc23.misses(5.1e9, 0, 5.0e9) == 0
    assert presc23.misses(5.1e9, 2, 5.0e9) == 2
    assert presc23.misses(0.0, 1, 5.0e9) == 2


# ---- LOCK WINDOW FIGURES AND LIMITS ----
def test_read_bits_refuses_a_level_that_is_not_a_number():
    with pytest.raises(ps.SimError):
        pfd_lockwin.read_bits({"iw0": float("nan"), "sd0": 0.0}, 1, 0.7)


def test_window_edges_refuse_a_sweep_of_the_wrong_length():
    iw, sd = window(77, 75), [s > 0 for s in SKEWS_PS]
    with pytest.raises(ps.SimError):
        pfd_lockwin.edges(iw[1:], sd[1:])
    with pytest.raises(ps.SimError):
        pfd_lockwin.edges(iw, sd[:-1])


def test_offset_share_of_cycles_in_window():
    assert pfd_lockwin.inwin_share([True, False, False, False]) == pytest.approx(25.0)
    assert pfd_lockwin.inwin_share([False] * 49 + [True]) == pytest.approx(2.0)
    with pytest.raises(ps.SimError):
        pfd_lockwin.inwin_share([])


@pytest.mark.parametrize("order", [1, -1])
def test_lockwin_corner_figures_nominal_first_then_extremes(order):
    los, his = [77, 70, 85], [75, 90, 66]
    serrs, deads = [0, 2, 1], [4, 0, 6]
    seeds = lambda x: [x[0]] + x[1:][::order]  # noqa: E731
    fig = pfd_lockwin.corner_figures(seeds(los), seeds(his), seeds(serrs), seeds(deads), 2.0)
    assert (fig["window_lo_ps"], fig["window_hi_ps"]) == (77, 75)
    assert (fig["window_lo_min_ps"], fig["window_lo_max_ps"]) == (70, 85)
    assert (fig["window_hi_min_ps"], fig["window_hi_max_ps"]) == (66, 90)
    assert (fig["side_errors"], fig["side_deadband_ps"], fig["offset_inwin_pct"]) == (3, 6, 2.0)


def test_lockwin_corner_figures_refuse_a_run_without_an_edge():
    with pytest.raises(ps.SimError):
        pfd_lockwin.corner_figures([77, 70], [75], [0, 0], [0, 0], 2.0)
    with pytest.raises(ps.SimError):
        pfd_lockwin.corner_figures([], [], [], [], 2.0)


@pytest.mark.parametrize("los,his,serr,ok", [
    ([77, 70], [75, 90], 0, True), ([56, 70], [75, 104], 0, True),
    ([77, 55.5], [75, 90], 0, False), ([77, 70], [75, 104.5], 0, False),
    ([55.5, 70], [75, 90], 0, False), ([77, 70], [104.5, 90], 0, False),
    ([77, 70], [75, 90], 1, False),
])
def test_lockwin_limits(los, his, serr, ok):
    assert pfd_lockwin.limits_met(los, his, serr) is ok


# ---- REFERENCE MONITOR FIGURES AND LIMITS ----
def refmon_measures(lasts, firsts, nruns, rise=(40e-12, 55e-12), okrun=None):
    r = {"tfl": lasts[0] + 3.4e-9, "tfh": lasts[1] + 3.7e-9, "tr0": firsts[0] + rise[0], "tr1": firsts[1] + rise[1]}
    r.update({f"okrun{k}": v for k, v in enumerate(okrun or [0.69] * nruns)})
    return r


@pytest.mark.parametrize("rise", [(40e-12, 55e-12), (55e-12, 40e-12)])
def test_refmon_stop_figures_slower_return_and_lowest_level(rise):
    _, runs, lasts, firsts, _ = refmon.stimulus(2)
    for okrun in ([0.69, 0.61, 0.67], [0.61, 0.69, 0.67], [0.69, 0.67, 0.61]):
        fig = refmon.stop_figures(refmon_measures(lasts, firsts, len(runs), rise, okrun), len(runs), lasts, firsts)
        assert fig["fall_low"] == pytest.approx(3.4) and fig["fall_high"] == pytest.approx(3.7)
        assert fig["rise"] == pytest.approx(55.0) and fig["okrun"] == pytest.approx(0.61)


def test_refmon_stop_figures_refuse_a_garbled_or_missing_measure():
    _, runs, lasts, firsts, _ = refmon.stimulus(2)
    r = refmon_measures(lasts, firsts, len(runs))
    for key in ("tfl", "tfh", "tr1", "okrun2"):
        bad = dict(r, **{key: float("nan")})
        with pytest.raises(ps.SimError):
            refmon.stop_figures(bad, len(runs), lasts, firsts)
    del r["okrun2"]
    with pytest.raises(KeyError):
        refmon.stop_figures(r, len(runs), lasts, firsts)


def refmon_run(fall_low, fall_high, okrun, rise):
    return {"fall_low": fall_low, "fall_high": fall_high, "okrun": okrun, "rise": rise}


def test_refmon_corner_figures_over_nominal_and_seeds():
    nominal = refmon_run(3.4, 3.7, 0.69, 40.0)
    seeds = [refmon_run(3.2, 3.9, 0.62, 61.0), refmon_run(3.8, 3.3, 0.66, 48.0)]
    for allf in ([nominal] + seeds, [nominal] + seeds[::-1]):
        fig = refmon.corner_figures(allf)
        assert (fig["refok_fall_low_ns"], fig["refok_fall_high_ns"]) == (3.4, 3.7)
        assert (fig["refok_fall_max_ns"], fig["refok_fall_min_ns"]) == (3.9, 3.2)
        assert (fig["refok_min_running_v"], fig["refok_rise_ps"]) == (0.62, 61.0)
    with pytest.raises(ps.SimError):
        refmon.corner_figures([])


@pytest.mark.parametrize("fall_max,okrun,ok", [
    (5.2, 0.36, True), (5.25, 0.36, False), (3.4, 0.35, False), (3.4, 0.2, False), (3.4, 0.69, True),
])
def test_refmon_limits(fall_max, okrun, ok):
    assert refmon.corner_met({"refok_fall_max_ns": fall_max, "refok_min_running_v": okrun}, 0.7) is ok
