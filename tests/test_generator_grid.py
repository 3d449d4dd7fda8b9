"""Every drawn shape on the kit's 5 nm grid"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ugmora import draw, footer_layout, latch_layout
from ugmora import params as parameters
from ugmora.devices import LAYERS, Device, add_missing_contacts, off_grid, place, run_folder

ROOT = Path(__file__).resolve().parents[1]
RANDOM_DRAW = ROOT / "tests" / "fixtures" / "draw_20261220"
OWN_DRAW = ROOT / "tests" / "cases" / "draw_15"

# sets of the seed 20261220 draw that the written limits now refuse, and the text of the refusal
REFUSED = {
    "footer-03": "ms2.w_um: 0.995 um is over the greatest W of 0.79 um",
    "latch-00": "plus the widest PMOS (0.865 um) is over 1.445 um",
}


def own_rows():
    return tomllib.loads((OWN_DRAW / "draw.toml").read_text())


def drawn(path, tmp_path):
    """The footer or latch drawn from a set, in a temporary folder of its own."""
    with run_folder(tmp_path / "grid.gds"):
        if draw.kind_of(path) == "footer":
            return footer_layout.Footer(parameters.load(path)).draw()
        return latch_layout.Latch(parameters.load_latch(path)).draw()


def check_on_grid(path, tmp_path):
    cell = drawn(path, tmp_path)
    found = off_grid(cell.layout, cell.top)
    print(f"grid: {path.stem}: {len(found)} vertices off the 5 nm grid {found[:3]}")
    assert found == []


@pytest.mark.parametrize("path", sorted(RANDOM_DRAW.glob("*.toml")), ids=lambda path: path.stem)
def test_random_draw_sets(path, tmp_path):
    if path.stem in REFUSED:
        message = draw.refusal(path)
        print(f"grid: {path.stem} is refused: {message}")
        assert message is not None and REFUSED[path.stem] in message
        return
    check_on_grid(path, tmp_path)


@pytest.mark.parametrize("name", list(own_rows()), ids=str)
def test_own_draw_sets(name, tmp_path):
    where, named = own_rows()[name]
    path = OWN_DRAW / f"{name}.toml"
    if where == "outside":
        message = draw.refusal(path)
        print(f"grid: {name} is refused: {message}")
        assert message is not None and named in message
        return
    check_on_grid(path, tmp_path)


def test_off_grid_finds_a_vertex_one_step_off():
    print("grid: a box 1 nm off the grid, and a label 2 nm off, are found")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    metal = layout.layer(*LAYERS["Metal1"])
    top.shapes(metal).insert(db.Box(0, 0, 500, 300))
    assert off_grid(layout, top) == []
    top.shapes(metal).insert(db.Box(1000, 0, 1501, 300))
    top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.Text("A", db.Trans(10, 12)))
    found = off_grid(layout, top)
    print(f"grid:   {found}")
    assert ("Metal1", 1501, 0) in found and ("Metal1", 1501, 300) in found
    assert ("Metal1.text", 10, 12) in found
    assert len(found) == 3


def test_every_narrow_lv_device_has_its_contacts(tmp_path):
    print("grid: sg13_lv devices of W 0.15 to 0.295 um have a contact on each stripe")
    with run_folder(tmp_path / "narrow.gds"):
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for steps in range(30, 60):
                layout = db.Layout()
                layout.dbu = 0.001
                top = layout.create_cell("t")
                device = place(layout, top, model, steps * 0.005, 0.13, 1, 0, 0)
                cuts = db.Region(top.shapes(layout.layer(*LAYERS["Cont"])))
                for stripe in device.stripes:
                    inside = cuts & db.Region(stripe)
                    assert inside.count() == 1, f"{model} W {steps * 5} nm"
                    assert inside.bbox().enlarged(70, 70).inside(device.activ)


def test_missing_contact_goes_inside_the_pad():
    print("grid: a bare stripe gets one 0.16 um cut 0.07 um inside its pad")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    stripes = [db.Box(70, 15, 230, 275), db.Box(640, 15, 800, 275)]
    top.shapes(layout.layer(*LAYERS["Cont"])).insert(db.Box(640, 70, 800, 230))
    add_missing_contacts(layout, top, Device(db.Box(0, 0, 870, 300), stripes, []))
    cuts = sorted(shape.bbox() for shape in top.shapes(layout.layer(*LAYERS["Cont"])).each())
    assert cuts == [db.Box(70, 70, 230, 230), db.Box(640, 70, 800, 230)]
