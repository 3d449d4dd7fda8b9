"""Datasheet table tests"""

import re
from pathlib import Path

import pytest

from ugmora import datasheet, verilog
from ugmora.datasheet import DatasheetError, figures, read_cell, table

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "datasheet"
TYPICAL = REPO / "lib" / "ugmora_tt_1p20V_25C.lib"


def test_page_matches_the_libraries():
    print("datasheet: doc/latbit.rst against python -m ugmora.datasheet")
    page = (REPO / "doc" / "latbit.rst").read_text()
    match = re.search(r"\.\. datasheet-table-start\n\n(.*?)\n\n\.\. datasheet-table-end", page, re.S)
    assert match, "doc/latbit.rst has no datasheet table"
    assert match.group(1) == table(REPO / "lib", datasheet.kit_libraries())


def test_missing_library_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no library"):
        read_cell(tmp_path / "absent.lib", datasheet.CELL)


def test_garbled_library_fails():
    with pytest.raises(DatasheetError, match="cannot read"):
        read_cell(CASES / "garbled.lib", datasheet.CELL)


def test_missing_cell_fails():
    with pytest.raises(DatasheetError, match="has no cell nokit_latch"):
        read_cell(TYPICAL, "nokit_latch")


def test_missing_point_fails(monkeypatch):
    monkeypatch.setitem(verilog.POINT, "input_net_transition", 0.3)
    with pytest.raises(DatasheetError, match="has no point at 0.3"):
        figures(*read_cell(TYPICAL, datasheet.CELL))


@pytest.mark.parametrize("rise, fall", [(0.1, 0.2), (0.2, 0.1)])
def test_setup_is_the_larger_constraint_in_either_order(rise, fall):
    print(f"datasheet: setup tables of {rise} and {fall} ns")
    cell, templates = read_cell(TYPICAL, datasheet.CELL)
    data = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "D")
    setup = next(timing for timing in data.get_groups("timing") if timing["timing_type"] == "setup_falling")
    for kind, value in (("rise_constraint", rise), ("fall_constraint", fall)):
        group = setup.get_group(kind)
        group.set_array("values", group.get_array("values") * 0 + value)
    assert figures(cell, templates)["setup_ps"] == pytest.approx(200)
