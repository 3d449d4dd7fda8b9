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
HV = "sg13_hv_pmos"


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


# limits of the generator, each with a case just past it
LIMITS = [
    ({"ms": {"w_um": 16.88}}, None),
    ({"ms": {"w_um": 16.92}}, "does not fit one row"),
    ({"ms1": {"w_um": 1.225}}, None),
    ({"ms1": {"w_um": 1.23}}, "an MS1 finger of 1.23 um of sg13_lv_pmos does not fit the PMOS band"),
    ({"ms1": {"w_um": 4.9, "fingers": 4}}, None),
    ({"ms1": {"w_um": 4.92, "fingers": 4}}, "an MS1 finger of 1.23 um of sg13_lv_pmos does not fit"),
    ({"ms1": {"w_um": 4.0, "fingers": 4}}, None),
    ({"ms1": {"w_um": 5.0, "fingers": 5}}, "MS1 of sg13_lv_pmos is drawn in 1 to 4 fingers"),
    ({"ms1": {"w_um": 1.0, "fingers": 0}}, "MS1 of sg13_lv_pmos is drawn in 1 to 4 fingers"),
    ({"ms1": {"model": HV, "w_um": 0.8, "l_um": 0.4}}, None),
    ({"ms1": {"model": HV, "w_um": 0.805, "l_um": 0.4}}, "an MS1 finger of 0.805 um of sg13_hv_pmos does not fit"),
    ({"ms1": {"model": HV, "w_um": 3.2, "l_um": 0.4, "fingers": 4}}, None),
    ({"ms1": {"model": HV, "w_um": 3.22, "l_um": 0.4, "fingers": 4}}, "finger of 0.805 um of sg13_hv_pmos does not fit"),
    ({"ms1": {"model": HV, "w_um": 1.2, "l_um": 0.4, "fingers": 4}}, None),
    ({"ms1": {"model": HV, "w_um": 1.5, "l_um": 0.4, "fingers": 5}}, "MS1 of sg13_hv_pmos is drawn in 1 to 4 fingers"),
    ({"ms1": {"model": HV, "w_um": 0.8, "l_um": 0.4, "fingers": 0}}, "MS1 of sg13_hv_pmos is drawn in 1 to 4 fingers"),
    ({"ms1": {"model": HV, "w_um": 3.2, "l_um": 1.0, "fingers": 4}}, None),
    ({"ms1": {"w_um": 4.9, "l_um": 1.0, "fingers": 4}}, None),
    ({"ms1": {"model": HV, "w_um": 3.2, "l_um": 0.4, "fingers": 4}, "ms2": {"w_um": 0.79}}, None),
    ({"ms1": {"model": "sg13_lv_nmos"}}, "draws ms1 as sg13_hv_pmos or sg13_lv_pmos only"),
    ({"ms2": {"w_um": 0.79}}, None),
    ({"ms2": {"w_um": 0.795}}, "comes within 0.3 um of the substrate tie's pSD"),
    ({"ms2": {"l_um": 1.0}, "ms1": {"l_um": 0.13}}, None),
    ({"ms": {"w_um": 8.0, "fingers": 4}}, None),
    ({"ms": {"w_um": 12.0, "fingers": 6}}, "even number of fingers in each row"),
    ({"ms": {"w_um": 24.0, "fingers": 12}}, None),
    ({"inverter": {"wn_um": 0.35}}, "same model, width and length"),
    ({"md": {"w_um": 0.36}, "inverter": {"wn_um": 0.36}}, None),
    ({"md": {"w_um": 0.365}, "inverter": {"wn_um": 0.365}}, "come within 0.62 um of the well"),
    ({"inverter": {"wp_um": 0.65, "lp_um": 0.40}}, None),
    ({"inverter": {"wp_um": 0.655, "lp_um": 0.40}}, "the well does not enclose the inverter PMOS by 0.62 um"),
    ({"inverter": {"wp_um": 0.30, "lp_um": 0.77}}, None),
    ({"inverter": {"wp_um": 0.30, "lp_um": 0.78}}, "the well does not enclose the inverter PMOS by 0.62 um"),
]


def limit_id(changes):
    return "-".join(f"{section}-{key}{value}" for section, values in changes.items() for key, value in values.items())


@pytest.mark.parametrize("changes, message", LIMITS, ids=[limit_id(row[0]) for row in LIMITS])
def test_limits(default, changes, message):
    print(f"footer layout: {changes} {'is refused' if message else 'draws'}")
    sized = default
    for section, values in changes.items():
        sized = changed(sized, section, **values)
    if message is None:
        Footer(sized).draw()
        return
    with pytest.raises(LayoutError, match=message):
        Footer(sized).draw()


def test_input_pins_reach_a_metal2_track(drawn):
    print("checking Via1 access to SLEEP and DROWSY")
    drawn.check_pin_access()


def test_pin_access_check_catches_metal2_over_the_landing(default):
    print("planting Metal2 over the right end of the SLEEP pin")
    footer = Footer(default).draw()
    pin = footer.pins["SLEEP"][0]
    footer.add("Metal2", box(pin.right - 300, pin.bottom, pin.right, pin.top))
    with pytest.raises(LayoutError, match="the SLEEP pin has no Via1 landing clear of Metal2"):
        footer.check_pin_access()


def test_pin_access_needs_a_whole_track_pitch(default):
    print("shortening the SLEEP pin to a landing one track pitch wide, then 5 nm less")
    footer = Footer(default).draw()
    pin = footer.pins["SLEEP"][0]
    footer.pins["SLEEP"] = [box(pin.left, pin.bottom, pin.right - 85, pin.top)]
    footer.check_pin_access()
    footer.pins["SLEEP"] = [box(pin.left, pin.bottom, pin.right - 90, pin.top)]
    with pytest.raises(LayoutError, match="the SLEEP pin has no Via1 landing"):
        footer.check_pin_access()
