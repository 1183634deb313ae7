"""Known answers for the bank's sizing: the step-0 bench's helpers (benches/bank_table.py) and the four-step procedure
(model/bank_procedure.py) on a synthetic ring f = k / (C0(V) + C)."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "model"))
import bank_procedure as bp  # noqa: E402
import bank_table  # noqa: E402

K = 68.9e-6                      # Hz F: 68.9 GHz fF
LEVELS = (0.20, 0.35, 0.50)
C_TABLE = np.linspace(0, 24e-15, 9)
CC = "8*((ns+nr)*50e-18+nf*56e-18)*cspread"


def node_c(v):
    """The synthetic base ring's own node C: 10 fF at 0.20 V falling to 8 fF at 0.50 V."""
    return 10e-15 - 2e-15 * (v - 0.20) / 0.30


def ring(c, v):
    return K / (node_c(v) + c)


def synthetic_table(c=C_TABLE):
    return bp.StepZero(c, {v: [ring(x, v) for x in c] for v in LEVELS})


def synthetic_json(today=True):
    data = {"bench": "bank_table", "corner": "synthetic", "commit": "0000000", "trim": "100",
            "levels_v": list(LEVELS), "c_ff": [c * 1e15 for c in C_TABLE],
            "f_ghz": {f"{v:.2f}": [ring(c, v) / 1e9 for c in C_TABLE] for v in LEVELS},
            "bank_today": {str(b): {"ns": 4 + b, "nr": 4 + b, "nf": 20 + 2 * b} for b in range(8)}}
    if today:
        added = [1e-15 * (2 + 1.2 * b) for b in range(8)]
        data["today"] = {"f_ghz": {str(b): {f"{v:.2f}": ring(added[b], v) / 1e9 for v in LEVELS} for b in range(8)}}
    return data


def fins(slvt=(60.0, 30.0), sram=(50.0, 35.0), fixed=(45.0, 44.0)):
    """Per-fin C on the gate net in aF at (0.20, 0.50) V."""
    def at(pair):
        return {0.20: pair[0] * 1e-18, 0.50: pair[1] * 1e-18}
    return bp.Fins(at(slvt), at(sram), at(fixed), CC)


# TARGET

def test_target_spans_the_plan_with_equal_bands():
    t = bp.target()
    assert t.span == pytest.approx(1.925e9 / (7 * 0.66 + 1 + 1 / 3))
    assert t.span == pytest.approx(323.3e6, abs=0.1e6)
    assert t.kvco == pytest.approx(t.span / 0.3)
    assert t.f_res == pytest.approx(0.66 * t.span)
    assert t.overlap == pytest.approx(0.34)
    assert t.f_max0 == pytest.approx(4.25e9 - 0.05 * t.kvco)
    assert t.f_min7 == pytest.approx(2.325e9 + 0.05 * t.kvco)
    assert 7 * t.f_res + t.span == pytest.approx(t.f_max0 - t.f_min7)


def test_target_with_less_overlap_has_narrower_bands():
    assert bp.target(overlap=0.30).span < bp.target(overlap=0.34).span
    assert bp.target(overlap=0.30).overlap == pytest.approx(0.30)


# STEP-0 TABLE

def test_c_at_inverts_the_ring_exactly_between_points():
    table = synthetic_table()
    for v in LEVELS:
        for c in (0.0, 1.3e-15, 7.77e-15, 24e-15):
            assert table.c_at(ring(c, v), v) == pytest.approx(c, abs=1e-21)
            assert table.f_at(c, v) == pytest.approx(ring(c, v))


def test_c_at_refuses_a_frequency_outside_the_table_or_a_missing_level():
    table = synthetic_table()
    with pytest.raises(ValueError, match="outside"):
        table.c_at(ring(0, 0.50) * 1.01, 0.50)
    with pytest.raises(ValueError, match="outside"):
        table.c_at(ring(24e-15, 0.20) * 0.99, 0.20)
    with pytest.raises(ValueError, match="no level"):
        table.c_at(3e9, 0.40)


def test_table_must_fall_with_c_and_rise_in_c():
    f = {0.50: [5e9, 4e9, 4.1e9]}
    with pytest.raises(ValueError, match="does not fall"):
        bp.StepZero([0, 1e-15, 2e-15], f)
    with pytest.raises(ValueError, match="rising"):
        bp.StepZero([0, 2e-15, 1e-15], {0.50: [5e9, 4e9, 3e9]})
    with pytest.raises(ValueError, match="positive"):
        bp.StepZero([0, 1e-15, 2e-15], {0.50: [5e9, float("nan"), 3e9]})


def test_table_from_the_bench_file():
    table = bp.StepZero.from_json(synthetic_json())
    assert table.c_at(ring(5e-15, 0.35), 0.35) == pytest.approx(5e-15, abs=1e-21)


# FOUR STEPS

def test_procedure_rows_follow_the_equations():
    plan = bp.target()
    rows = bp.procedure(synthetic_table(), plan)
    assert [r.band for r in rows] == list(range(8))
    for n, r in enumerate(rows):
        assert r.f_max == pytest.approx(plan.f_max0 - n * plan.f_res)
        assert r.f_min == pytest.approx(r.f_max - plan.span)
        assert r.c_min == pytest.approx(K / r.f_max - node_c(0.50), abs=1e-21)
        assert r.c_max == pytest.approx(K / r.f_min - node_c(0.20), abs=1e-21)
        before = rows[n - 1] if n else bp.Row(-1, 0, 0, 0.0, 0.0, 0, 0)
        assert r.dc_min == pytest.approx(r.c_min - before.c_min, abs=1e-21)
        assert r.dc_max == pytest.approx(r.c_max - before.c_max, abs=1e-21)
        assert r.ratio == pytest.approx(r.dc_max / r.dc_min)
    # equal spans need more tuning C in every lower band
    tuning = [r.dc_max - r.dc_min for r in rows[1:]]
    assert all(b > a for a, b in zip(tuning, tuning[1:]))


def test_procedure_stops_on_a_target_beyond_the_table():
    with pytest.raises(ValueError, match="outside"):
        bp.procedure(synthetic_table(), bp.target(f_top=4.25e9 * 0.5, f_bottom=2.325e9 * 0.5))


def test_today_rows_read_each_band_in_the_table():
    table = synthetic_table()
    added = [1e-15 * (1 + b) ** 1.1 for b in range(8)]
    curves = {b: {v: ring(added[b], v) for v in (0.20, 0.50)} for b in range(8)}
    rows = bp.today_rows(table, curves)
    for b, r in enumerate(rows):
        assert r.c_min == pytest.approx(added[b], abs=1e-21)
        assert r.c_max == pytest.approx(added[b], abs=1e-21)
        assert r.dc_min == pytest.approx(added[b] - (added[b - 1] if b else 0), abs=1e-21)
        assert r.f_max - r.f_min == pytest.approx(ring(added[b], 0.50) - ring(added[b], 0.20))


def test_first_pass_units():
    lo, hi = bp.first_pass(4, 26)
    assert lo == pytest.approx((36 * 4 + 29 * 26) * 1e-18)
    assert hi == pytest.approx((76 * 4 + 29 * 26) * 1e-18)


# FINS

def test_coupling_reads_the_cell_schematic():
    text = (ROOT / "blocks/bank_cell.sch").read_text()
    expression = bp.coupling_expression(text)
    assert bp.coupling(expression, 8, 8, 40) == pytest.approx(8 * (16 * 50e-18 + 40 * 56e-18), rel=1e-9, abs=0)
    assert bp.coupling(expression, 8, 8, 40, cspread=1.1) == pytest.approx(1.1 * 8 * (16 * 50e-18 + 40 * 56e-18),
                                                                          rel=1e-9, abs=0)


def test_coupling_refuses_other_names():
    with pytest.raises(ValueError):
        bp.coupling("8*ns*width", 1, 1, 1)
    with pytest.raises(ValueError):
        bp.coupling_expression('C {capa.sym} 200 0 1 0 {name=Cc value="\\{__import__(os)\\}" m=1}')


def test_cell_is_cc_in_series_with_its_gate_net():
    f = fins()
    cell = f.cell(6, 30)
    gate = 6 * (30e-18 + 35e-18) + 30 * 44e-18 + 0.15e-15
    cc = 8 * (12 * 50e-18 + 30 * 56e-18)
    assert cell[0.50] == pytest.approx(cc * gate / (cc + gate))


@pytest.mark.parametrize("pairs,fixed", [(6, 30), (4, 26), (8, 40), (2.5, 61)])
def test_fins_for_finds_the_fins_back(pairs, fixed):
    f = fins()
    cell = f.cell(pairs, fixed)
    got = bp.fins_for(f, cell[0.50], cell[0.20])
    assert got[0] == pytest.approx(pairs, rel=1e-6)
    assert got[1] == pytest.approx(fixed, rel=1e-6)


def test_fins_for_a_ratio_out_of_reach():
    f = fins()
    varactors_only = f.cell(10, 0)
    assert bp.fins_for(f, 1e-15, 1e-15 * 1.05 * varactors_only[0.20] / varactors_only[0.50]) is None
    assert bp.fins_for(f, 1e-15, 0.9e-15) is None
    assert bp.fins_for(f, 0.0, 1e-15) is None


def test_per_fin_file_reads_the_accept_points():
    data = json.loads((ROOT / "tests/cases/bank_cell_cv_synthetic.json").read_text())
    pf = bp.per_fin(data)
    assert pf["slvt"] == {0.50: pytest.approx(30e-18), 0.20: pytest.approx(60e-18)}
    assert pf["rvt_fixed"][0.20] == pytest.approx(45e-18)
    bp.check_coupling(CC, data)
    with pytest.raises(ValueError, match="Cc"):
        bp.check_coupling(CC, dict(data, cc_af=data["cc_af"] * 1.2))
    with pytest.raises(ValueError, match="levels"):
        bp.per_fin(dict(data, levels_v=[0.15, 0.25, 0.35, 0.45, 0.55, 0.6, 0.65, 0.7, 0.75]))
    with pytest.raises(ValueError, match="values"):
        bp.per_fin(dict(data, levels_v=[0.2, 0.5]))


# COMMAND

def test_command_prints_the_target_table_and_today(tmp_path):
    table = tmp_path / "f_of_c.json"
    table.write_text(json.dumps(synthetic_json()))
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\n<!-- begin: model/bank_procedure.py -->\nold\n<!-- end: model/bank_procedure.py -->\n"
                      "tail\n")
    p = subprocess.run([sys.executable, str(ROOT / "model/bank_procedure.py"), str(table), "--readme", str(readme),
                        "--per-fin", str(ROOT / "tests/cases/bank_cell_cv_synthetic.json")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "| 7 | 2.7022 | 2.3789 |" in p.stdout
    assert "tuning a pair aF" in p.stdout
    assert "| branch | pairs | fixed fins |" in p.stdout
    text = readme.read_text()
    assert "old" not in text and text.endswith("tail\n")
    assert "Generated by model/bank_procedure.py from the step-0 table of bench bank_table, corner synthetic, " \
           "commit 0000000" in text


def test_command_without_a_per_fin_file_says_so(tmp_path):
    table = tmp_path / "f_of_c.json"
    table.write_text(json.dumps(synthetic_json(today=False)))
    p = subprocess.run([sys.executable, str(ROOT / "model/bank_procedure.py"), str(table)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "Fins not derived" in p.stdout
    assert "Today's bank" not in p.stdout


def test_command_fails_on_a_table_that_does_not_reach_the_plan(tmp_path):
    table = tmp_path / "f_of_c.json"
    data = synthetic_json(today=False)
    data["f_ghz"] = {v: [0.4 * f for f in fs] for v, fs in data["f_ghz"].items()}
    table.write_text(json.dumps(data))
    p = subprocess.run([sys.executable, str(ROOT / "model/bank_procedure.py"), str(table)],
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "outside the step-0 table" in p.stderr


# STEP-0 BENCH HELPERS

def test_bank_sizes_of_the_vco_level():
    sizes = bank_table.bank_sizes((ROOT / "blocks/levels/vco.spice").read_text())
    assert sorted(sizes) == list(range(8))
    assert all(len(s) == 3 for s in sizes.values())


def test_bank_sizes_refuses_unequal_cells_and_missing_branches():
    lines = [f"xc{b}{s}{k} {s}{k} bp en{b} vss bank_cell ns=4 nr=4 nf=26" for b in range(8) for s in "pn"
             for k in range(1, 5)]
    assert bank_table.bank_sizes("\n".join(lines))[3] == (4, 4, 26)
    with pytest.raises(ValueError, match="two sizes"):
        bank_table.bank_sizes("\n".join(lines + ["xc3p9 p1 bp en3 vss bank_cell ns=5 nr=4 nf=26"]))
    with pytest.raises(ValueError, match="not 0 to 7"):
        bank_table.bank_sizes("\n".join(ln for ln in lines if not ln.startswith("xc7")))


def test_period_line_and_top_of_the_table():
    points = {c: {0.50: ring(c, 0.50)} for c in (0.0, 12e-15)}
    assert 1 / bank_table.period_at(points, 0.50, 5e-15) == pytest.approx(ring(5e-15, 0.50))
    c = bank_table.c_for(points, 2.25e9)
    assert ring(c, 0.50) == pytest.approx(2.25e9)
    with pytest.raises(ValueError):
        bank_table.c_for({0.0: {0.50: 3e9}, 1e-15: {0.50: 4e9}}, 2e9)
    grid = bank_table.grid(18e-15, 10)
    assert len(grid) == 10 and grid[0] == 0 and grid[-1] == pytest.approx(18e-15)


def test_fins_for_an_out_cell_that_keeps_some_c():
    f = fins()
    f.out = {"slvt": {0.20: 20e-18, 0.50: 21e-18}, "sram": {0.20: 18e-18, 0.50: 18e-18},
             "rvt_fixed": {0.20: 30e-18, 0.50: 30e-18}}
    step = f.cell(6, 30)
    alone = fins().cell(6, 30)
    assert step[0.50] < alone[0.50] and step[0.20] < alone[0.20]
    got = bp.fins_for(f, step[0.50], step[0.20])
    assert got[0] == pytest.approx(6, rel=1e-6) and got[1] == pytest.approx(30, rel=1e-6)


def test_per_fin_out_figures_only_where_the_file_has_all_three():
    data = json.loads((ROOT / "tests/cases/bank_cell_cv_synthetic.json").read_text())
    assert bp.per_fin(data, "_out") is None
    data["per_fin_af"].update({f"{n}_out": [10.0] * 9 for n in ("slvt", "sram", "rvt_fixed")})
    assert bp.per_fin(data, "_out")["sram"][0.50] == pytest.approx(10e-18)
