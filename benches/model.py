#!/usr/bin/env python3
"""Model bench: the blocks measured at the corner, the loop model fitted to them, bandwidth and margin at every N."""
import dataclasses
import json
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402
import vco_port  # noqa: E402
import numpy as np  # noqa: E402
import fit  # noqa: E402
import sim  # noqa: E402
import jitter  # noqa: E402
import loop_equations as loop  # noqa: E402

FREF = 250e6
NS = range(10, 17)
LEVELS = {1: (0.20, 0.275, 0.35, 0.425, 0.50), 0: (0.20, 0.35, 0.50)}   # shaped, fallback
I_U = 60e-6
PUMP_SWEEP = (0.15, 0.55, 0.01)
# 9 cycles at 2 GHz a level instead of the tuner's 12: the measured last two thirds still hold 7 edges at band 7's
# 2.3 GHz, and band 4 at tt moved by 0.01 % against 12 cycles (design runs). It takes a quarter off the bench.
vco_tune.HOLD_CYCLES = 9
# Preset driver and PFD reset: not measured by this bench. The preset is a follower that settles within 5 mV in
# 8 reference cycles on the filter (vpreset_settle), so a 50 ohm source stands for it.
R_PRESET = 50.0
T_RESET = 60e-12
WINDOW = 80e-12


def cpu_min():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60


class TableTuner(vco_tune.Tuner):
    """The sequencer's band rule applied to measured tuning curves instead of new ring runs."""

    def __init__(self, curves, trim, mode):
        self.curves, self.trim, self.mode, self.cache = curves, trim, mode, {}

    def freqs(self, band, trim, levels, shaped=1):
        return [self.curves[self.mode][band](v) for v in levels]


def pump_deck():
    """cp + bias at every pump code, up alone and down alone, into vcp swept over the control range."""
    lines = ["* pump currents against vcp, every code", ps.header(), ps.OPTIONS, ps.netlist_includes(),
             "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0", "Vsw sw 0 0.35"]
    for code in range(8):
        bits = " ".join("hi" if (code >> k) & 1 else "lo" for k in (2, 1, 0))
        for side, sw in (("u", "hi lo lo hi"), ("d", "lo hi hi lo")):
            tag = f"{side}{code}"
            lines += [f"xb{tag} hi vdd 0 ir{tag} ibr{tag} ibm{tag} vm{tag} vl{tag} vh{tag} bias",
                      f"Vbr{tag} ibr{tag} 0 0.35", f"Vbm{tag} ibm{tag} 0 0.35",
                      f"xc{tag} {sw} {bits} hi ir{tag} vcp{tag} vdd 0 cp",
                      f"Vam{tag} vcp{tag} sw 0"]
    vecs = " ".join(f"i(Vamu{c}) i(Vamd{c})" for c in range(8))
    lines += [".control", f"dc Vsw {PUMP_SWEEP[0]} {PUMP_SWEEP[1]} {PUMP_SWEEP[2]}", f"wrdata pump.dat {vecs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(d):
    ps.run(pump_deck(), d, "pump")
    rows = [[float(x) for x in ln.split()] for ln in (d / "pump.dat").read_text().splitlines() if ln.strip()]
    if len(rows) < 10 or any(len(r) != 32 for r in rows):
        raise ps.SimError("pump sweep: the table written is not 32 columns of 10 or more points")
    # wrdata writes a (sweep, value) pair for every vector; the current into an ammeter from vcp is the pump's
    # output current, positive for up
    v = [r[0] for r in rows]
    up = {c: fit.Table(v, [r[2 * (2 * c) + 1] for r in rows]) for c in range(8)}
    dn = {c: fit.Table(v, [-r[2 * (2 * c + 1) + 1] for r in rows]) for c in range(8)}
    for c in range(8):
        if not (0.5 * I_U * (10 + c) < up[c](0.35) < 2 * I_U * (10 + c)) or not (0.5 * I_U * (10 + c) < dn[c](0.35) < 2 * I_U * (10 + c)):
            raise ps.SimError(f"pump code {c}: up {up[c](0.35) * 1e6:.1f} uA, down {dn[c](0.35) * 1e6:.1f} uA at 0.35 V, "
                              f"not near I_u (10 + code)")
    return up, dn


def measure_pump_noise(d, code, vlock):
    """Output current noise of cp + bias with up and down both on (the reset overlap of the locked loop), A^2/Hz."""
    bits = " ".join("hi" if (code >> k) & 1 else "lo" for k in (2, 1, 0))
    deck = "\n".join([
        "* pump noise in lock", ps.header(), ps.netlist_includes(),
        "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        "xb hi vdd 0 ir ibr ibm vm vl vh bias", "Vbr ibr 0 0.35", "Vbm ibm 0 0.35",
        f"xc hi lo hi lo {bits} hi ir vcp vdd 0 cp",
        "* a noiseless 1 ohm sense resistor: its voltage is the pump's current",
        "Rsense vcp vx 1 noisy=0", f"Vlock vx 0 dc {vlock:.4f} ac 1",
        ".control", "noise v(vcp,vx) Vlock dec 10 1e4 1e9", "setplot noise1",
        "wrdata pump_noise.dat onoise_spectrum", ".endc", ".end"]) + "\n"
    ps.run(deck, d, "pump_noise")
    rows = [[float(x) for x in ln.split()] for ln in (d / "pump_noise.dat").read_text().splitlines() if ln.strip()]
    if len(rows) < 40:
        raise ps.SimError("pump noise: too few points written")
    return [r[0] for r in rows], [r[1] ** 2 for r in rows]


def vco_lines(band, trim, vctrl, shaped=1):
    """The ring with its bias at fixed codes and a fixed control voltage, as the tuning runs hold it."""
    en = [1 if band >= k else 0 for k in range(1, 8)]
    lines = [ps.header(), ps.OPTIONS, ps.netlist_includes(), "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vben ben 0 {vdd}",
             "xbias ben vdd vss iref ib_ring ib_misc vmid vlo vhi bias", "Viref iref 0 0.35",
             "Vmisc ib_misc 0 0.35", f"Vctrl vctrl 0 {vctrl:.5f}", f"Vshaped shaped 0 {{{shaped}*vdd}}"]
    lines += [f"Ven{k + 1} en{k + 1} 0 {{{en[k]}*vdd}}" for k in range(7)]
    lines += [f"Vtrim{k} trim{k} 0 {{{(trim >> k) & 1}*vdd}}" for k in range(3)]
    lines += ["xvco vctrl vmid en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib_ring ck ckb vdd vss vco",
              "Cck ck 0 1f", "Cckb ckb 0 1f"]
    return lines


RING_NODES = [f"{side}{k}" for k in range(1, 5) for side in "pn"]
KICKS = 24            # kicks over 1.2 periods, one transient: the kicks' own phase shifts cannot leave a gap
KICK_CYCLES = 4       # ring periods between kicks: the amplitude settles, the phase stays moved
KICK_FC = 0.5         # fC a kick, about 2 % of a node's charge swing
# The kick run integrates at reltol 1e-4: at the runner's 5e-3 the edges scatter by a few tenths of a ps, as much
# as a kick's own shift.
KICK_OPTIONS = ".option reltol=1e-4\n"
WARM_CYCLES = 12


def ring_period(d, band, trim, vctrl, f0):
    """The ring's period at a fixed control voltage, from the edges of its last 8 of WARM_CYCLES + 8 cycles."""
    lines = ["* ring period at a fixed control voltage"] + vco_lines(band, trim, vctrl) + vco_tune.start_ic("xvco")
    lines += [".save v(xvco.p1)", ".control", "set wr_singlescale",
              f"tran 1p {(WARM_CYCLES + 8) / f0:.6e} 0 1p", "wrdata period.dat v(xvco.p1)", ".endc", ".end"]
    ps.run("\n".join(lines) + "\n", d, "period")
    data = np.loadtxt(d / "period.dat")
    edges = ps.crossings(data[:, 0], data[:, 1], ps.vdd() / 2)
    edges = edges[edges > (WARM_CYCLES - 1) / f0]
    if len(edges) < 6:
        raise ps.SimError(f"ring period run: {len(edges)} edges after the warm-up")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def measure_ring_isf(d, band, trim, vctrl, f0):
    """Phase moved by a small charge kick into ring node p1 at KICKS phases of one period, in one transient.
    Returns the phase of each kick as a share of the period after p1's rising crossing, the phase advance a
    coulomb (rad/C), the period, and the ring nodes' waveforms over one period."""
    period = ring_period(d, band, trim, vctrl, f0)
    t_kick = [(WARM_CYCLES + k * KICK_CYCLES + 1.2 * k / KICKS) * period for k in range(KICKS)]
    pwl = ["0 0"]
    for t in t_kick:
        pwl += [f"{t - 1e-12:.6e} 0", f"{t:.6e} {2 * KICK_FC * 1e-15 / 2e-12:.6e}", f"{t + 1e-12:.6e} 0"]
    t_stop = t_kick[-1] + (KICK_CYCLES + 1) * period
    lines = ["* ring impulse sensitivity: charge kicks into p1"] + vco_lines(band, trim, vctrl)
    lines += [KICK_OPTIONS, f"Ikick 0 xvco.p1 PWL({' '.join(pwl)})"] + vco_tune.start_ic("xvco")
    vecs = " ".join(f"v(xvco.{n})" for n in RING_NODES)
    lines += [f".save {vecs}", ".control", "set wr_singlescale",
              f"tran 1p {t_stop:.6e} 0 1p", f"wrdata isf.dat {vecs}", ".endc", ".end"]
    ps.run("\n".join(lines) + "\n", d, "isf")
    data = np.loadtxt(d / "isf.dat")
    t, p1 = data[:, 0], data[:, 1]
    # rising crossings with hysteresis (p1 must have fallen below vdd/5 since the last one): a kick just as p1
    # falls through mid-rail can add a brief extra crossing
    rising = []
    for e in ps.crossings(t, p1, ps.vdd() / 2):
        if not rising or np.min(p1[(t > rising[-1]) & (t < e)]) < ps.vdd() / 5:
            rising.append(e)
    rising = np.array(rising)
    # each kick's shift from the three periods after it against the two before it, so that the ring's slow drift
    # over the run (about 0.2 % of its period at tt) does not enter
    phases, shifts = [], []
    for tk in t_kick:
        j = int(np.searchsorted(rising, tk)) - 1
        if j < 2 or j + 3 >= len(rising):
            raise ps.SimError("ring kick run: a kick without two periods before it and three after")
        base = (rising[j] - rising[j - 2]) / 2
        after = np.diff(rising[j:j + 4])
        if np.any(np.abs(after / base - 1) > 0.2):
            raise ps.SimError(f"ring kick run: the periods after the kick at {tk * 1e9:.4f} ns are not near {base * 1e12:.2f} ps")
        # a kick within 3 % of a period of p1's rising crossing moves the edge the phase is read from: left out
        if min(tk - rising[j], rising[j + 1] - tk) < 0.03 * base:
            continue
        phases.append((tk - rising[j]) / base)
        shifts.append(3 * base - (rising[j + 3] - rising[j]))
    t_period = float(np.median(np.diff(rising)))
    if abs(t_period / period - 1) > 0.02:
        raise ps.SimError(f"ring kick run: period {t_period * 1e12:.2f} ps against {period * 1e12:.2f} ps before it")
    sens = 2 * math.pi * np.array(shifts) / t_period / (KICK_FC * 1e-15)
    w0 = rising[-3]
    sel = (t >= w0) & (t < w0 + t_period)
    wave = {"x": ((t[sel] - w0) / t_period).tolist()}
    for j, n in enumerate(RING_NODES):
        wave[n] = data[sel, j + 1].tolist()
    return np.array(phases), sens, t_period, wave


def measure_ring_noise(d, band, trim, vctrl, wave, points=8):
    """Noise current into p1 (A^2/Hz against f) with the eight ring nodes held at the waveform's values at
    `points` phases of the cycle (.noise at the cycle's bias points)."""
    out = []
    x = np.array(wave["x"])
    for j in range(points):
        xi = j / points
        k = int(np.argmin(np.abs(x - xi)))
        lines = [f"* ring noise at phase {xi:.3f}"] + vco_lines(band, trim, vctrl)
        for n in RING_NODES:
            v = wave[n][k]
            if n == "p1":
                lines += [f"Vh{n} xvco.{n} 0 dc {v:.5f} ac 0", "Hsense sense 0 Vhp1 1"]
            else:
                lines.append(f"Vh{n} xvco.{n} 0 dc {v:.5f}")
        lines += ["Vin vin 0 dc 0 ac 1", "Rin vin 0 1k noisy=0", ".control",
                  "noise v(sense) Vin dec 5 1e4 1e9", "setplot noise1", "wrdata ring_noise.dat onoise_spectrum",
                  ".endc", ".end"]
        ps.run("\n".join(lines) + "\n", d, f"ring_noise_{j}")
        rows = np.loadtxt(d / "ring_noise.dat")
        out.append((xi, rows[:, 0], rows[:, 1] ** 2))
    return out


def measure_port(d):
    """Port capacitance of the bank on vctrl at 0.35 V, every band and mode, averaged over the ring's swing."""
    cases = [(band, mode) for band in range(8) for mode in (1, 0)]
    caps = vco_port.port_caps(None, d, cases=cases, vctrls=[0.35])
    return {mode: {band: caps[(band, mode, 0.35)] for band in range(8)} for mode in (1, 0)}


# The model's pump gives its charge at the PFD's edges and R1-C2 (3.3 ns) spreads it over about a reference period,
# so the sampled loop's closed-loop gain follows G(s) without the exp(-s Tref/2) that the phase margin rows carry as
# margin: the -3 dB frequency the model's phase step must match is taken without it (synthetic design run, 8 MHz
# loop: 12.26 MHz in the model, 12.11 MHz without the delay, 13.83 MHz with it).
def lock_points(curves, trim, mode, up, dn, cport, corner):
    rows = {}
    tuner = TableTuner(curves, trim, mode)
    for n in NS:
        f = n * FREF
        try:
            band, _ = tuner.band_for(f)
            curve = curves[mode][band]
            v = curve.solve(f)
        except (ps.SimError, ValueError) as e:
            rows[n] = {"error": str(e)}
            continue
        kvco = curve.slope(v)
        pump = n - 10
        icp = (up[pump](v) + dn[pump](v)) / 2
        lp = loop.Loop(icp, kvco, n, loop.Filter.at_corner(corner["rspread"], corner["cspread"],
                                                           cport[mode][band] + corner["cwire"]))
        bw, pm = loop.bandwidth_margin(lp)
        rows[n] = {"loop": lp, "band": band, "vctrl": v, "kvco": kvco, "icp": icp, "mismatch": up[pump](v) / dn[pump](v) - 1,
                   "cport": cport[mode][band], "bw": bw, "pm": pm,
                   "f3db": loop.closed_loop_3db(dataclasses.replace(lp, sampling_delay=False))}
    return rows


def report(rows, prefix):
    for n, r in rows.items():
        if "error" in r:
            print(f"# {prefix}n{n}: no lock point: {r['error']}")
            continue
        print(f"{prefix}n{n}_band = {r['band']}")
        print(f"{prefix}n{n}_vctrl_v = {r['vctrl']:.4f}")
        print(f"{prefix}n{n}_kvco_ghz_v = {r['kvco'] / 1e9:.3f}")
        print(f"{prefix}n{n}_icp_ua = {r['icp'] * 1e6:.1f}")
        print(f"{prefix}n{n}_updown_pct = {100 * r['mismatch']:.2f}")
        print(f"{prefix}n{n}_cport_ff = {r['cport'] * 1e15:.1f}")
        print(f"{prefix}n{n}_bw_mhz = {r['bw'] / 1e6:.3f}")
        print(f"{prefix}n{n}_pm_deg = {r['pm']:.2f}")
    good = [r for r in rows.values() if "error" not in r]
    missing = len(rows) - len(good)
    print(f"{prefix}unlocked_n = {missing}")
    if good:
        print(f"{prefix}bw_min_mhz = {min(r['bw'] for r in good) / 1e6:.3f}")
        print(f"{prefix}bw_max_mhz = {max(r['bw'] for r in good) / 1e6:.3f}")
        print(f"{prefix}pm_min_deg = {min(r['pm'] for r in good):.2f}")
    return missing


def main():
    name = ps.corner_name()
    corner = dict(ps.corners()[name]["params"])
    for key in corner:
        env = f"SIGNOFF_{key.upper()}"
        if env in os.environ:
            corner[key] = float(os.environ[env])
    d = ps.workdir("model")
    header, inc = ps.header(), ps.netlist_includes()
    print(f"# model bench, corner {name}: rspread {corner['rspread']}, cspread {corner['cspread']}")

    # trim by the logic's rule, then every band's tuning curve in both modes
    tune = vco_tune.Tuner(d, header, inc, ps.vdd())
    trim = tune.trim_rule()
    trim_runs = {key[1]: f[0] for key, f in tune.cache.items() if key[0] == 4 and key[2] == (vco_tune.V_MID,)}
    print(f"trim_code = {trim}")
    print(f"trim_step_pct = {100 * fit.trim_step(trim_runs):.2f}")
    curves = {mode: {} for mode in LEVELS}
    for mode, levels in LEVELS.items():
        for band in range(8):
            fs = tune.freqs(band, trim, list(levels), mode)
            curves[mode][band] = fit.Curve(levels, fs)
            label = "shaped" if mode else "fallback"
            print(f"# {label} band {band}: " + " ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(levels, fs)))
    print(f"tuning_cpu_min = {cpu_min():.2f}")

    up, dn = measure_pump(d)
    for c in range(8):
        print(f"# pump {c}: up {up[c](0.35) * 1e6:.1f} uA, down {dn[c](0.35) * 1e6:.1f} uA at 0.35 V")
    cport = measure_port(d)
    for mode in (1, 0):
        print(f"# port {'shaped' if mode else 'fallback'}: "
              + " ".join(f"b{b} {cport[mode][b] * 1e15:.1f}" for b in range(8)) + " fF")

    shaped = lock_points(curves, trim, 1, up, dn, cport, corner)
    fallback = lock_points(curves, trim, 0, up, dn, cport, corner)
    missing = report(shaped, "")
    report(fallback, "fallback_")

    params = {"corner": name, "r1": 830 * corner["rspread"], "c1": 120e-12 * corner["cspread"],
              "c2": 4e-12 * corner["cspread"] + corner["cwire"], "r3": 1.1e3 * corner["rspread"],
              "c3": 0.8e-12 * corner["cspread"] + corner["cwire"], "trim_fit": trim,
              "trim_step": fit.trim_step(trim_runs), "t_reset": T_RESET, "window": WINDOW, "r_preset": R_PRESET,
              "v_mid": vco_tune.V_MID, "v_lo": vco_tune.V_LO, "v_hi": vco_tune.V_HI, "curves": curves,
              "cport": cport, "i_up": up, "i_dn": dn,
              "lock": {n: r for n, r in shaped.items() if "error" not in r}}
    (d / "pleat_model_params.svh").write_text(fit.sv_params(params))

    # jitter at 4.0 GHz: the pump's noise in lock weighted by its duty (both sides on for the reset pulse), and the
    # ring from its sensitivity to charge and its device noise across the cycle, at N = 16's lock point
    if 16 in params["lock"]:
        row = params["lock"][16]
        lp = row["loop"]
        temp = float(os.environ.get("SIGNOFF_TEMP") or ps.corners()[name]["temp"])
        nf, npsd = measure_pump_noise(d, 6, row["vctrl"])
        duty = T_RESET * FREF
        pump_psd = [x * duty for x in npsd]
        phases, sens, period, wave = measure_ring_isf(d, row["band"], trim, row["vctrl"], 16 * FREF)
        print(f"ring_kick_period_ps = {period * 1e12:.3f}")
        print("# ring sensitivity, rad/fC at phase: " + " ".join(f"{x:.3f} {s * 1e-15:.4f}" for x, s in
                                                                  sorted(zip(phases, sens))))
        noise_points = measure_ring_noise(d, row["band"], trim, row["vctrl"], wave)
        f = jitter.frequencies()
        vco = jitter.ring_psd(phases, sens, noise_points, f)
        for fo in (1e5, 1e6, 1e7):
            print(f"ring_open_loop_dbc_hz_at_{fo / 1e6:g}mhz = {10 * math.log10(float(np.interp(fo, f, vco)) / 2):.1f}")
        terms, total = jitter.budget(lp, temp, lambda x: float(np.interp(math.log(x), np.log(nf), pump_psd)),
                                     16 * FREF, lambda x: np.interp(x, f, vco))
        for key, value in terms.items():
            print(f"jitter_{key}_ps = {value:.4f}")
        print(f"jitter_ps = {total:.4f}")
        print("# jitter_ps: ring, pump and bias, filter resistors and the stated reference floor; the divider and the "
              "PFD are not in it")
        (d / "lock.json").write_text(json.dumps({
            "corner": name, "n": 16, "icp": lp.icp, "kvco": lp.kvco, "temp_c": temp,
            "filter": dataclasses.asdict(lp.filt), "pump_noise_f": nf, "pump_noise_a2_hz": pump_psd,
            "ring_f": f.tolist(), "ring_rad2_hz": vco.tolist()}, indent=1))
    print(f"# model parameters: {d / 'pleat_model_params.svh'}")

    # cold start and relock: the logic closed around the model at every N (Icarus)
    cold, relock, checks = {}, {}, 0
    for n in sorted(params["lock"]):
        try:
            figs, asserts = sim.cold_start(d / "pleat_model_params.svh", d / "cold", n)
        except sim.ModelSimError as e:
            raise ps.SimError(str(e))
        for line in asserts:
            print(f"# N = {n}: {line}")
        bad = int(figs["failures"]) + int(figs.get("researches", 0))
        checks += bad
        if bad:
            print(f"# N = {n}: {int(figs['failures'])} failed checks, {int(figs.get('researches', 0))} re-searches: "
                  "no cold start or relock figure")
            continue
        if "cold_start_us" in figs:
            cold[n] = figs["cold_start_us"]
            print(f"n{n}_cold_start_us = {cold[n]:.4f}")
        if "relock_us" in figs:
            relock[n] = figs["relock_us"]
            print(f"n{n}_relock_us = {relock[n]:.4f}")
    print(f"model_check_failures = {checks}")
    if len(cold) == len(params["lock"]) == len(NS):
        print(f"cold_start_us = {max(cold.values()):.4f}")
    if len(relock) == len(params["lock"]) == len(NS):
        print(f"relock_us = {max(relock.values()):.4f}")
    print(f"cpu_min = {cpu_min():.2f}")
    if missing:
        print(f"model: {missing} of the N = 10 to 16 have no lock point in shaped mode", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ps.SimError, ValueError) as e:
        print(f"model: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
