#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

# CONTROL LEVELS
V_LO, V_MID, V_HI = vco_tune.V_LO, vco_tune.V_MID, vco_tune.V_HI   # accept points and the trim level
V_MIN, V_MAX = 0.15, 0.55                                          # ends of the control range
DV = 0.05                                                          # half the step of a KVCO difference
KVCO_AT = (0.20, 0.35, 0.50)
SHAPED_LEVELS = [0.20, 0.25, 0.30, 0.40, 0.45, 0.50]
FULL_LEVELS = [0.15] + SHAPED_LEVELS + [0.55]
FALLBACK_LEVELS = [0.20, 0.30, 0.40, 0.50]
SEED_LEVELS = [V_LO, V_HI]
TRIM_TARGET = vco_tune.count(vco_tune.F_TRIM)

# RUN LENGTHS
START = 5         # cycles from the forced-latched state before the first level
# The bank's gate nets start from the forced state about 0.35 V off their running average and settle with
# Rg*Cc = 0.5 ns (0.6 ns at ss), so the first level waits five cycles.
HOLD = 6          # cycles a level
SETTLE = 1.5      # cycles at the start of a level left out of its frequency (a step settles within one)
LEAST_EDGES = 4   # rising edges a level must show
# The window of HOLD - SETTLE cycles must hold LEAST_EDGES edges at the slowest expected frequency: with 4.5 cycles
# and 4 edges it always does, so too few edges means the ring is slower than 0.85 of its plan or has stopped.
STEPS = 50        # trap steps a cycle of the fastest expected frequency
# A 1 ns supply ramp is kept for the start run because it landed the first ring in its stable static state (design
# review R5) at tt, which 2 and 5 ns ramps missed in band 0: a ring that starts only on some ramps has no start device.
RAMP = 1e-9       # supply ramp of the start run
# The start run lasts until the bias has settled: the ring's reference reaches 90 % about 53 ns after the ramp (tt),
# so the run holds 16 reference cycles (64 ns) and the last 4 must oscillate. A shorter run judged the ring while
# under 2 % of its current flowed.
T_REF = 4e-9      # reference period
START_RUN = 16    # reference cycles after the ramp in the start run
START_JUDGED = 4  # its last reference cycles, which must oscillate
SWING = 0.6       # least swing of ck, as a share of vdd, for a started ring

# Plan table of blocks/levels/vco.spice (tt, after trim): band tops at 0.55 V and bottoms at 0.15 V. A level's length
# is counted at its frequency on the straight line between them and the step at the band's top, both scaled by the
# ring's own trim run, with these margins.
F_TOP = [4.270, 4.020, 3.780, 3.545, 3.320, 3.115, 2.920, 2.730]
F_BOT = [3.760, 3.525, 3.300, 3.085, 2.875, 2.685, 2.505, 2.330]
SLOW, FAST = 0.85, 1.15
SLOW_UNTRIMMED, FAST_UNTRIMMED = 0.7, 1.35


# MEASUREMENTS

def level_frequency(edges, t0, t1, least=LEAST_EDGES):
    """Frequency from the rising edges inside [t0, t1]."""
    edges = np.asarray(edges, float)
    if not t1 > t0:
        raise ValueError(f"level window {t0:.4g}-{t1:.4g} s is empty")
    if np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")
    e = edges[(edges >= t0) & (edges <= t1)]
    if len(e) < least:
        raise ps.SimError(f"{len(e)} rising edges between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns, {least} needed")
    return (len(e) - 1) / (e[-1] - e[0])


def ring_started(t, v, vdd, t0, least=LEAST_EDGES, swing=SWING):
    """Whether the clock oscillates after t0: at least `least` rising crossings of vdd/2 and a swing of swing*vdd.
    Returns (started, rising edges, swing in V)."""
    t, v = ps.check_wave(t, v)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    sel = t >= t0
    if sel.sum() < 3:
        raise ValueError(f"waveform ends before {t0:.4g} s")
    n = len(ps.crossings(t[sel], v[sel], vdd / 2))
    sw = float(v[sel].max() - v[sel].min())
    return n >= least and sw >= swing * vdd, n, sw


def freq(curve, v):
    """The band's frequency at v, which must be a finite positive number."""
    f = curve.get(round(v, 2))
    if f is None or not math.isfinite(f) or f <= 0:
        raise ValueError(f"no frequency at {v} V")
    return f


def check_curves(curves, levels):
    """curves: band -> {vctrl: f}, bands 0 to 7, every level a finite positive frequency."""
    if sorted(curves) != list(range(8)):
        raise ValueError(f"curves of bands {sorted(curves)}, not 0 to 7")
    for b, c in curves.items():
        for v in levels:
            try:
                freq(c, v)
            except ValueError as e:
                raise ValueError(f"band {b}: {e}")


def coverage(curves, v_lo, v_hi):
    """Lowest frequency at v_lo and highest at v_hi over the bands."""
    check_curves(curves, [v_lo, v_hi])
    return min(freq(c, v_lo) for c in curves.values()), max(freq(c, v_hi) for c in curves.values())


def span(curve, v_lo, v_hi):
    return freq(curve, v_hi) - freq(curve, v_lo)


def overlap_pct(a, c, v_lo, v_hi):
    """Overlap of two bands' ranges between v_lo and v_hi as a share of the narrower range; a gap is negative.
    Either band may be the faster one."""
    ra = sorted((freq(a, v_lo), freq(a, v_hi)))
    rc = sorted((freq(c, v_lo), freq(c, v_hi)))
    narrower = min(ra[1] - ra[0], rc[1] - rc[0])
    if not narrower > 0:
        raise ValueError("a band does not tune between the two levels")
    return 100 * (min(ra[1], rc[1]) - max(ra[0], rc[0])) / narrower


def overlaps(curves, v_lo, v_hi):
    """Overlap of each band with the next, as overlap_pct."""
    check_curves(curves, [v_lo, v_hi])
    return [overlap_pct(curves[b], curves[b + 1], v_lo, v_hi) for b in range(7)]


def kvco(curve, v, dv=DV):
    """Gain at v from inside 0.20-0.50 V: the central difference at vmid, three-point one-sided differences at the
    accept points (exact on a parabola)."""
    if not dv > 0:
        raise ValueError("dv must be positive")
    if v <= V_LO:
        f0, f1, f2 = (freq(curve, v + i * dv) for i in range(3))
        return (-3 * f0 + 4 * f1 - f2) / (2 * dv)
    if v >= V_HI:
        f0, f1, f2 = (freq(curve, v - i * dv) for i in range(3))
        return (3 * f0 - 4 * f1 + f2) / (2 * dv)
    return (freq(curve, v + dv) - freq(curve, v - dv)) / (2 * dv)


def kvco_spread_pct(gains):
    """Largest distance of a gain from the mean of all, as a share of the mean."""
    gains = [float(k) for k in gains]
    if len(gains) < 2 or not all(math.isfinite(k) for k in gains):
        raise ValueError("two finite gains or more needed")
    mean = sum(gains) / len(gains)
    if not mean > 0:
        raise ValueError("the mean gain is not positive: f must rise with vctrl")
    return 100 * max(abs(k - mean) for k in gains) / mean


def half_range_pct(values):
    """Half the range of the values over their mid-range, in %: the +-figure of Table I of 'A 90nm, Low Power VCO
    with Reduced KVCO and Sub-band Spacing Variation' (section VI), for KVCO at vmid and for the steps between bands."""
    values = [float(x) for x in values]
    if len(values) < 2 or not all(math.isfinite(x) for x in values):
        raise ValueError("two finite values or more needed")
    top, bottom = max(values), min(values)
    if not bottom > 0:
        raise ValueError("the values must be positive: f must rise with vctrl and fall with the band")
    return 100 * (top - bottom) / (top + bottom)


def residue_pct(count, target=TRIM_TARGET):
    if not target > 0:
        raise ValueError("the trim target must be positive")
    return 100 * (count - target) / target


def worst_abs(values):
    """The value farthest from zero, with its sign; the first of equal ones."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


# RING RUNS

class Ring(vco_tune.Tuner):
    """The VCO with the bias leaf, nominal or under one seed's mismatch, run at fixed codes with vctrl in steps."""

    start_cycles, hold_cycles, settle_cycles, least_edges = START, HOLD, SETTLE, LEAST_EDGES

    def __init__(self, tag, seed=0):
        d = ps.workdir(f"bands/{tag}")
        if seed:
            header, includes = ps.header_noseed(), ps.mismatched_includes(d, seed)
        else:
            header, includes = ps.header(), ps.netlist_includes()
        super().__init__(d, header, includes, ps.vdd())
        self.tag, self.seed, self.scale = tag, seed, None
        self.timepoints = 0

    def expected(self, band, v):
        """Slowest expected frequency of the band at v, and its fastest at any level."""
        plan = 1e9 * (F_BOT[band] + (F_TOP[band] - F_BOT[band]) * (v - V_MIN) / (V_MAX - V_MIN))
        if self.scale is None:
            return plan * SLOW_UNTRIMMED, F_TOP[band] * 1e9 * FAST_UNTRIMMED
        return plan * self.scale * SLOW, F_TOP[band] * 1e9 * self.scale * FAST

    def deck(self, band, trim, shaped, pwl, t_stop, tstep, ramp):
        vdd = "pwl(0 0 {:.4g} {{vdd}})".format(RAMP) if ramp else "{vdd}"
        stand_in = f"pwl(0 0 {RAMP:.4g} 0.35)" if ramp else "0.35"
        en = " ".join("vdd" if band >= k else "vss" for k in range(1, 8))
        tr = " ".join("vdd" if trim >> b & 1 else "vss" for b in (2, 1, 0))
        lines = [f"* bands bench: {self.tag}, band {band}, {'shaped' if shaped else 'fallback'}, trim {trim:03b}"
                 + (", supply ramp" if ramp else ""),
                 self.header, ps.OPTIONS, self.inc,
                 f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
                 "xbias vdd vdd vss iref ibias vmisc vfix vlo vhi bias", vco_tune.bias_nodeset("xbias", "ib"),
                 "Vib ibias ib 0",
                 "* the pump's reference and the spare output sink into 0.35 V stand-ins",
                 f"Viref iref vss {stand_in}", f"Vmisc vmisc vss {stand_in}",
                 f"Vctrl vctrl vss pwl({' '.join(pwl)})",
                 f"xvco vctrl vfix {en} {'vdd' if shaped else 'vss'} {tr} ib ck ckb vdd vss vco",
                 "* the clock's loads: prescaler input and bypass mux",
                 "Cck ck vss 3f", "Cckb ckb vss 3f"]
        if not ramp:
            lines += vco_tune.start_ic("xvco", band)
        vecs = "v(ck) i(Vib)" if ramp else "v(ck)"
        lines += [f".save {vecs}", ".control", "set wr_singlescale",
                  f"tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}", f"wrdata ck.dat {vecs}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def wave(self, name, text, columns=2):
        (self.d / "ck.dat").unlink(missing_ok=True)
        ps.run(text, self.d, name)
        data = np.loadtxt(self.d / "ck.dat", ndmin=2).T
        t, v = ps.check_wave(*data[:2])
        self.timepoints += len(t)
        return (t, v) + tuple(data[2:columns])

    def freqs(self, band, trim, levels, shaped=1):
        key_ = (band, trim, tuple(levels), shaped)
        if key_ in self.cache:
            return self.cache[key_]
        holds = [self.hold_cycles / self.expected(band, v)[0] for v in levels]
        fast = self.expected(band, levels[0])[1]
        starts = [self.start_cycles / self.expected(band, levels[0])[0]]
        for h in holds:
            starts.append(starts[-1] + h)
        pwl = []
        for i, v in enumerate(levels):
            pwl += [f"{starts[i] if i else 0:.6g} {v}", f"{starts[i + 1] - 5e-12:.6g} {v}"]
        name = f"b{band}_t{trim}_{'s' if shaped else 'f'}_{len(levels)}"
        t, v = self.wave(name, self.deck(band, trim, shaped, pwl, starts[-1], 1 / (fast * STEPS), ramp=False))
        edges = ps.crossings(t, v, self.vdd / 2)
        out = []
        for i, lv in enumerate(levels):
            try:
                t0 = starts[i + 1] - holds[i] * (self.hold_cycles - self.settle_cycles) / self.hold_cycles
                out.append(level_frequency(edges, t0, starts[i + 1] - 5e-12, self.least_edges))
            except ps.SimError as e:
                raise ps.SimError(f"{self.tag} {name}: the ring stopped or ran below 0.85 of its plan at {lv} V ({e})")
        self.cache[key_] = out
        return out

    def start(self, band, trim):
        """The ring from a supply ramp with no .ic, vctrl rising with the supply to vmid, shaped, held until the bias
        has settled. Returns (started, rising edges, swing in V, ring reference at the judged window's start as a
        share of its value at the end)."""
        fast = self.expected(band, V_MID)[1]
        t_stop = RAMP + START_RUN * T_REF
        t_judged = t_stop - START_JUDGED * T_REF
        pwl = ["0 0", f"{RAMP:.4g} {V_MID}", f"{t_stop:.6g} {V_MID}"]
        t, v, i = self.wave(f"start_b{band}", self.deck(band, trim, 1, pwl, t_stop, 1 / (fast * STEPS), ramp=True),
                            columns=3)
        ok, n, sw = ring_started(t, v, self.vdd, t_judged)
        i_end = abs(np.mean(i[t >= t_stop - 1e-9]))
        if not i_end > 0:
            raise ps.SimError(f"{self.tag} start_b{band}: no ring reference current at the end of the start run")
        settled = 100 * abs(np.interp(t_judged, t, i)) / i_end
        return ok, n, sw, settled


def trim(ring, out):
    """The logic's trim rule on the ring; prints the counts it read, the code and its residue."""
    pre = f"seed{ring.seed}_" if ring.seed else ""
    code = ring.trim_rule()
    for (band, c, levels, shaped), fs in sorted(ring.cache.items()):
        out(f"{pre}trim{c}_f_ghz", fs[0] / 1e9, 4)
        out(f"{pre}trim{c}_count", vco_tune.count(fs[0]), 0)
    f = ring.cache[(4, code, (V_MID,), 1)][0]
    ring.scale = f / vco_tune.F_TRIM
    res = residue_pct(vco_tune.count(f))
    out(f"{pre}trim_code", code, 0)
    out(f"{pre}trim_code_bits", int(f"{code:03b}"), 0)
    out(f"{pre}trim_residue_signed_pct", res, 2)
    return code, res


def curves_of(ring, code, shaped, levels, ends=False):
    """band -> {vctrl: f}; with ends, band 7 also at 0.15 V and band 0 at 0.55 V (the reading at the range's ends)."""
    out = {}
    for b in range(8):
        lv = ([V_MIN] if ends and b == 7 and V_MIN not in levels else []) + list(levels)
        lv += [V_MAX] if ends and b == 0 and V_MAX not in levels else []
        out[b] = dict(zip(lv, ring.freqs(b, code, lv, shaped)))
    return out


def gains_at(curve, v, dv=DV):
    """KVCO at v where the curve holds the levels it needs, else None."""
    need = [v, v + dv, v + 2 * dv] if v <= V_LO else [v, v - dv, v - 2 * dv] if v >= V_HI else [v - dv, v + dv]
    return kvco(curve, v, dv) if all(round(x, 2) in curve for x in need) else None


def report_curves(curves, pre, band_pre, sfx, out, per_band):
    """Prints the figures of one set of eight bands (summary names begin with pre, per band names with band_pre);
    returns coverage at the accept points, the least overlap and the gains at vmid (None where not run)."""
    lo, hi = coverage(curves, V_LO, V_HI)
    ovl = overlaps(curves, V_LO, V_HI)
    if per_band:
        for b, c in curves.items():
            for v in sorted(c):
                out(f"{band_pre}band{b}{sfx}_f_{ps.level_key(v)}_ghz", c[v] / 1e9, 4)
            out(f"{band_pre}band{b}{sfx}_span_mhz", span(c, V_LO, V_HI) / 1e6, 1)
            for v in KVCO_AT:
                k = gains_at(c, v)
                if k is not None:
                    out(f"{band_pre}band{b}{sfx}_kvco_{ps.level_key(v)}_ghz_per_v", k / 1e9, 4)
        for b in range(7):
            out(f"{band_pre}overlap{b}{b + 1}{sfx}_pct", ovl[b], 1)
            out(f"{band_pre}step{b}{b + 1}{sfx}_mhz", (curves[b][V_HI] - curves[b + 1][V_HI]) / 1e6, 1)
    out(f"{pre}f_low_ghz", lo / 1e9, 4)
    out(f"{pre}f_high_ghz", hi / 1e9, 4)
    out(f"{pre}overlap_min_pct", min(ovl), 1)
    gains = [gains_at(curves[b], V_MID) for b in range(8)]
    if None in gains:
        gains = None
    elif not sum(gains) > 0:
        # in fallback every plate sits on vfix, so the bands hardly tune and the spread has no mean to refer to
        print(f"* {pre}kvco_spread_pct: no figure, the mean gain at vmid is {sum(gains) / 8e9:.4f} GHz/V")
        gains = None
    else:
        out(f"{pre}kvco_spread_pct", kvco_spread_pct(gains), 1)
        out(f"{pre}table1_kvco_pm_pct", half_range_pct(gains), 1)
    steps = [curves[b][V_HI] - curves[b + 1][V_HI] for b in range(7)]
    if all(s > 0 for s in steps):
        out(f"{pre}table1_step_pm_pct", half_range_pct(steps), 1)
    else:
        print(f"* {pre}table1_step_pm_pct: no figure, a band's top at {V_HI} V is not below the band above's")
    # the reading at 0.15 and 0.55 V, for comparison with the accept points
    low_end = [c[V_MIN] for c in curves.values() if V_MIN in c]
    high_end = [c[V_MAX] for c in curves.values() if V_MAX in c]
    if low_end and high_end:
        out(f"{pre}f_low_{ps.level_key(V_MIN)}_ghz", min(low_end) / 1e9, 4)
        out(f"{pre}f_high_{ps.level_key(V_MAX)}_ghz", max(high_end) / 1e9, 4)
    return lo, hi, min(ovl), gains


def worst_rows(runs):
    """The rows over nominal and seeds: highest f_low, lowest f_high, least overlap, the residue farthest from zero
    (as a magnitude) and the largest KVCO spread of the runs that measured one."""
    runs = list(runs)
    if not runs:
        raise ValueError("no runs")
    spreads = [kvco_spread_pct(r["gains"]) for r in runs if r.get("gains")]
    if not spreads:
        raise ValueError("no run measured the gains at vmid")
    return {"f_low": max(r["low"] for r in runs), "f_high": min(r["high"] for r in runs),
            "overlap": min(r["overlap"] for r in runs), "residue": abs(worst_abs(r["residue"] for r in runs)),
            "kvco_spread": max(spreads), "spread_runs": len(spreads)}


MODES = {"both": (True, False), "shaped": (True,), "fallback": (False,)}
END_BANDS = (0, 7)


def ends_only(out):
    """Bands 0 and 7 alone, nominal and shaped, at the accept points after the trim rule: the two ends of the
    coverage in one trim and two ring runs. Returns the failures."""
    ring = Ring("nominal")
    try:
        code, _ = trim(ring, out)
        curves = {b: dict(zip((V_LO, V_HI), ring.freqs(b, code, [V_LO, V_HI]))) for b in END_BANDS}
    except ps.SimError as e:
        return [f"nominal: {e}"]
    for b, c in curves.items():
        for v in (V_LO, V_HI):
            out(f"band{b}_f_{ps.level_key(v)}_ghz", c[v] / 1e9, 4)
        out(f"band{b}_span_mhz", span(c, V_LO, V_HI) / 1e6, 1)
    out("nominal_f_low_ghz", freq(curves[7], V_LO) / 1e9, 4)
    out("nominal_f_high_ghz", freq(curves[0], V_HI) / 1e9, 4)
    return []


def main():
    ap = argparse.ArgumentParser(description="Bands bench: the VCO's eight bands at one corner after the logic's trim")
    ap.add_argument("--seeds", type=ps.seed_list, default=None, help="mismatch seeds in shaped mode (default 1-4)")
    ap.add_argument("--full", action="store_true", help="seeds 1-8 (unless --seeds), every band and level")
    ap.add_argument("--ends", action="store_true",
                    help="bands 0 and 7 only, nominal, shaped, at 0.20 and 0.50 V after the trim rule (make crossings)")
    args = ap.parse_args()
    if args.ends:
        print(f"* bands bench at {ps.corner_name()}, bands 0 and 7 at {V_LO} and {V_HI} V after the trim rule; "
              f"trim target {TRIM_TARGET} counts")
        fails = ends_only(lambda name, value, digits: print(f"{name} = {value:.{digits}f}"))
        print(f"bands_cpu_min = {ps.cpu_min():.2f}")
        for f in fails:
            print("FAIL", f)
        print(f"bands_failures = {len(fails)}")
        sys.exit(1 if fails else 0)
    mode = os.environ.get("MODE", "both")
    if mode not in MODES:
        sys.exit(f"bands: MODE must be shaped, fallback or both, not '{mode}'")
    seeds = args.seeds or (list(range(1, 9)) if args.full else [1, 2, 3, 4])
    shaped_on = True in MODES[mode]
    t_wall = time.time()
    corner = ps.corner_name()
    print(f"* bands bench at {corner}; trim target {TRIM_TARGET} counts ({vco_tune.F_TRIM / 1e9} GHz); "
          f"seeds {seeds if shaped_on else 'none'}{' (full sweep)' if args.full else ''}")
    fails = []

    def out(name, value, digits):
        print(f"{name} = {value:.{digits}f}")

    # NOMINAL: TRIM AND BOTH MODES
    rows = {}
    nominal = Ring("nominal")
    try:
        code, res = trim(nominal, out)
        rows["nominal"] = {"residue": res}
        for shaped in MODES[mode]:
            if shaped:
                curves = curves_of(nominal, code, 1, FULL_LEVELS if args.full else SHAPED_LEVELS, ends=True)
            else:
                curves = curves_of(nominal, code, 0, FALLBACK_LEVELS)
            lo, hi, ovl, gains = report_curves(curves, "nominal_" if shaped else "fallback_", "",
                                               "" if shaped else "_fb", out, per_band=True)
            if shaped:
                rows["nominal"].update(low=lo, high=hi, overlap=ovl, gains=gains)
    except ps.SimError as e:
        fails.append(f"nominal: {e}")
    out("nominal_cpu_min", ps.cpu_min(), 2)

    # START FROM A SUPPLY RAMP
    starts, start_cpu = 0, None
    if shaped_on and "nominal" in rows and not fails:
        cpu0 = ps.cpu_min()
        try:
            for b in range(8):
                ok, n, sw, settled = nominal.start(b, code)
                starts += not ok
                out(f"start_band{b}", int(ok), 0)
                out(f"start_band{b}_edges", n, 0)
                out(f"start_band{b}_swing_mv", sw * 1e3, 0)
                out(f"start_band{b}_ib_settled_pct", settled, 1)
            out("start_failures", starts, 0)
        except ps.SimError as e:
            fails.append(f"start: {e}")
        start_cpu = ps.cpu_min() - cpu0
        out("start_cpu_min", start_cpu, 2)

    # SEEDS: SHAPED, EACH RE-TRIMMED
    if shaped_on:
        for seed in seeds:
            cpu0 = ps.cpu_min()
            ring = Ring(f"seed{seed}", seed)
            pre = f"seed{seed}_"
            try:
                scode, sres = trim(ring, out)
                curves = curves_of(ring, scode, 1, FULL_LEVELS if args.full else SEED_LEVELS)
                lo, hi, ovl, gains = report_curves(curves, pre, pre, "", out, per_band=True)
                rows[f"seed{seed}"] = {"residue": sres, "low": lo, "high": hi, "overlap": ovl, "gains": gains}
            except ps.SimError as e:
                fails.append(f"seed {seed}: {e}")
            out(f"{pre}cpu_min", ps.cpu_min() - cpu0, 2)

    # ROWS: WORST OVER NOMINAL AND SEEDS
    complete = not fails and all(k in rows for k in ["nominal"] + [f"seed{s}" for s in seeds if shaped_on])
    if complete and shaped_on:
        worst = worst_rows(rows.values())
        out("f_low_ghz", worst["f_low"] / 1e9, 4)
        out("f_high_ghz", worst["f_high"] / 1e9, 4)
        out("overlap_min_pct", worst["overlap"], 1)
        out("kvco_spread_pct", worst["kvco_spread"], 1)
        print(f"* kvco_spread_pct over {worst['spread_runs']} of {len(rows)} runs (seeds run 0.30 and 0.40 V only in "
              "the full sweep)")
        out("trim_residue_pct", worst["residue"], 2)
    out("bands_cpu_min", ps.cpu_min(), 2)
    if start_cpu is not None and ps.cpu_min() > 0:
        out("start_cpu_share_pct", 100 * start_cpu / ps.cpu_min(), 1)
    out("bands_wall_min", (time.time() - t_wall) / 60, 2)
    for f in fails:
        print("FAIL", f)
    print(f"bands_failures = {len(fails)}")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
