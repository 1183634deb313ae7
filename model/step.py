#!/usr/bin/env python3
"""The loop model from loop close in Icarus: phase error at every reference cycle, and the cycle at which 64
consecutive in-window cycles completed."""
import argparse
import sys
import tempfile

import sim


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
