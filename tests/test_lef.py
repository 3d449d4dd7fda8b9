"""LEF writer tests"""

from pathlib import Path

import klayout.db as db
import pytest

from ugmora.lef import FOOTER_PINS, LefError, write_lef

# a double-height cell with the footer's pins and no devices, drawn by draw_probe
PROBE = "ugm_lefprobe_1"
PROBE_WIDTH = 4800
PROBE_HEIGHT = 7560


def draw_probe(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PROBE)

    def box(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top_edge))

    def pin(metal, name, rect, at):
        box((metal, 0), *rect)
        box((metal, 2), *rect)
        top.shapes(layout.layer(metal, 25)).insert(db.Text(name, db.Trans(*at)))

    # outline and rails
    box((189, 4), 0, 0, PROBE_WIDTH, PROBE_HEIGHT)
    pin(8, "VSS", (0, -220, PROBE_WIDTH, 220), (PROBE_WIDTH // 2, 0))
    pin(8, "VDD", (0, 3560, PROBE_WIDTH, 4000), (PROBE_WIDTH // 2, 3780))
    pin(8, "VSS", (0, PROBE_HEIGHT - 220, PROBE_WIDTH, PROBE_HEIGHT + 220),
        (PROBE_WIDTH // 2, PROBE_HEIGHT))

    # signal pins, and a labelled node that is no pin
    pin(8, "SLEEP", (1000, 1900, 1450, 2300), (1225, 2100))
    pin(8, "DROWSY", (2150, 1900, 2600, 2300), (2375, 2100))
    pin(10, "VVSS", (1600, 2400, 2000, 3000), (1800, 2700))
    box((8, 0), 2700, 700, 2960, 1100)
    top.shapes(layout.layer(8, 25)).insert(db.Text("X", db.Trans(2830, 900)))

    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return draw_probe(tmp_path_factory.mktemp("lef") / f"{PROBE}.gds")


def fake_magic(folder, body):
    script = folder / "magic"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(script)


def test_probe_lef_is_written(probe, tmp_path):
    print("lef: writing the LEF of the probe cell")
    out = write_lef(PROBE, probe, tmp_path / "lef" / f"{PROBE}.lef", FOOTER_PINS)
    assert out.is_file() and out.stat().st_size > 0


def test_missing_gds_fails(tmp_path):
    print("lef: a missing GDS")
    with pytest.raises(LefError, match="no such GDS file"):
        write_lef(PROBE, tmp_path / "absent.gds", tmp_path / f"{PROBE}.lef", FOOTER_PINS)


def test_garbled_gds_fails(tmp_path):
    print("lef: a GDS that is not a GDS stream")
    gds = tmp_path / f"{PROBE}.gds"
    gds.write_bytes(b"not a GDS stream\n")
    with pytest.raises(LefError, match="Magic failed with exit code 1"):
        write_lef(PROBE, gds, tmp_path / f"{PROBE}.lef", FOOTER_PINS)


def test_bad_pin_table_fails(tmp_path):
    print("lef: a pin table with an unknown direction")
    pins = dict(FOOTER_PINS, SLEEP=("sideways", "signal"))
    with pytest.raises(LefError, match="pin SLEEP"):
        write_lef(PROBE, tmp_path / "absent.gds", tmp_path / f"{PROBE}.lef", pins)


def test_empty_pin_table_fails(tmp_path):
    print("lef: an empty pin table")
    with pytest.raises(LefError, match="the pin table is empty"):
        write_lef(PROBE, tmp_path / "absent.gds", tmp_path / f"{PROBE}.lef", {})


def test_pin_name_with_a_space_fails(tmp_path):
    print("lef: a pin name of two words")
    pins = dict(FOOTER_PINS, **{"V SS": ("inout", "ground")})
    with pytest.raises(LefError, match="is not a single word"):
        write_lef(PROBE, tmp_path / "absent.gds", tmp_path / f"{PROBE}.lef", pins)


def test_pin_without_label_fails(probe, tmp_path):
    print("lef: a pin the layout does not label")
    pins = dict(FOOTER_PINS, RESET=("input", "signal"))
    with pytest.raises(LefError, match="has no label RESET"):
        write_lef(PROBE, probe, tmp_path / f"{PROBE}.lef", pins)


def test_label_without_pin_shape_fails(probe, tmp_path):
    print("lef: a pin whose label is on plain metal")
    pins = dict(FOOTER_PINS, X=("output", "signal"))
    with pytest.raises(LefError, match="label X is not on a pin shape"):
        write_lef(PROBE, probe, tmp_path / f"{PROBE}.lef", pins)


def test_missing_boundary_fails(probe, tmp_path):
    print("lef: a layout without prBoundary")
    layout = db.Layout()
    layout.read(str(probe))
    layout.cell(PROBE).shapes(layout.layer(189, 4)).clear()
    bare = tmp_path / f"{PROBE}.gds"
    layout.write(str(bare))
    with pytest.raises(LefError, match="has no prBoundary"):
        write_lef(PROBE, bare, tmp_path / "lef" / f"{PROBE}.lef", FOOTER_PINS)


def test_port_missing_from_table_fails(probe, tmp_path):
    print("lef: a port the pin table leaves out")
    pins = {name: entry for name, entry in FOOTER_PINS.items() if name != "DROWSY"}
    with pytest.raises(LefError, match="port DROWSY, which the pin table does not list"):
        write_lef(PROBE, probe, tmp_path / f"{PROBE}.lef", pins)


def test_magic_missing_fails(probe, tmp_path, monkeypatch):
    print("lef: no Magic to run")
    monkeypatch.setenv("MAGIC", str(tmp_path / "absent" / "magic"))
    with pytest.raises(LefError, match="cannot run"):
        write_lef(PROBE, probe, tmp_path / f"{PROBE}.lef", FOOTER_PINS)


def test_magic_exit_code_fails(probe, tmp_path, monkeypatch):
    print("lef: Magic stops with exit code 3")
    monkeypatch.setenv("MAGIC", fake_magic(tmp_path, "exit 3"))
    with pytest.raises(LefError, match="Magic failed with exit code 3"):
        write_lef(PROBE, probe, tmp_path / "lef" / f"{PROBE}.lef", FOOTER_PINS)


def test_magic_writing_nothing_fails(probe, tmp_path, monkeypatch):
    print("lef: Magic exits cleanly and writes no LEF")
    monkeypatch.setenv("MAGIC", fake_magic(tmp_path, "exit 0"))
    out = tmp_path / "lef" / f"{PROBE}.lef"
    with pytest.raises(LefError, match="wrote no"):
        write_lef(PROBE, probe, out, FOOTER_PINS)
    assert not out.exists()
