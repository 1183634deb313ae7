#!/usr/bin/env python3
"""Divider bench: the transistor divider (presc23 + swallow, blocks/levels/divider.spice) at every N = 10 to 16.

Answers the second review's case 1 ('no transistor bench ever makes the prescaler divide by 3, so odd N can
lock at a wrong frequency'): for each N, P = N // 2 and S = N % 2 are applied as the binary word p3..p0 and s, and one
transient drives ck from an ideal clock with a realistic edge (25 ps 0-100 %, 20 ps 10-90 %), phase-continuous over
three segments: 2.5 GHz, 4.0 GHz and the corner's overspeed frequency (1.2 x the VCO's highest). The run starts with
rst high (pout must then be ck/2), releases rst, skips START fb periods as start-up, and then counts the VCO rising
edges inside every fb period (between successive fb rising edges). Any count other than N, or other than 2 per pout
period under rst, or a missing edge, is a failure. pout also carries the frequency counter's input (0.5 fF).

Prints per N the counts seen in each segment, div_nNN_bad, divider_failures, and at N = 16 the divider's supply
current and power over the 4.0 GHz segment. Exits non-zero on any wrong count or failed simulation.
A last run changes P and S while the divider runs (N = 13 -> 16 -> 10 -> 11 at 4.0 GHz, bits crossing 30 ps apart at
arbitrary phases of the count; design review F7): every fb period must hold the old or the new N, in order.
usage: CORNER=tt python3 benches/divider.py [N ...]   (with N given, the P/S change run is left out)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

# Overspeed: 1.2 x the VCO's highest frequency at the corner (any band, trim, vctrl 0 to 0.7 V); one table for every
# bench, in benches/lib/vco_tune.py, where its sources are stated.
F_OVER = vco_tune.F_OVERSPEED
TR = 25e-12          # clock edge, 0-100 % (20 ps 10-90 %)
RST_CYCLES = 10      # ck cycles at 2.5 GHz with rst high (the first pout period is start-up)
START = 1            # fb periods of start-up after rst falls, not judged
PERIODS = 3          # fb periods judged in each segment
STEPS = 50           # trap steps a cycle of the fastest clock


def clock(segments, vdd):
    """PWL of a rail-to-rail clock. segments: [(f, cycles)]; returns (pwl points, mid-rise times, segment of each)."""
    pts, mids, seg_of = [(0.0, 0.0)], [], []
    t = 100e-12  # the supply ramps in the first 50 ps
    for si, (f, n) in enumerate(segments):
        T = 1.0 / f
        for _ in range(n):
            pts += [(t, 0.0), (t + TR, vdd), (t + T / 2, vdd), (t + T / 2 + TR, 0.0)]
            mids.append(t + TR / 2)
            seg_of.append(si)
            t += T
    return pts, mids, seg_of, t


def run_n(n, corner, fover, d):
    vdd = ps.vdd()
    P, S = n // 2, n % 2
    bits = [(P >> b) & 1 for b in (3, 2, 1, 0)]
    fs = [2.5e9, 4.0e9, fover]
    segs = [(2.5e9, RST_CYCLES + (START + PERIODS) * n + 2), (4.0e9, PERIODS * n), (fover, (PERIODS + 1) * n)]
    pts, mids, seg_of, tend = clock(segs, vdd)
    t_rst = 100e-12 + (RST_CYCLES - 0.5) / 2.5e9  # rst falls mid-cycle
    npout = RST_CYCLES // 2 - 1
    nfb = START + 3 * PERIODS + 1
    src = "\n".join(f"+ {a:.6e} {b:.4f}" for a, b in pts)
    meas = [f"meas tran tp{k} when v(pout)={vdd / 2} rise={k}" for k in range(1, npout + 1)]
    meas += [f"meas tran tf{k} when v(fb)={vdd / 2} rise={k}" for k in range(1, nfb + 1)]
    t4 = 100e-12 + segs[0][1] / 2.5e9  # start of the 4.0 GHz segment: average over 2 whole fb periods after 1
    meas += [f"meas tran idiv avg i(vdd) from={t4 + n / 4.0e9:.6e} to={t4 + 3 * n / 4.0e9:.6e}"]
    deck = ps.header() + ".option chgtol=1e-17\n" + ps.netlist_includes() + f"""
* divider bench, N = {n} (P = {P}, S = {S}), corner {corner}
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vck ck 0 pwl
{src}
vrst rst 0 pwl(0 {vdd} {t_rst:.6e} {vdd} {t_rst + 20e-12:.6e} 0)
vp3 p3 0 pwl(0 0 50p {bits[0] * vdd})
vp2 p2 0 pwl(0 0 50p {bits[1] * vdd})
vp1 p1 0 pwl(0 0 50p {bits[2] * vdd})
vp0 p0 0 pwl(0 0 50p {bits[3] * vdd})
vs s 0 pwl(0 0 50p {S * vdd})
xdiv ck p3 p2 p1 p0 s rst fb pout vdd vss divider
* pout's other load: the frequency counter's ck input, 0.50 fF (its input charge over a rising edge at tt)
cfc pout 0 0.5f
.control
tran {1 / max(fs) / STEPS:.4e} {tend:.6e} 0 {1 / max(fs) / STEPS:.4e}
""" + "\n".join(meas) + "\n.endc\n.end\n"
    r = ps.run(deck, d, f"n{n}")
    tp = [r[f"tp{k}"] for k in range(1, npout + 1)]
    tf = [r[f"tf{k}"] for k in range(1, nfb + 1)]
    return tp, tf, mids, seg_of, t_rst, -r["idiv"]


def rises(path, vth):
    """Rising crossings of the second column of a wrdata file (time, value), linearly interpolated."""
    out, last = [], None
    for ln in Path(path).read_text().split("\n"):
        x = ln.split()
        if len(x) < 2:
            continue
        t, v = float(x[0]), float(x[1])
        if last and last[1] < vth <= v:
            out.append(last[0] + (vth - last[1]) * (t - last[0]) / (v - last[1]))
        last = (t, v)
    return out


def run_switch(d, seq=(13, 16, 10, 11), f=4.0e9, per=3, skew=30e-12):
    """P and S changed while the divider runs (design review F7): N = seq[0] for START + per periods, then each next N
    at a time unrelated to the count, its bits crossing one after another (skew apart, p3 first). Every fb period must
    hold the old or the new N, in order, and a period that starts one old period after a change holds the new N.
    Returns (counts, number of bad periods)."""
    vdd = ps.vdd()
    T = 1.0 / f
    t0 = 100e-12 + 4 * T
    t_sw, t = [], t0 + (START + per + 0.43) * seq[0] * T
    for nxt in seq[1:]:
        t_sw.append(t)
        t += (per + 0.61) * nxt * T  # the changes fall at arbitrary phases of the count
    pts, mids, _, tend = clock([(f, int((t - 100e-12) / T) + 2)], vdd)

    def word(n):
        return [(n // 2 >> b) & 1 for b in (3, 2, 1, 0)] + [n % 2]
    srcs = []
    for i, name in enumerate(["p3", "p2", "p1", "p0", "s"]):
        pw = [(0.0, 0.0), (50e-12, word(seq[0])[i] * vdd)]
        for k, ts in enumerate(t_sw):
            tt = ts + i * skew
            pw += [(tt, word(seq[k])[i] * vdd), (tt + 20e-12, word(seq[k + 1])[i] * vdd)]
        srcs.append(f"v{name} {name} 0 pwl(" + " ".join(f"{x:.6e} {y:.4f}" for x, y in pw) + ")")
    src = "\n".join(f"+ {a:.6e} {b:.4f}" for a, b in pts)
    deck = ps.header() + ".option chgtol=1e-17\n" + ps.netlist_includes() + f"""
* divider bench: P and S changed while running, N = {' -> '.join(map(str, seq))} at {f / 1e9:.1f} GHz
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vck ck 0 pwl
{src}
vrst rst 0 pwl(0 {vdd} {t0:.6e} {vdd} {t0 + 20e-12:.6e} 0)
""" + "\n".join(srcs) + f"""
xdiv ck p3 p2 p1 p0 s rst fb pout vdd vss divider
cfc pout 0 0.5f
.control
tran {T / STEPS:.4e} {tend:.6e} 0 {T / STEPS:.4e}
wrdata switch_fb.txt v(fb)
.endc
.end
"""
    ps.run(deck, d, "switch")
    tf = [x for x in rises(Path(d) / "switch_fb.txt", vdd / 2) if x > t0]
    per_list = [(count(mids, a, b), a) for a, b in zip(tf, tf[1:])][START:]
    counts = [c for c, _ in per_list]
    bad, idx = 0, 0
    for c, a in per_list:
        if idx + 1 < len(seq) and c == seq[idx + 1]:
            idx += 1
        elif c != seq[idx]:
            bad += 1
            continue
        due = sum(1 for k, ts in enumerate(t_sw) if a > ts + seq[k] * T * 1.05)  # changes this period must show
        bad += idx < due
    bad += idx != len(seq) - 1
    return counts, bad


def count(mids, a, b):
    return sum(1 for m in mids if a < m <= b)


def main():
    corner = ps.corner_name()
    fover = F_OVER[corner]
    ns = [int(x) for x in sys.argv[1:]] or list(range(10, 17))
    failures = 0
    d0 = ps.workdir("divider")
    for n in ns:
        d = d0
        try:
            tp, tf, mids, seg_of, t_rst, idiv = run_n(n, corner, fover, d)
        except ps.SimError as e:
            print(f"# N = {n}: simulation failed: {e}")
            print(f"div_n{n}_bad = 1")
            failures += 1
            continue
        bad = 0
        # rst high: every pout period must hold 2 ck cycles
        rc = [count(mids, a, b) for a, b in zip(tp[1:], tp[2:]) if b < t_rst]
        bad += sum(1 for c in rc if c != 2) + (0 if len(rc) >= 2 else 1)
        # after rst: skip START fb periods, then every fb period must hold N ck cycles
        tfa = [t for t in tf if t > t_rst]
        per = [(count(mids, a, b), b) for a, b in zip(tfa, tfa[1:])][START:]
        segname = ["2.5GHz", "4.0GHz", f"{fover / 1e9:.1f}GHz"]
        bys = {s: [] for s in range(3)}
        for c, b in per:
            si = seg_of[max(i for i, m in enumerate(mids) if m <= b)]
            bys[si].append(c)
        for si in range(3):
            print(f"# N = {n} ({segname[si]}): counts {' '.join(map(str, bys[si])) or 'none'}")
            bad += sum(1 for c in bys[si] if c != n) + (0 if len(bys[si]) >= PERIODS - 1 else 1)
        print(f"# N = {n} (rst high): pout periods {' '.join(map(str, rc))}")
        print(f"div_n{n}_bad = {bad}")
        if n == 16:
            print(f"div_idd_4g_n16_ua = {idiv * 1e6:.2f}")
            print(f"div_power_4g_n16_uw = {idiv * ps.vdd() * 1e6:.2f}")
        failures += bad
    if not sys.argv[1:]:
        try:
            counts, bad = run_switch(d0)
            print(f"# P/S changed while running, N = 13 -> 16 -> 10 -> 11 at 4.0 GHz: counts {' '.join(map(str, counts))}")
        except ps.SimError as e:
            print(f"# P/S change run: simulation failed: {e}")
            bad = 1
        print(f"div_switch_bad = {bad}")
        failures += bad
    print(f"divider_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
