#!/usr/bin/env python3
"""Draw an xschem leaf schematic from a draft SPICE subcircuit (a drawing aid, not a build step).

A leaf is first written as a draft .subckt of N (ASAP7 FinFET), C and R lines, with the reason for each size as a
'; comment' on the device line. This places each device on a grid with a net label on every pin, writes the comment
as text beside it, and draws the ports as ipin/opin/iopin (directions from an optional '*.PININFO a:I b:O' line).
The .sch it writes is the leaf's source from then on; the draft is not kept.

usage: spice2sch.py DRAFT.spice OUT.sch
"""
import re
import sys

PINS = {  # pin offsets of the symbols used, in the order of @pinlist
    "nfet": [(20, -30), (-20, 0), (20, 30), (20, 0)],   # d g s b
    "pfet": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "capa": [(0, -30), (0, 30)],
    "res": [(0, -30), (0, 30)],
}
COLS = 4
DX, DY = 560, 160


def esc(s):
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def main(src, out):
    lines, cur = [], ""
    for raw in open(src):
        raw = raw.rstrip("\n")
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur:
            lines.append(cur)
        cur = raw
    if cur:
        lines.append(cur)
    name, ports, pininfo, devs, head = None, [], {}, [], []
    for ln in lines:
        s = ln.strip()
        if not s:
            continue
        low = s.lower()
        if low.startswith("*.pininfo"):
            for tok in s.split()[1:]:
                p, d = tok.split(":")
                pininfo[p] = d.upper()
            continue
        if s.startswith("*"):
            if name is None:
                head.append(s.lstrip("* "))
            continue
        if low.startswith(".subckt"):
            tok = s.split()
            name, ports = tok[1], [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            continue
        if low.startswith(".ends"):
            continue
        body, _, comment = s.partition(";")
        tok = body.split()
        kind = tok[0][0].upper()
        if kind == "N":
            model = tok[5]
            sym = "pfet" if model.startswith("pmos") else "nfet"
            attrs = dict(t.split("=", 1) for t in tok[6:])
            devs.append((sym, tok[0], tok[1:5], f"name={tok[0]} model={model} l={esc(attrs.get('l', '21n'))} nfin={esc(attrs['nfin'])}", comment.strip()))
        elif kind in "CR":
            sym = "capa" if kind == "C" else "res"
            val = " ".join(tok[3:])
            devs.append((sym, tok[0], tok[1:3], f'name={tok[0]} value="{esc(val)}" m=1', comment.strip()))
        else:
            sys.exit(f"spice2sch: a leaf holds N, C and R devices only, not: {s}")
    o = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    y0 = -160 - 40 * len(head)
    for i, h in enumerate(head):
        o.append(f"T {{{esc(h)}}} 0 {y0 + 40 * i} 0 0 0.3 0.3 {{}}")
    for i, p in enumerate(ports):
        d = pininfo.get(p, "B")
        sym = {"I": "ipin", "O": "opin"}.get(d, "iopin")
        o.append(f"C {{{sym}.sym}} -200 {i * 40} 0 0 {{name=p{i + 1} lab={p}}}")
    n = 0
    for k, (sym, inst, nets, attr, comment) in enumerate(devs):
        x, y = (k % COLS) * DX + 100, (k // COLS) * DY
        o.append(f"C {{{'asap7/' if sym in ('nfet', 'pfet') else ''}{sym}.sym}} {x} {y} 0 0 {{{attr}}}")
        for (px, py), net in zip(PINS[sym], nets):
            n += 1
            flip = 1 if px >= 0 else 0
            o.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{n} lab={net}}}")
        if comment:
            o.append(f"T {{{esc(comment)}}} {x + 140} {y - 10} 0 0 0.15 0.15 {{}}")
    open(out, "w").write("\n".join(o) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
