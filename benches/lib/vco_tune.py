"""Ring tuning at a corner, by the logic's own counting rules (architecture: sequencer; design-review F1, F2).

A count is what fcount reads: the prescaler output (VCO / 2) over a 32-cycle reference gate, floor(f/2 * 128 ns).
- trim_rule(): band 4, vctrl = vmid; binary over the 3 trim bits, then the nearer of the last two by count, against
  the design centre's band-4 count. A higher trim code runs the ring faster.
- band_for(f): binary search of the band at vmid, then the nearer bracketing band; accepted only if the counts at
  0.20 and 0.50 V bracket the target, else one band is stepped; then the control voltage that gives f in that band.
"""
import math

import numpy as np

import pleat_spice as ps

GATE = 32 / 250e6                 # fcount's gate: 32 reference cycles
F_TRIM = 3.099e9                  # design centre, band 4 at vmid: the vco.spice plan's f at 0.35 V (tt, after trim)
V_LO, V_MID, V_HI = 0.20, 0.35, 0.50
# The divider's required speed at each corner: 1.2 x the VCO's highest frequency (any band and trim, vctrl 0-0.7 V).
# ff is from the measured 6.01 GHz (band 0, trim 111, 0.7 V; a design run); tt and ss are not measured yet and
# are taken at 6.5 and 5.5 GHz, above 1.2 x what band 0 reaches there at the top of the control range.
F_OVERSPEED = {"tt": 6.5e9, "ss": 5.5e9, "ff": 7.2e9, "ss_fastrc": 5.5e9, "ff_slowrc": 7.2e9}
HOLD_CYCLES = 12                  # VCO cycles (at 2 GHz) a control level is held; the last 2/3 are measured


def count(f):
    return math.floor(f / 2 * GATE)


def start_ic(inst, band=None):
    """.ic lines that start the ring (instance path inst, nodes p1..p4, n1..n4 of blocks/levels/vco.spice) from
    the forced-latched state of the bands bench: every stage's latch at p = vdd, n = 0, which the crossed wrap makes
    inconsistent at stage 1, so the ring leaves it at once. The output buffer's latch gets a nodeset that agrees
    with p4 = vdd: without it ngspice's operating point for tt, seed 3 (bands, band 7, trim 010) put its node a at
    -6e16 V, and the first time point failed.
    With band given, every bank cell's gate net (cell xc<branch><p|n><stage>) starts at its running average plus
    the node's distance from mid-swing (en + 0.35 V on p, en - 0.35 V on n), so that the gates need not settle
    through Rg*Cc after the ring leaves the forced state."""
    lines = ([f".ic v({inst}.p{k})={{vdd}} v({inst}.n{k})=0" for k in range(1, 5)]
             + [f".nodeset v({inst}.xbuf.a)=0 v({inst}.xbuf.b)={{vdd}}"])
    if band is not None:
        for branch in range(8):
            en = "vdd" if branch <= band else "0"
            lines.append(".ic " + " ".join(f"v({inst}.xc{branch}{side}{k}.g)={{{en}{sign}0.35}}"
                                           for side, sign in (("p", "+"), ("n", "-")) for k in range(1, 5)))
    return lines


def bias_nodeset(inst, ib):
    """.nodeset near the running bias (instance inst, the ring's reference net ib), for the operating point of a ring
    deck. At ss, seed 2 (bands, band 4, trim 100) ngspice's gmin stepping otherwise reported an operating point with
    1.1e20 A in the supply, and the first time point failed ('timestep too small ... xvco.xb5p1.bp', a plate of the
    bank of switched plates); spice3 gmin and source stepping failed outright on three other decks."""
    return (f".nodeset v({inst}.vgn)={{0.43*vdd}} v({inst}.vgp)={{0.5*vdd}} v({inst}.o)={{0.64*vdd}} v({inst}.st)=0 "
            f"v({inst}.vr)={{2/7*vdd}} v({inst}.vr2)={{2/7*vdd}} v({ib})={{0.5*vdd}}")


def trim_code(count_of):
    """The sequencer's trim rule on count_of(code): binary over the 3 bits (keep a bit while the count is not above
    the target), then the nearer of the result and the code above it, by count; ties keep the lower code."""
    target = count(F_TRIM)
    code = 0
    for bit in (4, 2, 1):
        if count_of(code | bit) <= target:
            code |= bit
    cands = [code] + ([code + 1] if code < 7 else [])
    return min(cands, key=lambda c: (abs(count_of(c) - target), c))


class Tuner:
    """Runs the VCO (with the bias leaf for ib and vfix) at fixed codes and a stepped control voltage."""

    def __init__(self, folder, header, includes, vdd, ring_ic=True):
        self.d, self.header, self.inc, self.vdd, self.ring_ic = folder, header, includes, vdd, ring_ic
        self.runs = 0
        self.cache = {}

    def freqs(self, band, trim, levels, shaped=1):
        key = (band, trim, tuple(levels), shaped)
        if key in self.cache:
            return self.cache[key]
        hold = HOLD_CYCLES / 2e9
        pwl, t = [], 0.0
        for v in levels:
            pwl += [f"{t + (20e-12 if t else 0):.4e} {v}", f"{t + hold:.4e} {v}"]
            t += hold
        en = [1 if band >= k else 0 for k in range(1, 8)]
        tb = [(trim >> 2) & 1, (trim >> 1) & 1, trim & 1]
        lines = [f"* ring tuning: band {band} trim {trim} shaped {shaped}", self.header, ps.OPTIONS, self.inc,
                 "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vben ben 0 {vdd}",
                 "xbias ben vdd vss iref ib_ring ib_misc vmid vlo vhi bias", bias_nodeset("xbias", "ib_ring"),
                 "* the pump's reference and the spare output sink into diode-like 0.35 V loads",
                 "Viref iref 0 0.35", "Vmisc ib_misc 0 0.35",
                 f"Vctrl vctrl 0 PWL({' '.join(pwl)})"]
        for k in range(7):
            lines.append(f"Ven{k + 1} en{k + 1} 0 {{{en[k]}*vdd}}")
        lines += [f"Vshaped shaped 0 {{{shaped}*vdd}}"]
        lines += [f"Vtrim{2 - k} trim{2 - k} 0 {{{tb[k]}*vdd}}" for k in range(3)]
        lines.append("xvco vctrl vmid en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib_ring ck ckb vdd vss vco")
        # both outputs loaded alike (an unloaded ckb edge lost ngspice its step at ff)
        lines.append("Cck ck 0 1f")
        lines.append("Cckb ckb 0 1f")
        lines += start_ic("xvco", band) if self.ring_ic else []
        vecs = "v(ck)"   # kept and written alike, as in the loop bench's deck
        lines += [f".save {vecs}", ".control", "set wr_singlescale",
                  f"tran {ps.TMAX:.3g} {t + 50e-12:.4e} 0 {ps.TMAX:.3g}", f"wrdata tune.dat {vecs}", ".endc", ".end"]
        name = f"tune_{band}_{trim}_{shaped}_{self.runs}"
        self.runs += 1
        ps.run("\n".join(lines) + "\n", self.d, name)
        data = np.loadtxt(self.d / "tune.dat")
        tt, v = data[:, 0], data[:, 1]
        edges = ps.crossings(tt, v, self.vdd / 2)
        out = []
        for i, lv in enumerate(levels):
            e = edges[(edges > i * hold + hold / 3) & (edges < (i + 1) * hold - 10e-12)]
            if len(e) < 6:
                raise ps.SimError(f"{name}: the ring did not oscillate at vctrl = {lv} V ({len(e)} edges)")
            out.append((len(e) - 1) / (e[-1] - e[0]))
        self.cache[key] = out
        return out

    def trim_rule(self, band=4):
        self.trim = trim_code(lambda c: count(self.freqs(band, c, [V_MID])[0]))
        return self.trim

    def band_for(self, f):
        target = count(f)
        trim = self.trim
        band = 0
        for bit in (4, 2, 1):
            b = band | bit
            if count(self.freqs(b, trim, [V_MID])[0]) >= target:
                band = b
        cands = [band] + ([band + 1] if band < 7 else [])
        best = min(cands, key=lambda b: abs(count(self.freqs(b, trim, [V_MID])[0]) - target))
        for _ in range(2):
            lo, mid, hi = self.freqs(best, trim, [V_LO, V_MID, V_HI])
            if count(lo) <= target <= count(hi):
                break
            step = 1 if count(lo) > target else -1
            if not 0 <= best + step <= 7:
                raise ps.SimError(f"no band reaches {f / 1e9:.3f} GHz (band {best}: {lo / 1e9:.3f}-{hi / 1e9:.3f} GHz)")
            best += step
        else:
            raise ps.SimError(f"no band brackets {f / 1e9:.3f} GHz between {V_LO} and {V_HI} V")
        fs = self.freqs(best, trim, [V_LO, V_MID, V_HI])
        coef = np.polyfit([V_LO, V_MID, V_HI], fs, 2)
        roots = [r.real for r in np.roots(coef - np.array([0, 0, f])) if abs(r.imag) < 1e-9 and 0.1 < r.real < 0.6]
        if not roots:
            raise ps.SimError(f"band {best}: no control voltage for {f / 1e9:.3f} GHz")
        v0 = min(roots, key=lambda r: abs(r - V_MID))
        # one more run at that voltage, and a Newton step on the fitted slope: the curve steepens towards 0.55 V, so
        # the fit alone can leave a percent of frequency error, which the loop would take tens of cycles to remove
        f0 = self.freqs(best, trim, [round(v0, 4)])[0]
        self.kvco = float(np.polyval(np.polyder(coef), v0))
        v1 = v0 + (f - f0) / self.kvco
        return best, float(v1)
