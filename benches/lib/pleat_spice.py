"""PLEAT bench runner: corner header, leaf netlists, one ngspice run in one folder, measures read strictly.

Under `signoff` the corner comes from $SIGNOFF_HEADER and the leaves from $SIGNOFF_NETLIST; run from make, the
header is built from signoff/pleat.limits.toml for $CORNER (default tt) and the leaves from build/netlists/.
Every run is single-threaded (one ngspice thread a run) and any error, abort or failed measure raises SimError.
"""
import argparse
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimError(RuntimeError):
    pass


def corners():
    lim = tomllib.loads((ROOT / "signoff/pleat.limits.toml").read_text())
    return {c["name"]: c for c in lim["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"


def header(overrides=None):
    """The corner's header: models, temperature, vdd and the corner parameters (cwire, rspread, cspread)."""
    overrides = overrides or {}
    if os.environ.get("SIGNOFF_HEADER") and not overrides:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cs = corners()
    name = corner_name()
    if name not in cs:
        raise SimError(f"unknown corner '{name}': the corners are {', '.join(cs)}")
    c = cs[name]
    params = dict(c.get("params", {}))
    for k, v in os.environ.items():  # signoff's --at reaches a command as SIGNOFF_<PARAM>
        if k.startswith("SIGNOFF_") and k[8:].lower() in params:
            params[k[8:].lower()] = float(v)
    params.update(overrides)
    # signoff's --at temp=..,vdd=.. reaches a command as SIGNOFF_TEMP and SIGNOFF_VDD; make crossings sets them too
    temp = float(os.environ.get("SIGNOFF_TEMP") or c["temp"])
    vdd = float(os.environ.get("SIGNOFF_VDD") or c["vdd"])
    title = f"* {name}"
    if os.environ.get("SIGNOFF_TEMP") or os.environ.get("SIGNOFF_VDD"):
        title += f" temp={temp} vdd={vdd}"
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [title, f".include {pdk}/asap7/models/ngspice/{MODELS[c['process']]}",
             f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


# Convergence aid for every transient of the ring: a 1 Gohm shunt from every node to ground. The bank's out
# branches leave floating plates, which cost ngspice three to four Newton iterations a step without it (measured:
# band 0, tt, 26 s against 8.9 s for the same 1.5 ns); it leaks at most 0.7 nA a node, which on vctrl is below 2 fs
# of static phase offset against a 600 uA pump.
# chgtol: the default 1e-14 C is a hundred times the charge on a 7 nm node, so the step control would ignore the
# logic's nodes and ngspice loses the step at clock edges; 1e-18 C keeps it.
# reltol 5e-3, abstol 10 nA, vntol 1 mV: measured on the ring (band 0, tt) reltol 5e-3 runs 1.6 times faster than
# 1e-3 and moves the frequency by 0.01%; on the whole loop deck (tt, 5 ns) abstol and vntol save another 30%, and the
# VCO's edges move by at most 0.25 ps against reltol 5e-3 alone. 10 nA against a 600 uA pump is 0.07 ps of offset.
TOLERANCES = ".option rshunt=1e9 chgtol=1e-18 reltol=5e-3 abstol=1e-8 vntol=1e-3\n"
# Solver: KLU for every transient. The ring's BSIM-CMG devices each bring internal nodes, and with the default sparse
# solver the factorisation outweighed the device evaluation: the bands bench's start run of band 0 (tt, 64 ns,
# 16229 timepoints) spent 95.5 s factoring and 80.6 s loading of 184.6 s, and 68.6 s in all under KLU, with the same
# 61 edges and 711 mV of swing in its judged window. KLU breaks .noise (known-traps), so noise decks take
# NOISE_OPTIONS and run() refuses KLU beside a noise analysis; a run that fails under KLU is run once more under the
# default solver (cp_pulse met one such operating point, ff, seed 1, 0.20 V).
KLU = ".option klu\n"
OPTIONS = TOLERANCES + KLU
NOISE_OPTIONS = TOLERANCES
# Largest time step: 2 ps (125 a cycle at 4 GHz). It is the limit that sets the timepoints (an 11 ns run of the whole
# loop deck at tt: 5708 timepoints, 1.9 ps apart on average), so it sets the loop bench's CPU time; it is not raised
# to save time. Tried on 22 Dec (loop bench, design runs): at 3 ps the ss re-measure lost its step at a tuning run's
# initial timepoint ('trouble with node xvco.xb1p1.bp', a plate of the bank then) and ff_slowrc's re-measure found no
# band bracketing 4.0 GHz; at 4 ps the ring of the whole deck (tt) stopped oscillating 6.5 ns into the run with no
# error printed (known-traps: ASAP7 may need 1 ps or less).
TMAX = 2e-12


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), interpolated linearly between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SimError("crossings: the waveform has samples that are not numbers, or unequal lengths")
    s = np.sign(v - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def level_key(v):
    """A level in a figure's name: 0.35 -> 0p35."""
    return f"{v:.2f}".replace(".", "p")


def check_wave(t, *xs):
    """Time and the values sampled on it as float arrays, refused unless equal, finite and rising in time."""
    t = np.asarray(t, float)
    xs = [np.asarray(x, float) for x in xs]
    if t.ndim != 1 or len(t) < 3 or any(x.shape != t.shape for x in xs):
        raise ValueError("waveform: time and values must be equal one-dimensional arrays of three points or more")
    if not all(np.all(np.isfinite(a)) for a in [t] + xs):
        raise ValueError("waveform: a sample is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("waveform: time does not rise")
    return [t] + xs


def seed_list(text):
    """Mismatch seeds from a command line: 1-4, 1,3 or 1,3-4."""
    out = []
    for part in text.split(","):
        a, _, b = part.partition("-")
        out += list(range(int(a), int(b or a) + 1))
    if not out or min(out) < 1:
        raise argparse.ArgumentTypeError(f"seeds '{text}': whole numbers from 1, as 1-4 or 1,3")
    return out


def param(name):
    """A corner parameter (rspread, cspread, cwire) as the run sees it: signoff's SIGNOFF_<NAME>, else the table."""
    env = os.environ.get(f"SIGNOFF_{name.upper()}")
    if env is not None:
        return float(env)
    params = corners()[corner_name()].get("params", {})
    if name not in params:
        raise SimError(f"corner {corner_name()} has no parameter {name}")
    return float(params[name])


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def value(text):
    """A netlist value such as 830, 1.1k or {120p*cspread}: a product of numbers and corner parameters."""
    out = 1.0
    for tok in text.strip("{} ").split("*"):
        m = re.fullmatch(r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)([fpnumk]?)", tok.strip(), re.I)
        if m:
            out *= float(m.group(1)) * _SI[m.group(2).lower()]
        elif re.fullmatch(r"[a-z_]\w*", tok.strip(), re.I):
            out *= param(tok.strip())
        else:
            raise SimError(f"value '{text}' is not a product of numbers and corner parameters")
    return out


def vdd():
    return float(os.environ.get("SIGNOFF_VDD") or corners()[corner_name()]["vdd"])


def netlist_includes():
    """.include lines for the leaves and the SPICE levels above them."""
    out = []
    if os.environ.get("SIGNOFF_NETLIST"):
        out.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    else:
        nl = sorted((ROOT / "build/netlists").glob("*.spice"))
        if not nl:
            raise SimError("no leaf netlists in build/netlists: run 'make netlists'")
        out += [f'.include "{p}"' for p in nl]
    out += [f'.include "{p}"' for p in sorted((ROOT / "blocks/levels").glob("*.spice"))]
    return "\n".join(out) + "\n"


def cpu_min():
    """CPU minutes of the ngspice runs (the children) so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60


def commit():
    """The tree's commit for a design bench's record, with -dirty when it has changes."""
    p = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                       text=True)
    return p.stdout.strip() if p.returncode == 0 and p.stdout.strip() else "unknown"


def workdir(name):
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/work" / corner_name())
    d = base / name
    d.mkdir(parents=True, exist_ok=True)
    return d


_FATAL = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|no convergence|"
                    r"cannot|unknown|could not|fatal|doAnalyses: ).*$")
_BUFFER_NODESET = re.compile(r"(?im)^\.nodeset v\(\S*xbuf\.a\)=.*\n")
_KLU_LINE = re.compile(r"(?im)^\.option\s+klu\s*\n")
_NOISE = re.compile(r"(?im)^\s*\.?noise\s")
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def run(deck, d, name="run", timeout=None, expect_failed=(), pauses=0):
    """Run one ngspice deck in folder d; return the measures it printed as a dict of floats.

    The deck must end its control block with 'echo PLEAT_END' (added here) so a run that stopped early is caught.
    pauses: the number of 'stop when' breakpoints the deck sets; exactly that many pause lines are accepted.
    """
    d = Path(d)
    if _KLU_LINE.search(deck) and _NOISE.search(deck):
        raise SimError(f"{d}/{name}: a noise analysis under KLU (KLU breaks .noise): give the deck NOISE_OPTIONS")
    (d / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n")
    text = deck.rstrip() + "\n"
    if ".control" in text:
        text = text.replace(".endc", "echo PLEAT_END\n.endc", 1)
    (d / f"{name}.sp").write_text(text)
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{d}/{name}.sp: ngspice ran out of time")
    log = p.stdout + p.stderr
    (d / f"{name}.log").write_text(log)
    # A 'stop when' breakpoint is reported as 'condition met' and then a doAnalyses line, which reads 'pause
    # requested' or, where the stop fell on a rejected step, 'Too many iterations without convergence' (seen at tt
    # with the loop bench's settling run, which then resumed and finished). The first doAnalyses line after each
    # met condition is taken as the pause, and only that line is excused; the caller checks that the run reached
    # its end.
    lines = log.splitlines()
    met = [i for i, ln in enumerate(lines) if "condition met: stop" in ln]
    if len(met) != pauses:
        raise SimError(f"{d}/{name}.log: {len(met)} pauses of the transient, {pauses} expected")
    excused = {next((j for j in range(i + 1, min(i + 4, len(lines))) if lines[j].startswith("doAnalyses:")), None)
               for i in met}
    bad = [ln for j, ln in enumerate(lines) if j not in excused and _FATAL.fullmatch(ln)
           and "warning" not in ln.lower() and "model issue" not in ln.lower()]
    if p.returncode != 0 or bad:
        if _KLU_LINE.search(text):
            print(f"# {name}: failed under KLU ({'; '.join(bad[:1]) or f'exit {p.returncode}'}), "
                  "run again under the default solver", flush=True)
            return run(_KLU_LINE.sub("", deck), d, name, timeout, expect_failed, pauses)
        # The nodeset on the ring buffer's latch lets some ring decks find their operating point (tt, seed 3, band
        # 7) and stopped others (ss, fallback band 0, trim 100, on the bank of switched plates: 'initial timepoint
        # ... xvco.xb1p1.bp'), so a deck that fails at its first time point is run once more without it.
        if any("initial timepoint" in ln for ln in bad) and _BUFFER_NODESET.search(deck):
            print(f"# {name}: no operating point with the buffer's nodeset, run again without it")
            return run(_BUFFER_NODESET.sub("", deck), d, name, timeout, expect_failed, pauses)
        raise SimError(f"{d}/{name}.log: ngspice failed (exit {p.returncode}): {bad[:3]}")
    if ".control" in text and "PLEAT_END" not in log:
        raise SimError(f"{d}/{name}.log: the run stopped before its end")
    # a failed measure prints 'meas ... failed!'; 'gmin stepping failed' is ngspice moving on to source stepping
    # (if that fails too, the operating point error above is caught)
    failed = [ln for ln in log.splitlines() if re.search(r"\bmeas(ure)?\b.*\bfailed\b", ln, re.I)]
    failed = [ln for ln in failed if not any(e in ln for e in expect_failed)]
    if failed:
        raise SimError(f"{d}/{name}.log: a measure failed: {failed[:3]}")
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log)}


def _netlist_files():
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        files = [Path(m) for m in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M)]
    else:
        files = sorted((ROOT / "build/netlists").glob("*.spice"))
    return files + sorted((ROOT / "blocks/levels").glob("*.spice"))


def mismatched_includes(d, seed, sigma=8e-3):
    """.include lines for copies of the netlists in folder d where every transistor instance carries its own
    threshold offset, delvtrand = agauss(0, sigma, 1), drawn from ngspice's generator under .option seed=SEED.
    The product's leaves hold no mismatch: only these copies do."""
    d = Path(d)
    out = [f".option seed={int(seed)}"]
    for f in _netlist_files():
        text = f.read_text()
        text = re.sub(r"(?im)^(N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+.*?)\s*$",
                      lambda m: f"{m.group(1)} delvtrand={{agauss(0,{sigma},1)}}", text)
        (d / f"mm_{f.name}").write_text(text)
        out.append(f'.include "{d / ("mm_" + f.name)}"')
    return "\n".join(out) + "\n"


def header_noseed(overrides=None):
    """The corner header without its own .option seed line (for decks that set their own seed)."""
    return re.sub(r"(?im)^\.option\s+seed=\S+\s*$", "", header(overrides))
