"""The control logic's bench in pieces: lint, the behaviour cases, planted bugs on copies, a broken input."""
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/logic.py"
TOOLS = ("verilator", "iverilog", "vvp", "yosys", "patch")
BEHAVIOUR = "reset,outofband,slow,refloss,writes,pump,stuckack,late,lol,badwrite"

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def need_tools():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"not on PATH: {', '.join(missing)}")


def bench(*args, work):
    p = subprocess.run([sys.executable, str(BENCH), "--no-synth", "--work", str(work), *args],
                       capture_output=True, text=True, timeout=300)
    failures = re.search(r"^failures = (\d+)$", p.stdout, re.M)
    assert failures, p.stdout[-2000:] + p.stderr[-2000:]
    return p, int(failures.group(1))


def figure(p, name):
    found = re.search(rf"^{name} = (\d+)$", p.stdout, re.M)
    assert found, p.stdout[-2000:]
    return int(found.group(1))


def cases(log):
    return dict((name, verdict) for verdict, name in re.findall(r"^CASE (PASS|FAIL) (.*) \(cycle", log, re.M))


def test_rtl_lints_clean(tmp_path):
    need_tools()
    assert logic.lint(ROOT / "rtl", tmp_path) == 0


def test_behaviour_cases_pass(tmp_path):
    # The cold starts at every N run first as references for these cases; their lock-voltage window is the
    # bench's row, judged by sign-off, not here.
    need_tools()
    bench("--group", BEHAVIOUR, work=tmp_path)
    verdicts = cases((tmp_path / "tb_logic.log").read_text())
    behaviour = {k: v for k, v in verdicts.items() if not k.startswith("cold N=")}
    assert len(behaviour) >= 30
    assert [k for k, v in behaviour.items() if v != "PASS"] == []
    assert verdicts["out of band: band 7 from 2.64 GHz, N=10"] == "PASS"
    for name in ("pump override while locked", "pump value write while locked, override on",
                 "stuck ack: switch to the PLL at lock", "stuck ack: switch to the reference on a restart",
                 "ref loss in LOCK", "ref loss in HOLD"):
        assert verdicts.get(name) == "PASS", name


@pytest.mark.parametrize("bug, group, symptom", [
    ("park", "writes", r"codes moved with the output not parked"),
    ("lock", "refloss", r"lock high with ref_ok low"),
    ("relock", "refloss", r"CHECK FAIL \[ref loss in LOCK\] pump on while the divider is held"),
    ("pump", "pump", r"codes moved with the output not parked .* pump 3->5"),
    ("ack", "stuckack", r"CHECK FAIL \[stuck ack: switch to the PLL at lock\] stuck ack: error bit not set"),
])
def test_planted_bug_is_caught(tmp_path, bug, group, symptom):
    need_tools()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / f"tests/cases/logic_planted_{bug}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    p, failures = bench("--rtl", str(copy / "rtl"), "--group", group, work=tmp_path / "work")
    log = (tmp_path / "work/tb_logic.log").read_text()
    assert failures > 0
    assert re.search(symptom, log)


def test_missing_rtl_fails(tmp_path):
    p, failures = bench("--rtl", str(tmp_path / "nowhere"), work=tmp_path)
    assert failures >= 1
    assert p.returncode != 0


def test_garbled_map_fails(tmp_path):
    need_tools()
    garbled = tmp_path / "map.csv"
    garbled.write_text("band,f\n0,abc\n")
    work = tmp_path / "work"
    work.mkdir()
    tb = ROOT / "benches/logic"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_logic", "-o", str(work / "tb.vvp")]
                   + [str(ROOT / "rtl" / f) for f in logic.RTL] + [str(tb / f) for f in logic.TB], check=True)
    out = subprocess.run(["vvp", "-n", str(work / "tb.vvp"), "+group=none", f"+map={garbled}"],
                         capture_output=True, text=True, timeout=120).stdout
    done = re.search(r"^TB DONE .*? failures=(\d+)", out, re.M)
    assert done and int(done.group(1)) > 0


def test_band_map_misses_counted_apart(tmp_path):
    # The committed map leaves N = 16 out of band 0's reach at a held trim below nominal, and some lock points outside
    # 0.23-0.47 V: each such check fails, in the total and as the map's, never as the logic's.
    need_tools()
    p, failures = bench("--group", "residue", work=tmp_path)
    log = (tmp_path / "tb_logic.log").read_text()
    assert failures > 0
    assert figure(p, "map_failures") == failures
    assert figure(p, "logic_failures") == 0
    assert re.search(r"CHECK FAIL \[residue N=16 .*\] band map: ended in FAIL, N = 16 out of reach", log)
    assert re.search(r"CHECK FAIL \[.*\] band map: lock voltage .* outside 0.23-0.47 V", log)


def test_lock_count_fault_is_a_logic_failure(tmp_path):
    # the [[fault]] patch of the sign-off configuration, applied here to a copy of rtl/
    need_tools()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests/faults/lock_count_32.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    p, failures = bench("--rtl", str(copy / "rtl"), "--group", "late", work=tmp_path / "work")
    assert figure(p, "logic_failures") > 0
    clean, _ = bench("--group", "late", work=tmp_path / "clean")
    assert figure(clean, "logic_failures") == 0


def test_aborted_run_counts_every_failure_as_the_logic(tmp_path):
    p, failures = bench("--rtl", str(tmp_path / "nowhere"), work=tmp_path)
    assert figure(p, "logic_failures") == failures >= 1
