#!/usr/bin/env python3
import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import bands  # noqa: E402
import pleat_spice as ps  # noqa: E402
import vco_tune  # noqa: E402

# TABLE
LEVELS = (0.20, 0.35, 0.50)
TRIM = 0b100          # mid trim
POINTS = 10           # ideal capacitances in the table, 0 included
F_BELOW = 2.3e9       # the largest C must bring the ring under this at 0.50 V
F_AIM = 2.25e9        # where the largest C is aimed, so that a small prediction error still lands under F_BELOW
C_PROBE = 12e-15      # second run, before the table's top is known

# Run lengths are the bands bench's own cycle counts (START, HOLD, SETTLE, STEPS, LEAST_EDGES): a level's length is
# counted at the slowest frequency the ring is expected to run there, the step at the fastest. The table's runs take
# the bands bench's margins around a straight line of period against C through the two nearest runs. The two probes
# before them are run long and fine, because the base ring alone runs far above band 0: the first on the bands
# bench's untrimmed margins below band 0's plan and a step for twice its top, the second as if the node held only
# C_NODE_LEAST before the added C.
C_NODE_LEAST = 5e-15
CLOCK_LOAD = "3f"     # prescaler input and bypass mux, as in the bands bench


def bank_sizes(text):
    """Cell sizes of every branch in a vco level: branch -> (ns, nr, nf), 0 being the base. Every node of a branch
    must carry the same cell."""
    sizes = {}
    for m in re.finditer(r"(?im)^xc(\d)[pn]\d\s+.*\bbank_cell\s+ns=(\d+)\s+nr=(\d+)\s+nf=(\d+)\s*$", text):
        branch, cell = int(m.group(1)), tuple(int(g) for g in m.group(2, 3, 4))
        if sizes.setdefault(branch, cell) != cell:
            raise ValueError(f"branch {branch}: cells of two sizes, {sizes[branch]} and {cell}")
    if sorted(sizes) != list(range(8)):
        raise ValueError(f"bank_cell branches {sorted(sizes)}, not 0 to 7")
    return sizes


def period_at(points, level, c):
    """Period at C on the straight line through the two runs nearest to it (points: C -> {level: f})."""
    if len(points) < 2:
        raise ValueError("two runs needed for a line")
    (c0, c1) = sorted(points, key=lambda x: (abs(x - c), x))[:2]
    t0, t1 = 1 / points[c0][level], 1 / points[c1][level]
    return t0 + (t1 - t0) * (c - c0) / (c1 - c0)


def c_for(points, f, level=0.50):
    """C at which the straight line of period through the two largest runs reaches f at the level."""
    cs = sorted(points)[-2:]
    t0, t1 = (1 / points[c][level] for c in cs)
    if not t1 > t0:
        raise ValueError("the ring does not slow as C rises")
    return cs[0] + (1 / f - t0) * (cs[1] - cs[0]) / (t1 - t0)


def grid(c_top, points=POINTS):
    return [round(float(c), 18) for c in np.linspace(0, c_top, points)]


# RING RUNS

class BaseRing:
    """Four ring_stage leaves, ring_trim, ring_buf and the base cell on every node with its plate on vctrl, plus an
    ideal C from every node to vss; the bias leaf sinks the ring's reference, as in the bands bench."""

    def __init__(self, base):
        self.d = ps.workdir("bank_table")
        self.base = base
        self.header, self.inc, self.vdd = ps.header(), ps.netlist_includes(), ps.vdd()
        self.points = {}

    def subckt(self):
        ns, nr, nf = self.base
        lines = [".subckt step0_ring vctrl trim2 trim1 trim0 ib ck ckb vdd vss cadd=0",
                 "xtrim ib trim2 trim1 trim0 vtp vtn vdd vss ring_trim",
                 "xs1 n4 p4 p1 n1 vtp vtn vdd vss ring_stage",
                 "xs2 p1 n1 p2 n2 vtp vtn vdd vss ring_stage",
                 "xs3 p2 n2 p3 n3 vtp vtn vdd vss ring_stage",
                 "xs4 p3 n3 p4 n4 vtp vtn vdd vss ring_stage",
                 "xbuf p4 n4 ck ckb vdd vss ring_buf"]
        for k in range(1, 5):
            for side in "pn":
                lines.append(f"xc0{side}{k} {side}{k} vctrl vdd vss bank_cell ns={ns} nr={nr} nf={nf}")
                lines.append(f"Cadd_{side}{k} {side}{k} vss {{cadd}}")
        return lines + [".ends"]

    def expected(self, c):
        """Slowest frequency expected at each level and the fastest at any."""
        if not self.points:
            f = [1e9 * (bands.F_BOT[0] + (bands.F_TOP[0] - bands.F_BOT[0]) * (v - bands.V_MIN)
                        / (bands.V_MAX - bands.V_MIN)) for v in LEVELS]
            return [x * bands.SLOW_UNTRIMMED for x in f], 2e9 * bands.F_TOP[0]
        if len(self.points) < 2:
            f0 = self.points[min(self.points)]
            return ([f0[v] * bands.SLOW_UNTRIMMED * C_NODE_LEAST / (C_NODE_LEAST + c) for v in LEVELS],
                    max(f0.values()) * bands.FAST)
        f = [1 / period_at(self.points, v, c) for v in LEVELS]
        return [x * bands.SLOW for x in f], max(f) * bands.FAST

    def deck(self, c, pwl, t_stop, tstep):
        tr = " ".join("vdd" if TRIM >> b & 1 else "vss" for b in (2, 1, 0))
        ic = vco_tune.start_ic("xring")
        ic.append(".ic " + " ".join(f"v(xring.xc0{side}{k}.g)={{vdd{sign}0.35}}"
                                    for side, sign in (("p", "+"), ("n", "-")) for k in range(1, 5)))
        lines = [f"* bank table step 0: base cells on vctrl, ideal {c * 1e15:.3f} fF a node, trim {TRIM:03b}",
                 self.header, ps.OPTIONS, self.inc, *self.subckt(),
                 "Vdd vdd 0 {vdd}", "Vss vss 0 0",
                 "xbias vdd vdd vss iref ibias vmisc vfix vlo vhi bias", vco_tune.bias_nodeset("xbias", "ib"),
                 "Vib ibias ib 0",
                 "* the pump's reference and the spare output sink into 0.35 V stand-ins",
                 "Viref iref vss 0.35", "Vmisc vmisc vss 0.35",
                 f"Vctrl vctrl vss pwl({' '.join(pwl)})",
                 f"xring vctrl {tr} ib ck ckb vdd vss step0_ring cadd={c:.6g}",
                 f"Cck ck vss {CLOCK_LOAD}", f"Cckb ckb vss {CLOCK_LOAD}", *ic,
                 ".save v(ck)", ".control", "set wr_singlescale",
                 f"tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}", "wrdata ck.dat v(ck)", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, c):
        slow, fast = self.expected(c)
        holds = [bands.HOLD / f for f in slow]
        starts = [bands.START / slow[0]]
        for h in holds:
            starts.append(starts[-1] + h)
        pwl = []
        for i, v in enumerate(LEVELS):
            pwl += [f"{starts[i] if i else 0:.6g} {v}", f"{starts[i + 1] - 5e-12:.6g} {v}"]
        name = f"c{c * 1e15:06.3f}".replace(".", "p")
        (self.d / "ck.dat").unlink(missing_ok=True)
        ps.run(self.deck(c, pwl, starts[-1], 1 / (fast * bands.STEPS)), self.d, name)
        t, v = ps.check_wave(*np.loadtxt(self.d / "ck.dat", ndmin=2).T[:2])
        edges = ps.crossings(t, v, self.vdd / 2)
        out = {}
        for i, lv in enumerate(LEVELS):
            t0 = starts[i + 1] - holds[i] * (bands.HOLD - bands.SETTLE) / bands.HOLD
            try:
                out[lv] = bands.level_frequency(edges, t0, starts[i + 1] - 5e-12)
            except ps.SimError as e:
                raise ps.SimError(f"{name}: the ring stopped or ran below its expected speed at {lv} V ({e})")
        if max(out.values()) > fast:
            raise ps.SimError(f"{name}: the ring ran at {max(out.values()) / 1e9:.3f} GHz, above the "
                              f"{fast / 1e9:.3f} GHz its time step was set for")
        self.points[c] = out
        return out, len(t)


def today(out):
    """Today's eight bands at the same trim and run lengths (the bands bench's Ring, its scale taken from band 4 at
    vmid), for reading today's bank in the table's C."""
    ring = bands.Ring("bank_table_today")
    f4 = ring.freqs(4, TRIM, [bands.V_MID])[0]
    ring.scale = f4 / vco_tune.F_TRIM
    curves = {}
    for b in range(8):
        curves[b] = dict(zip(LEVELS, ring.freqs(b, TRIM, list(LEVELS))))
        out(f"today band {b}: " + "  ".join(f"{curves[b][v] / 1e9:.4f}" for v in LEVELS) + " GHz")
    return {"band4_vmid_probe_ghz": f4 / 1e9,
            "f_ghz": {str(b): {f"{v:.2f}": curves[b][v] / 1e9 for v in LEVELS} for b in curves}}


def main():
    ap = argparse.ArgumentParser(description="Step 0 of the bank's sizing: f of the base ring against ideal C a node")
    ap.add_argument("--points", type=int, default=POINTS, help=f"ideal capacitances in the table (default {POINTS})")
    ap.add_argument("--today", action="store_true", help="also today's eight bands at the same trim and lengths")
    args = ap.parse_args()
    if args.points < 3:
        sys.exit("bank_table: three points or more")
    corner = ps.corner_name()
    folder = ps.ROOT / "build/bank_table" / corner
    folder.mkdir(parents=True, exist_ok=True)
    t_wall = time.time()
    text = (ps.ROOT / "blocks/levels/vco.spice").read_text()
    sizes = bank_sizes(text)
    ring = BaseRing(sizes[0])
    print(f"* bank table at {corner}: base cell ns={sizes[0][0]} nr={sizes[0][1]} nf={sizes[0][2]} on vctrl, "
          f"trim {TRIM:03b}, {args.points} values of C a node, levels {LEVELS} V; "
          f"{args.points + 2} ring runs of about 0.1 CPU minutes", flush=True)

    def show(i, total, c, fs, steps, kind):
        print(f"* run {i}/{total} ({kind}): C = {c * 1e15:6.3f} fF  " + "  ".join(f"{fs[v] / 1e9:.4f}" for v in LEVELS)
              + f" GHz  ({steps} points, {ps.cpu_min():.2f} CPU min so far)", flush=True)

    # PROBES, THEN THE TABLE'S TOP
    total = args.points + 2
    for i, c in enumerate((0.0, C_PROBE), 1):
        fs, n = ring.run(c)
        show(i, total, c, fs, n, "probe")
    c_top = c_for(ring.points, F_AIM)

    # TABLE
    # The probes ran on the wide margins, so a finer step than the table's; the table runs 0 again on its own step.
    points = {}
    for i, c in enumerate(grid(c_top, args.points), 3):
        points[c], n = ring.run(c)
        show(i, total, c, points[c], n, "table")
    if not points[max(points)][0.50] < F_BELOW:
        raise ps.SimError(f"the largest C ({max(points) * 1e15:.3f} fF) leaves the ring at "
                          f"{points[max(points)][0.50] / 1e9:.4f} GHz, not under {F_BELOW / 1e9} GHz")
    table = sorted(points)
    print("\n  C fF    f 0.20 V   f 0.35 V   f 0.50 V  (GHz)")
    for c in table:
        print(f"{c * 1e15:7.3f}  " + "  ".join(f"{points[c][v] / 1e9:9.4f}" for v in LEVELS))
    result = {"bench": "bank_table", "corner": corner, "commit": ps.commit(), "trim": f"{TRIM:03b}",
              "levels_v": list(LEVELS), "c_ff": [c * 1e15 for c in table],
              "f_ghz": {f"{v:.2f}": [points[c][v] / 1e9 for c in table] for v in LEVELS},
              "base_cell": dict(zip(("ns", "nr", "nf"), sizes[0])),
              "bank_today": {str(b): dict(zip(("ns", "nr", "nf"), s)) for b, s in sizes.items()},
              "lengths": {"start_cycles": bands.START, "hold_cycles": bands.HOLD, "settle_cycles": bands.SETTLE,
                          "steps_a_cycle": bands.STEPS, "clock_load": CLOCK_LOAD}}
    result["step0_cpu_min"] = round(ps.cpu_min(), 2)

    # TODAY'S BANK
    if args.today:
        print("\n* today's bank at the same trim and lengths (f at 0.20 / 0.35 / 0.50 V)", flush=True)
        result["today"] = today(print)
    result["cpu_min"] = round(ps.cpu_min(), 2)
    result["wall_min"] = round((time.time() - t_wall) / 60, 2)
    (folder / "f_of_c.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"\nbank_table_cpu_min = {result['cpu_min']:.2f}")
    print(f"bank_table_wall_min = {result['wall_min']:.2f}")
    print(f"* written {folder.relative_to(ps.ROOT) / 'f_of_c.json'} (commit {result['commit']})")


if __name__ == "__main__":
    try:
        main()
    except (ps.SimError, ValueError) as e:
        sys.exit(f"bank_table: {e}")
