#!/usr/bin/env python3
"""Bands bench: the transistor VCO (blocks/levels/vco.spice) at one corner, after the logic's own trim rule.

1. Trim (design-review F2): band 4, shaped, vctrl = 0.35 V. For each trim code one run from the forced-latched
   start measures f; the logic's count is floor(f/2 * 128 ns) (fcount counts the prescaler output over a 32-cycle
   gate of the 250 MHz reference). The rule is the sequencer's: binary (successive approximation) over the 3 bits
   against TRIM_TARGET, then the nearer of the last two codes (the result and the code above it) by count.
   Prints the counts, trim_code and trim_residue_pct (the chosen code's count against the target).
2. Tuning curves: all 8 bands in shaped and fallback mode at the chosen code, each band one run from the forced-latched
   start with vctrl held in PWL steps (LEVELS: 0.15 to 0.55 V, HOLD cycles each, the last MEAS timed).
   Prints f_low_ghz, f_high_ghz, overlap_min_pct, kvco_spread_pct (largest distance of a band's KVCO at 0.35 V from
   the mean of the eight), the same with 'fallback_', and per band span and KVCO at 0.20/0.35/0.50 V (F10), and the
   curve points bandB[_fb]_f_0pVV_ghz for tools/plot_bands.py.

Forced-latched start: every ring stage's latch holds p = vdd, n = 0 (.ic); the crossed wrap makes that state
inconsistent only at stage 1, and the ring must leave it. A band or trim code that does not oscillate is a printed
failure and the bench exits non-zero. Any failed simulation also exits non-zero.

Bias: the bias leaf (blocks/bias.sch) supplies ib (ib_ring) and vfix (vmid) when its netlist exists;
otherwise (or with PLEAT_IDEAL_BIAS=1) an ideal 20 uA sink and vfix = vdd/2, and the bench says so.
Lengths are cycle counts, 50 trap steps a cycle of the fastest band; one ngspice at a time; prints its CPU time.
usage: CORNER=tt python3 benches/bands.py
"""
import math
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

TRIM_TARGET_GHZ = vco_tune.F_TRIM / 1e9   # design centre of band 4 at vmid (the plan's f at 0.35 V, tt after trim)
GATE = 128e-9                # fcount gate: 32 reference cycles of 4 ns; it counts f/2 (the prescaler output)
TRIM_TARGET = math.floor(TRIM_TARGET_GHZ * 1e9 / 2 * GATE)   # 198 counts
# vctrl levels: the ends (span) and pairs 0.1 V apart about 0.20, 0.35 and 0.50 V (KVCO there, central difference)
LEVELS = [0.15, 0.25, 0.30, 0.40, 0.45, 0.55]
KPAIRS = {0.20: (0.15, 0.25), 0.35: (0.30, 0.40), 0.50: (0.45, 0.55)}
HOLD = 10                    # cycles at each vctrl level, counted at the band's slowest expected frequency
MEAS = 5                     # cycles timed at the end of each level (after 0.4 of the level as settling)
START = 8                    # extra cycles at the first level: the start from the forced-latched state
TRIM_CYC = 18                # cycles of a trim run (band 4 at vmid)
STEPS = 50                   # trap steps a cycle of the band's fastest expected frequency
# design table of vco.spice (tt, after trim): band top and bottom; the run lengths and steps use top x 1.15 and
# bottom x 0.8 so that every corner and trim code fits (lengths stay cycle counts)
F_TOP = [4.230, 4.015, 3.800, 3.585, 3.370, 3.155, 2.940, 2.725]
F_BOT = [3.810, 3.595, 3.380, 3.165, 2.950, 2.735, 2.520, 2.305]
NODES = [f"{s}{k}" for k in (1, 2, 3, 4) for s in "pn"]


def bias_lines():
    ideal = os.environ.get("PLEAT_IDEAL_BIAS") == "1"
    have = (ps.ROOT / "build/netlists/bias.spice").exists() or bool(os.environ.get("SIGNOFF_NETLIST"))
    if have and not ideal:
        return ("* bias leaf: ib_ring -> ib, vmid -> vfix; the pump reference iref and ib_misc into 0.35 V stand-ins\n"
                "xbias vdd vdd vss iref ib vmisc vfix vlo vhi bias\nViref iref vss 0.35\nVmisc vmisc vss 0.35\n"), "bias leaf"
    return "Iib ib vss 20u\nVfix vfix vss {vdd/2}\n", "ideal 20 uA sink and vfix = vdd/2"


def deck(band, shaped, code, levels, hold, vdd):
    T = 1.0 / (1.15e9 * F_TOP[band])   # fastest expected period: sets the step
    tl = hold / (0.8e9 * F_BOT[band])  # level duration: hold cycles of the slowest expected period
    t0s = [0.0] + [START / (0.8e9 * F_BOT[band]) + i * tl for i in range(1, len(levels) + 1)]  # level starts
    pwl = []
    for i, v in enumerate(levels):
        pwl += [f"{t0s[i] + (5e-12 if i else 0):.6g} {v}", f"{t0s[i + 1]:.6g} {v}"]
    en = " ".join("vdd" if k <= band else "vss" for k in range(1, 8))
    tr = " ".join("vdd" if code >> b & 1 else "vss" for b in (2, 1, 0))
    sh = "vdd" if shaped else "vss"
    bias, _ = bias_lines()
    mid = vdd / 2
    meas = []
    for i in range(len(levels)):
        t0 = t0s[i + 1] - 0.6 * tl
        meas += [f"meas tran ta{i} when v(ck)={mid} rise=1 from={t0:.6g}",
                 f"meas tran tb{i} when v(ck)={mid} rise={MEAS + 1} from={t0:.6g}",
                 f"let f{i} = {MEAS}/(tb{i} - ta{i})", f"print f{i}"]
    meas += [f"meas tran idd avg i(vdd) from={t0s[1] - 0.6 * tl:.6g} to={t0s[1]:.6g}", "print idd"]
    ic = " ".join(f"v(xvco.{n})={vdd if n[0] == 'p' else 0}" for n in NODES)
    return "\n".join([
        f"* bands bench: band {band}, {'shaped' if shaped else 'fallback'}, trim {code:03b}",
        ps.header(), ps.netlist_includes(),
        "vdd vdd 0 {vdd}", "vss vss 0 0", bias,
        f"vctrl vctrl vss pwl({' '.join(pwl)})",
        f"xvco vctrl vfix {en} {sh} {tr} ib ck ckb vdd vss vco",
        "* the clock's loads: prescaler input and bypass mux (about 3 fF each side)",
        "cck ck vss 3f", "cckb ckb vss 3f",
        f".ic {ic}",
        ".control", f"tran {T / STEPS:.4g} {t0s[-1]:.6g} 0 {T / STEPS:.4g} uic", *meas, ".endc", ".end"])


def run_one(tag, band, shaped, code, levels, hold, vdd, fails):
    d = ps.workdir(f"bands/{tag}")
    try:
        r = ps.run(deck(band, shaped, code, levels, hold, vdd), d, name="run")
    except ps.SimError as e:
        msg = str(e)
        if "measure" in msg:  # a timing measure found no edges ('failed' or 'out of interval')
            fails.append(f"{tag}: no oscillation from the forced-latched start ({msg.splitlines()[0][:160]})")
        else:
            fails.append(f"{tag}: simulation failed: {msg[:200]}")
        return None
    return [r[f"f{i}"] for i in range(len(levels))], -r["idd"]


def count(f):
    return math.floor(f / 2 * GATE)


def trim_rule(counts):
    """The sequencer's rule (benches/lib/vco_tune.py) on the table of counts by code."""
    return vco_tune.trim_code(counts.__getitem__)


MODES = {"both": (True, False), "shaped": (True,), "fallback": (False,)}


def main():
    # the modes whose curves are run: both (signoff), or the one that MODE names (make bands MODE=shaped|fallback);
    # a wrong name stops here, before any simulation
    mode = os.environ.get("MODE", "both")
    if mode not in MODES:
        print(f"bands: MODE must be shaped, fallback or both, not '{mode}'", file=sys.stderr)
        sys.exit(2)
    t0 = time.time()
    vdd = ps.vdd()
    corner = ps.corner_name()
    _, bias_note = bias_lines()
    print(f"* bands bench at {corner}; bias: {bias_note}; trim target {TRIM_TARGET} counts ({TRIM_TARGET_GHZ} GHz)")
    fails = []
    # 1. trim
    counts = {}
    for code in range(8):
        r = run_one(f"trim{code}", 4, True, code, [0.35], TRIM_CYC, vdd, fails)
        if r:
            counts[code] = count(r[0][0])
            print(f"trim{code}_f_ghz = {r[0][0] / 1e9:.4f}")
            print(f"trim{code}_count = {counts[code]}")
    if len(counts) < 8:
        for f in fails:
            print("FAIL", f)
        print(f"bands_failures = {len(fails)}")
        sys.exit(1)
    code = trim_rule(counts)
    print(f"trim_code = {code}")
    print(f"trim_code_bits = {code:03b}")
    print(f"trim_residue_pct = {100 * (counts[code] - TRIM_TARGET) / TRIM_TARGET:.2f}")
    # 2. tuning curves: both modes (signoff), or the one that MODE names (make bands MODE=shaped|fallback)
    for shaped in MODES[mode]:
        pre = "" if shaped else "fallback_"
        sfx = "" if shaped else "_fb"
        curves = {}
        for band in range(8):
            r = run_one(f"band{band}{sfx}", band, shaped, code, LEVELS, HOLD, vdd, fails)
            if r is None:
                continue
            fs, idd = r
            curves[band] = fs
            for v, f in zip(LEVELS, fs):
                print(f"band{band}{sfx}_f_{('%.2f' % v).replace('.', 'p')}_ghz = {f / 1e9:.4f}")
            span = fs[-1] - fs[0]
            print(f"band{band}{sfx}_span_mhz = {span / 1e6:.1f}")
            for v, (a, c) in KPAIRS.items():
                k = (fs[LEVELS.index(c)] - fs[LEVELS.index(a)]) / (c - a)
                print(f"band{band}{sfx}_kvco_{('%.2f' % v).replace('.', 'p')}_ghz_per_v = {k / 1e9:.4f}")
            print(f"band{band}{sfx}_idd_ua = {idd * 1e6:.1f}")
        if len(curves) < 8:
            continue
        lo = min(min(c) for c in curves.values())
        hi = max(max(c) for c in curves.values())
        ovl = []
        for b in range(7):
            a, c = curves[b], curves[b + 1]       # band b is faster than band b+1
            over = max(0.0, max(c) - min(a))
            narrower = min(max(a) - min(a), max(c) - min(c))
            ovl.append(100 * over / narrower if narrower > 0 else 0.0)
            print(f"overlap{b}{b + 1}{sfx}_pct = {ovl[-1]:.1f}")
            print(f"step{b}{b + 1}{sfx}_mhz = {(max(a) - max(c)) / 1e6:.1f}")
        ia, ic = (LEVELS.index(x) for x in KPAIRS[0.35])
        ks = [(curves[b][ic] - curves[b][ia]) / (KPAIRS[0.35][1] - KPAIRS[0.35][0]) for b in range(8)]
        mean = sum(ks) / 8
        print(f"{pre}f_low_ghz = {lo / 1e9:.4f}")
        print(f"{pre}f_high_ghz = {hi / 1e9:.4f}")
        print(f"{pre}overlap_min_pct = {min(ovl):.1f}")
        print(f"{pre}kvco_spread_pct = {100 * max(abs(k - mean) for k in ks) / mean:.1f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bands_cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"bands_wall_min = {(time.time() - t0) / 60:.2f}")
    for f in fails:
        print("FAIL", f)
    print(f"bands_failures = {len(fails)}")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
