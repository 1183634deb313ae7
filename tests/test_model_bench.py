"""Measurements of the model bench (benches/model.py) on signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402


# LEVEL FREQUENCIES
def test_level_frequencies_of_two_levels():
    first = 1e-9 + np.arange(12) / 3.0e9
    second = first[-1] + 0.5e-9 + np.arange(12) / 3.3e9
    edges = np.concatenate([first, second])
    got = bench.level_freqs(edges, [(1e-9, first[-1]), (second[0], second[-1])], 4)
    assert got == pytest.approx([3.0e9, 3.3e9], rel=1e-9)


def test_level_with_too_few_edges_fails():
    edges = np.arange(10) / 3e9
    with pytest.raises(ValueError):
        bench.level_freqs(edges, [(0.0, 2.5 / 3e9)], 4)


def test_edges_out_of_order_fail():
    with pytest.raises(ValueError):
        bench.level_freqs(np.array([3e-10, 1e-10, 2e-10, 4e-10, 5e-10, 6e-10]), [(0, 1e-9)], 2)


# STEP ERROR OF THE TRAP
def ring_at(f, h, c=5.0):
    return f * (1 - c * (f * h) ** 2)


def test_step_error_recovers_its_constant():
    fine, coarse = ring_at(3e9, 2e-12), ring_at(3e9, 5e-12)
    assert bench.step_error(fine, coarse, 2e-12, 5e-12) == pytest.approx(5.0, rel=2e-3)


def test_coarse_runs_taken_to_the_fine_step():
    c = bench.step_error(ring_at(3e9, 2e-12), ring_at(3e9, 5e-12), 2e-12, 5e-12)
    assert bench.at_fine_step(ring_at(3e9, 5e-12), 5e-12, c, 2e-12) == pytest.approx(ring_at(3e9, 2e-12), rel=1e-5)
    # a faster band has a larger error (0.19 % more at 4.2 GHz than at 2 ps, against 0.09 % at 3 GHz), taken out too
    f = ring_at(4.2e9, 5e-12)
    assert ring_at(4.2e9, 2e-12) / f - 1 == pytest.approx(0.001856, rel=0.01)
    assert bench.at_fine_step(f, 5e-12, c, 2e-12) == pytest.approx(ring_at(4.2e9, 2e-12), rel=1e-5)
    # a run already at the fine step is left alone
    assert bench.at_fine_step(3e9, 2e-12, c, 2e-12) == 3e9


def test_a_coarse_step_that_runs_fast_sends_every_run_to_the_fine_step():
    assert bench.step_plan(3.0e9, 3.0018e9, 2e-12, 5e-12) == (0.0, 2e-12)
    c, step = bench.step_plan(ring_at(3e9, 2e-12), ring_at(3e9, 5e-12), 2e-12, 5e-12)
    assert c == pytest.approx(5.0, rel=2e-3) and step is None
    with pytest.raises(ValueError):
        bench.step_plan(3.0e9, 3.1e9, 2e-12, 5e-12)      # 3 % fast: garbled, not a step error
    with pytest.raises(ValueError):
        bench.step_plan(3.0e9, 2.9e9, 2e-12, 5e-12)      # over 1 % slow


@pytest.mark.parametrize("fine,coarse,h_fine,h_coarse", [
    (3.0e9, 3.003e9, 2e-12, 5e-12),      # coarse faster than fine
    (3.0e9, 2.9e9, 2e-12, 5e-12),        # over 1 % apart
    (3.0e9, 2.997e9, 5e-12, 2e-12),      # steps swapped
    (3.0e9, float("nan"), 2e-12, 5e-12),
])
def test_garbled_step_error_fails(fine, coarse, h_fine, h_coarse):
    with pytest.raises(ValueError):
        bench.step_error(fine, coarse, h_fine, h_coarse)


# ROWS OVER NOMINAL AND SEEDS
class _Loop:
    def __init__(self, n):
        self.n = n


def rows(bws, pms):
    return {10 + k: {"bw": bw, "pm": pm, "loop": _Loop(10 + k)} for k, (bw, pm) in enumerate(zip(bws, pms))}


@pytest.mark.parametrize("order", [("nominal", "seed 1"), ("seed 1", "nominal")])
def test_rows_take_the_worst_of_nominal_and_seeds(order, capsys):
    sets = {"nominal": rows([8e6, 9e6], [58.0, 55.0]), "seed 1": rows([7e6, 12e6], [60.0, 49.0])}
    bench.summary("", {k: sets[k] for k in order})
    out = capsys.readouterr().out
    assert "bw_min_mhz = 7.000" in out and "bw_max_mhz = 12.000" in out and "pm_min_deg = 49.000" in out
    assert "# pm_min_deg: seed 1, N = 11" in out


def test_rows_skip_a_lock_point_that_is_missing(capsys):
    sets = {"nominal": {**rows([8e6], [58.0]), 16: {"error": "no band"}}}
    bench.summary("x_", sets)
    assert "x_bw_min_mhz = 8.000" in capsys.readouterr().out


# RING KICKS
def kicked_ring(kicks, period=250e-12, cycles=40, dt=0.05e-12, vdd=0.7):
    """p1 of a ring whose phase jumps by the given radians at the given times (rising crossing at phase 0)."""
    t = np.arange(0, cycles * period, dt)
    phase = 2 * math.pi * t / period
    for tk, jump in kicks:
        phase = phase + np.where(t >= tk, jump, 0.0)
    return t, vdd / 2 * (1 + np.sin(phase))


def test_kick_shifts_and_phases():
    period = 250e-12
    kicks = [(5.3 * period, 0.02), (9.7 * period, -0.04), (13.45 * period, 0.01)]
    t, p1 = kicked_ring(kicks, period)
    phases, shifts, t_period = bench.kick_response(t, p1, [k for k, _ in kicks], 0.7)
    # an advance of x rad brings the later edges x / 2 pi of a period earlier
    want = [j / (2 * math.pi) * period for _, j in kicks]
    assert shifts == pytest.approx(want, abs=0.02e-12)
    # each kick's phase is read from the edge before it, which its predecessors have moved
    assert phases == pytest.approx([0.3, 0.7 + 0.02 / (2 * math.pi), 0.45 - 0.02 / (2 * math.pi)], abs=2e-3)
    assert t_period == pytest.approx(period, rel=1e-3)


def test_kick_near_the_edge_is_left_out():
    period = 250e-12
    t, p1 = kicked_ring([(6.01 * period, 0.02), (10.5 * period, 0.02)], period)
    phases, shifts, _ = bench.kick_response(t, p1, [6.01 * period, 10.5 * period], 0.7)
    assert len(phases) == 1 and phases[0] == pytest.approx(0.5 + 0.02 / (2 * math.pi), abs=2e-3)


def test_kick_without_periods_after_it_fails():
    period = 250e-12
    t, p1 = kicked_ring([(38.5 * period, 0.02)], period)
    with pytest.raises(ValueError):
        bench.kick_response(t, p1, [38.5 * period], 0.7)


def test_stopped_ring_fails():
    t = np.linspace(0, 5e-9, 1000)
    with pytest.raises(ValueError):
        bench.kick_response(t, np.full_like(t, 0.35), [1e-9], 0.7)


# MODEL AGAINST ITS LOOP EQUATIONS
def test_f3db_error():
    assert bench.f3db_error_pct(11e6, 10e6) == pytest.approx(10.0)
    assert bench.f3db_error_pct(9e6, 10e6) == pytest.approx(10.0)
    assert bench.f3db_error_pct(20e6, 10e6) == pytest.approx(100.0)
    assert bench.f3db_error_pct(5e6, 10e6) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        bench.f3db_error_pct(-1e6, 10e6)
    with pytest.raises(ValueError):
        bench.f3db_error_pct(10e6, float("nan"))


# COLD START
def cold(us, researches=0, failures=0):
    return {"cold_start_us": us, "researches": researches, "failures": failures}


def test_worst_cold_start_in_both_orders():
    runs = {(10, 0.0): cold(2.1), (16, 1000.0): cold(3.4), (16, 0.0): cold(2.9)}
    assert bench.worst_cold_start(runs) == (3.4, (16, 1000.0))
    assert bench.worst_cold_start(dict(reversed(list(runs.items())))) == (3.4, (16, 1000.0))


@pytest.mark.parametrize("bad", [cold(2.0, researches=1), {"failures": 1, "researches": 0}, {"cold_start_us": 2.0}])
def test_cold_start_with_a_re_search_or_no_lock_fails(bad):
    with pytest.raises(ValueError):
        bench.worst_cold_start({(10, 0.0): cold(2.1), (12, 0.0): bad})


def test_failed_checks_do_not_hide_a_lock_time():
    runs = {(10, 0.0): cold(2.7, failures=19), (12, 0.0): cold(2.6)}
    assert bench.worst_cold_start(runs) == (2.7, (10, 0.0))


def test_no_cold_start_runs_fail():
    with pytest.raises(ValueError):
        bench.worst_cold_start({})


# FILTER FROM THE LF LEAF
LF = """.subckt lf vcp vctrl vss
R1 vcp nz 830
C1 nz vss 120p
C2 vcp vss 4p
R3 vcp vctrl 1.1k
C3 vctrl vss 0.8p
Cw_vcp vcp vss 0.15f
.ends
"""


def leaf(monkeypatch, tmp_path, text):
    path = tmp_path / "lf.spice"
    path.write_text(text)
    monkeypatch.setattr(bench.ps, "_netlist_files", lambda: [path])


def test_filter_values_of_the_leaf(monkeypatch, tmp_path):
    leaf(monkeypatch, tmp_path, LF)
    got = bench.filter_values()
    assert got == pytest.approx(dict(r1=830, c1=120e-12, c2=4.00015e-12, r3=1100, c3=0.8e-12), rel=1e-12)


def test_filter_values_follow_the_nodes_not_the_names(monkeypatch, tmp_path):
    swapped = LF.replace("R1 vcp nz 830", "R1 vcp nz 83").replace("R3 vcp vctrl 1.1k", "R3 vcp vctrl 11k")
    leaf(monkeypatch, tmp_path, swapped.replace("C1 nz vss 120p", "C1 vss nz 12p"))
    got = bench.filter_values()
    assert (got["r1"], got["r3"], got["c1"]) == pytest.approx((83, 11e3, 12e-12), rel=1e-12)


@pytest.mark.parametrize("text", [LF.replace("R3 vcp vctrl 1.1k\n", ""), LF.replace("lf", "lpf", 1),
                                  LF.replace("830", "830q")])
def test_filter_values_refuse_a_leaf_that_is_not_the_filter(monkeypatch, tmp_path, text):
    leaf(monkeypatch, tmp_path, text)
    with pytest.raises(bench.ps.SimError):
        bench.filter_values()
