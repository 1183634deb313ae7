#!/usr/bin/env python3
"""PLEAT bypass bench (signoff bench 'bypass'): narrowest output pulse across bypass switching at 4.0 GHz.

Deck: the VCO (blocks/levels/vco.spice, its leaves, the bias leaf for ib and vfix) at its 4.0 GHz setting for the
corner -> bypass_mux -> outbuf -> 20 fF, with the 250 MHz reference on ck_ref (ideal sources with 15 ps edges). sel is launched by the reference
domain (30 ps after a ck_ref rising edge, as the logic's flop would), so at the PLL side it has any phase to ck_pll.
Each mux copy makes one switching pair: ref -> pll (sel rises), then pll -> ref (sel falls) three reference cycles
later. The reference edge that launches an event is placed so that the sel edge lands at a chosen phase of the VCO
cycle (phase = sel crossing - last ck_pll falling crossing, both at vdd/2); the reference stays strictly periodic
from the launching edge until the switch is done, the one or two cycles before it are trimmed (by at most half a
VCO period). Phases are measured from the waveform, never taken from the schedule.

Steps:
  1. for each seed k (sigma(Vth) = 8 mV on every transistor of ring, bias, mux and buffer): its ring corrected to
     4.0 GHz by short period runs from the corner's start setting (START), a Newton step on vctrl after each
     (the first on KVCO_GUESS, then the seed's own secant); where vctrl would leave 0.15-0.55 V it goes to that
     end, and if that does not reach, the band (then the trim) is stepped; until the ring runs within 0.2 %; the
     last run's edges time the events;
  2. the event run: --copies mux + outbuf copies share the VCO (copy 0 on ck, the others through ideal unity
     buffers, so the VCO carries one mux load); copy j of the n-th seed makes one pair at grid point n + S j of a
     grid of S x copies points over the VCO period (S seeds), in both directions; copies are staggered by whole
     VCO periods so that their source edges do not crowd one period (doc/failures.md). The union over the seeds
     covers the period; with 8 seeds and 4 copies (the default) its steps are 7.8 ps;
  3. refine: runs of up to MAX_LAST copies at the seed of the narrowest pulse, at 2 ps steps around the narrowest
     phase of each direction (--refine phases a direction: +-2, then +-4 ps), filling any gap of the union wider
     than 9 ps or its own grid.
Time step and solver options: the project's (pleat_spice.TMAX = 2 ps, pleat_spice.OPTIONS).
Pulses are widths between vdd/2 crossings at the output pin after reset; an excursion that leaves a rail band
(20 %/80 % of vdd) and returns without crossing the other counts as a runt, and its width counts as a pulse.

Prints: min_pulse_ps (everything), min_pulse_ref_to_pll_ps, min_pulse_pll_to_ref_ps (switching windows),
events_per_direction (union), phase_step_ps and req_phase_step_ps (phases joined as fractions of each seed's own
period, gaps in ps of the longest period: mismatch moves the VCO off 4.0 GHz), duty_pct (furthest from 50),
per-seed figures, runt_count, full_sweep (1 when the union's steps are <= 10 ps), cpu_min. Exits non-zero if a
simulation fails, a seed's ring cannot be brought to 4.0 GHz, an event does not complete, or the union leaves a gap
wider than 10 ps, or than 1.3 of its own grid where fewer seeds or copies are asked for (a cut sweep).

usage: benches/bypass.py [--seeds 1-8] [--copies 4] [--refine 4]   (env CORNER, or SIGNOFF_* under signoff)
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

TR = 4e-9            # reference period, 250 MHz
M = 3                # reference cycles from the ref -> pll launch to the pll -> ref launch
FIXED = {"rp": 2, "pr": 1}   # reference cycles kept strictly periodic after a launching edge
END_RP = 2.25        # reference cycles simulated after the ref -> pll launch (en_p <= 1.8, then PLL pulses)
T_R0 = 0.5e-9        # first reference rising edge
RST_CYC = 0          # rst_n released 30 ps after reference edge 0, sel already high: the PLL side is up at ~1 ns
FIRST_CYC = 1        # first event (pll -> ref) launched near reference edge 1 (2.5 ns), ref -> pll 3 cycles later
T_SEL = 30e-12       # sel launched 30 ps after the reference edge (the logic's flop)
EDGE = 15e-12        # edges of the ideal sources (0 to 100 %)
D_SEL = T_SEL + EDGE / 2     # launching edge -> sel crossing at vdd/2
NI = 4               # mux + outbuf copies a run (one pair each); --copies
SEEDS = list(range(1, 9))   # --seeds
STEP_LIMIT = 10e-12
STAGGER = 1          # VCO periods between neighbouring copies' events (and their references)
REF_STEPS = (-2e-12, 2e-12, -4e-12, 4e-12)   # refinement around the narrowest pulse, nearest first; --refine
PRE_T0, PRE_STOP = 1.0e-9, 3.2e-9            # the period run: edges from 1 ns (ring started) to 3.2 ns
MAX_LAST = 8         # copies a refining run at most (more go to further runs)
FILL_STEP = 7.5e-12  # the last run also fills any gap of the union wider than 9 ps (or its own grid), at this step
CLOAD = "20f"        # the output pin's load
F_TARGET = 4.0e9
F_TOL = 2e-3         # a seed's ring is corrected until it runs within 0.2 % of 4.0 GHz
F_EVENT_TOL = 5e-3   # and the event run's own clock must be within 0.5 %
V_MIN, V_MID, V_MAX = 0.15, 0.35, 0.55
KVCO_GUESS = 0.6e9   # Hz/V, the first Newton step of a seed only; later steps take the seed's own secant
MAX_TUNE = 10        # tuning runs a seed at most
# Start codes (band, trim) and control voltage for 4.0 GHz, from the loop bench's re-measure on these leaves; each
# seed's ring is then corrected from there by its own runs, stepping the band where vctrl would leave its range.
START = {"tt": (0, 4, 0.4635), "ss": (0, 7, 0.4992), "ff": (1, 0, 0.4782), "ss_fastrc": (0, 6, 0.4565),
         "ff_slowrc": (1, 0, 0.4950)}
TSTEP = ps.TMAX
SOLVER = ps.OPTIONS


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck -----------------------------------------
def vco_lines(codes, vctrl):
    """The VCO at its codes (band, trim) and vctrl, with the bias leaf for ib and vfix (as vco_tune's Tuner)."""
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


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v}" for t, v in points) + ")"


def ref_pwl(rises, vdd):
    pts = [(0.0, 0.0)]
    for a, b in zip(rises, rises[1:]):
        mid = (a + b) / 2
        pts += [(a, 0.0), (a + EDGE, vdd), (mid, vdd), (mid + EDGE, 0.0)]
    return pwl(pts)


def step_pwl(times, vdd, start):
    """A level that starts at 'start' (0 or 1) and toggles at each time (15 ps edges)."""
    lvl = start
    pts = [(0.0, lvl * vdd)]
    for t in times:
        pts += [(t, lvl * vdd), (t + EDGE, (1 - lvl) * vdd)]
        lvl = 1 - lvl
    return pwl(pts)


def deck(cfg, insts, t_stop, incl, hdr):
    """insts: one (rises, sel_times) a mux + outbuf copy; copy 0 sits on the VCO's ck, the others on ideal copies."""
    vdd = ps.vdd()
    rst_t = T_R0 + RST_CYC * TR + T_SEL
    lines = ["* PLEAT bypass bench deck (generated by benches/bypass.py)", hdr, incl,
             f"* trap, at most {TSTEP * 1e12:g} ps a step, the project's solver options",
             ".option method=trap", SOLVER.strip(),
             "Vddv vddv 0 {vdd}  ; VCO and bias supply",
             f"Vrst rstn 0 {step_pwl([rst_t], vdd, 0)}"]
    lines += vco_lines(cfg["codes"], cfg["vctrl"])
    probes = ["v(ckp)"]
    for i, (rises, sel_times) in enumerate(insts):
        ck = "ckp"
        if i:
            ck = f"ck{i}"
            lines.append(f"E{i} ck{i} 0 ckp 0 1  ; ideal copy of ck: no extra load on the VCO")
        lines += [f"Vddm{i} vddm{i} 0 {{vdd}}  ; mux + outbuf supply, copy {i}",
                  f"Vref{i} ckr{i} 0 {ref_pwl(rises, vdd)}",
                  f"Vsel{i} sel{i} 0 {step_pwl(sel_times, vdd, 1)}",
                  f"xmux{i} {ck} ckr{i} sel{i} rstn mo{i} ack{i} vddm{i} 0 bypass_mux",
                  f"xbuf{i} mo{i} out{i} vddm{i} 0 outbuf",
                  f"Cload{i} out{i} 0 {CLOAD}  ; output pin load"]
        probes += [f"v(out{i})", f"v(sel{i})", f"v(ack{i})", f"v(xmux{i}.req_p)", f"v(xmux{i}.en_p)"]
    # operating point with the ring's nodes forced (.ic, as vco_tune's Tuner): the bias leaf and the band bank's
    # plates start at their DC values, so the VCO runs at the Tuner's frequency from the start (with uic the plates
    # started at 0 V: 3 % fast, drifting for nanoseconds; doc/failures.md)
    lines += [".control", f"tran {TSTEP:.4e} {t_stop:.5e} 0 {TSTEP:.4e}",
              "wrdata wave.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- waveform -------------------------------------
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


# ---------------------------------------------------------------- schedule -------------------------------------
def schedule(edges, events, offset):
    """Reference rising edges and sel toggle times placing each event's sel crossing at its phase after a ck_pll
    falling crossing. edges: the VCO's falling crossings (measured, or a line fitted to measured ones);
    events: [('pr', phase), ('rp', phase)]; offset: this copy's stagger (s) added to the nominal launch times."""
    rises = [T_R0 + offset + i * TR for i in range(RST_CYC + 1)]
    sel_times = []
    nominal = rises[0] + (FIRST_CYC - RST_CYC) * TR
    for k, (dirn, ph) in enumerate(events):
        assert dirn == ("pr" if k % 2 == 0 else "rp")
        e = min(edges, key=lambda x: abs(x + ph - D_SEL - nominal))
        if not edges[0] < e < edges[-1]:
            raise BenchError("schedule: an event lies outside the VCO edges known")
        a = e + ph - D_SEL
        last = rises[-1]
        n = round((a - last) / TR)
        if n < 1 or abs((a - last) / n - TR) > 0.1 * TR:
            raise BenchError("schedule: a reference cycle would move by more than 10 %")
        rises += [last + (a - last) * (i + 1) / n for i in range(n)]
        sel_times.append(a + T_SEL)
        rises += [a + (i + 1) * TR for i in range(FIXED[dirn])]
        nominal = a + M * TR
    t_stop = sel_times[-1] - T_SEL + END_RP * TR
    while rises[-1] < t_stop:
        rises.append(rises[-1] + TR)
    return rises, sel_times, t_stop


def line_edges(tv, tf0, t_end):
    """Falling crossings predicted by a fitted line, up to t_end."""
    n0 = math.floor(-tf0 / tv)
    return [tf0 + i * tv for i in range(n0, int((t_end - tf0) / tv) + 2)]


# ---------------------------------------------------------------- runs -----------------------------------------
def sim(name, cfg, insts, t_stop, seed):
    d = ps.workdir(f"bypass/{name}")
    hdr, incl = ps.header_noseed(), ps.mismatched_includes(d, seed)
    ps.run(deck(cfg, insts, t_stop, incl, hdr), d, name="bypass")
    t, cols = load_wave(d / "wave.dat")
    ck = cols[0]
    ws = [dict(zip(["out", "sel", "ack", "req", "enp"], cols[1 + 5 * i:6 + 5 * i])) for i in range(len(insts))]
    for w in ws:
        w["ckp"] = ck
    return t, ws


def fit_clock(name, t, ck, t_from, t_to):
    """Least-squares line through the ck_pll falling crossings in [t_from, t_to]: (period, one crossing)."""
    e = [c[0] for c in crossings(t, ck, ps.vdd() / 2, -1) if t_from <= c[0] <= t_to]
    if len(e) < 8:
        raise BenchError(f"{name}: the clock at ck_pll ran only {len(e)} cycles (does the VCO oscillate?)")
    n = len(e)
    xm, ym = (n - 1) / 2, sum(e) / n
    tv = sum((i - xm) * (y - ym) for i, y in enumerate(e)) / sum((i - xm) ** 2 for i in range(n))
    resid = max(abs(y - (ym + (i - xm) * tv)) for i, y in enumerate(e))
    return tv, ym - xm * tv, resid


def clock_falls(t, ck):
    return [c[0] for c in crossings(t, ck, ps.vdd() / 2, -1)]


def next_codes(codes, faster):
    """One band step (band 0 is fastest), or a trim step at the band's end (a higher trim is faster)."""
    band, trim = codes
    if faster:
        return (band - 1, trim) if band > 0 else (band, trim + 1) if trim < 7 else None
    return (band + 1, trim) if band < 7 else (band, trim - 1) if trim > 0 else None


def tune_seed(k, start):
    """The seed's ring corrected to 4.0 GHz: a short period run, then Newton steps on vctrl (the first on
    KVCO_GUESS, the next on the secant of the seed's own runs), a band step where vctrl would leave 0.15-0.55 V.
    Returns the setting and the line through the last run's ck_pll falling crossings (period, one crossing)."""
    cfg = dict(start)
    quiet = [T_R0 + i * TR for i in range(int(PRE_STOP / TR) + 2)]
    pts = []
    for it in range(MAX_TUNE):
        t, ws = sim(f"seed{k}_tune{it}", cfg, [(quiet, [])], PRE_STOP, k)
        tv, tf0, _ = fit_clock(f"seed{k}_tune{it}", t, ws[0]["ckp"], PRE_T0, PRE_STOP)
        f = 1 / tv
        print(f"# seed {k} tuning run {it}: band {cfg['codes'][0]} trim {cfg['codes'][1]} vctrl "
              f"{cfg['vctrl']:.4f} V: {f / 1e9:.4f} GHz", flush=True)
        if abs(f / F_TARGET - 1) <= F_TOL:
            return cfg, tv, tf0, it + 1
        slope = KVCO_GUESS
        if pts and pts[-1][0] != cfg["vctrl"]:
            slope = (f - pts[-1][1]) / (cfg["vctrl"] - pts[-1][0])
            if slope <= 0:
                raise BenchError(f"seed {k}: the ring slowed as vctrl rose")
        pts.append((cfg["vctrl"], f))
        v = cfg["vctrl"] + (F_TARGET - f) / slope
        if V_MIN <= v <= V_MAX:
            cfg["vctrl"] = round(v, 5)
            continue
        # the control voltage goes to the end of its range before the codes change, so that a guessed slope
        # cannot swing the band to and fro
        end = V_MAX if v > V_MAX else V_MIN
        if cfg["vctrl"] != end:
            cfg["vctrl"] = end
            continue
        codes = next_codes(cfg["codes"], faster=v > V_MAX)
        if codes is None:
            raise BenchError(f"seed {k}: no band, trim or control voltage reaches 4.0 GHz")
        cfg, pts = {"codes": codes, "vctrl": V_MID}, []
    raise BenchError(f"seed {k}: the ring was not within {F_TOL:.1%} of 4.0 GHz after {MAX_TUNE} runs")


def run_pairs(name, cfg, edges, tv, pairs, seed):
    """pairs: one (rp phase, pr phase) a copy; each copy switches pll -> ref first (it starts on the PLL: sel is
    high at reset release), then ref -> pll. Returns the events (with their copy) and all output pulses/runts."""
    sch = [schedule(edges, [("pr", b), ("rp", a)], j * STAGGER * tv) for j, (a, b) in enumerate(pairs)]
    t_stop = max(x[2] for x in sch)
    t, ws = sim(name, cfg, [(r, s) for r, s, _ in sch], t_stop, seed)
    evs, pls, rns = [], [], []
    for i, (w, (r, s, _)) in enumerate(zip(ws, sch)):
        ev, pl, rn = analyse(f"{name}[{i}]", t, w, s, tv, T_R0 + RST_CYC * TR + T_SEL)
        for e in ev:
            e.update(seed=seed, copy=i)
        evs += ev
        pls += pl
        rns += rn
    return t, ws, evs, pls, rns


def analyse(name, t, w, sel_times, tv, t_start):
    """Per event: direction, sel phase, request phase, narrowest pulse in its switching window."""
    vdd = ps.vdd()
    ckf = [c[0] for c in crossings(t, w["ckp"], vdd / 2, -1)]
    sel_c = crossings(t, w["sel"], vdd / 2)
    ack_c = crossings(t, w["ack"], vdd / 2)
    req_c = crossings(t, w["req"], vdd / 2)
    enp_c = crossings(t, w["enp"], vdd / 2)
    pl = pulses(t, w["out"], vdd, t_start)
    rn = runts(t, w["out"], vdd, t_start)
    if len(sel_c) != len(sel_times):
        raise BenchError(f"{name}: {len(sel_c)} sel edges in the waveform, {len(sel_times)} scheduled")

    def phase(ts):
        prev = [x for x in ckf if x <= ts]
        if not prev:
            raise BenchError(f"{name}: no ck_pll edge before an event")
        return (ts - prev[-1]) % tv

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
                   "min": min(p[1] for p in inwin), "t": ts, "lat": enps[0] - ts})
    return ev, pl, rn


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


def gap(phases, tv):
    p = sorted(phases)
    if not p:
        return math.inf
    g = [b - a for a, b in zip(p, p[1:])] + [p[0] + tv - p[-1]]
    return max(g)


def duty(pl, tv):
    hi = [p[1] for p in pl if p[2] == "H" and abs(p[1] - tv / 2) < tv / 4]
    lo = [p[1] for p in pl if p[2] == "L" and abs(p[1] - tv / 2) < tv / 4]
    if not hi or not lo:
        raise BenchError("no PLL pulses at the output to measure the duty")
    h, lw = sum(hi) / len(hi), sum(lo) / len(lo)
    return 100 * h / (h + lw)


def seed_list(text):
    out = []
    for part in text.split(","):
        a, _, b = part.partition("-")
        out += list(range(int(a), int(b or a) + 1))
    if not out or min(out) < 1:
        raise argparse.ArgumentTypeError(f"bad seed list '{text}'")
    return out


def arguments():
    ap = argparse.ArgumentParser(description="bypass bench: narrowest output pulse across bypass switching")
    ap.add_argument("--seeds", type=seed_list, default=SEEDS, help="seeds, e.g. 1-8 (the default) or 1,2")
    ap.add_argument("--copies", type=int, default=NI, help="mux + outbuf copies (one pair each) a seed")
    ap.add_argument("--refine", type=int, default=len(REF_STEPS), choices=range(1, len(REF_STEPS) + 1),
                    help="phases around the narrowest pulse in the last run, in each direction")
    return ap.parse_args()


def cpu_min():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru.ru_utime + ru.ru_stime) / 60


def main():
    t_wall = time.time()
    corner = ps.corner_name()
    print(f"# bypass bench, corner {corner}")
    if not (ps.ROOT / "blocks/levels/vco.spice").exists() and not os.environ.get("SIGNOFF_NETLIST"):
        raise BenchError("blocks/levels/vco.spice is missing: the bench needs the VCO")
    args = arguments()
    seeds, ni = args.seeds, args.copies
    ngrid = len(seeds) * ni
    if corner not in START:
        raise BenchError(f"no start setting for corner '{corner}'")
    band, trim, vc = START[corner]
    start = {"codes": (band, trim), "vctrl": vc}
    print(f"# seeds {seeds[0]}-{seeds[-1]}, {ni} copies a seed: a grid of {ngrid} phases over the VCO period"
          f" in each direction; reference {1e-6 / TR:.0f} MHz")
    ev, all_p, n_runt, duties, clocks, tvs, cfgs = [], [], 0, {}, {}, [], {}
    drift = {"rp": 0.0, "pr": 0.0}
    # 1. seeds: period run (same deck, no events), then the event run (copy j at grid point (k-1) + 8 j)
    for n_seed, k in enumerate(seeds):
        cfg, tv, tf0, runs = tune_seed(k, start)
        cfgs[k] = cfg
        print(f"seed{k}_band = {cfg['codes'][0]}")
        print(f"seed{k}_trim = {cfg['codes'][1]}")
        print(f"seed{k}_vctrl_v = {cfg['vctrl']:.4f}")
        print(f"seed{k}_tuning_runs = {runs}")
        pairs = [((n_seed + len(seeds) * j) * tv / ngrid,) * 2 for j in range(ni)]
        # the line through the period run's edges misses later edges by a drift (the bias and the bank's plates
        # settle) that is nearly the same for every seed: aim by the previous seed's mean miss in each direction
        aim = [((a - drift["rp"]) % tv, (b - drift["pr"]) % tv) for a, b in pairs]
        t, ws, e, pl, rn = run_pairs(f"seed{k}", cfg, line_edges(tv, tf0, 80e-9), tv, aim, k)
        edges = clock_falls(t, ws[0]["ckp"])
        tv2, _, res = fit_clock(f"seed{k}", t, ws[0]["ckp"], PRE_T0, t[-1])
        clocks[k] = (edges, tv2)
        tvs.append(tv2)
        if abs(1 / (tv2 * F_TARGET) - 1) > F_EVENT_TOL:
            raise BenchError(f"seed {k}: the event run's clock ran at {1e-9 / tv2:.4f} GHz")
        tgt = {("rp", j): pairs[j][0] for j in range(ni)} | {("pr", j): pairs[j][1] for j in range(ni)}
        miss = [(x["dir"], ((x["phase"] - tgt[(x["dir"], x["copy"])] + tv / 2) % tv) - tv / 2) for x in e]
        err = max(abs(m) for _, m in miss)
        for d in ("rp", "pr"):
            md = [m for dd, m in miss if dd == d]
            drift[d] += sum(md) / len(md)
        for x in e:
            x["frac"], x["req_frac"] = x["phase"] / tv2, x["req_phase"] / tv2
        duties[k] = duty(pl, tv2)
        ev += e
        mk = narrowest(pl, rn)
        all_p.append((mk, f"seed{k}"))
        n_runt += len(rn)
        print(f"seed{k}_f_vco_ghz = {1e-9 / tv2:.4f}")
        print(f"seed{k}_min_pulse_ps = {mk * 1e12:.2f}")
        print(f"seed{k}_duty_pct = {duties[k]:.2f}")
        print(f"# seed {k}: {len(e)} events, phases (ps) " + ", ".join(f"{x['dir']} {x['phase'] * 1e12:.1f}" for x in e)
              + f"; largest miss of the target phase {err * 1e12:.2f} ps; clock line residual {res * 1e12:.2f} ps;"
              f" cpu {cpu_min():.2f} min", flush=True)
    # 2. refine at the seed of the narrowest pulse: 2 ps steps around each direction's narrowest phase, timed from
    #    that seed's own event-run edges; the same run fills any gap of the union wider than 9 ps
    worst = {d: min((x for x in ev if x["dir"] == d), key=lambda x: x["min"]) for d in ("rp", "pr")}
    w_all = min(worst.values(), key=lambda x: x["min"])
    s = w_all["seed"]
    edges, tv = clocks[s]
    # mismatch moves each seed's VCO off 4.0 GHz, so phases are joined as fractions of each seed's own period and
    # gaps are stated in ps of the longest period of all seeds (the conservative reading)
    tv_max = max(tvs)
    want = {}
    for d in ("rp", "pr"):
        want[d] = [(worst[d]["frac"] * tv + dp) % tv for dp in REF_STEPS[:args.refine]]
        p = sorted(x["frac"] for x in ev if x["dir"] == d)
        for lo, hi in zip(p, p[1:] + [p[0] + 1]):
            if (hi - lo) * tv_max > max(9e-12, 1.2 * tv_max / ngrid):
                n = math.ceil((hi - lo) * tv_max / max(FILL_STEP, tv_max / ngrid))
                want[d] += [((lo + (hi - lo) * i / n) % 1) * tv for i in range(1, n)]
    n = max(len(want["rp"]), len(want["pr"]))
    pairs = [(want["rp"][i % len(want["rp"])], want["pr"][i % len(want["pr"])]) for i in range(n)]
    print(f"# refine at seed {s}: narrowest {w_all['dir']} {w_all['min'] * 1e12:.2f} ps at phase "
          f"{w_all['phase'] * 1e12:.1f} ps; {n} copies (2 ps steps and fills) in {math.ceil(n / MAX_LAST)} runs",
          flush=True)
    for c in range(0, n, MAX_LAST):
        _, _, e, pl, rn = run_pairs(f"refine_seed{s}_{c // MAX_LAST}", cfgs[s], edges, tv, pairs[c:c + MAX_LAST], s)
        for x in e:
            x["frac"], x["req_frac"] = x["phase"] / tv, x["req_phase"] / tv
        ev += e
        all_p.append((narrowest(pl, rn), f"refine_seed{s}"))
        n_runt += len(rn)
        print(f"# refine phases (ps) " + ", ".join(f"{x['dir']} {x['phase'] * 1e12:.1f}: {x['min'] * 1e12:.2f}"
                                                   for x in e), flush=True)
    # figures over the union
    ph = {d: [x["frac"] * tv_max for x in ev if x["dir"] == d] for d in ("rp", "pr")}
    rph = {d: [x["req_frac"] * tv_max for x in ev if x["dir"] == d] for d in ("rp", "pr")}
    worst = {d: min((x for x in ev if x["dir"] == d), key=lambda x: x["min"]) for d in ("rp", "pr")}
    for d, nm in (("rp", "ref_to_pll"), ("pr", "pll_to_ref")):
        print(f"min_pulse_{nm}_ps = {worst[d]['min'] * 1e12:.2f}")
        print(f"worst_phase_{nm}_ps = {worst[d]['phase'] * 1e12:.2f}")
        print(f"worst_seed_{nm} = {worst[d]['seed']}")
        print(f"events_{nm} = {len(ph[d])}")
        print(f"phase_step_{nm}_ps = {gap(ph[d], tv_max) * 1e12:.2f}")
        print(f"req_phase_step_{nm}_ps = {gap(rph[d], tv_max) * 1e12:.2f}")
    phase_step = max(gap(ph["rp"], tv_max), gap(ph["pr"], tv_max))
    req_step = max(gap(rph["rp"], tv_max), gap(rph["pr"], tv_max))
    print(f"f_vco_range_ghz = {1e-9 / tv_max:.4f} .. {1e-9 / min(tvs):.4f}")
    print(f"events_per_direction = {min(len(ph['rp']), len(ph['pr']))}")
    print(f"phase_step_ps = {phase_step * 1e12:.2f}")
    print(f"req_phase_step_ps = {req_step * 1e12:.2f}")
    dw = furthest_from_half(list(duties.values()))
    print(f"duty_pct = {dw:.2f}")
    print(f"duty_range_pct = {min(duties.values()):.2f} .. {max(duties.values()):.2f}")
    print(f"runt_count = {n_runt}")
    mp = min(all_p)
    print(f"min_pulse_ps = {mp[0] * 1e12:.2f}")
    print(f"min_pulse_run = {mp[1]}")
    print(f"cpu_min = {cpu_min():.2f}")
    print(f"# wall {time.time() - t_wall:.0f} s")
    # a cut sweep (fewer seeds or copies) is judged on its own grid and says so
    limit = max(STEP_LIMIT, 1.3 * tv_max / ngrid)
    print(f"full_sweep = {1 if max(phase_step, req_step) <= STEP_LIMIT else 0}")
    if phase_step > limit or req_step > limit:
        print(f"FAIL: the union of phases left a gap of {max(phase_step, req_step) * 1e12:.2f} ps "
              f"(limit {limit * 1e12:.2f} ps)")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, BenchError) as e:
        print(f"FAIL: {e}")
        sys.exit(2)
