#!/usr/bin/env python3
"""PLEAT bypass bench (signoff bench 'bypass'): narrowest output pulse across bypass switching at 4.0 GHz.

Deck: the VCO (blocks/levels/vco.spice, its leaves) at its 4.0 GHz codes for the corner -> bypass_mux -> outbuf
-> 20 fF, with the 250 MHz reference on ck_ref. sel is launched by the reference domain (30 ps after a ck_ref
rising edge, as the logic's flop would), so at the PLL side it has any phase to ck_pll. sel toggles every three
reference cycles: each half is one switching event, ref -> pll on the rise and pll -> ref on the fall.

Phase sweep (review case 3, issue 4): the reference edge that launches each event is placed so that the sel
edge lands at a chosen phase of the VCO cycle (phase = sel crossing - last ck_pll falling crossing, both at vdd/2).
The reference stays strictly periodic from the launching edge until the switch is done (so the PLL side's request
edge, which in ref -> pll follows the reference's falling edge, walks with sel); the phase is set by trimming the
one or two reference cycles in between, by at most half a VCO period. One transient holds many events; their
phases are measured from the waveform, not taken from the schedule:
  0. code search: band 0 and trim 100 upward until 4.0 GHz lies between vctrl 0.25 and 0.45 V, vctrl interpolated;
  1. a short run measures the VCO period and edge times with the same deck (no events), with one vctrl correction
     if the clock is more than 0.5 % off 4.0 GHz;
  2. sweep: one full VCO period in steps <= 9.5 ps, in both directions (NI mux copies may share the VCO);
  3. refine: the gaps left > 9.5 ps in the sel phase or in the phase of the PLL side's request edge are filled,
     and 1.5 ps steps are taken around each direction's narrowest pulse and around the first flop's decision
     point (the jump of the sel -> en_p latency);
  4. seeds 1-8 of sigma(Vth) = 8 mV (pleat_spice.mismatched_includes): one event each way at the nominal worst
     phases (timed from the nominal period; the phases reached are measured and printed).
Time step and solver options: the project's (pleat_spice.TMAX, pleat_spice.OPTIONS: chgtol = 1e-18 C, without
which ngspice 45 aborted on the mux at 2-5 ps steps; docs/failures.md).
Pulses are widths between vdd/2 crossings at the output pin; an excursion that leaves a rail band (20 %/80 % of
vdd) and returns without crossing the other counts as a runt, and its width counts as a pulse.

Prints: min_pulse_ps (everything), min_pulse_ref_to_pll_ps, min_pulse_pll_to_ref_ps (switching windows of the
nominal sweep), events_per_direction, phase_step_ps (largest gap of the sel phases over one period, both
directions), req_phase_step_ps (same for the PLL side's request edge), duty_pct, f_vco_ghz, i_mux_outbuf_ua,
runt_count, per-seed figures, cpu_min. Exits non-zero if a simulation fails, an event does not complete, or the
sweep does not cover a full VCO period in <= 10 ps steps.

usage: benches/bypass.py [--ideal-vco] [--skip-seeds]   (env CORNER, or SIGNOFF_* under signoff)
  --ideal-vco: an ideal 4.0 GHz clock with 15 ps edges stands in for the VCO; the output says so. Without it, a
               missing VCO fails the bench.
  --skip-seeds: leave out step 4; the bench then prints no min_pulse_ps and exits 3 (INCOMPLETE).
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

TR = 2e-9            # reference period, 250 MHz
M = 3                # reference cycles per half period of sel (one event per half)
FIXED = {"rp": 2, "pr": 1}   # reference cycles kept strictly periodic after a launching edge
T_R0 = 0.5e-9        # first reference rising edge
RST_CYC = 1          # rst_n released 30 ps after reference edge 1 (the ring starts within 3 ns)
FIRST_CYC = 3        # first event launched near reference edge 3 (the reference side is up at 3.5 ns)
T_SEL = 30e-12       # sel launched 30 ps after the reference edge (the logic's flop)
EDGE = 15e-12        # edges of the ideal sources (0 to 100 %)
D_SEL = T_SEL + EDGE / 2     # launching edge -> sel crossing at vdd/2
STEP_MAX = 9.5e-12   # sweep step target (limit 10 ps)
STEP_LIMIT = 10e-12
REF_STEP = 1.5e-12   # refinement step
REF_SPAN = 2         # refinement points each side
SEEDS = range(1, 9)
PRE_CYCLES = 40      # VCO cycles measured by the period run, after the start
NI = 1               # mux + outbuf copies sharing one VCO in the sweep (copies 1.. see ck through ideal unity
                     # buffers, so the VCO carries exactly one mux load); each copy has its own ck_ref and sel.
                     # 14 copies aborted at tt ('timestep too small', docs/failures.md): one copy until fixed
IRING = "20u"        # the ring's reference current (designer vco's value), ideal sink; vfix = vdd/2 ideal
VC_LEVELS = (0.25, 0.45)   # vctrl levels of a code-search run
VC_HOLD = 20         # VCO cycles a level (the last 12 measured)
NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")   # forced-latched start: p = vdd, n = 0
CLOAD = "20f"        # the output pin's load
# largest time step and solver options: the project's (pleat_spice.TMAX = 2 ps, OPTIONS with chgtol = 1e-18 C);
# without that chgtol ngspice aborted on the mux at 2-5 ps steps and this bench needed 1 ps (docs/failures.md)
TSTEP = getattr(ps, "TMAX", 1e-12)
SOLVER = getattr(ps, "OPTIONS", "")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- VCO ------------------------------------------
def vco_available():
    if os.environ.get("SIGNOFF_NETLIST"):
        return "ring_stage" in Path(os.environ["SIGNOFF_NETLIST"]).read_text() or (ps.ROOT / "blocks/levels/vco.spice").exists()
    return (ps.ROOT / "blocks/levels/vco.spice").exists()


def vco_lines(ideal, codes, vctrl):
    """The clock source on node ckp: an ideal 4.0 GHz clock or the VCO at its codes (band, trim) and vctrl."""
    if ideal:
        return [f"Vpll ckp 0 PULSE(0 {{vdd}} 0 {EDGE} {EDGE} {125e-12 - EDGE} 250p)  ; ideal 4.0 GHz clock, 15 ps edges"]
    band, trim = codes
    en = " ".join("vddv" if k <= band else "0" for k in range(1, 8))
    tr = " ".join("vddv" if trim >> b & 1 else "0" for b in (2, 1, 0))
    ic = " ".join(f"v(xvco.{n})={{vdd}}" if n[0] == "p" else f"v(xvco.{n})=0" for n in NODES)
    vc = f"Vctrl vctrl 0 {vctrl}" if isinstance(vctrl, (int, float)) else f"Vctrl vctrl 0 {vctrl}"
    return [f"* VCO: band {band}, trim {trim:03b}, shaped; ideal ring reference {IRING} and vfix = vdd/2",
            vc, "Vfix vfix 0 {vdd/2}", f"Iib ib 0 {IRING}",
            f"xvco vctrl vfix {en} vddv {tr} ib ckp ckpb vddv 0 vco",
            "Cpresc ckp 0 3f  ; the prescaler's input on ck (stand-in, as the bands bench)",
            "Cckb ckpb 0 3f   ; ckb carries the same load, as the bands bench",
            f".ic {ic}"]


# ---------------------------------------------------------------- deck -----------------------------------------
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


def deck(ideal, codes, vctrl, insts, t_stop, incl, hdr, win):
    """insts: one (rises, sel_times) a mux + outbuf copy; copy 0 sits on the VCO's ck, the others on ideal copies."""
    vdd = ps.vdd()
    rst_t = insts[0][0][RST_CYC] + T_SEL
    lines = ["* PLEAT bypass bench deck (generated by benches/bypass.py)", hdr, incl,
             f"* trap, at most {TSTEP * 1e12:g} ps a step ({250e-12 / TSTEP:.0f} a 4 GHz cycle), the project's solver options",
             ".option method=trap", SOLVER.strip(),
             "Vddv vddv 0 {vdd}  ; clock source supply",
             f"Vrst rstn 0 {step_pwl([rst_t], vdd, 0)}"]
    lines += vco_lines(ideal, codes, vctrl)
    probes = ["v(ckp)"]
    for i, (rises, sel_times) in enumerate(insts):
        ck = "ckp"
        if i:
            ck = f"ck{i}"
            lines.append(f"E{i} ck{i} 0 ckp 0 1  ; ideal copy of ck: no extra load on the VCO")
        lines += [f"Vddm{i} vddm{i} 0 {{vdd}}  ; mux + outbuf supply, copy {i}",
                  f"Vref{i} ckr{i} 0 {ref_pwl(rises, vdd)}",
                  f"Vsel{i} sel{i} 0 {step_pwl(sel_times, vdd, 0)}",
                  f"xmux{i} {ck} ckr{i} sel{i} rstn mo{i} ack{i} vddm{i} 0 bypass_mux",
                  f"xbuf{i} mo{i} out{i} vddm{i} 0 outbuf",
                  f"Cload{i} out{i} 0 {CLOAD}  ; output pin load"]
        probes += [f"v(out{i})", f"v(sel{i})", f"v(ack{i})", f"v(xmux{i}.req_p)", f"v(xmux{i}.en_p)"]
    # no operating point (uic): the VCO starts from its forced-latched state, as in the bands bench, and the mux
    # from all-low nets under rst_n (the operating point of the mux alone failed to converge at ff)
    uic = " 0 {:.4e} uic".format(TSTEP)
    lines += [".control", f"tran {TSTEP:.4e} {t_stop:.5e}{uic}", "wrdata wave.dat " + " ".join(probes)]
    if win:
        lines += [f"meas tran i_mux avg i(Vddm0) from={win[0]:.5e} to={win[1]:.5e}",
                  f"meas tran i_vco avg i(Vddv) from={win[0]:.5e} to={win[1]:.5e}"]
    lines += [".endc", ".end"]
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
def schedule(tv, tf0, events):
    """Reference rising edges and sel toggle times placing each event's sel crossing at its phase.
    events: list of (direction, phase), alternating 'rp', 'pr', starting with 'rp'."""
    rises = [T_R0 + i * TR for i in range(RST_CYC + 1)]
    sel_times = []
    nominal = T_R0 + FIRST_CYC * TR
    fixed_after = RST_CYC
    for k, (dirn, ph) in enumerate(events):
        assert dirn == ("rp" if k % 2 == 0 else "pr")
        base = tf0 + ph - D_SEL
        a = base + round((nominal - base) / tv) * tv
        last = rises[-1]
        n = round((a - last) / TR)
        if n < 1 or abs((a - last) / n - TR) > 0.1 * TR:
            raise BenchError("schedule: a reference cycle would move by more than 10 %")
        rises += [last + (a - last) * (i + 1) / n for i in range(n)]
        sel_times.append(a + T_SEL)
        rises += [a + (i + 1) * TR for i in range(FIXED[dirn])]
        nominal = a + M * TR
    t_end = rises[-1]
    rises += [t_end + (i + 1) * TR for i in range(M)]
    return rises, sel_times, rises[-1] + 0.25 * TR


# ---------------------------------------------------------------- runs -----------------------------------------
def sim(name, cfg, insts, t_stop, seed, win=None, vctrl=None):
    d = ps.workdir(f"bypass/{name}")
    if seed is None:
        hdr, incl = ps.header(), ps.netlist_includes()
    else:
        hdr, incl = ps.header_noseed(), ps.mismatched_includes(d, seed)
    vc = cfg["vctrl"] if vctrl is None else vctrl
    meas = ps.run(deck(cfg["ideal"], cfg["codes"], vc, insts, t_stop, incl, hdr, win), d, name="bypass")
    t, cols = load_wave(d / "wave.dat")
    ck = cols[0]
    ws = [dict(zip(["out", "sel", "ack", "req", "enp"], cols[1 + 5 * i:6 + 5 * i])) for i in range(len(insts))]
    for w in ws:
        w["ckp"] = ck
    return meas, t, ws


def quiet_rises(t_stop):
    n = int((t_stop - T_R0) / TR) + 2
    return [T_R0 + i * TR for i in range(n)]


def clock_edges(t, ck, t_from):
    return [c[0] for c in crossings(t, ck, ps.vdd() / 2, -1) if c[0] > t_from]


def period_run(name, cfg, seed):
    """VCO period and a falling-edge time, from the same deck (one copy) without events."""
    t_stop = T_R0 + RST_CYC * TR + 3e-9 + PRE_CYCLES * 250e-12
    _, t, ws = sim(name, cfg, [(quiet_rises(t_stop), [])], t_stop, seed)
    fall = clock_edges(t, ws[0]["ckp"], T_R0 + RST_CYC * TR + 2e-9)
    if len(fall) < PRE_CYCLES // 2:
        raise BenchError(f"{name}: the clock at ck_pll ran only {len(fall)} cycles (does the VCO oscillate?)")
    fall = fall[-(PRE_CYCLES // 2 + 1):]
    tv = (fall[-1] - fall[0]) / (len(fall) - 1)
    return tv, fall[-1]


def find_codes(cfg):
    """Band and trim (trim from 100 up, band from 0 up) whose curve holds 4.0 GHz inside VC_LEVELS, and vctrl by
    interpolation; each try is one run with vctrl held at the levels in turn."""
    band, trim = 0, 4
    for _ in range(12):
        tl = VC_HOLD * 250e-12
        t0 = T_R0 + RST_CYC * TR + 3e-9
        pts, tb = [], [0.0]
        for i, v in enumerate(VC_LEVELS):
            a, b = t0 + i * tl, t0 + (i + 1) * tl
            pts += [(a + (2e-12 if i else 0.0), v), (b, v)]
            tb.append(b)
        pts[0] = (0.0, VC_LEVELS[0])
        t_stop = tb[-1]
        c = dict(cfg, codes=(band, trim))
        _, t, ws = sim(f"codes_b{band}_t{trim}", c, [(quiet_rises(t_stop), [])], t_stop, None,
                       vctrl="PWL(" + " ".join(f"{x:.6e} {y}" for x, y in pts) + ")")
        fs = []
        for i in range(len(VC_LEVELS)):
            e = [x for x in clock_edges(t, ws[0]["ckp"], 0.0) if t0 + i * tl + (VC_HOLD - 12) * 250e-12 < x < t0 + (i + 1) * tl]
            if len(e) < 8:
                raise BenchError(f"codes_b{band}_t{trim}: the VCO did not run at vctrl {VC_LEVELS[i]} V")
            fs.append((len(e) - 1) / (e[-1] - e[0]))
        print(f"# band {band} trim {trim:03b}: f = " + ", ".join(f"{f / 1e9:.3f}" for f in fs) + " GHz at vctrl "
              + ", ".join(str(v) for v in VC_LEVELS))
        if fs[-1] < 4.0e9:
            if trim == 7:
                raise BenchError("4.0 GHz is out of reach: band 0 at the highest trim stays below it")
            trim += 1
            continue
        if fs[0] > 4.0e9:
            if band == 7:
                raise BenchError("4.0 GHz is below band 7 at this trim")
            band += 1
            continue
        for i in range(len(fs) - 1):
            if fs[i] <= 4.0e9 <= fs[i + 1]:
                vc = VC_LEVELS[i] + (4.0e9 - fs[i]) / (fs[i + 1] - fs[i]) * (VC_LEVELS[i + 1] - VC_LEVELS[i])
                return (band, trim), round(vc, 4), (fs[i + 1] - fs[i]) / (VC_LEVELS[i + 1] - VC_LEVELS[i])
        raise BenchError("the VCO's frequency does not rise with vctrl")
    raise BenchError("no codes found for 4.0 GHz")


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


def fill_points(evs, tv, key):
    """sel phases that split the gaps wider than STEP_MAX in the events' phase 'key' (sel or request phase;
    the request edge trails sel by a delay that moves by a few ps where the first flop's master opens)."""
    p = sorted((e[key], e["phase"]) for e in evs)
    out = []
    for (a, sa), (b, sb) in zip(p, p[1:] + [(p[0][0] + tv, p[0][1] + tv)]):
        n = math.ceil((b - a) / STEP_MAX)
        sb = sb if sb >= sa else sb + tv
        out += [(sa + (sb - sa) * i / n) % tv for i in range(1, n)]
    return out


def decision_phase(evs, tv):
    """The sel phase where the PLL side's first flop changes the cycle it decides in: the largest jump of the
    PLL side's latency (sel edge to en_p edge) between neighbouring phases."""
    p = sorted((e["phase"], e["lat"]) for e in evs)
    pairs = list(zip(p, p[1:] + [(p[0][0] + tv, p[0][1])]))
    (a, la), (b, lb) = max(pairs, key=lambda x: abs(x[1][1] - x[0][1]))
    return ((a + b) / 2) % tv


def split_events(rp, pr, ni):
    """Pair ref->pll and pll->ref phases into sel periods and deal them to ni copies."""
    n = max(len(rp), len(pr))
    rp = rp + [rp[-1]] * (n - len(rp))
    pr = pr + [pr[-1]] * (n - len(pr))
    per = [[] for _ in range(min(ni, n))]
    for k, (a, b) in enumerate(zip(rp, pr)):
        per[k % len(per)] += [("rp", a), ("pr", b)]
    return per


def multi(name, cfg, tv, tf0, per, seed=None, want_i=False):
    sch = [schedule(tv, tf0, evs) for evs in per]
    t_stop = max(x[2] for x in sch)
    insts = [(r, s) for r, s, _ in sch]
    win = None
    if want_i:
        s0 = sch[0][1][0]
        win = (s0 + 2.2 * TR, s0 + 2.2 * TR + 6 * tv)   # copy 0 on the PLL after its first ref -> pll event
    meas, t, ws = sim(name, cfg, insts, t_stop, seed, win)
    evs, pls, rns = [], [], []
    for i, (w, (r, s, _)) in enumerate(zip(ws, sch)):
        ev, pl, rn = analyse(f"{name}[{i}]", t, w, s, tv, r[RST_CYC] + T_SEL)
        evs += ev
        pls += pl
        rns += rn
    return meas, evs, pls, rns


def duty(pl, tv):
    hi = [p[1] for p in pl if p[2] == "H" and abs(p[1] - tv / 2) < tv / 4]
    lo = [p[1] for p in pl if p[2] == "L" and abs(p[1] - tv / 2) < tv / 4]
    if not hi or not lo:
        raise BenchError("no PLL pulses at the output to measure the duty")
    h, lw = sum(hi) / len(hi), sum(lo) / len(lo)
    return 100 * h / (h + lw), min(hi), min(lo)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ideal-vco", action="store_true", help="an ideal 4.0 GHz clock stands in for the VCO")
    ap.add_argument("--skip-seeds", action="store_true", help="leave out the mismatch seeds (the bench then ends "
                    "INCOMPLETE and exits non-zero)")
    args = ap.parse_args()
    t_wall = time.time()
    corner = ps.corner_name()
    vdd = ps.vdd()
    print(f"# bypass bench, corner {corner}")
    cfg = {"ideal": args.ideal_vco, "codes": None, "vctrl": None}
    if cfg["ideal"]:
        print("# NOTE: ck_pll is an IDEAL 4.0 GHz clock with 15 ps edges (--ideal-vco), not the transistor VCO")
    else:
        if not vco_available():
            raise BenchError("blocks/levels/vco.spice is missing: the bench needs the VCO (or --ideal-vco)")
        codes, vc, kv = find_codes(cfg)
        cfg.update(codes=codes, vctrl=vc)
    # 1. period run (and one vctrl correction towards 4.0 GHz for the VCO)
    tv, tf0 = period_run("period", cfg, None)
    if not cfg["ideal"] and abs(1 / tv - 4.0e9) > 0.02e9:
        cfg["vctrl"] = round(cfg["vctrl"] + (4.0e9 - 1 / tv) / kv, 4)
        tv, tf0 = period_run("period2", cfg, None)
    if not cfg["ideal"]:
        print(f"vco_band = {cfg['codes'][0]}")
        print(f"vco_trim = {cfg['codes'][1]}")
        print(f"vco_vctrl_v = {cfg['vctrl']}")
    print(f"f_vco_ghz = {1e-9 / tv:.4f}")
    # 2. sweep: one period and a step more, both directions, dealt over NI copies
    n = math.ceil(tv / STEP_MAX)
    step = tv / n
    rp = [i * step for i in range(n)]
    pr = [(i * step + tv / 2) % tv for i in range(n)]
    meas, ev, pl, rn = multi("sweep", cfg, tv, tf0, split_events(rp, pr, NI), want_i=True)
    dty, hmin, lmin = duty(pl, tv)
    if "i_mux" not in meas:
        raise BenchError("sweep: the supply current was not measured")
    i_mux = -meas["i_mux"]
    all_min = [p[1] for p in pl] + [r[1] for r in rn]
    n_runt = len(rn)
    # 3. refine: fill the gaps (sel and request phase), then REF_STEP steps around each direction's narrowest
    #    pulse (+-REF_SPAN) and around the first flop's decision point (+-REF_SPAN, and the point itself)
    extra = {}
    for d in ("rp", "pr"):
        ed = [e for e in ev if e["dir"] == d]
        worst = min(ed, key=lambda e: e["min"])["phase"]
        dec = decision_phase(ed, tv)
        extra[d] = (fill_points(ed, tv, "phase") + fill_points(ed, tv, "req_phase")
                    + [(worst + j * REF_STEP) % tv for j in range(-REF_SPAN, REF_SPAN + 1) if j]
                    + [(dec + j * REF_STEP) % tv for j in range(-REF_SPAN, REF_SPAN + 1)])
        print(f"# refine {d}: narrowest at {worst * 1e12:.1f} ps, decision at {dec * 1e12:.1f} ps, "
              f"{len(extra[d])} events")
    _, ev2, pl2, rn2 = multi("refine", cfg, tv, tf0, split_events(extra["rp"], extra["pr"], NI))
    ev += ev2
    all_min += [p[1] for p in pl2] + [r[1] for r in rn2]
    n_runt += len(rn2)
    ph = {d: [e["phase"] for e in ev if e["dir"] == d] for d in ("rp", "pr")}
    rph = {d: [e["req_phase"] for e in ev if e["dir"] == d] for d in ("rp", "pr")}
    worst_ev = {d: min((e for e in ev if e["dir"] == d), key=lambda e: e["min"]) for d in ("rp", "pr")}
    phase_step = max(gap(ph["rp"], tv), gap(ph["pr"], tv))
    req_step = max(gap(rph["rp"], tv), gap(rph["pr"], tv))
    for d, nm in (("rp", "ref_to_pll"), ("pr", "pll_to_ref")):
        print(f"min_pulse_{nm}_ps = {worst_ev[d]['min'] * 1e12:.2f}")
        print(f"worst_phase_{nm}_ps = {worst_ev[d]['phase'] * 1e12:.2f}")
    print(f"events_per_direction = {min(len(ph['rp']), len(ph['pr']))}")
    print(f"phase_step_ps = {phase_step * 1e12:.2f}")
    print(f"req_phase_step_ps = {req_step * 1e12:.2f}")
    print(f"duty_pct = {dty:.2f}")
    print(f"min_high_steady_ps = {hmin * 1e12:.2f}")
    print(f"min_low_steady_ps = {lmin * 1e12:.2f}")
    print(f"i_mux_outbuf_ua = {i_mux * 1e6:.2f}")
    print(f"p_mux_outbuf_uw = {i_mux * vdd * 1e6:.2f}")
    if not cfg["ideal"] and "i_vco" in meas:
        print(f"i_vco_ua = {-meas['i_vco'] * 1e6:.2f}")
    nominal_min = min(all_min)
    print(f"min_pulse_nominal_ps = {nominal_min * 1e12:.2f}")
    # 4. seeds: one copy each, the nominal worst phase of each direction (timed from the nominal period; the
    #    phases reached are measured and printed)
    seed_min = []
    for s in ([] if args.skip_seeds else SEEDS):
        evs = [("rp", worst_ev["rp"]["phase"]), ("pr", worst_ev["pr"]["phase"])]
        _, ev3, pl3, rn3 = multi(f"seed{s}", cfg, tv, tf0, [evs], seed=s)
        d3, _, _ = duty(pl3, tv)
        m = min([p[1] for p in pl3] + [r[1] for r in rn3])
        n_runt += len(rn3)
        seed_min.append(m)
        print(f"seed{s}_min_pulse_ps = {m * 1e12:.2f}")
        print(f"seed{s}_duty_pct = {d3:.2f}")
        print(f"seed{s}_phases_ps = {ev3[0]['phase'] * 1e12:.1f}, {ev3[1]['phase'] * 1e12:.1f}")
    print(f"runt_count = {n_runt}")
    if args.skip_seeds:
        print("# INCOMPLETE: the mismatch seeds were not run (--skip-seeds): min_pulse_ps is not printed")
    else:
        print(f"min_pulse_ps = {min([nominal_min] + seed_min) * 1e12:.2f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(ru.ru_utime + ru.ru_stime) / 60:.2f}")
    print(f"# wall {time.time() - t_wall:.0f} s")
    if phase_step > STEP_LIMIT or req_step > STEP_LIMIT:
        print(f"FAIL: the phase sweep left a gap of {max(phase_step, req_step) * 1e12:.2f} ps (limit 10 ps)")
        return 1
    return 3 if args.skip_seeds else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, BenchError) as e:
        print(f"FAIL: {e}")
        sys.exit(2)
