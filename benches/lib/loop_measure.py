"""Measurements of the loop bench, each on arrays of edge times or node voltages (seconds, volts, farads)."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _edges(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError(f"{name}: not a list of finite times")
    if len(x) > 1 and np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: times are not increasing")
    return x


def phase_errors(ref, fb, window):
    """Phase error of each reference edge: its nearest feedback edge minus itself (positive: ref leads, pump up).
    A reference edge with no feedback edge within window is an error, since the pairing would be a guess."""
    ref, fb = _edges(ref, "ref"), _edges(fb, "fb")
    if not len(ref) or not len(fb):
        raise MeasureError("no reference or no feedback edges")
    idx = np.searchsorted(fb, ref)
    lo, hi = np.clip(idx - 1, 0, len(fb) - 1), np.clip(idx, 0, len(fb) - 1)
    near = np.where(np.abs(fb[lo] - ref) <= np.abs(fb[hi] - ref), fb[lo], fb[hi])
    err = near - ref
    if np.any(np.abs(err) > window):
        k = int(np.argmax(np.abs(err) > window))
        raise MeasureError(f"reference edge {k} at {ref[k]:.4e} s has no feedback edge within {window:.3g} s")
    return err


def lock_cycle(inwin, count):
    """Index of the cycle that completes the first run of count consecutive in-window cycles, or None."""
    run = 0
    for k, bit in enumerate(inwin):
        if bit not in (0, 1, True, False):
            raise MeasureError(f"inwin[{k}] = {bit!r} is not a logic level")
        run = run + 1 if bit else 0
        if run == count:
            return k
    return None


def logic_levels(v, vdd):
    """Logic level of each sampled voltage; a sample between 30 % and 70 % of vdd is undecided, hence an error."""
    v = np.asarray(v, dtype=float)
    if np.any((v > 0.3 * vdd) & (v < 0.7 * vdd)) or not np.all(np.isfinite(v)):
        raise MeasureError(f"a logic sample lies between 30 % and 70 % of {vdd} V")
    return (v >= 0.7 * vdd).astype(int)


def edges_per_period(ck, fb):
    """Number of VCO rising edges in each feedback period [fb[k], fb[k+1])."""
    ck, fb = _edges(ck, "ck"), _edges(fb, "fb")
    if len(fb) < 2:
        raise MeasureError("fewer than two feedback edges")
    if ck[0] > fb[0] or ck[-1] < fb[-1]:
        raise MeasureError("the VCO edges do not cover the feedback periods")
    return np.diff(np.searchsorted(ck, fb))


def filter_charge(t, nodes, caps, t_points):
    """Charge stored in the filter's capacitors at each of t_points. nodes maps a node name to its voltage array
    (ground is '0'); caps is a list of (node_a, node_b, farads). The pump's net charge over an interval is the change
    of this sum between two quiet points, since the resistors between the capacitors only move charge among them."""
    t = _edges(t, "t")
    tp = np.asarray(t_points, dtype=float)
    if tp.min() < t[0] or tp.max() > t[-1]:
        raise MeasureError("a charge point lies outside the simulated time")
    if not caps:
        raise MeasureError("no filter capacitors")

    def v(name):
        if name == "0":
            return np.zeros(len(tp))
        if name not in nodes:
            raise MeasureError(f"node {name} was not saved")
        return np.interp(tp, t, nodes[name])
    return sum(c * (v(a) - v(b)) for a, b, c in caps)


def charge_zero(errors, charges):
    """Least-squares line through the cycles' (phase error, pump charge): returns (gain, zero), charge = gain x
    (error - zero). zero is the error at which the pump delivers no net charge (its static offset)."""
    e, q = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if e.shape != q.shape or len(e) < 3:
        raise MeasureError(f"{len(e)} phase errors against {len(q)} charges: three cycles or more are needed")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise MeasureError("a phase error or charge is not a number")
    if np.ptp(e) < 1e-12:
        raise MeasureError("the phase errors span under 1 ps: no gain can be fitted")
    gain, offset = np.polyfit(e, q, 1)
    return float(gain), float(-offset / gain) if gain else math.inf


def wrong_signs(errors, charges, floor, zero=0.0):
    """Cycles whose pump charge has the wrong sign for their phase error, the error taken from zero (the pump's
    no-charge point). Errors within floor of zero are not judged; returns (wrong, judged)."""
    e, q = np.asarray(errors, dtype=float) - zero, np.asarray(charges, dtype=float)
    if e.shape != q.shape or not len(e):
        raise MeasureError(f"{len(e)} phase errors against {len(q)} charges")
    judged = np.abs(e) >= floor
    wrong = judged & (np.sign(e) != np.sign(q))
    return int(wrong.sum()), int(judged.sum())


def reference_spur(edges, fref):
    """Reference sideband of a clock, in dBc, from its rising edges: the timing deviation from a straight-line fit,
    as phase, and its component at fref (narrow-band phase modulation: sideband = amplitude / 2)."""
    te = _edges(edges, "clock")
    if len(te) < 16:
        raise MeasureError("fewer than 16 clock edges")
    k = np.arange(len(te))
    fit = np.polyfit(k, te, 1)
    phase = 2 * math.pi * (te - np.polyval(fit, k)) / fit[0]
    amp = 2 * abs(np.mean(phase * np.exp(-2j * math.pi * fref * te)))
    return 20 * math.log10(max(amp / 2, 1e-12)), 1 / fit[0]


def average_power(t, idd, vdd, t0, t1):
    """Supply power over [t0, t1] from the current into the supply source (ngspice: negative when supplying)."""
    t = _edges(t, "t")
    w = (t >= t0) & (t <= t1)
    if t0 >= t1 or w.sum() < 2:
        raise MeasureError("power window holds fewer than two samples")
    return float(-np.trapezoid(np.asarray(idd)[w], t[w]) / (t[w][-1] - t[w][0]) * vdd)


def pwl_fit(points):
    """Sorted (v, f) pairs of a tuning curve, checked to rise with v; f(v) between them is linear."""
    pts = sorted((float(v), float(f)) for v, f in points)
    if len(pts) < 5:
        raise MeasureError(f"{len(pts)} tuning points; five or more are needed")
    if any(b[1] <= a[1] for a, b in zip(pts, pts[1:])):
        raise MeasureError("the tuning curve does not rise with the control voltage")
    return pts


def pwl_solve(pts, f):
    """Control voltage at which the piecewise-linear curve pts reaches f."""
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if f0 <= f <= f1:
            return v0 + (f - f0) * (v1 - v0) / (f1 - f0)
    raise MeasureError(f"{f / 1e9:.4f} GHz lies outside the fitted curve "
                       f"({pts[0][1] / 1e9:.4f}-{pts[-1][1] / 1e9:.4f} GHz)")


def pwl_slope(pts, v):
    """Slope (Hz/V) of the piecewise-linear curve at v."""
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if v0 <= v <= v1:
            return (f1 - f0) / (v1 - v0)
    raise MeasureError(f"{v} V lies outside the fitted curve")


def edge_frequency(edges, t0, t1, least=6):
    """Mean frequency of the rising edges inside (t0, t1): edges less one, over the time from first to last."""
    e = _edges(edges, "edges")
    e = e[(e > t0) & (e < t1)]
    if len(e) < least:
        raise MeasureError(f"{len(e)} edges between {t0:.4e} and {t1:.4e} s, {least} needed")
    return (len(e) - 1) / (e[-1] - e[0])


def divider_latency(ck, fb):
    """For each feedback edge, its delay after the last VCO edge before it."""
    ck, fb = _edges(ck, "ck"), _edges(fb, "fb")
    if not len(fb) or not len(ck) or ck[0] >= fb[0]:
        raise MeasureError("a feedback edge has no VCO edge before it")
    return fb - ck[np.searchsorted(ck, fb) - 1]


def step_error(run, model, start):
    """Largest difference between two phase-error responses taken cycle by cycle, as a share of the start error
    (1 is 100 %), and the index of that cycle. Both must be the same length and start is their common start."""
    r, m = np.asarray(run, dtype=float), np.asarray(model, dtype=float)
    if r.ndim != 1 or r.shape != m.shape or not len(r):
        raise MeasureError(f"responses of {r.shape} and {m.shape} cycles")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(m))) or not start > 0:
        raise MeasureError("a response holds a non-finite value, or the start error is not positive")
    diff = np.abs(r - m)
    k = int(np.argmax(diff))
    return float(diff[k] / start), k


def small_step_error(run, model, at, step, before=8, band=0.1):
    """Difference of two responses to a small phase step made once both have settled: each is taken from its own
    level before the step (the mean of the `before` cycles ahead of index at), since the two loops settle to
    different static offsets. The largest difference, cycle by cycle, as a share of the step (1 is 100 %), is taken
    over the cycles up to the later of the two settling points, after which each stays within band x step of its
    level. Returns (worst, k, settled_run, settled_model), k and the settling points counted from the step.

    The first cycle of each response must show the step to within a quarter of it (a misplaced or wrongly scaled
    step is an error), and each must settle with `before` cycles to spare before the end, since a response still
    moving cannot be judged."""
    r, m = np.asarray(run, dtype=float), np.asarray(model, dtype=float)
    if r.ndim != 1 or r.shape != m.shape:
        raise MeasureError(f"responses of {r.shape} and {m.shape} cycles")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(m))) or not step or not math.isfinite(step):
        raise MeasureError("a response holds a non-finite value, or the step is zero")
    if not before <= at <= len(r) - 2 * before:
        raise MeasureError(f"a step at cycle {at} of {len(r)} leaves under {before} cycles before it or"
                           f" {2 * before} after it")
    settled = []
    for name, x in (("run", r), ("model", m)):
        y = x[at:] - np.mean(x[at - before:at])
        if abs(y[0] - step) > abs(step) / 4:
            raise MeasureError(f"the {name}'s first cycle after the step moved {y[0]:.3g} against {step:.3g}")
        out = np.flatnonzero(np.abs(y) > band * abs(step))
        k = int(out[-1]) + 1
        if k > len(y) - before:
            raise MeasureError(f"the {name}'s response to the step left its {band:.0%} band at cycle {k} of"
                               f" {len(y)}: not settled")
        settled.append((k, y))
    span = max(settled[0][0], settled[1][0])
    diff = np.abs(settled[0][1][:span] - settled[1][1][:span])
    k = int(np.argmax(diff))
    return float(diff[k] / abs(step)), k, settled[0][0], settled[1][0]
