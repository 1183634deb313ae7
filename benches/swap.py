#!/usr/bin/env python3
"""Swap ladder at one corner (default tt): the loop closed on behavioural stand-ins first, then each block swapped
for its transistors, one at a time, in the order below; each step prints whether the loop held lock.

Each step is a design run of benches/loop.py (settle 4, hold 8 reference cycles) with the remaining stand-ins
(benches/behav). While the VCO is behavioural its codes are the stand-in's own (band 0, trim 4, 0.3119 V for
4.0 GHz); the last step, the transistor VCO, re-measures them. A step that loses lock is printed as such and the
ladder goes on; the exit status is non-zero if any step failed to run or lost lock."""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ORDER = ["lf", "bias", "refmon", "vpreset", "fcount", "lockwin", "pfd", "cp", "divider", "bypass_mux", "outbuf", "vco"]
WINDOW_PS = 80.0


def step_result(returncode, stdout, stderr):
    """The figures a loop run printed (design_hold8_ prefix dropped), its lock error in ps, and why the step failed
    to run (None when it ran): a non-zero exit, no lock error or two of them, or one that is not a finite magnitude."""
    pairs = [(k.replace("design_hold8_", ""), v) for k, v in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)]
    figs = dict(pairs)
    if returncode != 0 or "lock_error_ps" not in figs:
        return figs, None, stderr.strip().splitlines()[-1] if stderr.strip() else returncode
    if len({v for k, v in pairs if k == "lock_error_ps"}) > 1:
        return figs, None, "two different lock_error_ps printed"
    try:
        err = float(figs["lock_error_ps"])
    except ValueError:
        err = math.nan
    if not (math.isfinite(err) and err >= 0):
        return figs, None, f"lock_error_ps = {figs['lock_error_ps']} is not a magnitude"
    return figs, err, None


def held(err):
    return err <= WINDOW_PS


def main():
    behav = list(ORDER)
    bad = 0
    steps = [None] + ORDER
    for k, swapped in enumerate(steps):
        if swapped:
            behav.remove(swapped)
        cmd = [sys.executable, str(ROOT / "benches/loop.py"), "--behav", ",".join(behav), "--settle", "4", "--hold", "8"]
        if "vco" in behav:
            cmd += ["--codes", "0,4,0.3119"]
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        label = f"step {k:2d} {'all behavioural' if not swapped else 'swap ' + swapped:18s}"
        figs, err, why = step_result(p.returncode, p.stdout, p.stderr)
        if why is not None:
            bad += 1
            print(f"{label} RUN FAILED: {why}")
            continue
        locked = held(err)
        bad += 0 if locked else 1
        print(f"{label} lock_error_ps = {err:7.2f}  f_out_ghz = {figs.get('f_out_ghz')}  "
              f"power_mw = {figs.get('power_mw')}  {'locked' if locked else 'LOST LOCK'}", flush=True)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
