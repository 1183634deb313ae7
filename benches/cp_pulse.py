#!/usr/bin/env python3
"""cp_pulse: charge per reference cycle against phase skew, PFD + pump + bias on transistors, over the lock window."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
import pleat_spice as ps  # noqa: E402
import pump_charge as pc  # noqa: E402

PUMP = 6
ICP = pc.I_U * (10 + PUMP)       # nominal Icp, 960 uA
# Locks fall anywhere in 0.20 to 0.50 V (band search accept points), so the pump is judged at both ends and vmid.
VOLTAGES = (0.20, 0.35, 0.50)
SEEDS = (1, 2, 3, 4)
BenchError = pc.BenchError

# Row figures: (name printed, key of a sweep's figures); each row judges the largest magnitude
ROWS = (("cp_balance_pct", "balance_pct"), ("static_offset_ps", "offset_ps"),
        ("slope_ratio_error_pct", "ratio_error_pct"), ("extra_charge_pct", "extra_pct"), ("dump_mv", "dump_mv"))


def limits(path=ROOT / "signoff/pleat.toml"):
    """The cp_pulse rows' maxima from the sign-off configuration, by figure name."""
    specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    out = {s["figure"].split(".", 1)[1]: float(s["max"]) for s in specs
           if s.get("figure", "").startswith("cp_pulse.") and "max" in s}
    missing = [name for name, _ in ROWS if name not in out]
    if missing:
        raise BenchError(f"{path}: no row with a max for cp_pulse figure(s) {', '.join(missing)}")
    return out


def figures(sweep):
    f = sweep.figures()
    f["ratio_error_pct"] = 100 * (f["slope_ratio"] - 1)
    f["reruns"] = sweep.reruns
    return f


def worst_voltage(by_voltage, maxima):
    """The voltage whose nominal sweep comes nearest to (or furthest beyond) a row's limit: largest |figure| / max
    over the rows. Returns (voltage, row name, that share)."""
    if not by_voltage:
        raise BenchError("no nominal sweep")
    best = None
    for v, f in by_voltage.items():
        for name, key in ROWS:
            share = abs(f[key]) / maxima[name]
            if best is None or share > best[2]:
                best = (v, name, share)
    return best


def worst_rows(swept):
    """{row name: (figure of largest magnitude with its sign, the sweep it came from)} over {tag: figures}."""
    if not swept:
        raise BenchError("no sweep")
    out = {}
    for name, key in ROWS:
        tag = max(swept, key=lambda t: abs(swept[t][key]))
        out[name] = (swept[tag][key], tag)
    return out


def report(tag, f):
    print(f"{tag}_slope_up_fc_per_ps = {f['slope_up']:.4f}")
    print(f"{tag}_slope_dn_fc_per_ps = {f['slope_dn']:.4f}")
    print(f"{tag}_slope_ratio = {f['slope_ratio']:.4f}")
    print(f"{tag}_static_offset_ps = {f['offset_ps']:.2f}")
    print(f"{tag}_slope_at_offset_fc_per_ps = {f['slope_at_offset']:.4f}")
    print(f"{tag}_extra_charge_pct = {f['extra_pct']:.1f}")
    print(f"{tag}_extra_charge_fc = {f['extra_fc']:.2f}")
    print(f"{tag}_extra_charge_at_ps = {f['extra_at_ps']:.0f}")
    print(f"{tag}_dump_mv = {f['dump_mv']:.1f}")
    print(f"{tag}_balance_pct = {f['balance_pct']:.2f}")
    print(f"{tag}_settle_fc = {f['settle_fc']:.3f}")
    print(f"{tag}_reruns = {f['reruns']}")


def measure(tag, vctrl, seed, problems):
    """One sweep's figures, or None with the reason in problems when a reading did not settle or a figure could
    not be read."""
    s = pc.run_sweep(ps.workdir("cp_pulse"), tag, vctrl, PUMP, seed)
    print(f"# {tag}: charge (fC) at skew (ps), and on the cycle before: "
          + ", ".join(f"{x}: {q:.2f} / {b:.2f}" for x, q, b in zip(s.skews, s.charges, s.before)))
    try:
        s.check_settled()
        f = figures(s)
    except BenchError as e:
        problems.append(f"{tag}: {e}")
        print(f"# {tag}: {e}")
        return None
    report(tag, f)
    print(f"# {tag}: cpu {ps.cpu_min():.2f} min", flush=True)
    return f


def main():
    corner = ps.corner_name()
    maxima = limits()
    seeds = [int(x) for x in os.environ.get("CP_SEEDS", " ".join(map(str, SEEDS))).split()]
    print(f"# cp_pulse, corner {corner}, pump code {PUMP} (Icp nominal {ICP * 1e6:.0f} uA), "
          f"skews {pc.SKEWS_PS[0]} to {pc.SKEWS_PS[-1]} ps, {pc.NEAR_STEP_PS} ps steps within +-{pc.NEAR_PS} ps")
    print(f"# a reading is settled within {pc.SETTLE_FC:g} fC of the cycle before it; extra charge near zero: "
          f"Q(s) - Q(0) - k s for 0 < |s| <= {pc.EXTRA_PS} ps, k the side's slope beyond +-{pc.NEAR_PS} ps, "
          "as a share of k |s|; dump: mean of v(dump) - v(vcp) over a read cycle, worst over the sweep")
    problems, swept = [], {}
    nominal = {}
    for v in VOLTAGES:
        tag = f"nominal_{v:.2f}v".replace("0.", "0p", 1)
        f = measure(tag, v, 0, problems)
        if f:
            nominal[v] = swept[tag] = f
    v_worst, row, share = worst_voltage(nominal, maxima)
    print(f"seed_vctrl_v = {v_worst:.2f}")
    print(f"# seeds at {v_worst:.2f} V, where nominal's {row} is {100 * share:.0f} % of its limit"
          + ("" if len(nominal) == len(VOLTAGES) else " (of the settled nominal sweeps)"))
    for seed in seeds:
        f = measure(f"seed{seed}", v_worst, seed, problems)
        if f:
            swept[f"seed{seed}"] = f
    if problems:
        raise BenchError("; ".join(problems))
    for name, (value, tag) in worst_rows(swept).items():
        print(f"{name} = {abs(value):.2f}")
        print(f"# {name}: worst {value:+.2f} at {tag}")
    print(f"cpu_min = {ps.cpu_min():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, BenchError) as e:
        print(f"FAIL: {e}")
        print(f"cpu_min = {ps.cpu_min():.2f}")
        sys.exit(2)
