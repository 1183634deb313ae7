"""The model's runner refuses what it cannot run (model/sim.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sim  # noqa: E402


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(sim.ModelSimError):
        sim.build("icarus", tmp_path / "none.svh", tmp_path / "work")


def test_unknown_simulator_fails(tmp_path):
    params = tmp_path / "p.svh"
    params.write_text("grid_points = 41;\n")
    with pytest.raises(sim.ModelSimError):
        sim.build("nosim", params, tmp_path / "work")


def test_run_without_a_build_fails(tmp_path):
    with pytest.raises(sim.ModelSimError):
        sim.run("icarus", tmp_path, n=16)


def fitted(extra=()):
    import step
    return step.Fitted(corner="tt", n=16, band=0, trim=4, curve=[(0.35, 3.9e9), (0.45, 4.0e9), (0.55, 4.1e9)],
                       cport=30e-15, i_up=1.0e-3, i_dn=0.95e-3, t_reset=60e-12, div_latency=95e-12,
                       filt={"r1": 830, "c1": 120e-12, "c2": 4e-12, "r3": 1100, "c3": 0.8e-12}, extra=extra)


def test_loop_fit_carries_the_pumps_extra_charge():
    import step
    text = step.params_text(fitted(extra=((-20e-12, -10e-12), (0.0, 0.0), (20e-12, 10e-12))))
    assert "extra_points = 3;" in text and "cp_skew[2] = 2e-11; cp_extra[2] = 1e-11;" in text
    assert "extra_points = 0;" in step.params_text(fitted())
