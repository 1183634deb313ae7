"""Known answers for the bench runner's measurements (benches/lib/pleat_spice.py): crossings, netlist values and
the measures read from an ngspice run."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import pleat_spice as ps  # noqa: E402


# ---- CROSSINGS ----
def test_crossings_of_a_triangle():
    t = np.arange(0, 9) * 1e-12
    v = np.array([0.0, 0.7, 0.0, 0.7, 0.0, 0.7, 0.0, 0.7, 0.0])
    assert ps.crossings(t, v, 0.35) == pytest.approx([0.5e-12, 2.5e-12, 4.5e-12, 6.5e-12], abs=1e-18)
    assert ps.crossings(t, v, 0.35, rising=False) == pytest.approx([1.5e-12, 3.5e-12, 5.5e-12, 7.5e-12], abs=1e-18)


def test_crossings_interpolate_at_the_level():
    t = np.array([0.0, 10e-12, 20e-12])
    v = np.array([0.1, 0.5, 0.7])
    assert ps.crossings(t, v, 0.2) == pytest.approx([2.5e-12], abs=1e-18)
    assert ps.crossings(t, v, 0.6) == pytest.approx([15e-12], abs=1e-18)
    assert len(ps.crossings(t, v, 0.2, rising=False)) == 0


def test_crossings_of_a_sine_give_its_period():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    up = ps.crossings(t, v, 0.35)
    assert np.diff(up) == pytest.approx(1e-9, rel=1e-6)
    assert up[0] == pytest.approx(1e-9, rel=1e-6)


def test_crossings_refuse_a_garbled_waveform():
    t = np.arange(0, 5) * 1e-12
    v = np.array([0.0, 0.7, np.nan, 0.7, 0.0])
    with pytest.raises((ValueError, ps.SimError)):
        ps.crossings(t, v, 0.35)


# ---- NETLIST VALUES ----
@pytest.mark.parametrize("text,expected", [("830", 830.0), ("1.1k", 1100.0), ("4f", 4e-15), ("0.8p", 0.8e-12),
                                           ("2u", 2e-6), ("{120p}", 120e-12), ("3m", 3e-3), ("1e3", 1000.0)])
def test_value_of_numbers(text, expected):
    assert ps.value(text) == pytest.approx(expected, rel=1e-12)


def test_value_with_a_corner_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CSPREAD", "1.1")
    monkeypatch.setenv("SIGNOFF_RSPREAD", "0.9")
    assert ps.value("{120p*cspread}") == pytest.approx(132e-12, rel=1e-12)
    assert ps.value("{830*rspread}") == pytest.approx(747.0, rel=1e-12)


@pytest.mark.parametrize("text", ["12x", "1meg", "{120p+cspread}", "", "{a b}"])
def test_value_refuses_what_it_cannot_read(text):
    with pytest.raises(ps.SimError):
        ps.value(text)


# ---- CORNER HEADER ----
def _clear_signoff(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CWIRE", "SIGNOFF_RSPREAD",
              "SIGNOFF_CSPREAD"):
        monkeypatch.delenv(k, raising=False)


def test_header_takes_the_table_at_a_corner(monkeypatch):
    _clear_signoff(monkeypatch)
    monkeypatch.setenv("CORNER", "ss")
    h = ps.header().splitlines()
    assert h[0] == "* ss"
    assert ".temp 125" in h and ".param vdd=0.665" in h and ".param rspread=1.1" in h
    assert ps.vdd() == pytest.approx(0.665)


def test_header_honours_temp_and_vdd_as_signoff_sets_them(monkeypatch):
    _clear_signoff(monkeypatch)
    monkeypatch.setenv("CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "0.735")
    h = ps.header().splitlines()
    # the lines signoff's own header holds for `signoff sim ... --corner ss --at temp=-40 --at vdd=0.735`
    assert h[0] == "* ss temp=-40.0 vdd=0.735"
    assert h[1].endswith("asap7/models/ngspice/7nm_SS.pm")
    assert ".temp -40" in h and ".param vdd=0.735" in h and ".param cspread=1.1" in h
    assert ".temp 125" not in h and ".param vdd=0.665" not in h
    assert ps.vdd() == pytest.approx(0.735)
    assert ".temp -40" in ps.header({"cwire": 0.3e-15}).splitlines()


def test_header_refuses_a_supply_that_is_no_number(monkeypatch):
    _clear_signoff(monkeypatch)
    monkeypatch.setenv("CORNER", "ff")
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(ValueError):
        ps.header()


# ---- MEASURES OF A RUN ----
DIVIDER = """* resistor divider
v1 a 0 0.7
r1 a b 1k
r2 b 0 3k
"""


def test_run_reads_a_known_measure(tmp_path):
    r = ps.run(DIVIDER + ".control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n", tmp_path, "op")
    assert r["vb"] == pytest.approx(0.525, rel=1e-6)


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = DIVIDER + ".control\ntran 1n 10n\nmeas tran tx when v(b)=5 rise=1\n.endc\n.end\n"
    with pytest.raises(ps.SimError, match="measure"):
        ps.run(deck, tmp_path, "meas")


def test_run_fails_when_the_deck_stops_early(tmp_path):
    with pytest.raises(ps.SimError):
        ps.run(DIVIDER + ".control\nop\nquit\n.endc\n.end\n", tmp_path, "quit")


def test_run_fails_on_an_unknown_node(tmp_path):
    with pytest.raises(ps.SimError):
        ps.run(DIVIDER + ".control\nop\nlet vz = v(nonode)\nprint vz\n.endc\n.end\n", tmp_path, "node")


# ---- MISMATCH COPIES ----
def test_mismatch_reaches_every_transistor_and_nothing_else(tmp_path, monkeypatch):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf a b vdd vss\n"
                    "* N0 a b vss vss nmos_lvt l=21n nfin=2\n"
                    "N1 a b vss vss nmos_lvt l=21n nfin=2\n"
                    "Nx2 b a vdd vdd pmos_slvt l=42n nfin=4   \n"
                    "R1 a b 1k\n"
                    "C1 a vss {120p*cspread}\n"
                    ".ends\n")
    top = tmp_path / "top.spice"
    top.write_text(f'.include "{leaf}"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(top))
    out = tmp_path / "mm"
    out.mkdir()
    lines = ps.mismatched_includes(out, 7).splitlines()
    assert lines[0] == ".option seed=7"
    copy = (out / "mm_leaf.spice").read_text().splitlines()
    marked = [ln for ln in copy if "delvtrand" in ln]
    assert [ln.split()[0] for ln in marked] == ["N1", "Nx2"]
    assert all(ln.endswith("delvtrand={agauss(0,0.008,1)}") for ln in marked)
    assert f'.include "{out / "mm_leaf.spice"}"' in lines


def test_a_run_without_operating_point_is_run_again_without_the_buffer_nodeset(tmp_path, monkeypatch):
    decks = []

    def fake_ngspice(args, cwd, **kwargs):
        text = (Path(cwd) / args[-1]).read_text()
        decks.append(text)
        if "xbuf.a" in text:
            out = 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xvco.xb1p1.bp"\n'
            return subprocess.CompletedProcess(args, 1, out, "")
        return subprocess.CompletedProcess(args, 0, "f = 3.5e9\nPLEAT_END\n", "")

    monkeypatch.setattr(ps.subprocess, "run", fake_ngspice)
    deck = ("* ring\n.nodeset v(xvco.xbuf.a)=0 v(xvco.xbuf.b)={vdd}\n.control\ntran 1p 1n\n.endc\n.end\n")
    assert ps.run(deck, tmp_path, "ring") == {"f": 3.5e9}
    assert len(decks) == 2 and "xbuf" not in decks[1]


def test_a_run_without_operating_point_and_no_buffer_nodeset_fails(tmp_path, monkeypatch):
    def fake_ngspice(args, cwd, **kwargs):
        out = 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xbias.enb"\n'
        return subprocess.CompletedProcess(args, 1, out, "")

    monkeypatch.setattr(ps.subprocess, "run", fake_ngspice)
    with pytest.raises(ps.SimError):
        ps.run("* ring\n.control\ntran 1p 1n\n.endc\n.end\n", tmp_path, "ring")


def test_a_run_that_fails_under_klu_is_run_again_under_the_default_solver(tmp_path, monkeypatch):
    decks = []

    def fake_ngspice(args, cwd, **kwargs):
        text = (Path(cwd) / args[-1]).read_text()
        decks.append(text)
        if ".option klu" in text:
            return subprocess.CompletedProcess(args, 1, "doAnalyses: TRAN:  Transient op failed\n", "")
        return subprocess.CompletedProcess(args, 0, "q = 2.5\nPLEAT_END\n", "")

    monkeypatch.setattr(ps.subprocess, "run", fake_ngspice)
    deck = "* pump\n" + ps.OPTIONS + ".control\ntran 1p 1n\n.endc\n.end\n"
    assert ps.run(deck, tmp_path, "pump") == {"q": 2.5}
    assert len(decks) == 2 and "klu" in decks[0] and "klu" not in decks[1]
    assert ps.TOLERANCES.strip() in decks[1]


def test_a_run_that_fails_under_both_solvers_fails(tmp_path, monkeypatch):
    calls = []

    def fake_ngspice(args, cwd, **kwargs):
        calls.append(args)
        return subprocess.CompletedProcess(args, 1, "doAnalyses: TRAN:  Transient op failed\n", "")

    monkeypatch.setattr(ps.subprocess, "run", fake_ngspice)
    with pytest.raises(ps.SimError):
        ps.run("* pump\n" + ps.OPTIONS + ".control\ntran 1p 1n\n.endc\n.end\n", tmp_path, "pump")
    assert len(calls) == 2


def test_a_noise_analysis_under_klu_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(ps.subprocess, "run", lambda *a, **k: pytest.fail("ngspice must not be started"))
    deck = "* ring\n" + ps.OPTIONS + ".control\nnoise v(out) Vin dec 5 1e4 1e9\n.endc\n.end\n"
    with pytest.raises(ps.SimError, match="KLU"):
        ps.run(deck, tmp_path, "noise")


def test_noise_options_hold_no_klu():
    assert "klu" not in ps.NOISE_OPTIONS and "klu" in ps.OPTIONS
