#!/usr/bin/env python3
import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402
import bands  # noqa: E402

# ENDS OF THE OPERATING RANGE
TEMPS = (-40.0, 125.0)
SUPPLIES = (0.665, 0.735)
V_MIN, V_MAX = 0.15, 0.55           # control range of the loop once the codes are held
LEVELS = [V_MIN, vco_tune.V_LO, vco_tune.V_MID, vco_tune.V_HI, V_MAX]
NS = range(10, 17)
FREF = 250e6
# Steps of a move that lost lock, run again from the search's end to find how far it may go (record runs only)
TEMP_STEP = 20.0
SUPPLY_STEP = 0.0175

# RUN LENGTHS
# Shorter than the bands bench's (6 cycles a level, 1.5 left out): the ring settles within a cycle of a step, and
# three whole cycles at the slowest expected frequency always hold three rising edges.
HOLD, SETTLE, LEAST_EDGES = 4, 1, 3


# MEASUREMENTS

def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced; a header without exactly one of each line is
    refused."""
    out, n_temp = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    out, n_vdd = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", out)
    if n_temp != 1 or n_vdd != 1:
        raise ps.SimError(f"corner header: {n_temp} .temp and {n_vdd} '.param vdd' lines, one of each expected")
    return out


def check_curve(curve):
    """A band's curve {vctrl: f} as sorted arrays: two levels or more, every f finite and rising with vctrl."""
    v = np.array(sorted(curve), float)
    fs = np.array([curve[x] for x in sorted(curve)], float)
    if len(v) < 2 or not np.all(np.isfinite(fs)) or np.any(np.diff(fs) <= 0):
        raise ValueError("a band's curve needs two levels or more, its frequency finite and rising with vctrl")
    return v, fs


def lock_voltage(curve, f):
    """Control voltage at which the band runs at f, on straight lines between its levels; None where f lies outside
    the band's range."""
    v, fs = check_curve(curve)
    if not fs[0] <= f <= fs[-1]:
        return None
    return float(np.interp(f, fs, v))


def miss_pct(curve, f):
    """How far f lies outside the band's range, as a share of f: negative below its lowest frequency, positive above
    its highest, zero inside."""
    _, fs = check_curve(curve)
    if f < fs[0]:
        return 100 * (f - fs[0]) / f
    if f > fs[-1]:
        return 100 * (f - fs[-1]) / f
    return 0.0


def margin_mv(v):
    """Distance of a lock voltage from the nearer end of the control range, in mV."""
    return 1e3 * min(v - V_MIN, V_MAX - v)


def moved(source, held, supply=False):
    """What a move from the search's point (temp, vdd) to a held point changes: 'temp' where the temperature alone
    moves, 'supply' (only with supply) where the supply alone moves, else None."""
    (t_s, v_s), (t_h, v_h) = source, held
    if v_h == v_s and t_h != t_s:
        return "temp"
    if supply and t_h == t_s and v_h != v_s:
        return "supply"
    return None


# RING RUNS

class Point(bands.Ring):
    """The VCO with the bias leaf at one temperature and supply, at the corner's process and passives."""

    hold_cycles, settle_cycles, least_edges = HOLD, SETTLE, LEAST_EDGES

    def __init__(self, temp, vdd):
        end = {TEMPS[0]: "cold", TEMPS[1]: "hot"}.get(temp, f"t{temp:g}c".replace("-", "m"))
        tag = f"{end}_{vdd * 1e3:.0f}mv"
        super().__init__(tag)
        self.d = ps.workdir(f"drift/{tag}")
        self.header = header_at(self.header, temp, vdd)
        self.vdd, self.temp = vdd, temp
        self.lock = threading.Lock()   # one run at a time in the point's folder

    def curve(self, band, code):
        """{vctrl: f} of a band at a trim code; the run's length is scaled by band 4's speed at that code."""
        with self.lock:
            self.scale = self.freqs(4, code, [vco_tune.V_MID])[0] / vco_tune.F_TRIM
            return dict(zip(LEVELS, self.freqs(band, code, LEVELS)))

    def trim_rule(self, band=4):
        with self.lock:
            return super().trim_rule(band)


_POINTS, _POINTS_LOCK = {}, threading.Lock()


def point(temp, vdd):
    """The one Point of (corner, temp, vdd) in this process, so that a curve is run once however often it is read."""
    key = (ps.corner_name(), round(temp, 3), round(vdd, 5))
    with _POINTS_LOCK:
        if key not in _POINTS:
            _POINTS[key] = Point(temp, vdd)
        return _POINTS[key]


class Search(vco_tune.Tuner):
    """The sequencer's band rule on a point's measured curves at the trim code it found there."""

    def __init__(self, point, code):
        self.point, self.trim, self.cache = point, code, {}

    def freqs(self, band, trim, levels, shaped=1):
        c = self.point.curve(band, trim)
        return [float(np.interp(v, LEVELS, [c[x] for x in LEVELS])) for v in levels]


def path(source, held):
    """The points between a search's point and a held point, in steps from the search's end (TEMP_STEP, or
    SUPPLY_STEP where the supply moves), the held point itself left out."""
    (t_s, v_s), (t_h, v_h) = source, held
    if v_h == v_s:
        k = int(round(abs(t_h - t_s) / TEMP_STEP, 9))
        steps = k - 1 if abs(k * TEMP_STEP - abs(t_h - t_s)) < 1e-9 else k
        return [(t_s + np.sign(t_h - t_s) * TEMP_STEP * i, v_s) for i in range(1, steps + 1)]
    k = int(round(abs(v_h - v_s) / SUPPLY_STEP, 9))
    steps = k - 1 if abs(k * SUPPLY_STEP - abs(v_h - v_s)) < 1e-9 else k
    return [(t_s, round(v_s + np.sign(v_h - v_s) * SUPPLY_STEP * i, 5)) for i in range(1, steps + 1)]


def held_to(source, held, code, band, f):
    """How far, from the search's point towards the held point, the held codes still give f a lock point: the
    move (C or V) of the last step that holds it, 0 where the first step already loses it."""
    last = 0.0
    for t, v in path(source, held):
        if lock_voltage(point(t, v).curve(band, code), f) is None:
            break
        last = abs(t - source[0]) if v == source[1] else abs(v - source[1])
    return last


def search(pt):
    """Trim and band for every N at a point, by the logic's counting rules. Returns the code and {N: band, or the
    reason the search ends in FAIL}."""
    code = pt.trim_rule()
    rule = Search(pt, code)
    found = {}
    for n in NS:
        try:
            found[n], _ = rule.band_for(n * FREF)
        except ps.SimError as e:
            found[n] = str(e)
    return code, found


def run_corner(supply, jobs, out, limits=False):
    """Searches at the four points of the corner, then every move; prints the figures and returns the counts
    {'temp' | 'supply': {misses, search_fails, margin, held, least_held}}, the trim codes {point tag: code} and the
    failures. With limits, each move that loses lock is run again in steps from the search's end (TEMP_STEP,
    SUPPLY_STEP) to find how far it may go: 'held' lists (case, N, move held), 'least_held' is the least of those."""
    points = {(t, v): point(t, v) for t in TEMPS for v in SUPPLIES}
    found, fails = {}, []

    # SEARCHES
    def searched(key):
        try:
            return key, search(points[key]), None
        except ps.SimError as e:
            return key, None, f"{points[key].tag}: {e}"

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for key, result, err in pool.map(searched, points):
            if err:
                fails.append(err)
            else:
                found[key] = result

    # HELD CODES: every curve run at its own point
    broken = {}

    def hold(key):
        for source, (code, bands_found) in found.items():
            if moved(source, key, supply):
                for b in sorted({b for b in bands_found.values() if not isinstance(b, str)}):
                    try:
                        points[key].curve(b, code)
                    except ps.SimError as e:
                        broken[(key, b, code)] = f"{points[key].tag}, band {b}, trim {code}: {e}"

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        list(pool.map(hold, points))
    fails += broken.values()

    # FIGURES
    codes = {}
    for key, (code, bands_found) in found.items():
        p = points[key]
        codes[p.tag] = code
        out(f"{p.tag}_trim_code", code, 0)
        for n, b in bands_found.items():
            if isinstance(b, str):
                print(f"* {p.tag} N = {n}: the search ends in FAIL ({b})")
            else:
                out(f"{p.tag}_n{n}_band", b, 0)
                out(f"{p.tag}_n{n}_vlock_v", lock_voltage(p.curve(b, code), n * FREF), 3)

    counts = {kind: {"misses": 0, "search_fails": 0, "margin": None, "held": [], "least_held": None}
              for kind in ("temp", "supply")}
    lost = []
    for source, (code, bands_found) in found.items():
        for key, held in points.items():
            kind = moved(source, key, supply)
            if kind is None:
                continue
            case = f"{points[source].tag}_to_{held.tag}"
            c = counts[kind]
            for n, b in bands_found.items():
                if isinstance(b, str):
                    c["search_fails"] += 1
                    continue
                if (key, b, code) in broken:
                    continue
                curve = held.curve(b, code)
                v = lock_voltage(curve, n * FREF)
                if v is None:
                    c["misses"] += 1
                    out(f"{case}_n{n}_miss_pct", miss_pct(curve, n * FREF), 2)
                    print(f"* {case} N = {n}: no lock point in {V_MIN}-{V_MAX} V on band {b}, trim {code} "
                          f"({curve[V_MIN] / 1e9:.4f}-{curve[V_MAX] / 1e9:.4f} GHz)")
                    lost.append((kind, case, source, key, code, b, n))
                    continue
                out(f"{case}_n{n}_vlock_v", v, 3)
                c["margin"] = margin_mv(v) if c["margin"] is None else min(c["margin"], margin_mv(v))

    # HOW FAR A LOST LOCK HOLDS: the cases of one search's point in one task, so that no two tasks share a point
    def how_far(group):
        done = []
        for kind, case, source, key, code, b, n in group:
            try:
                done.append((kind, case, n, held_to(source, key, code, b, n * FREF), None))
            except ps.SimError as e:
                done.append((kind, case, n, None, f"{case} N = {n}, held {kind}: {e}"))
        return done

    if limits and lost:
        groups = {}
        for item in lost:
            groups.setdefault((item[0], item[2]), []).append(item)
        with ThreadPoolExecutor(max(1, jobs)) as pool:
            for done in pool.map(how_far, groups.values()):
                for kind, case, n, far, err in done:
                    if err:
                        fails.append(err)
                        continue
                    c = counts[kind]
                    c["held"].append((case, n, far))
                    c["least_held"] = far if c["least_held"] is None else min(c["least_held"], far)
                    print(f"* {case} N = {n}: lock held over {held_text(kind, far)} from the search")

    for kind in ("temp", "supply") if supply else ("temp",):
        c = counts[kind]
        out(f"{kind}_drift_failures", c["misses"], 0)
        out(f"{kind}_drift_search_failures", c["search_fails"], 0)
        if c["margin"] is not None:
            out(f"{kind}_drift_margin_mv", c["margin"], 1)
    return counts, codes, fails


def held_text(kind, far):
    """A move held, in words: '40 C', '35 mV', or less than the first step."""
    if kind == "temp":
        return f"{far:g} C" if far else f"under {TEMP_STEP:g} C"
    return f"{far * 1e3:g} mV" if far else f"under {SUPPLY_STEP * 1e3:g} mV"


def least_held_text(kind, c):
    """The least move held at a corner: the whole range where nothing was lost, else the least of the moves held."""
    if not c["misses"]:
        return f"whole range ({TEMPS[1] - TEMPS[0]:g} C)" if kind == "temp" else \
            f"whole range ({(SUPPLIES[1] - SUPPLIES[0]) * 1e3:g} mV)"
    if c["least_held"] is None or len(c["held"]) != c["misses"]:
        return "not found"
    return held_text(kind, c["least_held"])


def record_text(results, commit, date, started, ended):
    """doc/drift.md from {corner: (counts, codes, failures)} of a run with the supply moves and the limits."""
    head = (f"<!-- generated by benches/drift.py (make drift) from its run on commit {commit}, {date}; do not edit "
            "-->\n# Codes held while the temperature or the supply moves\n\n"
            "The logic finds the trim and band once, at start-up, and holds them. Here its counting rules found the "
            f"codes at each end of {TEMPS[0]:g} to {TEMPS[1]:g} C at {SUPPLIES[0]:g} and at {SUPPLIES[1]:g} V, and "
            "the codes were held while the temperature alone, or the supply alone, moved to its other end. A miss is "
            f"an N = {NS[0]} to {NS[-1]} whose lock point on the held codes leaves {V_MIN}-{V_MAX} V. The margin is "
            "the least distance from the nearer end of that range of a held lock point that stays inside it. Each "
            f"miss was run again in steps of {TEMP_STEP:g} C or {SUPPLY_STEP * 1e3:g} mV from the search's end, and "
            "'least move held' is the smallest move after which every N still had its lock point (under one step "
            "where a first step already lost it). The run was on commit "
            f"{commit} (from {started} to {ended}, one ngspice thread a run); the temperature moves at ff are also the "
            "sign-off rows temp_drift and temp_drift_search.\n\n")
    rows = []
    for corner, (counts, codes, fails) in results.items():
        for kind, what in (("temp", "temperature"), ("supply", "supply")):
            c = counts[kind]
            margin = f"{c['margin']:.1f}" if c["margin"] is not None else "none"
            held = "; ".join(f"{case} N = {n}: {held_text(kind, far)}" for case, n, far in c["held"]) or "-"
            rows.append(f"| {corner} | {what} | {c['misses']} | {c['search_fails']} | {margin} | "
                        f"{least_held_text(kind, c)} | {held} | "
                        f"{' '.join(f'{t} {k}' for t, k in sorted(codes.items()))} | {len(fails)} |")
    return (head + "| corner | move | misses | searches that end in FAIL | least margin (mV) | least move held | "
            "lock held, where lost | trim codes found | failed runs |\n|---|---|---|---|---|---|---|---|---|\n"
            + "\n".join(rows) + "\n")


def record_corner(corner, jobs):
    """One corner of a record run, in a process of its own: (counts, codes, failures, CPU minutes of its runs)."""
    os.environ["CORNER"] = corner
    print(f"* drift bench at {corner}: searches at {TEMPS} C x {SUPPLIES} V, codes held at the other temperature "
          "and at the other supply", flush=True)

    def out(name, value, digits):
        print(f"{corner}_{name} = {value:.{digits}f}", flush=True)

    counts, codes, fails = run_corner(True, jobs, out, limits=True)
    return counts, codes, fails, ps.cpu_min()


def main():
    ap = argparse.ArgumentParser(description="Drift bench: codes found by the logic's rules at one end of the "
                                             "temperature range, held while the ring moves to the other end")
    ap.add_argument("--supply", action="store_true",
                    help="also hold the codes while the supply alone moves to its other end")
    ap.add_argument("--jobs", type=int, default=1,
                    help="points run at once, each in its own folder (default 1: sign-off runs benches side by side)")
    ap.add_argument("--record", metavar="FILE",
                    help="run the corners of --corners at once, each in a process of its own, with the supply moves "
                         "and the limits of each lost lock, and write their table to FILE")
    ap.add_argument("--corners", default="tt ss ff", help="corners of --record (default: tt ss ff)")
    args = ap.parse_args()

    def out(name, value, digits):
        print(f"{name} = {value:.{digits}f}", flush=True)

    t_wall = time.time()
    if args.record:
        started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        corners = args.corners.split()
        with ProcessPoolExecutor(len(corners)) as pool:
            done = dict(zip(corners, pool.map(record_corner, corners, [args.jobs] * len(corners))))
        results = {c: r[:3] for c, r in done.items()}
        for c, r in done.items():
            out(f"{c}_drift_cpu_min", r[3], 2)
        ended = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        Path(args.record).write_text(record_text(results, ps.commit(), ended, started, ended))
        fails = [f"{c}: {f}" for c, r in results.items() for f in r[2]]
        print(f"* wrote {args.record}")
    else:
        print(f"* drift bench at {ps.corner_name()}: searches at {TEMPS} C x {SUPPLIES} V, codes held at the other "
              f"temperature{' and at the other supply' if args.supply else ''}")
        _, _, fails = run_corner(args.supply, args.jobs, out)
    out("drift_cpu_min", ps.cpu_min(), 2)
    out("drift_wall_min", (time.time() - t_wall) / 60, 2)
    for f in fails:
        print("FAIL", f)
    print(f"drift_failures = {len(fails)}")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
