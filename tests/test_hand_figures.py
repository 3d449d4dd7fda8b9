"""Liberty figures that signoff does not simulate, against hand calculations"""

import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ugmora.characterise.spice import Corner, model_lines, run_deck

REPO = Path(__file__).resolve().parents[1]
LIBRARY = REPO / "lib" / "ugmora_tt_1p20V_25C.lib"
EXTRACTED = REPO / "build" / "extracted"
EPSILON_OX = 3.9 * 8.854e-12


def kit_parameter(model, name):
    """Typical value of a PSP parameter of the kit's model, from its parameter file."""
    voltage = "hv" if "_hv_" in model else "lv"
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / f"sg13g2_mos{voltage}_parm.lib"
    kind = model.replace("sg13_", "sg13g2_")
    match = re.search(rf"\b{name}\s*=\s*'([0-9.eE+-]+)\*{kind}_{name}'", path.read_text())
    assert match, f"no {name} of {kind} in {path}"
    return float(match.group(1))


def overlap_length(model):
    """Gate overlap of the extracted device (pre_layout = 0), from the kit's lov expression."""
    voltage = "hv" if "_hv_" in model else "lv"
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / f"sg13g2_mos{voltage}_parm.lib"
    kind = model.replace("sg13_", "sg13g2_")
    text = path.read_text()
    start = text.index(f".model {kind}_psp") if f".model {kind}_psp" in text else text.index(kind)
    match = re.search(r"\blov\s*=\s*'([0-9.eE+-]+)\s*-\(\(1-pre_layout\)\*([0-9.eE+-]+)\s*\)\s*'", text[start:])
    assert match, f"no lov of {kind} in {path}"
    return float(match.group(1)) - float(match.group(2))


def oxide_capacitance(model):
    """F/m2 from the kit's oxide thickness."""
    return EPSILON_OX / kit_parameter(model, "toxo")


def read_netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extract"
    devices, wires = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            devices.append({"d": words[1], "g": words[2], "s": words[3], "model": words[5],
                            **{key: si(value) for key, value in values.items()}})
        elif words[0].startswith("Cw"):
            wires.append((words[1], words[2], float(words[3])))
    assert devices and wires, f"{path} holds no devices or no wiring"
    return devices, wires


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def wiring(node, wires, moving):
    """Wiring capacitance of a node to every net that stays put."""
    return sum(value for a, b, value in wires
               if (a == node and b not in moving) or (b == node and a not in moving))


def diffusions(node, devices):
    """Zero-bias area and sidewall junction capacitance and the gate overlap of the diffusions on a node."""
    total = 0.0
    for device in devices:
        model = device["model"]
        bottom = kit_parameter(model, "cjorbot")
        side = kit_parameter(model, "cjorsti")
        overlap = oxide_capacitance(model) * overlap_length(model) * device["w"]
        for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            if device[terminal] == node:
                total += bottom * device[area] + side * device[perimeter] + overlap
    return total


def gates(node, devices):
    """Whole channel capacitance of the gates on a node."""
    return sum(oxide_capacitance(device["model"]) * device["w"] * device["l"]
               for device in devices if device["g"] == node)


def liberty_pin(cell, pin):
    library = parse_liberty(LIBRARY.read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    return next(group for group in group.get_groups("pin") if group.args[0] == pin)


VVSS_BAND = (0.7, 1.4)


def test_latch_vvss_capacitance():
    print("hand: VVSS of ugm_latbit_1 lifted with a stored 0")
    assert inside(vvss_ratio(), VVSS_BAND)


def vvss_ratio():
    devices, wires = read_netlist("ugm_latbit_1")

    # VVSS carries Q and the storage node s along with it when 0 is stored
    moving = {"VVSS", "Q", "s", "kn1"}
    own = wiring("VVSS", wires, moving) + diffusions("VVSS", devices)
    followers = sum(wiring(node, wires, moving) + diffusions(node, devices) + gates(node, devices)
                    for node in ("Q", "s"))
    hand = (own + followers) * 1e12
    table = float(liberty_pin("ugm_latbit_1", "VVSS")["capacitance"])
    print(f"hand: VVSS own {own * 1e15:.2f} fF, with Q and s {hand * 1e3:.2f} fF; Liberty {table * 1e3:.2f} fF")
    return table / hand


# The footer's inputs are judged against the charge that their gates take over a full swing,
# from lone devices of the kit's models at the levels their other terminals hold before the
# rising edge, plus the pin's extracted wiring. The Liberty figure is the mean of the charge up
# to the 50% point on each edge, which covers the lower half of the swing on the rise and the
# upper half on the fall, so it matches the full-swing mean.
FOOTER_LEVELS = {"VDD": 1, "VSS": 0, "VVSS": 0, "gs": 1, "x": 0, "drowsy_n": 1}
FOOTER_BAND = (0.8, 1.2)


def gate_charges(pin, devices, folder, corner=Corner("tt", "tt", 1.2, 25)):
    """Charge over swing of every gate on the pin, each alone, in a deck of its own."""
    lines = [f"lone gates of {pin}", *model_lines(corner), f".temp {corner.temp:g}",
             f"VG G 0 PWL(0 0 1n 0 2n {corner.vdd:g})"]
    gated = [device for device in devices if device["g"] == pin]
    assert gated, f"no gate on {pin}"
    for number, device in enumerate(gated):
        for terminal in ("d", "s"):
            net = device[terminal]
            assert net in FOOTER_LEVELS, f"no held level for {net}"
            lines.append(f"V{terminal}{number} {terminal}{number} 0 {FOOTER_LEVELS[net] * corner.vdd:g}")
        body = "VDD" if device["model"].endswith("pmos") else "VSS"
        lines.append(f"VB{number} b{number} 0 {FOOTER_LEVELS[body] * corner.vdd:g}")
        lines.append(f"XG{number} d{number} G s{number} b{number} {device['model']} "
                     f"w={device['w']:g} l={device['l']:g} pre_layout=0")
    measures = ["meas tran charge integ i(vg) from=1n to=2n", 'echo "ugm: charge = $&charge"']
    deck = "\n".join([*lines, ".control", "set num_threads=1", "tran 1p 2.5n", *measures, ".endc", ".end", ""])
    figures = run_deck(deck, folder, ["charge"])
    return -figures["charge"] / corner.vdd


def footer_ratio(pin, folder):
    devices, wires = read_netlist("ugm_tmfooter_hv_1")
    gate = gate_charges(pin, devices, folder)
    wire = wiring(pin, wires, {pin})
    hand = (gate + wire) * 1e12
    table = float(liberty_pin("ugm_tmfooter_hv_1", pin)["capacitance"])
    print(f"hand: {pin} gates {gate * 1e15:.2f} fF and wiring {wire * 1e15:.2f} fF, {hand * 1e3:.2f} fF; "
          f"Liberty {table * 1e3:.2f} fF")
    return table / hand


def inside(ratio, band):
    return band[0] <= ratio <= band[1]


@pytest.fixture(scope="module")
def footer_ratios(tmp_path_factory):
    return {pin: footer_ratio(pin, tmp_path_factory.mktemp(f"gates_{pin}")) for pin in ("SLEEP", "DROWSY")}


@pytest.mark.parametrize("pin", ["SLEEP", "DROWSY"])
def test_footer_input_capacitance(footer_ratios, pin):
    print(f"hand: {pin} of ugm_tmfooter_hv_1 against its lone gates and wiring: {footer_ratios[pin]:.3f}")
    assert inside(footer_ratios[pin], FOOTER_BAND)


@pytest.mark.parametrize("pin", ["SLEEP", "DROWSY"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_footer_hand_check_catches_a_factor_of_two(footer_ratios, pin, factor):
    print(f"hand: {pin} capacitance scaled by {factor}")
    assert not inside(footer_ratios[pin] * factor, FOOTER_BAND)


def test_gate_with_no_held_level_fails(tmp_path):
    devices = [{"d": "nokit_net", "g": "SLEEP", "s": "VSS", "model": "sg13_lv_nmos", "w": 0.15e-6, "l": 0.13e-6}]
    with pytest.raises(AssertionError, match="no held level for nokit_net"):
        gate_charges("SLEEP", devices, tmp_path)


def test_pin_with_no_gate_fails(tmp_path):
    with pytest.raises(AssertionError, match="no gate on DROWSY"):
        gate_charges("DROWSY", [], tmp_path)


def test_lone_gate_against_oxide_capacitance(tmp_path):
    print("hand: a lone hv NMOS gate over a full swing against its oxide and overlap capacitance")
    device = {"d": "VSS", "g": "DROWSY", "s": "VSS", "model": "sg13_hv_nmos", "w": 10e-6, "l": 1e-6}
    charge = gate_charges("DROWSY", [device], tmp_path)
    model = device["model"]
    oxide = oxide_capacitance(model) * device["w"] * (device["l"] + 2 * overlap_length(model))
    print(f"hand: {charge * 1e15:.2f} fF against {oxide * 1e15:.2f} fF of oxide")
    assert 0.4 < charge / oxide < 1.0


def footer_vvss_ratio():
    devices, wires = read_netlist("ugm_tmfooter_hv_1")

    # with the footer off, GS and X stay put and only VVSS moves
    hand = (wiring("VVSS", wires, {"VVSS"}) + diffusions("VVSS", devices)) * 1e12
    table = float(liberty_pin("ugm_tmfooter_hv_1", "VVSS")["capacitance"])
    print(f"hand: footer VVSS {hand * 1e3:.2f} fF; Liberty {table * 1e3:.2f} fF")
    return table / hand


def test_footer_vvss_capacitance():
    print("hand: VVSS of ugm_tmfooter_hv_1 in deep sleep from its diffusions and wiring")
    assert inside(footer_vvss_ratio(), VVSS_BAND)


@pytest.mark.parametrize("ratio", [vvss_ratio, footer_vvss_ratio])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_vvss_hand_check_catches_a_factor_of_two(ratio, factor):
    print(f"hand: {ratio.__name__} scaled by {factor}")
    assert not inside(ratio() * factor, VVSS_BAND)
