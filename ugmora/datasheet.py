"""Datasheet table of the latch bit against the kit's latch"""

import argparse
import sys
from pathlib import Path

from ugmora.kit import KitError, kit_dir
from ugmora.verilog import VerilogError, point_value, read_library, templates_of

REPO = Path(__file__).resolve().parents[1]
CELL = "ugm_latbit_1"
KIT_CELL = "sg13g2_dlhq_1"

# corner: (project library, kit library)
CORNERS = {
    "tt": ("ugmora_tt_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": ("ugmora_ss_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}


class DatasheetError(RuntimeError):
    pass


def read_cell(path, name):
    """The cell and the library's table templates."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no library {path}")
    try:
        library = read_library(path)
    except VerilogError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    for cell in library.get_groups("cell"):
        if cell.args and str(cell.args[0]).strip('"') == name:
            return cell, templates_of(library)
    raise DatasheetError(f"{path} has no cell {name}")


def _pin(cell, name):
    for pin in cell.get_groups("pin"):
        if str(pin.args[0]).strip('"') == name:
            return pin
    raise DatasheetError(f"cell has no pin {name}")


def _value(group, kind, templates):
    """The table entry at the point of the Verilog models' specify delays."""
    table = group.get_group(kind)
    if table is None:
        raise DatasheetError(f"no {kind} table")
    try:
        return point_value(table, templates, kind)
    except VerilogError as error:
        raise DatasheetError(str(error)) from None


def _timing(pin, related, timing_type):
    for timing in pin.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related and timing["timing_type"] == timing_type:
            return timing
    raise DatasheetError(f"no {timing_type} timing from {related}")


def _power(pin, related):
    for power in pin.get_groups("internal_power"):
        if str(power["related_pin"]).strip('"') == related:
            return power
    raise DatasheetError(f"no internal power from {related}")


def figures(cell, templates):
    """Area, D to Q delays, worst setup and hold, D capacitance, mean leakage and D to Q energy,
    at the kit's middle grid point and the second point of its constraint grid."""
    output = _pin(cell, "Q")
    data = _pin(cell, "D")
    arc = _timing(output, "D", "combinational")
    power = _power(output, "D")
    setup = _timing(data, "GATE", "setup_falling")
    hold = _timing(data, "GATE", "hold_falling")
    return {
        "area_um2": float(cell["area"]),
        "delay_rise_ps": _value(arc, "cell_rise", templates) * 1e3,
        "delay_fall_ps": _value(arc, "cell_fall", templates) * 1e3,
        "setup_ps": max(_value(setup, kind, templates) for kind in ("rise_constraint", "fall_constraint")) * 1e3,
        "hold_ps": max(_value(hold, kind, templates) for kind in ("rise_constraint", "fall_constraint")) * 1e3,
        "d_cap_ff": float(data["capacitance"]) * 1e3,
        "leakage_pw": float(cell["cell_leakage_power"]),
        "energy_fj": (_value(power, "rise_power", templates) + _value(power, "fall_power", templates)) * 1e3,
    }


ROWS = [
    ("area_um2", "Area (um2)", "{:.2f}"),
    ("delay_rise_ps", "D to Q delay, Q rising (ps)", "{:.0f}"),
    ("delay_fall_ps", "D to Q delay, Q falling (ps)", "{:.0f}"),
    ("setup_ps", "Setup of D (ps)", "{:.0f}"),
    ("hold_ps", "Hold of D (ps)", "{:.0f}"),
    ("d_cap_ff", "Input capacitance of D (fF)", "{:.2f}"),
    ("leakage_pw", "Leakage, mean of states (pW)", "{:.0f}"),
    ("energy_fj", "Rise plus fall energy, D to Q (fJ)", "{:.1f}"),
]


def table(project_dir, kit_lib_dir):
    columns = {}
    for corner, (ours, theirs) in CORNERS.items():
        columns[f"{CELL} {corner}"] = figures(*read_cell(Path(project_dir) / ours, CELL))
        columns[f"{KIT_CELL} {corner}"] = figures(*read_cell(Path(kit_lib_dir) / theirs, KIT_CELL))

    heads = ["Figure", *columns]
    body = [[label, *(form.format(column[key]) for column in columns.values())] for key, label, form in ROWS]
    widths = [max(len(line[number]) for line in [heads, *body]) for number in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join([*lines, rule])


def kit_libraries():
    try:
        return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib"
    except KitError as error:
        raise DatasheetError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.datasheet", description=__doc__)
    parser.add_argument("--lib", type=Path, default=REPO / "lib", help="folder of the project's libraries")
    args = parser.parse_args(argv)
    try:
        print(table(args.lib, kit_libraries()))
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
