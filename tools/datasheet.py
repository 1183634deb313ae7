#!/usr/bin/env python3
"""make datasheet: doc/datasheet.md from the figures of a sign-off run and the recorded make targets.

Reads the run's spec/values.csv, spec/table.md and report.json (signoff writes them in build/signoff/pleat), the rows
of signoff/pleat.limits.toml and signoff/pleat.toml, doc/wires.md (make wires), doc/crossings.md (make crossings),
the `make loop` record in README.md and signoff/pending, and the pins and registers of rtl/README.md and
blocks/README.md. Any input that is missing, or that it cannot read, stops it with a message and exit 1, and no
datasheet is written.
usage: tools/datasheet.py [--run build/signoff/pleat] [--run-name "clean-clone run of X"] [--out doc/datasheet.md]
"""
import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SOURCES = {
    "bands": "schematic",
    "cp_pulse": "schematic",
    "bypass": "schematic",
    "divider": "schematic",
    "drift": "schematic",
    "model": "model",
    "modelsim": "model",
    "loop": "transistor loop",
    "logic": "logic/RTL",
    "flow": "flow",
}

EXTERNAL_PORTS = ["clk_ref, rst_n", "cfg_we", "cfg_addr", "cfg_wdata, cfg_rdata", "lock, ref_lost, fail"]

PLOTS = [  # file, what it shows, generator, required
    ("doc/bands_tt.png", "tuning curves of the eight bands at tt, shaped and fallback", "tools/plot_bands.py", True),
    ("doc/lock_tt.png", "vctrl and phase error of the settling run at tt", "tools/plot_lock.py", True),
    ("doc/phase_noise_tt.png", "phase noise by source at 4.0 GHz, tt, from the model's jitter estimate",
     "tools/plot_noise.py", True),
    ("doc/logic_layout.png", "the logic's routed layout", "make flow", False),
]


class DatasheetError(RuntimeError):
    pass


# ---- SPECIFICATION ROWS ----

def spec_rows(limits, config):
    """Rows of the limits file and then the configuration, as signoff reads them."""
    try:
        lim = tomllib.loads(Path(limits).read_text())
        cfg = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError(f"cannot read the rows: {e}")
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    rows = []
    for r in lim.get("spec", []) + cfg.get("spec", []):
        bench, _, figure = r["figure"].rpartition(".")
        if bench not in SOURCES:
            raise DatasheetError(f"row {r['name']}: no source is known for bench '{bench}'")
        rows.append(dict(name=r["name"], bench=bench, figure=figure, min=r.get("min"), max=r.get("max"),
                         unit=r.get("unit", ""), about=r.get("about") or r["name"], corners=r.get("corners"),
                         stretch=bool(r.get("stretch")), project=r in cfg.get("spec", []),
                         wired=bench in benches and "no_corners" not in benches[bench]))
    corners = [c["name"] for c in lim.get("corner", [])]
    if not rows or not corners:
        raise DatasheetError(f"{limits}: no [[spec]] rows or no [[corner]] entries")
    return rows, corners, lim.get("goal", []), lim.get("corner", [])


def margin(row, value):
    """Distance from the limit on the passing side, in the row's unit (signoff's margin); 0 for no limit."""
    sides = [value - row["min"]] if row["min"] is not None else []
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides, default=0.0)


def limited(row):
    return row["min"] is not None or row["max"] is not None


def worst(row, values):
    """(value, where) of the least margin, the first of equals in the order given: [(value, where), ...]."""
    if not values:
        return None
    return min(values, key=lambda pair: margin(row, pair[0]))


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"≥ {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"≤ {row['max']:g}")
    return (", ".join(parts) + f" {row['unit']}").strip() if parts else "no limit"


# ---- SIGN-OFF RUN ----

def corner_of(where, corners):
    """The corner a 'where' names: the corner, or the corner with signoff's --at suffix (the longest match)."""
    hits = [c for c in corners if where == c or any(where.startswith(c + sep) for sep in ("_", " ", ","))]
    return max(hits, key=len) if hits else None


def read_values(path, corners):
    """row -> [(value, corner), ...] in the file's order."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing (run the sign-off first)")
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a signoff values file (header {reader.fieldnames})")
        for n, rec in enumerate(reader, start=2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {n}: '{rec.get('value')}' is no number")
            corner = corner_of(rec["where"] or "", corners)
            if corner is None:
                raise DatasheetError(f"{path}, line {n}: '{rec['where']}' names no corner of {', '.join(corners)}")
            got = out.setdefault(rec["row"], [])
            if corner in [c for _, c in got]:
                raise DatasheetError(f"{path}, line {n}: a second figure of {rec['row']} at {corner}")
            got.append((value, corner))
    return out


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [c.strip().replace(r"\|", "|") for c in cells[1:-1]]


def read_table(path):
    """about -> {limit, worst, unit, where, least, greatest, status} from signoff's table.md."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing (run the sign-off first)")
    lines = path.read_text().splitlines()
    head = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if not lines or split_cells(lines[0]) != head:
        raise DatasheetError(f"{path}: not a signoff spec table")
    out = {}
    for n, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != 8:
            raise DatasheetError(f"{path}, line {n}: not a row of 8 cells")
        if cells[0] in out:
            raise DatasheetError(f"{path}, line {n}: row '{cells[0]}' twice")
        out[cells[0]] = dict(zip([h.lower() for h in head[1:]], cells[1:]))
    return out


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise DatasheetError(f"{path}: cannot read it ({e})")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict or checks")
    if "spec" in report.get("not_run", []) or "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the run did not judge the spec (a run with --only?)")
    return report


def run_identity(report, report_path, root):
    """(commit, changed, date): the commit report.json names, else the HEAD of the run's own tree (the clone that
    holds report_path, which need not be this one) and whether it had changes to tracked files; the date
    report.json names, else the time it was written."""
    commit, changed = report.get("commit"), False
    if not commit:
        p = subprocess.run(["git", "-C", str(Path(report_path).parent), "rev-parse", "--show-toplevel"],
                           capture_output=True, text=True)
        if p.returncode == 0 and p.stdout.strip():
            root = p.stdout.strip()
        p = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        if p.returncode != 0:
            raise DatasheetError(f"{root}: no git HEAD to name the run by, and report.json names no commit")
        commit = p.stdout.strip()
        p = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":!doc/datasheet.md"], capture_output=True, text=True)
        changed = bool(p.stdout.strip())
    if report.get("date"):
        return commit, changed, str(report["date"])
    when = datetime.datetime.fromtimestamp(Path(report_path).stat().st_mtime, datetime.timezone.utc)
    return commit, changed, when.strftime("%Y-%m-%d %H:%M UTC")


def judge(rows, corners, values, table):
    """Each row with its figures by corner, worst, margin and status; the table and the values must agree."""
    judged = []
    abouts = {r["about"] for r in rows}
    for about in table:
        if about not in abouts:
            raise DatasheetError(f"table.md has the row '{about}', which no [[spec]] row has")
    for r in rows:
        if r["about"] not in table:
            raise DatasheetError(f"table.md has no line for row {r['name']} ('{r['about']}')")
        line = table[r["about"]]
        got = values.get(r["name"], [])
        want = [c for c in corners if not r["corners"] or c in r["corners"]]
        w = worst(r, got)
        status = line["status"].removesuffix(" (stretch)")
        if got:
            numbers = [v for v, _ in got]
            told = (line["worst"], line["where"], line["least"], line["greatest"])
            mine = (f"{w[0]:.5g}", w[1], f"{min(numbers):.5g}", f"{max(numbers):.5g}")
            if not limited(r):  # signoff's worst of a row without a limit is only its first figure
                told, mine = told[2:], mine[2:]
            if told != mine:
                raise DatasheetError(f"row {r['name']}: table.md gives {', '.join(told)}, values.csv "
                                     f"{', '.join(mine)}")
            if set(c for _, c in got) != set(want):
                raise DatasheetError(f"row {r['name']}: values.csv has it at {', '.join(c for _, c in got)}, the "
                                     f"row needs {', '.join(want)}")
            mine_status = "measured" if not limited(r) else "met" if margin(r, w[0]) >= 0 else "missed"
            if status != mine_status:
                raise DatasheetError(f"row {r['name']}: table.md says {status}, its figures say {mine_status}")
        elif status != "not measured" or line["worst"]:
            raise DatasheetError(f"row {r['name']}: table.md says {line['status']} with no figure in values.csv")
        judged.append(dict(r, values=dict((c, v) for v, c in got), want=want, worst=w, status=status))
    return judged


# ---- RECORDED TARGETS ----

def generated_by(path, tool):
    """(commit, date) from a generated document's first line."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing")
    text = path.read_text()
    m = re.match(rf"<!-- generated by {re.escape(tool)} .*? on commit ([0-9a-f]{{7,40}}), ([0-9-]+ [0-9:]+ UTC)",
                 text)
    if not m:
        raise DatasheetError(f"{path}: its first line does not name {tool}, the commit and the date")
    return m.group(1), m.group(2), text


def md_tables(text):
    """Markdown tables of a text: [[cells, ...], ...], the header first and the separator left out."""
    tables, current = [], []
    for line in text.splitlines() + [""]:
        cells = split_cells(line) if line.startswith("|") else None
        if cells is not None:
            if not all(re.fullmatch(r":?-+:?", c) for c in cells):
                current.append(cells)
        elif current:
            tables.append(current)
            current = []
    return tables


def read_wires(path):
    """(commit, date, {row: '0.30 fF (corner)' cell})."""
    commit, date, text = generated_by(path, "tools/wires.py")
    for t in md_tables(text):
        if t[0][:4] == ["row", "limit", "0.15 fF (corner)", "0.30 fF (corner)"]:
            cells = {}
            for c in t[1:]:
                if len(c) != len(t[0]):
                    raise DatasheetError(f"{path}: a row of the table has {len(c)} cells")
                cells[c[0].removesuffix(" (stretch)")] = c[3]
            return commit, date, cells
    raise DatasheetError(f"{path}: no table of rows at 0.15 and 0.30 fF")


def read_crossings(path):
    """(commit, date, header, rows with a limit) of the Figures table."""
    commit, date, text = generated_by(path, "tools/crossings.py")
    for t in md_tables(text):
        if t[0][:3] == ["block", "figure", "limit"] and len(t[0]) > 3:
            rows = [c for c in t[1:] if len(c) == len(t[0]) and c[2] != "-"]
            if len(rows) != len([c for c in t[1:] if c[2] != "-"]) or not rows:
                raise DatasheetError(f"{path}: the figures table is short of cells or of limited figures")
            return commit, date, t[0], rows
    raise DatasheetError(f"{path}: no figures table (block, figure, limit, runs)")


def read_drift(path):
    """(commit, date, [{corner, move, misses, search_fails, margin, least_held, held}]) of doc/drift.md (make drift);
    a record with a failed run, or a lost lock whose limit was not found, is refused."""
    commit, date, text = generated_by(path, "benches/drift.py")
    for t in md_tables(text):
        if t[0][:6] == ["corner", "move", "misses", "searches that end in FAIL", "least margin (mV)",
                        "least move held"]:
            rows = []
            for c in t[1:]:
                try:
                    margin = None if c[4] == "none" else float(c[4])
                    rows.append(dict(corner=c[0], move=c[1], misses=int(c[2]), search_fails=int(c[3]), margin=margin,
                                     least_held=c[5], held=c[6], failed=int(c[8])))
                except (IndexError, ValueError):
                    raise DatasheetError(f"{path}: a row of the drift table is garbled: {c}")
                if rows[-1]["failed"] or rows[-1]["least_held"] == "not found":
                    raise DatasheetError(f"{path}: {c[0]}, {c[1]}: failed runs or a limit not found; run make drift "
                                         "again")
                held_amount(rows[-1]["least_held"])
            if not rows or {r["move"] for r in rows} != {"temperature", "supply"}:
                raise DatasheetError(f"{path}: the drift table needs temperature and supply moves")
            return commit, date, rows
    raise DatasheetError(f"{path}: no drift table (corner, move, misses, ...)")


def held_amount(text):
    """('40 C' | 'under 20 C' | 'whole range (165 C)') -> (figure, under, whole)."""
    m = re.fullmatch(r"(under )?([0-9.]+) (C|mV)|whole range \(([0-9.]+) (C|mV)\)", text)
    if not m:
        raise DatasheetError(f"doc/drift.md: a least move held reads '{text}'")
    if m.group(4):
        return float(m.group(4)), False, True
    return float(m.group(2)), bool(m.group(1)), False


LOST_LOCK = ("Where the held codes leave the lock point outside 0.15-0.55 V, vctrl runs into the end of its range, the "
             "lock window drops and lock falls; the output stays on the PLL, off frequency, for the 512 reference "
             "cycles of CLOSE, and then the logic runs the search again with the output on the reference. ")


def held_move(rows, move, span, unit):
    """The operating-conditions row for a move with the start-up codes held, and a sentence on it."""
    got = [r for r in rows if r["move"] == move]
    corners = ", ".join(r["corner"] for r in got)
    if any(r["search_fails"] for r in got):
        raise DatasheetError(f"doc/drift.md: a search at the ends of the {move} range ended in FAIL")
    bad = [r for r in got if r["misses"]]
    if bad:
        worst = min(bad, key=lambda r: (held_amount(r["least_held"])[0], not held_amount(r["least_held"])[1]))
        figure, under, _ = held_amount(worst["least_held"])
        where = ", ".join(f"{r['corner']} ({r['misses']} held lock points lost, the least move held "
                          f"{r['least_held']})" for r in bad)
        return ([f"{move} move after the search, codes held", "", "", f"{'< ' if under else ''}{figure:g}", unit],
                f"After the search, the {move} may move by {'less than ' if under else 'up to '}{figure:g} {unit} "
                f"with every N kept in lock ({worst['corner']}; each lost lock run again in steps from the search's "
                f"end); over its whole range of {span} {unit} lock is lost at {where}.")
    least = min(got, key=lambda r: r["margin"] if r["margin"] is not None else float("inf"))
    return ([f"{move} move after the search, codes held", "", "", span, unit],
            f"The codes found at one end of the {move} range keep every N locked at the other end at {corners}, "
            f"the held lock point at least {least['margin']:.1f} mV inside 0.15-0.55 V ({least['corner']}).")


def read_pending(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing")
    out = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            out[key] = reason.strip()
    return out


def read_loop_record(readme_text, pending):
    """The last `make loop` run as README.md records it, and its pending row if it has one."""
    para = next((p for p in readme_text.split("\n\n") if p.startswith("`make loop` runs the whole transistor")), None)
    if para is None:
        raise DatasheetError("README.md: no paragraph recording `make loop`")
    para = " ".join(para.split())
    found = {}
    for key, pattern in (("corner", r"[Ii]ts last run, at (\w+) on"), ("commit", r"last run, at \w+ on ([0-9a-f]{7,40})"),
                         ("cpu_min", r"([0-9.]+) CPU minutes"), ("cycles", r"locked ([0-9.]+) reference cycles"),
                         ("lock_error_ps", r"lock_error_ps ([0-9.]+)"),
                         ("step_error_pct", r"step_error_pct ([0-9.]+)")):
        m = re.search(pattern, para)
        if not m:
            raise DatasheetError(f"README.md: the `make loop` record gives no {key}")
        found[key] = m.group(1)
    found["pending"] = pending.get("make_loop_cosim")
    return found


def readme_section_table(text, heading, path):
    for part in re.split(r"^#+ ", text, flags=re.M):
        if part.startswith(heading + "\n") or part.startswith(heading + " "):
            tables = md_tables(part)
            if tables:
                return tables[0]
    raise DatasheetError(f"{path}: no table under '{heading}'")


def block_diagram(readme_text):
    m = re.search(r"^```\n(.*?)^```", readme_text, re.M | re.S)
    if not m or "PFD" not in m.group(1):
        raise DatasheetError("README.md: no block diagram")
    return m.group(1).rstrip("\n")


# ---- WRITING ----

def fmt(x):
    return f"{x:.5g}"


def table(head, body):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c).replace("|", r"\|") for c in r) + " |" for r in body]
    return lines


def spec_line(r, corners, wires, pending):
    cells = []
    for c in corners:
        if c not in r["want"]:
            cells.append("—")
        elif c in r["values"]:
            cells.append(fmt(r["values"][c]))
        else:
            cells.append("none")
    if r["worst"] is None:
        worst_cell, margin_cell = "none", "—"
    elif limited(r):
        worst_cell, margin_cell = f"{fmt(r['worst'][0])} ({r['worst'][1]})", f"{margin(r, r['worst'][0]):+.4g}"
    else:
        worst_cell, margin_cell = "—", "—"
    if not r["wired"]:
        wire = "no wire load"
    elif r["name"] in wires:
        wire = wires[r["name"]]
    elif re.search(rf"\b{re.escape(r['name'])}\b", pending.get("make_wires", "")):
        wire = "not run"
    else:
        raise DatasheetError(f"doc/wires.md has no row {r['name']} (run make wires again)")
    status = {"met": "met", "missed": "unmet", "measured": "measured", "not measured": "not measured"}.get(r["status"])
    if status is None:
        raise DatasheetError(f"row {r['name']}: unknown status '{r['status']}'")
    if f"pleat:spec:{r['name']}" in pending and status != "met":
        status += ", pending"
    name = r["name"] + (" (stretch)" if r["stretch"] else "") + (" (project)" if r["project"] else "")
    return [name, limit_text(r), *cells, worst_cell, margin_cell, wire, SOURCES[r["bench"]], status]


def write(args):
    root = Path(args.root)
    run = Path(args.run)
    rows, corners, goals, corner_entries = spec_rows(args.limits, args.config)
    values = read_values(run / "spec/values.csv", corners)
    judged = judge(rows, corners, values, read_table(run / "spec/table.md"))
    unknown = sorted(set(values) - {r["name"] for r in rows})
    if unknown:
        raise DatasheetError(f"values.csv has rows no [[spec]] row names: {', '.join(unknown)}")
    report = read_report(run / "report.json")
    for r in judged:
        told = report.get("figures", {}).get(f"spec.{r['name']}")
        if told is None or not limited(r):
            continue
        if not isinstance(told, (int, float)) or r["worst"] is None or f"{told:.5g}" != f"{r['worst'][0]:.5g}":
            raise DatasheetError(f"row {r['name']}: report.json gives {told}, values.csv {r['worst']}")
    commit, changed, when = run_identity(report, run / "report.json", root)
    shown = run.resolve().relative_to(root.resolve()) if run.resolve().is_relative_to(root.resolve()) else run
    run_name = args.run_name or f"sign-off run in {shown}"
    pending = read_pending(root / "signoff/pending")
    wire_commit, wire_date, wires = read_wires(root / "doc/wires.md")
    cross_commit, cross_date, cross_head, cross_rows = read_crossings(root / "doc/crossings.md")
    drift_commit, drift_date, drift_rows = read_drift(root / "doc/drift.md")
    temp_row, temp_text = held_move(drift_rows, "temperature", "165", "C")
    supply_row, supply_text = held_move(drift_rows, "supply", "70", "mV")
    readme = (root / "README.md").read_text() if (root / "README.md").exists() else ""
    loop = read_loop_record(readme, pending)
    diagram = block_diagram(readme)
    rtl_readme = (root / "rtl/README.md")
    blocks_readme = (root / "blocks/README.md")
    for p in (rtl_readme, blocks_readme):
        if not p.exists():
            raise DatasheetError(f"{p}: missing")
    ports = readme_section_table(rtl_readme.read_text(), "Ports", rtl_readme)
    registers = readme_section_table(rtl_readme.read_text(), "Registers", rtl_readme)
    leaves = readme_section_table(blocks_readme.read_text(), "Ports (order as in the netlist)", blocks_readme)
    port_rows = {p[0]: p for p in ports[1:]}
    for name in EXTERNAL_PORTS:
        if name not in port_rows:
            raise DatasheetError(f"{rtl_readme}: no port row '{name}'")
    plots = []
    for path, what, generator, required in PLOTS:
        if (root / path).exists():
            plots.append([f"`{path}`", what, f"`{generator}`"])
        elif required:
            raise DatasheetError(f"{path}: missing")

    out = [f"<!-- generated by tools/datasheet.py (make datasheet) from the {run_name} (commit {commit}"
           f"{', with changes' if changed else ''}, SIGNOFF {report['verdict']}, report written {when}); do not "
           "edit -->", "# PLEAT datasheet", ""]
    out += [
        "PLEAT is an integer-N charge-pump PLL for ASAP7 that multiplies a 250 MHz reference to 2.5 to 4.0 GHz in "
        "250 MHz steps (N = 10 to 16) from 0.7 V. Its four-stage differential ring VCO carries a shaped band bank of "
        "eight bands, so that gain and band spacing stay nearly flat across the range. A control logic on the "
        "reference clock brings it up from reset, trims the ring, finds the band by counting, closes the loop, and "
        "watches lock and the reference. It is a pre-layout design on the kit's predictive models.",
        "",
        f"The figures are from the {run_name} (commit {commit}, SIGNOFF {report['verdict']}, report written "
        f"{when}). SIGNOFF OPEN "
        "means that every failed item is on the pending list, which is not a sign-off.",
        "", "## Block diagram", "", "```", diagram, "```", "",
        "## Pins", "",
        "The IP's own pins are the reference, the output, the supplies and the logic's register and status pins. "
        "The logic's other ports, and the leaves below, are internal.", "",
    ]
    pins = [["ref", "in", "1", "250 MHz reference (the logic's clk_ref)"],
            ["clk_out", "out", "1", "PLL output through the bypass mux and output buffer, 20 fF load"],
            ["vdd, vss", "supply", "1", "0.7 V supply and ground"]]
    pins += [port_rows[n] for n in EXTERNAL_PORTS if n != "clk_ref, rst_n"]
    pins.insert(1, ["rst_n", "in", "1", "asynchronous active-low reset"])
    out += table(["pin", "dir", "width", "meaning"], pins) + [""]
    out += ["## Registers", "", "Four 8-bit registers on cfg_addr, written on the rising edge of clk_ref while "
            "cfg_we is high.", ""]
    out += table(registers[0], registers[1:]) + [""]
    out += ["A write outside the register's range, or with a reserved bit set, is refused and sets the error bit. "
            "A write that changes N, the mode, an override enable or an override value in use restarts the search.",
            ""]
    out += ["## Operating conditions", ""]
    out += table(["parameter", "min", "typ", "max", "unit"], [
        ["supply vdd", "0.665", "0.70", "0.735", "V"],
        ["junction temperature", "-40", "", "125", "C"],
        ["reference frequency", "", "250", "", "MHz"],
        ["output frequency, 250 MHz steps", "2.5", "", "4.0", "GHz"],
        ["division ratio N", "10", "", "16", ""],
        ["output load", "", "20", "", "fF"],
        temp_row,
        supply_row,
    ]) + [""]
    lost = LOST_LOCK if any(r["misses"] for r in drift_rows) else ""
    out += ["The logic finds the trim and band once, at start-up, and holds them while the loop runs. "
            f"{temp_text} {supply_text} {lost}These are `make drift` on {drift_commit} ({drift_date}, doc/drift.md); "
            "the temperature moves at ff are also the rows temp_drift and temp_drift_search below.", ""]
    out += ["Every row is judged at the corners below, unless it names its own. Resistors and capacitors of the loop filter and every "
            "other ideal passive scale by rspread and cspread, and cwire is the wire load on every local net.", ""]
    out += table(["corner", "process", "vdd (V)", "temp (C)", "rspread", "cspread", "cwire (fF)"], [
        [c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", f"{c['params']['rspread']:g}",
         f"{c['params']['cspread']:g}", f"{c['params']['cwire'] * 1e15:g}"] for c in corner_entries]) + [""]
    out += ["## Modes", "",
            "- Shaped (ctrl bit 1 set, the reset state): the bank's varactor plates follow vctrl, so every band "
            "tunes with nearly the same gain.",
            "- Fallback (ctrl bit 1 clear): the plates sit on a fixed bias and the switched cells only step the band. "
            "Its rows are stretch rows and gate nothing."
            + (" In this build the fallback bands hardly tune with vctrl, so the loop has no lock point in fallback "
               "(signoff/pending, fallback_mode)." if "fallback_mode" in pending else ""),
            "- Bypass (ctrl bit 2 set): the output is held on the reference. The mux also moves the output to the "
            "reference before any change of band, trim, pump code, preset, P/S or mode, and back to the PLL at lock.",
            "- Overrides (band/trim register, pump/status register): the band, trim and pump code are taken from the "
            "registers in place of the searches and the pump rule (pump = N - 10). Writing an override in use "
            "restarts the search.",
            ""]
    out += ["## Specification", "",
            f"Figures at each corner, the worst with its corner, and its margin to the limit in the row's unit "
            f"(positive is inside the limit), from the {run_name}. The 0.30 fF column is `make wires` on "
            f"{wire_commit} ({wire_date}), the same benches with every local wire load doubled, as its worst figure "
            "and corner (doc/wires.md). A dash is a corner at which the row is not judged, and 'none' a corner at "
            "which the run gave no figure. Stretch rows gate nothing, and project rows are the project's own.", ""]
    head = ["row", "limit", *corners, "worst (corner)", "margin", "0.30 fF (corner)", "source", "status"]
    out += table(head, [spec_line(r, corners, wires, pending) for r in judged]) + [""]
    out += ["The sources are the real-number loop model fitted at each corner (model), the transistor benches on "
            "the schematic netlists (schematic), the loop bench with its settling run and whole transistor deck "
            "(transistor loop), the RTL benches (logic/RTL) and the logic's OpenROAD flow (flow). An unmet row keeps "
            "its figures, and its reason is in signoff/pending.", ""]
    goal_lines = []
    for g in goals:
        got = report.get("figures", {}).get(g["figure"])
        bound = limit_text(dict(min=g.get("min"), max=g.get("max"), unit=""))
        goal_lines.append([g["figure"], g.get("value", ""), bound,
                           fmt(got) if isinstance(got, (int, float)) else "not computed",
                           "pending" if f"pleat:goals:{g['figure']}" in pending else ""])
    if goal_lines:
        out += ["### Goals", ""] + table(["goal", "formula", "bound", "figure", "note"], goal_lines) + [""]
    out += ["## Crossings of supply and temperature", "",
            f"`make crossings` on {cross_commit} ({cross_date}) ran each block's shortest bench at the corners of "
            "the ranges that the sign-off corners do not pair (doc/crossings.md). Its figures with a limit are below; "
            "bold is a miss.", ""]
    out += table(cross_head, cross_rows) + [""]
    out += ["## Whole loop with the logic", "",
            "`make loop` runs the whole loop on transistors with the logic in d_cosim, from loop close to lock and "
            "64 cycles more. It is not in CI. Its last recorded run:", ""]
    out += table(["corner", "commit", "CPU minutes", "lock after close (reference cycles)", "lock_error_ps",
                  "model difference, step_error_pct"],
                 [[loop["corner"], loop["commit"], loop["cpu_min"], loop["cycles"], loop["lock_error_ps"],
                   loop["step_error_pct"]]]) + [""]
    if loop["pending"]:
        out += ["It stays open in signoff/pending (make_loop_cosim), because its start was not the intended 300 ps "
                "and the model's difference from it is not traced.", ""]
    out += ["## Leaves", "", "The analog side is built of these xschem leaves (ports in netlist order).", ""]
    out += table(leaves[0], leaves[1:]) + [""]
    out += ["## Plots", ""] + table(["file", "shows", "generator"], plots) + [""]
    open_rows = [k for k in pending if ":" not in k]
    out += ["## Open items", "",
            f"signoff/pending lists {len(pending)} open items with their reasons: the unmet and unbuilt rows above, "
            f"and the project's own items {', '.join(open_rows)}.", ""]
    return "\n".join(out)


def main(argv=None):
    p = argparse.ArgumentParser(description="doc/datasheet.md from a sign-off run and the recorded make targets")
    p.add_argument("--run", default=str(ROOT / "build/signoff/pleat"), help="the sign-off run's folder")
    p.add_argument("--run-name", help='names the run, for example "clean-clone run of 4ed3ea0"')
    p.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    p.add_argument("--root", default=str(ROOT))
    p.add_argument("--limits", default=str(ROOT / "signoff/pleat.limits.toml"))
    p.add_argument("--config", default=str(ROOT / "signoff/pleat.toml"))
    args = p.parse_args(argv)
    try:
        text = write(args)
    except DatasheetError as e:
        print(f"datasheet: FAILED: {e}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
