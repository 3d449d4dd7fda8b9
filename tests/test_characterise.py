"""Characteriser tests"""

import re
from pathlib import Path

import pytest

from ugmora.characterise import CharacteriseError, latch
from ugmora.characterise.cells import area_um2, least, worst
from ugmora.characterise.grid import Grid, ramp_ns
from ugmora.characterise.netlist import check_netlist
from ugmora.characterise.spice import Corner, load_corners, model_lines, ngspice, read_figures, run_deck

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "characterise"
EXTRACTED = REPO / "build" / "extracted" / "ugm_latbit_1.spice"
TT = Corner("tt", "tt", 1.2, 25)


# one point of each table, so that a bench runs in a second
ONE = Grid((0.0966,), (0.0234,), (0.0186,))


# netlists
@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no extracted netlist"),
    ("garbled.spice", "has no .ends"),
    ("wrong_ports.spice", "ports D GATE_N GATE Q VVSS VDD VSS, expected D GATE GATE_N Q VVSS VDD VSS"),
    ("unknown_device.spice", "unknown device line"),
    ("no_devices.spice", "has no devices"),
])
def test_bad_netlist_fails(case, message):
    print(f"characterise: netlist case {case}")
    with pytest.raises(CharacteriseError, match=message):
        check_netlist(CASES / case, latch.CELL, latch.PORTS)


def test_extracted_netlist_is_read():
    print("characterise: the extracted latch netlist")
    assert check_netlist(EXTRACTED, latch.CELL, latch.PORTS) == EXTRACTED


# corners
@pytest.mark.parametrize("case, message", [
    ("absent.toml", "no corner file"),
    ("corners_garbled.toml", "not valid TOML"),
    ("corners_missing_key.toml", "needs name, process, vdd and temp"),
    ("corners_none.toml", "names no"),
])
def test_bad_corner_file_fails(case, message):
    print(f"characterise: corner case {case}")
    with pytest.raises(CharacteriseError, match=message):
        load_corners(CASES / case)


def test_specification_corners():
    corners = load_corners()
    assert corners["tt"] == TT
    assert corners["ss"] == Corner("ss", "ss", 1.08, 125)
    assert [corner.library for corner in corners.values()] == ["ugmora_tt_1p20V_25C", "ugmora_ss_1p08V_125C"]


def test_missing_model_corner_fails():
    print("characterise: a process with no model section")
    with pytest.raises(CharacteriseError, match="has no corner section mos_zz"):
        model_lines(Corner("zz", "zz", 1.2, 25))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="no ihp-sg13g2 folder"):
        model_lines(TT)


# ngspice runs
def test_failing_simulation_fails(tmp_path):
    print("characterise: a deck that instantiates a cell with no definition")
    deck = "\n".join(["failing deck", *model_lines(TT), "X1 a b nokit_cell", "V1 a 0 1",
                      ".control", "op", 'echo "ugm: x = 1"', ".endc", ".end", ""])
    with pytest.raises(CharacteriseError, match="ngspice"):
        run_deck(deck, tmp_path, ["x"])


def test_no_crossing_fails(tmp_path):
    print("characterise: D to Q with the latch held closed")
    deck, keys = latch.d_to_q(TT, latch.own(EXTRACTED), ONE)
    text = deck.text().replace("VG GATE 0 {vdd}", "VG GATE 0 0").replace("VGN GATE_N 0 0", "VGN GATE_N 0 {vdd}")
    assert text != deck.text()
    with pytest.raises(CharacteriseError, match="out of interval|no figure"):
        run_deck(text, tmp_path, keys)


def test_one_delay_point(tmp_path):
    print("characterise: D to Q at one point")
    deck, keys = latch.d_to_q(TT, latch.own(EXTRACTED), ONE)
    figures = run_deck(deck.text(), tmp_path, keys)
    assert 10e-12 < figures["dq_0_0_delay_rise"] < 1e-9
    assert 10e-12 < figures["dq_0_0_slew_fall"] < 1e-9


def test_unbracketed_search_fails(monkeypatch, tmp_path):
    print("characterise: a setup search whose window is too narrow to hold the answer")
    monkeypatch.setattr(latch, "WINDOW", 1e-12)
    monkeypatch.setattr(latch, "EARLY", -0.5e-9)
    deck, keys = latch.constraint(TT, latch.own(EXTRACTED), "setup_rise", ONE)
    with pytest.raises(CharacteriseError, match="no figure for setup_rise_0_0"):
        run_deck(deck.text(), tmp_path, keys)


def _single_runs(deck, offsets, folder):
    """Q's end level and its 50% crossing after single runs of a constraint deck at fixed offsets."""
    head, control = deck.text().split(".control\n")
    setup = control.split("set low")[0]
    lines = control.splitlines()
    tran = next(line for line in lines if line.startswith("tran "))
    find = next(line for line in lines if line.startswith("meas tran qend"))
    cross = next(line for line in lines if line.startswith("meas tran qcross"))
    results = []
    for number, offset in enumerate(offsets):
        text = (head + ".control\n" + setup + f"alterparam offset = {-offset}\nreset\n{tran}\n{find}\n{cross}\n"
                + 'echo "ugm: qend = $&qend"\necho "ugm: qcross = $&qcross"\n.endc\n.end\n')
        figures = run_deck(text, folder / f"at_{number}", ["qend", "qcross"])
        results.append((figures["qend"], figures["qcross"]))
    return results


def test_search_finds_a_setup_just_past_the_failing_one(tmp_path):
    print("characterise: setup at one point, then single runs with early data, at it and two steps short of it")
    deck, keys = latch.constraint(TT, latch.own(EXTRACTED), "setup_rise", ONE)
    least = run_deck(deck.text(), tmp_path / "search", keys)["setup_rise_0_0"]
    ramp = ramp_ns(ONE.constraint_slews[0]) * 1e-9
    early = ramp + latch.EARLY
    step = (early + latch.WINDOW) / 2 ** latch.STEPS
    assert 0 < least < 1e-9
    assert latch.constraint_value(least) > least

    # D's 50% point is the closing time less the offset
    closing = float(next(line.split("=")[1] for line in deck.text().splitlines() if line.startswith("alterparam tc")))
    runs = _single_runs(deck, (early, least, least - 2 * step), tmp_path)
    delays = [cross - (closing - offset) for (_, cross), offset in zip(runs, (early, least, least - 2 * step))]
    for (qend, _), delay, offset in zip(runs, delays, (early, least, least - 2 * step)):
        print(f"characterise: setup {offset * 1e12:.1f} ps leaves Q at {qend:.3f} V, D to Q {delay * 1e12:.1f} ps")
    assert all(qend > TT.vdd / 2 for qend, _ in runs[:2])
    assert delays[1] <= delays[0] * (1 + latch.PUSH_OUT)
    short_qend, _ = runs[2]
    assert short_qend < TT.vdd / 2 or delays[2] > delays[0] * (1 + latch.PUSH_OUT)


def test_push_out_lengthens_setup_under_a_slow_enable(tmp_path):
    print("characterise: setup under a slow GATE with the push-out rule and with capture alone")
    grid = Grid((0.0966,), (0.0234,), (0.0186, 2.5074))
    setups = {}
    for share in (latch.PUSH_OUT, 100.0):
        deck, keys = latch.constraint(TT, latch.own(EXTRACTED), "setup_rise", grid, push_out=share)
        setups[share] = run_deck(deck.text(), tmp_path / f"share_{share}", keys)["setup_rise_0_1"]
        print(f"characterise: push-out share {share}: setup {setups[share] * 1e12:.0f} ps")
    assert setups[latch.PUSH_OUT] > setups[100.0] + 100e-12


def test_unparsed_line_fails(tmp_path):
    deck = "\n".join(["unparsed line", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      'echo "ugm: x = 1 2"', ".endc", ".end", ""])
    with pytest.raises(CharacteriseError, match="unparsed line"):
        run_deck(deck, tmp_path, ["x"])


def test_text_figure_fails(tmp_path):
    deck = "\n".join(["text figure", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      'echo "ugm: x = high"', ".endc", ".end", ""])
    with pytest.raises(CharacteriseError, match="not a number"):
        run_deck(deck, tmp_path, ["x"])


def test_missing_figure_fails(tmp_path):
    deck = "\n".join(["missing figure", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      'echo "ugm: x = 1"', ".endc", ".end", ""])
    with pytest.raises(CharacteriseError, match="no figure for y"):
        run_deck(deck, tmp_path, ["x", "y"])


@pytest.mark.parametrize("printed", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "simulation(s) aborted",
    "Undefined parameter [wn]",
    "Warning: no such vector v(x1.nokit)",
    "Mismatch: 0 formal but 1 actual params.",
    "Fatal error in ngspice",
])
def test_error_lines_fail(tmp_path, printed):
    print(f"characterise: ngspice printed '{printed}'")
    deck = "\n".join(["error line", "V1 a 0 1", "R1 a 0 1k", ".control", "op", f'echo "{printed}"',
                      'echo "ugm: x = 1"', ".endc", ".end", ""])
    with pytest.raises(CharacteriseError, match="reported an error"):
        ngspice(deck, tmp_path)


def test_measure_that_may_fail(tmp_path):
    print("characterise: a failed measure named in may_fail leaves its figure out; another fails the run")
    control = ["tran 10p 2n", "meas tran late when v(a)=0.5 rise=1", "meas tran early when v(a)=0.5 fall=1",
               'echo "ugm: late = $&late"', 'echo "ugm: early = $&early"']
    deck = "\n".join(["may fail", "V1 a 0 PWL(0 1 1n 0)", "R1 a 0 1k", ".control", *control, ".endc", ".end", ""])
    log = ngspice(deck, tmp_path / "listed", may_fail=("late",))
    assert read_figures(log, ["early"], "listed")["early"] == pytest.approx(0.5e-9, rel=0.01)
    with pytest.raises(CharacteriseError, match="no figure for late"):
        read_figures(log, ["early", "late"], "listed")
    with pytest.raises(CharacteriseError, match="reported an error.*late"):
        ngspice(deck, tmp_path / "unlisted")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on the path"):
        run_deck("title\n.end\n", tmp_path, [])


# picks and layout
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_is_the_greatest_in_either_order(values):
    assert worst(values) == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no values"):
        worst([])


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_least_is_the_smallest_in_either_order(values):
    assert least(values) == 1.0


def test_least_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no values"):
        least([])


def test_constraint_margin_is_toward_the_safe_side():
    assert latch.constraint_value(-100e-12) == pytest.approx(-100e-12 + 2e-12 + 2e-12)
    assert latch.constraint_value(100e-12) == pytest.approx(100e-12 + 2e-12 + 2e-12)


def test_area_needs_a_layout(tmp_path):
    with pytest.raises(CharacteriseError, match="no layout"):
        area_um2(tmp_path / "absent.gds", latch.CELL)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(CharacteriseError, match="cannot read"):
        area_um2(garbled, latch.CELL)


# command line
def test_unknown_corner_fails(capsys):
    from ugmora.characterise.__main__ import main
    assert main(["--corner", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


def test_no_workers_fails(capsys):
    from ugmora.characterise.__main__ import main
    assert main(["--jobs", "0"]) == 1
    assert "--jobs must be at least 1" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, capsys):
    from ugmora.characterise.__main__ import main
    assert main(["--extracted", str(tmp_path), "--out", str(tmp_path / "lib")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# pulse width
def test_pulse_width_is_at_least_the_ramp(tmp_path):
    print("characterise: enable pulse width at the fastest and slowest slew")
    grid = Grid((0.0966,), (0.0234,), (0.0186, 2.5074))
    deck, keys = latch.pulse_width(TT, latch.own(EXTRACTED), grid)
    figures = run_deck(deck.text(), tmp_path, keys)
    for level in latch.PULSE_LEVELS:
        fast, slow = (latch.pulse_value(figures[f"pulse_{level}_{i}"], slew) for i, slew in enumerate(grid.constraint_slews))
        print(f"characterise: {level}: {fast * 1e12:.1f} ps at 18.6 ps, {slow * 1e12:.0f} ps at 2.5074 ns")
        # a slow pulse that reaches the rail writes already, so its width is the ramp, slew / 0.6
        assert slow == pytest.approx(2.5074e-9 / 0.6, rel=1e-6)
        assert ramp_ns(0.0186) * 1e-9 < fast < 0.2e-9
    assert max(figures[f"pulse_{level}_0"] for level in latch.PULSE_LEVELS) > 0


def test_unbracketed_pulse_search_fails(monkeypatch, tmp_path):
    print("characterise: a pulse search whose widest pulse is too narrow to write")
    monkeypatch.setattr(latch, "PULSE_WINDOW", 1e-15)
    deck, keys = latch.pulse_width(TT, latch.own(EXTRACTED), Grid((0.0966,), (0.0234,), (0.0186,)))
    with pytest.raises(CharacteriseError, match="no figure for pulse_write_one_0"):
        run_deck(deck.text(), tmp_path, keys)


# Q's load limit from the sizing loop
def test_q_load_limit_from_the_resolved_set(tmp_path):
    from ugmora.characterise.__main__ import RESOLVED, q_max_capacitance
    limit = q_max_capacitance()
    print(f"characterise: Q's max_capacitance {limit} pF from {RESOLVED.name}")
    assert 0.001 < limit < 0.3
    print("characterise: a footer set with no [sized] table, and none at all")
    plain = tmp_path / "plain.toml"
    plain.write_text(RESOLVED.read_text().split("[sized]")[0])
    with pytest.raises(CharacteriseError, match="has no \\[sized\\] table"):
        q_max_capacitance(plain)
    with pytest.raises(CharacteriseError, match="no such parameter file"):
        q_max_capacitance(tmp_path / "absent.toml")


@pytest.mark.parametrize("limit", [0.001, 0.0005, 0.30001])
def test_q_load_limit_outside_the_grid_fails(limit):
    from ugmora.characterise.cells import latch_cell
    print(f"characterise: Q's load limit {limit} pF against the grid's 0.001 to 0.3 pF")
    with pytest.raises(CharacteriseError, match="is not above the grid's least load"):
        latch_cell({latch.leakage_key(state): 1e-12 for state in latch.LEAKAGE_STATES},
                   load_corners()["tt"], 16.33, q_max_capacitance=limit)


def test_q_load_limit_in_the_committed_libraries():
    from ugmora.characterise.__main__ import q_max_capacitance
    limit = q_max_capacitance()
    for path in sorted((REPO / "lib").glob("ugmora_*.lib")):
        text = path.read_text()
        start = text.index("cell (ugm_latbit_1)")
        q = text.index("pin (Q)", start)
        found = re.search(r"max_capacitance : ([\d.e-]+);", text[q:q + 400])
        print(f"characterise: {path.name}: Q max_capacitance {found.group(1)} pF")
        assert float(found.group(1)) == pytest.approx(limit)
