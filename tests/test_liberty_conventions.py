"""The project's libraries against the kit's conventions"""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ugmora.kit import kit_dir

REPO = Path(__file__).resolve().parents[1]
PAIRS = [("ugmora_tt_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
         ("ugmora_ss_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib")]
UNITS = ("capacitive_load_unit", "current_unit", "leakage_power_unit", "time_unit", "voltage_unit",
         "pulling_resistance_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
TEMPLATES = ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4",
             "passive_POWER_7x1ds1")


def header(path):
    """The library group with its cells taken out, so that the kit's file parses quickly."""
    text = path.read_text()
    cut = text.index("  cell (")
    return parse_liberty(text[:cut] + "}\n")


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            found[str(group.args[0])] = {key: [str(value) for value in group.get_attributes(key)]
                                         for key in ("variable_1", "variable_2", "index_1", "index_2")}
    return found


@pytest.mark.parametrize("ours, kit", PAIRS)
def test_units_thresholds_and_grids_are_the_kits(ours, kit):
    print(f"conventions: {ours} against {kit}")
    project = header(REPO / "lib" / ours)
    reference = header(kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / kit)

    for key in UNITS:
        assert str(project[key]).replace(" ", "") == str(reference[key]).replace(" ", ""), key
    for key in THRESHOLDS:
        assert float(project[key]) == float(reference[key]), key
    for key in ("nom_voltage", "nom_temperature"):
        assert float(project[key]) == float(reference[key]), key

    theirs = templates(reference)
    mine = templates(project)
    for name in TEMPLATES:
        assert mine[name] == theirs[name], name
