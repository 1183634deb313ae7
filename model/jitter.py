#!/usr/bin/env python3
"""Jitter estimate at 4.0 GHz from the noise sources and the loop's transfer functions (not a noisy simulation).

usage: model/jitter.py LOCK.json   (written by benches/model.py at its corner)
"""
import json
import math
import sys

import numpy as np

import loop_equations as loop

K_BOLTZMANN = 1.380649e-23
F_LO, F_HI = 20e3, 100e6
REFERENCE_FLOOR_DBC = -150.0     # stated reference floor at 250 MHz, not measured


def frequencies(points=600):
    return np.logspace(math.log10(F_LO), math.log10(F_HI), points)


def filter_responses(filt, s):
    """vctrl for a unit pump current, a unit voltage in series with R1 and one in series with R3 (pump open)."""
    c3t = filt.c3 + filt.cport
    y1 = 1 / (filt.r1 + 1 / (s * filt.c1))
    y3 = s * c3t / (1 + s * filt.r3 * c3t)
    y = y1 + s * filt.c2 + y3
    out = 1 / (1 + s * filt.r3 * c3t)
    pump = out / y
    r1 = out * y1 / y
    r3 = out * (y3 / y - 1)
    return pump, r1, r3


def ring_psd(phases, sens, noise_points, f, nodes=8):
    """Open-loop phase noise of the ring (rad^2/Hz) from its sensitivity to charge at a node (rad/C against the
    phase in the cycle) and the node's noise current at bias points across the cycle (phase, f, A^2/Hz). White
    noise enters through the rms of sensitivity times noise, the slower flicker through their mean. Every node of
    the symmetric ring counts alike."""
    order = np.argsort(phases)
    xs, ys = np.asarray(phases)[order], np.asarray(sens)[order]

    def sens_at(x):
        return float(np.interp(x, np.concatenate([xs - 1, xs, xs + 1]), np.concatenate([ys, ys, ys])))

    white_sq, flicker = 0.0, np.zeros_like(f)
    for x, nf, psd in noise_points:
        s = sens_at(x)
        white = float(np.interp(np.log(1e8), np.log(nf), psd))
        excess = np.maximum(np.interp(np.log(f), np.log(nf), psd) - white, 0.0)
        white_sq += s * s * white / len(noise_points)
        flicker += s * np.sqrt(excess) / len(noise_points)
    return nodes * (white_sq + flicker ** 2) / (2 * math.pi * f) ** 2


def output_phase_psd(lp, temp_c, pump_psd, f, vco_psd=None):
    """One-sided output phase noise (rad^2/Hz) by source, each through its own closed-loop transfer.

    pump_psd: the pump's output current noise (A^2/Hz) at f while it is on, already weighted by its duty."""
    s = 2j * math.pi * f
    g = np.array([lp.open_loop(x) for x in s])
    kv = 2 * math.pi * lp.kvco / s
    pump, r1, r3 = filter_responses(lp.filt, s)
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    shaped = np.abs(kv / (1 + g)) ** 2
    reference = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * lp.n ** 2 * np.abs(g / (1 + g)) ** 2
    terms = {} if vco_psd is None else {"ring": vco_psd * np.abs(1 / (1 + g)) ** 2}
    return terms | {
        "pump_bias": shaped * np.abs(pump) ** 2 * pump_psd,
        "r1": shaped * np.abs(r1) ** 2 * kt4 * lp.filt.r1,
        "r3": shaped * np.abs(r3) ** 2 * kt4 * lp.filt.r3,
        "reference": reference,
    }


def jitter_ps(psd, f, f_out):
    """rms jitter (ps) of a one-sided phase PSD integrated over f."""
    return math.sqrt(np.trapezoid(psd, f)) / (2 * math.pi * f_out) * 1e12


def spectra(lp, temp_c, pump_psd_at, vco_psd_at=None):
    """(f, {source: one-sided output phase PSD}) over the integration band."""
    f = frequencies()
    vco = None if vco_psd_at is None else vco_psd_at(f)
    return f, output_phase_psd(lp, temp_c, np.array([pump_psd_at(x) for x in f]), f, vco)


def budget(lp, temp_c, pump_psd_at, f_out, vco_psd_at=None):
    f, psd = spectra(lp, temp_c, pump_psd_at, vco_psd_at)
    terms = {name: jitter_ps(p, f, f_out) for name, p in psd.items()}
    total = math.sqrt(sum(t * t for t in terms.values()))
    return terms, total


def load(path):
    """The loop and its noise sources from the model bench's lock.json: a dict of loop, temp_c, pump_at (A^2/Hz at
    f), ring_at (rad^2/Hz over an array of f), f_out, n and corner. ValueError when it cannot be read."""
    try:
        data = json.loads(open(path).read())
        lp = loop.Loop(data["icp"], data["kvco"], data["n"], loop.Filter(**data["filter"]), latency=data["latency"])
        fs, psd = np.array(data["pump_noise_f"]), np.array(data["pump_noise_a2_hz"])
        rf, rpsd = np.array(data["ring_f"]), np.array(data["ring_rad2_hz"])
        return dict(loop=lp, temp_c=data["temp_c"], n=data["n"], corner=data["corner"], f_out=data["n"] * loop.FREF,
                    pump_at=lambda x: float(np.interp(math.log(x), np.log(fs), psd)),
                    ring_at=lambda x: np.interp(x, rf, rpsd))
    except (OSError, KeyError, ValueError, TypeError) as e:
        raise ValueError(f"cannot read {path}: {e}")


def main():
    if len(sys.argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    try:
        run = load(sys.argv[1])
    except ValueError as e:
        print(f"jitter: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
    terms, total = budget(run["loop"], run["temp_c"], run["pump_at"], run["f_out"], run["ring_at"])
    print(f"# jitter estimate, corner {run['corner']}, N = {run['n']}, 20 kHz to 100 MHz")
    for name, value in terms.items():
        print(f"jitter_{name}_ps = {value:.4f}")
        print(f"jitter_{name}_share_pct = {100 * value * value / (total * total):.1f}")
    print(f"jitter_ps = {total:.4f}")
    print("# not in this figure: the divider and the PFD")


if __name__ == "__main__":
    main()
