#!/usr/bin/env python3
"""PLEAT bypass bench (signoff bench 'bypass'): narrowest output pulse across bypass switching at 4.0 GHz.

Deck: the VCO (blocks/levels/vco.spice, its leaves, the bias leaf for ib and vfix) at its 4.0 GHz setting for the
corner -> bypass_mux -> outbuf -> 20 fF, with the 250 MHz reference on ck_ref. sel is launched by the reference
domain (30 ps after a ck_ref rising edge, as the logic's flop would), so at the PLL side it has any phase to ck_pll.
Each mux copy makes one switching pair: ref -> pll (sel rises), then pll -> ref (sel falls) three reference cycles
later. The reference edge that launches an event is placed so that the sel edge lands at a chosen phase of the VCO
cycle (phase = sel crossing - last ck_pll falling crossing, both at vdd/2); the reference stays strictly periodic
from the launching edge until the switch is done, the one or two cycles before it are trimmed (by at most half a
VCO period). Phases are measured from the waveform, never taken from the schedule.

Steps (review case 3 of issue 4; architecture, bypass row):
  0. VCO setting: benches/lib/vco_tune.py, the logic's rules: Tuner.trim_rule(), then band_for(4.0 GHz) gives
     the band and vctrl, reused for every seed.
  1. seeds 1-8 of sigma(Vth) = 8 mV (pleat_spice.mismatched_includes, header_noseed), for each seed k:
     a. a short run of the same deck without events measures that seed's VCO period and edge times;
     b. the event run: NI mux + outbuf copies share the VCO (copy 0 on ck, the others through ideal unity buffers,
        so the VCO carries one mux load); copy j makes one pair at grid point (k-1) + 8 j in both directions, the
        grid being NGRID points over one VCO period (NGRID = 8 NI, 7.8 ps at 4 GHz); copies are staggered by
        whole VCO periods so that their source edges do not crowd one period (docs/failures.md).
     The union over the eight seeds then covers the period in both directions; its largest gap of measured phases
     (phase_step_ps, per direction, and the same for the PLL side's request edge) must be <= 10 ps.
  2. refine: one run at the seed of the narrowest pulse, 2 ps steps (+-2, +-4 ps) around it in its direction (and
     around the other direction's narrowest phase in the other), timed from that seed's own event-run edges.
Time step and solver options: the project's (pleat_spice.TMAX = 2 ps, pleat_spice.OPTIONS).
Pulses are widths between vdd/2 crossings at the output pin after reset; an excursion that leaves a rail band
(20 %/80 % of vdd) and returns without crossing the other counts as a runt, and its width counts as a pulse.

Prints: min_pulse_ps (everything), min_pulse_ref_to_pll_ps, min_pulse_pll_to_ref_ps (switching windows),
events_per_direction (union), phase_step_ps and req_phase_step_ps (phases joined as fractions of each seed's own
period, gaps in ps of the longest period: mismatch moves the VCO off 4.0 GHz), duty_pct (furthest from 50),
per-seed figures, runt_count, cpu_min. Exits non-zero if a simulation fails, an event does not complete, or the
union does not cover a full VCO period in <= 10 ps steps in each direction.

usage: benches/bypass.py   (env CORNER, or SIGNOFF_* under signoff)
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

TR = 2e-9            # reference period, 250 MHz
M = 3                # reference cycles from the ref -> pll launch to the pll -> ref launch
FIXED = {"rp": 2, "pr": 1}   # reference cycles kept strictly periodic after a launching edge
END_RP = 2.25        # reference cycles simulated after the ref -> pll launch (en_p <= 1.8, then PLL pulses)
T_R0 = 0.5e-9        # first reference rising edge
RST_CYC = 0          # rst_n released 30 ps after reference edge 0, sel already high: the PLL side is up at ~1 ns
FIRST_CYC = 1        # first event (pll -> ref) launched near reference edge 1 (2.5 ns), ref -> pll 3 cycles later
T_SEL = 30e-12       # sel launched 30 ps after the reference edge (the logic's flop)
EDGE = 15e-12        # edges of the ideal sources (0 to 100 %)
D_SEL = T_SEL + EDGE / 2     # launching edge -> sel crossing at vdd/2
NI = 4               # mux + outbuf copies a run (one pair each)
NSEED = 8
SEEDS = range(1, NSEED + 1)
NGRID = NSEED * NI   # phase grid over one VCO period: 32 points, 7.8 ps at 4 GHz
STEP_LIMIT = 10e-12
STAGGER = 1          # VCO periods between neighbouring copies' events (and their references)
REF_STEPS = (-4e-12, -2e-12, 2e-12, 4e-12)   # refinement around the narrowest pulse
PRE_T0, PRE_STOP = 1.0e-9, 3.2e-9            # the period run: edges from 1 ns (ring started) to 3.2 ns
MAX_LAST = 8         # copies in the last run at most
FILL_STEP = 7.5e-12  # the last run also fills any gap of the union wider than 9 ps, at this step
CLOAD = "20f"        # the output pin's load
F_TARGET = 4.0e9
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
    # started at 0 V: 3 % fast, drifting for nanoseconds; docs/failures.md)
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
                continue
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


def run_pairs(name, cfg, edges, tv, pairs, seed):
    """pairs: one (rp phase, pr phase) a copy; each copy switches pll -> ref first (it starts on the PLL: sel is
    high at reset release), then ref -> pll. Returns the events (with their copy) and all output pulses/runts."""
    sch = [schedule(edges, [("pr", b), ("rp", a)], (j % NI) * STAGGER * tv) for j, (a, b) in enumerate(pairs)]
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


def cpu_min():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru.ru_utime + ru.ru_stime) / 60


def main():
    t_wall = time.time()
    corner = ps.corner_name()
    print(f"# bypass bench, corner {corner}")
    if not (ps.ROOT / "blocks/levels/vco.spice").exists() and not os.environ.get("SIGNOFF_NETLIST"):
        raise BenchError("blocks/levels/vco.spice is missing: the bench needs the VCO")
    # 0. the VCO's 4.0 GHz setting by the logic's rules (nominal devices)
    tun = vco_tune.Tuner(ps.workdir("bypass/tune"), ps.header(), ps.netlist_includes(), ps.vdd())
    trim = tun.trim_rule()
    band, vc = tun.band_for(F_TARGET)
    cfg = {"codes": (band, trim), "vctrl": round(float(vc), 4)}
    print(f"vco_band = {band}")
    print(f"vco_trim = {trim}")
    print(f"vco_vctrl_v = {cfg['vctrl']}")
    print(f"# tuning: {tun.runs} runs, cpu {cpu_min():.2f} min")
    ev, all_p, n_runt, duties, clocks, tvs = [], [], 0, {}, {}, []
    drift = {"rp": 0.0, "pr": 0.0}
    # 1. seeds: period run (same deck, no events), then the event run (copy j at grid point (k-1) + 8 j)
    for k in SEEDS:
        quiet = [T_R0 + i * TR for i in range(int(PRE_STOP / TR) + 2)]
        t, ws = sim(f"seed{k}_period", cfg, [(quiet, [])] * NI, PRE_STOP, k)
        tv, tf0, _ = fit_clock(f"seed{k}_period", t, ws[0]["ckp"], PRE_T0, PRE_STOP)
        pairs = [(((k - 1) + NSEED * j) * tv / NGRID,) * 2 for j in range(NI)]
        # the line through the period run's edges misses later edges by a drift (the bias and the bank's plates
        # settle) that is nearly the same for every seed: aim by the previous seed's mean miss in each direction
        aim = [((a - drift["rp"]) % tv, (b - drift["pr"]) % tv) for a, b in pairs]
        t, ws, e, pl, rn = run_pairs(f"seed{k}", cfg, line_edges(tv, tf0, 40e-9), tv, aim, k)
        edges = clock_falls(t, ws[0]["ckp"])
        tv2, _, res = fit_clock(f"seed{k}", t, ws[0]["ckp"], PRE_T0, t[-1])
        clocks[k] = (edges, tv2)
        tvs.append(tv2)
        tgt = {("rp", j): pairs[j][0] for j in range(NI)} | {("pr", j): pairs[j][1] for j in range(NI)}
        miss = [(x["dir"], ((x["phase"] - tgt[(x["dir"], x["copy"])] + tv / 2) % tv) - tv / 2) for x in e]
        err = max(abs(m) for _, m in miss)
        for d in ("rp", "pr"):
            md = [m for dd, m in miss if dd == d]
            drift[d] += sum(md) / len(md)
        for x in e:
            x["frac"], x["req_frac"] = x["phase"] / tv2, x["req_phase"] / tv2
        duties[k] = duty(pl, tv2)
        ev += e
        mk = min([p[1] for p in pl] + [r[1] for r in rn])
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
        want[d] = [(worst[d]["frac"] * tv + dp) % tv for dp in REF_STEPS]
        p = sorted(x["frac"] for x in ev if x["dir"] == d)
        for lo, hi in zip(p, p[1:] + [p[0] + 1]):
            if (hi - lo) * tv_max > 9e-12:
                n = math.ceil((hi - lo) * tv_max / FILL_STEP)
                want[d] += [((lo + (hi - lo) * i / n) % 1) * tv for i in range(1, n)]
    n = max(len(want["rp"]), len(want["pr"]))
    if n > MAX_LAST:
        raise BenchError(f"the union left {n - len(REF_STEPS)} gaps to fill, more than the last run holds")
    pairs = [(want["rp"][i % len(want["rp"])], want["pr"][i % len(want["pr"])]) for i in range(n)]
    print(f"# refine at seed {s}: narrowest {w_all['dir']} {w_all['min'] * 1e12:.2f} ps at phase "
          f"{w_all['phase'] * 1e12:.1f} ps; {n} copies (2 ps steps and fills)", flush=True)
    _, _, e, pl, rn = run_pairs(f"refine_seed{s}", cfg, edges, tv, pairs, s)
    for x in e:
        x["frac"], x["req_frac"] = x["phase"] / tv, x["req_phase"] / tv
    ev += e
    all_p.append((min([p[1] for p in pl] + [r[1] for r in rn]), f"refine_seed{s}"))
    n_runt += len(rn)
    print(f"# refine phases (ps) " + ", ".join(f"{x['dir']} {x['phase'] * 1e12:.1f}: {x['min'] * 1e12:.2f}" for x in e))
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
    dw = max(duties.values(), key=lambda x: abs(x - 50))
    print(f"duty_pct = {dw:.2f}")
    print(f"duty_range_pct = {min(duties.values()):.2f} .. {max(duties.values()):.2f}")
    print(f"runt_count = {n_runt}")
    mp = min(all_p)
    print(f"min_pulse_ps = {mp[0] * 1e12:.2f}")
    print(f"min_pulse_run = {mp[1]}")
    print(f"cpu_min = {cpu_min():.2f}")
    print(f"# wall {time.time() - t_wall:.0f} s")
    if phase_step > STEP_LIMIT or req_step > STEP_LIMIT:
        print(f"FAIL: the union of phases left a gap of {max(phase_step, req_step) * 1e12:.2f} ps (limit 10 ps)")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, BenchError) as e:
        print(f"FAIL: {e}")
        sys.exit(2)
