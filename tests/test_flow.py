"""The flow bench's readers: known answers, the worse corner in both orders, and broken reports that must fail."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ---- SLACK ----

def test_slack_known_answer():
    assert flow.parse_slack(case("flow_sta_slow.log")) == (412.5, 37.25)


def test_slack_keeps_sign():
    setup, hold = flow.parse_slack(case("flow_sta_clean.log"))
    assert setup == -0.125 and hold == 1250.0


def test_slack_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case("flow_sta_garbled.log"))


def test_slack_missing_side_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("worst slack max 12.0\n")


def test_worst_in_both_orders():
    assert flow.worst({"slow": 0.395, "fast": 0.583}) == (0.395, "slow")
    assert flow.worst({"slow": 0.583, "fast": 0.395}) == (0.395, "fast")
    assert flow.worst({"fast": -0.02, "slow": 0.01}) == (-0.02, "fast")


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# ---- ELECTRICAL CHECKS ----

def test_checks_count_violators_by_section():
    assert flow.parse_checks(case("flow_sta_slow.log")) == {"slew": 1, "capacitance": 0, "fanout": 3}


def test_checks_clean():
    assert flow.parse_checks(case("flow_sta_clean.log")) == {"slew": 0, "capacitance": 0, "fanout": 0}


def test_checks_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_checks(case("flow_sta_garbled.log"))


def test_checks_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_checks("worst slack max 1.0\nworst slack min 1.0\n")


# ---- ANTENNA AND DRC ----

def test_antenna_known_answer():
    assert flow.parse_antenna(case("flow_sta_slow.log")) == 5
    assert flow.parse_antenna(case("flow_sta_clean.log")) == 0


def test_antenna_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_antenna(case("flow_sta_garbled.log"))


def test_drc_known_answer():
    assert flow.parse_drc(case("flow_drc_two.rpt")) == 2
    assert flow.parse_drc("") == 0


def test_drc_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc(case("flow_drc_garbled.rpt"))


# ---- POWER ----

def test_power_known_answer():
    assert flow.parse_power(case("flow_power_tt.log")) == pytest.approx(0.4125)


def test_power_garbled_fails():
    text = case("flow_power_tt.log").replace("Total  ", "Totals ")
    with pytest.raises(flow.FlowError):
        flow.parse_power(text)
    with pytest.raises(flow.FlowError):
        flow.parse_power(case("flow_sta_clean.log"))


# ---- BENCH ----

def test_bench_without_a_layout_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches/flow.py", tmp_path / "benches/flow.py")
    p = subprocess.run([sys.executable, "benches/flow.py", "--reuse"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode != 0
    assert "left no" in p.stderr
    assert "setup_slack_ns" not in p.stdout
