#!/usr/bin/env python3
import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# PLAN
BANDS = 8
V_MIN, V_LO, V_HI, V_MAX = 0.15, 0.20, 0.50, 0.55   # control range and the accept points
F_TOP_RANGE = 4.25e9      # band 0 at 0.55 V, design centre (tt, after trim)
F_BOTTOM_RANGE = 2.325e9  # band 7 at 0.15 V
OVERLAP = 0.34            # of neighbouring bands at the accept points, the one free choice (row: 30 %)

# FIRST PASS OF TODAY'S BANK
# Equivalent C a node that the first pass gave a pair (slvt + sram fin) at 0.20 and 0.50 V and a fixed fin, from
# which today's pairs and fixed fins were sized before the uniform 1.25 and 0.8 on the pairs.
FIRST_PASS_PAIR_AF = {V_LO: 76.0, V_HI: 36.0}
FIRST_PASS_FIXED_AF = 29.0


@dataclass
class Target:
    span: float       # f_max - f_min of every band, Hz
    f_res: float      # band top to band top
    kvco: float       # span over the accept points, Hz/V
    f_max0: float     # band 0 at V_HI
    f_min7: float     # band 7 at V_LO

    @property
    def overlap(self):
        return 1 - self.f_res / self.span


def target(f_top=F_TOP_RANGE, f_bottom=F_BOTTOM_RANGE, overlap=OVERLAP, bands=BANDS):
    """Equal spans, equal gain, every band straight over V_MIN to V_MAX.

    f_max,0 = f_top - K (V_MAX - V_HI),  f_min,7 = f_bottom + K (V_LO - V_MIN),  span = K (V_HI - V_LO)
    (bands - 1) f_res + span = f_max,0 - f_min,7,  f_res = span (1 - overlap)
    """
    ends = ((V_MAX - V_HI) + (V_LO - V_MIN)) / (V_HI - V_LO)
    span = (f_top - f_bottom) / ((bands - 1) * (1 - overlap) + 1 + ends)
    kvco = span / (V_HI - V_LO)
    return Target(span, span * (1 - overlap), kvco, f_top - kvco * (V_MAX - V_HI), f_bottom + kvco * (V_LO - V_MIN))


# STEP 0

class StepZero:
    """f of the base ring against the C added a node, at each control level. Between the table's points the period is
    taken straight in C, which is exact for f = k / (C0 + C); f must fall as C rises at every level."""

    def __init__(self, c, f):
        self.c = np.asarray(c, float)
        if self.c.ndim != 1 or len(self.c) < 2 or np.any(np.diff(self.c) <= 0):
            raise ValueError("step-0 table: C must be two or more values, rising")
        self.f = {}
        for level, fs in f.items():
            fs = np.asarray(fs, float)
            if fs.shape != self.c.shape or not np.all(np.isfinite(fs)) or np.any(fs <= 0):
                raise ValueError(f"step-0 table at {level} V: one positive frequency for every C")
            if np.any(np.diff(fs) >= 0):
                raise ValueError(f"step-0 table at {level} V: f does not fall as C rises")
            self.f[round(float(level), 2)] = fs

    @classmethod
    def from_json(cls, data):
        return cls(np.asarray(data["c_ff"], float) * 1e-15,
                   {float(v): np.asarray(fs, float) * 1e9 for v, fs in data["f_ghz"].items()})

    def levels(self, level):
        try:
            return self.f[round(level, 2)]
        except KeyError:
            raise ValueError(f"step-0 table has no level {level} V (levels {sorted(self.f)})")

    def f_at(self, c, level):
        return 1 / np.interp(c, self.c, 1 / self.levels(level))

    def c_at(self, f, level):
        """C that brings the ring to f at the level; f must lie inside the table."""
        fs = self.levels(level)
        if not fs[-1] <= f <= fs[0]:
            raise ValueError(f"{f / 1e9:.4f} GHz at {level} V is outside the step-0 table "
                             f"({fs[-1] / 1e9:.4f}-{fs[0] / 1e9:.4f} GHz)")
        return float(np.interp(1 / f, 1 / fs, self.c))


# FOUR STEPS

@dataclass
class Row:
    band: int
    f_max: float
    f_min: float
    c_min: float
    c_max: float
    dc_min: float
    dc_max: float

    @property
    def ratio(self):
        return self.dc_max / self.dc_min if self.dc_min else float("inf")


def procedure(table, plan):
    """Band 0 from the plan's top; then for n = 1..7:
    f_max,n = f_max,n-1 - f_res          C_min,n = C(f_max,n) at V_HI
    f_min,n = f_max,n - span             C_max,n = C(f_min,n) at V_LO
    dC_min,n = C_min,n - C_min,n-1       dC_max,n = C_max,n - C_max,n-1
    Band 0's dC is its C itself: what the base ring must carry beyond today's base cell at V_HI and V_LO."""
    rows = []
    for n in range(BANDS):
        f_max = plan.f_max0 - n * plan.f_res
        f_min = f_max - plan.span
        c_min, c_max = table.c_at(f_max, V_HI), table.c_at(f_min, V_LO)
        before = rows[-1] if rows else Row(-1, 0, 0, 0.0, 0.0, 0, 0)
        rows.append(Row(n, f_max, f_min, c_min, c_max, c_min - before.c_min, c_max - before.c_max))
    return rows


# TODAY'S BANK IN THE TABLE'S C

def today_rows(table, curves):
    """Today's bands read in the step-0 table: C at each band's f at V_HI and at V_LO, and each branch's step."""
    rows = []
    for n in range(BANDS):
        c_min, c_max = table.c_at(curves[n][V_HI], V_HI), table.c_at(curves[n][V_LO], V_LO)
        before = rows[-1] if rows else Row(-1, 0, 0, 0.0, 0.0, 0, 0)
        rows.append(Row(n, curves[n][V_HI], curves[n][V_LO], c_min, c_max, c_min - before.c_min,
                        c_max - before.c_max))
    return rows


def first_pass(pairs, fixed):
    """A branch's dC at (V_HI, V_LO) by the first pass's units, in F."""
    return tuple(1e-18 * (pairs * FIRST_PASS_PAIR_AF[v] + fixed * FIRST_PASS_FIXED_AF) for v in (V_HI, V_LO))


# FINS

def coupling_expression(text):
    """The bank cell's Cc value from its schematic, as an expression in ns, nr, nf and cspread."""
    m = re.search(r"name=Cc\s+value=\"\\?\{(.+?)\\?\}\"", text)
    if not m or not re.fullmatch(r"[\w.+*/() -]+", m.group(1)):
        raise ValueError("bank_cell: no Cc value of numbers, ns, nr, nf and cspread")
    coupling(m.group(1), 1, 1, 1)
    return m.group(1)


def coupling(expression, ns, nr, nf, cspread=1.0):
    names = {"ns": ns, "nr": nr, "nf": nf, "cspread": cspread}
    unknown = set(re.findall(r"[A-Za-z_]\w*", re.sub(r"\d+\.?\d*e-?\d+", "", expression))) - set(names)
    if unknown:
        raise ValueError(f"Cc expression names {sorted(unknown)}")
    return float(eval(expression, {"__builtins__": {}}, names))


def check_coupling(expression, cell):
    """The file's Cc must be the schematic's for the file's own cell, since the fins are solved through it."""
    if "cc_af" in cell and "cell" in cell:
        sizes = cell["cell"]
        want = coupling(expression, sizes["ns"], sizes["nr"], sizes["nf"]) * 1e18
        if abs(float(cell["cc_af"]) - want) > 0.01 * want:
            raise ValueError(f"per-fin file: Cc {cell['cc_af']} aF, the schematic gives {want:.1f} aF for its cell")


@dataclass
class Fins:
    """Per-fin capacitance on the cell's gate net at V_HI and V_LO (F), in and, where known, out; the Cc expression
    and the gate's wire."""
    slvt: dict
    sram: dict
    fixed: dict
    cc: str
    wire: float = 0.15e-15
    out: dict = None   # flavour -> {level: F} with the cell out; None takes an out cell as adding nothing

    def cell(self, pairs, fixed):
        """What switching the cell in adds at the ring node at V_HI and V_LO: Cc in series with its gate net, in
        less out."""
        cc = coupling(self.cc, pairs, pairs, fixed)
        step = {}
        for v in (V_HI, V_LO):
            gate = pairs * (self.slvt[v] + self.sram[v]) + fixed * self.fixed[v] + self.wire
            step[v] = cc * gate / (cc + gate)
            if self.out:
                gate = (pairs * (self.out["slvt"][v] + self.out["sram"][v]) + fixed * self.out["rvt_fixed"][v]
                        + self.wire)
                step[v] -= cc * gate / (cc + gate)
        return step


def fins_for(fins, dc_min, dc_max):
    """Pairs and fixed fins (real numbers) whose cell adds dc_min at V_HI and dc_max at V_LO, or None where no mix
    of the two reaches that ratio."""
    def pairs_for(share):
        lo, hi = 0.0, 1e4
        for _ in range(200):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if fins.cell(mid * share, mid * (1 - share))[V_HI] < dc_min else (lo, mid)
        return (lo + hi) / 2

    def ratio(share):
        size = pairs_for(share)
        c = fins.cell(size * share, size * (1 - share))
        return c[V_LO] / c[V_HI], size

    if not dc_min > 0:
        return None
    (r0, _), (r1, _) = ratio(0.0), ratio(1.0)
    want = dc_max / dc_min
    if not min(r0, r1) <= want <= max(r0, r1):
        return None
    lo, hi = 0.0, 1.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if (ratio(mid)[0] - want) * (r1 - r0) < 0 else (lo, mid)
    share = (lo + hi) / 2
    size = ratio(share)[1]
    return size * share, size * (1 - share)


def per_fin(data, suffix=""):
    """Per-fin figures at V_HI and V_LO from a one-cell bench's file (aF over levels_v); suffix "_out" reads the
    figures of an out cell, None where the file has none."""
    levels = [round(float(v), 2) for v in data["levels_v"]]
    names = [n + suffix for n in ("slvt", "sram", "rvt_fixed")]
    if suffix and not all(n in data["per_fin_af"] for n in names):
        return None
    out = {}
    for name in names:
        # the leaf's fixed fin has its plate on vss; the bench lists that apart from a fixed fin with its plate on
        # the level
        held = "rvt_fixed_plate_vss" + suffix
        key = held if name.startswith("rvt_fixed") and held in data["per_fin_af"] else name
        values = data["per_fin_af"][key]
        if len(values) != len(levels):
            raise ValueError(f"per_fin_af.{name}: {len(values)} values for {len(levels)} levels")
        try:
            out[name[:len(name) - len(suffix)]] = {v: 1e-18 * float(values[levels.index(v)]) for v in (V_HI, V_LO)}
        except ValueError:
            raise ValueError(f"per-fin file: levels_v must hold {V_LO} and {V_HI} V")
    return out


# REPORT

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def fmt_table(rows):
    head = "| band | f_max GHz | f_min GHz | C_min fF | C_max fF | dC_min fF | dC_max fF | dC_max/dC_min |"
    lines = [head, "|" + "---|" * 8]
    for r in rows:
        lines.append(f"| {r.band} | {r.f_max / 1e9:.4f} | {r.f_min / 1e9:.4f} | {r.c_min * 1e15:.3f} | "
                     f"{r.c_max * 1e15:.3f} | {r.dc_min * 1e15:.3f} | {r.dc_max * 1e15:.3f} | {r.ratio:.3f} |")
    return lines


def main():
    ap = argparse.ArgumentParser(description="Target table of the band bank by the four-step procedure")
    ap.add_argument("table", type=Path, help="step-0 table (build/bank_table/<corner>/f_of_c.json)")
    ap.add_argument("--per-fin", type=Path, default=None,
                    help="per-fin capacitances (default build/bank_cell/<corner>/cell_cv.json where it exists)")
    ap.add_argument("--overlap", type=float, default=OVERLAP, help=f"overlap at the accept points ({OVERLAP})")
    ap.add_argument("--readme", type=Path, default=None, help="write the tables into this file's generated block")
    args = ap.parse_args()
    data = json.loads(args.table.read_text())
    table = StepZero.from_json(data)
    plan = target(overlap=args.overlap)
    rows = procedure(table, plan)
    run = f"bench bank_table, corner {data['corner']}, commit {data['commit']}, trim {data['trim']}"
    out = [f"Step-0 table: {run}.",
           f"Target: span {plan.span / 1e6:.1f} MHz (KVCO {plan.kvco / 1e9:.3f} GHz/V over {V_LO}-{V_HI} V), "
           f"f_res {plan.f_res / 1e6:.1f} MHz, overlap {100 * plan.overlap:.1f} %, band 0 top "
           f"{plan.f_max0 / 1e9:.4f} GHz at {V_HI} V, band 7 bottom {plan.f_min7 / 1e9:.4f} GHz at {V_LO} V.", ""]
    out += fmt_table(rows)
    sizes = {int(b): (s["ns"], s["nr"], s["nf"]) for b, s in data["bank_today"].items()}

    # TODAY BESIDE IT
    if "today" in data:
        curves = {int(b): {float(v): f * 1e9 for v, f in c.items()} for b, c in data["today"]["f_ghz"].items()}
        now = today_rows(table, curves)
        out += ["", "Today's bank at the same trim and run lengths, read in the step-0 table, beside the target and the "
                "first pass's units (a / b: today / target):", "",
                "| band | pairs | fixed | f 0.20-0.50 V GHz | span MHz | dC_min fF | dC_max fF | dC_max/dC_min | "
                "tuning a pair aF | first pass dC_min / dC_max fF |", "|" + "---|" * 10]
        for r, t in zip(now, rows):
            pairs, _, fixed = sizes[r.band]
            fp = " / ".join(f"{c * 1e15:.3f}" for c in first_pass(pairs, fixed)) if r.band else "-"
            tuning = f"{(r.dc_max - r.dc_min) * 1e18 / pairs:.1f}" if r.band else "-"
            out.append(f"| {r.band} | {pairs} | {fixed} | {r.f_min / 1e9:.4f}-{r.f_max / 1e9:.4f} | "
                       f"{(r.f_max - r.f_min) / 1e6:.1f} | {r.dc_min * 1e15:.3f} / {t.dc_min * 1e15:.3f} | "
                       f"{r.dc_max * 1e15:.3f} / {t.dc_max * 1e15:.3f} | {r.ratio:.3f} / {t.ratio:.3f} | {tuning} | "
                       f"{fp} |")

    # FINS
    source = args.per_fin or ROOT / "build/bank_cell" / data["corner"] / "cell_cv.json"
    if source.exists():
        cell = json.loads(source.read_text())
        pf, off = per_fin(cell), per_fin(cell, "_out")
        fins = Fins(pf["slvt"], pf["sram"], pf["rvt_fixed"],
                    coupling_expression((ROOT / "blocks/bank_cell.sch").read_text()), out=off)
        check_coupling(fins.cc, cell)
        out += ["", f"Fins from {shown(source)} (corner {cell.get('corner')}, commit {cell.get('commit')}), "
                + ("in less out:" if off else "with an out cell taken as adding nothing (no out figures):"), "",
                "| branch | pairs | fixed fins | today pairs | today fixed |", "|---|---|---|---|---|"]
        for r in rows[1:]:
            got = fins_for(fins, r.dc_min, r.dc_max)
            text = "no mix" if got is None else f"{got[0]:.2f} | {got[1]:.2f}"
            out.append(f"| {r.band} | {text} | {sizes[r.band][0]} | {sizes[r.band][2]} |")
    else:
        out += ["", f"Fins not derived: no per-fin file ({shown(source)})."]
    print("\n".join(out))

    if args.readme:
        text = args.readme.read_text()
        begin, end = "<!-- begin: model/bank_procedure.py -->", "<!-- end: model/bank_procedure.py -->"
        if begin not in text or end not in text:
            sys.exit(f"{args.readme}: no generated block ({begin} ... {end})")
        block = "\n".join([begin, f"Generated by model/bank_procedure.py from the step-0 table of {run}.", "", *out[1:],
                           end])
        args.readme.write_text(text[:text.index(begin)] + block + text[text.index(end) + len(end):])


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as e:
        sys.exit(f"bank_procedure: {e}")
