"""Known answers for the drive-chain bench: ngspice's show tables, the mirror currents and their drift over corners."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import drive_chain as dc  # noqa: E402
import pleat_spice as ps  # noqa: E402

NAN = float("nan")

SHOW = """
 Vsource: Independent voltage source
     device                   vib
        ids             ?????????

 bsimcmg_va: A simulator independent device loaded with OSDI
     device           n.xt.nnd[2]           n.xt.nnd[1]             n.xs.nph[1]
      model              nmos_lvt              nmos_lvt                pmos_lvt
        ids               2.5e-05               2.4e-05              -1.0e-04
     vdssat                  0.11                  0.12                   0.15

 bsimcmg_va: A simulator independent device loaded with OSDI
     device             n.xt.nnm             n.xt.npd2              n.xs.nnf[1]
      model              nmos_lvt              pmos_lvt                nmos_lvt
        ids               4.8e-05              -5.0e-05                2.0e-04
     vdssat                  0.10                  0.13                   0.09
"""


def test_show_tables_read_by_device():
    devs = dc.parse_show(SHOW)
    assert devs["n.xt.nnd[1]"]["ids"] == pytest.approx(2.4e-5)
    assert devs["n.xs.nph[1]"]["vdssat"] == pytest.approx(0.15)
    assert devs["n.xt.npd2"]["ids"] == pytest.approx(-5.0e-5)
    assert "ids" not in devs["vib"]


def test_current_sums_the_copies_and_takes_magnitudes():
    devs = dc.parse_show(SHOW)
    assert dc.current(devs, "xt.nnd") == pytest.approx(4.9e-5)
    assert dc.current(devs, "xt.npd2") == pytest.approx(5.0e-5)
    assert dc.current(devs, "xs.nph") == pytest.approx(1.0e-4)


def test_current_of_a_missing_or_garbled_device_fails():
    devs = dc.parse_show(SHOW)
    with pytest.raises(ps.SimError):
        dc.current(devs, "xt.npd")
    devs["n.xt.nnm"]["ids"] = NAN
    with pytest.raises(ps.SimError):
        dc.current(devs, "xt.nnm")


def test_ratios_divide_output_by_input():
    r = dc.ratios(dc.parse_show(SHOW), -40e-6)
    assert r["legs"] == pytest.approx(4.9e-5 / 40e-6)
    assert r["vtp"] == pytest.approx(4.8e-5 / 4.9e-5)
    assert r["header"] == pytest.approx(1.0e-4 / 5.0e-5)
    assert r["footer"] == pytest.approx(2.0e-4 / 4.9e-5)
    with pytest.raises(ps.SimError):
        dc.ratios(dc.parse_show(SHOW), 0.0)


@pytest.mark.parametrize("a,b", [(3.0, 1.875), (1.875, 3.0)])
def test_worst_drift_keeps_the_sign_and_the_larger_either_order(a, b):
    per = {"tt": {"header": 2.5}, "ss": {"header": a}, "ff": {"header": b}}
    corner, drift = dc.worst_drift(per)["header"]
    assert drift == pytest.approx(-25.0) and corner == ("ss" if a == 1.875 else "ff")


def test_drift_of_a_missing_figure_fails():
    with pytest.raises(ValueError):
        dc.drift_pct(NAN, 2.0)
    with pytest.raises(ValueError):
        dc.drift_pct(2.0, 0.0)
