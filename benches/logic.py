#!/usr/bin/env python3
"""Logic bench: lint, synthesis and the self-checking testbench of the PLEAT control logic.

usage: python3 benches/logic.py [--group NAME] [--rtl DIR] [--no-synth] [--work DIR]
--no-synth skips the Yosys run and the d_cosim build (for the quick tests).
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["pleat_sync.sv", "pleat_regs.sv", "pleat_ctrl.sv"]
COSIM = "pleat_ctrl_cosim.sv"
TB = ["pleat_analog_beh.sv", "tb_logic.sv"]
COSIM_FILES = ["cosim_smoke.cir", "tb_cosim.sv"]
MAP = ROOT / "tests/cases/logic_band_map.csv"
SIM_TIMEOUT = 1800


def run(cmd, cwd, timeout=600):
    """Run a tool; a missing tool or a time-out comes back as (None, message)."""
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        return None, f"{cmd[0]} is not on PATH"
    except subprocess.TimeoutExpired:
        return None, f"{cmd[0]} timed out after {timeout} s"
    return p.returncode, p.stdout + p.stderr


def lint(rtl, work):
    """verilator --lint-only -Wall, with pleat_ctrl and the cosim wrapper as tops; every message is a failure."""
    fails = 0
    for top, files in (("pleat_ctrl", RTL), ("pleat_ctrl_cosim", RTL + [COSIM])):
        rc, out = run(["verilator", "--lint-only", "-Wall", "--top-module", top] + [str(rtl / f) for f in files], work)
        msgs = [m for m in re.findall(r"^%(?:Warning|Error)[^\n]*", out or "", re.M) if "Exiting due to" not in m]
        if rc is None:
            print(f"lint {top}: {out}")
            fails += 1
        elif rc != 0 or msgs:
            print(f"lint {top}: exit {rc}, {len(msgs)} messages")
            for m in msgs[:20]:
                print(f"  {m}")
            fails += max(1, len(msgs))
        else:
            print(f"lint {top}: clean")
    return fails


def synth(rtl, work):
    """Yosys (read_slang) generic synthesis of pleat_ctrl: it must finish with no latch."""
    files = " ".join(str(rtl / f) for f in RTL)
    script = f"read_slang {files} --top pleat_ctrl; synth -top pleat_ctrl; stat"
    rc, out = run(["yosys", "-p", script], work)
    (work / "synth.log").write_text(out if rc is not None else "")
    if rc is None or rc != 0:
        print(f"synth: {out if rc is None else f'exit {rc}'}")
        for line in (out or "").splitlines()[-10:]:
            print(f"  {line}")
        return 1, None
    latches = len(re.findall(r"\$_DLATCH", out))
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", out, re.M)
    if not cells:
        print("synth: no cell count in the report")
        return 1, None
    if latches:
        print(f"synth: {latches} latch cell types in the netlist")
        return 1, int(cells[-1])
    return 0, int(cells[-1])


def simulate(rtl, work, group, seed):
    """Icarus: the testbench and the cosim wrapper; returns (failures, summary, failed cases)."""
    tb = ROOT / "benches/logic"
    vvp = work / "tb_logic.vvp"
    rc, out = run(["iverilog", "-g2012", "-s", "tb_logic", "-o", str(vvp)]
                  + [str(rtl / f) for f in RTL] + [str(tb / f) for f in TB], work)
    if rc != 0:
        print(f"iverilog (testbench): {out if rc is None else f'exit {rc}'}")
        print(out[-3000:] if out else "")
        return 1, {}, ["testbench did not compile"]
    fails = 0
    rc, out = run(["iverilog", "-g2012", "-s", "pleat_ctrl_cosim", "-o", str(work / "cosim.vvp")]
                  + [str(rtl / f) for f in RTL + [COSIM]], work)
    if rc != 0:
        print(f"iverilog (cosim wrapper): {out if rc is None else f'exit {rc}'}")
        fails += 1
    rc, out = run(["vvp", "-n", str(vvp), f"+group={group}", f"+map={MAP}", f"+seed={seed}"], work,
                  timeout=SIM_TIMEOUT)
    (work / "tb_logic.log").write_text(out if out else "")
    if rc is None:
        print(f"vvp: {out}")
        return fails + 1, {}, ["simulation did not finish"]
    done = re.search(r"^TB DONE cases=(\d+) checks=(\d+) failures=(\d+) map_failures=(\d+)$", out, re.M)
    check_lines = re.findall(r"^CHECK FAIL .*$", out, re.M)
    analog_lines = re.findall(r"^ANALOG ERROR .*$", out, re.M)
    failed = re.findall(r"^CASE FAIL (.*) \(cycle", out, re.M)
    for line in check_lines + analog_lines[:20]:
        print(line)
    if not done or rc != 0:
        print(f"vvp: exit {rc}, {'no' if not done else 'a'} closing line; the run is a failure")
        return fails + max(1, len(check_lines)), {}, failed + ["simulation aborted"]
    cases, checks, tb_fails, map_fails = (int(x) for x in done.groups())
    return fails + max(tb_fails, len(check_lines)), {"cases": cases, "checks": checks, "map_failures": map_fails}, failed


def cosim(rtl, work):
    """The d_cosim wrapper built by ngspice vlnggen and run for 100 ns: outputs in the right bits across reset."""
    build = work / "cosim"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    for f in RTL + [COSIM]:
        shutil.copy(rtl / f, build / f)
    # vlnggen names its library after an argument ending in .v; with .sv sources it writes '.so'
    rc, out = run(["ngspice", "vlnggen", COSIM] + RTL, build)
    lib = build / ".so"
    if rc is None or rc != 0 or not lib.exists():
        print(f"cosim build: {out if rc is None else f'exit {rc}'}")
        return 1
    lib.rename(build / "pleat_ctrl_cosim.so")
    shutil.copy(ROOT / "benches/logic/cosim_smoke.cir", build / "smoke.cir")
    rc, out = run(["ngspice", "-b", "smoke.cir"], build, timeout=120)
    got = {k: float(v) for k, v in re.findall(r"^([rb]\d+)\s+=\s+([-+0-9.eE]+)", out or "", re.M)}
    words = {}
    for tag, at in (("r", "5"), ("b", "90")):
        bits = [got.get(f"{tag}{i}") for i in range(31, -1, -1)]
        words[at] = None if None in bits else "".join("1" if b > 0.35 else "0" for b in bits)
    rc2, ref = run(["iverilog", "-g2012", "-s", "tb_cosim", "-o", "ref.vvp"]
                   + [str(rtl / f) for f in RTL + [COSIM]] + [str(ROOT / "benches/logic/tb_cosim.sv")], build)
    if rc2 == 0:
        rc2, ref = run(["vvp", "-n", "ref.vvp"], build)
    expect = dict(re.findall(r"^WORD (\d+) ([01]{32})$", ref or "", re.M))
    if rc is None or rc != 0 or rc2 != 0 or len(expect) != 2 or words != expect:
        print(f"cosim run: ngspice exit {rc}, Icarus exit {rc2}")
        for at in ("5", "90"):
            print(f"  {at} ns: d_cosim {words.get(at)}, Icarus {expect.get(at)}")
        return 1
    print("cosim: the d_cosim (Verilator) outputs equal Icarus bit for bit at 5 ns (reset) and 90 ns")
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--group", default="all", help="testbench group (all, reset, plan, residue, shift, outofband, "
                                                   "slow, refloss, writes, pump, stuckack, late, lol, badwrite)")
    ap.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    ap.add_argument("--no-synth", action="store_true")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--work", type=Path)
    a = ap.parse_args()

    work = a.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    failures = 0
    crashed = False
    summary = {}
    missing = [f for f in RTL + [COSIM] if not (a.rtl / f).exists()]
    missing += [f for f in TB + COSIM_FILES if not (ROOT / "benches/logic" / f).exists()]
    if missing or not MAP.exists():
        print(f"missing files: {', '.join(missing + ([] if MAP.exists() else [str(MAP)]))}")
        failures += 1
        crashed = True
    else:
        n = lint(a.rtl, work)
        failures += n
        if not a.no_synth:
            n, cells = synth(a.rtl, work)
            failures += n
            print(f"synth_cells = {cells if cells is not None else 'none'}")
        if not a.no_synth:
            failures += cosim(a.rtl, work)
        n, summary, failed = simulate(a.rtl, work, a.group, a.seed)
        failures += n
        crashed = "simulation aborted" in failed or "simulation did not finish" in failed \
            or "testbench did not compile" in failed
        for k, v in summary.items():
            print(f"{k} = {v}")
        print(f"failed_cases = {len(failed)}")
        for c in failed:
            print(f"  miss: {c}")
    for tool in ("verilator", "yosys", "iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            crashed = True
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru.ru_utime + ru.ru_stime + resource.getrusage(resource.RUSAGE_SELF).ru_utime) / 60
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"failures = {failures}")
    # the band map's misses are the VCO's; what is left judges the logic alone
    print(f"logic_failures = {failures - summary.get('map_failures', 0) if not crashed else failures}")
    print(f"cpu_min = {cpu:.2f}")
    return 2 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
