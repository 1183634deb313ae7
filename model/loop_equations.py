"""Small-signal loop of the charge-pump PLL: filter, open-loop gain, bandwidth and phase margin."""
import cmath
import math
from dataclasses import dataclass

FREF = 250e6
TREF = 1 / FREF


@dataclass(frozen=True)
class Filter:
    """Third-order passive filter: R1-C1 and C2 on the pump node, R3 on to C3 and the VCO port on vctrl."""
    r1: float = 830.0
    c1: float = 120e-12
    c2: float = 4e-12
    r3: float = 1.1e3
    c3: float = 0.8e-12
    cport: float = 0.0

    @classmethod
    def at_corner(cls, rspread=1.0, cspread=1.0, cport=0.0):
        base = cls()
        return cls(base.r1 * rspread, base.c1 * cspread, base.c2 * cspread,
                   base.r3 * rspread, base.c3 * cspread, cport)

    def impedance(self, s):
        """vctrl / i_cp."""
        c3t = self.c3 + self.cport
        y_zero = 1 / (self.r1 + 1 / (s * self.c1))
        y_out = s * c3t / (1 + s * self.r3 * c3t)
        z_vcp = 1 / (y_zero + s * self.c2 + y_out)
        return z_vcp / (1 + s * self.r3 * c3t)


@dataclass(frozen=True)
class Loop:
    icp: float                      # pump current, A (up and down averaged)
    kvco: float                     # VCO gain at the lock point, Hz/V
    n: int
    filt: Filter = Filter()
    tref: float = TREF
    sampling_delay: bool = True     # the PFD samples once a cycle: phase of exp(-s Tref/2)
    latency: float = 0.0            # divider, VCO edge to fb edge, s

    def open_loop(self, s):
        """G(s) = (Icp / 2 pi) Z(s) (2 pi KVCO / s) / N, times the sampling delay and the divider's latency."""
        kpd = self.icp / (2 * math.pi)
        kv = 2 * math.pi * self.kvco / s
        delay = cmath.exp(-s * (self.tref / 2 if self.sampling_delay else 0.0) - s * self.latency)
        return kpd * self.filt.impedance(s) * kv / self.n * delay

    def closed_loop(self, s):
        """fb phase over ref phase (the output's phase is N times this)."""
        g = self.open_loop(s)
        return g / (1 + g)

    def phase_deg(self, w):
        """Phase of G(jw) in degrees, unwrapped: the two integrators give -180, s Z(s) and the delay the rest."""
        s = 1j * w
        rest = math.degrees(cmath.phase(s * self.filt.impedance(s)))
        delay = math.degrees(w * ((self.tref / 2 if self.sampling_delay else 0.0) + self.latency))
        return -180.0 + rest - delay


def unity_gain(loop, f_lo=1e3, f_hi=10e9):
    """Frequency (Hz) at which |G| falls through 1; |G| falls monotonically for this filter."""
    lo, hi = 2 * math.pi * f_lo, 2 * math.pi * f_hi
    if abs(loop.open_loop(1j * lo)) < 1 or abs(loop.open_loop(1j * hi)) > 1:
        raise ValueError("no unity-gain crossing between %.3g and %.3g Hz" % (f_lo, f_hi))
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop.open_loop(1j * mid)) > 1 else (lo, mid)
    return math.sqrt(lo * hi) / (2 * math.pi)


def bandwidth_margin(loop):
    """(unity-gain bandwidth in Hz, phase margin in degrees)."""
    fc = unity_gain(loop)
    return fc, 180.0 + loop.phase_deg(2 * math.pi * fc)


def closed_loop_3db(loop, f_lo=1e4, f_hi=None):
    """Highest frequency (Hz) at which |fb / ref| is still at least 1/sqrt(2)."""
    f_hi = f_hi or 0.5 / loop.tref
    level = 1 / math.sqrt(2)
    grid = [f_lo * (f_hi / f_lo) ** (k / 2000) for k in range(2001)]
    mags = [abs(loop.closed_loop(2j * math.pi * f)) for f in grid]
    above = [k for k, m in enumerate(mags) if m >= level]
    if not above or above[-1] == len(grid) - 1:
        raise ValueError("closed loop has no -3 dB point below %.3g Hz" % f_hi)
    lo, hi = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop.closed_loop(2j * math.pi * mid)) >= level else (lo, mid)
    return math.sqrt(lo * hi)

