#!/usr/bin/env python3
"""Model bench: the blocks measured at the corner, the loop model fitted to them, and its rows at every N."""
import dataclasses
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402
import vco_port  # noqa: E402
import pump_charge as pc  # noqa: E402
import divider as divider_bench  # noqa: E402
import loop_measure as lm  # noqa: E402
import numpy as np  # noqa: E402
import fit  # noqa: E402
import sim  # noqa: E402
import jitter  # noqa: E402
import loop_equations as loop  # noqa: E402

FREF = 250e6
NS = range(10, 17)
LEVELS = {1: (0.20, 0.275, 0.35, 0.425, 0.50), 0: (0.20, 0.35, 0.50)}   # shaped, fallback
I_U = 60e-6
PUMP_SWEEP = (0.15, 0.55, 0.04)
# Preset driver and PFD reset: not measured by this bench. The preset is a follower that settles within 5 mV in
# 8 reference cycles on the filter (vpreset_settle), so a 50 ohm source stands for it.
R_PRESET = 50.0
T_RESET = 60e-12
WINDOW = 80e-12

# RING RUNS
STEPS_A_CYCLE = 50
# Band 7 at tt lost its step at 8.5 ps ('trouble with node xbias.enb'), so no tuning run goes above 5 ps; a run
# that still loses its step is run again at the project's 2 ps.
STEP_LIMIT = 5e-12
WARM_CYCLES = 3         # after the start from the latched state
SETTLE_CYCLES = 1       # after each step of vctrl
MEASURE_CYCLES = 3
SLOW_MARGIN = 0.88      # levels are held for their cycles at 0.88 of the estimated frequency
BAND_RATIO = 0.93       # estimate of a band's frequency against the band above it (design step 215 MHz at 3.1 GHz)
BAND0_RATIO = 1.3       # estimate of band 0 against band 4

# PUMP CHARGE PER CYCLE: the settled sweep of the cp_pulse bench at N = 16's code and lock voltage, nominal. The
# seeds are read within +-15 ps for their slope at their own offset, and a seed whose charge keeps one sign there
# is swept again over a wider range in 5 ps steps up to +-40 ps (pump_charge.widened).
PULSE_CODE = 6
SEEDS = (1, 2, 3, 4)
SEED_SKEWS_PS = tuple(range(-15, 16, 5))
# The model's phase step for its -3 dB frequency stays inside the pump's steep region near zero (about +-10 ps),
# where the loop equations' small-signal gain holds.
STEP_PS = 2

# COLD START AND RELOCK
START_PHASES_PS = (0.0, 1000.0, 2000.0, 3000.0)
RELOCK_NS = (10, 16)
F3DB_TOLERANCE_PCT = 10.0


# MEASUREMENTS
def level_freqs(edges, windows, periods):
    """Frequency in each (start, end) window from the rising edges inside it, which must span `periods` or more."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise ValueError("the edges are not a rising list of times")
    out = []
    for lo, hi in windows:
        e = edges[(edges >= lo) & (edges <= hi)]
        if len(e) < periods + 1:
            raise ValueError(f"{len(e)} edges between {lo * 1e9:.4f} and {hi * 1e9:.4f} ns, {periods + 1} needed")
        out.append((len(e) - 1) / (e[-1] - e[0]))
    return out


def step_error(f_fine, f_coarse, h_fine, h_coarse):
    """c of the trap's frequency error, f_run = f (1 - c (f h)^2), from one ring point run at two steps."""
    if not (0 < h_fine < h_coarse) or f_fine <= 0 or f_coarse <= 0:
        raise ValueError("the step error needs a fine and a coarser step and two positive frequencies")
    r = f_fine / f_coarse
    if not 1.0 <= r < 1.01:
        raise ValueError(f"the coarse step runs {100 * (r - 1):.3f} % fast of the fine one, not 0 to 1 % slow")
    a, b = (f_fine * h_fine) ** 2, (f_fine * h_coarse) ** 2
    return (r - 1) / (r * b - a)


def step_plan(f_fine, f_coarse, h_fine, h_coarse):
    """(c, step of every later ring run): c of the trap's error from one point at two steps, with the later runs at
    the coarse step; or, where the coarse step runs fast by under 1 %, c = 0 and every later run at the fine step."""
    if 0 < h_fine < h_coarse and f_fine > 0 and 1 / 1.01 < f_fine / f_coarse < 1.0:
        return 0.0, h_fine
    return step_error(f_fine, f_coarse, h_fine, h_coarse), None


def at_fine_step(f, h, c, h_fine=ps.TMAX):
    """A frequency run at step h, as the fine step would give it."""
    return f * (1 - c * (f * h_fine) ** 2) / (1 - c * (f * h) ** 2)


def kick_response(t, p1, t_kick, vdd):
    """Phase of each charge kick in the period it falls in (share of the period after p1's rising crossing) and the
    time it moved p1's later edges, from the three periods after it against the two before it. Returns phases,
    shifts (s, positive when the edges come earlier) and the median period."""
    t, p1 = np.asarray(t, float), np.asarray(p1, float)
    # rising crossings with hysteresis (p1 must have fallen below vdd/5 since the last one): a kick just as p1
    # falls through mid-rail can add a brief extra crossing
    rising = []
    for e in ps.crossings(t, p1, vdd / 2):
        if not rising or np.min(p1[(t > rising[-1]) & (t < e)]) < vdd / 5:
            rising.append(e)
    rising = np.array(rising)
    if len(rising) < 6:
        raise ValueError(f"{len(rising)} rising edges of p1")
    phases, shifts = [], []
    for tk in t_kick:
        j = int(np.searchsorted(rising, tk)) - 1
        if j < 2 or j + 3 >= len(rising):
            raise ValueError("a kick without two periods before it and three after")
        base = (rising[j] - rising[j - 2]) / 2
        after = np.diff(rising[j:j + 4])
        if np.any(np.abs(after / base - 1) > 0.2):
            raise ValueError(f"the periods after the kick at {tk * 1e9:.4f} ns are not near {base * 1e12:.2f} ps")
        # a kick within 3 % of a period of p1's rising crossing moves the edge the phase is read from: left out
        if min(tk - rising[j], rising[j + 1] - tk) < 0.03 * base:
            continue
        phases.append((tk - rising[j]) / base)
        shifts.append(3 * base - (rising[j + 3] - rising[j]))
    return np.array(phases), np.array(shifts), float(np.median(np.diff(rising)))


def f3db_error_pct(model_hz, equations_hz):
    """Difference of the model's closed-loop -3 dB frequency from the loop equations', as a share of the latter."""
    if not (model_hz > 0 and equations_hz > 0):
        raise ValueError(f"-3 dB frequencies must be positive ({model_hz}, {equations_hz})")
    return 100 * abs(model_hz / equations_hz - 1)


def worst_cold_start(runs):
    """Worst cold start over runs {(n, start_ps): figures}, and its key. Every run must have raised the lock flag
    with no re-search; the model's other checks are counted apart."""
    if not runs:
        raise ValueError("no cold-start runs")
    for key, figs in runs.items():
        if figs.get("researches", 1) or "cold_start_us" not in figs:
            raise ValueError(f"the cold start at N = {key[0]}, start {key[1]:g} ps has no figure "
                             f"({int(figs.get('researches', -1))} re-searches)")
    key = max(runs, key=lambda k: runs[k]["cold_start_us"])
    return runs[key]["cold_start_us"], key


# RING
def vco_lines(band, trim, vctrl_source, shaped=1, options=ps.OPTIONS):
    """The ring with its bias at fixed codes, vctrl driven by vctrl_source (a value or a PWL)."""
    en = [1 if band >= k else 0 for k in range(1, 8)]
    lines = [ps.header(), options, ps.netlist_includes(), "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vben ben 0 {vdd}",
             "xbias ben vdd vss iref ib_ring ib_misc vmid vlo vhi bias", "Viref iref 0 0.35",
             "Vmisc ib_misc 0 0.35", f"Vctrl vctrl 0 {vctrl_source}", f"Vshaped shaped 0 {{{shaped}*vdd}}"]
    lines += [f"Ven{k + 1} en{k + 1} 0 {{{en[k]}*vdd}}" for k in range(7)]
    lines += [f"Vtrim{k} trim{k} 0 {{{(trim >> k) & 1}*vdd}}" for k in range(3)]
    lines += ["xvco vctrl vmid en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib_ring ck ckb vdd vss vco",
              "Cck ck 0 1f", "Cckb ckb 0 1f"]
    return lines


class Ring:
    """Tuning runs of the ring at fixed codes: each level of vctrl held for a count of cycles, at 50 trap steps a
    cycle, taken to the project's 2 ps step by the step error measured at one point."""

    def __init__(self, d):
        self.d, self.runs, self.c, self.cache, self.step = d, 0, None, {}, None

    def run(self, band, trim, shaped, levels, f_est, step=None):
        """(frequencies at the levels as run, the step used)."""
        f_slow = SLOW_MARGIN * f_est
        ramp = 20e-12
        warm, hold = WARM_CYCLES / f_slow, (SETTLE_CYCLES + MEASURE_CYCLES) / f_slow + ramp
        starts = [0.0] + [warm + k * hold for k in range(1, len(levels))]
        ends = [warm + (k + 1) * hold for k in range(len(levels))]
        windows = [(e - MEASURE_CYCLES / f_slow, e) for e in ends]
        pwl = [f"0 {levels[0]}"]
        for k in range(1, len(levels)):
            pwl += [f"{starts[k]:.5e} {levels[k - 1]}", f"{starts[k] + ramp:.5e} {levels[k]}"]
        h = step or self.step or min(STEP_LIMIT, SLOW_MARGIN / (STEPS_A_CYCLE * f_est))
        name = f"ring_{band}_{trim}_{shaped}_{self.runs}"
        self.runs += 1
        while True:
            lines = [f"* ring tuning: band {band} trim {trim} shaped {shaped}"]
            lines += vco_lines(band, trim, f"PWL({' '.join(pwl)})", shaped) + vco_tune.start_ic("xvco", band)
            lines += [".save v(ck)", ".control", "set wr_singlescale",
                      f"tran {h:.4g} {ends[-1] + 10e-12:.5e} 0 {h:.4g}", "wrdata ring.dat v(ck)", ".endc", ".end"]
            try:
                ps.run("\n".join(lines) + "\n", self.d, name)
                break
            except ps.SimError as e:
                if h <= ps.TMAX or "timestep too small" not in str(e).lower():
                    raise
                print(f"# {name}: lost its step at {h * 1e12:.2f} ps, run again at {ps.TMAX * 1e12:g} ps")
                h = ps.TMAX
        data = np.loadtxt(self.d / "ring.dat")
        edges = ps.crossings(data[:, 0], data[:, 1], ps.vdd() / 2)
        try:
            return level_freqs(edges, windows, MEASURE_CYCLES - 1), h
        except ValueError as e:
            raise ps.SimError(f"{name}: {e} (ring stopped, or far below {f_slow / 1e9:.3f} GHz)")

    def calibrate(self, band, trim, f_est):
        fine, _ = self.run(band, trim, 1, (vco_tune.V_MID,), f_est, step=ps.TMAX)
        coarse, h = self.run(band, trim, 1, (vco_tune.V_MID,), f_est)
        # On the rebuilt bank the coarse step ran 0.001 and 0.061 % fast of the fine one at ss and ss_fastrc, against
        # the trap's law, so such a corner runs every ring deck at the fine step.
        self.c, self.step = step_plan(fine[0], coarse[0], ps.TMAX, h) if h > ps.TMAX else (0.0, None)
        if self.step:
            print(f"# the coarse step runs fast of the fine one: every ring run at {self.step * 1e12:g} ps")
        self.cache[(band, trim, 1, (vco_tune.V_MID,))] = fine
        return fine[0], coarse[0], h

    def freqs(self, band, trim, shaped, levels, f_est):
        key = (band, trim, shaped, tuple(levels))
        if key not in self.cache:
            fs, h = self.run(band, trim, shaped, levels, f_est)
            self.cache[key] = [at_fine_step(f, h, self.c) for f in fs]
        return self.cache[key]


class TableTuner(vco_tune.Tuner):
    """The sequencer's band rule applied to measured tuning curves instead of new ring runs."""

    def __init__(self, curves, trim, mode):
        self.curves, self.trim, self.mode, self.cache = curves, trim, mode, {}

    def freqs(self, band, trim, levels, shaped=1):
        return [self.curves[self.mode][band](v) for v in levels]


RING_NODES = [f"{side}{k}" for k in range(1, 5) for side in "pn"]
KICKS = 20            # kicks over 1.2 periods, one transient: the kicks' own phase shifts cannot leave a gap
KICK_CYCLES = 4       # ring periods between kicks: the amplitude settles, the phase stays moved
KICK_FC = 0.5         # fC a kick, about 2 % of a node's charge swing
KICK_WARM = 8
JITTER_STEPS = 200    # trap steps a cycle
# The kick run integrates at reltol 1e-4: at the runner's 5e-3 the edges scatter by a few tenths of a ps, as much
# as a kick's own shift.
KICK_OPTIONS = ".option reltol=1e-4\n"


def measure_ring_isf(d, band, trim, vctrl, period):
    """Phase moved by a small charge kick into ring node p1 at KICKS phases of one period, in one transient, the
    kicks placed on the period of the tuning curve. Returns the kicks' phases, the phase advance a coulomb (rad/C),
    the period and the ring nodes' waveforms over one period."""
    t_kick = [(KICK_WARM + k * KICK_CYCLES + 1.2 * k / KICKS) * period for k in range(KICKS)]
    pwl = ["0 0"]
    for t in t_kick:
        pwl += [f"{t - 1e-12:.6e} 0", f"{t:.6e} {2 * KICK_FC * 1e-15 / 2e-12:.6e}", f"{t + 1e-12:.6e} 0"]
    t_stop = t_kick[-1] + (KICK_CYCLES + 1) * period
    step = period / JITTER_STEPS
    lines = ["* ring impulse sensitivity: charge kicks into p1"] + vco_lines(band, trim, f"{vctrl:.5f}")
    lines += [KICK_OPTIONS, f"Ikick 0 xvco.p1 PWL({' '.join(pwl)})"] + vco_tune.start_ic("xvco")
    vecs = " ".join(f"v(xvco.{n})" for n in RING_NODES)
    lines += [f".save {vecs}", ".control", "set wr_singlescale",
              f"tran {step:.4g} {t_stop:.6e} 0 {step:.4g}", f"wrdata isf.dat {vecs}", ".endc", ".end"]
    ps.run("\n".join(lines) + "\n", d, "isf")
    data = np.loadtxt(d / "isf.dat")
    t, p1 = data[:, 0], data[:, 1]
    try:
        phases, shifts, t_period = kick_response(t, p1, t_kick, ps.vdd())
    except ValueError as e:
        raise ps.SimError(f"ring kick run: {e}")
    if abs(t_period / period - 1) > 0.02:
        raise ps.SimError(f"ring kick run: period {t_period * 1e12:.2f} ps against {period * 1e12:.2f} ps "
                          "from the tuning curve")
    sens = 2 * math.pi * shifts / t_period / (KICK_FC * 1e-15)
    rising = ps.crossings(t, p1, ps.vdd() / 2)
    w0 = rising[-3]
    sel = (t >= w0) & (t < w0 + t_period)
    wave = {"x": ((t[sel] - w0) / t_period).tolist()}
    for j, n in enumerate(RING_NODES):
        wave[n] = data[sel, j + 1].tolist()
    return phases, sens, t_period, wave


# PUMP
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


def measure_pump_sweep(d, vlock, code, seed=0, skews_ps=pc.SKEWS_PS, to_zero=False):
    """PFD, pump and bias on transistors into the filter at vlock (the cp_pulse deck): the settled charge per cycle
    against skew, as (skews in s, charges in C), widened until the charge changes sign if to_zero. An
    unsettled reading fails."""
    name = f"pump_sweep_seed{seed}" if seed else "pump_sweep"
    if to_zero:
        sweep = pc.run_sweep_to_zero(d, name, vlock, code, seed, skews_ps)
    else:
        sweep = pc.run_sweep(d, name, vlock, code, seed, skews_ps)
    sweep.check_settled()
    return [x * 1e-12 for x in sweep.skews], [q * 1e-15 for q in sweep.charges]


def fit_pump(d, up_dc, dn_dc, vlock, code):
    """The model's pump (model/fit.py's Pump) from the nominal settled sweep at vlock and code."""
    skews, charges = measure_pump_sweep(d, vlock, code)
    return fit.Pump(up_dc, dn_dc, skews, charges, vlock, code, T_RESET), charges


def measure_divider_latency(d, n=16):
    """The transistor divider on a clock at N x 250 MHz, released between two clock edges: the mean delay from the
    clock edge before each fb edge to it. Deck as in the divider bench: its options, supply ramp and step, because
    the runner's options lost the step in the prescaler at ff ('trouble with node xdiv.xpresc.a1')."""
    vdd, f = ps.vdd(), n * FREF
    pts, mids, _, t_end = divider_bench.clock([(f, 8 + 2 * n)], vdd)
    t_rst = mids[4] + 0.5 / f
    step = 1 / f / divider_bench.STEPS
    pins = dict(zip(["p3", "p2", "p1", "p0"], [(n // 2 >> k) & 1 for k in (3, 2, 1, 0)]), s=n % 2)
    deck = "\n".join([f"* divider latency at N = {n}", ps.header(), divider_bench.OPTIONS, ps.netlist_includes(),
                      f"Vdd vdd 0 PWL(0 0 50p {vdd})", "Vss vss 0 0", "Vck ck 0 PWL"]
                     + [f"+ {a:.6e} {b:.4f}" for a, b in pts]
                     + [f"Vrst rst 0 PWL(0 {vdd} {t_rst - 10e-12:.6e} {vdd} {t_rst + 10e-12:.6e} 0)"]
                     + [f"V{k} {k} 0 PWL(0 0 50p {b * vdd})" for k, b in pins.items()]
                     + ["xdiv ck p3 p2 p1 p0 s rst fb pout vdd vss divider", "Cfc pout 0 0.5f",
                        ".save v(fb)", ".control", "set wr_singlescale", f"tran {step:.4e} {t_end:.6e} 0 {step:.4e}",
                        "wrdata divider.dat v(fb)", ".endc", ".end"]) + "\n"
    ps.run(deck, d, "divider")
    data = np.loadtxt(d / "divider.dat")
    fb = ps.crossings(data[:, 0], data[:, 1], vdd / 2)
    fb = fb[fb > t_rst]
    if len(fb) < 2:
        raise ps.SimError(f"divider latency run: {len(fb)} fb edges after the release, 2 expected")
    counts = [sum(1 for x in mids if a <= x < b) for a, b in zip(fb[:-1], fb[1:])]
    if counts != [n] * len(counts):
        raise ps.SimError(f"divider latency run: {counts} clock edges between fb edges, {n} expected")
    return float(np.mean(lm.divider_latency(np.array(mids), fb)))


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


def measure_ring_noise(d, band, trim, vctrl, wave, points=8):
    """Noise current into p1 (A^2/Hz against f) with the eight ring nodes held at the waveform's values at
    `points` phases of the cycle (.noise at the cycle's bias points)."""
    out = []
    x = np.array(wave["x"])
    for j in range(points):
        xi = j / points
        k = int(np.argmin(np.abs(x - xi)))
        lines = [f"* ring noise at phase {xi:.3f}"] + vco_lines(band, trim, f"{vctrl:.5f}",
                                                             options=ps.NOISE_OPTIONS)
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
    """Port capacitance of the bank on vctrl at 0.35 V, averaged over the ring's swing: every band shaped, and
    bands 0 and 7 in fallback, where the branches that are in sit on vfix and the bands between are taken on the
    straight line between them (26.3 fF at every band at tt, design run)."""
    cases = [(band, 1) for band in range(8)] + [(0, 0), (7, 0)]
    caps = vco_port.port_caps(None, d, cases=cases, vctrls=[0.35])
    ends = caps[(0, 0, 0.35)], caps[(7, 0, 0.35)]
    return {1: {band: caps[(band, 1, 0.35)] for band in range(8)},
            0: {band: ends[0] + (ends[1] - ends[0]) * band / 7 for band in range(8)}}


# FILTER
def filter_values():
    """The lf leaf at the corner as the model takes it: r1, c1, c2, r3, c3, each capacitance with its wiring."""
    text = next((m.group(1) for m in (re.search(r"(?ims)^\.subckt\s+lf\s+(.*?)^\.ends", p.read_text())
                                      for p in ps._netlist_files()) if m), None)
    if text is None:
        raise ps.SimError("no lf subcircuit among the netlists")
    caps = {"vcp": 0.0, "vctrl": 0.0}
    res = {}
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0].upper() in "RC":
            a, b = ("0" if x == "vss" else x for x in tok[1:3])
            if tok[0][0].upper() == "C":
                node = a if b == "0" else b
                caps[node] = caps.get(node, 0.0) + ps.value(tok[3])
            else:
                res[frozenset((a, b))] = ps.value(tok[3])
    r3 = res.pop(frozenset(("vcp", "vctrl")), None)
    zero = [n for n in caps if n not in ("vcp", "vctrl")]
    if r3 is None or len(zero) != 1 or frozenset(("vcp", zero[0])) not in res:
        raise ps.SimError("the lf leaf is not R1-C1 and C2 on vcp, R3 to C3 on vctrl")
    return dict(r1=res[frozenset(("vcp", zero[0]))], c1=caps[zero[0]], c2=caps["vcp"], r3=r3, c3=caps["vctrl"])


# LOOP AT EVERY N
def lock_bands(curves, trim, mode):
    """The band the sequencer's rule picks for each N and the vctrl at which that band gives N x 250 MHz."""
    rows = {}
    tuner = TableTuner(curves, trim, mode)
    for n in NS:
        try:
            band, _ = tuner.band_for(n * FREF)
            rows[n] = {"band": band, "vctrl": curves[mode][band].solve(n * FREF)}
        except (ps.SimError, ValueError) as e:
            rows[n] = {"error": str(e)}
    return rows


# The model's pump gives its charge at the PFD's edges and R1-C2 (3.3 ns) spreads it over about a reference period,
# so the sampled loop's closed-loop gain follows G(s) without the exp(-s Tref/2) that the phase margin rows carry as
# margin: the -3 dB frequency the model's phase step must match is taken without it (synthetic design run, 8 MHz
# loop: 12.26 MHz in the model, 12.11 MHz without the delay, 13.83 MHz with it).
def loop_figures(rows, curves, mode, pump, cport, filt, latency, gain_scale=1.0):
    """Loop at every N's lock point: KVCO there, and the pump's small-signal slope at its own offset at the lock
    voltage and N's code (times gain_scale, a seed's slope against nominal's). filt: the lf leaf's values."""
    for n, r in rows.items():
        if "error" in r:
            continue
        band, v = r["band"], r["vctrl"]
        kvco = curves[mode][band].slope(v)
        code = n - 10
        offset, gain = pump.lock(code, v)
        icp = gain * gain_scale
        lp = loop.Loop(icp, kvco, n, loop.Filter(**filt, cport=cport[mode][band]), latency=latency)
        bw, pm = loop.bandwidth_margin(lp)
        r.update({"loop": lp, "kvco": kvco, "icp": icp, "offset": offset,
                  "mismatch": pump.i_up[code](v) / pump.i_dn[code](v) - 1,
                  "cport": cport[mode][band], "bw": bw, "pm": pm,
                  "f3db": loop.closed_loop_3db(dataclasses.replace(lp, sampling_delay=False))})
    return rows


def report(rows, prefix):
    for n, r in rows.items():
        if "error" in r:
            print(f"# {prefix}n{n}: no lock point: {r['error']}")
            continue
        print(f"{prefix}n{n}_band = {r['band']}")
        print(f"{prefix}n{n}_vctrl_v = {r['vctrl']:.4f}")
        print(f"{prefix}n{n}_kvco_ghz_v = {r['kvco'] / 1e9:.3f}")
        print(f"{prefix}n{n}_pump_gain_ua = {r['icp'] * 1e6:.1f}")
        print(f"{prefix}n{n}_pump_offset_ps = {r['offset'] * 1e12:.2f}")
        print(f"{prefix}n{n}_updown_pct = {100 * r['mismatch']:.2f}")
        print(f"{prefix}n{n}_cport_ff = {r['cport'] * 1e15:.1f}")
        print(f"{prefix}n{n}_bw_mhz = {r['bw'] / 1e6:.3f}")
        print(f"{prefix}n{n}_pm_deg = {r['pm']:.2f}")
    return len(rows) - len([r for r in rows.values() if "error" not in r])


def summary(prefix, sets):
    """Least and greatest bandwidth and least margin over every set of rows {name: rows} (nominal and seeds)."""
    good = [(name, r) for name, rows in sets.items() for r in rows.values() if "error" not in r]
    if not good:
        return
    for key, pick, unit, scale in (("bw_min_mhz", min, "bw", 1e-6), ("bw_max_mhz", max, "bw", 1e-6),
                                   ("pm_min_deg", min, "pm", 1.0)):
        name, r = pick(good, key=lambda x: x[1][unit])
        print(f"{prefix}{key} = {r[unit] * scale:.3f}")
        print(f"# {prefix}{key}: {name}, N = {r['loop'].n}")


def corner_params(name):
    corner = dict(ps.corners()[name]["params"])
    for key in corner:
        env = f"SIGNOFF_{key.upper()}"
        if env in os.environ:
            corner[key] = float(os.environ[env])
    return corner


def main():
    sys.stdout.reconfigure(line_buffering=True)
    name = ps.corner_name()
    corner = corner_params(name)
    d = ps.workdir("model")
    problems = []
    print(f"# model bench, corner {name}: rspread {corner['rspread']}, cspread {corner['cspread']}")

    # TRIM: the logic's rule on band 4 at vmid, after the step error is taken at code 4
    ring = Ring(d)
    fine, coarse, h = ring.calibrate(4, 4, vco_tune.F_TRIM)
    print(f"# step error: band 4, trim 4, vmid: {fine / 1e9:.5f} GHz at {ps.TMAX * 1e12:g} ps, "
          f"{coarse / 1e9:.5f} GHz at {h * 1e12:.2f} ps")
    print(f"ring_step_error_pct = {100 * (fine / coarse - 1):.3f}")
    trim = vco_tune.trim_code(lambda code: vco_tune.count(ring.freqs(4, code, 1, (vco_tune.V_MID,),
                                                                     vco_tune.F_TRIM)[0]))
    trim_runs = {key[1]: f[0] for key, f in ring.cache.items() if key[0] == 4 and key[3] == (vco_tune.V_MID,)}
    print(f"trim_code = {trim}")
    print(f"trim_step_pct = {100 * fit.trim_step(trim_runs):.2f}")

    # TUNING CURVES: every band, shaped over the accept window, fallback at its ends and vmid
    curves = {1: {}, 0: {}}
    f_est = ring.freqs(4, trim, 1, (vco_tune.V_MID,), vco_tune.F_TRIM)[0] * BAND0_RATIO
    for band in range(8):
        fs = ring.freqs(band, trim, 1, LEVELS[1], f_est)
        curves[1][band] = fit.Curve(LEVELS[1], fs)
        f_est = curves[1][band](vco_tune.V_MID) * BAND_RATIO
    for band in range(8):
        fs = ring.freqs(band, trim, 0, LEVELS[0], curves[1][band](vco_tune.V_MID))
        curves[0][band] = fit.Curve(LEVELS[0], fs)
    for mode in (1, 0):
        for band in range(8):
            c = curves[mode][band]
            print(f"# {'shaped' if mode else 'fallback'} band {band}: "
                  + " ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(c.v, c.f)))
    print(f"tuning_cpu_min = {ps.cpu_min():.2f}")

    # LOCK POINTS
    shaped = lock_bands(curves, trim, 1)
    fallback = lock_bands(curves, trim, 0)

    # PUMP: each side's DC shape against vcp, scaled to its charge per ps beyond 40 ps of skew, and the extra charge
    # near zero, from the settled sweep at N = 16's lock voltage; the loop's gain is the slope at the lock's offset
    up_dc, dn_dc = measure_pump(d)
    for c in range(8):
        print(f"# pump {c}: up {up_dc[c](0.35) * 1e6:.1f} uA, down {dn_dc[c](0.35) * 1e6:.1f} uA DC at 0.35 V")
    v_pulse = shaped[16]["vctrl"] if "vctrl" in shaped.get(16, {}) else vco_tune.V_MID
    # The seeds' sweeps (each in its own folder) run beside the nominal one, one ngspice run a thread: the same decks
    # and figures as one after another, and where cores are free the five take the time of the longest (sign-off's
    # planted faults rerun this bench at five corners after the other benches have ended). pump_cpu_min, a running
    # total, then holds the seeds' runs that ended during the nominal sweep.
    pool = ThreadPoolExecutor(len(SEEDS))
    seed_runs = {seed: pool.submit(measure_pump_sweep, d, v_pulse, PULSE_CODE, seed, SEED_SKEWS_PS, to_zero=True)
                 for seed in SEEDS}
    pump, charges = fit_pump(d, up_dc, dn_dc, v_pulse, PULSE_CODE)
    offset, gain = pump.lock(PULSE_CODE, v_pulse)
    print(f"# pump sweep, code {PULSE_CODE}, vctrl {v_pulse:.4f} V, charge (fC) at skew (ps): "
          + ", ".join(f"{s}: {q * 1e15:.2f}" for s, q in zip(pc.SKEWS_PS, charges)))
    print(f"pump_slope_up_ua = {pump.slope_up * 1e6:.1f}")
    print(f"pump_slope_dn_ua = {pump.slope_dn * 1e6:.1f}")
    print(f"pump_up_to_dc = {pump.k_up:.4f}")
    print(f"pump_dn_to_dc = {pump.k_dn:.4f}")
    print(f"pump_offset_ps = {offset * 1e12:.2f}")
    print(f"pump_gain_at_offset_ua = {gain * 1e6:.1f}")
    print(f"pump_gain_to_slopes = {2 * gain / (pump.slope_up + pump.slope_dn):.3f}")
    print(f"pump_cpu_min = {ps.cpu_min():.2f}")

    # SEEDS: each seed's slope at its own offset near zero, against nominal's at the same code and voltage
    seed_scale = {}
    for seed in SEEDS:
        try:
            skews, q = seed_runs[seed].result()   # raises what the sweep raised
            print(f"# seed {seed} pump sweep, charge (fC) at skew (ps): "
                  + ", ".join(f"{x * 1e12:.0f}: {c * 1e15:.2f}" for x, c in zip(skews, q)))
            s_off = pc.zero_skew([x * 1e12 for x in skews], [x * 1e15 for x in q])
            s_gain = pc.slope_at_zero(skews, q)
        except (pc.BenchError, ps.SimError) as e:
            problems.append(f"seed {seed}'s pump sweep: {e}")
            continue
        seed_scale[seed] = s_gain / gain
        print(f"seed{seed}_pump_offset_ps = {s_off:.2f}")
        print(f"seed{seed}_pump_gain_at_offset_ua = {s_gain * 1e6:.1f}")
        print(f"seed{seed}_pump_gain_ratio = {seed_scale[seed]:.4f}")
    pool.shutdown()
    print(f"seeds_cpu_min = {ps.cpu_min():.2f}")

    # VCO PORT AND DIVIDER
    cport = measure_port(d)
    for mode in (1, 0):
        print(f"# port {'shaped' if mode else 'fallback'}: "
              + " ".join(f"b{b} {cport[mode][b] * 1e15:.1f}" for b in range(8)) + " fF")
    latency = measure_divider_latency(d)
    print(f"divider_latency_ps = {latency * 1e12:.1f}")

    filt = filter_values()
    print("# filter: " + ", ".join(f"{k} {v:.4g}" for k, v in filt.items()))
    loop_figures(shaped, curves, 1, pump, cport, filt, latency)
    loop_figures(fallback, curves, 0, pump, cport, filt, latency)
    missing = report(shaped, "")
    report(fallback, "fallback_")
    if missing:
        problems.append(f"{missing} of N = 10 to 16 have no lock point in shaped mode, so no bandwidth or margin "
                        "covers every N")
    for prefix, mode, rows in (("", 1, shaped), ("fallback_", 0, fallback)):
        sets = {"nominal": rows}
        for seed, scale in seed_scale.items():
            sets[f"seed {seed}"] = loop_figures(lock_bands(curves, trim, mode), curves, mode, pump, cport, filt,
                                                latency, scale)
            summary(f"{prefix}seed{seed}_", {f"seed {seed}": sets[f"seed {seed}"]})
        summary(f"{prefix}nominal_", {"nominal": rows})
        if len(seed_scale) == len(SEEDS):
            summary(prefix, sets)
    if len(seed_scale) != len(SEEDS):
        problems.append("no bandwidth or margin rows: a seed's pump sweep did not give its slope")

    params = {"corner": name, **filt, "trim_fit": trim,
              "trim_step": fit.trim_step(trim_runs), "t_reset": T_RESET, "window": WINDOW, "r_preset": R_PRESET,
              "div_latency": latency, "v_mid": vco_tune.V_MID, "v_lo": vco_tune.V_LO, "v_hi": vco_tune.V_HI,
              "curves": curves, "cport": cport, "i_up": pump.i_up, "i_dn": pump.i_dn, "extra": pump.extra,
              "lock": {n: r for n, r in shaped.items() if "error" not in r}}
    params_file = d / "pleat_model_params.svh"
    params_file.write_text(fit.sv_params(params))
    print(f"# model parameters: {params_file}")

    # JITTER at 4.0 GHz: the pump's noise in lock weighted by its duty (both sides on for the reset pulse), and the
    # ring from its sensitivity to charge and its device noise across the cycle, at N = 16's lock point
    if 16 in params["lock"]:
        row = params["lock"][16]
        lp = row["loop"]
        temp = float(os.environ.get("SIGNOFF_TEMP") or ps.corners()[name]["temp"])
        nf, npsd = measure_pump_noise(d, 6, row["vctrl"])
        pump_psd = [x * T_RESET * FREF for x in npsd]
        period = 1 / curves[1][row["band"]](row["vctrl"])
        phases, sens, period, wave = measure_ring_isf(d, row["band"], trim, row["vctrl"], period)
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
        print("# jitter_ps: an estimate from .noise and the ring's impulse sensitivity (ring, pump and bias, filter "
              "resistors, the stated reference floor); the divider and the PFD are not in it")
        (d / "lock.json").write_text(json.dumps({
            "corner": name, "n": 16, "icp": lp.icp, "kvco": lp.kvco, "temp_c": temp, "latency": lp.latency,
            "filter": dataclasses.asdict(lp.filt), "pump_noise_f": nf, "pump_noise_a2_hz": pump_psd,
            "ring_f": f.tolist(), "ring_rad2_hz": vco.tolist()}, indent=1))
    else:
        problems.append("N = 16 has no lock point, so there is no jitter figure")

    # MODEL AGAINST ITS LOOP EQUATIONS: a small reference step at every N (Verilator)
    f3db_errors = {}
    if params["lock"]:
        try:
            sim.build("verilator", params_file, d / "step")
            for n in sorted(params["lock"]):
                _, figs, asserts = sim.run("verilator", d / "step", n=n, step_ps=STEP_PS, step_cycle=150,
                                          cycles=500)
                for line in asserts:
                    print(f"# step N = {n}: {line}")
                f3db_errors[n] = f3db_error_pct(figs["step_f3db_mhz"], figs["loop_f3db_mhz"])
                print(f"n{n}_step_f3db_mhz = {figs['step_f3db_mhz']:.3f}")
                print(f"n{n}_loop_f3db_mhz = {figs['loop_f3db_mhz']:.3f}")
        except (sim.ModelSimError, KeyError) as e:
            problems.append(f"the model's phase step did not run: {e}")
    if f3db_errors:
        worst = max(f3db_errors, key=f3db_errors.get)
        print(f"f3db_error_pct = {f3db_errors[worst]:.2f}")
        print(f"# f3db_error_pct: worst at N = {worst}; the model's -3 dB frequency must be within "
              f"{F3DB_TOLERANCE_PCT:g} % of the loop equations'")
        if f3db_errors[worst] > F3DB_TOLERANCE_PCT:
            problems.append(f"the model's -3 dB frequency at N = {worst} is {f3db_errors[worst]:.1f} % off the loop "
                            "equations', so its cold start and relock are not trusted")

    # COLD START over N and start phase, RELOCK after a 2 us loss at N = 10 and 16 (the logic around the model)
    runs, relock, notes = {}, {}, {}
    for n in sorted(params["lock"]):
        for start in START_PHASES_PS:
            with_relock = n in RELOCK_NS and start == START_PHASES_PS[0]
            try:
                figs, asserts = sim.cold_start(params_file, d / "cold", n, start_ps=start, relock=int(with_relock))
            except sim.ModelSimError as e:
                figs, asserts = {"failures": 1}, [str(e)]
            for line in asserts[:2]:
                print(f"# cold N = {n}, start {start:g} ps: {line}")
            if len(asserts) > 2:
                print(f"# cold N = {n}, start {start:g} ps: {len(asserts) - 2} more assertion lines in its log")
            runs[(n, start)] = figs
            notes[(n, start)] = asserts
            if "cold_start_us" in figs:
                print(f"# cold N = {n}, start {start:g} ps: {figs['cold_start_us']:.4f} us, "
                      f"{int(figs.get('researches', -1))} re-searches, {int(figs.get('failures', -1))} failed checks")
            if with_relock and "relock_us" in figs:
                relock[n] = figs["relock_us"]
                print(f"n{n}_relock_us = {relock[n]:.4f}")
    bad = [k for k, f in runs.items() if f.get("researches", 1) or "cold_start_us" not in f]
    why = {k: next((ln for ln in notes[k] if ln.startswith("ASSERT")), f"{int(runs[k].get('researches', 0))} re-searches")
           for k in bad}
    flagged = [k for k, f in runs.items() if k not in bad and f.get("failures", 0)]
    print(f"cold_runs = {len(runs)}")
    print(f"cold_runs_unlocked = {len(bad)}")
    print(f"cold_runs_failed_checks = {len(flagged)}")
    if flagged:
        print("# cold runs that locked with failed checks of the model (see their lines above): "
              + ", ".join(f"N = {k[0]} start {k[1]:g} ps" for k in flagged))
    if len(params["lock"]) == len(NS) and not bad:
        worst_us, (n, start) = worst_cold_start(runs)
        print(f"cold_start_us = {worst_us:.4f}")
        print(f"# cold_start_us: worst at N = {n}, start {start:g} ps, over N = 10 to 16 and starts "
              + ", ".join(f"{x:g}" for x in START_PHASES_PS) + " ps")
    else:
        problems.append("no cold-start figure: " + ("N without a lock point" if not bad else
                        "; ".join(f"N = {k[0]} start {k[1]:g} ps: {why[k]}" for k in bad)))
    if sorted(relock) == sorted(RELOCK_NS):
        print(f"relock_us = {max(relock.values()):.4f}")
    else:
        problems.append("no relock figure at N = " + ", ".join(str(n) for n in RELOCK_NS if n not in relock))
    print(f"cpu_min = {ps.cpu_min():.2f}")
    for text in problems:
        print(f"model: {text}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ps.SimError, ValueError, pc.BenchError) as e:
        print(f"model: FAILED: {e}", file=sys.stderr)
        print(f"cpu_min = {ps.cpu_min():.2f}")
        sys.exit(1)
