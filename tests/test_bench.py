"""Section bench tests: netlists, settled states and the figures' worst cases"""

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ugmora.bench import BenchError, modes, wakeup
from ugmora.bench.hand import deep_sleep
from ugmora.bench.section import (BIT, BIT_PORTS, FOOTER, FOOTER_PORTS, Levels, Section, multiplied,
                                  read_section, subcircuit, subcircuits)
from ugmora.bench.settle import State
from ugmora.bench.spice import Setup, figures, read_raw
from ugmora.params import load

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "bench"
EXTRACTED = REPO / "build" / "extracted"


def state(mode, stored, vvss, high, low, leakage, vdd=1.2):
    """A settled state whose storage nodes of both instances are high and low in the stored sense."""
    s, sn = (high, low) if stored else (low, high)
    voltages = {"vdd": vdd, "vvss": vvss, "x0.s": s, "x0.sn": sn, "xm.s": s, "xm.sn": sn}
    return State(mode, stored, vdd, voltages, {"vdd": -leakage}, ("x0", "xm"))


def kept_states(changes=None):
    """Both stored values in every mode, at tt-like levels; changes replace single states."""
    states = {}
    for stored in (0, 1):
        states[("active", stored)] = state("active", stored, 0.0, 1.2, 0.0, 3e-9)
        states[("sleep", stored)] = state("sleep", stored, 1.19, 1.2, 1.1995, 60e-12)
        states[("drowsy", stored)] = state("drowsy", stored, 0.31, 1.2, 0.31, 1.5e-9)
        states[("ungated", stored)] = state("ungated", stored, 0.0, 1.2, 0.0, 3e-9)
    states.update(changes or {})
    return states


# netlists
def test_extracted_section_is_read():
    print("bench: the section from the extracted footer and latch bit")
    text = (EXTRACTED / f"{FOOTER}.spice").read_text() + (EXTRACTED / f"{BIT}.spice").read_text()
    found = subcircuits(text)
    assert found[FOOTER].ports == FOOTER_PORTS
    assert found[BIT].ports == BIT_PORTS
    assert {"s", "sn", "vvss"} <= found[BIT].nodes()


@pytest.mark.parametrize("case, name, ports, message", [
    ("absent.spice", FOOTER, FOOTER_PORTS, "no netlist"),
    ("no_ends.spice", FOOTER, FOOTER_PORTS, "has no .ends"),
    ("wrong_ports.spice", FOOTER, FOOTER_PORTS, "ports DROWSY SLEEP VVSS VDD VSS, expected SLEEP DROWSY"),
    ("wrong_ports.spice", BIT, BIT_PORTS, "has no subcircuit ugm_latbit_1"),
])
def test_bad_netlist_fails(case, name, ports, message):
    print(f"bench: netlist case {case}, {name}")
    with pytest.raises(BenchError, match=message):
        subcircuit(CASES / case, name, ports)


def test_bit_without_storage_nodes_fails():
    print("bench: a bit whose storage nodes are not S and SN")
    with pytest.raises(BenchError, match="has no storage node s, sn"):
        read_section(CASES / "no_storage.spice")


def test_multiplied_copy():
    print("bench: the m = N - 1 copy multiplies devices and capacitors")
    bit = subcircuit(EXTRACTED / f"{BIT}.spice", BIT, BIT_PORTS)
    copy = multiplied(bit, 31)
    assert copy.name == f"{BIT}_m31"
    devices = [line for line in copy.lines if line[0] in "xX"]
    assert devices and all(line.endswith(" m=31") for line in devices)
    before = [float(line.split()[3]) for line in bit.lines if line[0] in "cC"]
    after = [float(line.split()[3]) for line in copy.lines if line[0] in "cC"]
    assert after == pytest.approx([31 * value for value in before], rel=1e-5)


def test_multiplied_kit_load_keeps_its_own_m():
    print("bench: a device that already has m=2 becomes m=62")
    load_cell = subcircuits(".subckt cell A B\nX1 A B B B sg13_lv_pmos w=1u l=0.13u m=2\n"
                            "R1 A B 310\n.ends\n")["cell"]
    copy = multiplied(load_cell, 31)
    assert copy.lines[0].endswith(" m=62")
    assert float(copy.lines[1].split()[3]) == pytest.approx(10)


@pytest.mark.parametrize("factor", [0, 2.5])
def test_multiplier_must_be_whole(factor):
    print(f"bench: multiplier {factor} is refused")
    bit = subcircuit(EXTRACTED / f"{BIT}.spice", BIT, BIT_PORTS)
    with pytest.raises(BenchError, match="whole number"):
        multiplied(bit, factor)


def test_multiplied_refuses_other_elements():
    print("bench: an ideal switch inside the bit is refused")
    bit = subcircuits((CASES / "other_element.spice").read_text())[BIT]
    with pytest.raises(BenchError, match="is no device, capacitor or resistor"):
        multiplied(bit, 31)


def test_section_sources_and_hold():
    print("bench: section lines, gated and ungated, with and without the holding sources")
    footer = subcircuit(EXTRACTED / f"{FOOTER}.spice", FOOTER, FOOTER_PORTS)
    bit = subcircuit(EXTRACTED / f"{BIT}.spice", BIT, BIT_PORTS)
    load_cell = subcircuits(".subckt sg13g2_nand2_1 Y A B VDD VSS\n"
                            "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1\n.ends\n")["sg13g2_nand2_1"]
    section = Section(footer, bit, load_cell)
    lines = section.lines(Levels(sleep=1, drowsy=1), hold="s")
    assert "VSLEEP SLEEP 0 {vdd}" in lines and "VDROWSY DROWSY 0 {vdd}" in lines
    assert "VG GATE 0 0" in lines and "VGN GATE_N 0 {vdd}" in lines and "VD D 0 {vdd}" in lines
    assert "VSEL SEL 0 0" in lines
    assert "xm D GATE GATE_N Qm VVSS VDD VSS ugm_latbit_1_m31" in lines
    assert "xlm Ym Qm SEL VDDP VSS sg13g2_nand2_1_m31" in lines
    assert "VHOLD0 x0.s 0 {vdd}" in lines and "VHOLDm xm.s 0 {vdd}" in lines

    ungated = Section(footer, bit, load_cell, gated=False, explicit=True)
    lines = ungated.lines(Levels())
    assert "VTIE VVSS VSS 0" in lines and not any(line.startswith("XF ") for line in lines)
    assert sum(line.startswith("x") and "ugm_latbit_1" in line for line in lines) == 32
    assert not any(line.startswith("VHOLD") for line in lines)

    with pytest.raises(BenchError, match="at least 2 bits"):
        Section(footer, bit, load_cell, size=1)


def test_level_must_be_a_rail():
    print("bench: an input level of half VDD is refused")
    with pytest.raises(BenchError, match="neither 0 nor 1"):
        Levels(d=0.5).source("d")


# ngspice output
@pytest.mark.parametrize("log, message", [
    ("ugm: leak = 1.2.3\n", "not a number"),
    ("ugm: leak 1.2\n", "unparsed line"),
    ("ugm: leak = nan\n", "is nan"),
    ("ugm: other = 1\n", "no figure for leak"),
    ("ugm: leak = \n", "no figure for leak"),
])
def test_garbled_output_fails(log, message):
    print(f"bench: garbled output {log.strip()!r}")
    with pytest.raises(BenchError, match=message):
        figures(log, ["leak"], "case")


@pytest.mark.parametrize("case, message", [
    ("absent_raw.txt", "no raw file"),
    ("garbled_op_raw.txt", "unparsed value line"),
    ("short_op_raw.txt", "2 values for 3 variables"),
    ("no_ends.spice", "not an ASCII raw file"),
])
def test_garbled_raw_fails(case, message):
    print(f"bench: raw file {case}")
    with pytest.raises(BenchError, match=message):
        read_raw(CASES / case)


def test_raw_is_read():
    print("bench: an operating point's raw file")
    values = read_raw(CASES / "good_op_raw.txt")
    assert values["v(vvss)"] == pytest.approx(0.31)
    assert values["i(vdd)"] == pytest.approx(-1e-9)


def test_signoff_setup_needs_its_variables():
    print("bench: a setup under signoff with SIGNOFF_NETLIST unset")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
               "SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d"}
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        Setup.from_signoff(environ)
    with pytest.raises(BenchError, match="not a number"):
        Setup.from_signoff(environ | {"SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1,2"})


def test_missing_netlist_fails_the_command(tmp_path):
    print("bench: the modes command with no netlist exits non-zero")
    environ = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                   SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                   SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(REPO))
    done = subprocess.run([sys.executable, "-m", "ugmora.bench", "modes"], cwd=REPO, env=environ,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no netlist" in done.stderr
    assert " = " not in done.stdout


# settled states
def test_state_figures():
    print("bench: split, margin and leakage of one state")
    one = state("drowsy", 1, 0.3, 1.2, 0.3, 2e-9)
    assert one.split == pytest.approx(0.9)
    assert one.margin == pytest.approx(0.45)
    assert one.kept
    assert one.leakage == pytest.approx(2e-9)
    with pytest.raises(BenchError, match="no node x5.s"):
        one.voltage("x5.s")


def test_leakage_counts_every_section_source():
    print("bench: the D driver's power is counted with the supply's")
    voltages = {"vdd": 1.2, "d": 1.2, "gate": 0.0, "vvss": 0.0, "x0.s": 1.2, "x0.sn": 0.0}
    one = State("ungated", 1, 1.2, voltages, {"vdd": -1e-9, "vd": -1e-9, "vg": 5e-10, "vddp": -7e-9},
                ("x0",))
    assert one.leakage == pytest.approx(2e-9)


@pytest.mark.parametrize("offset, kept", [(-1e-6, False), (1e-6, True)])
def test_undecided_limit(offset, kept):
    print(f"bench: storage nodes {offset * 1e6:+.0f} uV from half of VDD - VVSS")
    vvss = 0.3
    margin = (1.2 - vvss) / 2
    one = state("drowsy", 0, vvss, 0.3 + margin + offset, 0.3, 1e-9)
    assert one.kept is kept


def test_undecided_drowsy_fails():
    print("bench: drowsy on the latch's balance point (review finding 1, sf) fails the bench")
    balanced = state("drowsy", 1, 0.563, 0.96, 0.96, 5.4e-6, vdd=1.08)
    with pytest.raises(BenchError, match="drowsy mode, stored 1: undecided"):
        modes.figures(kept_states({("drowsy", 1): balanced}))
    with pytest.raises(BenchError, match="undecided"):
        balanced.require_kept()


def test_flipped_active_fails():
    print("bench: an active state that holds the other value fails the bench")
    flipped = state("active", 0, 0.0, 0.0, 1.2, 3e-9)
    with pytest.raises(BenchError, match="active mode, stored 0: undecided"):
        modes.figures(kept_states({("active", 0): flipped}))


def test_undecided_ungated_reference_fails():
    print("bench: an undecided ungated reference fails the bench")
    balanced = state("ungated", 0, 0.0, 0.6, 0.6, 3e-9)
    with pytest.raises(BenchError, match="ungated mode, stored 0: undecided"):
        modes.figures(kept_states({("ungated", 0): balanced}))


def test_deep_sleep_lost_passes():
    print("bench: the hv deep-sleep state (review D1: VVSS 1.194 V, nodes 27 nV apart) passes as lost")
    lost = {("sleep", stored): state("sleep", stored, 1.194, 1.199977 + 27e-9, 1.199977, 60e-12)
            for stored in (0, 1)}
    values = modes.figures(kept_states(lost))
    assert values["sleep_told_apart"] == 0
    assert values["sleep_split_mv"] == pytest.approx(27e-6, abs=1e-9)
    assert values["vvss_sleep_mv"] == pytest.approx(1194)


def test_deep_sleep_kept_is_told_apart():
    print("bench: a deep sleep that keeps both values reads as told apart")
    kept = {("sleep", stored): state("sleep", stored, 0.395, 1.2, 0.39, 60e-12) for stored in (0, 1)}
    assert modes.figures(kept_states(kept))["sleep_told_apart"] == 1


def test_missing_mode_fails():
    print("bench: figures with no drowsy state for a stored 0")
    states = kept_states()
    del states[("drowsy", 0)]
    with pytest.raises(BenchError, match="no settled state of drowsy mode with 0 stored"):
        modes.figures(states)


def test_ungated_with_no_power_fails():
    print("bench: an ungated section that draws nothing cannot be a reference")
    empty = state("ungated", 1, 0.0, 1.2, 0.0, 0.0)
    with pytest.raises(BenchError, match="draws no power"):
        modes.figures(kept_states({("ungated", 1): empty}))


# worst of the two stored values, in both orders
@pytest.mark.parametrize("first", [0, 1])
def test_modes_take_the_worse_value(first):
    other = 1 - first
    print(f"bench: modes figures with stored {first} the worse one")
    states = kept_states({
        ("sleep", first): state("sleep", first, 1.10, 1.2, 1.1995, 90e-12),
        ("sleep", other): state("sleep", other, 1.18, 1.2, 1.1995, 50e-12),
        ("drowsy", first): state("drowsy", first, 0.35, 1.2, 0.35, 2.0e-9),
        ("drowsy", other): state("drowsy", other, 0.30, 1.2, 0.30, 1.0e-9),
        ("active", first): state("active", first, 0.002, 1.2, 0.002, 4e-9),
        ("active", other): state("active", other, 0.001, 1.2, 0.001, 3e-9),
        ("ungated", first): state("ungated", first, 0.0, 1.2, 0.0, 2e-9),
        ("ungated", other): state("ungated", other, 0.0, 1.2, 0.0, 4e-9),
    })
    values = modes.figures(states)
    assert values["vvss_sleep_mv"] == pytest.approx(1100)
    assert values["vvss_drowsy_mv"] == pytest.approx(350)
    assert values["vvss_active_mv"] == pytest.approx(2)
    assert values["sleep_minus_drowsy_mv"] == pytest.approx(750)
    assert values["leak_sleep_na"] == pytest.approx(0.09)
    assert values["leak_drowsy_na"] == pytest.approx(2.0)
    assert values["leak_active_na"] == pytest.approx(4.0)
    assert values["leak_ungated_na"] == pytest.approx(4.0)
    assert values["sleep_leak_ratio"] == pytest.approx(0.045)
    assert values["drowsy_leak_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("first", [0, 1])
def test_sleep_minus_drowsy_is_taken_per_stored_value(first):
    other = 1 - first
    print(f"bench: Theorem 1 margin with stored {first} the worse one")
    states = kept_states({
        ("sleep", first): state("sleep", first, 0.50, 1.2, 0.50, 60e-12),
        ("drowsy", first): state("drowsy", first, 0.45, 1.2, 0.45, 1e-9),
        ("sleep", other): state("sleep", other, 0.40, 1.2, 0.40, 60e-12),
        ("drowsy", other): state("drowsy", other, 0.30, 1.2, 0.30, 1e-9),
    })
    values = modes.figures(states)
    assert values["sleep_minus_drowsy_mv"] == pytest.approx(50)
    assert values["vvss_sleep_mv"] == pytest.approx(400)
    assert values["vvss_drowsy_mv"] == pytest.approx(450)


@pytest.mark.parametrize("first", [0, 1])
def test_wakeup_takes_the_worse_value(first):
    other = 1 - first
    print(f"bench: wakeup figures with stored {first} the worse one")
    results = {("sleep", first): (2.0, 0.3), ("sleep", other): (1.5, 0.5),
               ("drowsy", first): (1.9, 0.2), ("drowsy", other): (0.5, 0.1)}
    values = wakeup.figures(results)
    assert values["t_wake_ns"] == pytest.approx(2.0)
    assert values["t_ready_ns"] == pytest.approx(1.9)
    assert values["wake_minus_ready_ns"] == pytest.approx(0.1)
    assert values["rush_peak_ma"] == pytest.approx(0.5)


def test_wakeup_needs_every_start():
    print("bench: wakeup figures with no start from drowsy for a stored 1")
    with pytest.raises(BenchError, match="no wakeup from drowsy mode with 1 stored"):
        wakeup.figures({("sleep", 0): (1, 1), ("sleep", 1): (1, 1), ("drowsy", 0): (1, 1)})


# hand calculation
def test_hand_calculation_paths():
    print("bench: deep-sleep paths of the first-cut footer by hand calculation")
    footer = load(REPO / "params" / "ugm_tmfooter_hv_1.toml")
    paths = deep_sleep(footer)
    assert paths["MS1 off"] == pytest.approx(42e-12)
    assert paths["MS2 gate high"] == pytest.approx(0.15 * 6.90e-12)
    assert sum(paths.values()) == pytest.approx(43.68e-12, rel=0.01)


def test_hand_calculation_needs_a_figure_for_each_model():
    print("bench: a footer whose MS1 has no off figure in the hand calculation fails")
    footer = load(REPO / "params" / "ugm_tmfooter_hv_1.toml")
    odd = dataclasses.replace(footer, ms1=dataclasses.replace(footer.ms1, model="sg13_lv_nmos"))
    with pytest.raises(BenchError, match="no off figure for sg13_lv_nmos"):
        deep_sleep(odd)


@pytest.mark.parametrize("w_um, l_um", [(0.3, 0.13), (0.15, 0.14)])
def test_hand_calculation_refuses_another_ms2(w_um, l_um):
    print(f"bench: the gate-high figure holds at 0.15 by 0.13 um, not at {w_um} by {l_um} um")
    footer = load(REPO / "params" / "ugm_tmfooter_hv_1.toml")
    odd = dataclasses.replace(footer, ms2=dataclasses.replace(footer.ms2, w_um=w_um, l_um=l_um))
    with pytest.raises(BenchError, match=f"not {w_um:g} by {l_um:g} um"):
        deep_sleep(odd)
