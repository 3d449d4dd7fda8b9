"""Standby check tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ugmora.kit import kit_dir
from ugmora.standby import (X, StandbyError, check_modes, check_standby, evaluate, parse_expression,
                            read_cells, read_netlist)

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
    ("read_select_no_sleep", "read_w1_b0: input B (net rsel[1]) is X in standby, not 0"),
    ("gate_no_sleep", "bit_w1_b0: GATE (net gate[1]) is X in standby, not 0"),
    ("gate_n_unknown", "bit_w0_b0: GATE_N (net gate_n[0]) is X in standby, not 1"),
    ("d_not_forced", "bit_w0_b1: D (net d[1]) is X in standby, not 1"),
    ("three_state_select", "read_w0_b0: input B (net rsel[0]) is X in standby, not 0"),
    ("empty", "ugm_latch_array: no ugm_latbit_1 instance, so nothing was checked"),
    ("footer_sleep_tied", "footer_0: SLEEP (net 1'b0) is 0 with SLEEP = 1, not 1"),
    ("footer_drowsy_clk", "footer_0: DROWSY (net CLK) is X with DROWSY = 0, not 0"),
    ("vvss_to_gate", "footer_0: VVSS net vvss_0 reaches sg13g2_inv_1 _40_ pin A, not only bit cells"),
    ("two_footers", "footer_0: VVSS net vvss_0 joins more than one footer"),
    ("vvss_no_footer", "bit_w0_b0: VVSS net vvss_0 has no footer"),
    ("no_footer", "ugm_latch_array: no ugm_tmfooter_hv_1 instance, so no footer was checked"),
]

# case, part of the error
BROKEN = [
    ("garbled", "garbled.v:86: expected a net name, found '~'"),
    ("unknown_cell", "unknown_cell.v:81: instance read_w1_b1 is a sg13g2_nand2_9, "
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

    # no other fault case gives this message
    for other, other_failure in FAULTS:
        if other != case:
            assert other_failure not in result.failures


def test_fixed_input_must_be_a_port(cells):
    print("standby: a fixed input that the block does not have")
    with pytest.raises(StandbyError, match="SLEEP_N is not an input port of ugm_latch_array"):
        check_standby(read_netlist(CASES / "pass.v"), cells, fixed={"SLEEP_N": 1})


# combinational loops
def test_inverter_ring_fails(cells):
    print("standby: a ring of three inverters stops with an error")
    with pytest.raises(StandbyError, match="combinational loop through ring_0, ring_1, ring_2 "
                                           "does not settle"):
        check_standby(read_netlist(CASES / "ring.v"), cells)


def test_loop_held_by_sleep_passes(cells):
    print("standby: a gate loop that SLEEP holds at a level")
    result = check_case("loop_held", cells)
    assert result.failures == []
    assert (result.bit_cells, result.read_stages) == (1, 1)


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


def test_escaped_scalar_is_not_the_bus_bit(cells):
    print("standby: an escaped scalar that shadows a bus bit")
    with pytest.raises(StandbyError, match=r"net rsel\[0\] is declared as an escaped name and as a bit of "
                                           r"bus rsel, which are two nets"):
        check_case("escaped_alias", cells)
