#!/usr/bin/env python3
"""drive_chain: DC operating point of the ring's drive chain at every corner (bias, ring_trim, one ring_stage).

The stage's inputs are held at the rails and its vdp and vsn are held VH from them, so that its header and footer
carry only their mirror current. Prints each mirror's current ratio, its change against tt, the header's and
footer's saturation voltage, and the start-up's kick current. Exits non-zero if a run fails or a ratio moves more
than 10 % from its tt value.
usage: benches/drive_chain.py [--code C]   (CORNERS env: default every corner)
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

CORNERS = ["tt", "ss", "ff", "ss_fastrc", "ff_slowrc"]
# The header's drop in the running ring peaks at about 0.12 V (ss, bands 0 and 4, design runs); its mean is 0.04 V.
VH = 0.12
RATIO_TOL = 0.10
MIRRORS = {                                  # ratio: (output devices, input devices)
    "legs": ("xt.nnd", "ib"),                # trim legs into the vtn diodes, against Iring
    "vtp": ("xt.nnm", "xt.nnd"),
    "header": ("xs.nph", "xt.npd2"),
    "footer": ("xs.nnf", "xt.nnd"),
}


def deck(code):
    bits = [(code >> b) & 1 for b in (2, 1, 0)]
    return (ps.header() + ps.OPTIONS + ps.netlist_includes() + f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vir iref 0 0.40
Vms ibm 0 0.35
xb en vdd 0 iref ibr ibm vmid vlo vhi bias
Vib ibr ibt 0
xt ibt t2 t1 t0 vtp vtn vdd 0 ring_trim
Vt2 t2 0 {{{bits[0]}*vdd}}
Vt1 t1 0 {{{bits[1]}*vdd}}
Vt0 t0 0 {{{bits[2]}*vdd}}
xs vdd 0 op on vtp vtn vdd 0 ring_stage
Vhd xs.vdp 0 {{vdd-{VH}}}
Vfs xs.vsn 0 {VH}
.control
op
let i_ring = i(vib)
print i_ring
show all : ids vdssat
.endc
.end
""")


def parse_show(text):
    """Device parameters from ngspice's 'show' tables: {device: {param: value}}; a value that is not a number
    ('?????????') is left out."""
    out, names = {}, []
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            names = []
            continue
        if tok[0] == "device":
            names = [t.lower() for t in tok[1:]]
            for n in names:
                out.setdefault(n, {})
            continue
        if names and len(tok) == len(names) + 1 and tok[0] != "model":
            for n, v in zip(names, tok[1:]):
                try:
                    out[n][tok[0]] = float(v)
                except ValueError:
                    pass
    return out


def current(devs, base):
    """Total |ids| of the instances of base ('xt.nnd' holds n.xt.nnd and n.xt.nnd[1], n.xt.nnd[2] ...)."""
    pat = re.compile(rf"^n\.{re.escape(base)}(\[\d+\])?$")
    vals = [abs(p["ids"]) for n, p in devs.items() if pat.match(n) and "ids" in p]
    if not vals:
        raise ps.SimError(f"no current read for {base}")
    if not all(math.isfinite(v) for v in vals):
        raise ps.SimError(f"{base}: a current is not a number")
    return sum(vals)


def ratios(devs, i_ring):
    out = {}
    for name, (dst, src) in MIRRORS.items():
        den = abs(i_ring) if src == "ib" else current(devs, src)
        if not den > 0:
            raise ps.SimError(f"{name}: no input current")
        out[name] = current(devs, dst) / den
    return out


def drift_pct(value, ref):
    if not (math.isfinite(value) and math.isfinite(ref)) or ref <= 0:
        raise ValueError(f"drift of {value} against {ref}")
    return 100 * (value / ref - 1)


def worst_drift(per_corner, ref="tt"):
    """{ratio: (corner, drift %)} with the largest |drift| from the ref corner's value."""
    out = {}
    for name in per_corner[ref]:
        drifts = [(c, drift_pct(r[name], per_corner[ref][name])) for c, r in per_corner.items() if c != ref]
        out[name] = max(drifts, key=lambda x: abs(x[1])) if drifts else (ref, 0.0)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--code", type=int, default=3, choices=range(8), help="trim code (default 3)")
    args = ap.parse_args()
    corners = os.environ.get("CORNERS", " ".join(CORNERS)).split()
    if "tt" not in corners:
        corners = ["tt"] + corners
    got, ok = {}, True
    for c in corners:
        os.environ["CORNER"] = c
        d = ps.ROOT / "build/work" / c / "drive_chain"
        d.mkdir(parents=True, exist_ok=True)
        try:
            m = ps.run(deck(args.code), d, "chain")
            devs = parse_show((d / "chain.log").read_text())
            r = ratios(devs, m["i_ring"])
            kick, core = abs(devs["n.xb.nsk"]["ids"]), abs(devs["n.xb.nc1"]["ids"])
            sat_h, sat_f = devs["n.xs.nph[1]"]["vdssat"], devs["n.xs.nnf[1]"]["vdssat"]
        except (ps.SimError, KeyError) as e:
            print(f"drive_chain {c}: FAILED: {e}")
            ok = False
            continue
        got[c] = r
        print(f"{c}: i_ring_ua = {abs(m['i_ring']) * 1e6:.2f} " + " ".join(f"{k}_ratio = {v:.4f}" for k, v in r.items())
              + f" header_vdsat = {abs(sat_h):.4f} footer_vdsat = {abs(sat_f):.4f} kick_pct = {100 * kick / core:.4f}")
    if "tt" in got and len(got) > 1:
        for name, (c, dv) in worst_drift(got).items():
            print(f"{name}_drift_pct = {dv:.2f}  (worst at {c})")
            ok &= abs(dv) <= 100 * RATIO_TOL
    else:
        ok = False
    print(f"drive_chain_pass = {1 if ok else 0}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
