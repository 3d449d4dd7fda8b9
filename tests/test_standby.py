"""Standby check tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ugmora.kit import kit_dir
from ugmora.standby import (ACTIVE, DEEP_SLEEP, DROWSY, STATES, X, State, StandbyError, check_modes,
                            check_standby, evaluate, parse_expression, read_cells, read_netlist)

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "standby"
PROJECT_LIBERTY = REPO / "lib" / "ugmora_tt_1p20V_25C.lib"

# expression, pin levels, expected level
LEVELS = [
    ("A & B", {"A": 0, "B": X}, 0),
    ("A & B", {"A": X, "B": 0}, 0),
    ("A & B", {"A": 1, "B": X}, X),
    ("A | B", {"A": 1, "B": X}, 1),
    ("A | B", {"A": X, "B": 1}, 1),
    ("A + B", {"A": 0, "B": X}, X),
    ("A ^ B", {"A": X, "B": 1}, X),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("!A", {"A": X}, X),
    ("!(A)", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("(A * B)'", {"A": 1, "B": 1}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("!((A1*A2)+(B1*B2)+C1)", {"A1": 1, "A2": X, "B1": 0, "B2": X, "C1": 0}, X),
    ("!((A1*A2)+(B1*B2)+C1)", {"A1": 0, "A2": X, "B1": X, "B2": 0, "C1": 0}, 1),
    ("((A) | ((B & (C))))'", {"A": 0, "B": 1, "C": 1}, 0),
    ("(!S*A0)+(S*A1)", {"S": X, "A0": 1, "A1": 1}, X),
    ("1", {}, 1),
    ("0 | A", {"A": 0}, 0),
]

# expression, part of the message
GARBLED = [
    ("A & (B", "expected )"),
    ("A +", "expected an operand"),
    ("A ? B", "unexpected '?'"),
    ("2 & A", "unexpected '2'"),
    ("A B)", "unexpected ')'"),
    ("", "empty function"),
]

# case, failure
FAULTS = [
    ("q_inverter", "bit_w1_b0: Q net q_0[1] feeds sg13g2_inv_1 _30_ pin A, not a read stage"),
    ("q_port", "bit_w0_b1: Q net q_1[0] reaches block port QMON"),
    ("read_select_no_sleep", "read_w1_b0: input B (net rsel[1]) is X in drowsy, not 0"),
    ("gate_no_sleep", "bit_w1_b0: GATE (net gate[1]) is X in drowsy, not 0"),
    ("gate_n_unknown", "bit_w0_b0: GATE_N (net gate_n[0]) is X in drowsy, not 1"),
    ("d_not_forced", "bit_w0_b1: D (net d[1]) is X in deep sleep, not 1"),
    ("three_state_select", "read_w0_b0: input B (net rsel[0]) is X in drowsy, not 0"),
    ("gate_high_in_drowsy", "bit_w0_b0: GATE (net gate[0]) is 1 in drowsy, not 0"),
    ("gate_low_in_deep_sleep", "bit_w0_b0: GATE (net gate[0]) is 0 in deep sleep, not 1"),
    ("gate_n_low_in_deep_sleep", "bit_w0_b0: GATE_N (net gate_n[0]) is 0 in deep sleep, not 1"),
    ("d_not_held_in_change", "bit_w0_b0: D (net d[0]) is X in drowsy to deep sleep and back, not 1"),
    ("empty", "ugm_latch_array: no ugm_latbit_1 instance, so nothing was checked"),
    ("footer_sleep_tied", "footer_0: SLEEP (net 1'b0) is 0 with SLEEP = 1, not 1"),
    ("footer_drowsy_clk", "footer_0: DROWSY (net CLK) is X with DROWSY = 0, not 0"),
    ("vvss_to_gate", "footer_0: VVSS net vvss_0 reaches sg13g2_inv_1 _40_ pin A, not only bit cells"),
    ("two_footers", "footer_0: VVSS net vvss_0 joins more than one footer"),
    ("vvss_no_footer", "bit_w0_b0: VVSS net vvss_0 has no footer"),
    ("no_footer", "ugm_latch_array: no ugm_tmfooter_hv_1 instance, so no footer was checked"),
    ("awake_from_drowsy", "bit_w0_b0: GATE (net gate[0]) is X in active, CLK high, not 0"),
    ("gate_n_without_clock", "bit_w0_b0: GATE_N (net gate_n[0]) is X in active, CLK high, not 1"),
    ("awake_hazard", "bit_w0_b0: GATE (net gate[0]) is X in active to drowsy and back, CLK high, not 0"),
]

# Word lines that follow SLEEP alone also open as SLEEP rises into drowsy, so that case gives the
# hazard case's message as well.
SHARED = {("gate_high_in_drowsy", "awake_hazard")}

# case, the states it fails in; the word-line faults of active mode and of the SLEEP changes
FAILING_STATES = [
    ("gate_high_in_drowsy", {"drowsy", "active to drowsy and back, CLK high"}),
    ("awake_from_drowsy", {"active, CLK high"}),
    ("gate_n_without_clock", {"active, CLK high", "active to drowsy and back, CLK high",
                              "active to deep sleep and back, CLK high"}),
    ("awake_hazard", {"active to drowsy and back, CLK high"}),
]

# case, part of the error
BROKEN = [
    ("garbled", "garbled.v:94: expected a net name, found '~'"),
    ("unknown_cell", "unknown_cell.v:89: instance read_w1_b1 is a sg13g2_nand2_9, "
                     "which no Liberty file has"),
    ("absent", "absent.v: no such netlist"),
    ("q_short", "net q_0[0] has more than one driver: ugm_latbit_1 bit_w0_b0 pin Q, "
                "sg13g2_inv_1 _30_ pin Y"),
]


def kit_liberty():
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def cells():
    print(f"standby: reading {kit_liberty().name} and {PROJECT_LIBERTY.name}")
    return read_cells([kit_liberty(), PROJECT_LIBERTY])


def check_case(case, cells):
    return check_modes(read_netlist(CASES / f"{case}.v"), cells)


# three-valued expressions
@pytest.mark.parametrize("expression, levels, expected", LEVELS)
def test_expression_levels(expression, levels, expected):
    print(f"standby: {expression} with {levels}")
    assert evaluate(parse_expression(expression), levels) == expected


@pytest.mark.parametrize("expression, message", GARBLED)
def test_garbled_expression_fails(expression, message):
    print(f"standby: garbled expression {expression!r}")
    with pytest.raises(StandbyError, match=re.escape(message)):
        parse_expression(expression)


# Liberty cells
def test_liberty_cells(cells):
    print("standby: tie cells, the latch and the footer as the Liberty gives them")
    high = cells["sg13g2_tiehi"].functions["L_HI"]
    low = cells["sg13g2_tielo"].functions["L_LO"]
    assert (evaluate(high, {}), evaluate(low, {})) == (1, 0)
    assert cells["ugm_latbit_1"].sequential
    assert cells["sg13g2_dfrbpq_1"].sequential
    assert cells["ugm_tmfooter_hv_1"].functions == {}
    assert cells["ugm_tmfooter_hv_1"].directions["VVSS"] == "inout"
    assert "Z" in cells["sg13g2_ebufn_2"].three_states


def test_missing_liberty_fails():
    print("standby: a Liberty file that is not there")
    with pytest.raises(StandbyError, match="no such Liberty file"):
        read_cells([CASES / "absent.lib"])


# netlist reader
def test_netlist_reader():
    print("standby: ports, escaped names, constants and open pins of the passing case")
    netlist = read_netlist(CASES / "pass.v")
    assert netlist.module == "ugm_latch_array"
    assert netlist.ports["DIN[1]"] == "input"
    assert netlist.ports["DOUT[0]"] == "output"
    assert len(netlist.ports) == 10
    instances = {instance.name: instance for instance in netlist.instances}
    assert instances["wa_q$_DFF_P_"].pins["Q_N"] is None
    assert instances["wa_q$_DFF_P_"].pins["RESET_B"] == "1'b1"
    assert instances["din_q[0]$_DFF_P_"].pins["RESET_B"] == "1'b1"
    assert instances["bit_w0_b0"].pins == {"D": "d[0]", "GATE": "gate[0]", "GATE_N": "gate_n[0]",
                                           "Q": "q_0[0]", "VVSS": "vvss_0"}
    assert [(left, right) for left, right, _ in netlist.assigns] == [("DOUT[1]", "dout_1")]


@pytest.mark.parametrize("case, message", BROKEN)
def test_unreadable_netlist_fails(case, message, cells):
    print(f"standby: unreadable case {case}")
    with pytest.raises(StandbyError) as error:
        check_case(case, cells)
    assert message in str(error.value)


# the check
def test_passing_netlist(cells):
    print("standby: the passing 2 by 2 array")
    result = check_case("pass", cells)
    assert result.failures == []
    assert (result.bit_cells, result.read_stages) == (4, 4)


@pytest.mark.parametrize("case, failure", FAULTS, ids=[case for case, _ in FAULTS])
def test_fault_fails(case, failure, cells):
    print(f"standby: fault case {case}")
    result = check_case(case, cells)
    assert not result.passed
    assert failure in result.failures, result.failures

    # check that no other fault case gives this message
    for other, other_failure in FAULTS:
        if other != case and (case, other) not in SHARED:
            assert other_failure not in result.failures


def test_fixed_input_must_be_a_port(cells):
    print("standby: a fixed input that the block does not have")
    with pytest.raises(StandbyError, match="SLEEP_N is not an input port of ugm_latch_array"):
        check_standby(read_netlist(CASES / "pass.v"), cells, State("sleep", {"SLEEP_N": 1}))


def test_fixed_input_must_be_a_level(cells):
    print("standby: an input fixed at a level that is not 0, 1 or X")
    with pytest.raises(StandbyError, match="SLEEP is fixed at 'Z', not 0, 1 or X"):
        check_standby(read_netlist(CASES / "pass.v"), cells, State("sleep", {"SLEEP": "Z"}))


# modes and mode changes
def test_states_follow_the_mode_order():
    print("standby: the modes and changes that are checked, and their levels")
    table = {state.name: (state.fixed(), state.bit_levels, state.selects_low) for state in STATES}
    assert table == {
        "drowsy": ({"SLEEP": 1, "DROWSY": 1}, {"GATE": 0, "GATE_N": 1, "D": 1}, True),
        "deep sleep": ({"SLEEP": 1, "DROWSY": 0}, {"GATE": 1, "GATE_N": 1, "D": 1}, True),
        "drowsy to deep sleep and back": ({"SLEEP": 1, "DROWSY": X}, {"GATE_N": 1, "D": 1}, True),
        "active, CLK high": ({"SLEEP": 0, "DROWSY": X, "CLK": 1}, {"GATE": 0, "GATE_N": 1}, False),
        "active to drowsy and back, CLK high": ({"SLEEP": X, "DROWSY": 1, "CLK": 1},
                                                {"GATE": 0, "GATE_N": 1}, False),
        "active to deep sleep and back, CLK high": ({"SLEEP": X, "DROWSY": 0, "CLK": 1}, {"GATE_N": 1}, False),
        "active to drowsy and back": ({"SLEEP": X, "DROWSY": 1}, {}, False),
        "active to deep sleep and back": ({"SLEEP": X, "DROWSY": 0}, {}, False),
    }


def test_each_state_is_reported(cells):
    print("standby: the passing case reports each mode and change as it is checked")
    lines = []
    result = check_modes(read_netlist(CASES / "pass.v"), cells, report=lines.append)
    assert result.passed
    assert lines == [f"standby: {state.name}: {state.describe()}, every other input and state X"
                     for state in STATES]
    assert "standby: active, CLK high: SLEEP = 0, DROWSY = X, CLK = 1, every other input and state X" in lines


@pytest.mark.parametrize("case, state, failure", [
    ("gate_high_in_drowsy", DROWSY, "bit_w0_b0: GATE (net gate[0]) is 1 in drowsy, not 0"),
    ("gate_low_in_deep_sleep", DEEP_SLEEP, "bit_w0_b0: GATE (net gate[0]) is 0 in deep sleep, not 1"),
])
def test_gate_level_fails_in_its_mode_alone(case, state, failure, cells):
    print(f"standby: {case} fails in {state.name} and passes the other standby mode")
    netlist = read_netlist(CASES / f"{case}.v")
    other = DEEP_SLEEP if state is DROWSY else DROWSY
    assert failure in check_standby(netlist, cells, state).failures
    assert check_standby(netlist, cells, other).failures == []


def test_gate_may_be_unknown_only_as_drowsy_falls(cells):
    print("standby: GATE is X in the change from drowsy to deep sleep and known in both modes")
    netlist = read_netlist(CASES / "pass.v")
    change = STATES[2]
    assert change.inputs == {"SLEEP": 1, "DROWSY": X}
    for state in STATES:
        assert check_standby(netlist, cells, state).failures == [], state.name
    strict = State("GATE checked as DROWSY falls", change.inputs, {"GATE": 0}, True)
    assert check_standby(netlist, cells, strict).failures[0] == (
        "bit_w0_b0: GATE (net gate[0]) is X in GATE checked as DROWSY falls, not 0")


@pytest.mark.parametrize("case, failing", FAILING_STATES, ids=[case for case, _ in FAILING_STATES])
def test_word_line_fault_fails_in_its_states_alone(case, failing, cells):
    print(f"standby: {case} fails in {', '.join(sorted(failing))} and passes every other state")
    netlist = read_netlist(CASES / f"{case}.v")
    found = {state.name for state in STATES if check_standby(netlist, cells, state).failures}
    assert found == failing


def test_gate_may_be_unknown_as_sleep_rises_into_deep_sleep(cells):
    print("standby: GATE is X as SLEEP changes with DROWSY low and CLK high, and GATE_N is 1")
    netlist = read_netlist(CASES / "pass.v")
    change = next(state for state in STATES if state.name == "active to deep sleep and back, CLK high")
    assert change.bit_levels == {"GATE_N": 1}
    strict = State("GATE checked as SLEEP changes", change.inputs, {"GATE": 0}, clock=1)
    assert check_standby(netlist, cells, strict).failures[0] == (
        "bit_w0_b0: GATE (net gate[0]) is X in GATE checked as SLEEP changes, not 0")


def test_word_lines_need_the_clock_high_in_active_mode(cells):
    print("standby: the passing case with CLK left X in active mode fails on GATE and GATE_N")
    netlist = read_netlist(CASES / "pass.v")
    unclocked = State("active, CLK unknown", ACTIVE.inputs, ACTIVE.bit_levels)
    failures = check_standby(netlist, cells, unclocked).failures
    assert "bit_w0_b0: GATE (net gate[0]) is X in active, CLK unknown, not 0" in failures
    assert "bit_w0_b0: GATE_N (net gate_n[0]) is X in active, CLK unknown, not 1" in failures
    assert check_standby(netlist, cells, ACTIVE).failures == []


@pytest.mark.parametrize("state", [state for state in STATES if state.inputs["SLEEP"] == X],
                         ids=[state.name for state in STATES if state.inputs["SLEEP"] == X])
def test_footer_follows_sleep_in_a_change(state, cells):
    print(f"standby: the footer's SLEEP tied low, in {state.name}")
    failures = check_standby(read_netlist(CASES / "footer_sleep_tied.v"), cells, state).failures
    assert failures == ["footer_0: SLEEP (net 1'b0) is 0 with SLEEP = X, not X"]


# combinational loops
@pytest.mark.parametrize("state", STATES, ids=[state.name for state in STATES])
def test_ring_fails_in_every_state(state, cells):
    print(f"standby: a ring of three inverters stops with an error in {state.name}")
    with pytest.raises(StandbyError, match="combinational loop through ring_0, ring_1, ring_2 does not settle"):
        check_standby(read_netlist(CASES / "ring.v"), cells, State(state.name, {"SLEEP": state.inputs["SLEEP"]}))


def test_loop_held_by_sleep_passes(cells):
    print("standby: a gate loop that SLEEP or a high CLK holds at a level, left X while SLEEP changes "
          "with CLK unknown")
    result = check_case("loop_held", cells)
    assert result.failures == []
    assert (result.bit_cells, result.read_stages) == (1, 1)


# clock port
def test_clock_port_is_a_setting(cells):
    print("standby: the passing array with its clock named WCLK, checked with clock WCLK")
    result = check_modes(read_netlist(CASES / "wclk.v"), cells, clock="WCLK", report=lambda line: None)
    assert result.failures == []
    assert (result.bit_cells, result.read_stages) == (4, 4)


@pytest.mark.parametrize("case, clock", [("wclk", "CLK"), ("pass", "WCLK")])
def test_missing_clock_port_fails(case, clock, cells):
    print(f"standby: {case} checked with clock {clock}, which it does not have")
    with pytest.raises(StandbyError, match=re.escape(f"ugm_latch_array has no clock input {clock}, so the "
                                                     "states with the clock high cannot be set")):
        check_modes(read_netlist(CASES / f"{case}.v"), cells, clock=clock, report=lambda line: None)


def test_clock_cannot_be_a_mode_input(cells):
    print("standby: SLEEP given as the clock")
    with pytest.raises(StandbyError, match="the clock SLEEP is a mode input"):
        check_modes(read_netlist(CASES / "pass.v"), cells, clock="SLEEP", report=lambda line: None)


# command line
@pytest.mark.parametrize("case, code", [("pass", 0), ("q_inverter", 1)])
def test_command_line(case, code):
    print(f"standby: python -m ugmora.standby on {case}")
    command = [sys.executable, "-m", "ugmora.standby", str(CASES / f"{case}.v"),
               "--lib", str(kit_liberty()), "--lib", str(PROJECT_LIBERTY)]
    environment = {**os.environ, "PYTHONPATH": str(REPO)}
    run = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True,
                         timeout=120)
    lines = run.stdout.splitlines()
    assert run.returncode == code, run.stdout + run.stderr
    assert lines and all(line.startswith("standby:") for line in lines)
    if code:
        assert "standby: FAIL bit_w1_b0: Q net q_0[1] feeds sg13g2_inv_1 _30_ pin A" in run.stdout
        assert lines[-1].endswith("1 failure: FAIL")
    else:
        assert lines[-1] == ("standby: ugm_latch_array: 4 bit cells, 4 read stages, 1 footer, 0 failures: "
                             "pass")


@pytest.mark.parametrize("clock, code", [("WCLK", 0), ("CLK", 1)])
def test_command_line_clock(clock, code):
    print(f"standby: python -m ugmora.standby on wclk with --clock {clock}")
    command = [sys.executable, "-m", "ugmora.standby", str(CASES / "wclk.v"), "--clock", clock,
               "--lib", str(kit_liberty()), "--lib", str(PROJECT_LIBERTY)]
    environment = {**os.environ, "PYTHONPATH": str(REPO)}
    run = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True,
                         timeout=120)
    lines = run.stdout.splitlines()
    assert run.returncode == code, run.stdout + run.stderr
    if code:
        assert lines[-1].startswith("standby: error: ") and "no clock input CLK" in lines[-1]
    else:
        assert ("standby: active, CLK high: SLEEP = 0, DROWSY = X, WCLK = 1, every other input and "
                "state X") in lines
        assert lines[-1].endswith("0 failures: pass")


def test_escaped_scalar_is_not_the_bus_bit(cells):
    print("standby: an escaped scalar that shadows a bus bit")
    with pytest.raises(StandbyError, match=r"net rsel\[0\] is declared as an escaped name and as a bit of "
                                           r"bus rsel, which are two nets"):
        check_case("escaped_alias", cells)
