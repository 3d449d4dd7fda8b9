"""Calibration of the characteriser on the kit's sg13g2_dlhq_1"""

import os
from pathlib import Path

import pytest

from ugmora.characterise import CharacteriseError, calibrate
from ugmora.characterise.calibrate import KINDS, Kind, collect, judge, kit_cell
from ugmora.characterise.grid import Grid

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "calibrate"

# figure kinds that cannot meet their band on the kit's schematic netlist (doc/latbit.rst, Calibration)
MISSES = {
    "GATE fall capacitance": "listed miss: the kit's GATE fall capacitance and the low end of its range "
                             "lie 25 to 30% below the charge of the pin up to its 50% point, and below "
                             "any other window of it",
    "input energy": "listed miss: the kit books D's edge energy nearly evenly on rise and fall, while "
                    "the supply gives most of it on the falling edge, and the kit's GATE energy is "
                    "14 to 57% above the schematic's, whose clock nets carry no wiring",
}


@pytest.fixture(scope="module")
def kit():
    print("calibrate: reading the kit's typical library")
    return kit_cell()


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    print("calibrate: characterising the kit latch on the calibration grid")
    jobs = min(4, os.cpu_count() or 1)
    return calibrate.compare(tmp_path_factory.mktemp("calibrate"), jobs)


@pytest.mark.parametrize("kind", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[name]))
    if name in MISSES else name for name in KINDS])
def test_kit_latch_within_band(measured, kind):
    verdict = judge(measured)[kind]
    print(f"calibrate: {kind}: median {verdict.median:+.4g}, worst {verdict.worst:+.4g} at "
          f"{verdict.worst_label}, band {verdict.kind.band:g}")
    assert verdict.passed


# planted figures: the kit's own or the measured ones, changed
def kit_against_itself(kit):
    cell, templates = kit
    return collect(cell, cell, templates, templates)


def planted(found, change):
    return {kind: change(kind, points, found) for kind, points in found.items()}


def scaled(factor):
    return lambda kind, points, found: [(label, kit_value, value * factor) for label, kit_value, value in points]


def swapped(first, second):
    """Each figure takes the value of its counterpart, with first and second exchanged in its label."""
    def change(kind, points, found):
        values = {label: value for entries in found.values() for label, _, value in entries}
        result = []
        for label, kit_value, value in points:
            other = label.replace(first, "\0").replace(second, first).replace("\0", second)
            result.append((label, kit_value, values.get(other, value)))
        return result
    return change


@pytest.fixture(scope="module", params=["kit", "measured"])
def source(request):
    """The figures that the planted changes start from."""
    if request.param == "kit":
        return "kit", kit_against_itself(request.getfixturevalue("kit"))
    return "measured", request.getfixturevalue("measured")


def test_kit_against_itself_passes(kit):
    verdicts = judge(kit_against_itself(kit))
    for name, verdict in verdicts.items():
        print(f"calibrate: {name}: {verdict.count} points")
        assert verdict.passed and verdict.worst == 0


def judged(source, change, kind):
    """The verdict of a kind after a planted change; a kind that misses already cannot show a catch."""
    origin, found = source
    if not judge(found)[kind].passed:
        pytest.xfail(f"listed miss: {kind} misses on the {origin} figures already, so a planted change shows nothing")
    return judge(planted(found, change))[kind]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("kind", list(KINDS))
def test_factor_of_two_fails(source, kind, factor):
    print(f"calibrate: {source[0]} {kind} scaled by {factor}")
    assert not judged(source, scaled(factor), kind).passed


RISE_FALL = ["delay", "transition", "setup", "hold", "capacitance", "GATE fall capacitance", "arc energy",
             "input energy"]

# planted cases that a kind cannot tell apart (doc/latbit.rst, Calibration)
NOT_SEPARABLE = {
    ("measured", "capacitance"): "listed miss: the kit's D rise and fall capacitances differ by 3%, and the "
                                 "schematic's GATE rise and fall are equal, so a swap stays inside the band",
}


@pytest.mark.parametrize("kind", RISE_FALL)
def test_swapped_rise_and_fall_fails(source, kind):
    print(f"calibrate: {source[0]} {kind} with rise and fall exchanged")
    verdict = judged(source, swapped("rise", "fall"), kind)
    print(f"calibrate: worst {verdict.worst:+.4g} at {verdict.worst_label}")
    if (source[0], kind) in NOT_SEPARABLE:
        assert verdict.passed, "caught although listed as not separable: drop it from NOT_SEPARABLE"
        pytest.xfail(NOT_SEPARABLE[(source[0], kind)])
    assert not verdict.passed


@pytest.mark.parametrize("kind, first, second", [
    ("setup", "setup", "hold"), ("hold", "setup", "hold"),
    ("delay", "D to Q", "GATE to Q"), ("arc energy", "D to Q", "GATE to Q"),
    ("input energy", "D ", "GATE "), ("capacitance", "D ", "GATE "),
])
def test_swapped_edge_fails(source, kind, first, second):
    print(f"calibrate: {source[0]} {kind} with {first.strip()} and {second.strip()} exchanged")
    assert not judged(source, swapped(first, second), kind).passed


# the judge
def test_worst_is_the_greatest_in_either_order():
    for order in ((("a", 1.0, 1.05), ("b", 1.0, 0.92)), (("b", 1.0, 0.92), ("a", 1.0, 1.05))):
        found = {name: list(order) for name in KINDS}
        verdict = judge(found)["delay"]
        assert verdict.worst == pytest.approx(-0.08) and verdict.worst_label == "b"


@pytest.mark.parametrize("name", list(KINDS))
@pytest.mark.parametrize("sign", [1, -1])
def test_band_edge(name, sign):
    kind = KINDS[name]

    def verdict(error):
        value = 1.0 * (1 + error) if kind.relative else 1.0 + error
        found = {other: [("x", 1.0, 1.0)] for other in KINDS}
        found[name] = [("x", 1.0, value)]
        return judge(found)[name]

    print(f"calibrate: {name} just inside and just past its band of {kind.band:g}")
    assert verdict(sign * kind.band * 0.99).passed
    assert not verdict(sign * kind.band * 1.01).passed


def test_kind_without_figures_fails():
    found = {name: [("x", 1.0, 1.0)] for name in KINDS}
    found["setup"] = []
    with pytest.raises(CharacteriseError, match="no setup figure"):
        judge(found)


def test_relative_error_of_a_zero_fails():
    with pytest.raises(CharacteriseError, match="the kit's figure is 0"):
        calibrate.error(Kind("delay", 0.1, True), 0.0, 1.0)


def test_point_missing_from_the_kit_fails():
    with pytest.raises(CharacteriseError, match="has no point"):
        calibrate._point({(0.0186, 0.001): 1.0}, (0.5, 0.001))


@pytest.mark.parametrize("case, message", [
    ("absent.lib", "no such Liberty file"),
    ("garbled.lib", "not a Liberty file"),
    ("other_cell.lib", "has no cell sg13g2_dlhq_1"),
])
def test_bad_kit_library_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        kit_cell(CASES / case)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="no ihp-sg13g2 folder"):
        calibrate.kit_target(tmp_path / "run")


# the push-out share sweep
def test_share_sweep_on_two_slews(tmp_path):
    print("calibrate: setup of the kit latch against its tables for two shares, on two slews")
    grid = Grid(constraint_slews=(0.0186, 2.5074))
    errors = calibrate.sweep_shares((0.1, calibrate.latch.PUSH_OUT), tmp_path, 4, grid)
    print(calibrate.share_report(errors))
    assert all(len(values) == 8 for values in errors.values())

    # the slow enable with fast data is where the push-out binds: the kit's 138 ps
    slow_gate = {share: values[("rise", 0.0186, 2.5074)] for share, values in errors.items()}
    assert slow_gate[0.1] > 0.1
    assert abs(slow_gate[calibrate.latch.PUSH_OUT]) < 0.03


@pytest.mark.parametrize("order", [(0.004, -0.009), (-0.009, 0.004)])
def test_share_report_takes_the_worst_in_either_order(order):
    text = calibrate.share_report({0.27: dict(enumerate(order))})
    assert "-9" in text.splitlines()[3]


def test_share_report_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no setup error"):
        calibrate.share_report({0.27: {}})


def test_no_workers_fails(capsys):
    assert calibrate.main(["--jobs", "0"]) == 1
    assert "--jobs must be at least 1" in capsys.readouterr().err


def test_leakage_state_without_a_pin_fails():
    from liberty.types import Attribute, EscapedString, Group
    cell = Group("cell", ["nokit_latch_1"])
    state = Group("leakage_power", [])
    state.attributes += [Attribute("value", 1.0), Attribute("when", EscapedString("!D & GATE"))]
    cell.groups.append(state)
    with pytest.raises(CharacteriseError, match="does not name D, GATE and Q"):
        calibrate._leakage_states(cell)
