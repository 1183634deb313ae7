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
F_TRIM = 3.18e9                   # design centre, band 4 at vmid: 4.04 GHz - 4 x 215 MHz
V_LO, V_MID, V_HI = 0.20, 0.35, 0.50
HOLD_CYCLES = 24                  # VCO cycles (at 2 GHz) a control level is held; the last 2/3 are measured


def count(f):
    return math.floor(f / 2 * GATE)


def start_ic(inst):
    """.ic lines that start the ring at instance path inst from a forced, latched state: one side of every stage
    high and the other low, alternating, so the ring leaves it at once (the ring's own start-up is tested there)."""
    return [f".ic v({inst}.{n})={{vdd}}" for n in ("n1p", "n2n", "n3p", "n4n")] + \
           [f".ic v({inst}.{n})=0" for n in ("n1n", "n2p", "n3n", "n4p")]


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
            pwl += [f"{t:.4e} {v}", f"{t + hold - 5e-12:.4e} {v}"]
            t += hold
        en = [1 if band >= k else 0 for k in range(1, 8)]
        tb = [(trim >> 2) & 1, (trim >> 1) & 1, trim & 1]
        lines = [f"* ring tuning: band {band} trim {trim} shaped {shaped}", self.header, self.inc,
                 "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vben ben 0 {vdd}",
                 "xbias ben vdd vss iref ib_ring ib_misc vmid vlo vhi bias",
                 f"Vctrl vctrl 0 PWL({' '.join(pwl)})"]
        for k in range(7):
            lines.append(f"Ven{k + 1} en{k + 1} 0 {{{en[k]}*vdd}}")
        lines += [f"Vshaped shaped 0 {{{shaped}*vdd}}"]
        lines += [f"Vtrim{2 - k} trim{2 - k} 0 {{{tb[k]}*vdd}}" for k in range(3)]
        lines.append("xvco vctrl vmid en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib_ring ck ckb vdd vss vco")
        lines.append("Cck ck 0 1f")
        lines += start_ic("xvco") if self.ring_ic else []
        lines += [".control", "set wr_singlescale", f"tran 2p {t:.4e} 0 4p", "wrdata tune.dat v(ck)", ".endc", ".end"]
        name = f"tune_{band}_{trim}_{shaped}_{self.runs}"
        self.runs += 1
        ps.run("\n".join(lines) + "\n", self.d, name)
        data = np.loadtxt(self.d / "tune.dat")
        tt, v = data[:, 0], data[:, 1]
        s = np.sign(v - self.vdd / 2)
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
        edges = tt[idx] + (self.vdd / 2 - v[idx]) * (tt[idx + 1] - tt[idx]) / (v[idx + 1] - v[idx])
        out = []
        for i, lv in enumerate(levels):
            e = edges[(edges > i * hold + hold / 3) & (edges < (i + 1) * hold - 10e-12)]
            if len(e) < 6:
                raise ps.SimError(f"{name}: the ring did not oscillate at vctrl = {lv} V ({len(e)} edges)")
            out.append((len(e) - 1) / (e[-1] - e[0]))
        self.cache[key] = out
        return out

    def trim_rule(self, band=4):
        target = count(F_TRIM)
        code, seen = 0, {}
        for bit in (4, 2, 1):
            c = code | bit
            seen[c] = count(self.freqs(band, c, [V_MID])[0])
            if seen[c] <= target:
                code = c
        if code not in seen:
            seen[code] = count(self.freqs(band, code, [V_MID])[0])
        if code < 7 and seen[code] < target:
            up = code + 1
            if up not in seen:
                seen[up] = count(self.freqs(band, up, [V_MID])[0])
            if abs(seen[up] - target) < abs(seen[code] - target):
                code = up
        self.trim = code
        return code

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
        return best, min(roots, key=lambda r: abs(r - V_MID))
