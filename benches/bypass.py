#!/usr/bin/env python3
"""bypass: narrowest output pulse across bypass switching at 4.0 GHz, mux and buffer on transistors, mismatch in.

A seed (sigma(Vth) = 8 mV on every transistor) first tunes its ring to 4.0 GHz in the ring deck (VCO, bias leaf, the
mux on ck as its load) and keeps one period of ck. The event decks replay that period at exactly 250 ps into one
bypass_mux + outbuf driving 20 fF, with the 250 MHz reference on ck_ref. sel is launched 30 ps after a ck_ref
rising edge, as the logic's flop does; events alternate pll -> ref and ref -> pll, two reference cycles each. The
low time of ck_ref before each launching edge is trimmed (under half a VCO period) so that sel lands at its phase;
phase = sel crossing - last ck_pll falling crossing, both at vdd/2, read from the waveform.

Every seed sweeps --grid select phases a direction, then --rounds bisection rounds on the seed of each direction's
narrowest pulse; the same runs fill any gap over 10 ps between a seed's request phases (req_p at the PLL side's first
flop). Prints per-seed tuning, per-direction figures, min_pulse_ps and cpu_min; exits non-zero when a run fails, a
seed's ring cannot reach 4.0 GHz, an event does not complete or a seed's phases leave a gap over 10 ps.

usage: benches/bypass.py [--seeds 1] [--grid 26] [--rounds 2]   (env CORNER, or SIGNOFF_* under signoff)
"""
import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

F_TARGET = 4.0e9
T_VCO = 1 / F_TARGET
TF0 = 0.75 * T_VCO   # first ck_pll falling crossing of the replay (t = 0 falls in its low half)
TR = 4e-9            # reference period, 250 MHz
T_R0 = 0.5e-9        # reference edge at which rst_n is released (sel high: the PLL side comes up)
FIRST = 2.0e-9       # first launching edge, nominal
T_SEL = 30e-12       # sel launched 30 ps after the reference edge (the logic's flop)
EDGE = 15e-12        # edges of the ideal sources (0 to 100 %)
D_SEL = T_SEL + EDGE / 2     # ck_ref crossing -> sel crossing, both at vdd/2 (the ck_ref edge starts EDGE/2 earlier)
TAIL = 7.5e-9        # after the last launch: its 1.5 reference cycles, the PLL side's start, a few VCO cycles
CLOAD = "20f"        # the output pin's load
STEP_LIMIT = 10e-12
FILL_STEP = 7.5e-12
REPEAT_TOL = 0.5e-12
SEEDS = [1]          # the sign-off cut; `make bypass` runs 1-8
GRID = 26            # phases a direction a seed: 9.6 ps steps
ROUNDS = 2           # bisection steps of a grid step/2 and /4 (2.4 ps at 26)

# ring tuning
F_TOL = 2e-3
V_MIN, V_MID, V_MAX = 0.15, 0.35, 0.55
KVCO_GUESS = 0.6e9   # Hz/V, a seed's first step only; later steps take its own secant
BAND_STEP, TRIM_STEP = 0.06, 0.035   # a band step moves the ring by about 6 %, a trim step by 3.5 %
MAX_TUNE = 8
RING_T0, RING_STOP = 1.0e-9, 2.8e-9   # the period is fitted to ck's falling crossings from 1 ns on
# band, trim and vctrl for 4.0 GHz from the loop bench's re-measure; each seed is tuned from there
START = {"tt": (0, 4, 0.4635), "ss": (0, 7, 0.4992), "ff": (1, 0, 0.4782), "ss_fastrc": (0, 6, 0.4565),
         "ff_slowrc": (1, 0, 0.4950)}


class BenchError(RuntimeError):
    pass


# SOURCES
def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v}" for t, v in points) + ")"


def step_pwl(times, vdd, start):
    """A level that starts at 'start' (0 or 1) and toggles at each time (15 ps edges)."""
    lvl = start
    pts = [(0.0, lvl * vdd)]
    for t in times:
        pts += [(t, lvl * vdd), (t + EDGE, (1 - lvl) * vdd)]
        lvl = 1 - lvl
    return pwl(pts)


def replay_source(points):
    """B-source of one captured ck period repeated every T_VCO, falling through vdd/2 at TF0 + k T_VCO. A B-source
    sets no breakpoints: the same period as a repeating PWL source took four times the timepoints."""
    shift = T_VCO - TF0
    arg = f"time+{shift:.6e}-{T_VCO:.6e}*floor((time+{shift:.6e})/{T_VCO:.6e})"
    return f"Bck ckp 0 V = pwl({arg}, " + ", ".join(f"{t:.6e}, {v:.5f}" for t, v in points) + ")"


# DECKS
def vco_lines(codes, vctrl):
    band, trim = codes
    en = " ".join("vddv" if k <= band else "0" for k in range(1, 8))
    tr = " ".join("vddv" if trim >> b & 1 else "0" for b in (2, 1, 0))
    return [f"* VCO: band {band}, trim {trim:03b}, shaped; bias leaf for ib and vfix (vmid)",
            f"Vctrl vctrl 0 {vctrl}",
            "xbias vddv vddv 0 iref ib_ring ib_misc vmid vlo vhi bias",
            "Viref iref 0 0.35  ; the pump's reference into a 0.35 V stand-in",
            "Vmisc ib_misc 0 0.35  ; the spare output into a 0.35 V stand-in",
            f"xvco vctrl vmid {en} vddv {tr} ib_ring ckp ckpb vddv 0 vco",
            "Cpresc ckp 0 1f  ; the prescaler's input on ck (stand-in, as vco_tune)",
            "Cckb ckpb 0 1f   ; ckb carries the same load"] + vco_tune.start_ic("xvco")


def mux_lines(vdd, ref, sel):
    return ["Vddm vddm 0 {vdd}  ; mux + outbuf supply",
            f"Vref ckr 0 {ref}", f"Vsel sel 0 {sel}",
            f"Vrst rstn 0 {step_pwl([T_R0 + T_SEL], vdd, 0)}",
            "xmux ckp ckr sel rstn mo ack vddm 0 bypass_mux",
            "xbuf mo out vddm 0 outbuf",
            f"Cload out 0 {CLOAD}  ; output pin load"]


def ring_deck(cfg, incl, hdr):
    """The seed's ring with the mux on ck (sel high, the reference held low): its period and one cycle of ck."""
    vdd = ps.vdd()
    # the ring's nodes are forced by .ic for the operating point (vco_tune), so the bias and the bank's plates
    # start at their DC values and the ring runs at its frequency within a nanosecond
    lines = ["* PLEAT bypass bench: ring deck (generated by benches/bypass.py)", hdr, incl,
             ".option method=trap", ps.OPTIONS.strip(), "Vddv vddv 0 {vdd}  ; VCO and bias supply"]
    lines += vco_lines(cfg["codes"], cfg["vctrl"])
    lines += mux_lines(vdd, "0", f"{vdd}")
    lines += [".control", f"tran {ps.TMAX:.4e} {RING_STOP:.5e} 0 {ps.TMAX:.4e}", "wrdata wave.dat v(ckp)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def event_deck(points, ref_times, sel_times, t_stop, incl, hdr):
    # The ring is replayed, not run: beside one mux copy it costs six times the mux, and a sweep of 26 phases a
    # direction holds the mux for 416 ns. The ring's own reach is judged by the bands rows.
    vdd = ps.vdd()
    lines = ["* PLEAT bypass bench: event deck (generated by benches/bypass.py)", hdr, incl,
             ".option method=trap", ps.OPTIONS.strip(),
             "* ck_pll: one period of the seed's ring at 4.0 GHz, repeated", replay_source(points)]
    lines += mux_lines(vdd, step_pwl(ref_times, vdd, 0), step_pwl(sel_times, vdd, 1))
    lines += [".control", f"tran {ps.TMAX:.4e} {t_stop:.5e} 0 {ps.TMAX:.4e}",
              "wrdata wave.dat v(ckp) v(out) v(sel) v(ack) v(xmux.req_p) v(xmux.en_p)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORMS
def load_wave(path):
    t, cols = [], None
    with open(path) as f:
        for ln in f:
            p = ln.split()
            if not p:
                continue
            try:
                v = [float(x) for x in p]
            except ValueError:
                raise BenchError(f"{path}: unparsed line: {ln.strip()[:60]}")
            if not all(math.isfinite(x) for x in v):
                raise BenchError(f"{path}: a value that is not finite: {ln.strip()[:60]}")
            if cols is None:
                cols = [[] for _ in range(len(v) // 2)]
            if len(v) != 2 * len(cols):
                raise BenchError(f"{path}: unparsed line: {ln.strip()}")
            t.append(v[0])
            for i, c in enumerate(cols):
                c.append(v[2 * i + 1])
    if not t:
        raise BenchError(f"{path}: no waveform")
    return t, cols


def crossings(t, y, th, sign=0):
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - th, y[i] - th
        if (a < 0) != (b < 0):
            s = 1 if b > a else -1
            if sign and s != sign:
                continue
            out.append((t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a), s))
    return out


def pulses(t, y, vdd, t0):
    """Widths between vdd/2 crossings after t0: (start, width, 'H'/'L')."""
    c = [x for x in crossings(t, y, vdd / 2) if x[0] >= t0]
    return [(c[i][0], c[i + 1][0] - c[i][0], "H" if c[i][1] > 0 else "L") for i in range(len(c) - 1)]


def runts(t, y, vdd, t0):
    """Excursions that leave a rail band (below 20 % / above 80 %) and return without reaching the other band."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    out, state, start = [], None, None
    for ti, yi in zip(t, y):
        if ti < t0:
            continue
        if state is None:
            state = "L" if yi < lo else "H" if yi > hi else None
            continue
        if state == "L":
            if start is None and yi > lo:
                start = ti
            elif start is not None and yi > hi:
                state, start = "H", None
            elif start is not None and yi < lo:
                out.append((start, ti - start, "H"))
                start = None
        else:
            if start is None and yi < hi:
                start = ti
            elif start is not None and yi < lo:
                state, start = "L", None
            elif start is not None and yi > hi:
                out.append((start, ti - start, "L"))
                start = None
    return out


def fit_period(t, y, vdd, t_from):
    """Least-squares period of the falling vdd/2 crossings after t_from."""
    e = [c[0] for c in crossings(t, y, vdd / 2, -1) if c[0] >= t_from]
    if len(e) < 4:
        raise BenchError(f"ck ran only {len(e)} cycles (does the VCO oscillate?)")
    n = len(e)
    xm, ym = (n - 1) / 2, sum(e) / n
    return sum((i - xm) * (y - ym) for i, y in enumerate(e)) / sum((i - xm) ** 2 for i in range(n))


def capture_period(t, y, vdd):
    """The last whole period of a clock, from one falling vdd/2 crossing to the next, its time scaled to T_VCO:
    (points from (0, vdd/2) to (T_VCO, vdd/2), the period as simulated)."""
    f = [c[0] for c in crossings(t, y, vdd / 2, -1)]
    if len(f) < 2:
        raise BenchError("no whole period of ck to capture")
    a, b = f[-2], f[-1]
    if not any(c[1] > 0 and a < c[0] < b for c in crossings(t, y, vdd / 2)):
        raise BenchError("the captured period of ck has no rising crossing")
    scale = T_VCO / (b - a)
    pts = [(0.0, vdd / 2)] + [((ti - a) * scale, yi) for ti, yi in zip(t, y) if a < ti < b] + [(T_VCO, vdd / 2)]
    return pts, b - a


def narrowest(pl, rn):
    """The narrowest pulse or runt width of the lists that pulses() and runts() give."""
    widths = [p[1] for p in pl] + [r[1] for r in rn]
    if not widths:
        raise BenchError("no output pulse")
    return min(widths)


def furthest_from_half(duties):
    """The duty cycle (%) furthest from 50; the first of two equally far."""
    if not duties:
        raise BenchError("no duty cycle")
    return max(duties, key=lambda x: abs(x - 50))


def duty(pl, tv):
    hi = [p[1] for p in pl if p[2] == "H" and abs(p[1] - tv / 2) < tv / 4]
    lo = [p[1] for p in pl if p[2] == "L" and abs(p[1] - tv / 2) < tv / 4]
    if not hi or not lo:
        raise BenchError("no PLL pulses at the output to measure the duty")
    h, lw = sum(hi) / len(hi), sum(lo) / len(lo)
    return 100 * h / (h + lw)


# PHASES
def wrap(x, tv):
    """x folded into [-tv/2, tv/2)."""
    return (x + tv / 2) % tv - tv / 2


def gaps(phases, tv):
    """Gaps between neighbouring phases round the period: (gap, lower phase), widest first."""
    p = sorted(x % tv for x in phases)
    if not p:
        return [(math.inf, 0.0)]
    g = [(b - a, a) for a, b in zip(p, p[1:])] + [(p[0] + tv - p[-1], p[-1])]
    return sorted(g, reverse=True)


def gap(phases, tv):
    return gaps(phases, tv)[0][0]


def grid(n, index, count, tv):
    """n phases over the period for seed number index (0-based) of count: each seed sweeps the whole period, the
    seeds offset from one another by a fraction of the step."""
    return [(g + 0.5 + index / count) * tv / n for g in range(n)]


def bisect_step(events, best, h, tv):
    """The narrowest of the events at best and best +- h (each within h / 4): (its phase, its pulse)."""
    near = [e for e in events if min(abs(wrap(e["phase"] - best - d, tv)) for d in (-h, 0.0, h)) <= h / 4]
    if not near:
        raise BenchError(f"bisection: no event near {best * 1e12:.2f} ps")
    b = min(near, key=lambda e: e["min"])
    return b["phase"], b["min"]


def fill_points(events, tv, limit=STEP_LIMIT, step=FILL_STEP):
    """Select phases that split every gap wider than limit between the request phases of one seed's events, evenly
    between the select phases of the two events that bound it. req_p follows sel, but its delay grows by about 4 ps
    where the PLL side's first flop samples, so a gap there is split in sel, where it is narrower."""
    out = []
    evs = sorted(events, key=lambda e: e["req_phase"])
    for i, a in enumerate(evs):
        b = evs[(i + 1) % len(evs)]
        g = (b["req_phase"] - a["req_phase"]) % tv or (tv if len(evs) == 1 else 0.0)
        if g > limit:
            n = math.ceil(g / step)
            span = (b["phase"] - a["phase"]) % tv or tv
            out += [(a["phase"] + span * k / n) % tv for k in range(1, n)]
    return out


# SCHEDULE
def schedule(events):
    """events: [(dir, phase)] alternating 'pr', 'rp' from 'pr'. Returns the reference's edge times (rising first),
    sel's toggle times and the run's end. Each launching edge L keeps L + TR/2, L + TR and L + 1.5 TR; the low time
    up to the next one moves it by less than half a VCO period."""
    ref = [T_R0]
    sel = []
    nominal = FIRST
    for k, (dirn, ph) in enumerate(events):
        if dirn != ("pr" if k % 2 == 0 else "rp"):
            raise BenchError("schedule: events must alternate pll -> ref and ref -> pll, from pll -> ref")
        launch = nominal + wrap(ph - (nominal + D_SEL - TF0), T_VCO)
        ref += [(ref[-1] + launch) / 2] if k == 0 else []
        ref += [launch, launch + TR / 2, launch + TR, launch + 1.5 * TR]
        sel.append(launch + T_SEL)
        nominal = launch + 2 * TR
    return ref, sel, sel[-1] - T_SEL + TAIL


def pair_events(pr, rp):
    """Alternating events from wanted phases of each direction; the shorter list is padded with its first phase."""
    n = max(len(pr), len(rp))
    pr = pr + [pr[0]] * (n - len(pr))
    rp = rp + [rp[0]] * (n - len(rp))
    return [x for a, b in zip(pr, rp) for x in (("pr", a), ("rp", b))]


# RUNS
def ring_run(name, cfg, seed):
    d = ps.workdir(f"bypass/{name}")
    ps.run(ring_deck(cfg, ps.mismatched_includes(d, seed), ps.header_noseed()), d, name="bypass")
    t, cols = load_wave(d / "wave.dat")
    return t, cols[0]


def next_codes(codes, faster):
    """One band step (band 0 is fastest), or a trim step at the band's end (a higher trim is faster)."""
    band, trim = codes
    if faster:
        return (band - 1, trim) if band > 0 else (band, trim + 1) if trim < 7 else None
    return (band + 1, trim) if band < 7 else (band, trim - 1) if trim > 0 else None


def code_steps(codes, ratio):
    """The codes after the band and trim steps that come nearest a frequency ratio (wanted / now): steps are taken
    while each brings the remaining ratio closer to 1."""
    faster = ratio > 1
    left = abs(math.log(ratio))
    while True:
        nxt = next_codes(codes, faster)
        if nxt is None:
            return codes
        step = math.log(1 + (BAND_STEP if nxt[0] != codes[0] else TRIM_STEP))
        if abs(left - step) >= left:
            return codes
        codes, left = nxt, left - step


def tune_seed(k, start):
    """The seed's ring brought to 4.0 GHz: Newton steps on vctrl (the first on KVCO_GUESS, then the seed's own
    secant); where vctrl would leave 0.15-0.55 V, the band and trim steps that the shortfall asks (code_steps), or
    vctrl to the window's end first where it asks for none; with the codes at their end, vctrl beyond the window
    (0 V to the rail).
    Returns the setting, the captured period, the ring's period and the number of runs."""
    vdd = ps.vdd()
    cfg = dict(start, beyond=False)
    pts = []
    for it in range(MAX_TUNE):
        t, ck = ring_run(f"seed{k}_tune{it}", cfg, k)
        f = 1 / fit_period(t, ck, vdd, RING_T0)
        print(f"# seed {k} tuning run {it}: band {cfg['codes'][0]} trim {cfg['codes'][1]} vctrl "
              f"{cfg['vctrl']:.4f} V: {f / 1e9:.4f} GHz", flush=True)
        if abs(f / F_TARGET - 1) <= F_TOL:
            points, tv = capture_period(t, ck, vdd)
            return cfg, points, tv, it + 1
        slope = KVCO_GUESS
        if pts and pts[-1][0] != cfg["vctrl"] and pts[-1][2] == cfg["codes"]:
            slope = (f - pts[-1][1]) / (cfg["vctrl"] - pts[-1][0])
            if slope <= 0:
                raise BenchError(f"seed {k}: the ring slowed as vctrl rose")
        pts.append((cfg["vctrl"], f, cfg["codes"]))
        v = cfg["vctrl"] + (F_TARGET - f) / slope
        lo, hi = (0.0, vdd) if cfg["beyond"] else (V_MIN, V_MAX)
        if lo <= v <= hi:
            cfg["vctrl"] = round(v, 5)
            continue
        end = hi if v > hi else lo
        codes = code_steps(cfg["codes"], F_TARGET / f)
        if codes == cfg["codes"] and next_codes(codes, faster=v > hi) and cfg["vctrl"] == end:
            codes = next_codes(codes, faster=v > hi)
        if codes != cfg["codes"]:
            cfg = {"codes": codes, "vctrl": min(max(cfg["vctrl"], V_MIN), V_MAX), "beyond": False}
            continue
        if cfg["vctrl"] != end:
            cfg["vctrl"] = end
            continue
        if cfg["beyond"]:
            raise BenchError(f"seed {k}: the ring reaches only {f / 1e9:.4f} GHz at band {codes[0]}, trim "
                             f"{codes[1]}, vctrl {cfg['vctrl']:.3f} V (the rail): no setting reaches 4.0 GHz")
        print(f"# seed {k}: band {codes[0]} and trim {codes[1]} reach {f / 1e9:.4f} GHz at {end} V; vctrl goes "
              f"beyond 0.15-0.55 V (the ring only clocks the mux here; its reach is judged by the bands rows)")
        cfg["beyond"] = True
        cfg["vctrl"] = round(min(max(v, 0.0), vdd), 5)
    raise BenchError(f"seed {k}: the ring was not within {F_TOL:.1%} of 4.0 GHz after {MAX_TUNE} runs")


def event_run(name, seed, points, events):
    d = ps.workdir(f"bypass/{name}")
    ref, sel, t_stop = schedule(events)
    ps.run(event_deck(points, ref, sel, t_stop, ps.mismatched_includes(d, seed), ps.header_noseed()), d,
           name="bypass")
    t, cols = load_wave(d / "wave.dat")
    w = dict(zip(["ckp", "out", "sel", "ack", "req", "enp"], cols))
    ev, pl, rn = analyse(name, t, w, len(sel))
    for e in ev:
        e["seed"] = seed
    for e, (dirn, ph) in zip(ev, events):
        e["target"] = ph
        if e["dir"] != dirn:
            raise BenchError(f"{name}: event {e['dir']} where {dirn} was scheduled")
    return ev, pl, rn


def analyse(name, t, w, n_sel):
    """Per event: direction, sel phase, request phase, narrowest pulse in its switching window."""
    vdd = ps.vdd()
    ckf = [c[0] for c in crossings(t, w["ckp"], vdd / 2, -1)]
    sel_c = crossings(t, w["sel"], vdd / 2)
    ack_c = crossings(t, w["ack"], vdd / 2)
    req_c = crossings(t, w["req"], vdd / 2)
    enp_c = crossings(t, w["enp"], vdd / 2)
    t_start = T_R0 + T_SEL
    pl = pulses(t, w["out"], vdd, t_start)
    rn = runts(t, w["out"], vdd, t_start)
    if len(sel_c) != n_sel:
        raise BenchError(f"{name}: {len(sel_c)} sel edges in the waveform, {n_sel} scheduled")

    def phase(ts):
        prev = [x for x in ckf if x <= ts]
        if not prev:
            raise BenchError(f"{name}: no ck_pll edge before an event")
        return (ts - prev[-1]) % T_VCO

    ev = []
    for k, (ts, s) in enumerate(sel_c):
        dirn = "rp" if s > 0 else "pr"
        t_next = sel_c[k + 1][0] if k + 1 < len(sel_c) else t[-1]
        acks = [x for x in ack_c if ts < x[0] < t_next]
        if len(acks) != 2 or acks[0][1] > 0 or acks[1][1] < 0:
            raise BenchError(f"{name}: event {k} ({dirn}) at {ts * 1e9:.3f} ns did not complete "
                             f"(ack edges in its window: {len(acks)})")
        t_ack = acks[1][0]
        reqs = [x[0] for x in req_c if ts < x[0] < t_next and x[1] == (1 if dirn == "rp" else -1)]
        if not reqs:
            raise BenchError(f"{name}: event {k}: no request edge at the PLL side")
        enps = [x[0] for x in enp_c if ts < x[0] < t_next and x[1] == (1 if dirn == "rp" else -1)]
        if not enps:
            raise BenchError(f"{name}: event {k}: the PLL side's enable did not move")
        t_hi = min(t_ack + TR, t_next)
        inwin = [p for p in pl if p[0] + p[1] > ts and p[0] < t_hi] + [r for r in rn if ts < r[0] < t_hi]
        if not inwin:
            raise BenchError(f"{name}: event {k}: no output pulse in its window")
        ev.append({"dir": dirn, "phase": phase(ts), "req_phase": phase(reqs[0]),
                   "min": min(p[1] for p in inwin), "t": ts})
    return ev, pl, rn


# MAIN
def arguments():
    ap = argparse.ArgumentParser(description="bypass bench: narrowest output pulse across bypass switching")
    ap.add_argument("--seeds", type=ps.seed_list, default=SEEDS, help="seeds, e.g. 1-8 or 1,2 (default 1)")
    ap.add_argument("--grid", type=int, default=GRID, help="select phases a direction a seed")
    ap.add_argument("--rounds", type=int, default=ROUNDS, help="bisection rounds")
    return ap.parse_args()


def cpu_min():
    ch, me = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return (ch.ru_utime + ch.ru_stime + me.ru_utime + me.ru_stime) / 60


def main():
    t_wall = time.time()
    corner = ps.corner_name()
    print(f"# bypass bench, corner {corner}")
    if not (ps.ROOT / "blocks/levels/vco.spice").exists() and not os.environ.get("SIGNOFF_NETLIST"):
        raise BenchError("blocks/levels/vco.spice is missing: the bench needs the VCO")
    args = arguments()
    seeds = args.seeds
    if corner not in START:
        raise BenchError(f"no start setting for corner '{corner}'")
    if args.grid * STEP_LIMIT < T_VCO * 1.02:
        raise BenchError(f"a grid of {args.grid} phases leaves steps over 10 ps")
    band, trim, vc = START[corner]
    print(f"# seeds {','.join(map(str, seeds))}; {args.grid} select phases a direction "
          f"({T_VCO / args.grid * 1e12:.2f} ps), {args.rounds} bisection rounds; reference 250 MHz")
    ev, whole, clocks, duties = [], [], {}, {}

    # SWEEP
    for i, k in enumerate(seeds):
        cfg, points, tv, runs = tune_seed(k, {"codes": (band, trim), "vctrl": vc})
        clocks[k] = points
        print(f"seed{k}_band = {cfg['codes'][0]}")
        print(f"seed{k}_trim = {cfg['codes'][1]}")
        print(f"seed{k}_vctrl_v = {cfg['vctrl']:.4f}")
        print(f"seed{k}_vctrl_beyond_window = {int(cfg['beyond'])}")
        print(f"seed{k}_tuning_runs = {runs}")
        print(f"seed{k}_f_ring_ghz = {1e-9 / tv:.4f}")
        print(f"# seed {k}: ck_pll replays the ring's last period ({tv * 1e12:.2f} ps) at 250.00 ps "
              f"(time scaled by {(T_VCO / tv - 1) * 100:+.3f} %)", flush=True)
        mine = grid(args.grid, i, len(seeds), T_VCO)
        e, pl, rn = event_run(f"seed{k}", k, points, pair_events(mine, mine))
        ev += e
        whole.append((narrowest(pl, rn), f"seed{k}", len(rn)))
        duties[k] = duty(pl, T_VCO)
        miss = max(abs(wrap(x["phase"] - x["target"], T_VCO)) for x in e)
        print(f"seed{k}_min_pulse_ps = {narrowest(pl, rn) * 1e12:.2f}")
        print(f"seed{k}_duty_pct = {duties[k]:.2f}")
        print(f"# seed {k}: {len(e)} events, largest phase miss {miss * 1e12:.2f} ps; narrowest (ps) "
              + ", ".join(f"{d} {min(x['min'] for x in e if x['dir'] == d) * 1e12:.2f}" for d in ("pr", "rp"))
              + f"; cpu {cpu_min():.2f} min", flush=True)
    for k in seeds:
        for d in ("pr", "rp"):
            g = gap([x["phase"] for x in ev if x["dir"] == d and x["seed"] == k], T_VCO)
            if g > STEP_LIMIT:
                raise BenchError(f"seed {k}: the sweep's {d} select phases left a gap of {g * 1e12:.2f} ps")

    # BISECTION AND FILLS
    # each direction is bisected on the seed of its narrowest pulse; every seed's gaps of request phases are filled
    state = {}
    for d in ("pr", "rp"):
        w = min((x for x in ev if x["dir"] == d), key=lambda x: x["min"])
        state[d] = {"seed": w["seed"], "best": w["phase"], "min": w["min"], "h": T_VCO / args.grid}
    for r in range(args.rounds):
        want = {k: {"pr": [], "rp": []} for k in seeds}
        for d in ("pr", "rp"):
            s = state[d]
            want[s["seed"]][d] += ([s["best"]] if r == 0 else []) + [(s["best"] + x * s["h"] / 2) % T_VCO
                                                                      for x in (-1, 1)]
            for k in seeds:
                want[k][d] += fill_points([x for x in ev if x["dir"] == d and x["seed"] == k], T_VCO)
        for k, wd in want.items():
            if not wd["pr"] and not wd["rp"]:
                continue
            e, pl, rn = event_run(f"seed{k}_round{r}", k, clocks[k],
                                  pair_events(wd["pr"] or [state["pr"]["best"]], wd["rp"] or [state["rp"]["best"]]))
            whole.append((narrowest(pl, rn), f"seed{k}_round{r}", len(rn)))
            print(f"# round {r}, seed {k}: " + ", ".join(f"{x['dir']} {x['phase'] * 1e12:.1f}: "
                                                          f"{x['min'] * 1e12:.2f}" for x in e), flush=True)
            for d in ("pr", "rp"):
                s = state[d]
                if r or s["seed"] != k:
                    continue
                again = [x for x in e if x["dir"] == d and abs(wrap(x["phase"] - s["best"], T_VCO)) < 0.2e-12]
                if not again or abs(again[0]["min"] - s["min"]) > REPEAT_TOL:
                    raise BenchError(f"seed {k}: the {d} phase {s['best'] * 1e12:.2f} ps did not give its sweep "
                                     f"pulse ({s['min'] * 1e12:.2f} ps) again: the runs do not reproduce the seed")
            ev += e
        for d in ("pr", "rp"):
            s = state[d]
            mine = [x for x in ev if x["dir"] == d and x["seed"] == s["seed"]]
            s["best"], s["min"] = bisect_step(mine, s["best"], s["h"] / 2, T_VCO)
            s["h"] /= 2
    for d in ("pr", "rp"):
        print(f"# bisection {d}: seed {state[d]['seed']}, {state[d]['min'] * 1e12:.2f} ps at "
              f"{state[d]['best'] * 1e12:.2f} ps, last step {state[d]['h'] * 1e12:.2f} ps")

    # FIGURES
    # steps are each seed's own (one mux copy a seed), the widest over the seeds
    fail = []
    for d, nm in (("rp", "ref_to_pll"), ("pr", "pll_to_ref")):
        mine = [x for x in ev if x["dir"] == d]
        w = min(mine, key=lambda x: x["min"])
        g = max(gap([x["phase"] for x in mine if x["seed"] == k], T_VCO) for k in seeds)
        rg = max(gap([x["req_phase"] for x in mine if x["seed"] == k], T_VCO) for k in seeds)
        print(f"min_pulse_{nm}_ps = {w['min'] * 1e12:.2f}")
        print(f"worst_phase_{nm}_ps = {w['phase'] * 1e12:.2f}")
        print(f"worst_seed_{nm} = {w['seed']}")
        print(f"events_{nm} = {len(mine)}")
        print(f"phase_step_{nm}_ps = {g * 1e12:.2f}")
        print(f"req_phase_step_{nm}_ps = {rg * 1e12:.2f}")
        print(f"bisection_step_{nm}_ps = {state[d]['h'] * 1e12:.2f}")
        if max(g, rg) > STEP_LIMIT:
            fail.append(f"{nm}: a seed's phases left a gap of {max(g, rg) * 1e12:.2f} ps")
    print(f"seeds = {len(seeds)}")
    print(f"duty_pct = {furthest_from_half(list(duties.values())):.2f}")
    print(f"runt_count = {sum(x[2] for x in whole)}")
    mp = min(whole)
    print(f"min_pulse_ps = {mp[0] * 1e12:.2f}")
    print(f"# narrowest pulse in run {mp[1]}")
    print(f"cpu_min = {cpu_min():.2f}")
    print(f"# wall {time.time() - t_wall:.0f} s")
    for f in fail:
        print(f"FAIL: {f}")
    return 1 if fail else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, BenchError) as e:
        print(f"FAIL: {e}")
        sys.exit(2)
