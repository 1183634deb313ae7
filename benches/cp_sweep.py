#!/usr/bin/env python3
"""cp_sweep (design-review F9): the charge pump's up and down currents against the pump-node voltage.

For each pump code, one cp instance has up forced on (dn off) and a second has dn forced on (up off), each into its
own vctrl source swept 0.15 to 0.55 V by .dc; iref is an ideal 60 uA sink (the pump is judged against its own
reference; the bias's own I_u per corner is the bias start-up bench's figure). Prints I_up, I_dn and I_up/I_dn at
0.15, 0.23, 0.35, 0.47 and 0.55 V, and over 0.23 to 0.47 V the worst error of each current against I_u (10 + pump)
and the worst up/down mismatch. A third instance has up and dn both on (the locked state: the dump node then
carries nothing): its net current into vctrl, as a share of Icp, is a second mismatch figure; the worse one counts. Corners: tt, ss and ss_fastrc (CORNERS env to change); exits non-zero on a failed run.
usage: benches/cp_sweep.py [codes...]   (default: every code 0..7); CP_PLOT=FILE.png also draws I_up and I_dn
against vctrl for the corners run (generated plot, named by its bench and corners)
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

IU = 60e-6
POINTS = [0.15, 0.23, 0.35, 0.47, 0.55]
LIMIT_ERR, LIMIT_MM, LIMIT_EDGE = 5.0, 3.0, 80.0  # % (F9): Icp +-5 %, up/down +-3 % in 0.23-0.47 V, >= 80 % at the ends


def deck(codes):
    x = [ps.header(), ps.netlist_includes(), "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0", "Vsw sw 0 0.35"]
    for c in codes:
        b = [(c >> k) & 1 for k in (2, 1, 0)]
        bits = " ".join("hi" if v else "lo" for v in b)
        for side, (u, ub, d, db) in (("u", ("hi", "lo", "lo", "hi")), ("d", ("lo", "hi", "hi", "lo")),
                                     ("b", ("hi", "lo", "hi", "lo"))):
            x.append(f"Xc{side}{c} {u} {ub} {d} {db} {bits} hi ir{side}{c} v{side}{c} vdd 0 cp")
            x.append(f"Ii{side}{c} ir{side}{c} 0 {IU}")
            x.append(f"Vv{side}{c} v{side}{c} 0 dc 0 ac 0")
            # every vctrl source follows the sweep source through an E source (one sweep for all)
            x[-1] = f"Ev{side}{c} v{side}{c} 0 sw 0 1"
            x.append(f"Vm{side}{c} v{side}{c}m 0 0")
    # measure the current through 0 V sources in series: rebuild with series ammeters
    out = []
    for ln in x:
        if ln.startswith("Ev"):
            tag = ln.split()[0][2:]
            out.append(f"Ev{tag} v{tag}s 0 sw 0 1")
            out.append(f"Vm{tag} v{tag} v{tag}s 0")
        elif ln.startswith("Vm"):
            continue
        else:
            out.append(ln)
    out.append(".control")
    out.append("dc Vsw 0.15 0.55 0.01")
    prints = []
    for c in codes:
        out.append(f"let iu{c} = i(vmu{c})")
        out.append(f"let id{c} = -i(vmd{c})")
        out.append(f"let ib{c} = i(vmb{c})")
        prints += [f"iu{c}", f"id{c}", f"ib{c}"]
    out.append("wrdata cp_sweep.txt " + " ".join(prints))
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def main():
    codes = [int(a) for a in sys.argv[1:]] or list(range(8))
    corners = os.environ.get("CORNERS", "tt ss ss_fastrc").split()
    ok = True
    curves = {}
    for corner in corners:
        os.environ["CORNER"] = corner
        d = Path(os.environ.get("CP_WORK", ps.ROOT / "build/work/cp")) / f"cp_sweep_{corner}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "cp_sweep.txt").unlink(missing_ok=True)
        try:
            ps.run(deck(codes), d, "cp_sweep")
        except ps.SimError as e:
            print(f"cp_sweep {corner}: FAILED: {e}")
            ok = False
            continue
        rows = [list(map(float, ln.split())) for ln in (d / "cp_sweep.txt").read_text().splitlines()[1:] if ln.strip()]
        if not rows:
            print(f"cp_sweep {corner}: FAILED: no data written")
            ok = False
            continue
        v = [r[0] for r in rows]
        print(f"# cp_sweep (benches/cp_sweep.py), corner {corner}, iref = ideal {IU * 1e6:.0f} uA; currents in uA")
        worst_err, worst_mm, worst_edge = 0.0, 0.0, 1e9
        for k, c in enumerate(codes):
            iu = [r[1 + 6 * k] for r in rows]  # wrdata repeats the scale before each vector
            idn = [r[3 + 6 * k] for r in rows]
            inet = [r[5 + 6 * k] for r in rows]
            curves[(corner, c)] = (v, iu, idn)
            nom = IU * (10 + c)
            for p in POINTS:
                j = min(range(len(v)), key=lambda i: abs(v[i] - p))
                print(f"{corner}.code{c}.v{p:.2f}: i_up = {iu[j] * 1e6:.2f} i_dn = {idn[j] * 1e6:.2f} "
                      f"ratio = {iu[j] / idn[j]:.4f} i_net_both_on = {inet[j] * 1e6:.2f}")
                if p in (0.15, 0.55):
                    worst_edge = min(worst_edge, 100 * iu[j] / nom, 100 * idn[j] / nom)
            win = [i for i in range(len(v)) if 0.23 - 1e-9 <= v[i] <= 0.47 + 1e-9]
            err = max(max(abs(iu[i] / nom - 1), abs(idn[i] / nom - 1)) for i in win) * 100
            mm = max(abs(iu[i] / idn[i] - 1) for i in win) * 100
            mmb = max(abs(inet[i]) / nom for i in win) * 100
            print(f"{corner}_code{c}_net_both_on_pct = {mmb:.2f}")
            mm = max(mm, mmb)
            print(f"{corner}_code{c}_err_pct = {err:.2f}")
            print(f"{corner}_code{c}_mismatch_pct = {mm:.2f}")
            worst_err, worst_mm = max(worst_err, err), max(worst_mm, mm)
        print(f"{corner}_worst_icp_err_pct = {worst_err:.2f}   (limit {LIMIT_ERR})")
        print(f"{corner}_worst_mismatch_pct = {worst_mm:.2f}   (limit {LIMIT_MM})")
        print(f"{corner}_min_edge_pct = {worst_edge:.1f}   (at 0.15 and 0.55 V, limit {LIMIT_EDGE})")
        met = worst_err <= LIMIT_ERR and worst_mm <= LIMIT_MM and worst_edge >= LIMIT_EDGE
        print(f"{corner}_f9_met = {1 if met else 0}")
    if os.environ.get("CP_PLOT") and curves:
        plot(curves, os.environ["CP_PLOT"])
    sys.exit(0 if ok else 1)


def plot(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for (corner, c), (v, iu, idn) in sorted(curves.items()):
        if c not in (0, 6):
            continue
        nom = IU * (10 + c)
        ax.plot(v, [100 * i / nom for i in iu], label=f"up, {corner}, pump {c}")
        ax.plot(v, [100 * i / nom for i in idn], "--", label=f"down, {corner}, pump {c}")
    for y in (95, 105):
        ax.axhline(y, color="grey", lw=0.5)
    ax.axhline(80, color="red", lw=0.5)
    ax.axvspan(0.23, 0.47, color="green", alpha=0.08)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("current / I_u (10 + pump)  (%)")
    ax.set_ylim(50, 115)
    ax.set_title("cp: pump current vs vctrl (generated by benches/cp_sweep.py)", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
