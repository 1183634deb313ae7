#!/usr/bin/env python3
"""cp_pulse: the charge pump switching as in lock (tt unless CORNER), on the loop filter.

cp at pump 6 (960 uA), iref an ideal 60 uA sink, up and dn both 100 ps wide every 4 ns (the tri-state PFD's reset
pulses in lock, no phase error), 20 ps edges; lf on vcp, everything starting at 0.35 V. After 100 ns of settling it
measures over 200 ns (50 cycles) the drift of C1's voltage, as the net charge per cycle in fC and as an equivalent
static phase offset (charge / Icp, ps); and the dump node's distance from vcp. Case B puts up 20 ps ahead of dn
(a 20 ps phase error): the charge per cycle should be Icp x 20 ps = 19.2 fC. Exits non-zero on a failed run.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

ICP = 960e-6


def deck(lead_ps):
    t_up = 1.0 - lead_ps / 1000  # ns: rising edge of up, dn rises at 1.0 ns; both fall at 1.1 ns
    return ps.header() + ps.netlist_includes() + f"""
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Vup up 0 pulse(0 {{vdd}} {t_up}n 20p 20p {0.1 + lead_ps / 1000 - 0.02}n 4n)
Vupb upb 0 pulse({{vdd}} 0 {t_up}n 20p 20p {0.1 + lead_ps / 1000 - 0.02}n 4n)
Vdn dn 0 pulse(0 {{vdd}} 1n 20p 20p 0.08n 4n)
Vdnb dnb 0 pulse({{vdd}} 0 1n 20p 20p 0.08n 4n)
Xc up upb dn dnb hi hi lo hi ir vcp vdd 0 cp
Ii ir 0 60u
Xf vcp vctrl 0 lf
.ic v(vcp)=0.35 v(vctrl)=0.35 v(xf.nz)=0.35 v(xc.dump)=0.35
.control
tran 5p 300n uic
meas tran v1 find v(xf.nz) at=100n
meas tran v2 find v(xf.nz) at=300n
meas tran dmax max v(xc.dump) from=100n to=300n
meas tran dmin min v(xc.dump) from=100n to=300n
meas tran vcpavg avg v(vcp) from=100n to=300n
.endc
.end
"""


def main():
    c = ps.corner_name()
    ok = True
    for name, lead in (("locked", 0), ("lead20ps", 20)):
        d = ps.ROOT / "build/work/cp" / f"cp_pulse_{c}_{name}"
        d.mkdir(parents=True, exist_ok=True)
        try:
            m = ps.run(deck(lead), d, "pulse")
        except ps.SimError as e:
            print(f"cp_pulse {c} {name}: FAILED: {e}")
            ok = False
            continue
        cs = float(ps.corners()[c]["params"]["cspread"])
        q = 1e15 * (m["v2"] - m["v1"]) * 120e-12 * cs / 50  # C1's charge gain a cycle (C2, C3 are ~3 %)
        print(f"# cp_pulse (benches/cp_pulse.py), corner {c}, case {name}")
        print(f"{c}_{name}_charge_per_cycle_fc = {q:.2f}")
        print(f"{c}_{name}_equiv_offset_ps = {q * 1e-15 / ICP * 1e12:.2f}")
        print(f"{c}_{name}_dump_minus_vcp_mv = {1e3 * (m['dmin'] - m['vcpavg']):.1f} .. {1e3 * (m['dmax'] - m['vcpavg']):.1f}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
