"""Measurements of the cp_pulse bench on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import cp_pulse as cp  # noqa: E402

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
    q = pump(cp.SKEWS_PS, up=0.9, down=1.3, offset_ps=4.2)
    # between -10 ps (-1.3 x 14.2 fC) and +10 ps (0.9 x 5.8 fC)
    assert cp.zero_skew(cp.SKEWS_PS, q) == pytest.approx(-10 + 20 * 18.46 / (18.46 + 5.22), abs=1e-9)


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
        cp.zero_skew(cp.SKEWS_PS, q)


def test_skews_out_of_order_fail():
    with pytest.raises(cp.BenchError):
        cp.zero_skew([-150, 10, -10, 100], [-5, 1, -1, 4])


# SLOPES
def test_slopes_of_each_side():
    up, down = cp.slopes(cp.SKEWS_PS, pump(cp.SKEWS_PS, up=0.9, down=1.3))
    assert up == pytest.approx(0.9, abs=1e-9)
    assert down == pytest.approx(1.3, abs=1e-9)


def test_slopes_are_not_swapped():
    up, down = cp.slopes(cp.SKEWS_PS, pump(cp.SKEWS_PS, up=1.3, down=0.9))
    assert (round(up, 6), round(down, 6)) == (1.3, 0.9)


def test_slopes_double_with_the_charge():
    up, down = cp.slopes(cp.SKEWS_PS, [2 * x for x in pump(cp.SKEWS_PS, up=0.9, down=1.3)])
    assert (up, down) == (pytest.approx(1.8, abs=1e-9), pytest.approx(2.6, abs=1e-9))


def test_a_falling_slope_fails():
    with pytest.raises(cp.BenchError):
        cp.slopes(cp.SKEWS_PS, [-x for x in pump(cp.SKEWS_PS)])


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


# LOCK VOLTAGE
def test_every_corner_has_its_own_lock_voltage(monkeypatch):
    monkeypatch.delenv("CP_VCTRL", raising=False)
    assert cp.vctrl_for("tt")[0] == 0.4425 and cp.vctrl_for("ss")[0] == 0.4965
    assert len(set(cp.VCTRL_LOCK.values())) == len(cp.VCTRL_LOCK) == 5


def test_a_corner_without_a_lock_voltage_fails(monkeypatch):
    monkeypatch.delenv("CP_VCTRL", raising=False)
    with pytest.raises(cp.BenchError):
        cp.vctrl_for("tt_hot")


def test_the_lock_voltage_can_be_set(monkeypatch):
    monkeypatch.setenv("CP_VCTRL", "0.2")
    assert cp.vctrl_for("tt") == (0.2, "CP_VCTRL")


# SCHEDULE
def test_every_skew_is_held_and_read_on_its_last_cycle():
    refs, skews = cp.edges()
    assert len(refs) == cp.SETTLE + cp.HOLD * len(cp.SKEWS_PS)
    read = [cp.SETTLE + k * cp.HOLD + cp.HOLD - 1 for k in range(len(cp.SKEWS_PS))]
    assert [round(skews[i] * 1e12) for i in read] == cp.SKEWS_PS
    assert np.allclose(np.diff(refs), cp.TREF)
