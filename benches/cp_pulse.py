#!/usr/bin/env python3
"""cp_pulse: charge per reference cycle against phase skew, PFD + pump + bias on transistors at the lock voltage."""
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

TREF = 4e-9
EDGE = 20e-12                    # 0-100 % edge of the ideal sources
RSRC = "1k"                      # their source impedance
PUMP = 6
ICP = 60e-6 * (10 + PUMP)        # nominal Icp, 960 uA
# skew = t_fb - t_ref: a late fb charges the filter
SKEWS_PS = [-150, -100, -10, 10, 100, 150]
# Each skew is held two cycles and read on the second: the first after a step differs by up to 12 fC, the charge
# that the cycle before left on C2. The first skew starts from the operating point, which needs no extra cycle.
HOLD = 2
SETTLE = 0
T0 = 1e-9                        # first reference edge
WINDOW_LEAD = 1e-9               # a cycle's window starts this long before its reference edge
BALANCE_AT = 100
# Largest step 3 ps, against the project's 2 ps, to save a third of the CPU time. Trap lost its step ('trouble with
# node ref', 40 to 120 ps after a reference edge) at 6 ps and above at tt, also with 1 or 10 fF on ref and under gear,
# and at 4 ps at ff.
TSTEP = 3e-12
# The lock window's input load on up and on dn, as charge per volt of a full swing at tt (0.26 fF at ss, 0.35 at ff).
# The leaf itself would add 106 transistors, a third of the deck's CPU time.
LOCKWIN_LOAD = 0.3e-15
# Lock voltage at N = 16 per corner, as the loop bench printed it in the sign-off run of 64dc15e (README). Benches
# share no results, so the figures are held here and must follow the loop bench when the VCO changes.
VCTRL_LOCK = {"tt": 0.4425, "ss": 0.4965, "ff": 0.4627, "ss_fastrc": 0.4394, "ff_slowrc": 0.4987}


class BenchError(RuntimeError):
    pass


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
    """Charge of current i over [s, s + period) for each start s, by the trapezoid rule on the simulator's own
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


def zero_skew(skews, charges):
    """The skew at which the net charge is zero, linear between the two sweep points that bracket it. The charge
    must rise with skew through exactly one sign change."""
    s, q = np.asarray(skews, float), np.asarray(charges, float)
    if len(s) != len(q) or len(s) < 2 or np.any(np.diff(s) <= 0):
        raise BenchError("the sweep's skews must rise")
    if q[0] >= 0 or q[-1] <= 0:
        raise BenchError(f"the net charge does not change sign over the sweep ({q[0]:.3g} .. {q[-1]:.3g})")
    ch = [k for k in range(len(q) - 1) if (q[k] < 0) != (q[k + 1] < 0)]
    if len(ch) != 1:
        raise BenchError(f"the net charge changes sign {len(ch)} times over the sweep")
    k = ch[0]
    return float(s[k] - q[k] * (s[k + 1] - s[k]) / (q[k + 1] - q[k]))


def slopes(skews, charges):
    """Least-squares slope of charge against skew over skew >= 0 (up side) and skew <= 0 (down side)."""
    s, q = np.asarray(skews, float), np.asarray(charges, float)
    out = []
    for side in (s >= 0, s <= 0):
        if np.count_nonzero(side) < 3:
            raise BenchError("fewer than three sweep points on one side of zero skew")
        out.append(float(np.polyfit(s[side], q[side], 1)[0]))
    if out[0] <= 0 or out[1] <= 0:
        raise BenchError(f"a charge slope is not positive (up {out[0]:.3g}, down {out[1]:.3g}): up and dn swapped?")
    return out[0], out[1]


def balance_pct(skews, charges, at=BALANCE_AT):
    """100 (Q(+at) + Q(-at)) / ((Q(+at) - Q(-at)) / 2): net charge of equal and opposite skews against the mean."""
    s = list(skews)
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
def vctrl_for(corner):
    if os.environ.get("CP_VCTRL"):
        return float(os.environ["CP_VCTRL"]), "CP_VCTRL"
    if corner not in VCTRL_LOCK:
        raise BenchError(f"no lock voltage for corner '{corner}': the corners are {', '.join(VCTRL_LOCK)}")
    return VCTRL_LOCK[corner], "loop bench's lock voltage at this corner (sign-off run of 64dc15e)"


def edges():
    """Reference rising edges and fb skews (s), one a cycle: settle cycles, then each skew held HOLD cycles."""
    seq = [SKEWS_PS[0]] * SETTLE + [x for x in SKEWS_PS for _ in range(HOLD)]
    refs = [T0 + k * TREF for k in range(len(seq))]
    return refs, [x * 1e-12 for x in seq]


def clock_pwl(rises):
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, 1.0), (r + TREF / 2 - EDGE / 2, 1.0), (r + TREF / 2 + EDGE / 2, 0.0)]
    vdd = ps.vdd()
    return "PWL(" + " ".join(f"{t:.6e} {v * vdd:g}" for t, v in pts) + ")"


def deck(includes, header, vctrl, c1):
    refs, skews = edges()
    fbs = [r + s for r, s in zip(refs, skews)]
    t_stop = refs[-1] + TREF - WINDOW_LEAD + 20e-12
    return "\n".join([
        "* cp_pulse: PFD + pump + bias, charge per reference cycle against skew (generated by benches/cp_pulse.py)",
        header, ps.OPTIONS, includes,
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
        f"xcp up upb dn dnb {' '.join('vdd' if PUMP >> b & 1 else '0' for b in (2, 1, 0))} vdd iref cpo vdd 0 cp",
        "Vq cpo vcp 0",
        "xlf vcp vctrl 0 lf",
        f".ic v(vcp)={vctrl} v(vctrl)={vctrl} v(xlf.{c1})={vctrl}",
        ".save i(Vq)",
        ".control",
        "set wr_singlescale",
        f"tran {TSTEP:.3g} {t_stop:.6e} 0 {TSTEP:.3g}",
        "wrdata charge.dat i(Vq)",
        ".endc", ".end"]) + "\n"


def c1_node():
    """The lf leaf's node between R1 and C1 (the 120 pF capacitor), for its .ic."""
    files = ps._netlist_files()
    src = next((f for f in files if f.stem == "lf"), None)
    if src is None:
        raise BenchError("no lf netlist")
    for ln in src.read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].upper().startswith("C") and "120p" in ln:
            return tok[1] if tok[2] in ("vss", "0") else tok[2]
    raise BenchError(f"{src}: no 120 pF capacitor (C1) found")


def sweep(name, seed, vctrl, c1):
    """One transient: the charge read on the last cycle of each skew, in fC."""
    d = ps.workdir(f"cp_pulse/{name}")
    (d / "charge.dat").unlink(missing_ok=True)
    inc = ps.mismatched_includes(d, seed) if seed else ps.netlist_includes()
    ps.run(deck(inc, ps.header_noseed(), vctrl, c1), d, "pulse")
    data = load_columns(d / "charge.dat", 2)
    refs, _ = edges()
    read = [refs[SETTLE + k * HOLD + HOLD - 1] - WINDOW_LEAD for k in range(len(SKEWS_PS))]
    prev = [r - TREF for r in read]
    q = [x * 1e15 for x in cycle_charges(data[:, 0], data[:, 1], read, TREF)]
    q_prev = [x * 1e15 for x in cycle_charges(data[:, 0], data[:, 1], prev, TREF)]
    return q, q_prev


def cpu_min():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru.ru_utime + ru.ru_stime) / 60


def main():
    corner = ps.corner_name()
    vctrl, source = vctrl_for(corner)
    seeds = [int(x) for x in os.environ.get("CP_SEEDS", "1 2 3 4").split()]
    c1 = c1_node()
    print(f"# cp_pulse, corner {corner}, pump code {PUMP} (Icp nominal {ICP * 1e6:.0f} uA)")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"# vctrl from: {source}")
    balances, offsets, ups, dns = [], [], [], []
    for seed in [0] + seeds:
        tag = f"seed{seed}" if seed else "nominal"
        q, q_prev = sweep(tag, seed, vctrl, c1)
        up, dn = slopes(SKEWS_PS, q)
        off = zero_skew(SKEWS_PS, q)
        bal = balance_pct(SKEWS_PS, q)
        settle = max(abs(a - b) for a, b in zip(q, q_prev))
        print(f"# {tag}: charge (fC) at skew (ps) " + ", ".join(f"{s}: {x:.2f}" for s, x in zip(SKEWS_PS, q)))
        print(f"{tag}_slope_up_fc_per_ps = {up:.4f}")
        print(f"{tag}_slope_dn_fc_per_ps = {dn:.4f}")
        print(f"{tag}_static_offset_ps = {off:.2f}")
        print(f"{tag}_balance_pct = {bal:.2f}")
        print(f"{tag}_first_cycle_change_fc = {settle:.3f}")
        print(f"# {tag}: cpu {cpu_min():.2f} min", flush=True)
        balances.append(bal)
        offsets.append(off)
        if seed:
            ups.append(up)
            dns.append(dn)
        else:
            nominal = (up, dn)
    print(f"slope_up_fc_per_ps = {nominal[0]:.4f}")
    print(f"slope_dn_fc_per_ps = {nominal[1]:.4f}")
    print(f"slope_up_seeds_fc_per_ps = {min(ups):.4f} .. {max(ups):.4f}")
    print(f"slope_dn_seeds_fc_per_ps = {min(dns):.4f} .. {max(dns):.4f}")
    print(f"cp_balance_signed_pct = {worst(balances):.2f}")
    print(f"cp_balance_pct = {abs(worst(balances)):.2f}")
    print(f"static_offset_signed_ps = {worst(offsets):.2f}")
    print(f"static_offset_ps = {abs(worst(offsets)):.2f}")
    print(f"cpu_min = {cpu_min():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, BenchError) as e:
        print(f"FAIL: {e}")
        sys.exit(2)
