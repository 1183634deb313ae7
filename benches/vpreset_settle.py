#!/usr/bin/env python3
"""vpreset_settle: the preset's settling on the real filter and its leakage once released.

Run A (bias + vpreset + lf, C1 starting at vdd/2): sel steps vmid -> vlo (60 ns) -> vhi (120 ns) -> vmid (180 ns);
for each change it prints the settling time to within 5 mV of the selected tap (last time the error exceeds 5 mV)
and the worst error from 32 ns after the change to the next change (limit 5 mV at 32 ns = 8 reference cycles).
Run B: held at vmid with C1 at vdd/2, released (en low) at 100 ns; prints the drift of vctrl over the next 1.3 us
(pump off: the pump is not in the deck). Figures at the corner of CORNER (CORNERS env for several); exits non-zero
on a failed run.
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

TOL = 5e-3


def pwl(pts):
    return "pwl(" + " ".join(f"{t}n {v}" for t, v in pts) + ")"


def deck(kind):
    if kind == "A":
        sel1 = "Vs1 sel1 0 pwl(0 0 120n 0 120.05n {vdd} 180n {vdd} 180.05n 0)"
        sel0 = "Vs0 sel0 0 pwl(0 0 60n 0 60.05n {vdd} 120n {vdd} 120.05n 0)"
        en = "Ven en 0 {vdd}"
        tstop, ctl = "240n", "wrdata vpre_a.txt v(vcp) v(vmid) v(vlo) v(vhi) v(vctrl)"
    else:
        sel1, sel0 = "Vs1 sel1 0 0", "Vs0 sel0 0 0"
        en = "Ven en 0 pwl(0 {vdd} 100n {vdd} 100.02n 0)"
        tstop = "1420n"
        ctl = ("meas tran v0 find v(vctrl) at=110n\nmeas tran v1 find v(vctrl) at=1410n\n"
               "let drift_mv = 1000*(v1-v0)\nprint drift_mv\nwrdata vpre_b.txt v(vcp) v(vctrl)")
    return ps.header() + ps.netlist_includes() + f"""
Vdd vdd 0 {{vdd}}
Vbe ben 0 {{vdd}}
{sel1}
{sel0}
{en}
Xb ben vdd 0 ir ibr ibm vmid vlo vhi bias
Vir ir 0 0.4
Vrg ibr 0 0.35
Vms ibm 0 0.35
Xp vcp vmid vlo vhi sel1 sel0 en vdd 0 vpreset
Xf vcp vctrl 0 lf
.ic v(xf.nz)={{vdd/2}} v(vcp)={{vdd/2}} v(vctrl)={{vdd/2}}
.control
* 5 ps steps: at 20 ps ngspice 45 stopped at a select edge ('timestep too small' on a 0.15 fF logic node)
tran 5p {tstop} uic
{ctl}
.endc
.end
"""


def read_wave(path):
    """Run A's wrdata table (time and value of vcp, vmid, vlo, vhi, vctrl): t, vcp and the three taps."""
    t, vcp, tap = [], [], {"vmid": [], "vlo": [], "vhi": []}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise ps.SimError(f"{path}:{n}: not a row of numbers")
        if len(row) != 10 or not all(math.isfinite(x) for x in row):
            raise ps.SimError(f"{path}:{n}: {len(row)} columns, 10 finite numbers expected")
        if len(set(row[0::2])) != 1 or (t and row[0] < t[-1]):
            raise ps.SimError(f"{path}:{n}: the time columns disagree or run backwards")
        t.append(row[0])
        vcp.append(row[1])
        for name, col in (("vmid", 3), ("vlo", 5), ("vhi", 7)):
            tap[name].append(row[col])
    return t, vcp, tap


def settling(t, vcp, tap, t0, t1):
    """For a select change at t0 (window to t1): the last time after t0 that |vcp - tap| exceeds TOL, and the worst
    error from 32 ns after t0 to t1."""
    idx = [i for i in range(len(t)) if t0 <= t[i] <= t1]
    late = [i for i in idx if abs(vcp[i] - tap[i]) > TOL]
    tail = [abs(vcp[i] - tap[i]) for i in idx if t[i] >= t0 + 32e-9]
    if not tail:
        raise ps.SimError(f"no samples from {(t0 + 32e-9) * 1e9:.0f} to {t1 * 1e9:.0f} ns")
    return (t[late[-1]] - t0) if late else 0.0, max(tail)


def preset_met(settle_s, error_v):
    return settle_s <= 32e-9 and error_v <= TOL


def main():
    ok = True
    for c in os.environ.get("CORNERS", os.environ.get("CORNER", "tt")).split():
        os.environ["CORNER"] = c
        d = ps.ROOT / "build/work/cp" / f"vpreset_{c}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "vpre_a.txt").unlink(missing_ok=True)
        try:
            ps.run(deck("A"), d, "vpre_a")
            mb = ps.run(deck("B"), d, "vpre_b") if os.environ.get("SKIP_RELEASE") != "1" else {"drift_mv": float("nan")}
        except ps.SimError as e:
            print(f"vpreset_settle {c}: FAILED: {e}")
            ok = False
            continue
        try:
            t, vcp, tap = read_wave(d / "vpre_a.txt")
        except (OSError, ps.SimError) as e:
            print(f"vpreset_settle {c}: FAILED: {e}")
            ok = False
            continue
        print(f"# vpreset_settle (benches/vpreset_settle.py), corner {c}")
        worst_ts, worst_e = 0.0, 0.0
        for t0, t1, name in ((60e-9, 120e-9, "vlo"), (120e-9, 180e-9, "vhi"), (180e-9, 240e-9, "vmid")):
            ts, e32 = settling(t, vcp, tap[name], t0, t1)
            print(f"{c}_settle_{name}_ns = {ts * 1e9:.1f}")
            print(f"{c}_err_after_32ns_{name}_mv = {e32 * 1e3:.2f}")
            worst_ts, worst_e = max(worst_ts, ts), max(worst_e, e32)
        print(f"{c}_settle_worst_ns = {worst_ts * 1e9:.1f}   (limit 32)")
        print(f"{c}_err_after_32ns_worst_mv = {worst_e * 1e3:.2f}   (limit 5)")
        print(f"{c}_release_drift_mv = {mb['drift_mv']:.3f}   (over 1.3 us, pump off)")
        met = preset_met(worst_ts, worst_e)
        print(f"{c}_preset_met = {1 if met else 0}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
