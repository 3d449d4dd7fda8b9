"""Generator runs at once"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from ugmora.devices import run_folder

ROOT = Path(__file__).resolve().parents[1]
FOOTER = "ugm_tmfooter_hv_1"
PARAMS = ROOT / "params" / f"{FOOTER}.toml"
RUNS = 6
ROUNDS = 3


def contents(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(FOOTER)
    assert cell is not None, f"{gds.name} has no {FOOTER}"
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index).size()
        if shapes:
            counts[(info.layer, info.datatype)] = shapes
    outline = cell.bbox_per_layer(layout.find_layer(189, 4))
    return outline, counts


def test_six_footer_draws_at_once(tmp_path):
    # start every run in one shared temporary folder, as the system's would be
    shared = tmp_path / "shared"
    shared.mkdir()
    environment = dict(os.environ, TMPDIR=str(shared), PYTHONPATH=str(ROOT))

    drawn = []
    for round_number in range(ROUNDS):
        print(f"concurrent draws: round {round_number + 1} of {ROUNDS}, {RUNS} footers at once")
        folder = tmp_path / f"round{round_number}"
        runs = []
        for run in range(RUNS):
            gds = folder / f"run{run}" / f"{FOOTER}.gds"
            command = [sys.executable, "-m", "ugmora.footer_layout", str(PARAMS), str(gds)]
            runs.append((gds, subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                               stderr=subprocess.STDOUT, text=True)))
        for gds, process in runs:
            output, _ = process.communicate()
            assert process.returncode == 0, f"{gds.parent.name} of round {round_number + 1} failed:\n{output}"
            assert gds.is_file(), f"{gds.parent.name} of round {round_number + 1} wrote no GDS"
            assert [path.name for path in gds.parent.iterdir()] == [gds.name], "the run left its temporary folder"
            drawn.append(gds)

    # compare every GDS with the first
    print(f"concurrent draws: comparing {len(drawn)} GDS files")
    first = contents(drawn[0])
    assert first[0] == db.Box(0, 0, 8160, 7560)
    for gds in drawn[1:]:
        assert contents(gds) == first, f"{gds} differs from {drawn[0]}"
    assert len(drawn) == RUNS * ROUNDS


def test_run_folder_is_removed_and_restored(tmp_path, monkeypatch):
    print("run folder: made beside the GDS, removed and undone after a failure")
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    before = tempfile.gettempdir()
    gds = tmp_path / "out" / f"{FOOTER}.gds"
    with pytest.raises(RuntimeError, match="planted"):
        with run_folder(gds) as folder:
            assert folder.parent == gds.parent
            assert tempfile.gettempdir() == str(folder) == os.environ["TMPDIR"]
            raise RuntimeError("planted failure")
    assert not folder.exists()
    assert tempfile.gettempdir() == before
    assert os.environ["TMPDIR"] == str(tmp_path)
