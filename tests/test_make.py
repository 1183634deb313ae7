"""The README's main command refuses a corner that does not exist, naming the five."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_make_loop_names_the_corners_for_an_unknown_one():
    p = subprocess.run(["make", "-s", "loop", "CORNER=nocorner"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    assert "no corner 'nocorner'" in p.stderr
    for c in ("tt", "ss", "ff", "ss_fastrc", "ff_slowrc"):
        assert c in p.stderr
