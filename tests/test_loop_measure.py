"""Known answers for the loop bench's measurements (benches/lib/loop_measure.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import loop_measure as lm  # noqa: E402

T = 4e-9


def test_phase_error_sign_and_size():
    ref = np.arange(5) * T + 1e-9
    fb = ref + np.array([20, -35, 0, 7, -300]) * 1e-12
    err = lm.phase_errors(ref, fb, T / 2)
    assert np.allclose(err * 1e12, [20, -35, 0, 7, -300], atol=1e-6)


def test_phase_error_swapped_edges_flip_sign():
    ref = np.arange(4) * T
    fb = ref + 50e-12
    assert np.all(lm.phase_errors(ref, fb, T / 2) > 0)
    assert np.all(lm.phase_errors(fb, ref, T / 2) < 0)


def test_phase_error_picks_nearest_edge():
    ref = np.array([10e-9])
    fb = np.array([9.7e-9, 10.2e-9, 14.2e-9])
    assert lm.phase_errors(ref, fb, T / 2)[0] == pytest.approx(0.2e-9)


def test_phase_error_refuses_unpaired_and_garbled():
    with pytest.raises(lm.MeasureError):
        lm.phase_errors([1e-9], [5e-9], T / 2)
    with pytest.raises(lm.MeasureError):
        lm.phase_errors([2e-9, 1e-9], [1e-9], T / 2)
    with pytest.raises(lm.MeasureError):
        lm.phase_errors([float("nan")], [1e-9], T / 2)
    with pytest.raises(lm.MeasureError):
        lm.phase_errors([], [1e-9], T / 2)


def test_lock_cycle_counts_consecutive_only():
    bits = [1] * 10 + [0] + [1] * 64 + [1] * 5
    assert lm.lock_cycle(bits, 64) == 74
    assert lm.lock_cycle([1] * 63 + [0] + [1] * 63, 64) is None
    assert lm.lock_cycle([1] * 64, 64) == 63
    with pytest.raises(lm.MeasureError):
        lm.lock_cycle([1, 2, 1], 2)


def test_logic_levels_refuse_midrail():
    assert list(lm.logic_levels([0.0, 0.69, 0.05, 0.6], 0.7)) == [0, 1, 0, 1]
    with pytest.raises(lm.MeasureError):
        lm.logic_levels([0.0, 0.35], 0.7)


def test_edges_per_period_catches_a_missing_edge():
    ck = np.arange(0, 70) * 0.25e-9 + 0.1e-9
    fb = np.array([0.12e-9, 4.12e-9, 8.12e-9, 12.12e-9])
    assert list(lm.edges_per_period(ck, fb)) == [16, 16, 16]
    ck_missing = np.delete(ck, 20)
    assert list(lm.edges_per_period(ck_missing, fb)) == [16, 15, 16]
    ck_double = np.arange(0, 140) * 0.125e-9 + 0.05e-9
    assert list(lm.edges_per_period(ck_double, fb)) == [32, 32, 32]
    with pytest.raises(lm.MeasureError):
        lm.edges_per_period(ck[:30], fb)


def test_filter_charge_of_a_known_step():
    t = np.linspace(0, 10e-9, 101)
    vcp = np.where(t < 5e-9, 0.40, 0.41)
    vz = np.where(t < 5e-9, 0.40, 0.402)
    caps = [("vcp", "0", 4e-12), ("nz", "0", 120e-12)]
    q = lm.filter_charge(t, {"vcp": vcp, "nz": vz}, caps, [1e-9, 9e-9])
    assert q[1] - q[0] == pytest.approx(4e-12 * 0.01 + 120e-12 * 0.002)
    with pytest.raises(lm.MeasureError):
        lm.filter_charge(t, {"vcp": vcp}, caps, [1e-9])
    with pytest.raises(lm.MeasureError):
        lm.filter_charge(t, {"vcp": vcp, "nz": vz}, caps, [11e-9])


def test_wrong_signs_both_orders_and_floor():
    assert lm.wrong_signs([20e-12, -15e-12, 1e-12], [3e-15, -2e-15, -1e-15], 2e-12) == (0, 2)
    assert lm.wrong_signs([20e-12, -15e-12], [-3e-15, -2e-15], 2e-12) == (1, 2)
    assert lm.wrong_signs([-15e-12, 20e-12], [-2e-15, -3e-15], 2e-12) == (1, 2)
    with pytest.raises(lm.MeasureError):
        lm.wrong_signs([1e-12], [1e-15, 2e-15], 2e-12)


def test_reference_spur_known_modulation():
    f0, fref = 4e9, 250e6
    k = np.arange(16 * 40)
    ideal = k / f0
    beta = 0.01                                  # rad peak: sideband 20 log10(beta / 2) = -46.0 dBc
    te = ideal + beta / (2 * math.pi * f0) * np.sin(2 * math.pi * fref * ideal)
    spur, f = lm.reference_spur(te, fref)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.2)
    assert f == pytest.approx(f0, rel=1e-6)
    spur2, _ = lm.reference_spur(ideal + 2 * beta / (2 * math.pi * f0) * np.sin(2 * math.pi * fref * ideal), fref)
    assert spur2 - spur == pytest.approx(6.02, abs=0.2)


def test_average_power_sign_and_window():
    t = np.linspace(0, 10e-9, 1001)
    idd = np.where(t < 5e-9, -1e-3, -3e-3)
    assert lm.average_power(t, idd, 0.7, 5.5e-9, 9.5e-9) == pytest.approx(2.1e-3)
    assert lm.average_power(t, idd, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)
    with pytest.raises(lm.MeasureError):
        lm.average_power(t, idd, 0.7, 9e-9, 8e-9)


def test_pwl_fit_solve_and_slope():
    pts = lm.pwl_fit([(0.5, 4.4e9), (0.2, 3.8e9), (0.35, 4.0e9), (0.15, 3.7e9), (0.55, 4.5e9)])
    assert pts[0] == (0.15, 3.7e9)
    assert lm.pwl_solve(pts, 4.2e9) == pytest.approx(0.425)
    assert lm.pwl_slope(pts, 0.3) == pytest.approx(0.2e9 / 0.15)
    with pytest.raises(lm.MeasureError):
        lm.pwl_solve(pts, 4.6e9)
    with pytest.raises(lm.MeasureError):
        lm.pwl_fit([(0.2, 4e9), (0.3, 3.9e9), (0.4, 4.1e9), (0.5, 4.2e9), (0.55, 4.3e9)])
    with pytest.raises(lm.MeasureError):
        lm.pwl_fit([(0.2, 4e9), (0.3, 4.1e9)])


def test_edge_frequency_known_clock_and_window():
    ck = np.arange(200) * 0.25e-9 + 0.03e-9
    assert lm.edge_frequency(ck, 5e-9, 15e-9) == pytest.approx(4e9, rel=1e-9)
    assert lm.edge_frequency(np.arange(200) * 0.5e-9, 5e-9, 15e-9) == pytest.approx(2e9, rel=1e-9)
    # a slower ring after 10 ns: only the window's own edges count
    late = np.concatenate([ck[ck < 10e-9], 10e-9 + np.arange(1, 40) * 0.26e-9])
    assert lm.edge_frequency(late, 1e-9, 9.9e-9) == pytest.approx(4e9, rel=1e-9)
    assert lm.edge_frequency(late, 10.1e-9, 20e-9) == pytest.approx(1 / 0.26e-9, rel=1e-9)
    with pytest.raises(lm.MeasureError):
        lm.edge_frequency(ck, 5e-9, 6e-9)
    with pytest.raises(lm.MeasureError):
        lm.edge_frequency(ck[::-1], 5e-9, 15e-9)
    with pytest.raises(lm.MeasureError):
        lm.edge_frequency([1e-9, float("nan"), 2e-9], 0, 3e-9, least=2)


def test_divider_latency_known_delay_and_swapped_edges():
    ck = np.arange(100) * 0.25e-9
    fb = ck[[16, 32, 48]] + 60e-12
    assert np.allclose(lm.divider_latency(ck, fb) * 1e12, [60, 60, 60])
    assert np.allclose(lm.divider_latency(ck, ck[[16, 32]] + 120e-12) * 1e12, [120, 120])
    # ck and fb swapped: each VCO edge is read against the last fb edge, not the 60 ps
    assert not np.allclose(lm.divider_latency(fb, ck[ck > fb[0]][:3]) * 1e12, 60)
    with pytest.raises(lm.MeasureError):
        lm.divider_latency(ck[20:], fb[:1])
    with pytest.raises(lm.MeasureError):
        lm.divider_latency(ck, [5e-9, 4e-9])


def test_step_error_worst_cycle_both_orders():
    start = 300.0
    model = np.array([300.0, 240.0, 170.0, 110.0, 60.0, 20.0])
    run = model + np.array([0.0, 6.0, -30.0, 3.0, 0.0, -1.0])
    assert lm.step_error(run, model, start) == (pytest.approx(0.1), 2)
    assert lm.step_error(model, run, start) == (pytest.approx(0.1), 2)
    assert lm.step_error(run[::-1], model[::-1], start) == (pytest.approx(0.1), 3)
    assert lm.step_error(run, model, start / 2)[0] == pytest.approx(0.2)
    # the worst first, and the worst last
    assert lm.step_error([0, 0, 0], [-9.0, 4.0, 1.0], 30.0) == (pytest.approx(0.3), 0)
    assert lm.step_error([0, 0, 0], [1.0, 4.0, -9.0], 30.0) == (pytest.approx(0.3), 2)


def test_step_error_refuses_garbled_responses():
    with pytest.raises(lm.MeasureError):
        lm.step_error([1.0, 2.0], [1.0, 2.0, 3.0], 300.0)
    with pytest.raises(lm.MeasureError):
        lm.step_error([1.0, float("nan")], [1.0, 2.0], 300.0)
    with pytest.raises(lm.MeasureError):
        lm.step_error([1.0, 2.0], [1.0, 2.0], 0.0)
    with pytest.raises(lm.MeasureError):
        lm.step_error([], [], 300.0)


def test_charge_zero_finds_the_pump_offset_and_its_gain():
    e = [21.2e-12, 18.1e-12, 12.0e-12, 6.1e-12, 2.2e-12, 0.6e-12]
    q = [1.3e-3 * (x - 6e-12) for x in e]
    gain, zero = lm.charge_zero(e, q)
    assert gain == pytest.approx(1.3e-3) and zero == pytest.approx(6e-12)
    gain, zero = lm.charge_zero(e[::-1], q[::-1])
    assert gain == pytest.approx(1.3e-3) and zero == pytest.approx(6e-12)
    gain, _ = lm.charge_zero(e, [-x for x in q])          # a pump wired the wrong way round
    assert gain == pytest.approx(-1.3e-3)


def test_charge_zero_fails_on_too_few_flat_or_garbled_cycles():
    for e, q in (([1e-12, 2e-12], [1e-15, 2e-15]), ([5e-12] * 4, [1e-15, 2e-15, 3e-15, 4e-15]),
                 ([1e-12, 2e-12, float("nan")], [1e-15, 2e-15, 3e-15]), ([1e-12, 2e-12, 3e-12], [1e-15, 2e-15])):
        with pytest.raises(lm.MeasureError):
            lm.charge_zero(e, q)


def test_wrong_signs_are_judged_from_the_no_charge_point():
    e = [21.2e-12, 12.0e-12, 6.1e-12, 2.2e-12, 0.6e-12, 4.2e-12]
    q = [19.6e-15, 9.2e-15, 1.4e-15, -4.7e-15, -7.2e-15, -1.8e-15]
    assert lm.wrong_signs(e, q, 2e-12) == (2, 5)                 # from zero error: the offset looks like wrong signs
    assert lm.wrong_signs(e, q, 2e-12, 6e-12) == (0, 4)          # from the pump's 6 ps no-charge point
    assert lm.wrong_signs(e, [-x for x in q], 2e-12, 6e-12) == (4, 4)


# ---- SMALL STEP ----
# A step of 10 ps at index 8, after 8 cycles at each response's own level. Model 10 x 0.7^k, run 10 x 0.5^k: the
# difference peaks at k = 2 (4.90 - 2.50 = 2.40 ps, 24 %); the model leaves the 1 ps band last at k = 6 (1.18 ps),
# the run at k = 3 (1.25 ps), so they settle at 7 and 4 cycles after the step.
def small_case(step=10.0, run_level=-0.5, model_level=0.2, after=24):
    k = np.arange(after)
    run = np.concatenate([np.full(8, run_level), run_level + step * 0.5 ** k])
    model = np.concatenate([np.full(8, model_level), model_level + step * 0.7 ** k])
    return run, model


def test_small_step_known_answer():
    run, model = small_case()
    worst, k, settled_run, settled_model = lm.small_step_error(run, model, 8, 10.0)
    assert worst == pytest.approx(0.24) and k == 2
    assert (settled_run, settled_model) == (4, 7)


def test_small_step_both_orders():
    run, model = small_case()
    worst, k, settled_run, settled_model = lm.small_step_error(model, run, 8, 10.0)
    assert (worst, k) == (pytest.approx(0.24), 2)
    assert (settled_run, settled_model) == (7, 4)


def test_small_step_share_of_the_step_and_its_sign():
    run, model = small_case(step=20.0)
    assert lm.small_step_error(run, model, 8, 20.0)[0] == pytest.approx(0.24)
    run, model = small_case(step=-10.0)
    assert lm.small_step_error(run, model, 8, -10.0)[:2] == (pytest.approx(0.24), 2)


def test_small_step_levels_taken_from_the_cycles_before():
    a = lm.small_step_error(*small_case(run_level=3.0, model_level=-2.0), 8, 10.0)
    b = lm.small_step_error(*small_case(run_level=0.0, model_level=0.0), 8, 10.0)
    assert a == pytest.approx(b)


def test_small_step_ignores_cycles_after_both_settled():
    run, model = small_case()
    run[8 + 20], model[8 + 20] = run[8 + 20] + 0.9, model[8 + 20] - 0.9
    assert lm.small_step_error(run, model, 8, 10.0)[:2] == (pytest.approx(0.24), 2)


def test_small_step_counts_a_late_excursion_as_unsettled_span():
    run, model = small_case()
    run[8 + 12] += 1.5                   # the run leaves the band again at k = 12
    worst, k, settled_run, _ = lm.small_step_error(run, model, 8, 10.0)
    assert settled_run == 13 and worst == pytest.approx(0.24)


@pytest.mark.parametrize("step", [5.0, -10.0, 20.0])
def test_small_step_misplaced_or_wrong_size_fails(step):
    run, model = small_case()
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run, model, 8, step)


def test_small_step_at_the_wrong_cycle_fails():
    run, model = small_case()
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run, model, 7, 10.0)
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run, model, 9, 10.0)


def test_small_step_still_moving_fails():
    run, model = small_case()
    run[-4:] += 2.0
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run, model, 8, 10.0)


def test_small_step_refuses_garbled_responses():
    run, model = small_case()
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run[:-1], model, 8, 10.0)
    bad = run.copy()
    bad[12] = float("nan")
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(bad, model, 8, 10.0)
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run, model, 8, 0.0)
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run, model, 4, 10.0)
    with pytest.raises(lm.MeasureError):
        lm.small_step_error(run[:20], model[:20], 8, 10.0)
