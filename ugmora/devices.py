"""Kit device PCells"""

import os
import shutil
import sys
import tempfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ugmora import kit

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# drawing grid of the kit, nm
GRID = round(kit.GRID_UM * 1000)

# contact of a narrow device's square source and drain pad, nm
CUT = 160
CUT_INSIDE_PAD = 70

# PCell names of the kit's device library
PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}


def library():
    """The kit's SG13_dev PCell library, loaded into this Python."""
    found = db.Library.library_by_name("SG13_dev")
    if found:
        return found
    base = kit.kit_dir() / "libs.tech" / "klayout" / "python"
    for path in (base, base / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    found = db.Library.library_by_name("SG13_dev")
    if not found:
        raise RuntimeError("the kit's PCell library SG13_dev did not register")
    return found


def um(value):
    return f"{value:.3f}u"


@dataclass
class Device:
    """A flattened PCell: its shapes and, left to right, its source/drain stripes and gates."""
    activ: db.Box
    stripes: list
    gates: list


def shape_of(layout, model, w_um, l_um, fingers):
    """The PCell variant and its stripes and gates, with the active area's lower left corner at the origin."""
    library()
    variant = layout.create_cell(PCELLS[model], "SG13_dev", {
        "model": model, "w": um(w_um), "l": um(l_um), "ng": str(fingers), "m": "1",
    })
    if variant is None:
        raise RuntimeError(f"no PCell for {model}")
    activ = db.Region(variant.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
    home = db.Trans(-activ.left, -activ.bottom)
    metal = db.Region(variant.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    poly = db.Region(variant.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).merged()
    stripes = sorted((home * piece.bbox() for piece in metal.each()), key=lambda piece: piece.left)
    gates = sorted((home * piece.bbox() for piece in poly.each()), key=lambda piece: piece.left)
    return variant, home, Device(home * activ, stripes, gates)


def moved(device, x, y):
    move = db.Trans(x, y)
    return Device(move * device.activ, [move * one for one in device.stripes], [move * one for one in device.gates])


def place(layout, top, model, w_um, l_um, fingers, x, y, drop=("ThickGateOx",)):
    """Flatten a PCell into top with its active area's lower left corner at (x, y), in nm."""
    variant, home, device = shape_of(layout, model, w_um, l_um, fingers)
    move = db.Trans(x, y) * home
    dropped = {layout.layer(*LAYERS[name]) for name in drop}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if index in dropped or (info.layer, info.datatype) == (63, 0):
            continue
        target = top.shapes(index)
        for shape in variant.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon
            if polygon is not None:
                target.insert(polygon.transformed(db.ICplxTrans(move) * shape.trans()))
    placed = moved(device, x, y)
    add_missing_contacts(layout, top, placed)
    return placed


def add_missing_contacts(layout, top, device):
    """Contact every source and drain stripe that the PCell left bare."""
    # The kit's sg13_lv PCells draw no contacts when W is under 0.3 um and an odd
    # number of 5 nm steps; at the widths either side they put one 0.16 um cut
    # 0.07 um inside the 0.3 um square pad at each stripe, which is drawn here.
    cuts = db.Region(top.shapes(layout.layer(*LAYERS["Cont"])))
    for stripe in device.stripes:
        if not cuts.interacting(db.Region(stripe)).is_empty():
            continue
        bottom = device.activ.bottom + CUT_INSIDE_PAD
        top.shapes(layout.layer(*LAYERS["Cont"])).insert(db.Box(stripe.left, bottom, stripe.right, bottom + CUT))


@contextmanager
def run_folder(gds):
    """Give one generator run a temporary folder of its own, beside its GDS."""
    # The kit's PCell library writes each preprocessed module to a fixed name in
    # the temporary folder and deletes it after the import, so two runs sharing
    # one temporary folder can delete each other's module.
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix=f"{gds.stem}.tmp.", dir=gds.parent)
    saved = tempfile.tempdir, os.environ.get("TMPDIR")
    tempfile.tempdir = folder
    os.environ["TMPDIR"] = folder
    try:
        yield Path(folder)
    finally:
        tempfile.tempdir = saved[0]
        if saved[1] is None:
            os.environ.pop("TMPDIR", None)
        else:
            os.environ["TMPDIR"] = saved[1]
        shutil.rmtree(folder, ignore_errors=True)


def write_gds(layout, gds):
    """Write a layout without KLayout's context, so that a PCell is plain shapes."""
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds), options)
    return gds


def snap(value):
    """The grid step at or below a coordinate, nm, so that shapes centred on it keep to the grid."""
    return value - value % GRID


def off_grid(layout, cell, grid_nm=GRID):
    """Vertices of a cell's shapes that fall between steps of the grid, as (layer, x, y) in nm."""
    found = []
    names = {value: name for name, value in LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            found += [(name, point.x, point.y) for point in points if point.x % grid_nm or point.y % grid_nm]
    return found
