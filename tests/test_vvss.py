"""Switched-ground net tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ugmora.vvss import (BAND, SHEET_OHMS, VIA_OHMS, VvssError, hand_resistance, net_resistance,
                         net_row, read_def, read_spef, read_tech, table_rst, vvss_nets)

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "vvss"

# tiny.def by hand calculation: Metal2 10 um at 0.4 and 2 um at 0.2, Metal3 10 um at 0.4,
# one Via1, one single-cut Via2 and one two-cut Via2
TINY_HAND_OHMS = (SHEET_OHMS["Metal2"] * 10 / 0.4 + SHEET_OHMS["Metal2"] * 2 / 0.2
                  + SHEET_OHMS["Metal3"] * 10 / 0.4
                  + VIA_OHMS["Via1"] + VIA_OHMS["Via2"] + VIA_OHMS["Via2"] / 2)

# case, resistors footer-n1, n1-A, A-n2, n2-B
BAND_CASES = [
    ("match", (2.2, 9.0, 13.5, 3.08)),
    ("doubled", (4.4, 18.0, 27.0, 6.16)),
    ("just_high", (2.2, 9.0, 6.609, 3.0)),
    ("just_low", (2.2, 9.0, 13.5, 12.5886)),
    ("inside_high", (2.2, 9.0, 6.766, 3.0)),
    ("inside_low", (2.2, 9.0, 13.5, 12.0947)),
]

# case, part of the message
SPEF_FAULTS = [
    ("garbled_value", "garbled_value.spef:50: resistance 'thirty' is not a number"),
    ("garbled_cap", "garbled_cap.spef:45: a *CAP entry is index, one or two nodes and a value"),
    ("garbled_conn", "garbled_conn.spef:38: unexpected '*X'"),
    ("unmapped", "unmapped.spef:49: *9 is not in the *NAME_MAP"),
]
NET_FAULTS = [
    ("no_res", "no_res.spef:24: net vvss_0: no *RES resistors"),
    ("unreached", "net vvss_0: no resistor reaches pin bit_w1_b0:VVSS"),
    ("island", "net vvss_0: no resistor path from footer_0:VVSS to pin bit_w1_b0:VVSS"),
]
DEF_FAULTS = [
    ("garbled_point", "garbled_point.def:32: net vvss_0: a point is ( x y [extension] )"),
    ("garbled_via", "garbled_via.def:32: net vvss_0: via Via7_XX is in neither the DEF VIAS"),
    ("garbled_start", "garbled_start.def:32: net vvss_0: the first point of a wire cannot use *"),
    ("garbled_layer", "garbled_layer.def:31: net vvss_0: via Via1_XY does not touch Metal3"),
]


@pytest.fixture(scope="module")
def tech():
    print("vvss: reading the hand-written tech LEF")
    return read_tech(CASES / "tech.lef")


@pytest.fixture(scope="module")
def tiny():
    print("vvss: reading tiny.def")
    return read_def(CASES / "tiny.def")


def resistance(case):
    return net_resistance(read_spef(CASES / f"{case}.spef"), "vvss_0")


# SPEF reader

def test_spef_header_and_nets():
    print("vvss: units, name map, ports and nets of chain.spef")
    spef = read_spef(CASES / "chain.spef")
    assert spef.design == "ugm_latch_array"
    assert spef.delimiter == ":"
    assert spef.units["R"] == 1.0
    assert spef.units["C"] == pytest.approx(1e-12)
    assert spef.ports == {"SLEEP": "I"}
    assert set(spef.nets) == {"vvss_0", "SLEEP"}
    assert vvss_nets(spef) == ["vvss_0"]

    net = spef.net("vvss_0")
    assert net.total_farads == pytest.approx(4.2e-15)
    assert [(c.kind, c.node, c.cell) for c in net.connections] == [
        ("I", "footer_0:VVSS", "ugm_tmfooter_hv_1"),
        ("I", "bit_w0_b0:VVSS", "ugm_latbit_1"),
        ("I", "bit_w1_b0:VVSS", "ugm_latbit_1")]
    assert net.ground_total == pytest.approx(4.0e-15)
    assert net.coupling == [("vvss_0:2", "q_0:3", pytest.approx(0.2e-15))]
    assert net.resistors[0][:3] == ("footer_0:VVSS", "vvss_0:1", 10.0)

    port_net = spef.net("SLEEP")
    assert [(c.kind, c.node) for c in port_net.connections] == [
        ("P", "SLEEP"), ("I", "footer_0:SLEEP")]


def test_chain():
    print("vvss: chain footer - n1 - A - n2 - B, 10, 20, 30 and 40 ohm")
    result = resistance("chain")
    assert result.bits["bit_w0_b0:VVSS"] == pytest.approx(10 + 20)
    assert result.bits["bit_w1_b0:VVSS"] == pytest.approx(10 + 20 + 30 + 40)
    assert (result.farthest, result.farthest_ohms) == ("bit_w1_b0", pytest.approx(100))
    assert result.total_ohms == pytest.approx(100)
    assert result.ground_farads == pytest.approx(4.0e-15)
    assert result.coupling_farads == pytest.approx(0.2e-15)
    assert result.total_farads == pytest.approx(4.2e-15)
    assert (result.nodes, result.resistors) == (5, 4)


@pytest.mark.parametrize("case, farthest, ohms, other", [
    ("branch_a_longer", "bit_w0_b0", 5 + 20 + 25, 5 + 15),
    ("branch_b_longer", "bit_w1_b0", 5 + 60, 5 + 12 + 18),
])
def test_branches(case, farthest, ohms, other):
    print(f"vvss: unequal branches, {case}")
    result = resistance(case)
    assert result.farthest == farthest
    assert result.farthest_ohms == pytest.approx(ohms)
    assert min(result.bits.values()) == pytest.approx(other)


def test_loop():
    print("vvss: two parallel paths from n1 to n2, n3 on the longer one")
    result = resistance("loop")

    # footer-n1 10, n1-n2 30, n1-n3 20, n3-n2 40, n2-A 5, n3-B 8
    a = 10 + 1 / (1 / 30 + 1 / (20 + 40)) + 5
    b = 10 + 1 / (1 / 20 + 1 / (30 + 40)) + 8
    assert result.bits["bit_w0_b0:VVSS"] == pytest.approx(a)
    assert result.bits["bit_w1_b0:VVSS"] == pytest.approx(b)
    assert (result.farthest, result.farthest_ohms) == ("bit_w0_b0", pytest.approx(35))
    assert result.total_ohms == pytest.approx(113)


def test_missing_spef_fails():
    print("vvss: a SPEF file that is not there")
    with pytest.raises(VvssError, match="absent.spef: no such SPEF file"):
        read_spef(CASES / "absent.spef")


def test_missing_net_fails():
    print("vvss: a net the SPEF does not have")
    spef = read_spef(CASES / "chain.spef")
    with pytest.raises(VvssError, match="chain.spef: no net vvss_7"):
        net_resistance(spef, "vvss_7")


@pytest.mark.parametrize("case, message", SPEF_FAULTS)
def test_garbled_spef_fails(case, message):
    print(f"vvss: garbled SPEF {case}")
    with pytest.raises(VvssError) as error:
        read_spef(CASES / f"{case}.spef")
    assert message in str(error.value)


@pytest.mark.parametrize("case, message", NET_FAULTS)
def test_broken_net_fails(case, message):
    print(f"vvss: broken net {case}")
    with pytest.raises(VvssError) as error:
        resistance(case)
    assert message in str(error.value)
    assert f"{case}.spef" in str(error.value)


# tech LEF and DEF

def test_tech_lef(tech):
    print("vvss: layer widths and via cut layers of the tech LEF")
    assert tech.widths == {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2}
    assert tech.types["Via2"] == "CUT"
    via = tech.vias["Via2_YX"]
    assert (via.bottom, via.cut, via.top, via.cuts) == ("Metal2", "Via2", "Metal3", 1)
    assert tech.vias["Via2_DC"].cuts == 2
    assert "via2Array" not in tech.vias


def test_def_rules(tiny):
    print("vvss: non-default rules and vias of tiny.def")
    assert tiny.units == 1000
    assert tiny.rules["vvss_2w2s"] == {"Metal1": 0.16, "Metal2": 0.4, "Metal3": 0.4}
    assert tiny.rules["clock_3w"] == {"Metal2": 0.6, "Metal3": 0.6}
    assert tiny.vias["via2_3_pair"]["layers"] == ["Metal2", "Via2", "Metal3"]
    assert tiny.vias["via2_3_pair"]["cuts"] == 2


def test_def_routing(tiny, tech):
    print("vvss: lengths, widths and vias of vvss_0 in tiny.def")
    routing = tiny.routing("vvss_0", tech)
    assert routing.rule == "vvss_2w2s"
    assert routing.pins == [("footer_0", "VVSS"), ("bit_w0_b0", "VVSS"), ("bit_w1_b0", "VVSS")]

    # Metal2 up 10 um; Metal3 over 5, up 3 and 2 past the virtual point; TAPER Metal2 2 um
    assert routing.wires == {("Metal2", 0.4): pytest.approx(10.0),
                             ("Metal2", 0.2): pytest.approx(2.0),
                             ("Metal3", 0.4): pytest.approx(5.0 + 3.0 + 2.0)}
    assert routing.length_by_layer() == {"Metal2": pytest.approx(12.0),
                                         "Metal3": pytest.approx(10.0)}
    assert routing.widths_by_layer() == {"Metal2": [0.2, 0.4], "Metal3": [0.4]}
    assert routing.length_um == pytest.approx(22.0)
    assert routing.extensions == {"Metal2": pytest.approx(0.2), "Metal3": pytest.approx(0.2)}
    assert routing.patches == {"Metal2": pytest.approx(0.2 * 0.44)}
    assert routing.vias == {"Via2_YX": 1, "via2_3_pair": 1, "Via1_XY": 1}
    assert routing.via_counts() == {"Via1": 1, "Via2": 2}


def test_def_routing_without_rule(tiny, tech):
    print("vvss: default widths and a TAPERRULE on SLEEP in tiny.def")
    routing = tiny.routing("SLEEP", tech)
    assert routing.rule == ""
    assert routing.wires == {("Metal2", 0.2): pytest.approx(2.0),
                             ("Metal3", 0.6): pytest.approx(1.0)}
    assert routing.via_cuts == {("Via2", 2): 1}


def test_missing_def_net_fails(tiny, tech):
    print("vvss: a net the DEF does not have")
    with pytest.raises(VvssError, match="tiny.def: no net vvss_3 in NETS"):
        tiny.routing("vvss_3", tech)


def test_missing_def_fails():
    print("vvss: a DEF file that is not there")
    with pytest.raises(VvssError, match="absent.def: no such DEF file"):
        read_def(CASES / "absent.def")


@pytest.mark.parametrize("case, message", DEF_FAULTS)
def test_garbled_routing_fails(case, message, tech):
    print(f"vvss: garbled routing {case}")
    with pytest.raises(VvssError) as error:
        read_def(CASES / f"{case}.def").routing("vvss_0", tech)
    assert message in str(error.value)


# hand calculation and band

def test_hand_resistance(tiny, tech):
    print(f"vvss: hand resistance of tiny.def, {TINY_HAND_OHMS:.2f} ohm by arithmetic")
    hand = hand_resistance(tiny.routing("vvss_0", tech))
    assert hand.wire_ohms == {"Metal2": pytest.approx(0.088 * 10 / 0.4 + 0.088 * 2 / 0.2),
                              "Metal3": pytest.approx(0.088 * 10 / 0.4)}
    assert hand.via_ohms == {"Via1": pytest.approx(9.0), "Via2": pytest.approx(9.0 + 4.5)}
    assert hand.total_ohms == pytest.approx(27.78)
    assert hand.total_ohms == pytest.approx(TINY_HAND_OHMS)


@pytest.mark.parametrize("case, resistors", BAND_CASES)
def test_band(case, resistors, tiny, tech):
    ratio = TINY_HAND_OHMS / sum(resistors)
    inside = BAND[0] <= ratio <= BAND[1]
    print(f"vvss: {case}, hand/SPEF {ratio:.4f}, {'inside' if inside else 'outside'} the band")
    row = net_row(read_spef(CASES / f"{case}.spef"), tiny, tech, "vvss_0")
    assert row.spef_ohms == pytest.approx(sum(resistors))
    assert row.ratio == pytest.approx(ratio)
    assert row.in_band == inside
    if case == "doubled":
        assert row.ratio == pytest.approx(0.5)
    if case.startswith("just"):
        assert 0 < min(abs(ratio - BAND[0]), abs(ratio - BAND[1])) < 0.006
        assert not inside
    if case.startswith("inside"):
        assert inside


def test_row_per_um(tiny, tech):
    print("vvss: per-um figures of match.spef on tiny.def")
    row = net_row(read_spef(CASES / "match.spef"), tiny, tech, "vvss_0")
    assert (row.net, row.bits, row.farthest) == ("vvss_0", 2, "bit_w1_b0")
    assert row.farthest_ohms == pytest.approx(27.78)
    assert row.length_um == pytest.approx(22.0)
    assert row.ohms_per_um == pytest.approx(27.78 / 22.0)
    assert row.femtofarads == pytest.approx(4.2)
    assert row.femtofarads_per_um == pytest.approx(4.2 / 22.0)
    assert row.narrow_um == pytest.approx(2.0)


def test_table_rst(tiny, tech):
    print("vvss: reStructuredText table of two rows")
    rows = [net_row(read_spef(CASES / f"{case}.spef"), tiny, tech, "vvss_0")
            for case in ("match", "doubled")]
    lines = table_rst(rows).splitlines()
    assert len(lines) == 6
    assert lines[0] == lines[2] == lines[5]
    assert len(lines[0].split()) == 12
    assert set(lines[0].replace(" ", "")) == {"="}
    assert lines[1].split("  ")[0] == "Net"
    assert "Hand/SPEF" in lines[1]
    assert lines[3].split()[:5] == ["vvss_0", "2", "22.0", "2.0", "bit_w1_b0"]
    assert "0.500" in lines[4].split()

    # every cell starts at its column
    starts = [i for i, char in enumerate(lines[0])
              if char == "=" and (i == 0 or lines[0][i - 1] == " ")]
    for line in lines[1:5]:
        if line.startswith("="):
            continue
        assert all(line[start] != " " for start in starts if start < len(line))


# command line

def run_command(spef, *extra):
    command = [sys.executable, "-m", "ugmora.vvss", "--spef", str(CASES / spef),
               "--def", str(CASES / "tiny.def"), "--lef", str(CASES / "tech.lef"), *extra]
    environment = {**os.environ, "PYTHONPATH": str(REPO)}
    return subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True,
                          timeout=120)


@pytest.mark.parametrize("spef, code", [("match.spef", 0), ("doubled.spef", 0),
                                        ("just_high.spef", 0), ("garbled_value.spef", 1),
                                        ("no_res.spef", 1)])
def test_command_line(spef, code, tmp_path):
    print(f"vvss: python -m ugmora.vvss on {spef}")
    table = tmp_path / "vvss.rst"
    run = run_command(spef, "--rst", str(table))
    lines = run.stdout.splitlines()
    assert run.returncode == code, run.stdout + run.stderr
    assert lines and all(line.startswith("vvss:") for line in lines)
    if spef == "match.spef":
        row = next(line for line in lines if line.startswith("vvss: vvss_0 "))
        assert row.split()[1:10] == ["vvss_0", "2", "22.0", "2.0", "bit_w1_b0", "27.8", "27.8",
                                     "27.8", "1.000"]
        assert lines[-1] == "vvss: 1 of 1 nets read"
        assert "outside" not in run.stdout
        assert table.read_text().startswith("=")
    if spef in ("doubled.spef", "just_high.spef"):
        assert "vvss: vvss_0: hand/SPEF" in run.stdout and "is outside 0.75 to 1.33" in run.stdout
        assert lines[-1] == "vvss: 1 of 1 nets read"
    if spef == "garbled_value.spef":
        assert "vvss: error: " in run.stdout and "garbled_value.spef:50:" in run.stdout
    if spef == "no_res.spef":
        assert "no *RES resistors" in run.stdout
        assert lines[-1] == "vvss: 0 of 1 nets read"


def test_command_line_missing_net():
    print("vvss: python -m ugmora.vvss asked for a net the SPEF lacks")
    run = run_command("match.spef", "--net", "vvss_0", "--net", "vvss_5")
    assert run.returncode == 1
    assert "no net vvss_5" in run.stdout
    assert "vvss: 1 of 2 nets read" in run.stdout
