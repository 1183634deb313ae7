"""The settling run's stepped reference (benches/loop.py) and the model's answer to the same step (model/step.py)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import step  # noqa: E402

TREF = loop.TREF


def rising_edges(lines, vdd):
    text = " ".join(ln.lstrip("+ ") for ln in lines if ln.startswith(("Vref", "+")))
    values = [float(x) for x in re.search(r"PWL\((.*)\)", text).group(1).split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    rise = (v[:-1] == 0) & (v[1:] == vdd)
    return (t[:-1][rise] + t[1:][rise]) / 2


def test_stepped_reference_moves_one_edge_and_all_after_it():
    first, t_step = 5.123e-9, 5.123e-9 + 21 * TREF
    lines = loop.ref_stepped(0.7, first, 6e-9, first + 40 * TREF, t_step, 10e-12)
    edges = rising_edges(lines, 0.7)
    period = np.diff(edges)
    short = np.flatnonzero(np.abs(period - TREF) > 1e-15)
    assert len(short) == 1 and period[short[0]] == pytest.approx(TREF - 10e-12, abs=1e-16)
    assert edges[short[0] + 1] == pytest.approx(t_step - 10e-12, abs=1e-16)
    assert np.any(np.abs(edges - (first + TREF)) < 1e-16)
    assert any(ln.startswith("Vcp_en cp_en 0 PULSE") for ln in lines)


def test_stepped_reference_later_for_a_negative_step():
    first, t_step = 5.123e-9, 5.123e-9 + 21 * TREF
    edges = rising_edges(loop.ref_stepped(0.7, first, 6e-9, first + 40 * TREF, t_step, -10e-12), 0.7)
    assert np.any(np.abs(edges - (t_step + 10e-12)) < 1e-16)
    assert not np.any(np.abs(edges - t_step) < 1e-12)


def fitted():
    return step.Fitted(corner="tt", n=16, band=0, trim=4, curve=[(0.40, 3.90e9), (0.46, 4.00e9), (0.52, 4.10e9)],
                       cport=26e-15, i_up=1.1e-3, i_dn=1.1e-3, t_reset=60e-12, div_latency=60e-12,
                       filt=dict(r1=830, c1=120e-12, c2=4e-12, r3=1100, c3=0.8e-12))


def test_model_takes_the_step_at_the_comparison_asked(tmp_path):
    errors, count = step.respond(fitted(), 300.0, 110, work=tmp_path, step_at=100, step_ps=10.0)
    errors = np.asarray(errors)
    assert len(errors) == 110 and count is not None and count < 100
    assert abs(errors[99] - errors[98]) < 0.5
    assert errors[100] - errors[99] == pytest.approx(10.0, abs=0.5)
    assert errors[101] < errors[100]


@pytest.mark.parametrize("at,size", [(1, 10.0), (110, 10.0), (50, 0.0)])
def test_model_refuses_a_step_it_cannot_make(tmp_path, at, size):
    with pytest.raises(ValueError):
        step.respond(fitted(), 300.0, 110, work=tmp_path, step_at=at, step_ps=size)
