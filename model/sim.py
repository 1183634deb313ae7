"""Builds and runs the loop model's testbench in Icarus or Verilator, and reads what it prints."""
import re
import shutil
import subprocess
from pathlib import Path

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "pleat_analog_model.sv", MODEL / "tb/tb_loop.sv"]
RTL = [MODEL.parent / "rtl" / f for f in ("pleat_sync.sv", "pleat_regs.sv", "pleat_ctrl.sv")]
COLD = RTL + [MODEL / "pleat_analog_model.sv", MODEL / "pleat_model_top.sv", MODEL / "tb/tb_cold.sv"]
PARAMS_NAME = "pleat_model_params.svh"


class ModelSimError(RuntimeError):
    pass


def _stage(params, work):
    """The parameter file is included by its fixed name: copy it into the build folder."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    params = Path(params)
    if not params.is_file():
        raise ModelSimError(f"no parameter file {params}")
    if params.resolve() != (work / PARAMS_NAME).resolve():
        shutil.copyfile(params, work / PARAMS_NAME)
    return work


def build(tool, params, work, timeout=600):
    work = _stage(params, work)
    if tool == "icarus":
        cmd = ["iverilog", "-g2012", "-I", str(work), "-o", str(work / "tb_loop.vvp")] + [str(s) for s in SOURCES]
    elif tool == "verilator":
        cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               f"-I{work}", "--top-module", "tb_loop", "-Mdir", str(work / "verilator"), "-o", "tb_loop"]
        cmd += [str(s) for s in SOURCES]
    else:
        raise ModelSimError(f"unknown simulator {tool}")
    try:
        p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelSimError(f"{tool}: not installed")
    except subprocess.TimeoutExpired:
        raise ModelSimError(f"{tool}: the build ran out of time")
    (work / f"build_{tool}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ModelSimError(f"{tool}: the build failed, see {work}/build_{tool}.log")
    return work


def cold_start(params, work, n, timeout=300, **plusargs):
    """Cold start (and relock, unless +relock=0) of the logic closed around the model, in Verilator; the figures
    it printed and its assertion lines."""
    work = _stage(params, work)
    binary = work / "verilator_cold/tb_cold"
    if not binary.exists():
        cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               f"-I{work}", "--top-module", "tb_cold", "-Mdir", str(work / "verilator_cold"), "-o", "tb_cold"]
        p = subprocess.run(cmd + [str(s) for s in COLD], cwd=work, capture_output=True, text=True, timeout=timeout)
        (work / "build_cold.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise ModelSimError(f"verilator: the cold-start build failed, see {work}/build_cold.log")
    try:
        p = subprocess.run([str(binary), f"+n={n}"] + [f"+{k}={v}" for k, v in plusargs.items()], cwd=work,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelSimError(f"verilator: the cold start at N = {n} ran out of time")
    tag = "".join(f"_{k}{v}" for k, v in plusargs.items())
    (work / f"cold_{n}{tag}.log").write_text(p.stdout + p.stderr)
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M)}
    asserts = [ln for ln in p.stdout.splitlines() if ln.startswith("ASSERT")]
    if p.returncode != 0 or "failures" not in figures:
        raise ModelSimError(f"verilator: the cold start at N = {n} did not finish, see {work}/cold_{n}{tag}.log")
    return figures, asserts


def run(tool, work, timeout=900, **plusargs):
    """Runs a built testbench; returns (per-cycle errors in ps, figures printed as name = value)."""
    work = Path(work).resolve()
    args = [f"+{k}={v}" for k, v in plusargs.items()]
    cmd = (["vvp", "-n", str(work / "tb_loop.vvp")] if tool == "icarus" else [str(work / "verilator/tb_loop")]) + args
    try:
        p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelSimError(f"{tool}: the run ran out of time")
    tag = "_".join(f"{k}{v}" for k, v in plusargs.items())
    (work / f"run_{tool}_{tag}.log").write_text(p.stdout + p.stderr)
    errors = [float(m.group(2)) for m in re.finditer(r"^cycle (\d+) error_ps (\S+)$", p.stdout, re.M)]
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M)}
    asserts = [ln for ln in p.stdout.splitlines() if ln.startswith("ASSERT")]
    if p.returncode != 0 or "failures" not in figures or not errors:
        raise ModelSimError(f"{tool}: the run did not finish (exit {p.returncode}), see its log in {work}")
    return errors, figures, asserts
