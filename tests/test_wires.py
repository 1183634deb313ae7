"""Known answers for tools/wires.py (make wires): worst figures, margins, the rows' table and its inputs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wires  # noqa: E402

CORNERS = ["tt", "ss", "ff"]


def row(name="r", min=None, max=None, corners=None, stretch=False, unit="ps"):
    return dict(name=name, bench="b", figure="f", min=min, max=max, corners=corners, stretch=stretch, unit=unit)


def test_worst_of_an_upper_limit_is_the_greatest_and_of_a_lower_the_least():
    values = {"tt": 3.0, "ss": 5.0, "ff": 1.0}
    assert wires.worst(row(max=10), values, CORNERS) == (5.0, "ss")
    assert wires.worst(row(min=0), values, CORNERS) == (1.0, "ff")


def test_worst_keeps_to_the_corners_given_and_is_none_without_figures():
    assert wires.worst(row(max=10), {"tt": 3.0, "ss": 5.0}, ["tt"]) == (3.0, "tt")
    assert wires.worst(row(max=10), {}, CORNERS) is None


def test_margin_as_a_share_of_the_limit():
    assert wires.margin_pct(row(max=80), 60.0) == pytest.approx(25.0)
    assert wires.margin_pct(row(min=50), 49.0) == pytest.approx(-2.0)
    assert wires.margin_pct(row(max=-32), -48.0) == pytest.approx(50.0)
    assert wires.margin_pct(row(max=0), 2.0) == pytest.approx(-200.0)
    assert wires.margin_pct(row(), 1.0) is None


def test_the_table_gives_the_move_of_the_margin_and_counts_a_lost_figure():
    rows = [row("lock", max=80), row("pm", min=50, unit="deg"), row("gone", max=1), row("never", stretch=True)]
    base = {"lock": {"tt": 20.0, "ss": 40.0}, "pm": {"tt": 55.0}, "gone": {"tt": 0.5}}
    wire = {"lock": {"tt": 30.0, "ss": 48.0}, "pm": {"tt": 52.0}}
    lines, missing = wires.row_table(rows, base, wire, ["tt", "ss"])
    assert missing == ["gone"]
    assert lines[2] == "| lock | ≤ 80 ps | 40 (ss) | 48 (ss) | -10.00 | - |"
    assert lines[3] == "| pm | ≥ 50 deg | 55 (tt) | 52 (tt) | -6.00 | - |"
    assert lines[4] == "| gone | ≤ 1 ps | 0.5 (tt) | missing | - | tt |"
    assert lines[5] == "| never (stretch) | no limit | missing | missing | - | - |"


def test_a_figure_signoff_did_not_take_is_read_from_the_bench_log_and_marked(tmp_path):
    d = tmp_path / "spec" / "loop" / "ss_cwire_3e-16"
    d.mkdir(parents=True)
    (d / "command.log").write_text("lock_error_ps = 6.5\n")
    r = dict(row("lock", max=80), bench="loop", figure="lock_error_ps")
    lines, missing = wires.row_table([r], {"lock": {"tt": 2.0, "ss": 4.0}}, {"lock": {"tt_cwire_3e-16": 3.0}},
                                     ["tt", "ss"], None, tmp_path)
    assert missing == []
    assert lines[2] == "| lock | ≤ 80 ps | 4 (ss) | 6.5 (ss, log) | -3.12 | - |"


def test_a_row_of_one_corner_is_judged_there_only():
    lines, _ = wires.row_table([row("power", max=12, corners=["tt"])], {"power": {"tt": 2.5, "ff": 3.1}},
                               {"power": {"tt": 2.6, "ff": 3.3}}, CORNERS)
    assert "2.5 (tt)" in lines[2] and "2.6 (tt)" in lines[2]


def test_values_are_read_strictly(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nlock,tt,1.97,ps,configured\nlock,ss,3.84,ps,configured\n")
    assert wires.read_values(good) == {"lock": {"tt": 1.97, "ss": 3.84}}
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nlock,tt,n/a,ps,configured\n")
    with pytest.raises(wires.WiresError):
        wires.read_values(bad)
    with pytest.raises(wires.WiresError):
        wires.read_values(tmp_path / "none.csv")


def test_the_rows_and_benches_come_from_the_project():
    rows = {r["name"]: r for r in wires.spec_rows()}
    assert rows["lock"]["bench"] == "loop" and rows["lock"]["max"] == 80
    assert rows["phase_margin"]["min"] == 50
    benches = wires.corner_benches()
    assert "bands" in benches and "loop" in benches
    assert "logic" not in benches and "modelsim" not in benches


def test_side_by_side_marks_a_figure_a_run_did_not_print(tmp_path):
    for run, text in (("a", "n10_bw_mhz = 10.9\n"), ("b", "n10_bw_mhz = 10.1\nn11_bw_mhz = 12.0\n")):
        d = tmp_path / run / "spec" / "model" / "tt"
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    lines = wires.side_by_side(["n10_bw_mhz", "n11_bw_mhz"], tmp_path / "a", tmp_path / "b", "model", ["tt"])
    assert lines[2] == "| n10_bw_mhz | 10.9 / 10.1 |"
    assert lines[3] == "| n11_bw_mhz | missing / 12 |"


def test_a_corner_is_found_under_the_suffix_of_signoff_at():
    cs = ["tt", "ss", "ss_fastrc"]
    assert wires.corner_of("ss_fastrc_cwire_3e-16", cs) == "ss_fastrc"
    assert wires.corner_of("ss_cwire_3e-16", cs) == "ss"
    assert wires.corner_of("tt", cs) == "tt"
    assert wires.corner_of("ff_cwire_3e-16", cs) is None
    assert wires.by_corner({"tt_cwire_3e-16": 1.0, "ss_fastrc_cwire_3e-16": 2.0}, cs) == {"tt": 1.0, "ss_fastrc": 2.0}
    with pytest.raises(wires.WiresError):
        wires.by_corner({"tt": 1.0, "tt_cwire_3e-16": 2.0}, cs)
