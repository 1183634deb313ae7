#!/usr/bin/env python3
"""Loop bench at one corner, N = 16 (4.0 GHz): a settling run, then ten reference cycles of the whole transistor deck.

The whole loop on transistors takes over 30 CPU minutes a corner, so two runs serve in its place, each naming its
figures. The settling run has pfd, cp, lf, lockwin, refmon, bias and vpreset on transistors and the VCO and divider
behavioural (XSPICE d_osc and d_fdiv), fitted by this bench at this corner. Once locked it takes a small reference
step. The loop model (model/step.py), fitted by this bench too, answers the same start and the same small step, and
step_error_pct is the worse of the two comparisons. The ten cycles are the whole deck (blocks/levels/pleat_analog.spice)
started in lock from the settling run's voltages.
"""
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402
import loop_measure as lm  # noqa: E402
import vco_port  # noqa: E402
import model as model_bench  # noqa: E402
import sim  # noqa: E402
import step  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
N = 16
P, S = 8, 0
PUMP = N - 10            # Icp = I_u (10 + pump), in proportion to N
COUNT = 64               # consecutive in-window cycles of the lock detector
HOLD = 64                # cycles judged after the count
SETTLE_CYCLES = 140      # settling run from loop close; the count completed at cycle 68-72 in every CI run
CYCLES = 10              # whole-deck cycles
START_SETTLE = 300e-12   # start error of the settling run (ref leads fb); a smaller one sits inside the window's spread
# Small step: the reference moves 10 ps earlier at comparison SETTLE_CYCLES, after the judged cycles of every run that
# locks, and the run goes on for SMALL_CYCLES. A 300 ps start drives the pump far beyond the skews of a locked loop,
# where its charge per ps is not the one near zero (design review S2), so the small step checks the model there.
SMALL_STEP = 10e-12
# At tt the model's answer came back within 10 % of the step 22 cycles after it (the run's in 8), and each must
# then stay there SMALL_LEVEL cycles before the end. At ss_fastrc both undershoot by 20 % and were still 10.6 % off
# after 40 cycles (the filter's zero at a fifth of the bandwidth), so the run goes on for 64.
SMALL_CYCLES = 64
SMALL_LEVEL = 8          # cycles before the step whose mean is each response's level
START_CYCLES = 20e-12    # start error of the whole-deck cycles
SIGN_FLOOR = 2e-12       # errors this close to the pump's no-charge point are not judged for sign
# The pump may deliver no net charge at an error up to its static offset limit (cp_static_offset, 20 ps), so a
# cycle's sign is judged from the no-charge point fitted to the ten cycles; a fit with a falling charge or a zero
# beyond that limit falls back to zero error.
OFFSET_MAX = 20e-12
# Tuning curve: the band search's own run at 0.20, 0.35 and 0.50 V, and one run at these offsets from its estimate
# of the lock voltage, which may fall either side of it, and cover the settling run's reach (+40 mV at tt). At 30 mV
# spacing d_osc's straight lines stay within 0.04 % of the curve. A search point within SPACING of a new one is
# left out.
FIT_OFFSETS = [-0.03, 0.0, 0.03, 0.06]
SPACING = 0.015
# Hold of a control level in 2 GHz cycles (tuning runs read the last two thirds, and need six edges there). 7 keeps
# six down to 2.6 GHz, which is below every band and trim code the search visits for 4.0 GHz; the model bench holds 9
# for band 7's 2.3 GHz.
vco_tune.HOLD_CYCLES = 7
EDGE = 20e-12            # reference and feedback edges, 0 to 100 %
R_SOURCE = 1e3           # source impedance of the reference and the behavioural divider's output
LEAD = 0.6e-9            # reference lead on fb before the re-phase
T_RELEASE = 1.0e-9       # whole deck: divider released after the ring has started
# Settling run: no ring on transistors, and the filter's fastest pole is 1 ns. At 100 ps against 20 ps (tt, first 30
# cycles) the phase errors moved by at most 0.47 ps and the run took a third less CPU time.
TMAX_SETTLE = 100e-12
# Pump enable at loop close: 200 ps. A 20 ps edge at 20 ps steps lost ngspice its step there (tt, 'timestep too
# small' in lockwin); the detector is idle for 3 ns around it, so the edge's length changes no charge.
CLOSE_EDGE = 200e-12


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bits(value, n):
    return [(value >> k) & 1 for k in reversed(range(n))]


def filter_caps():
    """The lf leaf's capacitors as (node, node, farads), nodes named as in the leaf (vss is ground)."""
    for path in ps._netlist_files():
        text = path.read_text()
        m = re.search(r"(?ims)^\.subckt\s+lf\s+(.*?)^\.ends", text)
        if m:
            break
    else:
        raise ps.SimError("no lf subcircuit among the netlists")
    caps = []
    for ln in m.group(1).splitlines():
        tok = ln.split()
        if tok and tok[0].upper().startswith("C"):
            a, b = ("0" if x == "vss" else x for x in tok[1:3])
            caps.append((a, b, ps.value(tok[3])))
    return caps


def control_pins(band, trim, vdd):
    pins = {"bias_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 0, "shaped": 1,
            "fc_gate": 0, "fc_clr": 1, "bp_sel": 1, "bp_rst_n": 1, "s": S}
    pins.update({f"en{k}": int(band >= k) for k in range(1, 8)})
    pins.update(dict(zip(["trim2", "trim1", "trim0"], bits(trim, 3))))
    pins.update(dict(zip(["pump2", "pump1", "pump0"], bits(PUMP, 3))))
    pins.update(dict(zip(["p3", "p2", "p1", "p0"], bits(P, 4))))
    return [f"V{name} {name} 0 {level * vdd}" for name, level in pins.items()]


def ref_source(vdd, first_rise=None, t_close=1.0):
    """Reference (1 kohm source) and pump enable. The reference starts high and falls first: the reference monitor
    holds the detector reset until it has seen an edge, so the detector's first event is a rising reference edge.
    (Started on a rising edge, the detector missed it, took the next fb edge as dn and kept that pairing: a dn
    pulse of nearly a period every cycle.) Without first_rise it is held high until a re-phase sets its phase."""
    td = 1.0 if first_rise is None else (first_rise - TREF / 2 - EDGE / 2) % TREF
    return [f"Vref ref_src 0 PULSE({vdd} 0 {td:.6e} {EDGE:.3g} {EDGE:.3g} {TREF / 2 - EDGE:.6e} {TREF:.6e})",
            f"Rref ref_src ref {R_SOURCE:g}",
            f"Vcp_en cp_en 0 PULSE(0 {vdd} {t_close:.6e} {CLOSE_EDGE:.3g} {CLOSE_EDGE:.3g} 1 2)"]


def ref_stepped(vdd, first_rise, t_close, t_stop, t_step, step):
    """Reference and pump enable as ref_source makes them, with every pulse whose rising edge comes at t_step or
    later moved step earlier. PULSE cannot move its phase, so the reference is written out as PWL."""
    td = (first_rise - TREF / 2 - EDGE / 2) % TREF
    points, j = [(0.0, vdd)], 0
    while td + j * TREF < t_stop:
        fall = td + j * TREF
        fall -= step if fall + TREF / 2 + EDGE / 2 > t_step - TREF / 4 else 0.0
        points += [(fall, vdd), (fall + EDGE, 0.0), (fall + TREF / 2, 0.0), (fall + TREF / 2 + EDGE, vdd)]
        j += 1
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ps.SimError("the stepped reference's PWL times do not rise")
    rows = [" ".join(f"{t:.6e} {v:g}" for t, v in points[k:k + 8]) for k in range(0, len(points), 8)]
    rows[-1] += ")"
    return ([f"Vref ref_src 0 PWL({rows[0]}"] + [f"+ {r}" for r in rows[1:]]
            + ref_source(vdd, first_rise, t_close)[1:])


def rephase(fb, arm, start, vdd, t_stop, tmax, vecs, out):
    """Control block that starts the loop with a phase error, in two pauses of the transient.

    The reference is held high, so the reference monitor holds the detector reset. At the first fb edge after arm
    the reference is given edges that lead the next fb edge by LEAD, starting with a falling one. At that next fb
    edge the reference is moved to lead fb by start, keeping its level, and the pump is
    enabled a quarter cycle later, with the detector idle. The gaps between reference edges stay under 3 ns, inside
    the reference monitor's time-out. An altered source's next edge is no breakpoint for ngspice, so this serves
    only a deck at the ring's 2 ps steps: at 20 ps steps the settling run lost its step on the first new edge."""
    half = vdd / 2
    pulse = f"{EDGE:.3g} {EDGE:.3g} {TREF / 2 - EDGE:.6e} {TREF:.6e}"
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"stop when time > {arm:.6e} when v({fb}) > {half:.4f}",
            f"tran {tmax:.3g} {t_stop:.6e} 0 {tmax:.3g}",
            f"meas tran t_first when v({fb})={half:.4f} rise=last",
            f"let td_ref = t_first + {TREF - LEAD - TREF / 2 - EDGE / 2:.6e}",
            f"alter @vref[pulse] = [ {vdd} 0 $&td_ref {pulse} ]",
            f"let t_arm = t_first + {TREF - 0.3e-9:.6e}",
            "delete all",
            f"stop when time > $&t_arm when v({fb}) > {half:.4f}",
            "resume",
            f"meas tran t_rephase when v({fb})={half:.4f} rise=last",
            f"meas tran t_lastref when v(ref)={half:.4f} rise=last",
            f"let td_ref = t_rephase - {start + TREF / 2 + EDGE / 2:.6e}",
            f"let td_close = t_rephase + {TREF / 4:.6e}",
            f"alter @vref[pulse] = [ {vdd} 0 $&td_ref {pulse} ]",
            f"alter @vcp_en[pulse] = [ 0 {vdd} $&td_close {CLOSE_EDGE:.3g} {CLOSE_EDGE:.3g} 1 2 ]",
            "delete all", "resume",
            f"wrdata {out} {vecs}", ".endc", ".end"]


def load(path, names):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise ps.SimError(f"{path}: {data.shape} columns, {len(names) + 1} expected")
    return data[:, 0], {n: data[:, k + 1] for k, n in enumerate(names)}


def check_rephase(m, t_end, t):
    lead = m["t_rephase"] - m["t_lastref"]
    if not 0.15e-9 < lead < 1.0e-9:
        raise ps.SimError(f"the reference led fb by {lead * 1e9:.3f} ns at the re-phase (0.15-1.0 ns needed: the"
                          " detector must be idle there and the reference monitor must not time out)")
    if t[-1] < t_end * (1 - 1e-6):
        raise ps.SimError(f"the run ended at {t[-1]:.4e} s, before {t_end:.4e} s")


def judged_edges(t, v, vdd, after, count):
    ref = ps.crossings(t, v, vdd / 2)
    ref = ref[ref > after]
    if len(ref) < count:
        raise ps.SimError(f"{len(ref)} reference edges after the re-phase, {count} needed")
    return ref[:count]


# ---- VCO and divider fit ----

def loaded_deck(inc, band, trim, levels, hold, vdd):
    """The ring at fixed codes and stepped control levels, with the loads the whole deck puts on it: the divider
    (released at T_RELEASE, as there) with the PFD's input inverter on fb, the counter, the bypass mux with the
    output buffer and its 20 fF, and the dummy on ckb."""
    pwl, t = [], 0.0
    for v in levels:
        pwl += [f"{t + (20e-12 if t else 0):.4e} {v:.4f}", f"{t + hold:.4e} {v:.4f}"]
        t += hold
    lines = [f"* ring loaded as in the whole deck: band {band}, trim {trim}", ps.header(), ps.OPTIONS, inc,
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += control_pins(band, trim, vdd)
    lines += [f"Vref ref 0 PULSE({vdd} 0 1n {EDGE:.3g} {EDGE:.3g} {TREF / 2 - EDGE:.6e} {TREF:.6e})",
              f"Vdiv_rst div_rst 0 PWL(0 {vdd} {T_RELEASE - 10e-12:.6e} {vdd} {T_RELEASE + 10e-12:.6e} 0)",
              f"Vctrl vctrl 0 PWL({' '.join(pwl)})",
              "xbias bias_en vdd vss iref ib_ring ib_misc vmid vlo vhi bias",
              "* the pump's reference input stands in as a diode-like 0.35 V load",
              "Viref iref 0 0.35",
              "xvco vctrl vmid en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib_ring ck ckb vdd vss vco",
              "* loads of blocks/levels/pleat_analog.spice",
              "Cckb_dummy ckb vss {1.2f*cspread}",
              "xdiv ck p3 p2 p1 p0 s div_rst fb pout vdd vss divider",
              "xfcount pout fc_gate fc_clr q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss fcount",
              "xmux ck ref bp_sel bp_rst_n ckmux ack vdd vss bypass_mux",
              "xoutbuf ckmux clk_out vdd vss outbuf",
              "Cload clk_out 0 20f",
              "* fb drives the PFD's input inverter there (blocks/pfd.sch, NVp and NVn); unloaded, fb has only the",
              "* divider's drains, and at ff the run lost its step at 1.55 ns with fb at 15 V (clean-clone run of 914ea14)",
              "Nfb_loadp fbl fb vdd vdd pmos_lvt l=21n nfin=2",
              "Nfb_loadn fbl fb vss vss nmos_lvt l=21n nfin=2",
              "Cw_fbl fbl vss {cwire}"]
    # the bank's gate nets start at their running level: from the operating point alone the loaded ring at
    # ff_slowrc (band 0) lost its step at 1.65 ns (clean-clone run of 7e72430), with the same message as the
    # unloaded fb gave at ff in the clean-clone run of 914ea14 (that cause at ff_slowrc not traced)
    lines += vco_tune.start_ic("xvco", band)
    lines += [".save v(ck) v(fb)", ".control", "set wr_singlescale",
              f"tran {ps.TMAX:.3g} {t + 50e-12:.4e} 0 {ps.TMAX:.3g}", "wrdata loaded.dat v(ck) v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loaded_ring(d, inc, band, trim, level, vdd):
    """Frequency at one control level, and the divider's release-to-fb delay and latency from its first fb edge.
    The level is held as long as a tuning run holds it, and its last two thirds are measured."""
    hold = vco_tune.HOLD_CYCLES / 2e9
    ps.run(loaded_deck(inc, band, trim, [level], hold, vdd), d, "loaded")
    data = np.loadtxt(d / "loaded.dat")
    if data.ndim != 2 or data.shape[1] != 3:
        raise ps.SimError(f"loaded ring run: {data.shape} written, three columns expected")
    ck = ps.crossings(data[:, 0], data[:, 1], vdd / 2)
    fb = ps.crossings(data[:, 0], data[:, 2], vdd / 2)
    freq = lm.edge_frequency(ck, hold / 3, hold - 10e-12)
    first = fb[(fb > T_RELEASE) & (fb < hold)]
    if not len(first):
        raise ps.SimError(f"loaded ring run: no fb edge between the release and {hold * 1e9:.2f} ns")
    return freq, first[0] - T_RELEASE, float(lm.divider_latency(ck, first[:1])[0])


def fit_ring(d, inc, vdd):
    """Trim and band by the logic's counting rules, then the chosen band's tuning curve around the lock point,
    scaled to the loads of the whole deck. The band search ends with a run at its estimate of the lock voltage,
    which missed it by 9 mV at tt (the curve bends up above 0.4 V, design review R1), so the new levels lie on both
    sides of it.

    The tuning runs load the ring's buffer with 1 fF where the deck has the divider, the counter and the mux (0.08 %
    slower at tt). The loaded run measures the ring at the lock voltage with the deck's loads, and the whole curve is
    scaled by its ratio to the 1 fF run there. The counting runs keep 1 fF, so a count that close to a boundary
    could pick another code than the deck would."""
    tune = vco_tune.Tuner(d, ps.header(), inc, vdd)
    trim = tune.trim_rule()
    band, v_lock = tune.band_for(N * FREF)
    near = [round(v_lock + x, 4) for x in FIT_OFFSETS]
    search = [vco_tune.V_LO, vco_tune.V_MID, vco_tune.V_HI]
    points = [(v, f) for v, f in zip(search, tune.freqs(band, trim, search))
              if min(abs(v - x) for x in near) > SPACING]
    points += list(zip(near, tune.freqs(band, trim, near)))
    loaded, delay, latency = loaded_ring(d, inc, band, trim, near[1], vdd)
    ratio = loaded / dict(points)[near[1]]
    curve = lm.pwl_fit([(v, f * ratio) for v, f in points])
    return dict(trim=trim, band=band, curve=curve, load_ratio=ratio, delay=delay, latency=latency)


def model_fit(d, band, trim, curve, vlock, cport, latency):
    """The loop model's fit at this corner (model/step.py's Fitted): the bench's own curve, port and divider
    latency, the model bench's pump (each side from the settled charge sweep at the lock voltage, with the extra
    charge near zero), the lf leaf, and the model bench's PFD reset and lock window, which no bench measures."""
    # 11 points of the sweep: only the lock voltage is read, between two of them
    model_bench.PUMP_SWEEP = (0.15, 0.55, 0.04)
    up, dn = model_bench.measure_pump(d)
    pump, _ = model_bench.fit_pump(d, up, dn, vlock, PUMP)
    return step.Fitted(corner=ps.corner_name(), n=N, band=band, trim=trim, curve=curve, cport=cport,
                       i_up=pump.i_up[PUMP](vlock), i_dn=pump.i_dn[PUMP](vlock), t_reset=model_bench.T_RESET,
                       div_latency=latency, filt=model_bench.filter_values(), window=model_bench.WINDOW,
                       extra=tuple(pump.extra))


def behavioural_models(curve, latency, vdd):
    cntl = " ".join(f"{v:.4f}" for v, _ in curve)
    freq = " ".join(f"{f:.6e}" for _, f in curve)
    return [f".model vco_fit d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0"
            " rise_delay=1e-12 fall_delay=1e-12)",
            f".model div_fit d_fdiv(div_factor={N} high_cycles={N // 2} i_count=0 rise_delay={latency:.4e}"
            f" fall_delay={latency:.4e})",
            f".model fb_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE:.3g} t_fall={EDGE:.3g})"]


def behavioural_fb_edges(d, curve, latency, vctrl, vdd, t_end):
    """fb edges of the behavioural VCO and divider with vctrl held, as in the settling run before loop close."""
    deck = "\n".join(["* behavioural VCO and divider alone", f"Vc vctrl 0 {vctrl:.6f}",
                      "a_vco vctrl ckd vco_fit", "a_div ckd fbd div_fit", "a_fb [fbd] [fb] fb_bridge",
                      "Rl fb 0 1e6"] + behavioural_models(curve, latency, vdd)
                     + [".control", "set wr_singlescale", f"tran 5p {t_end:.6e} 0 5p", "wrdata fbprobe.dat v(fb)",
                        ".endc", ".end"])
    ps.run(deck, d, "fbprobe")
    data = np.loadtxt(d / "fbprobe.dat")
    return ps.crossings(data[:, 0], data[:, 1], vdd / 2)


# ---- settling run ----

def settle_deck(inc, band, trim, curve, latency, cport, vstart, c1, vdd, first_ref, t_close, t_stop, t_step):
    lines = [f"* PLEAT loop settling run: N = {N}, band {band}, trim {trim}, VCO and divider behavioural",
             ps.header(), ps.OPTIONS, inc, f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += control_pins(band, trim, vdd) + ref_stepped(vdd, first_ref, t_close, t_stop, t_step, SMALL_STEP)
    lines += ["xbias bias_en vdd vss iref ib_ring ib_misc vmid vlo vhi bias",
              "* the ring's trim leaf is the bias's real load on ib_ring",
              "xtrim ib_ring trim2 trim1 trim0 vtp vtn vdd vss ring_trim",
              "xrefmon ref ref_ok vdd vss refmon",
              "xpfd ref fb ref_ok up upb dn dnb vdd vss pfd",
              "xlockwin up dn ref inwin side vdd vss lockwin",
              "xcp up upb dn dnb pump2 pump1 pump0 cp_en iref vcp vdd vss cp",
              "xpreset vcp vmid vlo vhi preset_sel1 preset_sel0 preset_en vdd vss vpreset",
              "xlf vcp vctrl vss lf",
              "* the VCO's tuning port, measured at this corner; d_osc's input draws no current",
              f"Cport vctrl vss {cport:.4e}",
              "a_vco vctrl ckd vco_fit", "a_div ckd fbd div_fit", "a_fb [fbd] [fb_src] fb_bridge",
              f"Rfb fb_src fb {R_SOURCE:g}"]
    lines += behavioural_models(curve, latency, vdd)
    lines.append(f".ic v(vctrl)={vstart:.6f} v(vcp)={vstart:.6f} v(xlf.{c1})={vstart:.6f}")
    vecs = f"v(ref) v(fb) v(vctrl) v(vcp) v(xlf.{c1}) v(inwin)"
    lines.append(f".save {vecs}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TMAX_SETTLE:.3g} {t_stop:.6e} 0 {TMAX_SETTLE:.3g}", f"wrdata settle.dat {vecs}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["ref", "fb", "vctrl", "vcp", "c1", "inwin"]


def settling_run(d, inc, band, trim, curve, latency, cport, c1, vdd, vstart):
    # the behavioural VCO runs at exactly N f_ref until loop close, so its fb edges are known from a run of its own:
    # the reference leads them by the start error from the first, and the loop closes after the second
    fb = behavioural_fb_edges(d, curve, latency, vstart, vdd, 4 * TREF)
    fb_close = fb[fb > TREF + 0.5e-9][0]
    cycles = SETTLE_CYCLES + SMALL_CYCLES
    t_stop = fb_close + (cycles + 1) * TREF
    # comparison k is made at the reference edge (k + 1) TREF after the first, which the start error sets
    t_step = fb_close - START_SETTLE + (SETTLE_CYCLES + 1) * TREF
    deck, names = settle_deck(inc, band, trim, curve, latency, cport, vstart, c1, vdd,
                              fb_close - START_SETTLE, fb_close + TREF / 4, t_stop, t_step)
    ps.run(deck, d, "settle")
    t, w = load(d / "settle.dat", names)
    if t[-1] < t_stop * (1 - 1e-6):
        raise ps.SimError(f"settling run ended at {t[-1]:.4e} s, before {t_stop:.4e} s")
    ref = judged_edges(t, w["ref"], vdd, fb_close + TREF / 2, cycles)
    fbe = ps.crossings(t, w["fb"], vdd / 2)
    err = lm.phase_errors(ref, fbe, TREF / 2)
    if abs(err[0] - START_SETTLE) > 5e-12:
        raise ps.SimError(f"settling run: start error {err[0] * 1e12:.1f} ps, {START_SETTLE * 1e12:.0f} ps intended")
    inwin = lm.logic_levels(np.interp(ref + TREF / 2, t, w["inwin"]), vdd)
    final = {k: float(w[k][-1]) for k in ("vctrl", "vcp", "c1")}
    return ref, err, inwin, final, (t, w)


# ---- whole-deck cycles ----

def cycles_deck(inc, band, trim, c1, v, vdd, t_stop):
    lines = [f"* PLEAT loop, whole deck on transistors: N = {N}, band {band}, trim {trim}, started in lock",
             ps.header(), ps.OPTIONS, inc, f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += control_pins(band, trim, vdd) + ref_source(vdd)
    lines.append(f"Vdiv_rst div_rst 0 PWL(0 {vdd} {T_RELEASE - 10e-12:.6e} {vdd} {T_RELEASE + 10e-12:.6e} 0)")
    lines.append("xpa ref clk_out bias_en cp_en preset_en preset_sel1 preset_sel0 en1 en2 en3 en4 en5 en6 en7 shaped"
                 " trim2 trim1 trim0 pump2 pump1 pump0 p3 p2 p1 p0 s div_rst fc_gate fc_clr q8 q7 q6 q5 q4 q3 q2"
                 " q1 q0 bp_sel bp_rst_n inwin side ref_ok ack vdd vss pleat_analog")
    lines.append("Cload clk_out 0 20f")
    lines.append(f".ic v(xpa.vctrl)={v['vctrl']:.6f} v(xpa.vcp)={v['vcp']:.6f} v(xpa.xlf.{c1})={v['c1']:.6f}")
    lines += vco_tune.start_ic("xpa.xvco", band)
    # only what is written is kept (a whole-deck run that stores every node takes gigabytes)
    vecs = f"v(ref) v(xpa.fb) v(xpa.ck) v(xpa.vctrl) v(xpa.vcp) v(xpa.xlf.{c1}) i(Vdd)"
    lines.append(f".save {vecs}")
    lines += rephase("xpa.fb", T_RELEASE + 10e-12, START_CYCLES, vdd, t_stop, ps.TMAX, vecs, "cycles.dat")
    return "\n".join(lines) + "\n", ["ref", "fb", "ck", "vctrl", "vcp", "c1", "idd"]


def cycles_run(d, inc, band, trim, c1, final, delay, vdd):
    # the first fb edge comes within the release-to-fb delay (measured with the deck's loads) and a ring cycle
    t_stop = T_RELEASE + delay + 0.5e-9 + (CYCLES + 1.75) * TREF
    deck, names = cycles_deck(inc, band, trim, c1, final, vdd, t_stop)
    m = ps.run(deck, d, "cycles", pauses=2)
    t, w = load(d / "cycles.dat", names)
    check_rephase(m, t_stop, t)
    ref = judged_edges(t, w["ref"], vdd, m["t_rephase"] + TREF / 2, CYCLES)
    fbe = ps.crossings(t, w["fb"], vdd / 2)
    err = lm.phase_errors(ref, fbe, TREF / 2)
    ck = ps.crossings(t, w["ck"], vdd / 2)
    fb_periods = fbe[(fbe > m["t_rephase"] - 1e-12) & (fbe < ref[-1] + TREF / 2)]
    counts = lm.edges_per_period(ck, fb_periods)
    quiet = np.append(ref - TREF / 4, ref[-1] + 3 * TREF / 4)
    nodes = {"vcp": w["vcp"], "vctrl": w["vctrl"], c1: w["c1"]}
    charge = np.diff(lm.filter_charge(t, nodes, filter_caps(), quiet))
    gain, zero = lm.charge_zero(err, charge)
    zero_ok = gain > 0 and abs(zero) <= OFFSET_MAX
    wrong, judged = lm.wrong_signs(err, charge, SIGN_FLOOR, zero if zero_ok else 0.0)
    power = lm.average_power(t, w["idd"], vdd, quiet[0], quiet[-1])
    spur, f_out = lm.reference_spur(ck[(ck >= quiet[0]) & (ck < quiet[-1])], FREF)
    latency = np.array([x - ck[ck < x][-1] for x in fb_periods])
    return dict(err=err, counts=counts, charge=charge, wrong=wrong, judged=judged, gain=gain, zero=zero,
                zero_ok=zero_ok, power=power, spur=spur, f_out=f_out, latency=float(np.mean(latency)),
                lead=m["t_rephase"] - m["t_lastref"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--csv", help="also write the settling run's transient (t, vctrl, phase error) to this CSV")
    a = ap.parse_args()
    vdd = ps.vdd()
    d = ps.workdir("loop")
    inc = ps.netlist_includes()
    c1 = next(a for a, b, c in filter_caps() if a not in ("vcp", "vctrl") and c > 50e-12)
    failed = []
    t0 = cpu_s()

    # FIT AT THIS CORNER
    r = fit_ring(d, inc, vdd)
    trim, band, curve, delay, latency = r["trim"], r["band"], r["curve"], r["delay"], r["latency"]
    vstart = lm.pwl_solve(curve, N * FREF)
    cport = vco_port.port_caps(None, d / "port", cases=[(band, 1)], vctrls=[round(vstart, 3)])[(band, 1, round(vstart, 3))]
    fitted = model_fit(d, band, trim, curve, vstart, cport, latency)
    print(f"trim_code = {trim}")
    print(f"band_code = {band}")
    print(f"fit_load_ratio_pct = {100 * (r['load_ratio'] - 1):.3f}   # ring under the deck's loads against 1 fF")
    for v, f in curve:
        print(f"fit_f_{v:.4f}v_ghz = {f / 1e9:.5f}".replace("0.", "0p", 1))
    print(f"fit_kvco_lock_ghz_v = {lm.pwl_slope(curve, vstart) / 1e9:.3f}")
    print(f"fit_cport_ff = {cport * 1e15:.1f}")
    print(f"fit_divider_delay_ns = {delay * 1e9:.4f}")
    print(f"fit_divider_latency_ps = {latency * 1e12:.1f}")
    print(f"fit_pump_up_ua = {fitted.i_up * 1e6:.1f}")
    print(f"fit_pump_dn_ua = {fitted.i_dn * 1e6:.1f}")
    print(f"fit_cpu_min = {(cpu_s() - t0) / 60:.2f}")

    # SETTLING RUN
    t1 = cpu_s()
    ref, err, inwin, final, (t, w) = settling_run(d, inc, band, trim, curve, latency, cport, c1, vdd, vstart)
    done = lm.lock_cycle(inwin, COUNT)
    print("# settling run: pfd, cp, lf, lockwin, refmon, bias, vpreset on transistors; VCO and divider behavioural,"
          " fitted above at this corner")
    print(f"settle_vctrl_start_v = {vstart:.4f}")
    print(f"settle_start_error_ps = {err[0] * 1e12:.1f}")
    print(f"settle_vctrl_end_v = {final['vctrl']:.4f}")
    if done is None or done + HOLD >= SETTLE_CYCLES:
        failed.append(f"the lock count did not complete with {HOLD} cycles to spare before the small step at"
                      f" cycle {SETTLE_CYCLES + 1}: no lock_error_ps")
    else:
        print(f"settle_lock_count_cycle = {done + 1}")
        tail = err[done + 1:done + 1 + HOLD]
        print(f"lock_error_ps = {np.max(np.abs(tail)) * 1e12:.2f}")
        print(f"settle_mean_error_ps = {np.mean(tail) * 1e12:.2f}")
    print(f"settle_cpu_min = {(cpu_s() - t1) / 60:.2f}")
    for path in [d / "lock.csv"] + ([Path(a.csv)] if a.csv else []):
        with open(path, "w") as f:
            f.write(f"# generated by benches/loop.py: settling run at corner {ps.corner_name()}, N = {N},"
                    f" band {band}, trim {trim}, start error {START_SETTLE * 1e12:.0f} ps,"
                    f" {SMALL_STEP * 1e12:.0f} ps step at cycle {SETTLE_CYCLES + 1}\n")
            f.write("t_ns,vctrl_v,phase_error_ps,inwin\n")
            for x, e, b in zip(ref, err, inwin):
                f.write(f"{x * 1e9:.4f},{np.interp(x, t, w['vctrl']):.5f},{e * 1e12:.3f},{b}\n")

    # MODEL FROM THE SAME START AND STEP
    # Both responses are indexed from loop close: entry k is the k-th phase comparison with the pump on, the first
    # being the start error itself. The model closes at its own lock voltage with the reference START_SETTLE ahead,
    # and takes the small step at the same comparison.
    t_model = cpu_s()
    try:
        model_err, model_done = step.respond(fitted, START_SETTLE * 1e12, len(err), work=d / "model",
                                             step_at=SETTLE_CYCLES, step_ps=SMALL_STEP * 1e12)
    except sim.ModelSimError as e:
        raise ps.SimError(f"model run: {e}")
    run_ps, model_ps = err * 1e12, np.asarray(model_err)
    large, k_large = lm.step_error(run_ps[:SETTLE_CYCLES], model_ps[:SETTLE_CYCLES], START_SETTLE * 1e12)
    print(f"# model: pleat_analog_model.sv in Icarus, fitted above, from the same {START_SETTLE * 1e12:.0f} ps start"
          f" and {SMALL_STEP * 1e12:.0f} ps step")
    print(f"model_start_error_ps = {model_ps[0]:.1f}")
    print(f"# lock count complete at cycle: run {done + 1 if done is not None else 'none'},"
          f" model {model_done or 'none'}")
    if model_done:
        print(f"model_lock_count_cycle = {model_done}")
    print(f"step_error_large_cycle = {k_large + 1}")
    print(f"step_error_large_pct = {100 * large:.2f}")

    print(f"# small step at cycle {SETTLE_CYCLES + 1}: each response from its mean over the {SMALL_LEVEL} cycles"
          " before it, compared until both stay within 10 % of the step")
    for name, x in (("settle", run_ps), ("model", model_ps)):
        level = np.mean(x[SETTLE_CYCLES - SMALL_LEVEL:SETTLE_CYCLES])
        print(f"{name}_small_level_ps = {level:.2f}")
        print(f"{name}_small_response_ps = " + " ".join(f"{y:.2f}" for y in x[SETTLE_CYCLES:] - level))
    try:
        small, k_small, settled_run, settled_model = lm.small_step_error(run_ps, model_ps, SETTLE_CYCLES,
                                                                          SMALL_STEP * 1e12, SMALL_LEVEL)
    except lm.MeasureError as e:
        failed.append(f"small step: {e}; no step_error_pct")
    else:
        print(f"settle_small_settled_cycles = {settled_run}")
        print(f"model_small_settled_cycles = {settled_model}")
        print(f"step_error_small_cycle = {k_small + 1}")
        print(f"step_error_small_pct = {100 * small:.2f}")
        print(f"step_error_pct = {100 * max(large, small):.2f}")
    if model_done is None:
        failed.append(f"the model's lock count did not complete in {len(err)} cycles")
    print(f"model_cpu_min = {(cpu_s() - t_model) / 60:.2f}")

    # WHOLE-DECK CYCLES
    t2 = cpu_s()
    r = cycles_run(d, inc, band, trim, c1, final, delay, vdd)
    print(f"# whole deck on transistors: {CYCLES} reference cycles started in lock from the settling run's voltages,"
          f" reference {START_CYCLES * 1e12:.0f} ps ahead")
    print("cycles_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in r["err"]))
    print(f"cycles_error_max_ps = {np.max(np.abs(r['err'])) * 1e12:.1f}")
    print("cycles_charge_fc = " + " ".join(f"{q * 1e15:.1f}" for q in r["charge"]))
    print("cycles_vco_edges = " + " ".join(str(int(c)) for c in r["counts"]))
    print(f"cycles_lead_before_rephase_ns = {r['lead'] * 1e9:.3f}")
    print(f"cycles_charge_gain_fc_per_ps = {r['gain'] * 1e3:.3f}")
    print(f"cycles_charge_zero_ps = {r['zero'] * 1e12:.2f}")
    print(f"cycles_sign_judged = {r['judged']}")
    print(f"loop_counts = {int(np.sum(r['counts'] != N))}")
    print(f"loop_sign = {r['wrong']}")
    print(f"cycles_f_out_ghz = {r['f_out'] / 1e9:.5f}")
    print(f"cycles_divider_latency_ps = {r['latency'] * 1e12:.1f}")
    print(f"power_mw = {r['power'] * 1e3:.3f}")
    print(f"spur_dbc = {r['spur']:.1f}")
    print(f"cycles_cpu_min = {(cpu_s() - t2) / 60:.2f}")
    print(f"cpu_min = {(cpu_s() - t0) / 60:.2f}")
    if not r["zero_ok"]:
        print(f"# the pump's charge against error has gain {r['gain'] * 1e3:.3f} fC/ps and no-charge point"
              f" {r['zero'] * 1e12:.1f} ps: signs judged from zero error")
    if r["judged"] < CYCLES // 2:
        failed.append(f"only {r['judged']} of {CYCLES} cycles had an error of {SIGN_FLOOR * 1e12:.0f} ps or more to"
                      " judge the pump's sign")
    for msg in failed:
        print(f"loop: {msg}", file=sys.stderr)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ps.SimError, lm.MeasureError, ValueError, model_bench.pc.BenchError) as e:
        print(f"loop: {e}", file=sys.stderr)
        sys.exit(1)
