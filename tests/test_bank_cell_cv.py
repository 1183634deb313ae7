"""Known answers for the bank cell bench's capacitance, dC/dV and ratio readings, and its deck's state table."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import bank_cell_cv as bc  # noqa: E402
import pleat_spice as ps  # noqa: E402

F = 4e9
W = 2 * np.pi * F


def uneven_time(cycles=12, per_cycle=200, seed=1):
    """Sample times of an adaptive-step run: uneven steps, none repeated."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, cycles * per_cycle)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * cycles / F / t[-1]


# ---- FUNDAMENTAL AND CAPACITANCE ----
def test_fundamental_of_a_known_sine():
    t = uneven_time()
    x = 0.3 + 0.2 * np.cos(W * t + 0.4) + 0.05 * np.cos(3 * W * t)
    assert bc.fundamental(t, x, F, 2 / F, 8) == pytest.approx(0.2 * np.exp(0.4j), abs=2e-5)
    assert bc.average(t, x, F, 2 / F, 8) == pytest.approx(0.3, abs=1e-6)


def test_capacitance_of_a_known_capacitor_beside_a_resistor():
    t = uneven_time()
    c, g = 3.2e-15, 1 / 20e3
    v = 0.348 + 0.285 * np.sin(W * t) + 0.03 * np.sin(2 * W * t + 1)
    i = c * (0.285 * W * np.cos(W * t) + 0.06 * W * np.cos(2 * W * t + 1)) + g * v
    assert bc.capacitance(t, v, i, F, 4 / F, 8) == pytest.approx(c, rel=2e-4)


def test_capacitance_sign_follows_the_current_into_the_device():
    t = uneven_time()
    v = 0.35 + 0.25 * np.sin(W * t)
    i = 2e-15 * 0.25 * W * np.cos(W * t)
    assert bc.capacitance(t, v, -i, F, 0, 8) == pytest.approx(-2e-15, rel=2e-4)


def test_capacitance_of_a_nonlinear_capacitor_is_its_slope_at_the_common_mode():
    # q = c0 v + k v^2: a sine of any amplitude about vcm sees c0 + 2 k vcm at its fundamental
    t = uneven_time()
    c0, k, vcm, a = 3e-15, -1e-15, 0.35, 0.28
    v = vcm + a * np.sin(W * t)
    i = (c0 + 2 * k * v) * a * W * np.cos(W * t)
    assert bc.capacitance(t, v, i, F, 2 / F, 8) == pytest.approx(c0 + 2 * k * vcm, rel=2e-4)


def test_settled_capacitance_refuses_a_capacitor_still_moving():
    t = uneven_time(cycles=20)
    v = 0.35 + 0.25 * np.sin(W * t)
    c = 3e-15 * (1 + 0.01 * t * F / 20)              # 1 % over the run
    i = c * 0.25 * W * np.cos(W * t)
    with pytest.raises(ps.SimError, match="not settled"):
        bc.settled_capacitance(t, v, i, F, 10 / F)
    i = 3e-15 * 0.25 * W * np.cos(W * t)
    assert bc.settled_capacitance(t, v, i, F, 10 / F) == pytest.approx(3e-15, rel=2e-4)


@pytest.mark.parametrize("t0, cycles", [(-1e-12, 2), (10 / F, 4), (0, 0), (0, 1.5)])
def test_fundamental_refuses_a_window_outside_the_run_or_not_whole(t0, cycles):
    t = uneven_time()
    with pytest.raises(ValueError):
        bc.fundamental(t, np.sin(W * t), F, t0, cycles)


def test_fundamental_refuses_a_broken_waveform():
    t = uneven_time()
    x = np.sin(W * t)
    with pytest.raises(ValueError):
        bc.fundamental(t[:-1], x, F, 0, 2)
    with pytest.raises(ValueError):
        bc.fundamental(t[::-1], x, F, 0, 2)
    x[5] = np.nan
    with pytest.raises(ValueError):
        bc.fundamental(t, x, F, 0, 2)


def test_capacitance_refuses_a_drive_without_the_fundamental():
    t = uneven_time()
    with pytest.raises(ValueError, match="no component"):
        bc.capacitance(t, np.full_like(t, 0.35), np.sin(W * t), F, 0, 4)


# ---- DC/DV AND RATIOS ----
def test_dcdv_of_a_straight_and_a_bent_curve():
    levels = [0.15, 0.20, 0.25, 0.30]
    assert bc.dcdv(levels, [3.0, 2.9, 2.8, 2.7]) == pytest.approx([-2.0, -2.0, -2.0])
    assert bc.dcdv(levels, [1.0, 1.0, 1.01, 1.03]) == pytest.approx([0.0, 0.2, 0.4])


@pytest.mark.parametrize("levels, caps", [
    ([0.15], [1.0]),                     # one level
    ([0.15, 0.20], [1.0]),               # unequal
    ([0.20, 0.15], [1.0, 2.0]),          # falling levels
    ([0.15, 0.15], [1.0, 2.0]),          # repeated level
    ([0.15, 0.20], [1.0, np.nan]),
])
def test_dcdv_refuses(levels, caps):
    with pytest.raises(ValueError):
        bc.dcdv(levels, caps)


def test_worst_ratio_takes_magnitudes_interval_by_interval():
    # an out cell that tunes backwards at the top: +4 against -8 is 50 %, though its largest |slope| is elsewhere
    pct, k = bc.worst_ratio_pct([-0.5, 0.1, 4.0, 5.0], [-10.0, -10.0, -8.0, -20.0])
    assert (pct, k) == (pytest.approx(50.0), 2)
    assert bc.worst_ratio_pct([0.0, 0.0], [-1.0, -2.0]) == (0.0, 0)


def test_worst_ratio_refuses_a_reference_that_does_not_tune():
    with pytest.raises(ValueError, match="does not tune"):
        bc.worst_ratio_pct([0.1, 0.2], [-1.0, 0.0])
    with pytest.raises(ValueError):
        bc.worst_ratio_pct([0.1], [-1.0, -2.0])


# ---- LEVELS AND DECK ----
def test_levels_and_windows_by_cycle_count():
    assert bc.LEVELS == [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55]
    starts, windows, stop = bc.level_windows()
    period = 1 / bc.F_DRIVE
    assert stop == pytest.approx((bc.LEAD + bc.HOLD * len(bc.LEVELS)) * period)
    assert all(w - s >= (bc.HOLD - bc.MEASURE) * period * (1 - 1e-12) for s, w in zip(starts[1:], windows[1:]))
    assert windows[-1] + bc.MEASURE * period == pytest.approx(stop)


LEAF = """.subckt bank_cell node bp en vss ns=8 nr=6 nf=20
Cc g node {8*((ns+nr)*50e-18+nf*56e-18)*cspread} m=1
Nvs bp g bp bp nmos_slvt l=21n nfin={ns}
Nvr bp g bp bp nmos_sram l=21n nfin={nr}
Nf vss g vss vss nmos_rvt l=21n nfin={nf}
.ends"""


def no_kit(monkeypatch):
    monkeypatch.setattr(bc.ps, "header", lambda *a, **k: "* header\n")
    monkeypatch.setattr(bc.ps, "netlist_includes", lambda: "* netlists\n")


def test_deck_ties_each_state_and_flavour_as_the_tables_say(monkeypatch):
    no_kit(monkeypatch)
    text, columns = bc.deck("tt", {"ns": 8, "nr": 8, "nf": 40}, LEAF)
    assert "x_in_shaped n_in_shaped vctrl vdd vss bank_cell ns=8 nr=8 nf=40" in text
    assert "x_in_fallback n_in_fallback vfix vdd vss bank_cell" in text
    assert "x_out n_out vctrl vss vss bank_cell" in text
    assert "N_sram vctrl g_sram vctrl vctrl nmos_sram l=21n nfin=8" in text
    assert "N_rvt_fixed_plate_vss vss g_rvt_fixed_plate_vss vss vss nmos_rvt l=21n nfin=40" in text
    assert "SIN(0.348 0.2853 4e+09)" in text
    assert columns[:2] == ["drive", "gcopy"] and len(columns) == 2 + 2 * len(bc.STATES) + len(bc.FLAVOURS)


def test_deck_takes_a_level_in_volts_and_refuses_an_untied_port(monkeypatch):
    no_kit(monkeypatch)
    states = {"in_shaped": bc.STATES["in_shaped"], "off": {"bp": 0.2, "en": "vss", "vss": "vss"}}
    text, _ = bc.deck("tt", {"ns": 8, "nr": 8, "nf": 40}, LEAF, states=states, flavours={})
    assert "Voff_bp off_bp 0 0.2" in text and "x_off n_off off_bp vss vss bank_cell" in text
    with pytest.raises(ps.SimError, match="no in_shaped"):
        bc.deck("tt", {"ns": 8, "nr": 8, "nf": 40}, LEAF, states={"off": states["off"]})
    with pytest.raises(ps.SimError, match="ties"):
        bc.deck("tt", {"ns": 8, "nr": 8, "nf": 40}, LEAF, states={"in_shaped": {"bp": "vctrl", "vss": "vss"}})
    with pytest.raises(ps.SimError, match="none of"):
        bc.deck("tt", {"ns": 8, "nr": 8, "nf": 40}, LEAF,
                states={"in_shaped": {"bp": "vplate", "en": "vdd", "vss": "vss"}})


def test_cell_sizes_from_the_vco_level():
    text = ("xc0p1 p1 bp vdd vss bank_cell ns=43 nr=43 nf=69\n"
            "xc7n1 n1 bp en7 vss bank_cell ns=9 nr=9 nf=41\n"
            "xc7p1 p1 bp en7 vss bank_cell ns=8 nr=8 nf=40\n"
            "xc6p1 p1 bp en6 vss bank_cell ns=7 nr=7\n")
    assert bc.cell_sizes(7, text) == {"ns": 8, "nr": 8, "nf": 40}
    assert bc.cell_sizes(0, text) == {"ns": 43, "nr": 43, "nf": 69}
    with pytest.raises(ps.SimError, match="not ns, nr and nf"):
        bc.cell_sizes(6, text)
    with pytest.raises(ps.SimError, match="no bank_cell"):
        bc.cell_sizes(5, text)
    assert set(bc.cell_sizes(bc.BRANCH)) == {"ns", "nr", "nf"}   # the level file itself


def test_swing_at_every_corner():
    assert sorted(bc.SWING) == sorted(ps.corners())
    for amplitude, common in bc.SWING.values():
        assert 0 < amplitude < common
