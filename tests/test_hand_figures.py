"""Liberty figures that signoff does not simulate, against hand calculations"""

import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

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


# Every gate's whole channel bounds the charge over a swing from above. The thin
# oxide's inversion layer and poly depletion take up to half of it, so 0.45 is the floor.
FOOTER_BAND = (0.45, 1.0)


def footer_ratio(pin):
    devices, wires = read_netlist("ugm_tmfooter_hv_1")
    hand = (gates(pin, devices) + wiring(pin, wires, {pin})) * 1e12
    table = float(liberty_pin("ugm_tmfooter_hv_1", pin)["capacitance"])
    print(f"hand: {pin} at most {hand * 1e3:.2f} fF; Liberty {table * 1e3:.2f} fF")
    return table / hand


def inside(ratio, band):
    return band[0] <= ratio <= band[1]


@pytest.mark.parametrize("pin", ["SLEEP", "DROWSY"])
def test_footer_input_capacitance(pin):
    print(f"hand: {pin} of ugm_tmfooter_hv_1 from gate area and oxide capacitance")
    assert inside(footer_ratio(pin), FOOTER_BAND)


@pytest.mark.parametrize("pin, factor", [
    ("SLEEP", 2.0), ("SLEEP", 0.5), ("DROWSY", 2.0),
    pytest.param("DROWSY", 0.5, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: DROWSY sits at 0.93 of its bound, so half of it (0.47) "
                            "still lies inside the band; the bound alone cannot catch a halving")),
])
def test_footer_hand_check_catches_a_factor_of_two(pin, factor):
    print(f"hand: {pin} capacitance scaled by {factor}")
    assert not inside(footer_ratio(pin) * factor, FOOTER_BAND)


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
