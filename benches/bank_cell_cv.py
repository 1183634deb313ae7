#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import pleat_spice as ps  # noqa: E402

# CELL STATES
# Each state ties every port of the cell but its node to a net: vctrl (the stepped level), vfix, vdd, vss, or a
# level in volts, for which the deck makes its own source. A cell with other ports (per-branch plates, an off level)
# is measured by editing this table alone.
STATES = {
    "in_shaped": {"bp": "vctrl", "en": "vdd", "vss": "vss"},
    "in_fallback": {"bp": "vfix", "en": "vdd", "vss": "vss"},
    "out": {"bp": "vctrl", "en": "vss", "vss": "vss"},          # bank_bias's shared plate net, shaped
}
REFERENCE = "in_shaped"
RATIOS = {"out_to_in_dcdv_pct": "out", "fallback_dcdv_pct": "in_fallback"}

# PER-FIN FLAVOURS
# One device of each flavour with the cell's own fin count, its gate on a copy of the in_shaped cell's gate net (the
# gate as today's cell biases and swings it), drain, source and bulk on its plate.
FLAVOURS = {
    "slvt": ("nmos_slvt", "ns", "vctrl"),
    "sram": ("nmos_sram", "nr", "vctrl"),
    "rvt_fixed": ("nmos_rvt", "nf", "vctrl"),
    "rvt_fixed_plate_vss": ("nmos_rvt", "nf", "vss"),           # the fixed fin as the cell holds it
}

# DRIVE
# Ring node p1 of today's VCO in band 0, which runs near 4 GHz: the bands bench's band 0 tuning deck of each corner
# (nominal, shaped, the corner's trim code, commit 20403ee) run once more with the ring nodes saved. Amplitude is half
# of p1's peak-to-peak and common mode its mean, both averaged over the levels 0.30 and 0.40 V. They move by under
# 2 mV over 0.20 to 0.55 V, and n1 and p3 agree with p1 within 1 mV.
F_DRIVE = 4e9
SWING = {                        # amplitude, common mode (V)
    "tt": (0.2853, 0.3480),
    "ss": (0.2501, 0.3290),
    "ff": (0.3168, 0.3670),
    "ss_fastrc": (0.2303, 0.3290),
    "ff_slowrc": (0.3258, 0.3680),
}

# LEVELS
LEVELS = [round(0.15 + 0.05 * k, 2) for k in range(9)]
VFIX = 0.35
IN_C_AT = (0.20, 0.35, 0.50)
BRANCH = 7

# RUN LENGTHS
STEPS = 256      # time steps a drive cycle
LEAD = 16        # cycles ahead of the first level
HOLD = 32        # cycles a level
MEASURE = 8      # the level's last cycles, over which C is read
# The gate net settles with Rg (Cc + C_mos), 0.45 to 0.7 ns or under 3 cycles, so a level's measured cycles begin
# over 8 time constants after its step (48 cycles a level gave the same slopes within 0.1 aF/V at tt). The two halves
# of the measured cycles must agree within SETTLED of C, about 0.3 aF, a hundredth of the in cell's least step.
SETTLED = 1e-4

# The levels move the in cell's C by about 1.5 % a step and an out cell's by 0.01 % where it holds still, so the
# deck runs at tolerances far tighter than the ring benches' (reltol 5e-3). Checked at tt against reltol 1e-5: every
# slope within 0.5 aF/V, every C within 0.1 aF.
OPTIONS = ".option reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-18\n"


# MEASUREMENTS

def window(t, x, f, t0, cycles):
    """The samples of x over whole cycles of f from t0, the window's ends interpolated."""
    t, x = ps.check_wave(t, x)
    if not (f > 0 and cycles >= 1 and int(cycles) == cycles):
        raise ValueError("window: f must be positive and the window a whole number of cycles")
    t1 = t0 + cycles / f
    slack = 1e-9 * (t1 - t0)     # rounding of t0 + cycles / f
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window: {t0:.4g}-{t1:.4g} s lies outside the waveform's {t[0]:.4g}-{t[-1]:.4g} s")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    return (np.concatenate(([t0], t[inside], [t1])),
            np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)])))


def fundamental(t, x, f, t0, cycles):
    """Complex amplitude X of x's component at f, x ~ Re(X exp(j 2 pi f t)), by the trapezoid rule on the samples
    as they fall."""
    tw, xw = window(t, x, f, t0, cycles)
    return 2 / (tw[-1] - tw[0]) * np.trapezoid(xw * np.exp(-2j * np.pi * f * tw), tw)


def average(t, x, f, t0, cycles):
    tw, xw = window(t, x, f, t0, cycles)
    return np.trapezoid(xw, tw) / (tw[-1] - tw[0])


def capacitance(t, v, i, f, t0, cycles):
    """Large-signal capacitance from the fundamentals, C = Im(I1 / V1) / (2 pi f), with i flowing into the device:
    Im(I1) / (w V1) with V1 taken as the phase reference."""
    v1 = fundamental(t, v, f, t0, cycles)
    if not abs(v1) > 1e-3 * np.max(np.abs(v)):
        raise ValueError("capacitance: the drive has no component at f")
    return (fundamental(t, i, f, t0, cycles) / v1).imag / (2 * np.pi * f)


def dcdv(levels, caps):
    """dC/dV between successive levels."""
    levels, caps = np.asarray(levels, float), np.asarray(caps, float)
    if levels.ndim != 1 or levels.shape != caps.shape or len(levels) < 2:
        raise ValueError("dcdv: levels and capacitances must be equal lists of two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(caps))):
        raise ValueError("dcdv: a level or capacitance is not a finite number")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("dcdv: the levels must rise")
    return np.diff(caps) / np.diff(levels)


def worst_ratio_pct(slopes, reference):
    """Largest |slope| / |reference slope| over the intervals, in %, with the interval's index."""
    slopes, reference = np.asarray(slopes, float), np.asarray(reference, float)
    if slopes.shape != reference.shape or slopes.size == 0:
        raise ValueError("worst_ratio_pct: the two lists of slopes must be equal and not empty")
    if not np.all(np.abs(reference) > 0):
        raise ValueError("worst_ratio_pct: the reference does not tune in every interval")
    ratio = 100 * np.abs(slopes) / np.abs(reference)
    k = int(np.argmax(ratio))
    return float(ratio[k]), k


def level_windows(f=F_DRIVE, levels=LEVELS):
    """Start of each level, and start of its measured cycles."""
    period = 1 / f
    starts = [0.0] + [(LEAD + HOLD * k) * period for k in range(1, len(levels))]
    ends = [(LEAD + HOLD * (k + 1)) * period for k in range(len(levels))]
    return starts, [e - MEASURE * period for e in ends], ends[-1]


def settled_capacitance(t, v, i, f, t0, cycles=MEASURE, tolerance=SETTLED):
    """C over the measured cycles, refused if its two halves differ by more than the tolerance."""
    half = cycles // 2
    first = capacitance(t, v, i, f, t0, half)
    last = capacitance(t, v, i, f, t0 + half / f, half)
    if not abs(last - first) <= tolerance * abs(last):
        raise ps.SimError(f"C moved by {100 * (last - first) / last:.4f} % within the measured cycles from "
                          f"{t0 * 1e9:.3f} ns: not settled")
    return capacitance(t, v, i, f, t0, cycles)


# THE CELL AND ITS DECK

def cell_sizes(branch, text=None):
    """ns, nr, nf of the branch's cell on ring node p1 in blocks/levels/vco.spice (branch 0 is the base)."""
    text = text if text is not None else (ps.ROOT / "blocks/levels/vco.spice").read_text()
    m = re.search(rf"(?im)^xc{branch}p1\s.*\bbank_cell\b(.*)$", text)
    if not m:
        raise ps.SimError(f"vco.spice: no bank_cell instance xc{branch}p1")
    sizes = dict(re.findall(r"(\w+)=(\d+)", m.group(1)))
    if sorted(sizes) != ["nf", "nr", "ns"]:
        raise ps.SimError(f"vco.spice: xc{branch}p1 sets {sorted(sizes)}, not ns, nr and nf")
    return {k: int(sizes[k]) for k in ("ns", "nr", "nf")}


def leaf_text():
    for f in ps._netlist_files():
        text = f.read_text()
        m = re.search(r"(?ims)^\.subckt\s+bank_cell\b.*?^\.ends", text)
        if m:
            return m.group(0)
    raise ps.SimError("no bank_cell subcircuit in the leaf netlists: run 'make netlists'")


def cell_ports(leaf):
    head = re.match(r"(?i)\.subckt\s+bank_cell\s+(.*)", leaf).group(1).split()
    return [p for p in head if "=" not in p]


def device_length(leaf, model):
    m = re.search(rf"(?im)^N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+{model}\s+l=(\S+)", leaf)
    if not m:
        raise ps.SimError(f"the bank_cell leaf has no {model} device")
    return m.group(1)


def net(value, sources, name):
    """The deck's net for a state's port: a named net, or a level in volts with its own source."""
    if isinstance(value, str):
        if value not in ("vctrl", "vfix", "vdd", "vss"):
            raise ps.SimError(f"{name}: net '{value}' is none of vctrl, vfix, vdd, vss or a level in volts")
        return value
    sources.append(f"V{name} {name} 0 {float(value):g}")
    return name


def deck(corner, sizes, leaf, states=STATES, flavours=FLAVOURS):
    amplitude, common = SWING[corner]
    period = 1 / F_DRIVE
    starts, _, stop = level_windows()
    pwl = []
    for k, v in enumerate(LEVELS):
        end = starts[k + 1] if k + 1 < len(LEVELS) else stop
        pwl += [f"{starts[k] + (20e-12 if k else 0):.6g} {v}", f"{end:.6g} {v}"]
    if REFERENCE not in states:
        raise ps.SimError(f"the state table has no {REFERENCE}, whose gate the flavours copy and the ratios divide by")
    ports = cell_ports(leaf)
    params = " ".join(f"{k}={v}" for k, v in sizes.items())
    lines = [f"* bank_cell C(V): {params}, {F_DRIVE / 1e9:g} GHz drive of {amplitude * 1e3:.1f} mV about "
             f"{common * 1e3:.1f} mV, plate levels {LEVELS[0]} to {LEVELS[-1]} V",
             ps.header(), OPTIONS, ps.netlist_includes(),
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vfix vfix 0 {VFIX}", f"Vctrl vctrl 0 PWL({' '.join(pwl)})",
             f"Vdrive drive 0 SIN({common} {amplitude} {F_DRIVE:g})"]
    sources, cells = [], []
    for state, tie in states.items():
        missing = [p for p in ports if p != "node" and p not in tie]
        extra = [p for p in tie if p not in ports]
        if missing or extra or "node" not in ports:
            raise ps.SimError(f"state {state}: ports {ports}, the table ties {sorted(tie)}")
        nets = [f"n_{state}" if p == "node" else net(tie[p], sources, f"{state}_{p}") for p in ports]
        cells += [f"Vi_{state} drive n_{state} 0", f"x_{state} {' '.join(nets)} bank_cell {params}"]
    lines += sources + cells
    lines.append(f"Egate gcopy 0 x_{REFERENCE}.g 0 1")
    for name, (model, fins, plate) in flavours.items():
        plate = net(plate, sources, f"plate_{name}")
        lines += [f"Vi_{name} gcopy g_{name} 0",
                  f"N_{name} {plate} g_{name} {plate} {plate} {model} l={device_length(leaf, model)} "
                  f"nfin={sizes[fins]}"]
    currents = " ".join(f"i(vi_{s})" for s in list(states) + list(flavours))
    gates = " ".join(f"v(x_{s}.g)" for s in states)
    tstep = period / STEPS
    lines += [".control", "set wr_singlescale", f"tran {tstep:.6g} {stop + 4 * tstep:.6g} 0 {tstep:.6g}",
              f"let cc = @c.x_{REFERENCE}.cc[capacitance]", "print cc",
              f"wrdata cell_cv.dat v(drive) v(gcopy) {currents} {gates}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["drive", "gcopy"] + list(states) + list(flavours) + [f"g_{s}" for s in states]


# BENCH

def measure(data, columns, sizes, states=STATES, flavours=FLAVOURS):
    """C of every state at every level, and each flavour's C per fin, in F."""
    col = {name: data[:, k + 1] for k, name in enumerate(columns)}
    t = data[:, 0]
    _, windows, _ = level_windows()
    caps = {}
    for s in states:
        caps[s] = [settled_capacitance(t, col["drive"], col[s], F_DRIVE, t0) for t0 in windows]
    per_fin = {}
    for name, (_, fins, _) in flavours.items():
        per_fin[name] = [settled_capacitance(t, col["gcopy"], col[name], F_DRIVE, t0) / sizes[fins]
                         for t0 in windows]
    gate = {}
    t0 = windows[LEVELS.index(VFIX)]
    for s in states:
        g = window(t, col[f"g_{s}"], F_DRIVE, t0, MEASURE)[1]
        gate[s] = (average(t, col[f"g_{s}"], F_DRIVE, t0, MEASURE), float(g.max() - g.min()))
    return caps, per_fin, gate


def main():
    ap = argparse.ArgumentParser(description="Large-signal C(V) of one bank cell at the corner of $CORNER")
    ap.add_argument("--branch", type=int, default=BRANCH, choices=range(8),
                    help="the branch whose cell sizes are used, 0 for the base (default %(default)s)")
    args = ap.parse_args()
    corner = ps.corner_name()
    if corner not in SWING:
        raise ps.SimError(f"no ring swing for corner '{corner}': the corners are {', '.join(SWING)}")
    sizes = cell_sizes(args.branch)
    leaf = leaf_text()
    base = ps.ROOT / "build/bank_cell" / ("" if args.branch == BRANCH else f"branch{args.branch}")
    d = base / corner
    d.mkdir(parents=True, exist_ok=True)
    rev = ps.commit()
    amplitude, common = SWING[corner]
    print(f"# bank_cell_cv (benches/bank_cell_cv.py), corner {corner}, commit {rev}, "
          f"{'base' if args.branch == 0 else f'branch {args.branch}'} cell {sizes}, folder {d.relative_to(ps.ROOT)}")
    print(f"# drive {F_DRIVE / 1e9:g} GHz sine, {amplitude * 1e3:.1f} mV about {common * 1e3:.1f} mV; plate levels "
          f"{LEVELS[0]} to {LEVELS[-1]} V, {HOLD} cycles each, C from the last {MEASURE}", flush=True)

    text, columns = deck(corner, sizes, leaf)
    (d / "cell_cv.dat").unlink(missing_ok=True)
    r = ps.run(text, d, "cell_cv")
    if "cc" not in r:
        raise ps.SimError(f"{d}/cell_cv.log: no coupling capacitor value printed")
    data = np.loadtxt(d / "cell_cv.dat", ndmin=2)
    if data.shape[1] != len(columns) + 1 or data[-1, 0] < level_windows()[2] * (1 - 1e-9):
        raise ps.SimError(f"{d}/cell_cv.dat: {data.shape[1]} columns to {data[-1, 0] * 1e9:.3f} ns, "
                          f"{len(columns) + 1} to {level_windows()[2] * 1e9:.3f} ns expected")
    print(f"# ngspice done, {len(data)} time points, cpu {ps.cpu_min():.2f} min", flush=True)
    caps, per_fin, gate = measure(data, columns, sizes)

    af = 1e18
    slopes = {s: dcdv(LEVELS, caps[s]) for s in caps}
    for s in STATES:
        for v, c in zip(LEVELS, caps[s]):
            print(f"{s}_c_{ps.level_key(v)}_af = {c * af:.2f}")
        for v0, v1, g in zip(LEVELS, LEVELS[1:], slopes[s]):
            print(f"{s}_dcdv_{ps.level_key(v0)}_{ps.level_key(v1)}_af_per_v = {g * af:.1f}")
        print(f"{s}_gate_mean_{ps.level_key(VFIX)}_mv = {gate[s][0] * 1e3:.1f}")
        print(f"{s}_gate_pp_{ps.level_key(VFIX)}_mv = {gate[s][1] * 1e3:.1f}")
    for name, values in per_fin.items():
        for v, c in zip(LEVELS, values):
            print(f"per_fin_{name}_{ps.level_key(v)}_af = {c * af:.3f}")
    for v in IN_C_AT:
        print(f"in_c_{ps.level_key(v)}_af = {caps[REFERENCE][LEVELS.index(v)] * af:.2f}")
    print("# required of the bank (architecture): an out cell's |dC/dV| within 10 % of an in cell's, and a switched-in "
          "cell in fallback flat as vctrl moves")
    for name, s in RATIOS.items():
        pct, k = worst_ratio_pct(slopes[s], slopes[REFERENCE])
        print(f"{name} = {pct:.1f}")
        print(f"# {name}: worst over {LEVELS[k]:.2f}-{LEVELS[k + 1]:.2f} V, {s} {slopes[s][k] * af:+.2f} aF/V "
              f"against {REFERENCE} {slopes[REFERENCE][k] * af:+.2f} aF/V")
    print(f"cc_af = {r['cc'] * af:.1f}")

    result = {"corner": corner, "commit": rev, "branch": args.branch, "levels_v": LEVELS, "cell": sizes,
              "drive": {"f_hz": F_DRIVE, "amplitude_v": amplitude, "common_mode_v": common},
              "states": {s: [round(c * af, 3) for c in caps[s]] for s in STATES},
              "per_fin_af": {n: [round(c * af, 4) for c in v] for n, v in per_fin.items()},
              "cc_af": round(r["cc"] * af, 2)}
    (d / "cell_cv.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"# figures in {(d / 'cell_cv.json').relative_to(ps.ROOT)}")
    print(f"cpu_min = {ps.cpu_min():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, ValueError) as e:
        print(f"FAIL: {e}")
        print(f"cpu_min = {ps.cpu_min():.2f}")
        sys.exit(2)
