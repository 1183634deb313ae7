#!/usr/bin/env python3
"""Whole loop on transistors with the control logic in d_cosim, from loop close to the lock flag and 64 cycles more.

usage: CORNER=ss python3 benches/loop_cosim.py [--codes TRIM BAND VCTRL] [--max-cycles N]
"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pleat_spice as ps  # noqa: E402
import loop_measure as lm  # noqa: E402
import vco_tune  # noqa: E402
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ["pleat_sync.sv", "pleat_regs.sv", "pleat_ctrl.sv"]
WRAPPER = ROOT / "rtl/pleat_ctrl_cosim.sv"

FREF = 250e6
TREF = 1 / FREF
N = 16
PUMP = N - 10
START = 300e-12           # phase error at the first comparison after close (reference leads)
HOLD = 64                 # cycles judged after the lock flag
LOCK_COUNT = 64           # consecutive in-window cycles the logic counts before its flag
MAX_CYCLES = 260          # reference cycles after close before the run is given up
PROGRESS = 10             # reference cycles between progress lines
EDGE = 20e-12             # reference edge, 0 to 100 %
LOGIC_EDGE = 20e-12       # edges of the logic's outputs
LOGIC_DELAY = 15e-12      # clock to output of the logic (d_cosim's default is 1 ns)
R_SOURCE = 1e3            # source impedance of the reference and of every logic output
CPU_PER_CYCLE = 1.0       # CPU minutes a reference cycle of the whole deck at 2 ps steps (tt, loop bench)
FIT_CPU = 5.0

# From the start of reset the logic closed on its 149th clock edge in the tt dry run (three in reset, ref_ok through its
# synchroniser, bias settle 64, park, trim and band taken from the overrides, charge 76). On transistors at the
# reference rate that would cost over two CPU hours, so the bench clocks the logic from its own 5 GHz source for the
# first FAST_EDGES edges and hands the clock to the reference while the charge count still runs. Every later edge,
# the close among them, is a reference edge, and the run fails otherwise.
# The preset holds vcp at vmid all through these 43 ns, and through R1 it drew C1 56 mV below the start voltage (tt).
# The phase error then stood at 240 ps nine cycles after close while R1*C1 (25 cycles) recharged C1. C1 is therefore
# held at the start voltage through a 1 ohm clamp until cp_en rises, so the loop closes from it as the model does.
G_HOLD = 1.0
FAST = 200e-12
FAST_EDGES = 145
T_FAST = 0.3e-9           # first edge of the fast clock
# Verilator starts every flop at 0 and sees no falling edge on an input that starts low, so the reset must span
# clock edges to take effect: rst_n is released after three of them.
T_RESET = T_FAST + 2.5 * FAST
WRITE_EDGES = (8, 10, 12)  # fast edges that take the register writes (bias settle: no restart there)

# REGISTERS
ADDR_CTRL, ADDR_CODE, ADDR_STAT = 0, 2, 3


class CosimError(RuntimeError):
    pass


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def register_writes(trim, band, pump, shaped=True):
    """(addr, data) of the writes that set the codes through the overrides: ctrl (enable, mode, pump override),
    pump value, then band and trim with both override enables."""
    for name, v, top in (("trim", trim, 7), ("band", band, 7), ("pump", pump, 7)):
        if not 0 <= int(v) <= top:
            raise CosimError(f"{name} code {v} is outside 0..{top}")
    ctrl = 0x01 | (0x02 if shaped else 0) | 0x10
    return [(ADDR_CTRL, ctrl), (ADDR_STAT, int(pump)), (ADDR_CODE, 0x80 | 0x40 | int(trim) << 3 | int(band))]


def wrapper_ports(text):
    """Bit names of the cosim wrapper's input and output vectors, MSB first, from its port connections
    ('.fc_q (din[12:4])' gives fc_q8 .. fc_q0)."""
    widths = {}
    for m in re.finditer(r"(input|output)\s+logic\s*\[(\d+):0\]\s*(din|dout)", text):
        widths[m.group(3)] = int(m.group(2)) + 1
    if set(widths) != {"din", "dout"}:
        raise CosimError("the wrapper does not declare both din and dout")
    names = {v: [None] * widths[v] for v in widths}
    for m in re.finditer(r"\.(\w+)\s*\(\s*(din|dout)\[(\d+)(?::(\d+))?\]\s*\)", text):
        port, vec, hi = m.group(1), m.group(2), int(m.group(3))
        lo = int(m.group(4)) if m.group(4) is not None else hi
        if lo > hi or hi >= widths[vec]:
            raise CosimError(f"{port}: bits {hi}:{lo} of {vec} do not fit its {widths[vec]} bits")
        for k, bit in enumerate(range(hi, lo - 1, -1)):
            name = port if hi == lo else f"{port}{hi - lo - k}"
            if names[vec][bit] is not None:
                raise CosimError(f"{vec}[{bit}] is connected twice")
            names[vec][bit] = name
    for vec, bits in names.items():
        if None in bits:
            raise CosimError(f"{vec}[{bits.index(None)}] is not connected")
    return list(reversed(names["din"])), list(reversed(names["dout"]))


def analog_pin(bit):
    """The pleat_analog pin a logic bit drives or reads (band_en0 is en1, fc_q8 is q8)."""
    m = re.fullmatch(r"band_en(\d)", bit)
    if m:
        return f"en{int(m.group(1)) + 1}"
    m = re.fullmatch(r"fc_q(\d)", bit)
    if m:
        return f"q{m.group(1)}"
    return bit


def first_rise(t, v, level, after):
    """Time of the first rising crossing of level after time after."""
    x = ps.crossings(np.asarray(t, float), np.asarray(v, float), level)
    x = x[x > after]
    if not len(x):
        raise lm.MeasureError(f"no rising crossing of {level} V after {after:.4e} s")
    return float(x[0])


def lock_figures(ref, err, t_close, t_flag, hold):
    """Lock time (close to the flag) and lock error (worst |error| over the hold reference cycles after the flag)."""
    ref = lm._edges(ref, "ref")
    err = np.asarray(err, dtype=float)
    if err.shape != ref.shape:
        raise lm.MeasureError(f"{len(err)} errors against {len(ref)} reference edges")
    if not t_flag > t_close:
        raise lm.MeasureError("the lock flag does not follow the close")
    after = np.where(ref > t_flag)[0]
    if len(after) < hold:
        raise lm.MeasureError(f"{len(after)} reference cycles after the lock flag, {hold} needed")
    tail = err[after[:hold]]
    return t_flag - t_close, float(np.max(np.abs(tail))), int(after[0])


def sampled_bits(t, v, edges, vdd, before=5e-12):
    """Logic level of v just before each clock edge, the value a flop on that edge takes; a sample between 30 % and
    70 % of vdd is an error."""
    edges = lm._edges(edges, "clock")
    return lm.logic_levels(np.interp(edges - before, np.asarray(t, float), np.asarray(v, float)), vdd)


def synchronised(bits, stages=2):
    """The bits after a synchroniser of stages flops, edge by edge from reset (every flop starts at 0)."""
    bits = np.asarray(bits, dtype=int)
    return np.concatenate([np.zeros(min(stages, len(bits)), dtype=int), bits[:max(len(bits) - stages, 0)]])


def in_window_runs(bits):
    """Consecutive in-window cycles after each edge, as the sequencer's run counter holds them after close."""
    run, out = 0, []
    for k, bit in enumerate(bits):
        if bit not in (0, 1):
            raise lm.MeasureError(f"inwin[{k}] = {bit!r} is not a logic level")
        run = run + 1 if bit else 0
        out.append(run)
    return np.array(out, dtype=int)


_VCD_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


def vcd_signals(text):
    """Value changes of every one-bit signal in a VCD text (as ngspice eprvcd writes it): name -> (times, levels),
    levels 0, 1 or -1 for x and z."""
    m = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not m:
        raise lm.MeasureError("VCD: no $timescale")
    scale = int(m.group(1)) * _VCD_SCALE[m.group(2)]
    codes = {c: n for c, n in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text)}
    if not codes or "$enddefinitions" not in text:
        raise lm.MeasureError("VCD: no one-bit signals or no end of definitions")
    changes = {n: ([], []) for n in codes.values()}
    now = None
    for tok in text.split("$enddefinitions", 1)[1].split():
        if tok.startswith("#"):
            now = int(tok[1:]) * scale
        elif tok == "$dumpvars":
            now = 0.0
        elif tok[0] in "01xzXZ" and tok[1:] in codes:
            if now is None:
                raise lm.MeasureError("VCD: a value before the first time")
            times, levels = changes[codes[tok[1:]]]
            times.append(now)
            levels.append(int(tok[0]) if tok[0] in "01" else -1)
        elif tok != "$end":
            raise lm.MeasureError(f"VCD: unparsed token {tok!r}")
    return {n: (np.array(a, dtype=float), np.array(b, dtype=int)) for n, (a, b) in changes.items()}


def vcd_levels(signal, times):
    """Level of a VCD signal just before each of times (its last change strictly earlier); -1 before any change."""
    at, levels = signal
    idx = np.searchsorted(at, np.asarray(times, float), side="left") - 1
    return np.where(idx >= 0, levels[np.clip(idx, 0, None)], -1)


# ---- logic build ----

def build_logic(d):
    """The wrapper and the logic built by ngspice vlnggen (Verilator) into d/pleat_ctrl_cosim.so."""
    build = d / "logic"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    for f in RTL:
        shutil.copy(ROOT / "rtl" / f, build / f)
    shutil.copy(WRAPPER, build / WRAPPER.name)
    p = subprocess.run(["ngspice", "vlnggen", WRAPPER.name] + RTL, cwd=build, capture_output=True, text=True)
    (build / "vlnggen.log").write_text(p.stdout + p.stderr)
    # vlnggen names the library after an argument ending in .v; with .sv sources it writes '.so'
    lib = build / ".so"
    if p.returncode != 0 or not lib.exists():
        raise CosimError(f"vlnggen failed (exit {p.returncode}), see {build}/vlnggen.log")
    out = (d / "pleat_ctrl_cosim.so").resolve()
    lib.rename(out)
    return out


# ---- deck ----

def timeline():
    """Reference phase and the hand-over: just after the fast clock's last edge falls, the logic's clock becomes the
    reference, which falls 0.25 ns before it, so both are low there."""
    t_switch = T_FAST + (FAST_EDGES - 0.5) * FAST + 50e-12
    td_ref = (t_switch - 0.25e-9) % TREF
    return td_ref, t_switch


def write_sources(writes, vdd):
    """PWL sources of cfg_we, cfg_addr and cfg_wdata: each write is set up at the falling edge before its fast edge
    and held to the falling edge after it."""
    lines = []
    names = ["cfg_we", "cfg_addr1", "cfg_addr0"] + [f"cfg_wdata{k}" for k in range(7, -1, -1)]
    for name in names:
        pts = [(0.0, 0.0)]
        for (addr, data), edge in zip(writes, WRITE_EDGES):
            word = {"cfg_we": 1, "cfg_addr1": addr >> 1 & 1, "cfg_addr0": addr & 1}
            word.update({f"cfg_wdata{k}": data >> k & 1 for k in range(8)})
            t_edge = T_FAST + edge * FAST
            a, b = t_edge - FAST / 2 + 10e-12, t_edge + FAST / 2 + 10e-12
            pts += [(a, 0.0), (a + 10e-12, word[name] * vdd), (b, word[name] * vdd), (b + 10e-12, 0.0)]
        lines.append(f"V{name} {name} 0 PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")")
    return lines


def deck(lib, din, dout, trim, band, vstart, c1, vdd, t_stop):
    half = vdd / 2
    td_ref, t_switch = timeline()
    lines = [f"* PLEAT whole loop on transistors with the logic in d_cosim: N = {N}, band {band}, trim {trim}",
             ps.header(), ps.OPTIONS, ps.netlist_includes(), f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    # REFERENCE AND THE LOGIC'S CLOCK
    lines += [f"Vref ref_src 0 PULSE({vdd} 0 {td_ref:.6e} {EDGE:.3g} {EDGE:.3g} {TREF / 2 - EDGE:.6e} {TREF:.6e})",
              f"Rref ref_src ref {R_SOURCE:g}",
              f"Vfast fast 0 PULSE(0 {vdd} {T_FAST - 5e-12:.6e} 10p 10p {FAST / 2 - 10e-12:.6e} {FAST:.6e})",
              f"Bclk clk_ref 0 V = time < {t_switch:.6e} ? v(fast) : v(ref)",
              f"Vrst rst_n 0 PWL(0 0 {T_RESET:.4e} 0 {T_RESET + 10e-12:.4e} {vdd})"]
    lines += write_sources(register_writes(trim, band, PUMP), vdd)

    # LOGIC
    inputs = {"clk_ref": "clk_ref", "rst_n": "rst_n"}
    dnodes = [f"d_{b}" for b in din]
    qnodes = [f"q_{b}" for b in dout]
    lines.append("a_in [" + " ".join(inputs.get(b, analog_pin(b)) for b in din) + "] [" + " ".join(dnodes)
                 + "] in_bridge")
    lines.append("a_logic [" + " ".join(dnodes) + "] [" + " ".join(qnodes) + "] logic")
    lines.append("a_out [" + " ".join(qnodes) + "] [" + " ".join(f"o_{b}" for b in dout) + "] out_bridge")
    for b in dout:
        lines.append(f"R_{b} o_{b} {analog_pin(b)} {R_SOURCE:g}")
    for b in ("lock", "ref_lost", "fail"):
        lines.append(f"C_{b} {b} 0 1f")
    lines += [f".model in_bridge adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay=1p fall_delay=1p)",
              f".model logic d_cosim simulation=\"{lib}\" delay={LOGIC_DELAY:.3g}",
              f".model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise={LOGIC_EDGE:.3g}"
              f" t_fall={LOGIC_EDGE:.3g})"]

    # ANALOG
    lines.append("xpa ref clk_out bias_en cp_en preset_en preset_sel1 preset_sel0 en1 en2 en3 en4 en5 en6 en7 shaped"
                 " trim2 trim1 trim0 pump2 pump1 pump0 p3 p2 p1 p0 s div_rst fc_gate fc_clr q8 q7 q6 q5 q4 q3 q2"
                 " q1 q0 bp_sel bp_rst_n inwin side ref_ok ack vdd vss pleat_analog")
    lines.append("Cload clk_out 0 20f")
    lines.append(f".ic v(xpa.vctrl)={vstart:.6f} v(xpa.vcp)={vstart:.6f} v(xpa.xlf.{c1})={vstart:.6f}")
    lines.append(f"Bhold xpa.xlf.{c1} 0 I = {G_HOLD:g} * (v(xpa.xlf.{c1}) - {vstart:.6f})"
                 f" * max(0, 1 - v(cp_en) / {vdd})")
    lines += vco_tune.start_ic("xpa.xvco", band)
    vecs = (f"v(ref) v(xpa.fb) v(xpa.ck) v(xpa.vctrl) v(xpa.vcp) v(xpa.xlf.{c1}) v(inwin) v(lock) v(cp_en)"
            " v(ref_ok) v(fail) v(clk_ref) v(side) v(xpa.up) v(xpa.dn)")
    names = ["ref", "fb", "ck", "vctrl", "vcp", "c1", "inwin", "lock", "cp_en", "ref_ok", "fail", "clk_ref", "side",
             "up", "dn"]
    digital = "d_clk_ref d_inwin d_side d_ref_ok q_cp_en q_lock q_fail"
    lines.append(f".save {vecs}")

    # CONTROL
    # pause 1 at the close; pause 2 at the first fb edge, where the reference's next rising edge is set START ahead
    # of the next fb edge (one reference period later); then a pause every PROGRESS cycles until the lock flag and
    # HOLD cycles more
    pulse = f"{EDGE:.3g} {EDGE:.3g} {TREF / 2 - EDGE:.6e} {TREF:.6e}"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"stop when v(cp_en) > {half:.4f}",
              f"tran {ps.TMAX:.3g} {t_stop:.6e} 0 {ps.TMAX:.3g}",
              f"meas tran t_close when v(cp_en)={half:.4f} rise=1",
              "echo PROGRESS close $&t_close",
              "delete all",
              f"stop when time > $&t_close when v(xpa.fb) > {half:.4f}",
              "resume",
              f"meas tran t_fb1 when v(xpa.fb)={half:.4f} rise=last",
              f"let td_ref = t_fb1 + {TREF - START - TREF / 2 - EDGE / 2:.6e}",
              f"alter @vref[pulse] = [ {vdd} 0 $&td_ref {pulse} ]",
              "delete all",
              "let k = 0",
              "let locked = 0",
              "let t_lock = 0",
              f"let t_end = t_close + {MAX_CYCLES * TREF:.6e}",
              f"let t_next = t_close + {PROGRESS * TREF:.6e}",
              "if t_next > t_end",
              "  let t_next = t_end",
              "end",
              f"while k < {MAX_CYCLES // PROGRESS + HOLD // PROGRESS + 4}",
              "  stop when time > $&t_next",
              "  resume",
              "  delete all",
              "  let k = k + 1",
              "  let last = length(time) - 1",
              "  let t_now = time[last]",
              "  let vc_now = v(xpa.vctrl)[last]",
              "  let lk = vecmax(v(lock))",
              "  let fl = vecmax(v(fail))",
              "  echo PROGRESS t $&t_now vctrl $&vc_now lock $&lk fail $&fl",
              # a run stopped early still leaves its waveforms
              f"  wrdata run.dat {vecs}",
              f"  eprvcd {digital} > run.vcd",
              "  if locked < 0.5",
              f"    if lk > {half:.4f}",
              f"      meas tran t_lock when v(lock)={half:.4f} rise=1",
              "      let locked = 1",
              f"      let t_end = t_lock + {(HOLD + 1.5) * TREF:.6e}",
              "    end",
              "  end",
              "  if t_next >= t_end",
              "    break",
              "  end",
              f"  let t_next = t_next + {PROGRESS * TREF:.6e}",
              "  if t_next > t_end",
              "    let t_next = t_end",
              "  end",
              "end",
              "echo PROGRESS end $&t_now",
              f"wrdata run.dat {vecs}", f"eprvcd {digital} > run.vcd", ".endc", ".end"]
    return "\n".join(lines) + "\n", names, t_switch


# ---- run ----

def proc_cpu(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return float("nan")


def progress_line(line, t_close):
    """A progress echo of the deck as a line for the user, or None for any other line."""
    m = re.match(r"PROGRESS t ([-+0-9.eE]+) vctrl ([-+0-9.eE]+) lock ([-+0-9.eE]+) fail ([-+0-9.eE]+)", line)
    if not m:
        return None
    t, vc, lk, fl = (float(x) for x in m.groups())
    cyc = (t - t_close) / TREF if t_close is not None else float("nan")
    return f"cycle {cyc:6.1f} after close: vctrl {vc:.4f} V, lock flag {'seen' if lk > 0.35 else 'not yet'}" \
           + (", FAIL flag" if fl > 0.35 else "")


def run(text, d, name):
    """ngspice on the deck with its progress lines passed on as they come; the checks of pleat_spice.run."""
    # xtrtol: with any A device ngspice drops trtol from 7 to 1 unless told, which cost 1.6 times the timepoints
    # of the loop bench's whole deck (tt dry run); 7 keeps that deck's accuracy
    (d / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset xtrtol=7\nosdi {ps.OSDI}\n")
    text = text.replace(".endc", "echo PLEAT_END\n.endc", 1)
    (d / f"{name}.sp").write_text(text)
    cmd = (["stdbuf", "-oL"] if shutil.which("stdbuf") else []) + ["ngspice", "-b", f"{name}.sp"]
    p = subprocess.Popen(cmd, cwd=d, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log, t_close = [], None
    live = open(d / f"{name}.log", "w")
    for line in p.stdout:
        log.append(line.rstrip("\n"))
        live.write(line if line.endswith("\n") else line + "\n")
        live.flush()
        # a library that does not load leaves the logic out and ngspice runs on: stop at the first such line
        if ps._FATAL.fullmatch(line.strip()) and not line.startswith("doAnalyses:") \
                and "warning" not in line.lower() and "model issue" not in line.lower():
            p.kill()
            p.wait()
            live.close()
            raise ps.SimError(f"{d}/{name}.log: {line.strip()}")
        m = re.match(r"PROGRESS close ([-+0-9.eE]+)", line)
        if m:
            t_close = float(m.group(1))
            print(f"loop closed by the logic at {t_close * 1e9:.3f} ns; CPU {proc_cpu(p.pid) / 60:.1f} min",
                  flush=True)
        msg = progress_line(line, t_close)
        if msg:
            print(f"{msg}; CPU {proc_cpu(p.pid) / 60:.1f} min", flush=True)
    rc = p.wait()
    live.close()
    met = [i for i, ln in enumerate(log) if "condition met: stop" in ln]
    excused = {next((j for j in range(i + 1, min(i + 4, len(log))) if log[j].startswith("doAnalyses:")), None)
               for i in met}
    bad = [ln for j, ln in enumerate(log) if j not in excused and ps._FATAL.fullmatch(ln)
           and "warning" not in ln.lower() and "model issue" not in ln.lower()]
    if rc != 0 or bad:
        raise ps.SimError(f"{d}/{name}.log: ngspice failed (exit {rc}): {bad[:3]}")
    if "PLEAT_END" not in "\n".join(log):
        raise ps.SimError(f"{d}/{name}.log: the run stopped before its end")
    failed = [ln for ln in log if re.search(r"\bmeas(ure)?\b.*\bfailed\b", ln, re.I)]
    if failed:
        raise ps.SimError(f"{d}/{name}.log: a measure failed: {failed[:3]}")
    return {m.group(1).lower(): float(m.group(2)) for m in ps._MEAS.finditer("\n".join(log))}, len(met)


def analyse(d, names, t_switch, vdd, t_fb1):
    """Figures of a finished run from its written vectors; returns (ref edges, errors, lock flag time or None)."""
    data = np.loadtxt(d / "run.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise ps.SimError(f"run.dat: {data.shape} columns, {len(names) + 1} expected")
    t = data[:, 0]
    w = {n: data[:, k + 1] for k, n in enumerate(names)}
    half = vdd / 2

    # CLOSE AND START
    t_close = first_rise(t, w["cp_en"], half, 0.0)
    if t_close < t_switch:
        raise CosimError(f"the logic closed the loop at {t_close * 1e9:.3f} ns, on the bench's fast clock (it hands"
                         f" over at {t_switch * 1e9:.3f} ns)")
    ref_logic = ps.crossings(t, w["clk_ref"], half)
    ref_logic = ref_logic[(ref_logic > t_switch) & (ref_logic < t_close)]
    print(f"close_time_ns = {t_close * 1e9:.3f}   # after {len(ref_logic)} reference edges of the logic's clock")
    fb = ps.crossings(t, w["fb"], half)
    ref = ps.crossings(t, w["ref"], half)
    ref = ref[(ref > t_fb1 + TREF / 2) & (ref < t[-1] - TREF / 2)]
    fb = fb[fb > t_close]
    err = lm.phase_errors(ref, fb, TREF / 2)
    # every VCO edge, those before the close too: fb is retimed from ck, so the first fb edge after the close can
    # follow the last ck edge before it (tt on 247ef1d's leaves: ck at 43.030 ns, close at 43.041, fb at 43.090)
    ck = ps.crossings(t, w["ck"], half)
    counts = lm.edges_per_period(ck, fb[fb <= ck[-1]])    # a run stopped early may end inside a feedback period
    print(f"first_fb_after_close_ns = {(t_fb1 - t_close) * 1e9:.3f}")
    print(f"start_error_ps = {err[0] * 1e12:.1f}   # intended {START * 1e12:.0f}")
    print(f"fb_periods_not_{N} = {int(np.sum(counts != N))} of {len(counts)}")
    if np.max(w["fail"]) > half:
        print("loop_cosim: the logic raised its FAIL flag", file=sys.stderr)

    # RESPONSE
    with open(d / "response.csv", "w") as f:
        f.write(f"# generated by benches/loop_cosim.py at corner {ps.corner_name()}, N = {N}\n")
        f.write("cycle,t_ns,vctrl_v,phase_error_ps,lock\n")
        for k, (x, e) in enumerate(zip(ref, err), 1):
            lk = int(np.interp(x, t, w["lock"]) > half)
            f.write(f"{k},{x * 1e9:.4f},{np.interp(x, t, w['vctrl']):.5f},{e * 1e12:.3f},{lk}\n")
    print("response_ps = " + " ".join(f"{e * 1e12:.1f}" for e in err))

    # LOCK WINDOW AS THE LOGIC SEES IT
    vcd = vcd_signals((d / "run.vcd").read_text())
    clk = ps.crossings(t, w["clk_ref"], half)
    clk = clk[(clk > t_close - 2.5 * TREF) & (clk < t[-1] - 0.1e-9)]
    close_edge = int(np.argmin(np.abs(clk - (t_close - LOGIC_DELAY - LOGIC_EDGE / 2))))
    lockwin = {b: sampled_bits(t, w[b], clk, vdd) for b in ("inwin", "side")}
    logic = {b: vcd_levels(vcd[f"d_{b}"], clk - 1e-12) for b in ("inwin", "side")}
    synced = synchronised(logic["inwin"])
    runs = np.zeros(len(clk), dtype=int)
    runs[close_edge + 1:] = in_window_runs(synced[close_edge + 1:])
    fb_all = ps.crossings(t, w["fb"], half)
    with open(d / "window.csv", "w") as f:
        f.write(f"# generated by benches/loop_cosim.py at corner {ps.corner_name()}: every clock edge of the logic"
                " from two before the close; lockwin's outputs just before the edge, the logic's input bits, the"
                " synchronised inwin and the in-window run it counts\n")
        f.write("edge,t_ns,phase_error_ps,vctrl_v,c1_v,inwin_lockwin,side_lockwin,inwin_logic,side_logic,"
                "inwin_sync,run,lock\n")
        for k, x in enumerate(clk):
            near = fb_all[np.argmin(np.abs(fb_all - x))] - x if len(fb_all) else float("nan")
            f.write(f"{k - close_edge},{x * 1e9:.4f},{near * 1e12:.2f},{np.interp(x, t, w['vctrl']):.5f},"
                    f"{np.interp(x, t, w['c1']):.5f},{lockwin['inwin'][k]},{lockwin['side'][k]},"
                    f"{logic['inwin'][k]},{logic['side'][k]},{synced[k]},{runs[k]},"
                    f"{int(np.interp(x + 0.1e-9, t, w['lock']) > half)}\n")
    differ = int(np.sum(lockwin["inwin"] != logic["inwin"]) + np.sum(lockwin["side"] != logic["side"]))
    print(f"window_bits_differ = {differ}   # lockwin's inwin and side against the logic's input bits, every edge")
    print(f"c1_at_close_v = {np.interp(t_close, t, w['c1']):.4f}")
    first_in = np.flatnonzero(lockwin["inwin"][close_edge + 1:])
    print(f"first_inwin_edge = {first_in[0] + 1 if len(first_in) else 'none'}")
    full = np.flatnonzero(runs >= LOCK_COUNT)
    print(f"count_complete_edge = {full[0] - close_edge if len(full) else 'none'}   # run of {LOCK_COUNT} synchronised"
          f" inwin, from the close edge")

    after = t > t_close
    if not np.max(w["lock"][after]) > half:
        print(f"lock: no lock flag within {len(ref)} reference cycles of the close")
        return ref, err, None
    t_flag = first_rise(t, w["lock"], half, t_close)
    lock_time, lock_error, first = lock_figures(ref, err, t_close, t_flag, HOLD)
    held = w["lock"][t > t_flag + 0.2e-9]
    print(f"lock_time_ns = {lock_time * 1e9:.2f}   # close to the logic's lock flag, {lock_time / TREF:.1f} cycles")
    print(f"lock_error_ps = {lock_error * 1e12:.2f}   # worst |error| over the {HOLD} cycles after the flag")
    print(f"lock_mean_error_ps = {np.mean(err[first:first + HOLD]) * 1e12:.2f}")
    print(f"lock_flag_drops = {int(np.sum(np.diff((held > half).astype(int)) < 0))}")
    return ref, err, t_flag


def compare(d, trim, band, curve, latency, vstart, err):
    """step_error_pct: the model (model/step.py) fitted as the loop bench fits it, from the same start error and
    for as many cycles as the run's response."""
    cport = loop.vco_port.port_caps(None, d / "port", cases=[(band, 1)],
                                    vctrls=[round(vstart, 3)])[(band, 1, round(vstart, 3))]
    fitted = loop.model_fit(d, band, trim, curve, vstart, cport, latency)
    model_err, model_done = loop.step.respond(fitted, err[0] * 1e12, len(err), work=d / "model")
    worst, k = lm.step_error(err * 1e12, model_err, err[0] * 1e12)
    print(f"# model: pleat_analog_model.sv in Icarus, fitted as benches/loop.py fits it, from the run's start error")
    print(f"model_lock_count_cycle = {model_done if model_done else 'none'}")
    print(f"step_error_cycle = {k + 1}")
    print(f"step_error_pct = {100 * worst:.2f}")


def main():
    global MAX_CYCLES
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--codes", nargs=3, type=float, metavar=("TRIM", "BAND", "VCTRL"),
                    help="codes and start voltage given, no fit and no model comparison (design runs)")
    ap.add_argument("--max-cycles", type=int, default=MAX_CYCLES, help="reference cycles after close at most")
    ap.add_argument("--work", type=Path, help="run folder (build/work/loop_cosim/CORNER by default)")
    ap.add_argument("--analyse", action="store_true",
                    help="no simulation: the figures of the finished run in the run folder (fit again for the model)")
    a = ap.parse_args()
    MAX_CYCLES = a.max_cycles
    corner = ps.corner_name()
    d = (a.work or ROOT / "build/work/loop_cosim" / corner).resolve()
    d.mkdir(parents=True, exist_ok=True)
    vdd = ps.vdd()
    c1 = next(x for x, y, c in loop.filter_caps() if x not in ("vcp", "vctrl") and c > 50e-12)
    est = (0 if a.codes else FIT_CPU) + (0 if a.analyse else CPU_PER_CYCLE * (
        FAST_EDGES * FAST / TREF + 3 + min(MAX_CYCLES, 140)))
    print(f"loop_cosim at {corner}: runs for about {est:.0f} CPU minutes (the whole deck costs about"
          f" {CPU_PER_CYCLE:.0f} CPU minute a reference cycle; progress every {PROGRESS} cycles)", flush=True)
    t0, w0 = cpu_s(), time.time()

    # CODES
    curve = latency = None
    if a.codes:
        trim, band, vstart = int(a.codes[0]), int(a.codes[1]), a.codes[2]
        print("# codes given on the command line, no fit")
    else:
        r = loop.fit_ring(d, ps.netlist_includes(), vdd)
        trim, band, curve, latency = r["trim"], r["band"], r["curve"], r["latency"]
        vstart = lm.pwl_solve(curve, N * FREF)
        print(f"fit_cpu_min = {(cpu_s() - t0) / 60:.2f}")
    print(f"trim_code = {trim}")
    print(f"band_code = {band}")
    print(f"vctrl_start_v = {vstart:.4f}", flush=True)

    # LOGIC AND DECK
    din, dout = wrapper_ports(WRAPPER.read_text())
    t_stop = timeline()[1] + (MAX_CYCLES + HOLD + 12) * TREF
    t1 = cpu_s()
    if a.analyse:
        text, names, t_switch = deck("none", din, dout, trim, band, vstart, c1, vdd, t_stop)
        log = (d / "loop_cosim.log").read_text()
        m = {k.lower(): float(v) for k, v in ps._MEAS.findall(log)}
        if "t_fb1" not in m:
            raise ps.SimError(f"{d}/loop_cosim.log: no t_fb1 measure")
    else:
        lib = build_logic(d)
        text, names, t_switch = deck(lib, din, dout, trim, band, vstart, c1, vdd, t_stop)
        m, pauses = run(text, d, "loop_cosim")
        print(f"sim_pauses = {pauses}")
    sim_cpu = (cpu_s() - t1) / 60
    ref, err, t_flag = analyse(d, names, t_switch, vdd, m["t_fb1"])
    if not a.analyse:
        print(f"sim_cpu_min = {sim_cpu:.2f}")

    # MODEL
    t2 = cpu_s()
    if curve is None:
        print("# step_error_pct: pending, since codes given on the command line leave no fitted curve for the model")
    else:
        try:
            compare(d, trim, band, curve, latency, vstart, err)
        except (loop.sim.ModelSimError, ps.SimError, lm.MeasureError) as e:
            print(f"# step_error_pct: the model comparison failed: {e}")
            t_flag = None
        print(f"model_cpu_min = {(cpu_s() - t2) / 60:.2f}")
    print(f"wall_min = {(time.time() - w0) / 60:.1f}")
    print(f"cpu_min = {(cpu_s() - t0) / 60:.2f}")
    return 0 if t_flag is not None else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ps.SimError, lm.MeasureError, CosimError) as e:
        print(f"loop_cosim: {e}", file=sys.stderr)
        sys.exit(1)
