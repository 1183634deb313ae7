#!/usr/bin/env python3
"""The loop model from loop close in Icarus: phase error at every reference cycle, and the cycle at which 64
consecutive in-window cycles completed."""
import argparse
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import fit
import sim

FREF = 250e6


@dataclass
class Fitted:
    """One loop at one corner and N, as a bench measured it. Shaped mode; pump code N - 10."""
    corner: str
    n: int
    band: int
    trim: int
    curve: list                 # [(vctrl V, f Hz)] of the band in use, three or more points, rising in vctrl
    cport: float                # VCO tuning port, F
    i_up: float                 # each side's current while on at the lock voltage, A
    i_dn: float
    t_reset: float              # PFD reset, both pump sides on, s
    div_latency: float          # VCO edge to fb edge, s
    filt: dict                  # lf leaf at the corner: r1, c1, c2, r3, c3 (ohm, F), wiring included
    window: float = 80e-12      # lock window, s
    extra: tuple = ()           # the pump's extra charge against skew: (s, equivalent time in s), fit.Pump's


def params_text(f):
    """The model's include (model/fit.py's sv_params) for a Fitted loop."""
    curve = fit.Curve([v for v, _ in f.curve], [x for _, x in f.curve])
    up, dn = fit.Table([0.0, 1.0], [f.i_up] * 2), fit.Table([0.0, 1.0], [f.i_dn] * 2)
    vlock = curve.solve(f.n * FREF, lo=f.curve[0][0], hi=f.curve[-1][0])
    # From loop close only the band in use, its port and pump code N - 10 enter: the other slots repeat them, and
    # the preset values are never read because the preset stays off. The trim is held at the code fitted.
    p = {"corner": f.corner, **f.filt, "trim_fit": f.trim, "trim_step": 0.0, "t_reset": f.t_reset,
         "div_latency": f.div_latency, "window": f.window, "r_preset": 50.0, "v_mid": 0.35, "v_lo": 0.20, "v_hi": 0.50,
         "curves": {mode: {b: curve for b in range(8)} for mode in (0, 1)},
         "cport": {mode: {b: f.cport for b in range(8)} for mode in (0, 1)},
         "i_up": {c: up for c in range(8)}, "i_dn": {c: dn for c in range(8)}, "extra": list(f.extra),
         # lock_f3db is read only by a phase step after lock, which respond() does not make
         "lock": {f.n: {"band": f.band, "vctrl": vlock, "f3db": 0.0}}}
    return fit.sv_params(p)


def respond(fitted, start_ps, cycles, work=None, step_at=None, step_ps=0.0):
    """The real-number model (pleat_analog_model.sv, in Icarus) from loop close at the N and codes of `fitted`.

    The loop is closed with every filter node at the model's own lock voltage, so it starts at exactly N f_ref,
    and the reference leads fb by start_ps (ps). Returns (errors, count_cycle): errors[k] is the phase error in ps
    of the k-th phase comparison with the pump on (k = 0 is the start error; positive when the reference leads),
    `cycles` of them; count_cycle is the 1-based cycle that completes 64 consecutive in-window cycles, or None.
    With step_at, the reference moves step_ps earlier (positive: it leads by more, as the start) from comparison
    step_at on.
    work: build folder (a new temporary one by default). Raises sim.ModelSimError if the model does not run.
    """
    if step_at is not None and (not 2 <= step_at < cycles or not step_ps):
        raise ValueError(f"a step of {step_ps} ps at comparison {step_at} of {cycles}")
    work = Path(work or tempfile.mkdtemp(prefix="pleat_step_"))
    work.mkdir(parents=True, exist_ok=True)
    params = work / sim.PARAMS_NAME
    params.write_text(params_text(fitted))
    sim.build("icarus", params, work)
    args = dict(n=fitted.n, start_ps=start_ps, cycles=cycles)
    if step_at is not None:
        # the testbench moves the reference later by step_ps, from the edge after the one that made comparison
        # step_cycle, so its first stepped comparison is step_cycle + 1 (0-based). It then also holds the step's
        # -3 dB frequency to lock f3db, which params_text leaves at zero, so its failure count is not read here.
        args.update(step_cycle=step_at - 1, step_ps=-step_ps)
    errors, figures, _ = sim.run("icarus", work, **args)
    if len(errors) < cycles:
        raise sim.ModelSimError(f"the model gave {len(errors)} phase errors, {cycles} asked for")
    count = int(figures["lock_count_cycle"])
    return errors[:cycles], (count if count > 0 else None)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("params", help="parameter file written by benches/model.py (pleat_model_params.svh)")
    ap.add_argument("n", type=int, help="divide ratio, 10 to 16")
    ap.add_argument("start_ps", type=float, help="phase error at loop close, ps (positive: reference leads)")
    ap.add_argument("--cycles", type=int, default=300, help="reference cycles after loop close")
    ap.add_argument("--work", help="build folder (a new temporary one by default)")
    a = ap.parse_args()
    if not 10 <= a.n <= 16:
        ap.error("n must be 10 to 16")
    work = a.work or tempfile.mkdtemp(prefix="pleat_step_")
    try:
        sim.build("icarus", a.params, work)
        errors, figures, asserts = sim.run("icarus", work, n=a.n, start_ps=a.start_ps, cycles=a.cycles)
    except sim.ModelSimError as e:
        print(f"step: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
    for k, e in enumerate(errors, 1):
        print(f"cycle {k} error_ps {e:.3f}")
    print(f"lock_count_cycle = {int(figures['lock_count_cycle'])}")
    for line in asserts:
        print(line)
    print(f"failures = {int(figures['failures'])}")
    sys.exit(1 if figures["failures"] else 0)


if __name__ == "__main__":
    main()
