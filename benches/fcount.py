#!/usr/bin/env python3
"""Frequency-counter bench: fcount counting the transistor prescaler's output held at divide-by-2.

The prescaler (presc23, mc low as the divider's rst holds it) is clocked by an ideal clock with a realistic edge
(25 ps 0-100 %) at 2.5, 3.2 and 4.0 GHz and at the corner's overspeed frequency (1.2 x the VCO's highest); its
output drives fcount's ck (and the swallow counter's input charge, 0.47 fF, as in the divider). clr is released,
gate is high for 32 reference cycles (128 ns, edges 20 ps, its phase to the clock arbitrary), then q8..q0 are read
1 ns and 6 ns after the gate closes: both reads must be equal (static) and within 1 of f / 2 x 128 ns (the gate's
phase). Prints fc_<f>_count, fc_<f>_expected and fcount_failures; exits non-zero on any miss or failed simulation.
usage: CORNER=tt python3 benches/fcount.py [f_GHz ...]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

# 1.2 x the VCO's highest frequency at the corner: the one table in benches/lib/vco_tune.py.
F_OVER = vco_tune.F_OVERSPEED
TR = 25e-12
TGATE = 128e-9       # 32 cycles of the 250 MHz reference
STEPS = 50


def run_f(f, d):
    vdd = ps.vdd()
    T = 1.0 / f
    t_clr = 1.0e-9
    t_g = 2.0e-9 + 0.37 * T          # gate rises at an arbitrary phase of the clock
    t_end = t_g + TGATE
    t_r1, t_r2 = t_end + 1e-9, t_end + 6e-9
    bits = list(range(8, -1, -1))
    meas = [f"meas tran a{b} find v(q{b}) at={t_r1:.6e}" for b in bits]
    meas += [f"meas tran b{b} find v(q{b}) at={t_r2:.6e}" for b in bits]
    deck = ps.header() + ".option chgtol=1e-17\n" + ps.netlist_includes() + f"""
* fcount bench at {f / 1e9:.2f} GHz
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vck ck 0 pulse(0 {vdd} 100p {TR} {TR} {T / 2 - TR:.6e} {T:.6e})
vmc mc 0 0
xpre ck mc pout vdd vss presc23
* the swallow counter's input (its clock buffer), 0.47 fF of input charge at tt
csw pout 0 0.47f
vclr clr 0 pwl(0 0 50p {vdd} {t_clr:.6e} {vdd} {t_clr + 20e-12:.6e} 0)
vgate gate 0 pwl(0 0 {t_g:.6e} 0 {t_g + 20e-12:.6e} {vdd} {t_end:.6e} {vdd} {t_end + 20e-12:.6e} 0)
xfc pout gate clr q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss fcount
.control
tran {T / STEPS:.4e} {t_r2 + 0.1e-9:.6e} 0 {T / STEPS:.4e}
""" + "\n".join(meas) + "\n.endc\n.end\n"
    r = ps.run(deck, d, f"f{f / 1e9:.2f}")
    vals, bad = [], 0
    for pre, when in (("a", "first"), ("b", "second")):
        v, undecided = read_count(r, pre, vdd)
        for b, x in undecided:
            print(f"# q{b} = {x:.3f} V at the {when} read: not a logic level")
        vals.append(v)
        bad += len(undecided)
    return vals, bad


def read_count(r, pre, vdd):
    """The count from the levels of q8..q0 at one read, and the bits that sit at no logic level (NaN included)."""
    count, undecided = 0, []
    for b in range(8, -1, -1):
        x = r[f"{pre}{b}"]
        if not (x <= 0.2 * vdd or x >= 0.8 * vdd):  # an undecided level is a failure, never a guess
            undecided.append((b, x))
        count += (x > vdd / 2) << b
    return count, undecided


def expected_count(f):
    return f / 2 * TGATE


def count_misses(first, second, expected):
    """A count read twice must not change, and must lie within 1 of the expected count (the gate's phase)."""
    return (first != second) + (abs(first - expected) > 1)


def main():
    corner = ps.corner_name()
    fs = [float(x) * 1e9 for x in sys.argv[1:]] or [2.5e9, 3.2e9, 4.0e9, F_OVER[corner]]
    d = ps.workdir("fcount")
    failures = 0
    for f in fs:
        tag = f"{f / 1e9:.1f}".replace(".", "p")
        exp = expected_count(f)
        try:
            (c1, c2), bad = run_f(f, d)
        except ps.SimError as e:
            print(f"# {f / 1e9:.2f} GHz: simulation failed: {e}")
            print(f"fc_{tag}g_bad = 1")
            failures += 1
            continue
        bad += count_misses(c1, c2, exp)
        print(f"# {f / 1e9:.2f} GHz: count {c1} (read again 5 ns later: {c2}), expected {exp:.1f} +- 1")
        print(f"fc_{tag}g_count = {c1}")
        print(f"fc_{tag}g_expected = {exp:.1f}")
        print(f"fc_{tag}g_bad = {bad}")
        failures += bad
    print(f"fcount_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
