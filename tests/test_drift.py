"""Known answers for the drift bench's measurements (benches/drift.py) on synthetic curves and headers."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import drift  # noqa: E402
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

HEADER = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param cwire=1.5e-16\n"


def straight(f15, f55, levels=drift.LEVELS):
    """A band running f15 at 0.15 V and f55 at 0.55 V, straight between."""
    return {v: f15 + (f55 - f15) * (v - 0.15) / 0.4 for v in levels}


# HEADER

def test_header_at_replaces_temperature_and_supply_alone():
    out = drift.header_at(HEADER, -40, 0.735)
    assert ".temp -40\n" in out and ".param vdd=0.735\n" in out
    assert ".temp 25" not in out and "vdd=0.7\n" not in out
    assert ".param cwire=1.5e-16" in out and out.startswith("* tt\n")


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""), HEADER.replace(".param vdd=0.7\n", ""),
                                  HEADER + ".temp 27\n"], ids=["no temp", "no vdd", "two temps"])
def test_header_at_refuses_a_header_without_one_of_each_line(text):
    with pytest.raises(ps.SimError):
        drift.header_at(text, 125, 0.665)


# LOCK VOLTAGE

def test_lock_voltage_on_a_straight_band():
    c = straight(3.8e9, 4.3e9)
    assert drift.lock_voltage(c, 4.0e9) == pytest.approx(0.31)
    assert drift.lock_voltage(c, 3.8e9) == pytest.approx(0.15)
    assert drift.lock_voltage(c, 4.3e9) == pytest.approx(0.55)


def test_lock_voltage_reads_a_curve_given_in_any_order():
    c = straight(2.4e9, 2.8e9)
    shuffled = {v: c[v] for v in reversed(drift.LEVELS)}
    assert drift.lock_voltage(shuffled, 2.5e9) == pytest.approx(drift.lock_voltage(c, 2.5e9))
    assert drift.lock_voltage(c, 2.5e9) == pytest.approx(0.25)


def test_lock_voltage_is_none_outside_the_band_either_side():
    c = straight(3.8e9, 4.3e9)
    assert drift.lock_voltage(c, 3.79e9) is None
    assert drift.lock_voltage(c, 4.31e9) is None


@pytest.mark.parametrize("curve", [{0.15: 4.0e9}, {0.15: 4.3e9, 0.55: 3.8e9}, {0.15: 3.8e9, 0.55: float("nan")},
                                   {}], ids=["one level", "falling", "nan", "empty"])
def test_lock_voltage_refuses_a_garbled_curve(curve):
    with pytest.raises(ValueError):
        drift.lock_voltage(curve, 4.0e9)
    with pytest.raises(ValueError):
        drift.miss_pct(curve, 4.0e9)


# MISS AND MARGIN

def test_miss_has_the_sign_of_the_side_and_its_size():
    c = straight(4.288e9, 4.771e9)
    assert drift.miss_pct(c, 4.0e9) == pytest.approx(-7.2)
    c = straight(3.327e9, 3.810e9)
    assert drift.miss_pct(c, 4.0e9) == pytest.approx(4.75)
    assert drift.miss_pct(c, 3.5e9) == 0.0


def test_margin_is_the_distance_to_the_nearer_end():
    assert drift.margin_mv(0.20) == pytest.approx(50)
    assert drift.margin_mv(0.50) == pytest.approx(50)
    assert drift.margin_mv(0.35) == pytest.approx(200)
    assert drift.margin_mv(0.45) == pytest.approx(100)
    assert drift.margin_mv(0.25) == pytest.approx(100)


# MOVES

def test_moved_names_the_one_quantity_that_moves():
    assert drift.moved((-40, 0.735), (125, 0.735)) == "temp"
    assert drift.moved((125, 0.735), (-40, 0.735)) == "temp"
    assert drift.moved((-40, 0.665), (-40, 0.735)) is None
    assert drift.moved((-40, 0.665), (-40, 0.735), supply=True) == "supply"
    assert drift.moved((-40, 0.735), (-40, 0.665), supply=True) == "supply"
    assert drift.moved((-40, 0.665), (125, 0.735), supply=True) is None
    assert drift.moved((-40, 0.665), (-40, 0.665), supply=True) is None


# SEARCH ON MEASURED CURVES

class FakePoint:
    """Eight straight bands 215 MHz apart, band 0 fastest, 440 MHz over 0.15-0.55 V; band 4 at vmid runs f4."""

    def __init__(self, f4, tag="fake"):
        self.f4, self.tag = f4, tag

    def curve(self, band, code):
        mid = self.f4 + (4 - band) * 0.215e9
        return straight(mid - 0.22e9, mid + 0.22e9)


def test_search_picks_the_bands_of_the_logic_rule():
    p = FakePoint(3.099e9)
    rule = drift.Search(p, 3)
    for n in drift.NS:
        band, v = rule.band_for(n * drift.FREF)
        lo, hi = p.curve(band, 3)[0.20], p.curve(band, 3)[0.50]
        assert vco_tune.count(lo) <= vco_tune.count(n * drift.FREF) <= vco_tune.count(hi)
    assert rule.band_for(4.0e9)[0] == 0
    assert rule.band_for(2.5e9)[0] == 7


def test_a_target_out_of_every_band_ends_the_search_in_fail():
    rule = drift.Search(FakePoint(3.5e9), 3)
    with pytest.raises(ps.SimError):
        rule.band_for(2.5e9)


# HOW FAR A LOST LOCK HOLDS

def test_the_temperature_path_steps_from_the_search_and_leaves_out_the_far_end():
    assert drift.path((-40.0, 0.665), (125.0, 0.665)) == [(-40.0 + 20 * k, 0.665) for k in range(1, 9)]
    assert drift.path((125.0, 0.735), (-40.0, 0.735))[0] == (105.0, 0.735)
    assert drift.path((125.0, 0.735), (-40.0, 0.735))[-1] == (-35.0, 0.735)


def test_the_supply_path_steps_17_5_mv_and_leaves_out_the_far_end():
    assert drift.path((-40.0, 0.665), (-40.0, 0.735)) == [(-40.0, 0.6825), (-40.0, 0.7), (-40.0, 0.7175)]
    assert drift.path((125.0, 0.735), (125.0, 0.665)) == [(125.0, 0.7175), (125.0, 0.7), (125.0, 0.6825)]


class Rising:
    """A point whose band runs 3.9-4.3 GHz over 0.15-0.55 V, shifted up 1 % for every 20 C above -40 C."""

    def __init__(self, temp):
        self.temp = temp

    def curve(self, band, code):
        k = 1 + 0.01 * (self.temp + 40) / 20
        return straight(3.9e9 * k, 4.3e9 * k)


def test_held_to_is_the_last_step_that_keeps_a_lock_point(monkeypatch):
    monkeypatch.setattr(drift, "point", lambda t, v: Rising(t))
    # 4.0 GHz stays above the band's lowest frequency up to about +2.6 %: two steps (40 C) hold, the third loses
    assert drift.held_to((-40.0, 0.735), (125.0, 0.735), 2, 0, 4.0e9) == 40.0
    # 3.92 GHz falls out at the first step
    assert drift.held_to((-40.0, 0.735), (125.0, 0.735), 2, 0, 3.92e9) == 0.0


def test_held_text_names_a_first_step_lost_as_under_one_step():
    assert drift.held_text("temp", 40.0) == "40 C" and drift.held_text("temp", 0.0) == "under 20 C"
    assert drift.held_text("supply", 0.035) == "35 mV" and drift.held_text("supply", 0.0) == "under 17.5 mV"


# RECORD

def counts_of(temp_misses=0, held=(), margin=31.1):
    least = min((far for _, _, far in held), default=None)
    return {"temp": {"misses": temp_misses, "search_fails": 0, "margin": margin, "held": list(held),
                     "least_held": least},
            "supply": {"misses": 0, "search_fails": 0, "margin": 40.0, "held": [], "least_held": None}}


def test_the_record_reads_back_as_the_datasheet_reads_it(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import datasheet
    results = {"ss": (counts_of(), {"cold_665mv": 2, "hot_665mv": 3}, []), "tt": (counts_of(), {"cold_665mv": 2}, [])}
    path = tmp_path / "drift.md"
    path.write_text(drift.record_text(results, "0123abc", "2026-12-25 20:00 UTC", "2026-12-25 19:00 UTC",
                                      "2026-12-25 20:00 UTC"))
    commit, date, rows = datasheet.read_drift(path)
    assert commit == "0123abc" and date == "2026-12-25 20:00 UTC"
    assert [(r["corner"], r["move"], r["misses"], r["margin"], r["least_held"]) for r in rows] == [
        ("ss", "temperature", 0, 31.1, "whole range (165 C)"), ("ss", "supply", 0, 40.0, "whole range (70 mV)"),
        ("tt", "temperature", 0, 31.1, "whole range (165 C)"), ("tt", "supply", 0, 40.0, "whole range (70 mV)")]
    assert "cold_665mv 2 hot_665mv 3" in path.read_text()


def test_the_record_names_the_least_move_held_and_each_lost_lock(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import datasheet
    held = [("cold_665mv_to_hot_665mv", 16, 100.0), ("hot_735mv_to_cold_735mv", 10, 0.0)]
    path = tmp_path / "drift.md"
    path.write_text(drift.record_text({"ff": (counts_of(2, held, 3.6), {"cold_665mv": 2}, [])}, "0123abc",
                                      "2026-12-25 20:00 UTC", "2026-12-25 19:00 UTC", "2026-12-25 20:00 UTC"))
    rows = datasheet.read_drift(path)[2]
    assert rows[0]["least_held"] == "under 20 C"
    assert rows[0]["held"] == "cold_665mv_to_hot_665mv N = 16: 100 C; hot_735mv_to_cold_735mv N = 10: under 20 C"


def test_a_lost_lock_whose_limit_was_not_run_is_not_found():
    c = counts_of(2, [("cold_665mv_to_hot_665mv", 16, 100.0)])["temp"]
    assert drift.least_held_text("temp", c) == "not found"
