"""Footer layout generator"""

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from ugmora import kit
from ugmora import params as parameters
from ugmora.devices import LAYERS
from ugmora.footer_layout import (HEIGHT, NEIGHBOUR_NWELL_OVERHANG, NWELL_TO_HV_N, RAIL_KEEPOUT, ROW, Footer,
                                  LayoutError, box)

ROOT = Path(__file__).resolve().parents[1]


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


@pytest.mark.parametrize("width, length, fits", [(0.65, 0.40, True), (0.655, 0.40, False),
                                                 (0.30, 0.77, True), (0.30, 0.78, False)])
def test_inverter_pmos_limit(default, width, length, fits):
    print(f"drawing the inverter PMOS at {width} um by {length} um")
    sized = changed(default, "inverter", wp_um=width, lp_um=length)
    if fits:
        Footer(sized).draw()
    else:
        with pytest.raises(LayoutError, match="the well does not enclose the inverter PMOS by 0.62 um"):
            Footer(sized).draw()
