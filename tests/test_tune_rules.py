"""The logic's counting rules as the benches apply them (benches/lib/vco_tune.py), on synthetic ring speeds."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
import vco_tune  # noqa: E402

CASES = [ln.split(",") for ln in (ROOT / "tests/cases/trim_curves.csv").read_text().splitlines()
         if ln and not ln.startswith("#")]


class FakeTuner(vco_tune.Tuner):
    def __init__(self, band4, step=0.215e9, kvco=1.05e9):
        self.band4, self.step, self.kvco, self.cache, self.trim = band4, step, kvco, {}, None

    def freqs(self, band, trim, levels, shaped=1):
        f4 = self.band4[trim]
        return [f4 + (4 - band) * self.step + self.kvco * (v - 0.35) for v in levels]


def test_count_is_what_fcount_reads():
    assert vco_tune.count(4.0e9) == 256
    assert vco_tune.count(2.5e9) == 160


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_trim_rule_takes_the_nearer_code_by_count(case):
    band4 = [float(x) * 1e9 for x in case[1:9]]
    t = FakeTuner(band4)
    code = t.trim_rule()
    target = vco_tune.count(vco_tune.F_TRIM)
    best = min(range(8), key=lambda c: abs(vco_tune.count(band4[c]) - target))
    assert code == int(case[9])
    assert abs(vco_tune.count(band4[code]) - target) == abs(vco_tune.count(band4[best]) - target)


@pytest.mark.parametrize("f_ghz", [2.5, 2.75, 3.0, 3.25, 3.5, 3.75, 4.0])
def test_band_rule_brackets_the_target_and_finds_its_voltage(f_ghz):
    t = FakeTuner([3.18e9] * 8)
    t.trim = 3
    band, v = t.band_for(f_ghz * 1e9)
    lo, _, hi = t.freqs(band, 3, [0.20, 0.35, 0.50])
    assert lo <= f_ghz * 1e9 <= hi
    assert 0.20 <= v <= 0.50
    assert abs(t.freqs(band, 3, [v])[0] - f_ghz * 1e9) < 1e6


# TRIM RULE: COST, TIES AND NEIGHBOURS

def counting(table):
    read = []

    def count_of(code):
        read.append(code)
        return table[code]
    return count_of, read


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_trim_rule_reads_at_most_five_codes(case):
    table = [vco_tune.count(float(x) * 1e9) for x in case[1:9]]
    count_of, read = counting(table)
    vco_tune.trim_code(count_of)
    assert len(set(read)) <= 5


def test_trim_rule_between_unequal_neighbours_in_both_orders():
    target = vco_tune.count(vco_tune.F_TRIM)
    below_near = [target - 40 + 10 * c for c in range(8)]   # codes 3 and 4 read target - 10 and target
    assert vco_tune.trim_code(below_near.__getitem__) == 4
    for low, high, want in ((-1, 3, 3), (-3, 1, 4), (-2, 2, 3)):
        table = [target + low - 10 * (3 - c) if c <= 3 else target + high + 10 * (c - 4) for c in range(8)]
        assert vco_tune.trim_code(table.__getitem__) == want, (low, high)


def test_trim_rule_on_the_end_codes():
    target = vco_tune.count(vco_tune.F_TRIM)
    assert vco_tune.trim_code(lambda c: target - 30 + c) == 7
    assert vco_tune.trim_code(lambda c: target + 30 + c) == 0


def test_count_doubles_with_frequency():
    for f in (1.25e9, 1.6e9, 2.0e9):
        assert vco_tune.count(2 * f) == 2 * vco_tune.count(f)
    assert vco_tune.count(3.099e9) == 198 and vco_tune.count(3.0999e9) == 198 and vco_tune.count(3.094e9) == 198


def test_bias_nodeset_names_nodes_of_the_bias_leaf():
    line = vco_tune.bias_nodeset("xbias", "ib_ring")
    assert line.startswith(".nodeset ")
    leaf = (ROOT / "build/netlists/bias.spice").read_text()
    nets = {t for ln in leaf.splitlines() if ln[:1] in "NRC" for t in ln.split()[1:5]}
    named = re.findall(r"v\(xbias\.(\w+)\)", line)
    assert named and set(named) <= nets
    assert "v(ib_ring)=" in line


def test_start_state_holds_the_ring_latched_and_the_buffer_agreeing():
    lines = vco_tune.start_ic("xvco")
    assert ".ic v(xvco.p4)={vdd} v(xvco.n4)=0" in lines
    assert ".nodeset v(xvco.xbuf.a)=0 v(xvco.xbuf.b)={vdd}" in lines
    leaf = (ROOT / "build/netlists/ring_buf.spice").read_text()
    assert re.search(r"^N\S* a inp ", leaf, re.M) and re.search(r"^N\S* b inn ", leaf, re.M)
