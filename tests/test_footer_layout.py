"""Footer layout generator"""

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from ugmora import kit
from ugmora import params as parameters
from ugmora.devices import LAYERS
from ugmora.footer_layout import (HEIGHT, NEIGHBOUR_NWELL_OVERHANG, NWELL_TO_HV_N, RAIL_KEEPOUT, ROW, SITE, Footer,
                                  LayoutError, box)

ROOT = Path(__file__).resolve().parents[1]
PORTS = {"SLEEP": "Metal1", "DROWSY": "Metal1", "VVSS": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}


@pytest.fixture(scope="module")
def default():
    return parameters.load(ROOT / "params" / "ugm_tmfooter_hv_1.toml")


@pytest.fixture(scope="module")
def drawn(default):
    return Footer(default).draw()


def changed(base, section, **values):
    return dataclasses.replace(base, **{section: dataclasses.replace(getattr(base, section), **values)})


def region(footer, name):
    return db.Region(footer.layer(name))


def test_outline_is_whole_sites_and_two_rows(drawn):
    print("checking the boundary")
    outline = region(drawn, "prBoundary").bbox()
    assert outline == db.Box(0, 0, drawn.width, HEIGHT)
    assert drawn.width % SITE == 0


def test_every_port_is_labelled_on_its_metal(drawn):
    for port, layer in PORTS.items():
        print(f"checking the label of {port}")
        texts = [text for text in drawn.layer(layer + ".text").each() if text.text_string == port]
        assert texts, f"{port} has no label"
        metal, pins = region(drawn, layer), region(drawn, layer + ".pin")
        for text in texts:
            spot = db.Region(db.Box(text.text_pos.x - 1, text.text_pos.y - 1, text.text_pos.x + 1, text.text_pos.y + 1))
            assert not (spot & metal).is_empty(), f"{port} label is off {layer}"
            assert not (spot & pins).is_empty(), f"{port} label is off the {layer} pin shape"


def test_rails_span_the_cell(drawn):
    metal = region(drawn, "Metal1")
    for y in (0, ROW, HEIGHT):
        print(f"checking the rail at y = {y} nm")
        assert (db.Region(box(0, y - 220, drawn.width, y + 220)) - metal).is_empty()


def test_no_metal2_near_any_rail(drawn):
    print("checking the rail bands")
    metal = region(drawn, "Metal2")
    for y in (0, ROW, HEIGHT):
        assert (metal & db.Region(box(0, y - RAIL_KEEPOUT, drawn.width, y + RAIL_KEEPOUT))).is_empty()


def test_rail_band_check_catches_metal2_just_inside(default):
    print("planting Metal2 at the edge of the middle rail band, then 5 nm inside it")
    footer = Footer(default).draw()
    footer.add("Metal2", box(100, ROW + RAIL_KEEPOUT, 400, ROW + RAIL_KEEPOUT + 300))
    footer.check_rail_bands()
    footer.add("Metal2", box(100, ROW + RAIL_KEEPOUT - 5, 400, ROW + RAIL_KEEPOUT + 300))
    with pytest.raises(LayoutError, match="within 0.355 um of the rail at y = 3.78"):
        footer.check_rail_bands()
    footer = Footer(default).draw()
    footer.add("Metal2", box(100, -RAIL_KEEPOUT - 300, 400, -RAIL_KEEPOUT + 5))
    with pytest.raises(LayoutError, match="rail at y = 0 um"):
        footer.check_rail_bands()


def test_thick_oxide_covers_every_hv_gate_only(drawn):
    print("checking ThickGateOx over the gates")
    gates = region(drawn, "GatPoly") & region(drawn, "Activ")
    thick = region(drawn, "ThickGateOx")
    inside = gates & thick
    outside = gates - thick
    assert inside.area() > 0
    # the two thin devices MS1 and MS2 are the only gates outside the oxide
    assert outside.count() == 2


def test_switch_margin_covers_every_kit_well(drawn):
    print("reading the NWell overhang of every kit standard cell")
    library = db.Layout()
    library.read(str(kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    well, outline = library.layer(*LAYERS["NWell"]), library.layer(*LAYERS["prBoundary"])
    widest = 0
    for cell in library.each_cell():
        edge = db.Region(cell.begin_shapes_rec(outline)).bbox()
        reach = db.Region(cell.begin_shapes_rec(well)).bbox()
        if edge.empty() or reach.empty():
            continue
        widest = max(widest, edge.left - reach.left, reach.right - edge.right)
    print(f"widest overhang {widest} nm, allowed for {NEIGHBOUR_NWELL_OVERHANG} nm")
    assert 0 < widest <= NEIGHBOUR_NWELL_OVERHANG
    assert drawn.lower.activ.left - widest >= NWELL_TO_HV_N


@pytest.mark.parametrize("width, fits", [(16.88, True), (16.92, False)])
def test_switch_finger_limit(default, width, fits):
    print(f"drawing MS at {width} um in 8 fingers")
    sized = changed(default, "ms", w_um=width)
    if fits:
        Footer(sized).draw()
    else:
        with pytest.raises(LayoutError, match="does not fit one row"):
            Footer(sized)


@pytest.mark.parametrize("width, fits", [(1.225, True), (1.23, False)])
def test_ms1_width_limit(default, width, fits):
    print(f"drawing MS1 at {width} um")
    sized = changed(default, "ms1", w_um=width)
    if fits:
        Footer(sized).draw()
    else:
        with pytest.raises(LayoutError, match="MS1 wider"):
            Footer(sized)


@pytest.mark.parametrize("fingers, fits", [(4, True), (6, False), (12, True)])
def test_switch_needs_even_fingers_in_each_row(default, fingers, fits):
    print(f"drawing MS with {fingers} fingers")
    sized = changed(default, "ms", w_um=2.0 * fingers, fingers=fingers)
    if fits:
        Footer(sized).draw()
    else:
        with pytest.raises(LayoutError, match="even number of fingers in each row"):
            Footer(sized).draw()


def test_inverter_nmos_must_match_md(default):
    print("drawing an inverter NMOS wider than MD1 and MD2")
    sized = changed(default, "inverter", wn_um=0.35)
    with pytest.raises(LayoutError, match="same model, width and length"):
        Footer(sized)


def test_md_wider_than_the_shared_contact_row(default):
    print("drawing MD1 and MD2 at 0.35 um")
    sized = changed(default, "md", w_um=0.35)
    sized = changed(sized, "inverter", wn_um=0.35)
    with pytest.raises(LayoutError, match="wider than the MS contact row"):
        Footer(sized).draw()
