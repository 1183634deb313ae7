#!/usr/bin/env python3
"""pfd + lockwin bench (design review F4): the lock window as phase error, and its share at a frequency offset.

One transient a run: ref at 250 MHz and fb with one skew a cycle, skew = t_fb - t_ref swept -150 to +150 ps in 2 ps
steps (151 cycles); inwin and side are read at the end of each cycle (they change at ref's fall). A second transient
runs fb 4% slow and then 4% fast (50 cycles each) and counts the cycles with inwin = 1. Each of up, upb, dn, dnb
drives a 4-fin inverter standing in for the pump's switch gates.

Figures (skews in ps; window_lo_ps is the negative-skew edge as a magnitude of phase error):
  window_lo_ps, window_hi_ps    the edges at nominal (no mismatch)
  window_lo_min_ps ... hi_max   over nominal and seeds 1-8 of sigma Vth = 8 mV
  side_errors                   wide cycles (inwin = 0) whose side is wrong (side = 1: up led, fb late)
  side_deadband_ps              largest |skew| at which side is wrong (it keeps its last value near zero skew)
  offset_inwin_pct              share of cycles with inwin = 1 at +-4% frequency offset (nominal)
The limits: every edge within 56 to 104 ps. The bench exits 1 when a simulation fails and 2 when a limit is missed.
usage: benches/pfd_lockwin.py [--corners tt,ss,...] [--seeds 8] [--seed-span 0] [--no-offset]
  (default: $CORNER or tt; seeds 1-8, each over the full sweep; the offset run at nominal)
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

TREF = 4e-9
T0 = 5e-9            # first counted ref rising edge; settling cycles come first
TEDGE = 15e-12       # 0-100% edge time of the ideal ref and fb sources
SKEWS = [s * 1e-12 for s in range(-150, 151, 2)]
LIM_LO, LIM_HI = 56.0, 104.0
TSTEP = "1p"         # also the largest step: ASAP7 here stalls (timestep too small) with steps above ~1.5 ps
TSW = 0.6e-9         # sweep cycle: every cycle ends (reset, latch, clear) within 0.3 ns, so cycles are independent


def rundir(name):
    base = Path(os.environ.get("SIGNOFF_DIR") or ps.ROOT / "build/work/pfd" / ps.corner_name())
    d = base / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def pwl(edges):
    """PWL text from a list of (t_rise, t_fall) pairs, 50% points at those times."""
    pts = ["0 0"]
    for tr, tf in edges:
        pts += [f"{tr - TEDGE / 2:.5e} 0", f"{tr + TEDGE / 2:.5e} {{vdd}}",
                f"{tf - TEDGE / 2:.5e} {{vdd}}", f"{tf + TEDGE / 2:.5e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def deck(includes, ref_edges, fb_edges, tstop, samples):
    meas = "\n".join(f"meas tran iw{k} find v(inwin) at={t:.5e}\nmeas tran sd{k} find v(side) at={t:.5e}"
                     for k, t in enumerate(samples))
    return includes + f"""
* pump switch gate stand-in
.subckt pfdld a vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=4
Nn y a vss vss nmos_lvt l=21n nfin=4
.ends
Vdd vdd 0 {{vdd}}
Vrst rst 0 {{vdd}}
* ideal sources through 1 kOhm: an ideal source straight on an ASAP7 gate stalls trap (timestep too small)
Vref refs 0 {pwl(ref_edges)}
Vfb fbs 0 {pwl(fb_edges)}
Rref refs ref 1k
Rfb fbs fb 1k
* trap at 1 ps steps from uic (the latches' operating point needs source stepping); settling cycles come first
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xlw up dn ref inwin side vdd 0 lockwin
Xl1 up vdd 0 pfdld
Xl2 upb vdd 0 pfdld
Xl3 dn vdd 0 pfdld
Xl4 dnb vdd 0 pfdld
.control
tran {TSTEP} {tstop:.5e} uic
{meas}
.endc
.end
"""


def read_bits(r, n, v):
    iw, sd = [], []
    for k in range(n):
        a, b = r[f"iw{k}"], r[f"sd{k}"]
        for val in (a, b):
            if not (val <= 0.1 * v or val >= 0.9 * v):
                raise ps.SimError(f"cycle {k}: inwin/side not at a logic level ({val:.3f} V)")
        iw.append(a > v / 2)
        sd.append(b > v / 2)
    return iw, sd


def sweep(includes, d, skews=None):
    skews = SKEWS if skews is None else skews
    ref = [(T0 + (k - 2) * TSW, T0 + (k - 2) * TSW + TSW / 2) for k in range(len(skews) + 3)]
    fb = []
    for k, (tr, tf) in enumerate(ref):
        s = skews[k - 2] if 2 <= k < len(skews) + 2 else 0.0
        fb.append((tr + s, tf + s))
    samples = [T0 + k * TSW + 0.95 * TSW for k in range(len(skews))]
    r = ps.run(deck(includes, ref, fb, samples[-1] + 50e-12, samples), d, "sweep")
    iw, sd = read_bits(r, len(skews), ps.vdd())
    return iw, sd


def sweep_near(includes, d, lo, hi, span):
    """A seed's sweep in 2 ps steps over the nominal edges +-span ps and zero skew. It fails unless inwin is 0 at the
    outer end and 1 at the inner end of each span, so each edge lies inside its span; the skews between the spans
    and zero are then inside the window (inwin = 1) and those beyond them outside (inwin = 0), side = the sign."""
    cl, ch = 2 * round(lo / 2), 2 * round(hi / 2)
    sk = sorted(set(list(range(-cl - span, -cl + span + 1, 2)) + [0] + list(range(ch - span, ch + span + 1, 2))))
    iw, sd = sweep(includes, d, [x * 1e-12 for x in sk])
    neg = [w for x, w in zip(sk, iw) if x < 0]
    pos = [w for x, w in zip(sk, iw) if x > 0]
    if not (iw[sk.index(0)] and not neg[0] and neg[-1] and pos[0] and not pos[-1]):
        raise ps.SimError(f"a seed's window edge lies outside the nominal edges +-{span} ps: "
                          f"rerun with --seed-span 0")
    got = dict(zip(sk, zip(iw, sd)))
    full_iw, full_sd = [], []
    for x in range(-150, 151, 2):
        if x in got:
            w, v = got[x]
        else:
            w, v = (-x < cl - span) if x < 0 else (x < ch - span), x > 0
        full_iw.append(w)
        full_sd.append(v)
    return full_iw, full_sd


def edges(iw, sd):
    """Window edges from the sweep: exactly one 0->1 step on the negative side and one 1->0 on the positive side."""
    ps_ = [round(s * 1e12) for s in SKEWS]
    if len(iw) != len(ps_) or len(sd) != len(ps_):
        raise ps.SimError(f"{len(iw)} inwin and {len(sd)} side samples for a sweep of {len(ps_)} skews")
    zero = ps_.index(0)
    if not iw[zero]:
        raise ps.SimError("inwin = 0 at zero skew")
    neg = iw[:zero + 1]            # -150 .. 0
    pos = iw[zero:]                # 0 .. +150
    if neg[0] or pos[-1]:
        raise ps.SimError("inwin = 1 at a 150 ps skew: the window has no edge in the sweep")
    kn = [i for i in range(1, len(neg)) if neg[i] != neg[i - 1]]
    kp = [i for i in range(1, len(pos)) if pos[i] != pos[i - 1]]
    if len(kn) != 1 or len(kp) != 1:
        raise ps.SimError(f"inwin is not one window: changes at {[ps_[i] for i in kn]} and "
                          f"{[ps_[zero + i] for i in kp]} ps")
    lo = -(ps_[kn[0]] + ps_[kn[0] - 1]) / 2
    hi = (ps_[zero + kp[0]] + ps_[zero + kp[0] - 1]) / 2
    # side is read by the logic only on wide cycles (inwin = 0): errors are counted there; near zero skew the side
    # latch may keep its last value (a lead of a few ps does not flip it), reported as the dead band
    side_err = sum(1 for s, v, w in zip(ps_, sd, iw) if not w and v != (s > 0))
    wrong = [abs(s) for s, v in zip(ps_, sd) if s != 0 and v != (s > 0)]
    dead = max(wrong) if wrong else 0
    return lo, hi, side_err, dead


def offset(includes, d, ncyc=25):
    """fb 4% slow for ncyc ref cycles, then 4% fast for ncyc: the share of cycles with inwin = 1."""
    t0 = 2 * TREF + 1e-9
    ref = [(t0 + (k - 2) * TREF, t0 + (k - 2) * TREF + TREF / 2) for k in range(2 * ncyc + 4)]
    fb, t = [], t0 - 2 * TREF + 30e-12
    for k in range(2 * ncyc + 4):
        tf = TREF * (1.04 if k < ncyc + 2 else 1 / 1.04)
        fb.append((t, t + tf / 2))
        t += tf
    samples = [t0 + k * TREF + 0.95 * TREF for k in range(2 * ncyc)]
    r = ps.run(deck(includes, ref, fb, samples[-1] + 50e-12, samples), d, "offset")
    iw, _ = read_bits(r, len(samples), ps.vdd())
    return inwin_share(iw)


def inwin_share(iw):
    """Per cent of the cycles read with inwin = 1."""
    if not iw:
        raise ps.SimError("no cycles read in the offset run")
    return 100.0 * sum(iw) / len(iw)


def corner_figures(los, his, serrs, deads, off):
    """The nominal edges (first entry) and their spread over nominal and seeds; side errors summed over the runs."""
    if not (len(los) == len(his) == len(serrs) == len(deads) >= 1):
        raise ps.SimError("the nominal and seed runs did not each give both edges, side errors and a dead band")
    return {"window_lo_ps": los[0], "window_hi_ps": his[0],
            "window_lo_min_ps": min(los), "window_lo_max_ps": max(los),
            "window_hi_min_ps": min(his), "window_hi_max_ps": max(his),
            "side_errors": sum(serrs), "side_deadband_ps": max(deads), "offset_inwin_pct": off}


def limits_met(los, his, side_errors):
    """Every edge of every run within LIM_LO to LIM_HI ps, and no side error."""
    return all(LIM_LO <= v <= LIM_HI for v in los + his) and side_errors == 0


def one_corner(nseeds, span=0, do_offset=True):
    c = ps.corner_name()
    d = rundir("pfd_lockwin")
    lo, hi, serr, dead = edges(*sweep(ps.header() + ps.netlist_includes(), d))
    los, his, serrs, deads = [lo], [hi], [serr], [dead]
    for seed in range(1, nseeds + 1):
        ds = rundir(f"pfd_lockwin/seed{seed}")
        inc = ps.header_noseed() + ps.mismatched_includes(ds, seed)
        l, h, e, dd = edges(*(sweep_near(inc, ds, lo, hi, span) if span else sweep(inc, ds)))
        if span:
            dd = 0                       # a near-edge sweep does not sample small skews: no dead band from it
        print(f"* {c} seed {seed}: window -{l:g} to +{h:g} ps, side errors {e}, "
              + (f"side dead band {dd} ps" if not span else "side dead band not sampled"))
        los.append(l), his.append(h), serrs.append(e), deads.append(dd)
    off = offset(ps.header() + ps.netlist_includes(), d) if do_offset else float("nan")
    fig = corner_figures(los, his, serrs, deads, off)
    how = f"seeds over the nominal edges +-{span} ps" if span else "seeds over the full sweep"
    print(f"* pfd_lockwin, corner {c}, nominal (full sweep) and seeds 1-{nseeds} ({how}), sweep cycle {TSW * 1e9:g} ns")
    for k, v in fig.items():
        if v == v:                       # the offset run, when skipped, prints nothing
            print(f"{k} = {v:g}")
    ok = limits_met(los, his, fig["side_errors"])
    return ok, fig


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default=None, help="comma-separated corners (default: $CORNER or tt)")
    ap.add_argument("--seeds", type=int, default=8)
    ap.add_argument("--seed-span", type=int, default=0,
                    help="seeds sweep only the nominal edges +-SPAN ps (2 ps steps); 0: the full -150..150 sweep")
    ap.add_argument("--no-offset", action="store_true", help="skip the 4%% frequency-offset run")
    a = ap.parse_args()
    corners = a.corners.split(",") if a.corners else [ps.corner_name()]
    allok = True
    for c in corners:
        os.environ["CORNER"] = c
        try:
            ok, _ = one_corner(a.seeds, a.seed_span, not a.no_offset)
        except ps.SimError as e:
            print(f"pfd_lockwin: corner {c}: {e}", file=sys.stderr)
            sys.exit(1)
        if not ok:
            print(f"pfd_lockwin: corner {c}: a window edge lies outside {LIM_LO:g} to {LIM_HI:g} ps "
                  f"or side is wrong", file=sys.stderr)
            allok = False
    sys.exit(0 if allok else 2)


if __name__ == "__main__":
    main()
