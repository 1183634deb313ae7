#!/usr/bin/env python3
"""VCO oscillating-port bench: the large-signal capacitance the running VCO presents on vctrl, and its supply current,
at one corner, for given bands (default 0 and 7), shaped and fallback, at a given trim (default 100).

Each case is one run from the forced-latched start: vctrl holds V0 for SETTLE cycles, steps by DV in 50 ps and holds
for HOLD cycles. The charge drawn from the vctrl source between a ck rising edge before the step and the AFTER-th
ck rising edge after it (the same ring phase at both ends, so the periodic charge cancels) is the port's
large-signal charge: C_port = dQ / DV. f and the supply current are measured over four whole cycles before the step.
(benches/vco_port.py of the F3 review is a different bench: small-signal .ac with the ring nodes held at DC.)
Prints cport_bandB[_fb]_ff, f_bandB[_fb]_ghz, idd_bandB[_fb]_ua. Exits non-zero on any failed simulation.
usage: CORNER=tt python3 benches/vco_osc_port.py [--trim N] [--v0 V] [band ...]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pleat_spice as ps  # noqa: E402
import bands  # noqa: E402  (the design table)
import vco_tune  # noqa: E402  (the forced-latched start)

SETTLE, HOLD, AFTER, DV = 14, 14, 10, 0.1
CYCLES = 4            # whole cycles between tf1 and tf2
BIAS = ("* bias leaf: ib_ring -> ib, vmid -> vfix; the pump reference iref and ib_misc into 0.35 V stand-ins\n"
        "xbias vdd vdd vss iref ib vmisc vfix vlo vhi bias\nViref iref vss 0.35\nVmisc vmisc vss 0.35")


def settle_time(band):
    return SETTLE / (0.8e9 * bands.F_BOT[band])


def deck(band, shaped, code, v0, vdd):
    f_hi, f_lo = 1.15e9 * bands.F_TOP[band], 0.8e9 * bands.F_BOT[band]
    T, Tl = 1 / f_hi, 1 / f_lo
    ts = settle_time(band)
    en = " ".join("vdd" if k <= band else "vss" for k in range(1, 8))
    tr = " ".join("vdd" if code >> b & 1 else "vss" for b in (2, 1, 0))
    mid = vdd / 2
    return "\n".join([
        f"* vco oscillating port: band {band}, {'shaped' if shaped else 'fallback'}, trim {code:03b}",
        ps.header(), ps.netlist_includes(), "vdd vdd 0 {vdd}", "vss vss 0 0", BIAS,
        f"vctrl vctrl vss pwl(0 {v0} {ts:.6g} {v0} {ts + 50e-12:.6g} {v0 + DV} {ts + HOLD * Tl:.6g} {v0 + DV})",
        f"xvco vctrl vfix {en} {'vdd' if shaped else 'vss'} {tr} ib ck ckb vdd vss vco",
        "cck ck vss 3f", "cckb ckb vss 3f", *vco_tune.start_ic("xvco"),
        ".control", f"tran {T / 50:.4g} {ts + HOLD * Tl:.6g} 0 {T / 50:.4g} uic",
        f"meas tran tf1 when v(ck)={mid} rise=1 from={ts - 7 * Tl:.6g}",
        f"meas tran tf2 when v(ck)={mid} rise={CYCLES + 1} from={ts - 7 * Tl:.6g}",
        "meas tran idd avg i(vdd) from=tf1 to=tf2",
        f"meas tran ta when v(ck)={mid} rise=1 from={ts - 1.5 * Tl:.6g}",
        f"meas tran tb when v(ck)={mid} rise={AFTER} from={ts:.6g}",
        "meas tran q integ i(vctrl) from=ta to=tb",
        ".endc", ".end"])


def port_figures(r, ts):
    """f over CYCLES whole cycles, the current drawn from vdd and the charge drawn from vctrl over the step.

    ngspice's source currents flow into the + terminal, so a source that delivers current reads negative."""
    tf1, tf2, ta, tb = r["tf1"], r["tf2"], r["ta"], r["tb"]
    if not (tf1 < tf2 <= ts and ta < ts < tb):
        raise ps.SimError(f"ck edges out of order around the step at {ts:.4g} s: tf1 {tf1:.4g}, tf2 {tf2:.4g},"
                          f" ta {ta:.4g}, tb {tb:.4g}")
    return {"f_ghz": CYCLES / (tf2 - tf1) / 1e9, "idd_ua": -r["idd"] * 1e6, "cport_ff": -r["q"] / DV * 1e15}


def main():
    args = sys.argv[1:]
    code, v0 = 4, 0.30
    if "--trim" in args:
        i = args.index("--trim"); code = int(args[i + 1]); del args[i:i + 2]
    if "--v0" in args:
        i = args.index("--v0"); v0 = float(args[i + 1]); del args[i:i + 2]
    blist = [int(a) for a in args] or [0, 7]
    vdd = ps.vdd()
    print(f"* vco oscillating port bench at {ps.corner_name()}; trim {code:03b}; vctrl {v0} -> {v0 + DV} V;"
          " bias: bias leaf")
    bad = 0
    for band in blist:
        for shaped in (True, False):
            sfx = "" if shaped else "_fb"
            try:
                r = ps.run(deck(band, shaped, code, v0, vdd), ps.workdir(f"vco_osc_port/b{band}{sfx}"), name="run")
                fig = port_figures(r, settle_time(band))
            except (ps.SimError, KeyError) as e:
                print(f"FAIL band{band}{sfx}: {str(e)[:200]}")
                bad += 1
                continue
            print(f"f_band{band}{sfx}_ghz = {fig['f_ghz']:.4f}")
            print(f"idd_band{band}{sfx}_ua = {fig['idd_ua']:.1f}")
            print(f"cport_band{band}{sfx}_ff = {fig['cport_ff']:.1f}")
    print(f"vco_osc_port_failures = {bad}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
