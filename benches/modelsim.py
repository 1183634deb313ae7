#!/usr/bin/env python3
"""Model benches in Icarus and Verilator: assertion failures, and figures on which the two simulators disagree."""
import argparse
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import sim  # noqa: E402

TOOLS = ("icarus", "verilator")
# phase steps at both ends of the divide range, and the settling run of the loop bench (300 ps at loop close). The
# steps stay inside the pump's steep region near zero (about +-10 ps), where the loop equations' gain holds.
CASES = {
    "step16": {"n": 16, "step_ps": 2, "step_cycle": 150, "cycles": 500},
    "step10": {"n": 10, "step_ps": 2, "step_cycle": 150, "cycles": 500},
    "settle16": {"n": 16, "start_ps": 300, "cycles": 300},
}
AGREEMENT = 0.01


def cpu_min():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60


def disagreements(figures, ran):
    """One line for each figure {(case, key): {tool: value}} of a case that every simulator ran, where a simulator
    did not print it, a value is not a number, or the values differ by more than AGREEMENT of the larger."""
    out = []
    for (name, key), by_tool in sorted(figures.items()):
        tools = ran.get(name, set())
        if len(tools) < len(TOOLS):
            continue                     # a case that did not run in one simulator is already a failure
        missing = sorted(tools - set(by_tool))
        if missing:
            out.append(f"# {name} {key}: not printed by {', '.join(missing)}")
            continue
        if not all(math.isfinite(v) for v in by_tool.values()):
            out.append(f"# {name} {key}: not a number: {by_tool}")
            continue
        lo, hi = min(by_tool.values()), max(by_tool.values())
        if abs(hi - lo) > AGREEMENT * max(abs(hi), abs(lo)):
            out.append(f"# {name} {key}: the simulators differ: {by_tool}")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("params", nargs="?", default=str(ROOT / "model/params_tt.svh"),
                    help="parameter file (default: the committed tt fit, model/params_tt.svh)")
    ap.add_argument("--work", default=str(ROOT / "build/work/modelsim"))
    a = ap.parse_args()
    work = Path(a.work)
    failures = 0
    figures, ran = {}, {}
    for tool in TOOLS:
        try:
            sim.build(tool, a.params, work / tool)
        except sim.ModelSimError as e:
            print(f"# {tool}: FAILED: {e}")
            failures += len(CASES)
            continue
        for name, args in CASES.items():
            try:
                _, figs, asserts = sim.run(tool, work / tool, **args)
            except sim.ModelSimError as e:
                print(f"# {tool} {name}: FAILED: {e}")
                failures += 1
                continue
            ran.setdefault(name, set()).add(tool)
            for line in asserts:
                print(f"# {tool} {name}: {line}")
            failures += int(figs["failures"])
            for key, value in figs.items():
                if key != "failures":
                    figures.setdefault((name, key), {})[tool] = value
                    print(f"{tool}_{name}_{key} = {value:g}")

    for line in disagreements(figures, ran):
        failures += 1
        print(line)
    print(f"failures = {failures}")
    print(f"cpu_min = {cpu_min():.2f}")
    sys.exit(0)


if __name__ == "__main__":
    main()
