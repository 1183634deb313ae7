"""Charge per reference cycle of PFD, pump and bias on transistors into the filter, against phase skew."""
import math
from pathlib import Path

import numpy as np

import pleat_spice as ps

TREF = 4e-9
EDGE = 20e-12                    # 0-100 % edge of the ideal sources
RSRC = "1k"                      # their source impedance
T0 = 1e-9                        # first reference edge
# The PFD's state at the operating point is arbitrary: seed 3 at tt started with dn on, which took 718 fC in the
# first cycle. Both inputs rise together at T_CLEAR to reset it, and the first skew of a run is held a cycle more.
T_CLEAR = 0.1e-9
T_CLEAR_HIGH = 0.4e-9
WINDOW_LEAD = 1e-9               # a cycle's window starts this long before its reference edge
I_U = 60e-6
# Time step: trtol 1 with a 15 ps limit, against the default trtol 7 with a 3 ps limit. Trap lost its step at 6 ps
# and above under trtol 7 ('trouble with node ref', 40 to 120 ps after a reference edge, tt), and at 4 ps at ff.
# With trtol 1 the error control keeps the steps short around the edges and long between them, so a cycle takes
# under half the timepoints. Against a 1.5 ps limit, twelve cycles read within 0.8 fC at tt and 0.35 fC at ff once
# settled (the 3 ps limit: within 1.4 fC at tt), and the bench ran at all five corners.
TSTEP, TMAX = 3e-12, 15e-12
# KLU (in ps.OPTIONS): the same charges within 0.1 fC as the default solver in a third less CPU time (tt, twelve
# cycles). Its operating point failed at ff, seed 1, 0.20 V ('singular matrix' in gmin and source stepping) where the
# default solver's converged; ps.run runs such a deck again under the default solver.
STEP_OPTIONS = ".option trtol=1"
# The lock window's input load on up and on dn, as charge per volt of a full swing at tt (0.26 fF at ss, 0.35 at ff).
# The leaf itself would add 106 transistors, a third of the deck's CPU time.
LOCKWIN_LOAD = 0.3e-15
# Node names inside the cp leaf that the sweep reads: the dump, where a side's current goes while it is off.
DUMP_NODE = "dump"

# SKEWS (skew = t_fb - t_ref, ps: a late fb charges the filter)
# A reading is settled when it lies within SETTLE_FC of the cycle before it at the same skew, so every skew is held
# two cycles or more. A step of 50 ps or more moves the next cycle's charge by up to 12 fC (the charge left on C2),
# so the skew after it is held three, and so is a run's first skew. Each side is its own transient, run outwards
# from the operating point, which is the pump idle at zero skew: started at -150 ps, the first reading still moved
# 2.04 fC on its third cycle (tt, 0.20 V, the dump drifting from its idle level).
SETTLE_FC = 2.0
NEAR_PS = 40                     # 5 ps steps within +-NEAR_PS
NEAR_STEP_PS = 5
FAR_PS = (100, 150)
SKEWS_PS = ([-x for x in reversed(FAR_PS)] + list(range(-NEAR_PS, NEAR_PS + 1, NEAR_STEP_PS)) + list(FAR_PS))
BIG_STEP_PS = 50
HOLD, HOLD_LONG = 2, 3
# A run whose reading moved more than SETTLE_FC is run again with that skew held a cycle longer, up to RERUNS times
# (the dump drifts for several cycles after a large step while it is not held: seed 1 at tt, 0.50 V, moved 1.95 fC
# on the third cycle at -150 ps).
RERUNS = 2
BALANCE_AT = 100
# A sweep near zero whose charge keeps one sign is run again, EXTEND_COUNT skews of EXTEND_STEP_PS wider on that
# side, up to +-EXTEND_LIMIT_PS (seed 3 at tt and cwire 0.30 fF read -32.6 to -0.70 fC over +-15 ps). The whole
# sweep is run again rather than its new skews alone, because C1 keeps a run's net charge: swept up from -15 ps,
# seed 3 reached 20 ps with vcp 2.2 mV lower than a run started there, and read 0.8 fC less (0.6 at 25 and 30 ps).
# Joined across two runs, the chord through its zero came out a fifth steep.
EXTEND_STEP_PS = 5
EXTEND_COUNT = 3
EXTEND_LIMIT_PS = NEAR_PS
# Extra charge near zero: the charge of each skew s within +-EXTRA_PS (s != 0) against a pump linear through zero,
# Q(0) + k s, k the side's slope beyond +-NEAR_PS, as a share of k |s| (Icp in pulses times the skew).
EXTRA_PS = 20


class BenchError(RuntimeError):
    pass


def sides(skews_ps):
    """The sweep as two runs in the order they are swept: zero and below, falling; above zero, rising."""
    s = sorted(skews_ps)
    if len(set(s)) != len(s):
        raise BenchError("a skew appears twice in the sweep")
    return [x for x in reversed(s) if x <= 0], [x for x in s if x > 0]


def schedule(run_ps, longer=None):
    """(skew of every cycle in ps, index of each skew's read cycle) for one run. Every skew is held HOLD cycles,
    HOLD_LONG the first and after a step of BIG_STEP_PS or more, plus longer[skew] if given, and read on its last."""
    cycles, read = [], []
    longer = longer or {}
    for k, s in enumerate(run_ps):
        long = k == 0 or abs(s - run_ps[k - 1]) >= BIG_STEP_PS
        cycles += [s] * ((HOLD_LONG if long else HOLD) + longer.get(s, 0))
        read.append(len(cycles) - 1)
    return cycles, read


# MEASUREMENTS
def load_columns(path, ncol):
    """Rows of ncol floats from a wrdata file; any other line is an error."""
    rows = []
    for ln in Path(path).read_text().splitlines():
        if not ln.strip():
            continue
        try:
            v = [float(x) for x in ln.split()]
        except ValueError:
            raise BenchError(f"{path}: unparsed line: {ln.strip()[:60]}")
        if len(v) != ncol or not all(math.isfinite(x) for x in v):
            raise BenchError(f"{path}: a line without {ncol} finite numbers: {ln.strip()[:60]}")
        rows.append(v)
    if len(rows) < 2:
        raise BenchError(f"{path}: no waveform")
    return np.array(rows)


def cycle_charges(t, i, starts, period):
    """Integral of i over [s, s + period) for each start s, by the trapezoid rule on the simulator's own
    timepoints with the window ends interpolated."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if len(t) != len(i) or len(t) < 2 or np.any(np.diff(t) < 0):
        raise BenchError("the current waveform is not a time series")
    out = []
    for s in starts:
        e = s + period
        if s < t[0] or e > t[-1]:
            raise BenchError(f"the cycle at {s * 1e9:.3f} ns lies outside the waveform")
        k = (t > s) & (t < e)
        tt = np.concatenate(([s], t[k], [e]))
        ii = np.concatenate(([np.interp(s, t, i)], i[k], [np.interp(e, t, i)]))
        out.append(float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2))
    return out


def unsettled(charges, before, limit=SETTLE_FC):
    """Indices of readings that moved by more than limit (fC) from the cycle before them."""
    if len(charges) != len(before):
        raise BenchError("a reading without the cycle before it")
    return [k for k, (a, b) in enumerate(zip(charges, before)) if not abs(a - b) <= limit]


def _sweep_arrays(skews, charges):
    s, q = np.asarray(skews, float), np.asarray(charges, float)
    if len(s) != len(q) or len(s) < 2 or np.any(np.diff(s) <= 0):
        raise BenchError("the sweep's skews must rise")
    return s, q


def zero_skew(skews, charges):
    """The skew at which the net charge is zero, linear between the two sweep points that bracket it. The charge
    must rise with skew through exactly one sign change."""
    s, q = _sweep_arrays(skews, charges)
    if q[0] >= 0 or q[-1] <= 0:
        raise BenchError(f"the net charge does not change sign over the sweep ({q[0]:.3g} .. {q[-1]:.3g})")
    ch = [k for k in range(len(q) - 1) if (q[k] < 0) != (q[k + 1] < 0)]
    if len(ch) != 1:
        raise BenchError(f"the net charge changes sign {len(ch)} times over the sweep")
    k = ch[0]
    return float(s[k] - q[k] * (s[k + 1] - s[k]) / (q[k + 1] - q[k]))


def slope_at_zero(skews, charges):
    """Small-signal slope (charge per skew) at the zero of the charge: the chord of the two sweep points that
    bracket it."""
    s, q = _sweep_arrays(skews, charges)
    z = zero_skew(s, q)
    k = int(np.searchsorted(s, z, side="right")) - 1
    k = min(max(k, 0), len(s) - 2)
    return float((q[k + 1] - q[k]) / (s[k + 1] - s[k]))


def far_slopes(skews, charges, near=NEAR_PS):
    """Least-squares slope of charge against skew over skew >= near (up side) and skew <= -near (down side)."""
    s, q = _sweep_arrays(skews, charges)
    out = []
    for side in (s >= near, s <= -near):
        if np.count_nonzero(side) < 3:
            raise BenchError(f"fewer than three sweep points beyond +-{near} on one side")
        out.append(float(np.polyfit(s[side], q[side], 1)[0]))
    if out[0] <= 0 or out[1] <= 0:
        raise BenchError(f"a charge slope is not positive (up {out[0]:.3g}, down {out[1]:.3g}): up and dn swapped?")
    return out[0], out[1]


def extra_charge(skews, charges, near=NEAR_PS, within=EXTRA_PS):
    """Extra charge near zero against a pump linear through zero skew: for every skew s, 0 < |s| <= within,
    e(s) = Q(s) - Q(0) - k s with k the slope of s's side beyond +-near. Returns (the largest 100 |e(s)| / (k |s|)
    in %, the skew where it lies, the largest |e(s)| in fC)."""
    s, q = _sweep_arrays(skews, charges)
    if 0 not in s:
        raise BenchError("the sweep has no point at zero skew")
    up, dn = far_slopes(s, q, near)
    q0 = q[list(s).index(0)]
    rows = []
    for x, y in zip(s, q):
        if x == 0 or abs(x) > within:
            continue
        k = up if x > 0 else dn
        e = y - q0 - k * x
        rows.append((100 * abs(e) / (k * abs(x)), float(x), abs(float(e))))
    if not any(x > 0 for _, x, _ in rows) or not any(x < 0 for _, x, _ in rows):
        raise BenchError(f"no sweep point within +-{within} ps on one side of zero")
    # equal shares (to 1e-9 %) go to the skew nearest zero: a slope fit's last bit must not pick the skew
    pct, at, _ = max(rows, key=lambda r: (round(r[0], 9), -abs(r[1])))
    return pct, at, max(r[2] for r in rows)


def balance_pct(skews, charges, at=BALANCE_AT):
    """100 (Q(+at) + Q(-at)) / ((Q(+at) - Q(-at)) / 2): net charge of equal and opposite skews against the mean."""
    s = [float(x) for x in skews]
    if at not in s or -at not in s:
        raise BenchError(f"the sweep has no point at +-{at}")
    qp, qn = charges[s.index(at)], charges[s.index(-at)]
    if qp <= 0 or qn >= 0:
        raise BenchError(f"the charge at +{at} ({qp:.3g}) and at -{at} ({qn:.3g}) do not have opposite signs")
    return 100 * (qp + qn) / ((qp - qn) / 2)


def worst(values):
    """The value of largest magnitude, sign kept; the first of equal magnitudes."""
    if not values:
        raise BenchError("no values")
    return max(values, key=abs)


# DECK
def clock_pwl(rises):
    """Half-period pulses rising at `rises`, after a short one at T_CLEAR."""
    pts = [(0.0, 0.0)]
    for r, high in [(T_CLEAR, T_CLEAR_HIGH)] + [(x, TREF / 2) for x in rises]:
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, 1.0), (r + high - EDGE / 2, 1.0), (r + high + EDGE / 2, 0.0)]
    if any(b <= a for (a, _), (b, _) in zip(pts, pts[1:])):
        raise BenchError("the clock's edges overlap")
    vdd = ps.vdd()
    return "PWL(" + " ".join(f"{t:.6e} {v * vdd:g}" for t, v in pts) + ")"


def c1_node():
    """The lf leaf's node between R1 and C1 (the 120 pF capacitor), for its .ic."""
    src = next((f for f in ps._netlist_files() if f.stem == "lf"), None)
    if src is None:
        raise BenchError("no lf netlist")
    for ln in src.read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].upper().startswith("C") and "120p" in ln:
            return tok[1] if tok[2] in ("vss", "0") else tok[2]
    raise BenchError(f"{src}: no 120 pF capacitor (C1) found")


def deck(includes, header, vctrl, c1, code, cycles_ps, step_options=STEP_OPTIONS):
    """PFD, pump at `code` and bias into the filter held at vctrl, one reference cycle a skew of cycles_ps."""
    refs = [T0 + k * TREF for k in range(len(cycles_ps))]
    fbs = [r + s * 1e-12 for r, s in zip(refs, cycles_ps)]
    t_stop = refs[-1] + TREF - WINDOW_LEAD + 20e-12
    bits = " ".join("vdd" if code >> b & 1 else "0" for b in (2, 1, 0))
    vecs = f"i(Vq) v(xcp.{DUMP_NODE}) v(vcp)"
    return "\n".join([
        "* pump charge per reference cycle against skew (generated by benches/lib/pump_charge.py)",
        header, ps.OPTIONS, step_options, includes,
        "Vdd vdd 0 {vdd}",
        f"Vref refs 0 {clock_pwl(refs)}",
        f"Rref refs ref {RSRC}",
        f"Vfb fbs 0 {clock_pwl(fbs)}",
        f"Rfb fbs fb {RSRC}",
        "xbias vdd vdd 0 iref ib_ring ib_misc vmid vlo vhi bias",
        "* the ring's and the spare bias outputs sink into diode-like 0.35 V loads",
        "Vring ib_ring 0 0.35",
        "Vmisc ib_misc 0 0.35",
        "xpfd ref fb vdd up upb dn dnb vdd 0 pfd",
        f"Clwu up 0 {LOCKWIN_LOAD:g}",
        f"Clwd dn 0 {LOCKWIN_LOAD:g}",
        f"xcp up upb dn dnb {bits} vdd iref cpo vdd 0 cp",
        "Vq cpo vcp 0",
        "xlf vcp vctrl 0 lf",
        f".ic v(vcp)={vctrl} v(vctrl)={vctrl} v(xlf.{c1})={vctrl}",
        f".save {vecs}",
        ".control",
        "set wr_singlescale",
        f"tran {TSTEP:.3g} {t_stop:.6e} 0 {TMAX:.3g}",
        f"wrdata charge.dat {vecs}",
        ".endc", ".end"]) + "\n"


class Sweep:
    """One settled sweep: charges (fC) read on each skew's last cycle, the cycle before each, and the dump's
    distance from vcp (mV, mean over each read cycle)."""

    def __init__(self, skews, charges, before, dump_mv, reruns=0):
        self.skews, self.charges, self.before, self.dump_mv = list(skews), list(charges), list(before), list(dump_mv)
        self.reruns = reruns

    def check_settled(self):
        bad = unsettled(self.charges, self.before)
        if bad:
            raise BenchError("unsettled readings (moved more than %g fC from the cycle before): " % SETTLE_FC
                             + ", ".join(f"{self.skews[k]} ps by {self.charges[k] - self.before[k]:+.2f} fC"
                                         for k in bad))

    def figures(self):
        """Every figure of one sweep, in fC, ps, % and mV."""
        up, dn = far_slopes(self.skews, self.charges)
        pct, at, fc = extra_charge(self.skews, self.charges)
        return {"slope_up": up, "slope_dn": dn, "slope_ratio": up / dn,
                "offset_ps": zero_skew(self.skews, self.charges),
                "slope_at_offset": slope_at_zero(self.skews, self.charges),
                "extra_pct": pct, "extra_at_ps": at, "extra_fc": fc,
                "balance_pct": balance_pct(self.skews, self.charges),
                "dump_mv": worst(self.dump_mv),
                "settle_fc": max(abs(a - b) for a, b in zip(self.charges, self.before))}


def run_sweep(d, name, vctrl, code, seed=0, skews_ps=SKEWS_PS, header=None):
    """The sweep's transients in folder d/name: nominal devices, or every transistor offset by the seed's draw. A
    sweep that stays within +-NEAR_PS is one rising run, since its steps are all small."""
    d = Path(d) / name
    d.mkdir(parents=True, exist_ok=True)
    inc = ps.mismatched_includes(d, seed) if seed else ps.netlist_includes()
    rows, reruns = [], 0
    runs = sides(skews_ps) if max(abs(x) for x in skews_ps) > NEAR_PS else ([], sorted(skews_ps))
    for side, run_ps in zip(("down", "up"), runs):
        if run_ps:
            got, again = _settled_run(d, side, inc, header, vctrl, code, run_ps)
            rows += got
            reruns += again
    rows.sort()
    return Sweep(*zip(*rows), reruns=reruns)


def widened(skews, charges, step=EXTEND_STEP_PS, limit=EXTEND_LIMIT_PS, count=EXTEND_COUNT):
    """The skews of the next sweep while the charge is negative at both ends of this one (widened upwards) or
    positive at both (downwards): these and up to count more, step apart outwards from its end and within +-limit.
    None once the charge rises through zero over the sweep, or falls (zero_skew rejects that). A sweep that has
    reached +-limit with one sign fails."""
    s, q = _sweep_arrays(skews, charges)
    if q[0] < 0 < q[-1] or (q[0] >= 0 and q[-1] <= 0):
        return None
    sign = 1 if q[-1] <= 0 else -1
    end = int(round(s[-1] if sign > 0 else s[0]))
    more = [end + sign * step * k for k in range(1, count + 1) if abs(end + sign * step * k) <= limit]
    if not more:
        raise BenchError(f"the net charge does not change sign within +-{limit} ps ({q[0]:.3g} fC at {s[0]:g} ps "
                         f".. {q[-1]:.3g} fC at {s[-1]:g} ps)")
    return sorted([int(round(x)) for x in s] + more)


def run_sweep_to_zero(d, name, vctrl, code, seed=0, skews_ps=SKEWS_PS, header=None):
    """run_sweep, run again over a widened sweep (widened) while its charge keeps one sign, until it changes sign.
    Each sweep is its own run in its own folder, so the two readings that bracket the zero share one run's history.
    Every reading must be settled."""
    sweep = run_sweep(d, name, vctrl, code, seed, skews_ps, header)
    sweep.check_settled()
    k = 0
    while (wide := widened(sweep.skews, sweep.charges)) is not None:
        k += 1
        sweep = run_sweep(d, f"{name}_wide{k}", vctrl, code, seed, wide, header)
        sweep.check_settled()
    return sweep


def _settled_run(d, side, inc, header, vctrl, code, run_ps):
    """One run of run_ps in the order given, run again with every unsettled skew held a cycle longer, up to RERUNS
    times. Returns its rows and the number of reruns."""
    longer = {}
    for attempt in range(RERUNS + 1):
        got = _run(d, side, inc, header, vctrl, code, run_ps, longer)
        late = [s for s, q, b, _ in got if not abs(q - b) <= SETTLE_FC]
        if not late or attempt == RERUNS:
            return got, attempt
        for s in late:
            longer[s] = longer.get(s, 0) + 1


def _run(d, side, inc, header, vctrl, code, run_ps, longer):
    """One transient: (skew, charge read, charge of the cycle before, dump's distance) for each skew of run_ps."""
    (d / "charge.dat").unlink(missing_ok=True)
    cycles, read = schedule(run_ps, longer)
    text = deck(inc, header or ps.header_noseed(), vctrl, c1_node(), code, cycles)
    ps.run(text, d, side)
    data = load_columns(d / "charge.dat", 4)
    starts = [T0 + k * TREF - WINDOW_LEAD for k in range(len(cycles))]
    t = data[:, 0]
    q = [x * 1e15 for x in cycle_charges(t, data[:, 1], starts, TREF)]
    dump = [x / TREF * 1e3 for x in cycle_charges(t, data[:, 2] - data[:, 3], starts, TREF)]
    return [(s, q[k], q[k - 1], dump[k]) for s, k in zip(run_ps, read)]
