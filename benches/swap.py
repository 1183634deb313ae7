#!/usr/bin/env python3
"""Swap ladder at one corner (default tt): the loop closed on behavioural stand-ins first, then each block swapped
for its transistors, one at a time, in the order below; each step prints whether the loop held lock.

Each step is a design run of benches/loop.py (settle 4, hold 8 reference cycles) with the remaining stand-ins
(benches/behav). While the VCO is behavioural its codes are the stand-in's own (band 0, trim 4, 0.3119 V for
4.0 GHz); the last step, the transistor VCO, re-measures them. A step that loses lock is printed as such and the
ladder goes on; the exit status is non-zero if any step failed to run or lost lock."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ORDER = ["lf", "bias", "refmon", "vpreset", "fcount", "lockwin", "pfd", "cp", "divider", "bypass_mux", "outbuf", "vco"]
WINDOW_PS = 80.0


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
        figs = {k.replace("design_hold8_", ""): v for k, v in re.findall(r"^(\w+) = (\S+)$", p.stdout, re.M)}
        label = f"step {k:2d} {'all behavioural' if not swapped else 'swap ' + swapped:18s}"
        if p.returncode != 0 or "lock_error_ps" not in figs:
            bad += 1
            print(f"{label} RUN FAILED: {p.stderr.strip().splitlines()[-1] if p.stderr.strip() else p.returncode}")
            continue
        err = float(figs["lock_error_ps"])
        held = err <= WINDOW_PS
        bad += 0 if held else 1
        print(f"{label} lock_error_ps = {err:7.2f}  f_out_ghz = {figs.get('f_out_ghz')}  "
              f"power_mw = {figs.get('power_mw')}  {'locked' if held else 'LOST LOCK'}", flush=True)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
