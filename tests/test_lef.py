"""LEF view tests"""

from pathlib import Path

import klayout.db as db
import pytest

from ugmora import params as parameters
from ugmora.footer_layout import build
from ugmora.lef import FOOTER_PINS, LefError, check_lef, read_lef, write_lef

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "lef"
FOOTER = "ugm_tmfooter_hv_1"
FOOTER_GDS = REPO / "build" / "gds" / f"{FOOTER}.gds"
FOOTER_LEF = REPO / "build" / "lef" / f"{FOOTER}.lef"

# a double-height stand-in for the footer, drawn by draw_probe
PROBE = "ugm_lefprobe_1"
PROBE_WIDTH = 4800
PROBE_HEIGHT = 7560

# case, part of the message
FAILING = [
    ("garbled", "expected 4 numbers"),
    ("truncated", "unexpected end of file"),
    ("missing_size", "has no SIZE"),
    ("pin_off_metal", "PIN SLEEP RECT 3.000 1.900 3.450 2.300 on Metal1 is not covered"),
    ("missing_pin", "PIN VVSS is missing"),
    ("missing_obs", "Metal2 is neither pin nor OBS"),
    ("obs_over_pin", "OBS on Metal2 covers pin metal"),
    ("wrong_direction", "PIN DROWSY has DIRECTION output, expected input"),
]


def draw_probe(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PROBE)
    child = layout.create_cell("ugm_lefprobe_child")

    def box(cell, layer, left, bottom, right, top_edge):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top_edge))

    def pin(metal, name, rect, at):
        box(top, (metal, 0), *rect)
        box(top, (metal, 2), *rect)
        top.shapes(layout.layer(metal, 25)).insert(db.Text(name, db.Trans(*at)))

    # outline, and an NWell that sticks out of it
    box(top, (189, 4), 0, 0, PROBE_WIDTH, PROBE_HEIGHT)
    box(top, (31, 0), -240, 1750, PROBE_WIDTH + 240, 5810)

    # rails
    pin(8, "VSS", (0, -220, PROBE_WIDTH, 220), (PROBE_WIDTH // 2, 0))
    pin(8, "VDD", (0, 3560, PROBE_WIDTH, 4000), (PROBE_WIDTH // 2, 3780))
    pin(8, "VSS", (0, PROBE_HEIGHT - 220, PROBE_WIDTH, PROBE_HEIGHT + 220),
        (PROBE_WIDTH // 2, PROBE_HEIGHT))

    # thick-oxide nmos pair with gates SLEEP and DROWSY
    box(top, (1, 0), 600, 500, 3000, 1300)
    box(top, (44, 0), 300, 250, 3300, 2500)
    for left in (1000, 2150):
        box(top, (5, 0), left, 300, left + 450, 2250)
        box(top, (6, 0), left + 145, 1995, left + 305, 2155)
    pin(8, "SLEEP", (1000, 1900, 1450, 2300), (1225, 2100))
    pin(8, "DROWSY", (2150, 1900, 2600, 2300), (2375, 2100))

    # source to VSS, drain up to VVSS on Metal2, far side left as internal node X
    for left in (700, 1720, 2750):
        box(top, (6, 0), left, 820, left + 160, 980)
    box(top, (8, 0), 650, 220, 910, 1200)
    box(top, (8, 0), 1650, 700, 1950, 1100)
    box(top, (19, 0), 1705, 805, 1895, 995)
    box(top, (10, 0), 1600, 650, 2000, 3000)
    pin(10, "VVSS", (1600, 2400, 2000, 3000), (1800, 2700))
    box(top, (8, 0), 2700, 700, 2960, 1100)
    top.shapes(layout.layer(8, 25)).insert(db.Text("X", db.Trans(2830, 900)))

    # unconnected metal, some of it in a child cell
    box(top, (10, 0), 3500, 1000, 3800, 3000)
    box(child, (8, 0), 0, 0, 1000, 400)
    box(child, (10, 0), 200, -200, 500, 800)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(600, 5000)))

    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    gds = draw_probe(folder / f"{PROBE}.gds")
    lef = write_lef(PROBE, gds, folder / "lef" / f"{PROBE}.lef", FOOTER_PINS)
    return gds, lef


def rects_on(pin, layer):
    return pin.rects.get(layer, [])


def test_probe_lef_matches_layout(probe):
    gds, lef = probe
    print(f"checking {lef.name} against {gds.name}")
    macro = check_lef(lef, gds, PROBE, FOOTER_PINS)

    assert macro.size == (PROBE_WIDTH / 1000, PROBE_HEIGHT / 1000)
    assert macro.origin == (0.0, 0.0)
    assert list(macro.pins) == list(FOOTER_PINS)
    assert rects_on(macro.pins["VVSS"], "Metal2")
    assert len(rects_on(macro.pins["VSS"], "Metal1")) >= 2
    assert "GatPoly" not in macro.pins["SLEEP"].rects
    assert macro.obs.get("Metal1") and macro.obs.get("Metal2")


def test_probe_lef_is_deterministic(probe, tmp_path):
    gds, lef = probe
    again = write_lef(PROBE, gds, tmp_path / f"{PROBE}.lef", FOOTER_PINS)
    assert again.read_bytes() == lef.read_bytes()


def test_footer_lef(tmp_path):
    gds, lef = FOOTER_GDS, FOOTER_LEF
    if not (gds.is_file() and lef.is_file()):
        # draw the footer here when the build has not, rather than skip
        print("drawing the footer from its default parameter set")
        gds = tmp_path / f"{FOOTER}.gds"
        build(parameters.load(REPO / "params" / f"{FOOTER}.toml"), gds)
        lef = write_lef(FOOTER, gds, tmp_path / "lef" / f"{FOOTER}.lef", FOOTER_PINS)
    print(f"checking {lef.name} against {gds.name}")

    macro = check_lef(lef, gds, FOOTER, FOOTER_PINS)
    assert rects_on(macro.pins["VVSS"], "Metal2"), "VVSS has no Metal2 for the router"


@pytest.mark.parametrize("case, message", FAILING, ids=[case for case, _ in FAILING])
def test_bad_lef_fails(probe, case, message):
    gds, _ = probe
    with pytest.raises(LefError) as failure:
        check_lef(CASES / f"{case}.lef", gds, PROBE, FOOTER_PINS)
    assert message in str(failure.value)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="no such LEF file"):
        read_lef(tmp_path / "absent.lef")


def test_empty_lef_fails(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("")
    with pytest.raises(LefError, match="missing END LIBRARY"):
        read_lef(empty)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no such GDS file"):
        write_lef(PROBE, tmp_path / "absent.gds", tmp_path / f"{PROBE}.lef", FOOTER_PINS)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / f"{PROBE}.gds"
    gds.write_bytes(b"not a GDS stream\n")
    with pytest.raises(LefError, match="Magic failed with exit code 1"):
        write_lef(PROBE, gds, tmp_path / f"{PROBE}.lef", FOOTER_PINS)


def test_pin_without_label_fails(probe, tmp_path):
    gds, _ = probe
    pins = dict(FOOTER_PINS, RESET=("input", "signal"))
    with pytest.raises(LefError, match="has no label RESET"):
        write_lef(PROBE, gds, tmp_path / f"{PROBE}.lef", pins)


def test_label_without_pin_shape_fails(probe, tmp_path):
    gds, _ = probe
    pins = dict(FOOTER_PINS, X=("output", "signal"))
    with pytest.raises(LefError, match="label X is not on a pin shape"):
        write_lef(PROBE, gds, tmp_path / f"{PROBE}.lef", pins)


def test_missing_boundary_fails(probe, tmp_path):
    gds, _ = probe
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(PROBE).shapes(layout.layer(189, 4)).clear()
    bare = tmp_path / f"{PROBE}.gds"
    layout.write(str(bare))
    with pytest.raises(LefError, match="has no prBoundary"):
        write_lef(PROBE, bare, tmp_path / "lef" / f"{PROBE}.lef", FOOTER_PINS)


def test_port_missing_from_table_fails(probe, tmp_path):
    gds, _ = probe
    pins = {name: entry for name, entry in FOOTER_PINS.items() if name != "DROWSY"}
    with pytest.raises(LefError, match="port DROWSY, which the pin table does not list"):
        write_lef(PROBE, gds, tmp_path / f"{PROBE}.lef", pins)


def test_bad_pin_table_fails(tmp_path):
    pins = dict(FOOTER_PINS, SLEEP=("sideways", "signal"))
    with pytest.raises(LefError, match="pin SLEEP"):
        write_lef(PROBE, tmp_path / "absent.gds", tmp_path / f"{PROBE}.lef", pins)
