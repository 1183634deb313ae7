"""tools/plot_noise.py: the phase PSD's conversion to L(f) and a lock.json it cannot read."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_noise  # noqa: E402


def test_single_sideband_is_half_the_one_sided_psd():
    assert plot_noise.single_sideband_dbc(np.array([2e-12]))[0] == pytest.approx(-120.0)
    assert plot_noise.single_sideband_dbc(np.array([2e-10]))[0] == pytest.approx(-100.0)


@pytest.mark.parametrize("text", ["{", '{"icp": 1e-4}'])
def test_an_unreadable_lock_json_fails(tmp_path, capsys, text):
    lock = tmp_path / "lock.json"
    lock.write_text(text)
    out = tmp_path / "noise.png"
    assert plot_noise.main([str(lock), str(out), "--run", "model bench, tt, commit 0000000"]) == 1
    assert not out.exists() and "FAILED" in capsys.readouterr().err


def test_a_missing_lock_json_fails(tmp_path):
    assert plot_noise.main([str(tmp_path / "none.json"), str(tmp_path / "n.png"), "--run", "tt"]) == 1
