#!/usr/bin/env python3
"""make crossings: each block's shortest bench once at the crossings of the specification's ranges.

The corners of signoff/pleat.limits.toml pair slow with hot at low supply and fast with cold at high supply. This
runs the short benches where the ranges cross instead (slow and cold, fast and hot at low supply, slow and hot at
high supply), and at the corners ss and ff beside them, one run folder a bench and crossing, and writes one table
(doc/crossings.md, a generated file) with every figure beside its limit. Not part of CI.

A bench reaches its crossing through the variables signoff's `--at temp=..,vdd=..` sets (SIGNOFF_TEMP, SIGNOFF_VDD),
which pleat_spice.header() and ps.vdd() honour, with CORNER set to the crossing's process corner. A figure that a
run did not print is written as missing and counts as a miss, as does a bench that failed or ran out of time.
usage: tools/crossings.py [-j 3] [--only ss_cold,...] [--blocks divider,...] [--no-corners]
       tools/crossings.py --analyse   (the table only, from an earlier run in build/crossings)
"""
import argparse
import datetime
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

# CROSSINGS AND CORNERS
CROSSINGS = {  # name: (process corner, vdd, temp, what it crosses)
    "ss_cold": ("ss", 0.665, -40, "slow and cold"),
    "ff_hot_low": ("ff", 0.665, 125, "fast and hot at low supply"),
    "ss_hot_high": ("ss", 0.735, 125, "slow and hot at high supply"),
}
CORNERS = ("ss", "ff")          # the sign-off corners run beside them
NEAREST = {"ss_cold": "ss", "ff_hot_low": "ff", "ss_hot_high": "ss"}


class CrossingsError(RuntimeError):
    pass


@dataclass
class Limit:
    kind: str                   # "min" or "max"
    value: object               # a number, or a function of the run's vdd
    source: str                 # the row or bench that sets it
    text: str = ""              # how the table writes a limit that depends on vdd
    magnitude: bool = False     # judge |figure|

    def bound(self, vdd):
        return self.value(vdd) if callable(self.value) else float(self.value)

    def met(self, x, vdd):
        x = abs(x) if self.magnitude else x
        return x >= self.bound(vdd) if self.kind == "min" else x <= self.bound(vdd)

    def describe(self):
        if self.text:
            return f"{self.text} ({self.source})"
        sign = "≥" if self.kind == "min" else "≤"
        return f"{'magnitude ' if self.magnitude else ''}{sign} {self.bound(0):g} ({self.source})"


@dataclass
class Block:
    name: str
    argv: list
    what: str
    minutes: int                                 # time-out of one run
    cpu: float                                   # CPU minutes of a run, roughly (for the estimate printed)
    figures: list                                # [(figure, Limit or None)]
    env: dict = field(default_factory=dict)


def spec_limit(row, root=ROOT):
    """Limit of a row of the locked limits or of signoff/pleat.toml, by the row's name."""
    for f in ("signoff/pleat.limits.toml", "signoff/pleat.toml"):
        for r in tomllib.loads((root / f).read_text()).get("spec", []):
            if r["name"] == row:
                kind = "min" if "min" in r else "max" if "max" in r else None
                if kind is None:
                    raise CrossingsError(f"row {row} has no limit")
                return Limit(kind, float(r[kind]), f"row {row}")
    raise CrossingsError(f"no row {row} in signoff/pleat.limits.toml or signoff/pleat.toml")


def blocks():
    """The blocks, their benches as make crossings runs them, and the figures shown (with a limit where the
    specification, pleat.toml or the bench has one). Bench limits are taken from the benches themselves."""
    import bias_startup
    import pfd_lockwin
    import refmon
    kick = Limit("max", bias_startup.KICK_MAX_PCT, "bias_startup.py")
    fall = Limit("max", refmon.LIMIT_NS, "refmon.py")
    lo, hi = Limit("min", pfd_lockwin.LIM_LO, "pfd_lockwin.py"), Limit("max", pfd_lockwin.LIM_HI, "pfd_lockwin.py")
    return [
        Block("bypass", ["benches/bypass.py", "--seeds", "1"],
              "seed 1, 26 select phases a direction and two bisection rounds (as in sign-off)", 45, 10,
              [("min_pulse_ps", spec_limit("bypass_pulse")), ("seed1_f_ring_ghz", None), ("seed1_band", None),
               ("seed1_vctrl_v", None), ("seed1_vctrl_beyond_window", None), ("duty_pct", None)]),
        Block("cp_pulse", ["benches/cp_pulse.py"],
              "nominal only, at 0.20, 0.35 and 0.50 V (CP_SEEDS empty: no mismatch seeds)", 45, 9,
              [("cp_balance_pct", spec_limit("cp_balance")), ("static_offset_ps", spec_limit("cp_static_offset")),
               ("slope_ratio_error_pct", spec_limit("cp_slope_ratio")),
               ("extra_charge_pct", spec_limit("cp_extra_charge")), ("dump_mv", spec_limit("cp_dump"))],
              env={"CP_SEEDS": ""}),
        Block("pfd", ["benches/pfd_lockwin.py", "--seeds", "4", "--seed-span", "20", "--no-offset"],
              "pfd with lockwin: nominal over the full -150 to +150 ps sweep, seeds 1-4 within 20 ps of the nominal "
              "edges, no frequency-offset run", 45, 8,
              [("window_lo_ps", None), ("window_hi_ps", None), ("window_lo_min_ps", lo), ("window_lo_max_ps", hi),
               ("window_hi_min_ps", lo), ("window_hi_max_ps", hi), ("side_errors", Limit("max", 0, "pfd_lockwin.py")),
               ("side_deadband_ps", None)]),
        Block("divider", ["benches/divider.py"],
              "N = 10 to 16 at 2.5 GHz, 4.0 GHz and the process corner's overspeed, and the P/S write run", 40, 6,
              [("divider_failures", spec_limit("divider_counts")), ("div_power_4g_n16_uw", None)]),
        Block("ring", ["benches/bands.py", "--ends"],
              "bands 0 and 7, nominal, shaped, at 0.20 and 0.50 V after the trim rule (bands.py --ends)", 30, 3,
              [("trim_code", None), ("trim_residue_signed_pct", Limit("max", 4, "row trim_residue", magnitude=True)),
               ("band0_f_0p20_ghz", None), ("band0_f_0p50_ghz", None), ("band7_f_0p20_ghz", None),
               ("band7_f_0p50_ghz", None), ("nominal_f_low_ghz", spec_limit("coverage_low")),
               ("nominal_f_high_ghz", spec_limit("coverage_high"))]),
        Block("refmon", ["benches/refmon.py", "--seeds", "4"], "nominal and seeds 1-4", 20, 2.5,
              [("refok_fall_max_ns", fall), ("refok_fall_min_ns", None),
               ("refok_min_running_v", Limit("min", lambda v: v / 2, "refmon.py", text="> vdd/2")),
               ("refok_rise_ps", None)]),
        Block("bias", ["benches/bias_startup.py"], "start from every node at 0 V and at vdd, 300 ns each", 15, 1,
              [("started", Limit("min", 1, "bias_startup.py")), ("zero_i_u_ua", None), ("vdd_i_u_ua", None),
               ("zero_i_ring_ua", None), ("zero_vmid", None), ("zero_kick_pct", kick), ("vdd_kick_pct", kick),
               ("zero_i_supply_ua", None)]),
    ]


# PARSING
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_PAIR = re.compile(r"([A-Za-z_]\w*) = (\S+)")
_ONE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
_STARTS = re.compile(r"^(\w+)\.(\w+): (.*)$")   # bias_startup: "ss.zero: i_u_ua = 60.12 i_ring_ua = ..."


def number(text, where):
    if not _NUMBER.fullmatch(text):
        raise CrossingsError(f"{where}: '{text}' is no number")
    x = float(text)
    if not math.isfinite(x):
        raise CrossingsError(f"{where}: '{text}' is not finite")
    return x


def parse_figures(text, corner=None):
    """Figures a bench printed: lines 'name = value', and bias_startup's 'corner.start: a = 1 b = 2' (as start_a).
    A figure prefixed by the run's corner (ss_started) loses the prefix. A figure that is no number, or a name
    printed twice, is an error."""
    out = {}

    def put(name, value, k):
        if corner and name.startswith(corner + "_"):
            name = name[len(corner) + 1:]
        if name in out:
            raise CrossingsError(f"line {k}: figure {name} printed twice")
        out[name] = number(value, f"line {k}: {name}")

    for k, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line[0] in "*#":
            continue
        m = _STARTS.match(line)
        if m and _PAIR.match(m.group(3)):
            rest = m.group(3)
            pairs = _PAIR.findall(rest)
            if " ".join(f"{a} = {b}" for a, b in pairs) != " ".join(rest.split()):
                raise CrossingsError(f"line {k}: not a list of figures: {line[:60]}")
            for a, b in pairs:
                put(f"{m.group(2)}_{a}", b, k)
            continue
        m = _ONE.match(line)
        if m:
            put(m.group(1), m.group(2), k)
    return out


# JUDGING AND TABLES
def judge(figures, wanted, vdd):
    """[(figure, value or None, verdict)] with verdict 'met', 'missed', 'missing' (a figure with a limit that was not
    printed) or '' (no limit)."""
    out = []
    for name, limit in wanted:
        x = figures.get(name)
        if limit is None:
            out.append((name, x, ""))
        elif x is None:
            out.append((name, None, "missing"))
        else:
            out.append((name, x, "met" if limit.met(x, vdd) else "missed"))
    return out


def cell(value, verdict):
    if value is None:
        return "missing" if verdict == "missing" else "-"
    text = f"{value:.4g}"
    return f"**{text} missed**" if verdict == "missed" else text


def run_vdd(where):
    return CROSSINGS[where][1] if where in CROSSINGS else float(ps.corners()[where]["vdd"])


def figure_table(blks, results, columns):
    """Markdown lines of the table (one row a figure) and the list of misses [(block, column, what)]. results:
    {(block, column): {"figures": {...}, "status": text or None}}; a column without a result was not run."""
    head = "| block | figure | limit | " + " | ".join(columns) + " |"
    lines = [head, "|---|---|---|" + "---|" * len(columns)]
    misses = []
    for b in blks:
        for name, limit in b.figures:
            cells = []
            for c in columns:
                r = results.get((b.name, c))
                if r is None:
                    cells.append("not run")
                    continue
                (_, x, verdict), = judge(r["figures"], [(name, limit)], run_vdd(c))
                cells.append(cell(x, verdict))
                if verdict in ("missed", "missing"):
                    misses.append((b.name, c, f"{name} {'missing' if x is None else f'= {x:.4g}'} against "
                                              f"{limit.describe()}"))
            lines.append(f"| {b.name} | {name} | {limit.describe() if limit else '-'} | " + " | ".join(cells) + " |")
        for c in columns:
            r = results.get((b.name, c))
            if r is not None and r["status"]:
                misses.append((b.name, c, r["status"]))
    return lines, misses


# RUNS
def commit():
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (p.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def run_env(where, folder, extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if where in CROSSINGS:
        process, vdd, temp, _ = CROSSINGS[where]
        env.update(SIGNOFF_VDD=f"{vdd}", SIGNOFF_TEMP=f"{temp}")
    else:
        process = where
    env.update(CORNER=process, CORNERS=process, SIGNOFF_DIR=str(folder), PYTHONUNBUFFERED="1")
    env.update(extra)
    return env


def start(block, where, out):
    folder = out / where / block.name
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "bench.log", "w")
    p = subprocess.Popen([sys.executable] + block.argv, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                         env=run_env(where, folder, block.env), start_new_session=True)
    return {"block": block.name, "where": where, "proc": p, "log": log, "t0": time.time(), "limit": block.minutes}


def finish(job, status, rusage):
    job["log"].close()
    cpu = (rusage.ru_utime + rusage.ru_stime) / 60 if rusage else None
    return {"block": job["block"], "where": job["where"], "exit": status, "cpu_min": cpu,
            "wall_min": (time.time() - job["t0"]) / 60, "timed_out": job.get("timed_out", False)}


def run_all(jobs, out, cores):
    """Runs [(block, where)] with at most `cores` at once; returns one record a run."""
    waiting, running, done = list(jobs), [], []
    total = len(jobs)
    while waiting or running:
        while waiting and len(running) < cores:
            b, w = waiting.pop(0)
            running.append(start(b, w, out))
            print(f"crossings: started {w} {b.name} ({total - len(waiting)} of {total})", flush=True)
        time.sleep(2)
        for job in list(running):
            pid, status, rusage = os.wait4(job["proc"].pid, os.WNOHANG)
            if pid == 0:
                if time.time() - job["t0"] > 60 * job["limit"] and not job.get("timed_out"):
                    job["timed_out"] = True
                    os.killpg(job["proc"].pid, signal.SIGTERM)
                continue
            job["proc"].returncode = os.waitstatus_to_exitcode(status)
            rec = finish(job, job["proc"].returncode, rusage)
            running.remove(job)
            done.append(rec)
            print(f"crossings: [{len(done)}/{total}] {rec['where']} {rec['block']}: exit {rec['exit']}"
                  f"{' (time-out)' if rec['timed_out'] else ''}, {rec['cpu_min']:.1f} CPU min", flush=True)
    return done


def status_of(rec, log_text):
    """Why a run does not count as a clean run, or None."""
    if rec is None:
        return "no record of the run"
    if rec["timed_out"]:
        return f"ran out of time ({rec['wall_min']:.0f} min)"
    if rec["exit"] != 0:
        fails = [ln.strip() for ln in log_text.splitlines() if re.match(r"\s*(FAIL|.*FAILED|.*: no count)", ln)]
        return f"bench exit {rec['exit']}" + (f": {fails[0][:160]}" if fails else "")
    return None


def collect(blks, out, records):
    results = {}
    for rec in records:
        b = next((x for x in blks if x.name == rec["block"]), None)
        if b is None:
            continue
        log = out / rec["where"] / b.name / "bench.log"
        text = log.read_text() if log.exists() else ""
        corner = CROSSINGS[rec["where"]][0] if rec["where"] in CROSSINGS else rec["where"]
        try:
            figs = parse_figures(text, corner)
            status = status_of(rec, text)
        except CrossingsError as e:
            figs, status = {}, f"log not read: {e}"
        results[(b.name, rec["where"])] = {"figures": figs, "status": status, "rec": rec}
    return results


# DOCUMENT
def document(blks, results, columns, meta):
    lines_, misses = figure_table(blks, results, columns)
    cols = []
    for c in columns:
        if c in CROSSINGS:
            p, v, t, what = CROSSINGS[c]
            cols.append(f"| {c} | {what} | {p} | {v:g} | {t:g} |")
        else:
            ct = ps.corners()[c]
            cols.append(f"| {c} | sign-off corner | {ct['process']} | {ct['vdd']:g} | {ct['temp']:g} |")
    runs = ["| crossing | block | exit | CPU min | wall min |", "|---|---|---|---|---|"]
    for c in columns:
        for b in blks:
            r = results.get((b.name, c))
            if r is None:
                runs.append(f"| {c} | {b.name} | not run | - | - |")
                continue
            rec = r["rec"]
            ex = "time-out" if rec["timed_out"] else str(rec["exit"])
            runs.append(f"| {c} | {b.name} | {ex} | {rec['cpu_min']:.1f} | {rec['wall_min']:.1f} |")
    over = [f"| {c} | {vco_tune.F_OVERSPEED[CROSSINGS[c][0] if c in CROSSINGS else c] / 1e9:g} GHz |" for c in columns]
    text = [f"<!-- generated by tools/crossings.py (make crossings) from its run on commit {meta['commit']}, "
            f"{meta['end']}; do not edit -->",
            "# Crossings",
            "",
            "The corners of the limits file pair slow transistors with 125 C at 0.665 V and fast ones with -40 C at "
            "0.735 V. The specification's ranges also allow the crossings below, so each block's shortest bench was "
            f"run once at each of them, and at the corners ss and ff for comparison, on commit {meta['commit']} "
            f"(run from {meta['start']} to {meta['end']}, {meta['cores']} runs at a time, one ngspice thread a run). "
            "The crossings are not part of CI.",
            "",
            "| run | what it crosses | process | vdd (V) | temp (C) |",
            "|---|---|---|---|---|"] + cols + [
            "",
            "Each crossing takes the resistor, capacitor and wire parameters of its process corner (rspread and "
            "cspread 1.1 with ss, 0.9 with ff). Passives against transistors are already crossed by the sign-off "
            "corners ss_fastrc and ff_slowrc of signoff/pleat.limits.toml, so they are not run again here. A bench "
            "reaches its crossing through SIGNOFF_TEMP and SIGNOFF_VDD with CORNER set to the process, which is how "
            "`signoff sim ... --at temp=-40 --at vdd=0.665` reaches it, so both build the same header.",
            "",
            "## Benches",
            "",
            "| block | bench | what was run |",
            "|---|---|---|"]
    text += [f"| {b.name} | `{' '.join(b.argv)}` | {b.what} |" for b in blks]
    text += ["", "The divider is driven at the overspeed of its process corner (benches/lib/vco_tune.py), which was "
             "set from the VCO's top at the sign-off corners, not at these crossings:", "",
             "| run | overspeed |", "|---|---|"] + over
    text += ["", "## Figures", "",
             "A figure names its run by its block (the bench above), its column (the crossing or corner) and the "
             f"commit {meta['commit']}. A missed figure is in bold; 'missing' is a figure with a limit that the run "
             "did not print, which counts as a miss. The limit is given with the row or bench that sets it. The "
             "cp_pulse rows are judged here on nominal alone, while their rows in sign-off also take seeds 1-4.", ""]
    text += lines_
    text += ["", "## Misses and failed runs", ""]
    if misses:
        text += [f"- {b} at {c}: {what}" for b, c, what in misses]
    else:
        text += ["None."]
    text += ["", "## Runs", ""] + runs
    return "\n".join(text) + "\n", misses


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=3, help="runs at a time (default 3)")
    ap.add_argument("--only", default=None, help="crossings with commas (default: all three)")
    ap.add_argument("--blocks", default=None, help="blocks with commas (default: all)")
    ap.add_argument("--no-corners", action="store_true", help="leave out the runs at ss and ff")
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--doc", default="doc/crossings.md")
    ap.add_argument("--analyse", action="store_true", help="only the table, from an earlier run in --out")
    a = ap.parse_args()
    out = ROOT / a.out
    blks = blocks()
    if a.blocks:
        names = a.blocks.split(",")
        unknown = [n for n in names if n not in {b.name for b in blks}]
        if unknown:
            sys.exit(f"crossings: no block {', '.join(unknown)}: the blocks are {', '.join(b.name for b in blks)}")
        blks = [b for b in blks if b.name in names]
    crossings = a.only.split(",") if a.only else list(CROSSINGS)
    if any(c not in CROSSINGS for c in crossings):
        sys.exit(f"crossings: the crossings are {', '.join(CROSSINGS)}")
    columns = crossings + ([] if a.no_corners else list(CORNERS))
    if a.analyse:
        meta = json.loads((out / "run.json").read_text())
        columns = [c for c in columns if any(r["where"] == c for r in meta["runs"])]
    else:
        jobs = [(b, c) for c in columns for b in blks]
        jobs.sort(key=lambda j: (j[1] not in CROSSINGS, -j[0].minutes))   # crossings first, long benches first
        print(f"make crossings: {len(jobs)} runs ({len(blks)} benches at {len(columns)} crossings and corners), "
              f"{a.j} at a time; this takes about {math.ceil(sum(b.cpu for b, _ in jobs) / a.j) + 5} minutes",
              flush=True)
        meta = {"commit": commit(), "cores": a.j,
                "start": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
        out.mkdir(parents=True, exist_ok=True)
        meta["runs"] = run_all(jobs, out, a.j)
        meta["end"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        (out / "run.json").write_text(json.dumps(meta, indent=1))
    results = collect(blks, out, meta["runs"])
    text, misses = document(blks, results, columns, meta)
    (ROOT / a.doc).write_text(text)
    print(text)
    print(f"wrote {a.doc}: {len(misses)} misses or failed runs")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
