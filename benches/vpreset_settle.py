#!/usr/bin/env python3
"""vpreset_settle: the preset's settling on the real filter and its leakage once released.

Run A (bias + vpreset + lf, C1 starting at vdd/2): sel steps vmid -> vlo (60 ns) -> vhi (120 ns) -> vmid (180 ns);
for each change it prints the settling time to within 5 mV of the selected tap (last time the error exceeds 5 mV)
and the worst error from 32 ns after the change to the next change (limit 5 mV at 32 ns = 8 reference cycles).
Run B: held at vmid with C1 at vdd/2, released (en low) at 100 ns; prints the drift of vctrl over the next 1.3 us
(pump off: the pump is not in the deck). Figures at the corner of CORNER (CORNERS env for several); exits non-zero
on a failed run.
"""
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


def main():
    ok = True
    for c in os.environ.get("CORNERS", os.environ.get("CORNER", "tt")).split():
        os.environ["CORNER"] = c
        d = ps.ROOT / "build/work/cp" / f"vpreset_{c}"
        d.mkdir(parents=True, exist_ok=True)
        try:
            ps.run(deck("A"), d, "vpre_a")
            mb = ps.run(deck("B"), d, "vpre_b") if os.environ.get("SKIP_RELEASE") != "1" else {"drift_mv": float("nan")}
        except ps.SimError as e:
            print(f"vpreset_settle {c}: FAILED: {e}")
            ok = False
            continue
        rows = [list(map(float, ln.split())) for ln in (d / "vpre_a.txt").read_text().splitlines() if ln.strip()]
        t = [r[0] for r in rows]
        vcp = [r[1] for r in rows]
        tap = {"vmid": [r[3] for r in rows], "vlo": [r[5] for r in rows], "vhi": [r[7] for r in rows]}
        print(f"# vpreset_settle (benches/vpreset_settle.py), corner {c}")
        worst_ts, worst_e = 0.0, 0.0
        for t0, t1, name in ((60e-9, 120e-9, "vlo"), (120e-9, 180e-9, "vhi"), (180e-9, 240e-9, "vmid")):
            idx = [i for i in range(len(t)) if t0 <= t[i] <= t1]
            err = [abs(vcp[i] - tap[name][i]) for i in idx]
            late = [i for i, k in zip(idx, err) if k > TOL]
            ts = (t[late[-1]] - t0) if late else 0.0
            e32 = max(abs(vcp[i] - tap[name][i]) for i in idx if t[i] >= t0 + 32e-9)
            print(f"{c}_settle_{name}_ns = {ts * 1e9:.1f}")
            print(f"{c}_err_after_32ns_{name}_mv = {e32 * 1e3:.2f}")
            worst_ts, worst_e = max(worst_ts, ts), max(worst_e, e32)
        print(f"{c}_settle_worst_ns = {worst_ts * 1e9:.1f}   (limit 32)")
        print(f"{c}_err_after_32ns_worst_mv = {worst_e * 1e3:.2f}   (limit 5)")
        print(f"{c}_release_drift_mv = {mb['drift_mv']:.3f}   (over 1.3 us, pump off)")
        met = worst_ts <= 32e-9 and worst_e <= TOL
        print(f"{c}_preset_met = {1 if met else 0}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
