"""Known answers for tools/crossings.py (make crossings): reading a bench's figures, judging them and the table."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---- READING FIGURES ----
def test_figures_of_a_bias_log_with_its_start_lines():
    f = crossings.parse_figures((CASES / "crossings_bias_ss.log").read_text(), "ss")
    assert f["zero_i_u_ua"] == pytest.approx(51.10)
    assert f["vdd_kick_pct"] == pytest.approx(0.0001)
    assert f["started"] == 1
    assert f["i_u_ua"] == pytest.approx(51.10)
    assert f["bias_startup_pass"] == 1


def test_figures_skip_comments_and_text():
    text = "* refmon, corner ss\n# seed 1: fall 3.2 ns\nrefok_fall_max_ns = 3.38127\nrefmon: corner ss: late\n"
    assert crossings.parse_figures(text) == {"refok_fall_max_ns": pytest.approx(3.38127)}


@pytest.mark.parametrize("text", ["min_pulse_ps = 12.3.4\n", "divider_failures = seven\n", "dump_mv = nan\n",
                                  "ss.zero: i_u_ua = 51.1 i_ring_ua\n", "a = 1\na = 2\n"])
def test_a_garbled_log_is_refused(text):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_figures(text, "ss")


# ---- JUDGING ----
def test_limits_judge_both_ways_and_a_magnitude():
    assert crossings.Limit("min", 90, "r").met(90.0, 0.7)
    assert not crossings.Limit("min", 90, "r").met(89.9, 0.7)
    assert crossings.Limit("max", 4, "r", magnitude=True).met(-3.9, 0.7)
    assert not crossings.Limit("max", 4, "r", magnitude=True).met(-4.1, 0.7)


def test_a_limit_that_follows_the_supply():
    half = crossings.Limit("min", lambda v: v / 2, "refmon.py", text="> vdd/2")
    assert half.met(0.34, 0.665) and not half.met(0.34, 0.735)
    assert half.describe() == "> vdd/2 (refmon.py)"


def test_a_missing_figure_is_a_miss_never_a_pass():
    wanted = [("min_pulse_ps", crossings.Limit("min", 90, "row bypass_pulse")), ("duty_pct", None)]
    got = crossings.judge({"duty_pct": 49.0}, wanted, 0.665)
    assert got == [("min_pulse_ps", None, "missing"), ("duty_pct", 49.0, "")]


def test_limits_from_the_rows():
    assert crossings.spec_limit("coverage_high").kind == "min"
    assert crossings.spec_limit("coverage_high").bound(0) == pytest.approx(4.0)
    assert crossings.spec_limit("divider_counts").bound(0) == 0
    with pytest.raises(crossings.CrossingsError):
        crossings.spec_limit("nokit_row")


# ---- TABLE ----
def block(figures):
    return crossings.Block("bypass", ["benches/bypass.py"], "seed 1", 45, 10, figures)


def test_the_table_marks_a_miss_a_missing_figure_and_a_run_not_made():
    b = block([("min_pulse_ps", crossings.Limit("min", 90, "row bypass_pulse")), ("duty_pct", None)])
    results = {("bypass", "ss_cold"): {"figures": {"min_pulse_ps": 120.5, "duty_pct": 49.2}, "status": None},
               ("bypass", "ff_hot_low"): {"figures": {"min_pulse_ps": 85.0}, "status": None},
               ("bypass", "ss_hot_high"): {"figures": {}, "status": "bench exit 2: FAIL: no band"}}
    lines, misses = crossings.figure_table([b], results, ["ss_cold", "ff_hot_low", "ss_hot_high", "ss"])
    assert lines[2] == ("| bypass | min_pulse_ps | ≥ 90 (row bypass_pulse) | 120.5 | **85 missed** | missing | "
                        "not run |")
    assert lines[3] == "| bypass | duty_pct | - | 49.2 | - | - | not run |"
    assert [(c, w.split()[0]) for _, c, w in misses] == [("ff_hot_low", "min_pulse_ps"),
                                                          ("ss_hot_high", "min_pulse_ps"), ("ss_hot_high", "bench")]


def test_a_failed_run_is_a_miss_even_when_its_figures_are_met():
    b = block([("min_pulse_ps", crossings.Limit("min", 90, "row bypass_pulse"))])
    results = {("bypass", "ss_cold"): {"figures": {"min_pulse_ps": 120.5}, "status": "ran out of time (45 min)"}}
    _, misses = crossings.figure_table([b], results, ["ss_cold"])
    assert misses == [("bypass", "ss_cold", "ran out of time (45 min)")]


def test_status_of_a_run():
    ok = {"timed_out": False, "exit": 0, "wall_min": 3.0}
    assert crossings.status_of(ok, "") is None
    assert crossings.status_of(None, "") == "no record of the run"
    assert crossings.status_of(dict(ok, exit=1), "# x\nFAIL nominal: ring stopped\n") == \
        "bench exit 1: FAIL nominal: ring stopped"
    assert crossings.status_of(dict(ok, timed_out=True, exit=-15), "").startswith("ran out of time")


def test_a_crossing_reaches_the_bench_as_signoff_would_set_it(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/elsewhere/header.spice")
    env = crossings.run_env("ff_hot_low", tmp_path, {"CP_SEEDS": ""})
    assert (env["CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == ("ff", "0.665", "125")
    assert env["SIGNOFF_DIR"] == str(tmp_path) and env["CP_SEEDS"] == ""
    assert "SIGNOFF_HEADER" not in env
    env = crossings.run_env("ss", tmp_path, {})
    assert env["CORNER"] == "ss" and "SIGNOFF_VDD" not in env and "SIGNOFF_TEMP" not in env
