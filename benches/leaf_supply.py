#!/usr/bin/env python3
"""leaf_supply: the static supply current of each of the leaves cp, bias and vpreset at one corner (CORNER, default tt).

cp at pump 0 and 6, en high, up = dn = 0 (both currents into the dump node), vcp held at 0.35 V, iref fed by an
ideal 60 uA sink (its 60 uA is not counted here); cp with en low; bias (iref, ib_ring, ib_misc held at 0.40/0.35/
0.35 V: their currents are drawn from those sources, not vdd); vpreset holding vmid (en high) and released (en low),
vcp held at the tap by a source. One .op each; prints microamps drawn from vdd.
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402


def deck():
    return ps.header() + ps.netlist_includes() + """
Vhi hi 0 {vdd}
Vlo lo 0 0
Vc0 vdd_c0 0 {vdd}
Xc0 lo hi lo hi lo lo lo hi ir0 vcp0 vdd_c0 0 cp
Ii0 ir0 0 60u
Vp0 vcp0 0 0.35
Vc6 vdd_c6 0 {vdd}
Xc6 lo hi lo hi hi hi lo hi ir6 vcp6 vdd_c6 0 cp
Ii6 ir6 0 60u
Vp6 vcp6 0 0.35
Vcx vdd_cx 0 {vdd}
Xcx lo hi lo hi lo lo lo lo irx vcpx vdd_cx 0 cp
Iix irx 0 60u
Vpx vcpx 0 0.35
Vb vdd_b 0 {vdd}
Xb hi vdd_b 0 ibi ibr ibm vmid vlo vhi bias
Vbi ibi 0 0.40
Vbr ibr 0 0.35
Vbm ibm 0 0.35
Vv1 vdd_v1 0 {vdd}
Xv1 vc1 vmid vlo vhi lo lo hi vdd_v1 0 vpreset
Vq1 vc1 0 {vdd/2}
Vv2 vdd_v2 0 {vdd}
Xv2 vc2 vmid vlo vhi lo lo lo vdd_v2 0 vpreset
Vq2 vc2 0 {vdd/2}
.control
op
let cp_pump0_ua = -1e6*i(vc0)
let cp_pump6_ua = -1e6*i(vc6)
let cp_en_low_ua = -1e6*i(vcx)
let bias_ua = -1e6*i(vb)
let vpreset_hold_ua = -1e6*i(vv1)
let vpreset_released_ua = -1e6*i(vv2)
print cp_pump0_ua cp_pump6_ua cp_en_low_ua bias_ua vpreset_hold_ua vpreset_released_ua
.endc
.end
"""


# Each leaf's own supply source. The deck prints the drawn current in uA (ngspice's source current flows into the +
# terminal, so it is negated there): ngspice prints a negative number, or one in amps, to six digits instead of
# seven, which moves the last printed digit of a figure.
SUPPLIES = {"cp_pump0_ua": "vc0", "cp_pump6_ua": "vc6", "cp_en_low_ua": "vcx", "bias_ua": "vb",
            "vpreset_hold_ua": "vv1", "vpreset_released_ua": "vv2"}


def supply_figures(m):
    """Microamps drawn from each leaf's supply source, as the .op printed them."""
    fig = {}
    for name in SUPPLIES:
        if name not in m or not math.isfinite(m[name]):
            raise ps.SimError(f"{name} not printed as a number")
        fig[name] = m[name]
    return fig


def main():
    c = ps.corner_name()
    d = ps.workdir("leaf_supply") if os.environ.get("SIGNOFF_DIR") else ps.ROOT / "build/work/cp" / f"leaf_supply_{c}"
    d.mkdir(parents=True, exist_ok=True)
    try:
        m = ps.run(deck(), d, "supply")
    except ps.SimError as e:
        print(f"leaf_supply {c}: FAILED: {e}")
        sys.exit(1)
    try:
        fig = supply_figures(m)
    except ps.SimError as e:
        print(f"leaf_supply {c}: FAILED: {e}")
        sys.exit(1)
    print(f"# leaf_supply (benches/leaf_supply.py), corner {c}: microamps from vdd")
    for k, x in fig.items():
        print(f"{c}_{k} = {x:.1f}")


if __name__ == "__main__":
    main()
