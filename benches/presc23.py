#!/usr/bin/env python3
"""Prescaler bench: the highest clock at which presc23 divides correctly by 2 (mc low) and by 3 (mc high).

The prescaler is clocked by an ideal clock with a realistic edge (25 ps 0-100 %; a fifth of the period above 8 GHz,
where the figure is the toggle rate of the flops themselves) and loaded by the input charge of the swallow counter
(0.47 fF) and the frequency counter (0.50 fF). A frequency passes when, after 6 start-up cycles, the 8 following out
periods each hold exactly 2 (or 3) clock cycles. A grid from 1 GHz up in steps of x1.15 finds the first failure,
then bisection to 1 % (the grid ends at 150 GHz). Prints presc23_fmax_div2_ghz, presc23_fmax_div3_ghz, the corner's
requirement (1.2 x the VCO's highest) and presc23_failures (a grid point at or below the requirement that fails, or
an fmax below it). Exits non-zero on a failure or a failed simulation. Pre-layout: wires are the 0.15 fF {cwire}.
usage: CORNER=tt python3 benches/presc23.py
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

F_OVER = {"tt": 5.0e9, "ss": 4.2e9, "ff": 6.0e9, "ss_fastrc": 4.2e9, "ff_slowrc": 6.0e9}
START, JUDGE, STEPS = 6, 8, 50
FTOP = 150e9


def divides(f, mc, d):
    """True when the prescaler divides by 2 + mc at f; False when it miscounts or loses its output edges."""
    vdd = ps.vdd()
    T = 1.0 / f
    tr = min(25e-12, T / 5)
    n = 2 + mc
    k0 = START // n + 1
    meas = "\n".join(f"meas tran t{k} when v(out)={vdd / 2} rise={k}" for k in range(k0, k0 + JUDGE + 1))
    deck = ps.header() + ".option chgtol=1e-17\n" + ps.netlist_includes() + f"""
* presc23 at {f / 1e9:.3f} GHz, mc = {mc}
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vck ck 0 pulse(0 {vdd} 100p {tr:.4e} {tr:.4e} {T / 2 - tr:.6e} {T:.6e})
vmc mc 0 pwl(0 0 50p {mc * vdd})
xpre ck mc out vdd vss presc23
cload out 0 0.97f
.control
tran {T / STEPS:.4e} {100e-12 + (START + (JUDGE + 2) * n + 2) * T:.6e} 0 {T / STEPS:.4e}
{meas}
.endc
.end
"""
    try:
        r = ps.run(deck, d, "p")
    except ps.SimError as e:
        if "measure" in str(e) and "out of interval" in str(e):
            return False  # too few output edges: the prescaler stopped or divides by more
        raise
    return periods_hold([r[f"t{k}"] for k in range(k0, k0 + JUDGE + 1)], T, n)


def periods_hold(ts, period, ratio):
    """True when every interval between the output's rising edges ts holds ratio clock periods (within a quarter)."""
    if len(ts) < 2:
        raise ps.SimError(f"{len(ts)} output edges: at least two are needed to judge a period")
    if not all(math.isfinite(t) for t in ts):
        raise ps.SimError(f"an output edge time is not a number: {ts}")
    return all(abs((b - a) / period - ratio) < 0.25 for a, b in zip(ts, ts[1:]))


def misses(fm, bad, req):
    """The grid's failures below the requirement, plus one if the fmax found lies below it."""
    return bad + (fm < req)


def fmax(mc, d, req):
    """Geometric grid (x1.15 from 1 GHz) up to the first failure, then bisection to 1 %."""
    bad = 0
    f, last = 1e9, None
    while f <= FTOP:
        if divides(f, mc, d):
            last = f
            f *= 1.15
        else:
            if f <= req:
                print(f"# mc = {mc}: fails at {f / 1e9:.2f} GHz, below the requirement")
                bad += 1
            break
    if last is None:
        return 0.0, bad + 1
    if f > FTOP:
        print(f"# mc = {mc}: divides correctly over the whole grid, 1 to {FTOP / 1e9:.0f} GHz")
        return last, bad
    lo, hi = last, f
    while hi - lo > 0.01 * lo:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if divides(mid, mc, d) else (lo, mid)
    return lo, bad


def main():
    corner = ps.corner_name()
    req = F_OVER[corner]
    d = ps.workdir("presc23")
    fails = 0
    for mc in (0, 1):
        try:
            fm, bad = fmax(mc, d, req)
        except ps.SimError as e:
            print(f"# mc = {mc}: simulation failed: {e}")
            fails += 1
            continue
        fails += misses(fm, bad, req)
        print(f"presc23_fmax_div{2 + mc}_ghz = {fm / 1e9:.2f}")
    print(f"presc23_required_ghz = {req / 1e9:.2f}")
    print(f"presc23_failures = {fails}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
