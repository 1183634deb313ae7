#!/usr/bin/env python3
"""Flow bench: the control logic through the stock OpenROAD-flow-scripts ASAP7 flow at 250 MHz, then the routed
layout timed at the slow and at the fast library corner, each alone in its own session, and its power read at the
typical corner.

usage: python3 benches/flow.py [--reuse]
--reuse judges the layout already in build/flow instead of running the flow again.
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
CONFIG = "flow/config.mk"
SDC = "flow/pleat_ctrl.sdc"
WORK = Path("build/flow")
RESULTS = WORK / "results/asap7/pleat_ctrl/base"
REPORTS = WORK / "reports/asap7/pleat_ctrl/base"
FLOW_TIMEOUT = 3600
STA_TIMEOUT = 600
# The platform's own lists, not the design's SLOW_LIB_FILES and FAST_LIB_FILES, so that a slip there shows here
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

# Stated switching activity in lock: every data input toggles once in ten reference cycles and the timer carries
# that through the logic, while clk_ref toggles every cycle. In lock most registers hold, so this bounds the figure.
INPUT_ACTIVITY = 0.1


class FlowError(Exception):
    pass


# ---- PARSERS ----

def parse_slack(text):
    """Worst setup and hold slack in ps from report_worst_slack -max and -min."""
    found = {}
    for side in ("max", "min"):
        hits = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(hits)}")
        try:
            found[side] = float(hits[0])
        except ValueError:
            raise FlowError(f"unreadable worst slack {side}: {hits[0]!r}") from None
    return found["max"], found["min"]


def parse_checks(text):
    """Slew, capacitance and fanout violations: report_check_types in full after 'pleat checks' (each check must be
    there), then with -violators after 'pleat violators', whose (VIOLATED) rows are counted by section."""
    if text.count("pleat checks\n") != 1 or text.count("pleat violators\n") != 1:
        raise FlowError("the electrical check reports are missing")
    full = text.split("pleat checks\n")[1].split("pleat violators\n")[0]
    listed = text.split("pleat violators\n")[1].split("pleat end\n")[0]
    counts = {}
    for name in ("slew", "capacitance", "fanout"):
        if not re.search(rf"^max {name}\s*$", full, re.M):
            raise FlowError(f"report_check_types has no max {name} section")
        counts[name] = 0
    section = None
    for line in listed.splitlines():
        m = re.match(r"^max (slew|capacitance|fanout)\s*$", line)
        if m:
            section = m.group(1)
        elif line.rstrip().endswith("(VIOLATED)"):
            if section is None:
                raise FlowError(f"a violation outside any section: {line.strip()}")
            counts[section] += 1
    return counts


def parse_antenna(text):
    """Nets and pins that break the antenna rule, from check_antennas (ANT-0002 nets, ANT-0001 pins)."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"expected one antenna summary, found {len(nets)} net and {len(pins)} pin lines")
    return int(nets[0]) + int(pins[0])


def parse_drc(text):
    """Violations in detailed_route's DRC report: an empty report is clean, and every entry names its type."""
    entries = re.findall(r"^\s*violation type:", text, re.M)
    if text.strip() and not entries:
        raise FlowError("the routing DRC report has text but no 'violation type' entry")
    return len(entries)


def parse_power(text):
    """Total power in mW from report_power (Watts)."""
    if "(Watts)" not in text:
        raise FlowError("report_power gave no table in Watts")
    hits = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%", text, re.M)
    if len(hits) != 1:
        raise FlowError(f"expected one Total row in report_power, found {len(hits)}")
    try:
        return float(hits[0][3]) * 1e3
    except ValueError:
        raise FlowError(f"unreadable total power {hits[0][3]!r}") from None


def worst(by_corner):
    """(smallest value, its corner) of {corner: value}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda c: by_corner[c])
    return by_corner[corner], corner


# ---- TOOLS ----

def run(cmd, log, timeout):
    """Run a tool from the project's root, its output kept in log; a missing tool or a time-out is an error."""
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise FlowError(f"{cmd[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{cmd[0]} timed out after {timeout} s") from None
    out = p.stdout + p.stderr
    (ROOT / log).write_text(out)
    if p.returncode != 0:
        tail = "\n".join(out.splitlines()[-15:])
        raise FlowError(f"{' '.join(cmd[:3])} exited {p.returncode} (log {log}):\n{tail}")
    return out


def orfs(*targets, log, timeout=FLOW_TIMEOUT):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", *targets], log, timeout)


def library_files():
    out = orfs(*(f"print-{v}" for v in CORNERS.values()), log=WORK / "libraries.log", timeout=120)
    libs = {}
    for corner, var in CORNERS.items():
        m = re.search(rf"^{var}: (.+)$", out, re.M)
        if not m or not m.group(1).split():
            raise FlowError(f"the flow names no {var}")
        libs[corner] = m.group(1).split()
    return libs


def session_script(libs, power):
    lines = [f"read_liberty {lib}" for lib in libs]
    lines += [
        f"read_db {RESULTS / '6_final.odb'}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
        f"read_spef {RESULTS / '6_final.spef'}",
    ]
    if power:
        lines += [
            f"set_power_activity -input -activity {INPUT_ACTIVITY}",
            "report_power",
        ]
    else:
        lines += [
            "report_worst_slack -max -digits 3",
            "report_worst_slack -min -digits 3",
            "report_checks -path_delay max -digits 1 -format full_clock_expanded",
            "report_checks -path_delay min -digits 1 -format full_clock_expanded",
            "puts \"pleat checks\"",
            "report_check_types -max_slew -max_capacitance -max_fanout",
            "puts \"pleat violators\"",
            "report_check_types -max_slew -max_capacitance -max_fanout -violators",
            "puts \"pleat end\"",
            "check_antennas",
        ]
    return "\n".join(lines) + "\n"


def session(corner, libs, power=False):
    script = WORK / f"sta_{corner}.tcl"
    (ROOT / script).write_text(session_script(libs, power))
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
               WORK / f"sta_{corner}.log", STA_TIMEOUT)


def commit():
    """The project's commit, marked when the tree differs from it; 'unknown' outside git."""
    p = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                       text=True)
    return p.stdout.strip() if p.returncode == 0 and p.stdout.strip() else "unknown"


# ---- BENCH ----

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--reuse", action="store_true")
    args = ap.parse_args()
    start = time.time()
    try:
        if not args.reuse:
            shutil.rmtree(ROOT / WORK, ignore_errors=True)
            (ROOT / WORK).mkdir(parents=True)
            (ROOT / WORK / "commit.txt").write_text(commit() + "\n")
            orfs(log=WORK / "flow.log")
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (ROOT / RESULTS / name).is_file():
                raise FlowError(f"the flow left no {RESULTS / name}")
        libs = library_files()

        setup, hold, checks = {}, {}, {}
        antenna = None
        for corner in ("slow", "fast"):
            out = session(corner, libs[corner])
            setup[corner], hold[corner] = (s / 1000 for s in parse_slack(out))
            checks[corner] = parse_checks(out)
            antenna = parse_antenna(out)
            print(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns, "
                  + ", ".join(f"{k} {v}" for k, v in checks[corner].items()))

        drc_report = ROOT / REPORTS / "5_route_drc.rpt"
        if not drc_report.is_file():
            raise FlowError(f"no routing DRC report {drc_report.relative_to(ROOT)}")
        drc = parse_drc(drc_report.read_text())
        electrical = sum(max(c[k] for c in checks.values()) for k in ("slew", "capacitance", "fanout"))
        print(f"routing DRC {drc}, antenna {antenna}, slew + capacitance + fanout (worse corner each) {electrical}")

        power = parse_power(session("typical", libs["typical"], power=True))
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    setup_ns, setup_corner = worst(setup)
    hold_ns, hold_corner = worst(hold)
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (use.ru_utime + use.ru_stime + own.ru_utime + own.ru_stime) / 60
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}; power at typical with input activity "
          f"{INPUT_ACTIVITY} per cycle; {time.time() - start:.0f} s")
    print(f"setup_slack_ns = {setup_ns:.4f}")
    print(f"hold_slack_ns = {hold_ns:.4f}")
    print(f"violations = {drc + antenna + electrical}")
    print(f"power_mw = {power:.4f}")
    print(f"cpu_min = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
