#!/usr/bin/env python3
"""vco_port (design-review F3): the VCO's tuning-port capacitance, then the loop's bandwidth and phase margin.

Port: only the band bank's plate select (bank_bias) touches vctrl (blocks/levels/vco.spice), so the deck holds it and
the 64 bank_cell instances of that file as they are, with the eight ring nodes held by one DC source (the bank does
not oscillate) and an .ac source of 1 V at 100 MHz on vctrl: C = Im(I) / (2 pi f). The ring nodes swing rail to rail, so the port
figure is the mean over node voltages 0, vdd/4, vdd/2, 3vdd/4, vdd (the swing's time average taken as uniform: an
approximation); vctrl at 0.35 V (env VCO_PORT_VCTRL for more); bands 0 and 7, shaped and fallback (vfix = vdd/2); at every corner.

Loop: G(s) = (Icp / 2 pi) Z(s) (2 pi KVCO / s) / N exp(-s Tref / 2) = Icp Z(s) KVCO / (s N) exp(-s Tref/2), with
Z the filter (R1-C1 || C2, then R3 to C3 + C_port), KVCO in Hz/V, Icp = 60 uA (N), the PFD's sampling delay as a
delay of Tref / 2. (Icp Z KVCO 2 pi / (s N) omits the phase detector's 1 / 2 pi and would give 2 pi times the
bandwidth.) At tt, N = 10 with band 7 and N = 16 with band 0, shaped. KVCO: env KVCO_GHZ_V
(required; from build/status/vco.md or the bands bench), stated in the output.
"""
import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

F_AC = 100e6  # well below the switches' RC poles, high enough that the 1e10 ohm shunts below are negligible
LEVELS = [0.0, 0.25, 0.5, 0.75, 1.0]  # ring node voltage as a share of vdd
VCTRL = [float(v) for v in os.environ.get("VCO_PORT_VCTRL", "0.35").split()]
CASES = [(0, 1), (0, 0), (7, 1), (7, 0)]  # (band, shaped)


def bank_lines():
    """The bank's instances in vco.spice: the plate select and the 64 cells."""
    text = (ps.ROOT / "blocks/levels/vco.spice").read_text()
    select = [ln for ln in text.splitlines() if re.match(r"(?i)^x\S+\s.*\bbank_bias\b", ln)]
    cells = [ln for ln in text.splitlines() if re.match(r"(?i)^x\S+\s.*\bbank_cell\b", ln)]
    if len(select) != 1 or len(cells) != 64:
        raise ps.SimError(f"vco.spice: expected one bank_bias and 64 bank_cell instances, found {len(select)} and "
                          f"{len(cells)}")
    return select + cells


def deck(cases=CASES, vctrls=VCTRL):
    out = [ps.header(), ps.netlist_includes(), "Vdd vdd 0 {vdd}", "Vfx vfix 0 {vdd/2}", "Vnd rn 0 0",
           "Vvc vcdc 0 0.35",
           "* a 1e10 ohm shunt on every node gives the op a DC path for the varactor plates (0.1 nS, below the",
           "* devices' leakage; 0.1 % of the wire capacitor's admittance at 100 MHz)",
           ".option rshunt=1e10"]
    for band, sh in cases:
        tag = f"b{band}{'s' if sh else 'f'}"
        out.append(f"Vc{tag} vc{tag} vcdc dc 0 ac 1")
        for ln in bank_lines():
            tok = ln.split()
            name = tok[0]
            if tok[-1] == "bank_bias":
                out.append(f"{name}_{tag} {'vdd' if sh else '0'} vc{tag} vfix bp_{tag} vdd 0 bank_bias")
                continue
            en = tok[3]
            if en.startswith("en"):
                en = "vdd" if int(en[2:]) <= band else "0"
            # every ring node held by the one DC source
            out.append(" ".join([f"{name}_{tag}", "rn", f"bp_{tag}", en, "0"] + tok[5:]))
    out.append(".control")
    k = 0
    for vc in vctrls:
        for lv in LEVELS:
            out.append(f"alter Vvc dc = {vc}")
            out.append(f"alter Vnd dc = {lv * ps.vdd()}")
            out.append(f"ac lin 1 {F_AC} {F_AC}")
            for band, sh in cases:
                tag = f"b{band}{'s' if sh else 'f'}"
                out.append(f"let c_{tag}_{k} = -imag(i(vc{tag}))/(2*pi*{F_AC})")
                out.append(f"print c_{tag}_{k}")
            k += 1
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def port_caps(corner, d=None, cases=CASES, vctrls=VCTRL):
    """Port capacitance per (band, shaped, vctrl). corner None: the corner of the environment (or signoff's header)
    and the folder d."""
    if corner is not None:
        os.environ["CORNER"] = corner
        d = ps.ROOT / "build/work/cp" / f"vco_port_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    # where the Newton op fails ngspice finds the op by its transient op; that is accepted only where every such
    # failure is followed by a successful transient op
    # One deck a case: the ten banks of the model bench in one deck found no operating point by Newton, gmin or
    # source stepping at ss (design run), and its transient op ran for over half an hour; one bank alone takes a second.
    stepping = ("gmin stepping failed", "source stepping failed")
    m = {}
    for band, sh in cases:
        name = f"vco_port_b{band}{'s' if sh else 'f'}"
        m.update(ps.run(deck([(band, sh)], vctrls), d, name, expect_failed=stepping))
        log = (d / f"{name}.log").read_text()
        if log.count("source stepping failed") != log.count("Transient op finished successfully"):
            raise ps.SimError(f"vco_port {ps.corner_name()}: an operating point was not found ({name})")
    res = {}
    k = 0
    for vc in vctrls:
        for lv in LEVELS:
            for band, sh in cases:
                tag = f"b{band}{'s' if sh else 'f'}"
                key = f"c_{tag}_{k}"
                if key not in m:
                    raise ps.SimError(f"vco_port {ps.corner_name()}: measure {key} missing")
                res.setdefault((band, sh, vc), []).append(m[key])
            k += 1
    # mean over the node swing (trapezoid over the five equally spaced levels)
    w = [0.5, 1, 1, 1, 0.5]
    return {key: sum(a * b for a, b in zip(w, v)) / sum(w) for key, v in res.items()}


def loop(icp, kvco, n, cport, rs=1.0, cs=1.0, tref=4e-9):
    r1, c1, c2, r3, c3 = 830 * rs, 120e-12 * cs, 4e-12 * cs, 1100 * rs, 0.8e-12 * cs
    c3t = c3 + cport

    def g(w):
        s = 1j * w
        z1 = r1 + 1 / (s * c1)
        zvcp = 1 / (1 / z1 + s * c2 + 1 / (r3 + 1 / (s * c3t)))
        z = zvcp * (1 / (s * c3t)) / (r3 + 1 / (s * c3t))  # vctrl / i_cp
        return icp * z * kvco / (s * n) * cmath.exp(-s * tref / 2)

    lo, hi = 2 * math.pi * 1e4, 2 * math.pi * 1e10
    if not abs(g(lo)) > 1 > abs(g(hi)):
        raise ValueError(f"loop: |G| does not fall through 1 between 10 kHz and 10 GHz (Icp {icp:g} A, KVCO {kvco:g} Hz/V)")
    for _ in range(200):  # |G| falls through 1 once: bisection on log w
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(g(mid)) > 1 else (lo, mid)
    wc = math.sqrt(lo * hi)
    pm = 180 + math.degrees(cmath.phase(g(wc)))
    while pm > 180:
        pm -= 360
    return wc / (2 * math.pi), pm


def main():
    corners = os.environ.get("CORNERS", "tt ss ff ss_fastrc ff_slowrc").split()
    if not os.environ.get("KVCO_GHZ_V"):
        print("vco_port: FAILED: KVCO_GHZ_V not given (state the VCO gain and where it came from)")
        sys.exit(1)
    kvco = float(os.environ["KVCO_GHZ_V"]) * 1e9
    ok = True
    caps = {}
    for c in corners:
        try:
            caps[c] = port_caps(c)
        except ps.SimError as e:
            print(f"vco_port {c}: FAILED: {e}")
            ok = False
            continue
        print(f"# vco_port (benches/vco_port.py), corner {c}: port capacitance in fF, mean over the ring swing")
        for (band, sh, vc), v in sorted(caps[c].items()):
            print(f"{c}_band{band}_{'shaped' if sh else 'fallback'}_vctrl{vc:.2f}_cport_ff = {v * 1e15:.1f}")
        worst = max(caps[c].values())
        print(f"{c}_cport_max_ff = {worst * 1e15:.1f}")
    if "tt" in caps:
        print(f"# loop at tt: KVCO = {kvco / 1e9:.3f} GHz/V (env KVCO_GHZ_V: {os.environ.get('KVCO_SRC', 'source not stated')}),"
              f" Icp = 60 uA x N, PFD sampling delay Tref/2 included")
        for n, band in ((10, 7), (16, 0)):
            cp_ = caps["tt"][(band, 1, 0.35)]
            bw, pm = loop(60e-6 * n, kvco, n, cp_)
            print(f"tt_n{n}_band{band}_cport_ff = {cp_ * 1e15:.1f}")
            print(f"tt_n{n}_bw_mhz = {bw / 1e6:.2f}")
            print(f"tt_n{n}_pm_deg = {pm:.1f}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
