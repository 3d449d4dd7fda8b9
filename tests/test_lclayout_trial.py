"""lclayout trial command"""

from pathlib import Path

import pytest

from ugmora.lclayout_trial import TrialError, convert, judge, lef_size

REPO = Path(__file__).resolve().parents[1]
LATCH = REPO / "cells" / "ugm_latbit_1" / "ugm_latbit_1.spice"


def test_convert_names_device_types():
    text, devices = convert(LATCH, "ugm_latbit_1")
    print(f"lclayout trial: {devices} transistors converted")
    assert devices == 10
    cards = [line for line in text.splitlines() if line.startswith("M")]
    assert len(cards) == 10
    assert all(card.split()[5] in ("nmos", "pmos") for card in cards)
    assert "MKN2 KN1 SN VVSS VSS nmos W=0.15u L=0.13u" in cards


@pytest.mark.parametrize("body, message", [
    ("R1 A B 1k\n", "not a transistor card"),
    ("XM1 A B C D nokit_nmos w=1u l=1u\n", "not a kit MOSFET"),
    ("XM1 A B C D sg13_lv_nmos w=1u l=0.13u ng=2\n", "more than one finger"),
])
def test_convert_refuses_garbled(tmp_path, body, message):
    print(f"lclayout trial: a card is refused ({message})")
    path = tmp_path / "bad.spice"
    path.write_text(f"* bad\n.subckt ugm_latbit_1 A B C D\n{body}.ends\n")
    with pytest.raises(TrialError, match=message):
        convert(path, "ugm_latbit_1")


def test_convert_refuses_a_missing_cell():
    print("lclayout trial: a schematic without the cell is refused")
    with pytest.raises(TrialError, match="no subcircuit"):
        convert(LATCH, "ugm_other_1")


def test_judge(tmp_path):
    gds, lef = tmp_path / "a.gds", tmp_path / "a.lef"
    gds.write_text("x")
    lef.write_text("SIZE 8.64 BY 3.78 ;\n")
    print("lclayout trial: a complete run passes, each fault fails")
    assert judge(0, (gds, lef), "routing done\n") == []
    assert judge(1, (gds, lef), "") == ["exit status 1"]
    assert judge(0, (gds, lef), "min area: UNSAT\n") == ["min area: UNSAT"]
    assert judge(0, (gds, tmp_path / "none.lef"), "") == ["no none.lef"]
    empty = tmp_path / "empty.gds"
    empty.write_text("")
    assert judge(0, (empty, lef), "") == ["no empty.gds"]


def test_lef_size(tmp_path):
    lef = tmp_path / "a.lef"
    lef.write_text("MACRO a\n  SIZE 8.64 BY 3.78 ;\nEND a\n")
    assert lef_size(lef) == (8.64, 3.78)
    lef.write_text("MACRO a\nEND a\n")
    with pytest.raises(TrialError, match="no SIZE"):
        lef_size(lef)
