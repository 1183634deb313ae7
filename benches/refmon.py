#!/usr/bin/env python3
"""refmon bench (design review F5, F6): missing-edge monitor with a jittered, stopping reference.

One transient a run: ref at 250 MHz with +-20 ps of seeded edge jitter (a PWL drawn from random.Random(seed), uniform
in +-20 ps on every edge; never trnoise) runs 12 cycles, stops LOW for 8 ns, runs again 12 cycles, stops HIGH for
8 ns, and runs 2 more cycles. ref_ok must stay high while ref runs, fall within 1.3 Tref = 5.2 ns of the last edge in
both stops, and rise again at the first edge of the returning reference.

Figures (corner from $CORNER, or --corners):
  refok_fall_low_ns, refok_fall_high_ns   last edge to ref_ok falling, ref stopped low / high (limit <= 5.2 ns)
  refok_fall_max_ns                       the larger of the two, over nominal and the mismatch seeds
  refok_fall_min_ns                       the smaller (how much margin there is against a running reference)
  refok_min_running_v                     lowest ref_ok while ref runs (after the first 3 cycles, and from 1 ns
                                          after a returning edge); must stay > vdd/2
  refok_rise_ps                           first returning edge to ref_ok rising (largest of the two returns)
Exit 1 when a simulation fails, 2 when a limit is missed.
usage: benches/refmon.py [--corners tt,ss,...] [--seeds 8]
"""
import argparse
import math
import os
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

TREF = 4e-9
TEDGE = 15e-12
JIT = 20e-12
LIMIT_NS = 1.3 * TREF * 1e9


def rundir(name):
    base = Path(os.environ.get("SIGNOFF_DIR") or ps.ROOT / "build/work/pfd" / ps.corner_name())
    d = base / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def stimulus(seed):
    """Edge list (time, level) and the marks: (run windows, last edges, stop windows, first returning edges)."""
    rnd = random.Random(1000 + seed)
    edges, t = [], 1e-9
    runs, lasts, firsts = [], [], []
    level = 0

    def run(ncyc):
        nonlocal t, level
        start = t
        for _ in range(2 * ncyc):
            level ^= 1
            edges.append((t + rnd.uniform(-JIT, JIT), level))
            t += TREF / 2
        runs.append((start, edges[-1][0]))
        lasts.append(edges[-1][0])

    run(12)                     # ends on a falling edge: ref stops low
    t += 8e-9
    firsts.append(t)
    run(12)
    level ^= 1                  # one more edge: ref stops high
    edges.append((t + rnd.uniform(-JIT, JIT), level))
    lasts[-1] = edges[-1][0]
    t += 8e-9
    firsts.append(t)
    run(2)
    firsts = [next(e for e, _ in edges if e > f - 2 * JIT) for f in firsts]
    return edges, runs, lasts[:2], firsts, t + 1e-9


def pwl(edges):
    pts, lv = ["0 0"], 0
    for te, new in edges:
        a, b = ("0", "{vdd}") if new else ("{vdd}", "0")
        pts += [f"{te - TEDGE / 2:.6e} {a}", f"{te + TEDGE / 2:.6e} {b}"]
        lv = new
    return "pwl(" + " ".join(pts) + ")"


def one(includes, d, seed):
    edges, runs, lasts, firsts, tstop = stimulus(seed)
    meas = []
    for k, (a, b) in enumerate(runs):
        # the first cycles charge the timers from the start; after a stop, ref_ok rises within refok_rise_ps
        # of the first edge (reported), so a returning run is checked from 1 ns after that edge
        a = a + 3 * TREF if k == 0 else a + 1e-9
        meas.append(f"meas tran okrun{k} min v(ref_ok) from={a:.6e} to={b:.6e}")
    meas.append(f"meas tran tfl when v(ref_ok)='vdd/2' fall=1 from={lasts[0]:.6e}")
    meas.append(f"meas tran tfh when v(ref_ok)='vdd/2' fall=1 from={lasts[1]:.6e}")
    for k, f in enumerate(firsts):
        meas.append(f"meas tran tr{k} when v(ref_ok)='vdd/2' rise=1 from={f - TEDGE:.6e}")
    deck = includes + f"""
Vdd vdd 0 {{vdd}}
* the ideal source through 1 kOhm (an ideal source straight on an ASAP7 gate stalls trap here)
Vref refs 0 {pwl(edges)}
Rref refs ref 1k
Xrm ref ref_ok vdd 0 refmon
* the load of ref_ok: the PFD's rst gate and the logic's synchroniser, about two 2-fin gates
Np1 y1 ref_ok vdd vdd pmos_lvt l=21n nfin=4
Nn1 y1 ref_ok 0 0 nmos_lvt l=21n nfin=4
.control
tran 1p {tstop:.6e} uic
{chr(10).join(meas)}
.endc
.end
"""
    r = ps.run(deck, d, "refmon")
    return stop_figures(r, len(runs), lasts, firsts), ps.vdd()


def stop_figures(r, nruns, lasts, firsts):
    """Fall delays after the last edge of each stop (ns), the slower return (ps) and the lowest running ref_ok."""
    if not lasts[0] <= r["tfl"] <= firsts[0] or not lasts[1] <= r["tfh"] <= firsts[1]:
        raise ps.SimError("ref_ok did not fall during a stop")
    fig = {"fall_low": (r["tfl"] - lasts[0]) * 1e9, "fall_high": (r["tfh"] - lasts[1]) * 1e9,
           "rise": max(r["tr0"] - firsts[0], r["tr1"] - firsts[1]) * 1e12,
           "okrun": min(r[f"okrun{k}"] for k in range(nruns))}
    if not all(math.isfinite(x) for x in [r["tr0"], r["tr1"]] + [r[f"okrun{k}"] for k in range(nruns)]):
        raise ps.SimError(f"a refmon measure is not a number: {r}")
    return fig


def corner_figures(allf):
    """Figures over the nominal run (first entry) and the seeds: the fall delays' extremes, the lowest running level
    and the slowest return."""
    if not allf:
        raise ps.SimError("no refmon run to report")
    falls = [x for f in allf for x in (f["fall_low"], f["fall_high"])]
    return {"refok_fall_low_ns": allf[0]["fall_low"], "refok_fall_high_ns": allf[0]["fall_high"],
            "refok_fall_max_ns": max(falls), "refok_fall_min_ns": min(falls),
            "refok_min_running_v": min(f["okrun"] for f in allf),
            "refok_rise_ps": max(f["rise"] for f in allf)}


def corner_met(fig, vdd):
    return fig["refok_fall_max_ns"] <= LIMIT_NS and fig["refok_min_running_v"] > vdd / 2


def one_corner(nseeds):
    c = ps.corner_name()
    d = rundir("refmon")
    nom, v = one(ps.header() + ps.netlist_includes(), d, 0)
    allf = [nom]
    for seed in range(1, nseeds + 1):
        ds = rundir(f"refmon/seed{seed}")
        f, _ = one(ps.header_noseed() + ps.mismatched_includes(ds, seed), ds, seed)
        print(f"* {c} seed {seed}: fall {f['fall_low']:.3f} / {f['fall_high']:.3f} ns, "
              f"running min {f['okrun']:.3f} V, rise {f['rise']:.1f} ps")
        allf.append(f)
    fig = corner_figures(allf)
    print(f"* refmon, corner {c}, nominal (jitter seed 0) and seeds 1-{nseeds} (jitter and sigma Vth = 8 mV)")
    for k, x in fig.items():
        print(f"{k} = {x:g}")
    return corner_met(fig, v)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default=None)
    ap.add_argument("--seeds", type=int, default=8)
    a = ap.parse_args()
    allok = True
    for c in (a.corners.split(",") if a.corners else [ps.corner_name()]):
        os.environ["CORNER"] = c
        try:
            ok = one_corner(a.seeds)
        except ps.SimError as e:
            print(f"refmon: corner {c}: {e}", file=sys.stderr)
            sys.exit(1)
        if not ok:
            print(f"refmon: corner {c}: ref_ok fell late (> {LIMIT_NS:g} ns) or while ref ran", file=sys.stderr)
            allok = False
    sys.exit(0 if allok else 2)


if __name__ == "__main__":
    main()
