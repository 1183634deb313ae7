"""Leaf rules (blocks/README.md): transistors and ideal passives only, {cwire} on every local net, passives spread
by the corner, and a reason text beside every transistor. Runs on the netlists that `make netlists` wrote."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = sorted(p.stem for p in (ROOT / "blocks").glob("*.sch"))
EXPECTED = {"pfd", "lockwin", "refmon", "cp", "lf", "vpreset", "ring_stage", "bank_cell", "bank_bias", "ring_trim",
            "ring_buf", "presc23", "swallow", "fcount", "bias", "bypass_mux", "outbuf"}


def netlist(leaf):
    p = ROOT / "build/netlists" / f"{leaf}.spice"
    assert p.exists(), f"{p} is missing: run 'make netlists'"
    text = p.read_text().replace("\n+", " ")   # xschem wraps a long .subckt line
    return [ln for ln in text.splitlines() if ln and not ln.startswith("*")]


def test_every_leaf_of_the_architecture_is_drawn():
    assert EXPECTED <= set(LEAVES), f"leaves not drawn yet: {sorted(EXPECTED - set(LEAVES))}"


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_holds_transistors_and_passives_only(leaf):
    for ln in netlist(leaf):
        if ln.lower().startswith((".subckt", ".ends", ".end")):
            continue
        if ln[0].upper() == "X":
            assert ln.split()[-1] in LEAVES, f"{leaf}: an instance of something that is not a leaf: {ln}"
            continue
        assert ln[0].upper() in "NCR", f"{leaf}: not a transistor, ideal passive or leaf instance: {ln}"
        if ln[0].upper() == "N":
            assert re.search(r"\b[np]mos_(lvt|rvt|slvt|sram)\b", ln), f"{leaf}: not an ASAP7 device: {ln}"


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_local_net_carries_wire_load(leaf):
    lines = netlist(leaf)
    ports = set(next(ln for ln in lines if ln.lower().startswith(".subckt")).split()[2:])
    nets, wired = set(), set()
    for ln in lines:
        tok = ln.split()
        if tok[0][0].upper() == "N":
            nets.update(tok[1:5])
        elif tok[0][0].upper() == "X":
            nets.update(tok[1:-1])
        elif tok[0][0].upper() in "CR":
            nets.update(tok[1:3])
            if tok[0][0].upper() == "C" and "{cwire}" in ln:
                wired.update(tok[1:3])
    local = {n for n in nets if n not in ports and "=" not in n}
    assert not local - wired, f"{leaf}: local nets without a {{cwire}} load: {sorted(local - wired)}"


@pytest.mark.parametrize("leaf", LEAVES)
def test_passives_follow_the_corner_spread(leaf):
    for ln in netlist(leaf):
        tok = ln.split()
        if tok[0][0].upper() == "R":
            assert "rspread" in ln, f"{leaf}: resistor without {{rspread}}: {ln}"
        if tok[0][0].upper() == "C" and "{cwire}" not in ln:
            assert "cspread" in ln, f"{leaf}: capacitor without {{cspread}}: {ln}"


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_transistor_has_its_reason_beside_it(leaf):
    sch = (ROOT / "blocks" / f"{leaf}.sch").read_text()
    devs = [(name, float(x), float(y)) for x, y, name in
            re.findall(r"^C \{asap7/[np]fet\.sym\} (\S+) (\S+) \S+ \S+ \{name=(\S+)", sch, re.M)]
    texts = [(float(x), float(y)) for x, y in re.findall(r"^T \{.+?\} (\S+) (\S+) ", sch, re.M)]
    bare = [n for n, x, y in devs if not any(0 < tx - x <= 400 and abs(ty - y) <= 60 for tx, ty in texts)]
    assert not bare, f"{leaf}: transistors without a reason text beside them: {bare}"
