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
