"""Plot of the MS1 sweep"""

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "sizing_plot.py"
CASES = REPO / "tests" / "cases" / "size"


def plot(csv, png):
    return subprocess.run([sys.executable, SCRIPT, csv, png], capture_output=True, text=True)


def test_sweep_is_drawn(tmp_path):
    print("sizing_plot: a sweep of two devices")
    png = tmp_path / "sweep.png"
    done = plot(CASES / "sweep_good.csv", png)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "from 3 points" in done.stdout
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_committed_plot_is_drawn_from_the_committed_sweep(tmp_path):
    print("sizing_plot: the committed doc/sizing_ms1.csv draws")
    done = plot(REPO / "doc" / "sizing_ms1.csv", tmp_path / "sweep.png")
    assert done.returncode == 0, done.stderr
    assert (REPO / "doc" / "sizing_ms1.png").is_file()


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "no sweep file"),
    ("sweep_no_pdp.csv", "no column pdp_aj"),
    ("sweep_garbled.csv", "line 3 holds a figure that is not a number"),
    ("sweep_zero.csv", "line 3 holds a figure that is not positive"),
    ("sweep_nmos.csv", "line 5: MS1 is 'sg13_lv_nmos'"),
    ("sweep_two_chosen.csv", "exactly one point must be marked chosen"),
])
def test_bad_sweep_fails(tmp_path, case, message):
    print(f"sizing_plot: {case}")
    png = tmp_path / "sweep.png"
    done = plot(CASES / case, png)
    assert done.returncode == 1
    assert message in done.stderr
    assert not png.exists()
