#!/usr/bin/env python3
"""make wires: every bench of signoff/pleat.toml with the wire load doubled, beside a run at today's load.

Runs `signoff sim signoff/pleat.toml BENCH ... --corner C,... --at cwire=0.30e-15 -j CORES --out build/wires` (the
benches with transistor corners; logic and modelsim have none, so no wire load bears on them), then writes one table
(doc/wires.md, a generated file): each row of the specification with its limit, its worst figure over the corners
run at 0.15 fF (from a sign-off run, --baseline) and at 0.30 fF, the corner of each, and how the margin moved as a
share of the limit. Beside it, side by side at both loads: the bands bench's per-band span, overlap, KVCO at 0.20,
0.35 and 0.50 V and trim residue, and the model bench's bandwidth and phase margin at every N.

A figure that either run did not print is written as missing; the script exits non-zero when signoff could not run
or a row with a figure at 0.15 fF has none at 0.30 fF.
usage: tools/wires.py --baseline build/signoff/pleat --baseline-name "clean-clone run of X" [--corners tt,ss] [-j 8]
       tools/wires.py --analyse ...   (tables only, from an earlier build/wires)
"""
import argparse
import csv
import datetime
import functools
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/pleat.toml"
CWIRE = "0.30e-15"
N_RANGE = range(10, 17)


class WiresError(RuntimeError):
    pass


def spec_rows(root=ROOT):
    """The rows of the locked limits and the project's pleat.toml, in order: name, bench, figure, min, max, corners,
    stretch."""
    lim = tomllib.loads((root / "signoff/pleat.limits.toml").read_text())
    cfg = tomllib.loads((root / CONFIG).read_text())
    rows = []
    for r in lim.get("spec", []) + cfg.get("spec", []):
        bench, _, figure = r["figure"].partition(".")
        rows.append(dict(name=r["name"], bench=bench, figure=figure, min=r.get("min"), max=r.get("max"),
                         corners=r.get("corners"), stretch=bool(r.get("stretch")), unit=r.get("unit", "")))
    return rows


def corner_benches(root=ROOT):
    """Benches that run at transistor corners (no no_corners key)."""
    cfg = tomllib.loads((root / CONFIG).read_text())
    return [b["name"] for b in cfg["bench"] if "no_corners" not in b]


def read_values(path):
    """row -> {corner: value} from a signoff values.csv."""
    path = Path(path)
    if not path.exists():
        raise WiresError(f"{path}: no values file (run the sign-off run, or the doubled-load run, first)")
    out = {}
    with open(path) as f:
        for rec in csv.DictReader(f):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise WiresError(f"{path}: row {rec.get('row')} at {rec.get('where')}: '{rec.get('value')}' is no "
                                 "number")
            out.setdefault(rec["row"], {})[rec["where"]] = value
    return out


def corner_of(where, corners):
    """The corner a run's 'where' names: the corner itself, or the corner with signoff's --at suffix (for example
    tt_cwire_3e-16); the longest match, since ss is also the start of ss_fastrc. None for another corner."""
    hits = [c for c in corners if where == c or any(where.startswith(c + sep) for sep in ("_", " ", ","))]
    return max(hits, key=len) if hits else None


def by_corner(values, corners):
    """{where: value} -> {corner: value}; two entries for one corner are an error."""
    out = {}
    for where, v in values.items():
        c = corner_of(where, corners)
        if c is None:
            continue
        if c in out:
            raise WiresError(f"two figures for corner {c}: {where} and another")
        out[c] = v
    return out


def worst(row, values, corners):
    """(value, corner) of the worst figure over the corners, or None when none was printed."""
    got = [(values[c], c) for c in corners if c in values]
    if not got:
        return None
    if row["min"] is not None:
        return min(got)
    return max(got)


def margin_pct(row, value):
    """Distance to the limit on the passing side, as a share of the limit (of 1 where the limit is 0)."""
    if row["min"] is not None:
        lim, d = row["min"], value - row["min"]
    elif row["max"] is not None:
        lim, d = row["max"], row["max"] - value
    else:
        return None
    return 100 * d / (abs(lim) if lim else 1.0)


def limit_text(row):
    if row["min"] is not None:
        return f"≥ {row['min']:g} {row['unit']}".strip()
    if row["max"] is not None:
        return f"≤ {row['max']:g} {row['unit']}".strip()
    return "no limit"


def fmt(x, digits=4):
    return "missing" if x is None else f"{x:.{digits}g}"


def with_logs(row, values, run_dir, corners):
    """{corner: (value, from_log)}: signoff's figure where it took one, else the figure the bench printed in its log
    at that corner (signoff takes no figure from a bench that exited non-zero at any corner)."""
    got = {c: (v, False) for c, v in by_corner(values.get(row["name"], {}), corners).items()}
    if run_dir is not None:
        for c in corners:
            if c not in got:
                v = log_figures(Path(run_dir), row["bench"], c, tuple(corners)).get(row["figure"])
                if v is not None:
                    got[c] = (v, True)
    return got


def row_table(rows, base, wire, corners, base_run=None, wire_run=None):
    """Markdown lines of the rows' table, and the names of rows with a figure at 0.15 fF but none at 0.30 fF (a row
    with neither, such as a stretch row no bench prints yet, is written as missing at both and not counted)."""
    lines = ["| row | limit | 0.15 fF (corner) | 0.30 fF (corner) | margin moved, % of limit | corners without a "
             "figure at 0.30 fF |", "|---|---|---|---|---|---|"]
    missing = []
    for r in rows:
        cs = [c for c in corners if not r["corners"] or c in r["corners"]]
        bv = with_logs(r, base, base_run, cs)
        wv = with_logs(r, wire, wire_run, cs)
        b = worst(r, {c: v for c, (v, _) in bv.items()}, cs)
        w = worst(r, {c: v for c, (v, _) in wv.items()}, cs)
        lost = [c for c in cs if c in bv and c not in wv]
        if lost:
            missing.append(r["name"])
        moved = "-"
        if b is not None and w is not None and margin_pct(r, w[0]) is not None:
            moved = f"{margin_pct(r, w[0]) - margin_pct(r, b[0]):+.2f}"
        name = r["name"] + (" (stretch)" if r["stretch"] else "")

        def cell(x, vals):
            if x is None:
                return "missing"
            return f"{fmt(x[0])} ({x[1]}{', log' if vals[x[1]][1] else ''})"
        lines.append(f"| {name} | {limit_text(r)} | {cell(b, bv)} | {cell(w, wv)} | {moved} | "
                     f"{', '.join(lost) or '-'} |")
    return lines, missing


_FIG = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)", re.M)


@functools.lru_cache(maxsize=None)
def log_figures(run_dir, bench, corner, corners):
    """Figures a bench printed at a corner (its folder is the corner, or the corner with signoff's --at suffix)."""
    folder = Path(run_dir) / "spec" / bench
    dirs = [d for d in folder.iterdir() if d.is_dir() and corner_of(d.name, corners) == corner] if folder.exists() else []
    if len(dirs) != 1 or not (dirs[0] / "command.log").exists():
        return {}
    return {m.group(1): float(m.group(2)) for m in _FIG.finditer((dirs[0] / "command.log").read_text())}


def side_by_side(names, base_run, wire_run, bench, corners):
    """Markdown lines: one figure a line, both loads at every corner."""
    head = "| figure | " + " | ".join(f"{c} 0.15 / 0.30" for c in corners) + " |"
    lines = [head, "|---|" + "---|" * len(corners)]
    cs = tuple(corners)
    figs = {c: (log_figures(Path(base_run), bench, c, cs), log_figures(Path(wire_run), bench, c, cs)) for c in corners}
    for n in names:
        cells = [f"{fmt(figs[c][0].get(n))} / {fmt(figs[c][1].get(n))}" for c in corners]
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    return lines


def band_names():
    out = []
    for b in range(8):
        out += [f"band{b}_span_mhz"] + [f"band{b}_kvco_{v}_ghz_per_v" for v in ("0p20", "0p35", "0p50")]
    out += [f"overlap{b}{b + 1}_pct" for b in range(7)] + ["trim_residue_signed_pct"]
    return out


def loop_names():
    return [f"n{n}_{k}" for n in N_RANGE for k in ("bw_mhz", "pm_deg")]


def commit():
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return p.stdout.strip() or "unknown"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--baseline", required=True, help="folder of a sign-off run at 0.15 fF (its spec/values.csv)")
    ap.add_argument("--baseline-name", required=True, help="how the docs name that run, e.g. 'clean-clone run of X'")
    ap.add_argument("--corners", default=None, help="corners with commas (default: every corner)")
    ap.add_argument("-j", type=int, default=8, help="cores for signoff sim")
    ap.add_argument("--out", default="build/wires")
    ap.add_argument("--doc", default="doc/wires.md")
    ap.add_argument("--analyse", action="store_true", help="only the tables, from an earlier run in --out")
    ap.add_argument("--run-commit", default=None, help="with --analyse: the commit the earlier run was made on")
    a = ap.parse_args()
    lim = tomllib.loads((ROOT / "signoff/pleat.limits.toml").read_text())
    corners = a.corners.split(",") if a.corners else [c["name"] for c in lim["corner"]]
    benches = corner_benches()
    out = ROOT / a.out
    rc = 0
    if not a.analyse:
        cmd = ["signoff", "sim", CONFIG] + benches + ["--corner", ",".join(corners), "--at", f"cwire={CWIRE}",
                                                     "-j", str(a.j), "--out", str(out)]
        print(f"make wires: {len(benches)} benches at {len(corners)} corners with cwire = {CWIRE} F; this takes about "
              "as long as CI's sign-off run (over an hour on eight cores). signoff prints each bench as it ends.",
              flush=True)
        print("+ " + " ".join(cmd), flush=True)
        rc = subprocess.run(cmd, cwd=ROOT).returncode
    base = read_values(Path(a.baseline) / "spec/values.csv")
    wire = read_values(out / "spec/values.csv")
    rows = [r for r in spec_rows() if r["bench"] in benches]
    table, missing = row_table(rows, base, wire, corners, Path(a.baseline), out)
    # the run's own time: its values file's
    stamp = (out / "spec/values.csv").stat().st_mtime
    when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_commit = a.run_commit if a.analyse and a.run_commit else commit()
    text = [f"<!-- generated by tools/wires.py (make wires) from its run on commit {run_commit}, {when}; do not edit -->",
            "# Wire load doubled",
            "",
            f"Every bench with transistor corners at cwire = 0.30 fF (`signoff sim ... --at cwire={CWIRE}`), on commit "
            f"{run_commit}, run ending {when}, beside the {a.baseline_name} at 0.15 fF. Corners: {', '.join(corners)}. "
            "The margin moved is the 0.30 fF margin less the 0.15 fF margin, as a share of the limit (of 1 for a "
            "limit of 0); negative means nearer the limit or further past it. A figure marked 'log' is the one the bench "
            "printed at that corner where signoff took none, because the bench failed at some corner; a corner "
            "without a figure at 0.30 fF is one where the bench stopped before printing it. logic and modelsim have no transistor "
            "corner, so no wire load bears on them.",
            ""] + table
    text += ["", f"Rows with a figure at 0.15 fF and none at 0.30 fF: {', '.join(missing) if missing else 'none'}.", "",
             "## Bands bench: span, KVCO, overlap and trim residue at both loads", ""]
    text += side_by_side(band_names(), a.baseline, out, "bands", corners)
    text += ["", "## Model bench: bandwidth (MHz) and phase margin (deg) at every N, nominal", ""]
    text += side_by_side(loop_names(), a.baseline, out, "model", corners)
    (ROOT / a.doc).write_text("\n".join(text) + "\n")
    print("\n".join(table))
    print(f"wrote {a.doc}; signoff sim exit {rc}; rows with no figure at 0.30 fF: {len(missing)}")
    # signoff sim's own verdict on missed rows is in the table; a run that could not go on shows as missing figures
    sys.exit(1 if rc >= 2 or missing else 0)


if __name__ == "__main__":
    main()
