#!/usr/bin/env python3
"""bias_startup: the bias starts from every node at 0 V and from every node at vdd, at every corner, and I_u.

Each run holds vdd and en high from t = 0 with uic and .ic on every node of the bias instance (all 0, or all vdd),
loads iref, ib_ring and ib_misc with 0.40 / 0.35 / 0.35 V sources (a pump diode's gate and a ring's mirror sit near
there), runs 300 ns (50 ps steps) and reads the currents and taps over the last 50 ns. Started means I_u within 2 % of
its value from the other start and above half the nominal 60 uA. Prints per corner and start: i_u, i_ring, i_misc,
vmid, vlo, vhi, supply current, and the start-up's kick current (Nsk) against the core's (Nc1); exits non-zero if a
run fails, a start does not start, or the kick carries more than 1 % of the core current once the bias runs.
usage: benches/bias_startup.py   (CORNERS env: default every corner)
"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

KICK_MAX_PCT = 1.0    # start-up current once running, as a share of the core's (design review R4)


def bias_nodes():
    text = (ps.ROOT / "build/netlists/bias.spice").read_text()
    ports = re.search(r"^\.subckt bias (.*)$", text, re.M).group(1).split()
    nets = set()
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "NRC" and not ln.startswith("*"):
            nets.update(t[1:5] if t[0][0] == "N" else t[1:3])
    return sorted(n for n in nets if n not in ports and n not in ("vss", "vdd")), ports


def deck(start):
    internal, _ = bias_nodes()
    v0 = "0" if start == "zero" else "{vdd}"
    ics = " ".join(f"v(xb.{n})={v0}" for n in internal)
    ics += f" v(vmid)={v0} v(vlo)={v0} v(vhi)={v0}"
    return (ps.header() + ps.OPTIONS + ps.netlist_includes() + f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vir iref 0 0.40
Vrg ibr 0 0.35
Vms ibm 0 0.35
Xb en vdd 0 iref ibr ibm vmid vlo vhi bias
.save all @n.xb.nsk[ids] @n.xb.nc1[ids]
.ic {ics}
.control
tran 50p 300n uic
meas tran i_u avg i(vir) from=250n to=300n
meas tran i_ring avg i(vrg) from=250n to=300n
meas tran i_misc avg i(vms) from=250n to=300n
meas tran vmid avg v(vmid) from=250n to=300n
meas tran vlo avg v(vlo) from=250n to=300n
meas tran vhi avg v(vhi) from=250n to=300n
meas tran i_vdd avg i(vdd) from=250n to=300n
meas tran i_kick avg @n.xb.nsk[ids] from=250n to=300n
meas tran i_core avg @n.xb.nc1[ids] from=250n to=300n
.endc
.end
""")


def start_figures(m):
    """Currents drawn from the iref, ib_ring, ib_misc and vdd sources (uA, positive out of the source) and the taps."""
    fig = {"i_u_ua": -m["i_u"] * 1e6, "i_ring_ua": -m["i_ring"] * 1e6, "i_misc_ua": -m["i_misc"] * 1e6,
           "vmid": m["vmid"], "vlo": m["vlo"], "vhi": m["vhi"], "i_supply_ua": -m["i_vdd"] * 1e6,
           "i_kick_na": m["i_kick"] * 1e9, "i_core_ua": m["i_core"] * 1e6}
    if not all(math.isfinite(x) for x in fig.values()):
        raise ps.SimError(f"a bias measure is not a number: {m}")
    if fig["i_core_ua"] <= 0:
        raise ps.SimError(f"the core carries no current ({fig['i_core_ua']:.3g} uA)")
    fig["kick_pct"] = 100 * abs(fig["i_kick_na"]) * 1e-3 / fig["i_core_ua"]
    return fig


def kick_off(kick_pct, limit=KICK_MAX_PCT):
    """The start-up's kick device carries at most limit % of the core current once the bias runs."""
    return math.isfinite(kick_pct) and kick_pct <= limit


def started(i_zero_ua, i_vdd_ua):
    """Both starts give the same I_u (within 2 % of the larger) and above half the nominal 60 uA."""
    return abs(i_zero_ua - i_vdd_ua) <= 0.02 * max(abs(i_zero_ua), abs(i_vdd_ua)) and min(i_zero_ua, i_vdd_ua) > 30.0


def main():
    corners = os.environ.get("CORNERS", "tt ss ff ss_fastrc ff_slowrc").split()
    ok = True
    for c in corners:
        os.environ["CORNER"] = c
        got = {}
        for start in ("zero", "vdd"):
            d = Path(os.environ.get("SIGNOFF_DIR") or ps.ROOT / "build/work/cp") / f"bias_startup_{c}_{start}"
            d.mkdir(parents=True, exist_ok=True)
            try:
                m = start_figures(ps.run(deck(start), d, "bias"))
            except (ps.SimError, KeyError) as e:
                print(f"bias_startup {c} {start}: FAILED: {e}")
                ok = False
                continue
            got[start] = m
            print(f"{c}.{start}: i_u_ua = {m['i_u_ua']:.2f} i_ring_ua = {m['i_ring_ua']:.2f} "
                  f"i_misc_ua = {m['i_misc_ua']:.2f} vmid = {m['vmid']:.4f} vlo = {m['vlo']:.4f} "
                  f"vhi = {m['vhi']:.4f} i_supply_ua = {m['i_supply_ua']:.1f} i_kick_na = {m['i_kick_na']:.3f} "
                  f"i_core_ua = {m['i_core_ua']:.2f} kick_pct = {m['kick_pct']:.4f}")
            if not kick_off(m["kick_pct"]):
                print(f"bias_startup {c} {start}: FAILED: the kick carries {m['kick_pct']:.2f} % of the core current")
                ok = False
        if len(got) == 2:
            a, b = got["zero"]["i_u_ua"], got["vdd"]["i_u_ua"]
            both = started(a, b)
            print(f"{c}_i_u_ua = {a:.2f}")
            print(f"{c}_started = {1 if both else 0}")
            ok &= both
    print(f"bias_startup_pass = {1 if ok else 0}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
