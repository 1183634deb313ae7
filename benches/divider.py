#!/usr/bin/env python3
"""The transistor divider (presc23 + swallow) counted at every N = 10 to 16, and across P/S writes.

usage: CORNER=tt python3 benches/divider.py [N ...]   (with N given, the P/S write run is left out)
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

F_OVER = vco_tune.F_OVERSPEED  # 1.2 x the VCO's highest frequency at the corner
TR = 25e-12          # clock edge, 0-100 % (20 ps 10-90 %)
RAMP = 50e-12        # supply and pin ramp
T_START = 100e-12    # first clock edge
RST_CYCLES = 10      # ck cycles at 2.5 GHz with rst high (the first pout period is start-up)
START = 0            # fb periods left out after rst falls (none: the first period after reset is judged too)
PERIODS = 2          # fb periods judged in each segment, every one of them
TAIL = 4             # ck cycles after the last judged fb edge is due
STEPS = 50           # trap steps a cycle of the fastest clock
SWITCH_SEQUENCE = (13, 16, 10, 11)
SWITCH_SKEW = 30e-12  # P/S bits cross one after another, p3 first

# chgtol below the default for the prescaler's dynamic nodes. The other tolerances stay at their defaults because
# the node xpresc.a1 lost the time step with reltol 5e-3 (ff) and with abstol 1e-8 and vntol 1e-3 (tt).
# The solver is KLU, as in every transient of the project (benches/lib/pleat_spice.py).
OPTIONS = ".option chgtol=1e-17\n" + ps.KLU


class CountError(ValueError):
    pass


# ---- MEASUREMENTS ----

def clock(segments, vdd, t0=T_START):
    """PWL of a rail-to-rail clock, phase-continuous over segments [(f, cycles)].

    Returns the PWL points, the mid-rise time of every cycle, the segment of every cycle and the end time."""
    pts, mids, seg_of = [(0.0, 0.0)], [], []
    t = t0
    for si, (f, n) in enumerate(segments):
        if not f > 0 or n < 0:
            raise CountError(f"clock segment {si}: {f} Hz for {n} cycles")
        period = 1.0 / f
        for _ in range(n):
            pts += [(t, 0.0), (t + TR, vdd), (t + period / 2, vdd), (t + period / 2 + TR, 0.0)]
            mids.append(t + TR / 2)
            seg_of.append(si)
            t += period
    return pts, mids, seg_of, t


def _edges(times, what):
    out = [float(x) for x in times]
    if any(not math.isfinite(x) for x in out):
        raise CountError(f"{what}: an edge time is not a number")
    if any(b <= a for a, b in zip(out, out[1:])):
        raise CountError(f"{what}: edge times do not rise")
    return out


def edges_in(mids, start, end):
    """Clock edges (mid-rise times) in the interval (start, end]."""
    return sum(1 for m in mids if start < m <= end)


def period_counts(mids, rises, what="fb"):
    """Clock edges in every period between successive rises of a divided output: [(count, start, end)]."""
    mids = _edges(mids, "ck")
    rises = _edges(rises, what)
    if rises and (rises[0] < mids[0] or rises[-1] > mids[-1] + (mids[-1] - mids[-2] if len(mids) > 1 else 0)):
        raise CountError(f"{what}: an edge lies outside the clock")
    return [(edges_in(mids, a, b), a, b) for a, b in zip(rises, rises[1:])]


def reset_hold(fb_peak, vdd):
    """fb must stay low while rst is high, from the end of the supply ramp. Returns the failures (0 or 1)."""
    if not (isinstance(fb_peak, (int, float)) and math.isfinite(fb_peak)):
        raise CountError(f"fb peak under reset: {fb_peak}")
    return int(fb_peak >= vdd / 2)


def reset_counts(mids, pout, t_rst):
    """With rst high the prescaler divides by 2: the clock edges in every pout period that ends before rst falls.
    The first pout rise is start-up and opens no period. Returns (counts, failures)."""
    counts = [c for c, _, end in period_counts(mids, pout[1:], "pout") if end < t_rst]
    return counts, sum(1 for c in counts if c != 2) + (len(counts) < 2)


def segment_counts(mids, seg_of, fb, t_rst, n, start=START, periods=PERIODS):
    """Counts of the fb periods after rst falls, the first `start` left out, each under the segment of the clock
    in which it ends. Every period must hold n edges and every segment `periods` of them. Returns
    ({segment: [counts]}, failures)."""
    if len(seg_of) != len(mids):
        raise CountError("segment list and clock edges differ in length")
    after = [t for t in _edges(fb, "fb") if t > t_rst]
    by_segment = {s: [] for s in sorted(set(seg_of))}
    for count, _, end in period_counts(mids, after)[start:]:
        last = max(i for i, m in enumerate(mids) if m <= end)
        by_segment[seg_of[last]].append(count)
    bad = sum(1 for cs in by_segment.values() for c in cs if c != n)
    bad += sum(1 for cs in by_segment.values() if len(cs) < periods)
    return by_segment, bad


def switch_counts(mids, fb, t_rst, sequence, t_changes, period, start=START):
    """P and S written while the divider runs: every fb period after start-up must hold the old or the next N of
    the sequence, in order, and a period that begins one old N (plus 5 %) after a write must hold the new one.
    Returns (counts, failures)."""
    if len(t_changes) != len(sequence) - 1:
        raise CountError("one write time is needed for each change of N")
    after = [t for t in _edges(fb, "fb") if t > t_rst]
    judged = period_counts(mids, after)[start:]
    bad, at = 0, 0
    for count, begin, _ in judged:
        if at + 1 < len(sequence) and count == sequence[at + 1]:
            at += 1
        elif count != sequence[at]:
            bad += 1
            continue
        due = sum(1 for k, t in enumerate(t_changes) if begin > t + sequence[k] * period * 1.05)
        bad += at < due
    bad += at != len(sequence) - 1
    return [c for c, _, _ in judged], bad


def rises(path, level):
    """Rising crossings of the second column of a wrdata file (time, value), linearly interpolated."""
    out, last = [], None
    for k, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            t, v = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise CountError(f"{path}:{k}: not a time and a value: {line.strip()[:40]}")
        if not (math.isfinite(t) and math.isfinite(v)) or (last and t <= last[0]):
            raise CountError(f"{path}:{k}: time does not rise or a value is not a number")
        if last and last[1] < level <= v:
            out.append(last[0] + (level - last[1]) * (t - last[0]) / (v - last[1]))
        last = (t, v)
    if last is None:
        raise CountError(f"{path}: no data")
    return out


def supply_power(i_vdd, vdd):
    """Power drawn from the supply, from the average current of the vdd source (negative when it delivers)."""
    if not (isinstance(i_vdd, (int, float)) and math.isfinite(i_vdd) and vdd > 0):
        raise CountError(f"supply current {i_vdd} A at {vdd} V")
    return -i_vdd * vdd


# ---- DECKS ----

def segments_for(n, fover):
    """Clock segments [(f, cycles)] of one divide ratio: rst and 2.5 GHz, then 4.0 GHz, then the overspeed."""
    return [(2.5e9, RST_CYCLES + (START + PERIODS) * n + 2), (4.0e9, PERIODS * n), (fover, PERIODS * n + TAIL)]


def run_deck(n, segments, d, name):
    """rst high for RST_CYCLES of the first segment's clock, then the segments. Returns the pout and fb rises, the
    clock's mid-rise times and segments, the time rst falls, the peak of fb under reset and the average vdd current
    over the 4.0 GHz segment's second N cycles."""
    vdd = ps.vdd()
    p_word, s_bit = n // 2, n % 2
    bits = [(p_word >> b) & 1 for b in (3, 2, 1, 0)]
    pts, mids, seg_of, tend = clock(segments, vdd)
    t_rst = T_START + (RST_CYCLES - 0.5) / segments[0][0]  # rst falls mid-cycle
    npout = RST_CYCLES // 2 - 1
    step = 1 / max(f for f, _ in segments) / STEPS
    src = "\n".join(f"+ {a:.6e} {b:.4f}" for a, b in pts)
    meas = [f"meas tran tp{k} when v(pout)={vdd / 2} rise={k}" for k in range(1, npout + 1)]
    # fb's rises are read from its waveform, not measured one by one: a divider that stalls or divides by more
    # than N gives fewer rises, which the counts must show rather than a failed measure. Only rises after rst
    # falls are counted, because during the supply ramp fb follows the rail through its output inverter (0.35 V
    # at ss with 0.30 fF wires). fb under reset after the ramp is judged on its own (fbrst).
    meas += [f"wrdata {name}_fb.txt v(fb)"]
    meas += [f"meas tran fbrst max v(fb) from={RAMP:.4e} to={t_rst:.6e}"]
    freqs = [f for f, _ in segments]
    t4 = T_START + segments[0][1] / segments[0][0]
    meas += [f"meas tran idiv avg i(vdd) from={t4 + n / 4.0e9:.6e} to={t4 + 2 * n / 4.0e9:.6e}"]
    deck = ps.header() + OPTIONS + ps.netlist_includes() + f"""
* divider bench, N = {n} (P = {p_word}, S = {s_bit}), {' then '.join(f'{f / 1e9:.1f} GHz' for f in freqs)}
vdd vdd 0 pwl(0 0 {RAMP:.4e} {vdd})
vss vss 0 0
vck ck 0 pwl
{src}
vrst rst 0 pwl(0 {vdd} {t_rst:.6e} {vdd} {t_rst + 20e-12:.6e} 0)
vp3 p3 0 pwl(0 0 {RAMP:.4e} {bits[0] * vdd})
vp2 p2 0 pwl(0 0 {RAMP:.4e} {bits[1] * vdd})
vp1 p1 0 pwl(0 0 {RAMP:.4e} {bits[2] * vdd})
vp0 p0 0 pwl(0 0 {RAMP:.4e} {bits[3] * vdd})
vs s 0 pwl(0 0 {RAMP:.4e} {s_bit * vdd})
xdiv ck p3 p2 p1 p0 s rst fb pout vdd vss divider
* pout's other load: the frequency counter's ck input, 0.50 fF (its input charge over a rising edge at tt)
cfc pout 0 0.5f
.save v(fb) v(pout) i(vdd)
.control
tran {step:.4e} {tend:.6e} 0 {step:.4e}
""" + "\n".join(meas) + "\n.endc\n.end\n"
    r = ps.run(deck, d, name)
    pout = [r[f"tp{k}"] for k in range(1, npout + 1)]
    fb = [t for t in rises(Path(d) / f"{name}_fb.txt", vdd / 2) if t > t_rst]
    return pout, fb, mids, seg_of, t_rst, r.get("fbrst"), r.get("idiv")


def run_switch(d, seq=SWITCH_SEQUENCE, f=4.0e9, per=3, skew=SWITCH_SKEW):
    """N = seq[0] for START + per periods, then each next N written at a time unrelated to the count."""
    vdd = ps.vdd()
    period = 1.0 / f
    t_rst = T_START + 4 * period
    t_changes, t = [], t_rst + (START + per + 0.43) * seq[0] * period
    for nxt in seq[1:]:
        t_changes.append(t)
        t += (per + 0.61) * nxt * period
    pts, mids, _, tend = clock([(f, int((t - T_START) / period) + 2)], vdd)

    def word(n):
        return [(n // 2 >> b) & 1 for b in (3, 2, 1, 0)] + [n % 2]
    srcs = []
    for i, name in enumerate(["p3", "p2", "p1", "p0", "s"]):
        pw = [(0.0, 0.0), (RAMP, word(seq[0])[i] * vdd)]
        for k, ts in enumerate(t_changes):
            tt = ts + i * skew
            pw += [(tt, word(seq[k])[i] * vdd), (tt + 20e-12, word(seq[k + 1])[i] * vdd)]
        srcs.append(f"v{name} {name} 0 pwl(" + " ".join(f"{x:.6e} {y:.4f}" for x, y in pw) + ")")
    src = "\n".join(f"+ {a:.6e} {b:.4f}" for a, b in pts)
    deck = ps.header() + OPTIONS + ps.netlist_includes() + f"""
* divider bench: P and S written while running, N = {' -> '.join(map(str, seq))} at {f / 1e9:.1f} GHz
vdd vdd 0 pwl(0 0 {RAMP:.4e} {vdd})
vss vss 0 0
vck ck 0 pwl
{src}
vrst rst 0 pwl(0 {vdd} {t_rst:.6e} {vdd} {t_rst + 20e-12:.6e} 0)
""" + "\n".join(srcs) + f"""
xdiv ck p3 p2 p1 p0 s rst fb pout vdd vss divider
cfc pout 0 0.5f
.save v(fb)
.control
tran {period / STEPS:.4e} {tend:.6e} 0 {period / STEPS:.4e}
wrdata switch_fb.txt v(fb)
.endc
.end
"""
    ps.run(deck, d, "switch")
    fb = rises(Path(d) / "switch_fb.txt", vdd / 2)
    return switch_counts(mids, fb, t_rst, seq, t_changes, period)


# ---- BENCH ----

def main():
    corner = ps.corner_name()
    fover = F_OVER[corner]
    ns = [int(x) for x in sys.argv[1:]] or list(range(10, 17))
    failures, broken = 0, 0
    d = ps.workdir("divider")
    for n in ns:
        segments = segments_for(n, fover)
        try:
            pout, fb, mids, seg_of, t_rst, fb_peak, idiv = run_deck(n, segments, d, f"n{n}")
            reset, bad_reset = reset_counts(mids, pout, t_rst)
            bad_reset += reset_hold(fb_peak, ps.vdd())
            by_segment, bad = segment_counts(mids, seg_of, fb, t_rst, n)
            power = supply_power(idiv, ps.vdd())
        except (ps.SimError, CountError) as e:
            print(f"# N = {n}: no count: {e}")
            print(f"div_n{n}_bad = 1")
            failures += 1
            broken += 1
            continue
        for si, counts in by_segment.items():
            print(f"# N = {n} ({segments[si][0] / 1e9:.1f} GHz): counts {' '.join(map(str, counts)) or 'none'}")
        print(f"# N = {n} (rst high): pout periods {' '.join(map(str, reset))}, fb peak {fb_peak * 1e3:.0f} mV")
        print(f"div_n{n}_bad = {bad + bad_reset}")
        if n == 16:
            print(f"div_idd_4g_n16_ua = {-idiv * 1e6:.2f}")
            print(f"div_power_4g_n16_uw = {power * 1e6:.2f}")
        failures += bad + bad_reset
    if not sys.argv[1:]:
        try:
            counts, bad = run_switch(d)
            print(f"# P/S written while running, N = {' -> '.join(map(str, SWITCH_SEQUENCE))} at 4.0 GHz: "
                  f"counts {' '.join(map(str, counts))}")
        except (ps.SimError, CountError) as e:
            print(f"# P/S write run: no count: {e}")
            bad = 1
            broken += 1
        print(f"div_switch_bad = {bad}")
        failures += bad
    print(f"divider_failures = {failures}")
    print(f"cpu_min = {ps.cpu_min():.2f}")
    # A wrong count is a figure for the row to judge, so the bench still completes; only a deck that did not run
    # or could not be counted makes it fail.
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
