#!/usr/bin/env python3
"""Loop bench: the whole PLL on transistors at one corner, N = 16 (4.0 GHz), from loop close.

1. Re-measures at the corner what the loop needs (design-review F11): the ring trim by the logic's counting rule
   (band 4, vctrl = vmid), the band for 4.0 GHz (binary search at vmid, then the nearer bracketing band whose
   counts at 0.20 and 0.50 V bracket the target), and the control voltage that gives 4.0 GHz in that band.
2. Runs the whole deck (blocks/levels/pleat_analog.spice) from loop close: codes fixed by this bench (the logic is
   not built yet), vctrl, the pump node and C1 started at that voltage (.ic), the divider released so that its
   first edge meets a reference edge. An 11 ns probe first projects the CPU time of the full run.
3. Prints, over the last 64 reference cycles: lock_error_ps (worst |ref - fb| edge time at the PFD), power_mw
   (supply power of the whole analog part), spur_dbc (reference sideband of the output's phase), and the codes.

--behav pfd,cp,... swaps blocks for the stand-ins of benches/behav (the ladder of `make swap`); signoff runs none.
"""
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
N = 16
P, S = 8, 0
PUMP = N - 10          # Icp = I_u*(10 + pump): proportional to N, so the bandwidth holds over N
HOLD = 64              # reference cycles judged at the end
T_REF0 = 1e-9          # the probe's first reference edge; the reference runs from the start
T_RELEASE = 6e-9       # divider released after the reference monitor has seen a reference edge
T_PROBE = 11e-9        # probe length: the divider's first edge comes within N VCO cycles (4 ns) of its release
KVCO_DESIGN = 0.6e9    # design runs with --codes only: the ring's gain at 4.0 GHz for the frequency correction
LEVEL_BLOCKS = {"vco": "vco", "divider": "divider"}


def includes(behav):
    """Leaf netlists and levels, with the named blocks swapped for their behavioural stand-ins."""
    if os.environ.get("SIGNOFF_NETLIST"):
        if behav:
            raise ps.SimError("the behavioural stand-ins are for design runs, not for signoff")
        return ps.netlist_includes()
    lines = []
    for f in sorted((ps.ROOT / "build/netlists").glob("*.spice")):
        if f.stem not in behav:
            lines.append(f'.include "{f}"')
    for f in sorted((ps.ROOT / "blocks/levels").glob("*.spice")):
        if f.stem not in behav:
            lines.append(f'.include "{f}"')
    for b in sorted(behav):
        lines.append(f'.include "{ps.ROOT / "benches/behav" / (b + ".spice")}"')
    if not any("pleat_analog" in ln for ln in lines):
        raise ps.SimError("blocks/levels/pleat_analog.spice is missing")
    return "\n".join(lines) + "\n"


def c1_node(behav):
    """The lf leaf's internal node between R1 and C1 (the 120 pF capacitor), for its .ic."""
    src = ps.ROOT / ("benches/behav/lf.spice" if "lf" in behav else "build/netlists/lf.spice")
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        src = next(Path(p) for p in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M) if Path(p).stem == "lf")
    for ln in src.read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].upper().startswith("C") and "120p" in ln:
            return tok[1] if tok[2] in ("vss", "0") else tok[2]
    raise ps.SimError(f"{src}: no 120 pF capacitor (C1) found")


def bits(value, n):
    return [(value >> k) & 1 for k in reversed(range(n))]


def loop_deck(inc, codes, vlock, c1, t_stop, t_release, t_close, ring_ic, t_ref0, out="loop.dat"):
    band, trim = codes["band"], codes["trim"]
    en = [1 if band >= k else 0 for k in range(1, 8)]
    src = {"bias_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 0, "shaped": 1,
           "fc_gate": 0, "fc_clr": 1, "bp_sel": 1, "bp_rst_n": 1, "s": S}
    src.update({f"en{k}": en[k - 1] for k in range(1, 8)})
    src.update(dict(zip(["trim2", "trim1", "trim0"], bits(trim, 3))))
    src.update(dict(zip(["pump2", "pump1", "pump0"], bits(PUMP, 3))))
    src.update(dict(zip(["p3", "p2", "p1", "p0"], bits(P, 4))))
    lines = [f"* PLEAT loop bench: N = {N}, band {band}, trim {trim}, pump {PUMP}", ps.header(), ps.OPTIONS, inc,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for name, val in src.items():
        lines.append(f"V{name} {name} 0 {{{val}*vdd}}")
    # the reference runs from the start; the divider is held in reset until t_release, and the pump is enabled
    # (loop close) at t_close
    lines.append(f"Vdiv_rst div_rst 0 PWL(0 {{vdd}} {t_release:.6e} {{vdd}} {t_release + 20e-12:.6e} 0)")
    if t_close < t_stop:
        lines.append(f"Vcp_en cp_en 0 PWL(0 0 {t_close:.6e} 0 {t_close + 20e-12:.6e} {{vdd}})")
    else:
        lines.append("Vcp_en cp_en 0 0")
    lines.append(f"Vref ref 0 PULSE(0 {{vdd}} {t_ref0:.5e} 20p 20p {TREF / 2 - 20e-12:.4e} {TREF:.4e})")
    lines.append("xpa ref clk_out bias_en cp_en preset_en preset_sel1 preset_sel0 en1 en2 en3 en4 en5 en6 en7 shaped"
                 " trim2 trim1 trim0 pump2 pump1 pump0 p3 p2 p1 p0 s div_rst fc_gate fc_clr q8 q7 q6 q5 q4 q3 q2"
                 " q1 q0 bp_sel bp_rst_n inwin side ref_ok ack vdd vss pleat_analog")
    lines.append("Cload clk_out 0 20f")
    lines.append(f".ic v(xpa.vctrl)={vlock:.5f} v(xpa.vcp)={vlock:.5f} v(xpa.xlf.{c1})={vlock:.5f}")
    lines += vco_tune.start_ic("xpa.xvco") if ring_ic else []
    # only what is written is kept: storing every node of a 270 ns run took ngspice 3.4 GB, five corners at once
    # nearly all of the machine's memory
    vecs = "v(ref) v(xpa.fb) v(xpa.ck) v(xpa.vctrl) i(Vdd) v(clk_out) v(inwin)"
    lines.append(f".save {vecs}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {ps.TMAX:.3g} {t_stop:.5e} 0 {ps.TMAX:.3g}",
              f"wrdata {out} {vecs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behav", default="", help="blocks swapped for behavioural stand-ins, comma-separated")
    ap.add_argument("--settle", type=int, default=2, help="reference cycles allowed to settle before the hold")
    ap.add_argument("--hold", type=int, default=HOLD, help="reference cycles judged (64 for the rows; fewer only "
                    "for quick design runs, which then print no row figure)")
    ap.add_argument("--codes", help="design runs only: BAND,TRIM,VLOCK instead of the re-measure (no row figure)")
    ap.add_argument("--csv", help="write the lock transient (t, vctrl, phase error) to this CSV")
    a = ap.parse_args()
    behav = {b for b in a.behav.split(",") if b}
    vdd = ps.vdd()
    d = ps.workdir("loop" + ("_b_" + "_".join(sorted(behav)) if behav else ""))
    inc = includes(behav)
    t0 = cpu_s()

    # 1. re-measure the ring at this corner: trim, band, lock voltage
    ring_ic = "vco" not in behav
    if a.codes:
        band, trim, vlock = (f(x) for f, x in zip((int, int, float), a.codes.split(",")))
        kvco = KVCO_DESIGN
    else:
        tune = vco_tune.Tuner(d, ps.header(), inc, vdd, ring_ic)
        trim = tune.trim_rule()
        band, vlock = tune.band_for(N * FREF)
        kvco = tune.kvco
    print(f"trim_code = {trim}")
    print(f"band_code = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"remeasure_cpu_min = {(cpu_s() - t0) / 60:.2f}")

    codes = {"band": band, "trim": trim}
    c1 = c1_node(behav)

    # the ring in the whole deck carries the divider and the mux on its clock, which the tuning runs do not: an
    # 8 ns run of the whole deck with the pump off measures its frequency at vlock, and one Newton step on the
    # tuning slope corrects vlock, so that the loop closes without a frequency step to pull in
    ps.run(loop_deck(inc, codes, vlock, c1, 8e-9, T_RELEASE, 1.0, ring_ic, T_REF0, "freq.dat"), d, "freq")
    fr = np.loadtxt(d / "freq.dat", skiprows=1)
    ck = ps.crossings(fr[:, 0], fr[:, 3], vdd / 2)
    ck = ck[ck > 3e-9]
    if len(ck) < 8:
        raise ps.SimError(f"frequency run: only {len(ck)} clock edges after 3 ns")
    f_deck = (len(ck) - 1) / (ck[-1] - ck[0])
    vlock += (N * FREF - f_deck) / kvco
    print(f"f_deck_at_tuned_vctrl_ghz = {f_deck / 1e9:.5f}")
    print(f"vctrl_close_v = {vlock:.4f}")
    # 2. an 11 ns probe with the pump off: it times the divider's first edge after its release at T_RELEASE and
    #    projects the CPU time of the whole run. The whole run is the same deck up to loop close, so its first fb
    #    edge falls at the same time: the reference's phase is set so that one of its edges meets it there, and the
    #    pump is enabled (loop close) a quarter cycle later, with the PFD idle.
    t1 = cpu_s()
    ps.run(loop_deck(inc, codes, vlock, c1, T_PROBE, T_RELEASE, 1.0, ring_ic, T_REF0, "probe.dat"), d, "probe")
    probe_cpu = cpu_s() - t1
    pr = np.loadtxt(d / "probe.dat", skiprows=1)
    fb1 = ps.crossings(pr[:, 0], pr[:, 2], vdd / 2)
    fb1 = fb1[fb1 > T_RELEASE]
    if not len(fb1):
        raise ps.SimError(f"probe: no feedback edge within {(T_PROBE - T_RELEASE) * 1e9:.0f} ns of the divider's release")
    t_meet = float(fb1[0])
    ref0 = t_meet - math.floor((t_meet - T_REF0) / TREF) * TREF - 10e-12   # its 20 ps edge crosses mid-rail at t_meet
    t_close = t_meet + TREF / 4
    hold = a.hold
    t_stop = t_meet + (a.settle + hold + 0.5) * TREF
    print(f"divider_latency_ns = {(t_meet - T_RELEASE) * 1e9:.3f}")
    print(f"cpu_projected_min = {probe_cpu * t_stop / T_PROBE / 60:.1f}")
    t2 = cpu_s()
    ps.run(loop_deck(inc, codes, vlock, c1, t_stop, T_RELEASE, t_close, ring_ic, ref0), d, "loop")
    print(f"loop_cpu_min = {(cpu_s() - t2) / 60:.1f}")

    # 3. judge the last 64 reference cycles
    data = np.loadtxt(d / "loop.dat", skiprows=1)
    t, vref, vfb, vck, vctrl, idd, vout = (data[:, k] for k in range(7))
    tr = ps.crossings(t, vref, vdd / 2)
    tf = ps.crossings(t, vfb, vdd / 2)
    t_hold = t_stop - (hold + 0.5) * TREF
    refs = tr[tr >= t_hold][:hold]
    if len(refs) < hold or len(tf) < hold:
        raise ps.SimError(f"only {len(refs)} reference and {len(tf)} feedback edges in the hold window")
    errs = np.array([tf[np.argmin(np.abs(tf - r))] - r for r in refs])
    lock_err = float(np.max(np.abs(errs)) * 1e12)
    w = (t >= refs[0]) & (t <= refs[-1] + TREF)
    power = float(-np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0]) * vdd * 1e3)
    # reference spur: phase of the output's edges against a straight line, its component at f_ref
    te = ps.crossings(t, vck, vdd / 2)
    te = te[(te >= refs[0]) & (te < refs[0] + hold * TREF)]
    k = np.arange(len(te))
    fit = np.polyfit(k, te, 1)
    phase = 2 * math.pi * (te - np.polyval(fit, k)) / fit[0]
    amp = 2 * abs(np.mean(phase * np.exp(-2j * math.pi * FREF * te)))
    spur = 20 * math.log10(max(amp / 2, 1e-12))
    f_out = 1 / fit[0]
    print(f"f_out_ghz = {f_out / 1e9:.5f}")
    print(f"mean_phase_error_ps = {np.mean(errs) * 1e12:.2f}")
    tag = "" if hold == HOLD and not a.codes else f"design_hold{hold}_"   # a design run prints no row figure
    print(f"{tag}lock_error_ps = {lock_err:.2f}")
    print(f"{tag}power_mw = {power:.3f}")
    print(f"{tag}spur_dbc = {spur:.1f}")
    print(f"cpu_min = {(cpu_s() - t0) / 60:.1f}")
    # the lock transient (vctrl and phase error at each reference edge), for tools/plot_lock.py
    for path in [d / "lock.csv"] + ([Path(a.csv)] if a.csv else []):
        tt_ = tr[tr > t_meet - 1e-12]
        pe = np.array([tf[np.argmin(np.abs(tf - r))] - r for r in tt_])
        vc = np.interp(tt_, t, vctrl)
        with open(path, "w") as f:
            f.write("# generated by benches/loop.py --csv: lock transient at corner "
                    f"{ps.corner_name()}, N = {N}, band {band}, trim {trim}\n")
            f.write("t_ns,vctrl_v,phase_error_ps\n")
            for x, y, z in zip(tt_, vc, pe):
                f.write(f"{x * 1e9:.4f},{y:.5f},{z * 1e12:.3f}\n")


if __name__ == "__main__":
    try:
        main()
    except ps.SimError as e:
        print(f"loop: {e}", file=sys.stderr)
        sys.exit(1)
