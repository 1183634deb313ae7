"""Known answers for the measurements of vco_osc_port, bias_startup, vpreset_settle, leaf_supply and modelsim."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import bias_startup  # noqa: E402
import leaf_supply  # noqa: E402
import modelsim  # noqa: E402
import pleat_spice as ps  # noqa: E402
import vco_osc_port  # noqa: E402
import vpreset_settle  # noqa: E402

NAN = float("nan")


def no_kit(monkeypatch, module):
    monkeypatch.setattr(module.ps, "header", lambda *a, **k: "* header\n")
    monkeypatch.setattr(module.ps, "netlist_includes", lambda: "* netlists\n")


# ---- VCO OSCILLATING PORT ----
def port_measures(**over):
    r = {"tf1": 1.0e-9, "tf2": 2.0e-9, "ta": 2.5e-9, "tb": 5.0e-9, "idd": -120e-6, "q": -5e-15}
    r.update(over)
    return r


def test_port_figures_frequency_current_and_capacitance():
    fig = vco_osc_port.port_figures(port_measures(), 3e-9)
    assert fig["f_ghz"] == pytest.approx(4.0)          # four cycles in 1 ns
    assert fig["idd_ua"] == pytest.approx(120.0)
    assert fig["cport_ff"] == pytest.approx(50.0)      # 5 fC over the 0.1 V step
    fig = vco_osc_port.port_figures(port_measures(q=2e-15, idd=30e-6), 3e-9)
    assert fig["cport_ff"] == pytest.approx(-20.0) and fig["idd_ua"] == pytest.approx(-30.0)


@pytest.mark.parametrize("over", [
    {"tf2": 0.9e-9},                 # tf2 before tf1
    {"tf2": 3.2e-9},                 # frequency window over the step
    {"ta": 3.1e-9},                  # charge window starts after the step
    {"tb": 2.9e-9},                  # and ends before it
    {"tf1": NAN}, {"tb": NAN},
])
def test_port_figures_refuse_edges_out_of_order(over):
    with pytest.raises(ps.SimError):
        vco_osc_port.port_figures(port_measures(**over), 3e-9)


def test_port_figures_refuse_a_missing_measure():
    r = port_measures()
    del r["q"]
    with pytest.raises(KeyError):
        vco_osc_port.port_figures(r, 3e-9)


def test_port_deck_counts_the_cycles_it_divides_by(monkeypatch):
    no_kit(monkeypatch, vco_osc_port)
    text = vco_osc_port.deck(0, True, 4, 0.30, 0.7)
    assert "meas tran tf1 when v(ck)=0.35 rise=1 " in text
    assert f"meas tran tf2 when v(ck)=0.35 rise={vco_osc_port.CYCLES + 1} " in text
    assert f"rise={vco_osc_port.AFTER} from={vco_osc_port.settle_time(0):.6g}" in text
    assert "xbias vdd vdd vss iref ib vmisc vfix vlo vhi bias" in text


# ---- BIAS START-UP ----
def bias_measures(**over):
    m = {"i_u": -60.2e-6, "i_ring": -20.1e-6, "i_misc": -19.9e-6, "vmid": 0.35, "vlo": 0.188, "vhi": 0.512,
         "i_vdd": -141e-6, "i_kick": 0.4e-9, "i_core": 17.0e-6}
    m.update(over)
    return m


def test_bias_start_figures_currents_out_of_their_sources():
    fig = bias_startup.start_figures(bias_measures())
    assert fig["i_u_ua"] == pytest.approx(60.2) and fig["i_ring_ua"] == pytest.approx(20.1)
    assert fig["i_misc_ua"] == pytest.approx(19.9) and fig["i_supply_ua"] == pytest.approx(141.0)
    assert (fig["vmid"], fig["vlo"], fig["vhi"]) == (0.35, 0.188, 0.512)
    assert fig["i_kick_na"] == pytest.approx(0.4) and fig["i_core_ua"] == pytest.approx(17.0)
    assert fig["kick_pct"] == pytest.approx(100 * 0.4e-9 / 17.0e-6)


def test_bias_kick_share_against_the_core():
    assert bias_startup.start_figures(bias_measures(i_kick=0.34e-6))["kick_pct"] == pytest.approx(2.0)
    with pytest.raises(ps.SimError):
        bias_startup.start_figures(bias_measures(i_core=0.0))
    with pytest.raises(ps.SimError):
        bias_startup.start_figures(bias_measures(i_kick=NAN))


@pytest.mark.parametrize("pct,ok", [(0.0, True), (0.99, True), (1.0, True), (1.01, False), (12.4, False), (NAN, False)])
def test_bias_kick_off(pct, ok):
    assert bias_startup.kick_off(pct) is ok


def test_bias_start_figures_refuse_a_garbled_or_missing_measure():
    with pytest.raises(ps.SimError):
        bias_startup.start_figures(bias_measures(vlo=NAN))
    m = bias_measures()
    del m["i_ring"]
    with pytest.raises(KeyError):
        bias_startup.start_figures(m)


@pytest.mark.parametrize("a,b,ok", [
    (60.0, 61.0, True), (61.0, 60.0, True),          # 1.6 %
    (60.0, 61.3, False), (61.3, 60.0, False),        # 2.1 %
    (60.0, 30.0, False), (30.0, 60.0, False),        # one start at half the current
    (31.0, 31.0, True), (29.0, 29.0, False), (0.0, 0.0, False),
    (-60.0, -60.0, False), (NAN, 60.0, False),
])
def test_bias_started(a, b, ok):
    assert bias_startup.started(a, b) is ok


# ---- PRESET SETTLING ----
def preset_wave(t0, late_until, tail_error, sign=1.0):
    """A 0.1 ns grid from 0 to 240 ns: 50 mV off the tap before t0 and 9 mV from 1 ns after the window (both outside
    it), 20 mV from t0 to late_until, then tail_error."""
    t = [k * 1e-10 for k in range(2401)]
    tap = [0.188] * len(t)
    vcp = []
    for x in t:
        if x < t0:
            e = 0.05
        elif x <= late_until:
            e = 0.02
        elif x > t0 + 61e-9:
            e = 0.009
        else:
            e = tail_error
        vcp.append(0.188 + sign * e)
    return t, vcp, tap


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_preset_settling_time_and_late_error(sign):
    t, vcp, tap = preset_wave(60e-9, 72.05e-9, 0.001, sign)
    ts, e32 = vpreset_settle.settling(t, vcp, tap, 60e-9, 120e-9)
    assert ts == pytest.approx(12.0e-9) and e32 == pytest.approx(0.001)


def test_preset_settling_takes_the_last_excursion_and_the_worst_tail():
    t, vcp, tap = preset_wave(60e-9, 72.05e-9, 0.001)
    for k in range(len(t)):
        if abs(t[k] - 81e-9) < 1e-12:
            vcp[k] = 0.188 + 0.006       # over the tolerance at 21 ns: settling is the last excursion
        if abs(t[k] - 100e-9) < 1e-12:
            vcp[k] = 0.188 - 0.004       # the worst error after 32 ns, below the tap
    ts, e32 = vpreset_settle.settling(t, vcp, tap, 60e-9, 120e-9)
    assert ts == pytest.approx(21e-9) and e32 == pytest.approx(0.004)


def test_preset_settling_of_a_wave_that_never_left_the_tap():
    t, vcp, tap = preset_wave(60e-9, 59e-9, 0.0)
    assert vpreset_settle.settling(t, vcp, tap, 60e-9, 120e-9) == (0.0, 0.0)


def test_preset_settling_refuses_a_window_without_late_samples():
    t, vcp, tap = preset_wave(60e-9, 72.05e-9, 0.001)
    with pytest.raises(ps.SimError):
        vpreset_settle.settling(t, vcp, tap, 60e-9, 90e-9)


@pytest.mark.parametrize("ts,err,ok", [
    (32e-9, 5e-3, True), (12e-9, 1e-3, True), (32.1e-9, 1e-3, False), (12e-9, 5.01e-3, False),
])
def test_preset_met(ts, err, ok):
    assert vpreset_settle.preset_met(ts, err) is ok


def test_preset_wave_columns():
    t, vcp, tap = vpreset_settle.read_wave(CASES / "vpreset_wave_ok.dat")
    assert t == pytest.approx([0.0, 1e-10, 2e-10])
    assert vcp == pytest.approx([0.35, 0.34, 0.33])
    assert tap["vmid"] == pytest.approx([0.35] * 3)
    assert tap["vlo"] == pytest.approx([0.188] * 3) and tap["vhi"] == pytest.approx([0.512] * 3)


@pytest.mark.parametrize("case", ["vpreset_wave_garbled.dat", "vpreset_wave_short_line.dat",
                                  "vpreset_wave_time_back.dat"])
def test_preset_wave_refuses_a_bad_table(case):
    with pytest.raises(ps.SimError):
        vpreset_settle.read_wave(CASES / case)


# ---- LEAF SUPPLY ----
def supply_measures():
    return {"cp_pump0_ua": 124.0, "cp_pump6_ua": 612.0, "cp_en_low_ua": 0.4, "bias_ua": 141.0, "vpreset_hold_ua": 3.5,
            "vpreset_released_ua": -0.2, "other_ua": 9.0}


def test_supply_figures_each_leaf_from_its_own_source():
    fig = leaf_supply.supply_figures(supply_measures())
    assert list(fig) == ["cp_pump0_ua", "cp_pump6_ua", "cp_en_low_ua", "bias_ua", "vpreset_hold_ua",
                         "vpreset_released_ua"]
    assert [round(x, 1) for x in fig.values()] == [124.0, 612.0, 0.4, 141.0, 3.5, -0.2]


@pytest.mark.parametrize("key", list(leaf_supply.SUPPLIES))
def test_supply_figures_refuse_a_missing_or_garbled_current(key):
    m = supply_measures()
    m[key] = NAN
    with pytest.raises(ps.SimError):
        leaf_supply.supply_figures(m)
    del m[key]
    with pytest.raises(ps.SimError):
        leaf_supply.supply_figures(m)


def test_supply_deck_prints_each_source_current(monkeypatch):
    no_kit(monkeypatch, leaf_supply)
    text = leaf_supply.deck()
    for name, source in leaf_supply.SUPPLIES.items():
        assert f"let {name} = -1e6*i({source})" in text     # out of the source, in uA
        assert f"\n{source.capitalize()} vdd_" in text
    assert "print " + " ".join(leaf_supply.SUPPLIES) in text


# ---- MODEL BENCHES IN TWO SIMULATORS ----
BOTH = {"step16": {"icarus", "verilator"}, "step10": {"icarus", "verilator"}}


@pytest.mark.parametrize("a,b,differ", [(1.0, 1.009, False), (1.0, 1.011, True), (1.011, 1.0, True),
                                        (0.0, 0.0, False), (-50.0, -50.4, False), (-50.0, -50.6, True)])
def test_modelsim_agreement_within_one_percent(a, b, differ):
    lines = modelsim.disagreements({("step16", "lock_cycle"): {"icarus": a, "verilator": b}}, BOTH)
    assert len(lines) == int(differ)
    if differ:
        assert lines[0].startswith("# step16 lock_cycle: the simulators differ")


def test_modelsim_figure_missing_or_garbled_in_one_simulator():
    lines = modelsim.disagreements({("step16", "lock_cycle"): {"icarus": 12.0},
                                    ("step10", "lock_cycle"): {"icarus": NAN, "verilator": 12.0}}, BOTH)
    assert lines == ["# step10 lock_cycle: not a number: {'icarus': nan, 'verilator': 12.0}",
                     "# step16 lock_cycle: not printed by verilator"]


def test_modelsim_case_that_failed_in_one_simulator_is_not_compared():
    figs = {("settle16", "lock_cycle"): {"icarus": 12.0}}
    assert modelsim.disagreements(figs, {"settle16": {"icarus"}}) == []
