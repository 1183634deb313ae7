"""Measurements of the cp_pulse bench on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import cp_pulse  # noqa: E402
import pump_charge as cp  # noqa: E402

CASES = ROOT / "tests/cases"


def pump(skews_ps, up=0.9, down=1.3, offset_ps=0.0):
    """Charge (fC) of an ideal pump whose up side gives `up` fC/ps and down side `down`, zero at offset_ps."""
    s = np.asarray(skews_ps, float) - offset_ps
    return list(np.where(s >= 0, up * s, down * s))


# CHARGE PER CYCLE
def test_charge_of_a_pulse_train():
    # each 4 ns cycle: +1 mA for 101 ps (1 ps ramps), then -1 mA for 51 ps: 101 - 51 = 50 fC
    t, i = [0.0], [0.0]
    for c in range(3):
        t0 = 1e-9 + c * 4e-9
        for dt, v in ((0, 0), (1e-12, 1e-3), (101e-12, 1e-3), (102e-12, 0), (2e-9, 0), (2.001e-9, -1e-3),
                      (2.051e-9, -1e-3), (2.052e-9, 0)):
            t.append(t0 + dt)
            i.append(v)
    t.append(13e-9)
    i.append(0.0)
    q = cp.cycle_charges(t, i, [0.5e-9, 4.5e-9, 8.5e-9], 4e-9)
    assert q == pytest.approx([50e-15] * 3, abs=1e-20)


def test_charge_on_uneven_timepoints_with_interpolated_ends():
    t = np.array([0.0, 1e-12, 3e-12, 7e-12, 8e-12])
    i = np.array([0.0, 2e-3, 2e-3, 2e-3, 0.0])
    # window 0.5 to 7.5 ps: 1e-3 at 0.5 ps, 2e-3 from 1 to 7 ps, 1e-3 at 7.5 ps
    expected = (1e-3 + 2e-3) / 2 * 0.5e-12 + 2e-3 * 6e-12 + (2e-3 + 1e-3) / 2 * 0.5e-12
    assert cp.cycle_charges(t, i, [0.5e-12], 7e-12)[0] == pytest.approx(expected, rel=1e-12)


def test_charge_doubles_with_the_current():
    t = np.linspace(0, 1e-9, 101)
    one = cp.cycle_charges(t, 1e-3 * np.ones_like(t), [0.0], 1e-9)[0]
    two = cp.cycle_charges(t, 2e-3 * np.ones_like(t), [0.0], 1e-9)[0]
    assert (one, two) == (pytest.approx(1e-12), pytest.approx(2e-12))


def test_charge_sign_follows_the_current():
    t = np.linspace(0, 1e-9, 101)
    assert cp.cycle_charges(t, -1e-3 * np.ones_like(t), [0.0], 1e-9)[0] == pytest.approx(-1e-12)


def test_a_cycle_outside_the_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(cp.BenchError):
        cp.cycle_charges(t, np.zeros_like(t), [0.5e-9], 1e-9)


def test_time_running_backwards_fails():
    with pytest.raises(cp.BenchError):
        cp.cycle_charges([0.0, 2e-12, 1e-12], [0.0, 0.0, 0.0], [0.0], 1e-12)


# STATIC OFFSET
@pytest.mark.parametrize("offset", [-7.5, 0.0, 4.2, 10.0])
def test_static_offset_of_a_linear_charge(offset):
    q = pump(cp.SKEWS_PS, up=1.1, down=1.1, offset_ps=offset)
    assert cp.zero_skew(cp.SKEWS_PS, q) == pytest.approx(offset, abs=1e-9)


def test_static_offset_is_read_linearly_between_sweep_points():
    skews = [-150, -100, -10, 10, 100, 150]
    q = pump(skews, up=0.9, down=1.3, offset_ps=4.2)
    # between -10 ps (-1.3 x 14.2 fC) and +10 ps (0.9 x 5.8 fC)
    assert cp.zero_skew(skews, q) == pytest.approx(-10 + 20 * 18.46 / (18.46 + 5.22), abs=1e-9)


def test_static_offset_is_not_halved_or_doubled():
    q = pump(cp.SKEWS_PS, up=1.0, down=1.0, offset_ps=5.0)
    assert cp.zero_skew(cp.SKEWS_PS, q) == pytest.approx(5.0, abs=1e-9)


def test_a_pump_of_the_wrong_sign_fails():
    q = [-x for x in pump(cp.SKEWS_PS)]
    with pytest.raises(cp.BenchError):
        cp.zero_skew(cp.SKEWS_PS, q)


def test_a_charge_that_changes_sign_twice_fails():
    q = [-5, 1, -1, 2, 4, 6]
    with pytest.raises(cp.BenchError):
        cp.zero_skew([-150, -100, -10, 10, 100, 150], q)


def test_skews_out_of_order_fail():
    with pytest.raises(cp.BenchError):
        cp.zero_skew([-150, 10, -10, 100], [-5, 1, -1, 4])


# SLOPES
def test_slopes_of_each_side():
    up, down = cp.far_slopes(cp.SKEWS_PS, pump(cp.SKEWS_PS, up=0.9, down=1.3))
    assert up == pytest.approx(0.9, abs=1e-9)
    assert down == pytest.approx(1.3, abs=1e-9)


def test_slopes_are_not_swapped():
    up, down = cp.far_slopes(cp.SKEWS_PS, pump(cp.SKEWS_PS, up=1.3, down=0.9))
    assert (round(up, 6), round(down, 6)) == (1.3, 0.9)


def test_slopes_double_with_the_charge():
    up, down = cp.far_slopes(cp.SKEWS_PS, [2 * x for x in pump(cp.SKEWS_PS, up=0.9, down=1.3)])
    assert (up, down) == (pytest.approx(1.8, abs=1e-9), pytest.approx(2.6, abs=1e-9))


def test_a_falling_slope_fails():
    with pytest.raises(cp.BenchError):
        cp.far_slopes(cp.SKEWS_PS, [-x for x in pump(cp.SKEWS_PS)])


# BALANCE
def test_balance_of_a_weak_up_side():
    q = pump(cp.SKEWS_PS, up=0.9, down=1.3)
    # (90 - 130) / ((90 + 130) / 2)
    assert cp.balance_pct(cp.SKEWS_PS, q) == pytest.approx(-36.3636, abs=1e-3)


def test_balance_of_a_weak_down_side_has_the_other_sign():
    q = pump(cp.SKEWS_PS, up=1.03, down=0.97)
    assert cp.balance_pct(cp.SKEWS_PS, q) == pytest.approx(6.0, abs=1e-9)


def test_balance_of_a_matched_pump_is_zero():
    assert cp.balance_pct(cp.SKEWS_PS, pump(cp.SKEWS_PS, up=0.96, down=0.96)) == pytest.approx(0.0, abs=1e-9)


def test_balance_needs_its_points():
    with pytest.raises(cp.BenchError):
        cp.balance_pct([-150, 0, 150], [-1, 0, 1])


def test_balance_mixes_slopes_and_offset():
    # unequal slopes that an offset hides: the balance reads near zero while the slopes differ by 10 %
    q = pump(cp.SKEWS_PS, up=1.0, down=1.1, offset_ps=-4.76)
    assert abs(cp.balance_pct(cp.SKEWS_PS, q)) < 0.1
    up, down = cp.far_slopes(cp.SKEWS_PS, q)
    assert up / down == pytest.approx(1 / 1.1, rel=1e-9)


def test_balance_of_an_up_side_twice_the_down_side():
    q = pump(cp.SKEWS_PS, up=2.0, down=1.0)
    # (200 - 100) / ((200 + 100) / 2)
    assert cp.balance_pct(cp.SKEWS_PS, q) == pytest.approx(66.6667, abs=1e-3)


def test_balance_does_not_change_with_the_pump_current():
    q = pump(cp.SKEWS_PS, up=1.03, down=0.97)
    assert cp.balance_pct(cp.SKEWS_PS, [2 * x for x in q]) == pytest.approx(cp.balance_pct(cp.SKEWS_PS, q), abs=1e-9)


def test_balance_of_a_pump_of_the_wrong_sign_fails():
    with pytest.raises(cp.BenchError):
        cp.balance_pct(cp.SKEWS_PS, [-x for x in pump(cp.SKEWS_PS)])


# WORST OVER SEEDS
@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 2.0, 1.0], -3.0),
                                              ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert cp.worst(values) == expected


def test_worst_keeps_the_sign_of_a_negative_worst():
    assert cp.worst([2.5, -2.5001]) == -2.5001 and cp.worst([-2.5001, 2.5]) == -2.5001


def test_worst_of_nothing_fails():
    with pytest.raises(cp.BenchError):
        cp.worst([])


# WAVEFORM FILES
def test_a_good_file_reads():
    data = cp.load_columns(CASES / "cp_charge_ok.dat", 2)
    assert data.shape == (3, 2) and data[1, 1] == 1e-3


@pytest.mark.parametrize("name", ["cp_charge_garbled.dat", "cp_charge_short_line.dat"])
def test_a_garbled_file_fails(name):
    with pytest.raises(cp.BenchError):
        cp.load_columns(CASES / name, 2)


def test_a_missing_file_fails():
    with pytest.raises(OSError):
        cp.load_columns(CASES / "cp_no_such_file.dat", 2)


# SMALL-SIGNAL SLOPE AT THE OFFSET
def steep(skews_ps, near=2.0, far=1.0, width=10.0, offset_ps=0.0):
    """Charge (fC) of a pump whose slope is `near` fC/ps within +-width ps of offset_ps and `far` beyond, so an
    extra (near - far) width fC builds up near zero on each side."""
    out = []
    for s in np.asarray(skews_ps, float) - offset_ps:
        inner = max(-width, min(width, s))
        out.append(near * inner + far * (s - inner))
    return out


@pytest.mark.parametrize("offset", [-3.0, 0.0, 2.5])
def test_slope_at_the_offset_is_the_steep_one(offset):
    q = steep(cp.SKEWS_PS, near=2.1, far=1.0, offset_ps=offset)
    assert cp.slope_at_zero(cp.SKEWS_PS, q) == pytest.approx(2.1, rel=1e-9)


def test_slope_at_the_offset_of_a_linear_pump_is_its_slope():
    q = pump(cp.SKEWS_PS, up=0.96, down=0.96, offset_ps=7.0)
    assert cp.slope_at_zero(cp.SKEWS_PS, q) == pytest.approx(0.96, rel=1e-9)


def test_slope_at_the_offset_takes_the_side_it_lies_on():
    # the sides meet at zero skew; a constant charge moves the zero to +2.5 ps (up side) or -2.5 ps (down side)
    q = pump(cp.SKEWS_PS, up=0.9, down=1.3)
    assert cp.slope_at_zero(cp.SKEWS_PS, [x - 2.25 for x in q]) == pytest.approx(0.9)
    assert cp.slope_at_zero(cp.SKEWS_PS, [x + 3.25 for x in q]) == pytest.approx(1.3)


# EXTRA CHARGE NEAR ZERO
# e(s) = Q(s) - Q(0) - k s for every skew 0 < |s| <= 20 ps, k the slope of s's side beyond 40 ps (Icp in pulses);
# the figure is the largest 100 |e(s)| / (k |s|), which the architecture holds to 10 % of Icp times the skew.
def test_a_linear_pump_has_no_extra_charge():
    pct, _, fc = cp.extra_charge(cp.SKEWS_PS, pump(cp.SKEWS_PS, up=0.9, down=1.3))
    assert pct == pytest.approx(0.0, abs=1e-9) and fc == pytest.approx(0.0, abs=1e-9)


def test_an_offset_alone_is_not_extra_charge():
    pct, _, _ = cp.extra_charge(cp.SKEWS_PS, [x + 3.0 for x in pump(cp.SKEWS_PS, up=1.0, down=1.0)])
    assert pct == pytest.approx(0.0, abs=1e-9)


def test_extra_charge_of_a_doubled_slope_near_zero():
    # slope 2 within +-10 ps, 1 beyond: at 5 ps the charge is 10 fC against 5, 100 % extra; at 20 ps 20 + 10 - 20
    pct, at, fc = cp.extra_charge(cp.SKEWS_PS, steep(cp.SKEWS_PS, near=2.0, far=1.0))
    assert pct == pytest.approx(100.0, rel=1e-9) and abs(at) == 5 and fc == pytest.approx(10.0, rel=1e-9)


def test_extra_charge_scales_with_the_slope_not_the_current():
    a = cp.extra_charge(cp.SKEWS_PS, steep(cp.SKEWS_PS, near=1.1, far=1.0))[0]
    b = cp.extra_charge(cp.SKEWS_PS, [3 * x for x in steep(cp.SKEWS_PS, near=1.1, far=1.0)])[0]
    assert a == pytest.approx(10.0, rel=1e-9) and b == pytest.approx(a, rel=1e-9)


@pytest.mark.parametrize("mirror", [False, True])
def test_extra_charge_finds_the_worse_side_in_either_order(mirror):
    # extra on one side only: 4 fC at 5 ps on that side (80 % of 5 fC)
    q = [1.0 * s + (4.0 if 0 < s <= 20 else 0.0) for s in cp.SKEWS_PS]
    if mirror:
        q = [-x for x in reversed(q)]
    pct, at, fc = cp.extra_charge(cp.SKEWS_PS, q)
    assert pct == pytest.approx(80.0, rel=1e-9) and at == (-5 if mirror else 5) and fc == pytest.approx(4.0)


def test_extra_charge_needs_zero_skew():
    skews = [x for x in cp.SKEWS_PS if x != 0]
    with pytest.raises(cp.BenchError):
        cp.extra_charge(skews, pump(skews))


def test_extra_charge_needs_points_near_zero():
    skews = [-150, -100, -40, 0, 40, 100, 150]
    with pytest.raises(cp.BenchError):
        cp.extra_charge(skews, pump(skews))


# SETTLING
def test_a_reading_that_moved_more_than_the_limit_is_unsettled():
    assert cp.unsettled([10.0, 20.0, 30.0], [9.0, 22.5, 28.1]) == [1]
    assert cp.unsettled([10.0, 20.0], [12.0, 18.0]) == []


def test_an_unsettled_sweep_fails():
    s = cp.Sweep([-100, 0, 100], [-100.0, 0.0, 100.0], [-100.5, 0.0, 97.4], [0.0, 0.0, 0.0])
    with pytest.raises(cp.BenchError, match="100 ps"):
        s.check_settled()


def test_a_missing_cycle_before_fails():
    with pytest.raises(cp.BenchError):
        cp.unsettled([1.0, 2.0], [1.0])


# SCHEDULE
def test_each_side_runs_outwards_from_zero():
    down, up = cp.sides(cp.SKEWS_PS)
    assert down[0] == 0 and down[-1] == -150 and up[0] == 5 and up[-1] == 150
    assert sorted(down + up) == sorted(cp.SKEWS_PS)


def test_sweep_has_five_ps_steps_within_forty():
    near = [s for s in cp.SKEWS_PS if abs(s) <= 40]
    assert near == list(range(-40, 41, 5)) and min(cp.SKEWS_PS) == -150 and max(cp.SKEWS_PS) == 150


def test_every_skew_is_held_and_read_on_its_last_cycle():
    run = [0, -5, -10, -100, -150]
    cycles, read = cp.schedule(run)
    assert cycles == [0, 0, 0, -5, -5, -10, -10, -100, -100, -100, -150, -150, -150]
    assert read == [2, 4, 6, 9, 12]
    assert all(cycles[k] == cycles[k - 1] for k in read)


def test_a_skew_twice_fails():
    with pytest.raises(cp.BenchError):
        cp.sides([0, 5, 5])


def test_both_inputs_clear_the_detector_before_the_first_cycle():
    for line in cp.deck("", "", 0.35, "nz", 6, [5, 5]).splitlines():
        if line.startswith(("Vref", "Vfb")):
            pts = line.split("(")[1].rstrip(")").split()
            times = [float(t) for t in pts[0::2]]
            assert times[1] < cp.T_CLEAR < times[2] < times[4] < cp.T0 - cp.EDGE / 2 <= times[5] + 1e-18
            assert sorted(times) == times


def test_the_deck_reads_the_dump_inside_the_pump():
    text = cp.deck("", "", 0.35, "nz", 6, [0, 0, 5, 5])
    assert "v(xcp.dump)" in text and ".ic v(vcp)=0.35" in text
    assert "xcp up upb dn dnb vdd vdd 0 vdd iref cpo vdd 0 cp" in text


# FIGURES OF ONE SWEEP
def test_figures_of_a_known_pump():
    q = [x - 1.0 for x in steep(cp.SKEWS_PS, near=2.0, far=1.0, offset_ps=0.5)]
    s = cp.Sweep(cp.SKEWS_PS, q, q, [3.0 if x == 100 else -1.0 for x in cp.SKEWS_PS])
    f = cp_pulse.figures(s)
    assert f["slope_ratio"] == pytest.approx(1.0) and f["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["offset_ps"] == pytest.approx(0.5 + 1.0 / 2.0)
    assert f["slope_at_offset"] == pytest.approx(2.0)
    assert f["dump_mv"] == 3.0 and f["settle_fc"] == 0.0


# WORST VOLTAGE
LIMITS = {"cp_balance_pct": 3, "static_offset_ps": 20, "slope_ratio_error_pct": 3, "extra_charge_pct": 10,
          "dump_mv": 5}


def row(balance=0.0, offset=0.0, ratio=0.0, extra=0.0, dump=0.0):
    return {"balance_pct": balance, "offset_ps": offset, "ratio_error_pct": ratio, "extra_pct": extra,
            "dump_mv": dump}


@pytest.mark.parametrize("order", [(0.20, 0.35, 0.50), (0.50, 0.35, 0.20)])
def test_worst_voltage_in_either_order(order):
    rows = {0.20: row(balance=2.0, extra=50.0), 0.35: row(dump=-40.0), 0.50: row(balance=-5.0)}
    v, name, share = cp_pulse.worst_voltage({k: rows[k] for k in order}, LIMITS)
    assert (v, name) == (0.35, "dump_mv") and share == pytest.approx(8.0)


def test_worst_voltage_of_nothing_fails():
    with pytest.raises(cp.BenchError):
        cp_pulse.worst_voltage({}, LIMITS)


def test_limits_come_from_the_rows():
    assert cp_pulse.limits() == {**LIMITS}


def test_a_missing_row_fails():
    with pytest.raises(cp.BenchError):
        cp_pulse.limits(CASES / "cp_rows_missing.toml")


def test_a_skew_held_longer_gets_its_extra_cycles():
    cycles, read = cp.schedule([0, -5, -10], {-5: 2})
    assert cycles == [0, 0, 0, -5, -5, -5, -5, -10, -10] and read == [2, 6, 8]


def test_an_unsettled_run_is_run_again_with_that_skew_held_longer(monkeypatch, tmp_path):
    calls = []

    def fake(d, side, inc, header, vctrl, code, run_ps, longer):
        calls.append(dict(longer))
        # -100 ps moves 3 fC until it is held a cycle longer
        return [(s, float(s), float(s) + (3.0 if s == -100 and not longer else 0.0), 0.0) for s in run_ps]

    monkeypatch.setattr(cp, "_run", fake)
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    sweep = cp.run_sweep(tmp_path, "x", 0.35, 6)
    assert calls == [{}, {-100: 1}, {}] and sweep.reruns == 1
    sweep.check_settled()


def test_a_reading_that_never_settles_still_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cp, "_run", lambda d, side, inc, h, v, c, run_ps, longer:
                        [(s, float(s), float(s) + (3.0 if s == 150 else 0.0), 0.0) for s in run_ps])
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    sweep = cp.run_sweep(tmp_path, "x", 0.35, 6)
    assert sweep.reruns == cp.RERUNS
    with pytest.raises(cp.BenchError, match="150 ps"):
        sweep.check_settled()


def test_a_sweep_near_zero_is_one_rising_run(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(cp, "_run", lambda d, side, inc, h, v, c, run_ps, longer:
                        runs.append(list(run_ps)) or [(s, float(s), float(s), 0.0) for s in run_ps])
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    sweep = cp.run_sweep(tmp_path, "x", 0.35, 6, skews_ps=range(-15, 16, 5))
    assert runs == [[-15, -10, -5, 0, 5, 10, 15]] and sweep.skews == [-15, -10, -5, 0, 5, 10, 15]


def test_a_run_that_fails_fails(monkeypatch, tmp_path):
    def fail(text, d, name):
        raise cp.ps.SimError("Transient op failed")

    monkeypatch.setattr(cp.ps, "run", fail)
    monkeypatch.setattr(cp, "c1_node", lambda: "nz")
    with pytest.raises(cp.ps.SimError):
        cp._run(tmp_path, "up", "", "", 0.35, 6, [5, 10], {})


@pytest.mark.parametrize("order", [("seed1", "seed2"), ("seed2", "seed1")])
def test_rows_take_the_largest_magnitude_with_its_sign_in_either_order(order):
    sweeps = {"seed1": row(balance=2.0, offset=-7.0, dump=3.0), "seed2": row(balance=-4.0, offset=5.0, dump=-3.5)}
    rows = cp_pulse.worst_rows({k: sweeps[k] for k in order})
    assert rows["cp_balance_pct"] == (-4.0, "seed2") and rows["static_offset_ps"] == (-7.0, "seed1")
    assert rows["dump_mv"] == (-3.5, "seed2")


def test_rows_of_no_sweep_fail():
    with pytest.raises(cp.BenchError):
        cp_pulse.worst_rows({})


# SWEEP WIDENED TO THE ZERO
NEAR = list(range(-15, 16, 5))


def test_a_sweep_that_changes_sign_is_not_widened():
    assert cp.widened(NEAR, pump(NEAR, offset_ps=12.0)) is None


def test_a_negative_sweep_is_widened_upwards():
    assert cp.widened(NEAR, pump(NEAR, offset_ps=17.0)) == NEAR + [20, 25, 30]


def test_a_positive_sweep_is_widened_downwards():
    assert cp.widened(NEAR, pump(NEAR, offset_ps=-16.0)) == [-30, -25, -20] + NEAR


def test_a_zero_charge_at_the_end_is_not_a_sign_change():
    assert cp.widened(NEAR, pump(NEAR, offset_ps=15.0)) == NEAR + [20, 25, 30]


def test_the_widening_stops_at_its_limit():
    assert cp.widened([-15, 20, 30, 35], [-9, -6, -3, -1]) == [-15, 20, 30, 35, 40]


def test_a_sweep_at_its_limit_with_one_sign_fails():
    with pytest.raises(cp.BenchError, match="within"):
        cp.widened([-15, 20, 40], [-9, -6, -1])


def test_a_falling_charge_is_left_to_the_zero():
    assert cp.widened(NEAR, [-x for x in pump(NEAR)]) is None


def test_garbled_skews_fail():
    with pytest.raises(cp.BenchError):
        cp.widened([0, 5, 5], [-3, -2, -1])


def _fake_pump(offset_ps, runs):
    def fake(d, side, inc, header, vctrl, code, run_ps, longer):
        runs.append((Path(d).name, list(run_ps)))
        return [(s, q, q, 0.0) for s, q in zip(run_ps, pump(run_ps, 1.0, 1.0, offset_ps))]
    return fake


def test_a_sweep_is_widened_until_it_finds_the_zero(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(cp, "_run", _fake_pump(27.0, runs))
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    sweep = cp.run_sweep_to_zero(tmp_path, "x", 0.35, 6, skews_ps=NEAR)
    assert runs == [("x", NEAR), ("x_wide1", NEAR + [20, 25, 30])]
    assert sweep.skews == NEAR + [20, 25, 30]
    assert cp.zero_skew(sweep.skews, sweep.charges) == pytest.approx(27.0, abs=1e-9)


def test_a_sweep_widened_downwards_is_still_one_rising_run(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(cp, "_run", _fake_pump(-18.0, runs))
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    sweep = cp.run_sweep_to_zero(tmp_path, "x", 0.35, 6, skews_ps=NEAR)
    assert runs == [("x", NEAR), ("x_wide1", [-30, -25, -20] + NEAR)]
    assert cp.zero_skew(sweep.skews, sweep.charges) == pytest.approx(-18.0, abs=1e-9)


def test_a_sweep_that_finds_its_zero_runs_once(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(cp, "_run", _fake_pump(-3.0, runs))
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    sweep = cp.run_sweep_to_zero(tmp_path, "x", 0.35, 6, skews_ps=NEAR)
    assert runs == [("x", NEAR)] and sweep.skews == NEAR


def test_a_zero_beyond_the_limit_fails_after_a_bounded_count_of_runs(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(cp, "_run", _fake_pump(-60.0, runs))
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    with pytest.raises(cp.BenchError, match="does not change sign within"):
        cp.run_sweep_to_zero(tmp_path, "x", 0.35, 6, skews_ps=NEAR)
    assert [r[0] for r in runs] == ["x", "x_wide1", "x_wide2"] and runs[-1][1] == list(range(-40, 16, 5))


def test_an_unsettled_widened_sweep_fails(monkeypatch, tmp_path):
    def fake(d, side, inc, header, vctrl, code, run_ps, longer):
        return [(s, q, q + (3.0 if s == 20 else 0.0), 0.0) for s, q in zip(run_ps, pump(run_ps, offset_ps=17.0))]

    monkeypatch.setattr(cp, "_run", fake)
    monkeypatch.setattr(cp.ps, "netlist_includes", lambda: "")
    with pytest.raises(cp.BenchError, match="20 ps"):
        cp.run_sweep_to_zero(tmp_path, "x", 0.35, 6, skews_ps=NEAR)
