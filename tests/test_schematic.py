"""Footer schematic tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from ugmora.params import load
from ugmora.schematic import footer_netlist, write_footer

REPO = Path(__file__).resolve().parents[1]
FOOTER = REPO / "params" / "ugm_tmfooter_hv_1.toml"
RESOLVED = REPO / "params" / "resolved" / "ugm_tmfooter_hv_1.toml"
NETLIST = REPO / "cells" / "ugm_tmfooter_hv_1" / "ugm_tmfooter_hv_1.spice"

PORTS = ["SLEEP", "DROWSY", "VVSS", "VDD", "VSS"]

# tri-modal footer, Figure 1 of the multimodal power gating paper
# device, parameter section, drain, gate, source, body
FIGURE1 = {
    "XMS": ("ms", "VVSS", "GS", "VSS", "VSS"),
    "XMS1": ("ms1", "GS", "SLEEP", "VDD", "VDD"),
    "XMS2": ("ms2", "GS", "SLEEP", "X", "VSS"),
    "XMD1": ("md", "X", "DROWSY", "VVSS", "VSS"),
    "XMD2": ("md", "X", "DROWSY_N", "VSS", "VSS"),
    "XINVN": ("inverter.nmos", "DROWSY_N", "DROWSY", "VSS", "VSS"),
    "XINVP": ("inverter.pmos", "DROWSY_N", "DROWSY", "VDD", "VDD"),
}


def parse(text):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("first line is not a title comment")

    # join continuation lines
    cards = []
    for line in lines[1:]:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"continuation with nothing to continue: {line}")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)

    # read the subcircuit
    subckt = None
    devices = {}
    ended = False
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise ValueError("more than one .subckt")
            subckt = {"name": words[1], "ports": words[2:]}
        elif head == ".ends":
            if subckt is None or ended:
                raise ValueError(".ends without its .subckt")
            ended = True
        elif head.startswith("x"):
            if subckt is None or ended:
                raise ValueError(f"device outside the subcircuit: {card}")
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise ValueError(f"device with fewer than four terminals and a model: {card}")
            values = dict(word.split("=", 1) for word in words[6:])
            devices[words[0]] = {"nets": tuple(words[1:5]), "model": words[5], "values": values}
        else:
            raise ValueError(f"unexpected card: {card}")
    if subckt is None or not ended:
        raise ValueError("no complete .subckt")
    subckt["devices"] = devices
    return subckt


def um(text):
    assert text.endswith("u"), f"{text} is not in um"
    return float(text[:-1])


def expected_sizes(params, section):
    if section == "inverter.nmos":
        inverter = params.inverter
        return inverter.nmos_model, inverter.wn_um, inverter.ln_um
    if section == "inverter.pmos":
        inverter = params.inverter
        return inverter.pmos_model, inverter.wp_um, inverter.lp_um
    device = getattr(params, section)
    return device.model, device.w_um, device.l_um


def check_against_params(netlist, params):
    print(f"schematic: {len(netlist['devices'])} devices of {params.cell}")
    assert netlist["name"] == params.cell
    assert netlist["ports"] == PORTS
    assert sorted(netlist["devices"]) == sorted(FIGURE1)

    for name, (section, *nets) in FIGURE1.items():
        device = netlist["devices"][name]
        model, w_um, l_um = expected_sizes(params, section)
        print(f"schematic:   {name} {' '.join(device['nets'])} {device['model']}")
        assert device["nets"] == tuple(nets), name
        assert device["model"] == model, name
        assert um(device["values"]["w"]) == pytest.approx(w_um), name
        assert um(device["values"]["l"]) == pytest.approx(l_um), name
        assert device["values"]["m"] == "1", name
        for key in ("ad", "as", "pd", "ps"):
            assert key not in device["values"], (name, key)

    fingers = {"XMS": params.ms.fingers, "XMS1": params.ms1.fingers}
    for name in FIGURE1:
        assert netlist["devices"][name]["values"]["ng"] == str(fingers.get(name, 1)), name


def test_parser_refuses_garbled():
    print("schematic: the test parser refuses a garbled netlist")
    with pytest.raises(ValueError):
        parse("")
    with pytest.raises(ValueError):
        parse("* title\n.subckt a B C\nXM1 B C sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(ValueError):
        parse("* title\n.subckt a B C\nXM1 B C C C sg13_lv_nmos w=1u\n")


def test_footer_netlist():
    params = load(FOOTER)
    text = footer_netlist(params)
    lines = text.splitlines()
    print(f"schematic: title '{lines[0]}'")
    assert lines[0].startswith("* ugm_tmfooter_hv_1")
    assert "ugmora.schematic" in lines[1]
    assert "params/ugm_tmfooter_hv_1.toml" in lines[1]
    assert "do not edit" in lines[1].lower()
    assert lines[-1] == ".ends"
    assert f".subckt ugm_tmfooter_hv_1 {' '.join(PORTS)}" in lines
    check_against_params(parse(text), params)

    xms = parse(text)["devices"]["XMS"]["values"]
    assert (xms["w"], xms["l"], xms["ng"]) == ("16u", "0.45u", "8")


def test_committed_netlist_is_current():
    print(f"schematic: {NETLIST.relative_to(REPO)} matches the resolved set it is built from")
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make schematic"
    assert NETLIST.read_text() == footer_netlist(load(RESOLVED))


def test_netlist_follows_params(tmp_path):
    text = FOOTER.read_text()
    for old in ("w_um = 16.0", "fingers = 8"):
        assert text.count(old) == 1, old
    copy = tmp_path / "wide.toml"
    copy.write_text(text.replace("w_um = 16.0", "w_um = 24.0").replace("fingers = 8", "fingers = 12"))
    print("schematic: MS at 24 um in 12 fingers")

    params = load(copy)
    output = write_footer(params, tmp_path / "out" / "wide.spice")
    netlist = parse(output.read_text())
    check_against_params(netlist, params)
    xms = netlist["devices"]["XMS"]["values"]
    assert (um(xms["w"]), int(xms["ng"])) == (24.0, 12)


@pytest.mark.parametrize("model, w_um, l_um, fingers", [
    ("sg13_hv_pmos", "3.0", "0.4", 4),
    ("sg13_lv_pmos", "0.6", "0.13", 2),
], ids=["hv_4", "lv_2"])
def test_ms1_fingers_follow_params(tmp_path, model, w_um, l_um, fingers):
    text = FOOTER.read_text()
    old = 'model = "sg13_lv_pmos"\nw_um = 1.0\nl_um = 0.13\n'
    assert text.count(old) == 1
    copy = tmp_path / "pull_up.toml"
    copy.write_text(text.replace(old, f'model = "{model}"\nw_um = {w_um}\nl_um = {l_um}\nfingers = {fingers}\n'))
    print(f"schematic: MS1 {model} at {w_um} um in {fingers} fingers")

    params = load(copy)
    netlist = parse(write_footer(params, tmp_path / "pull_up.spice").read_text())
    check_against_params(netlist, params)
    xms1 = netlist["devices"]["XMS1"]
    print(f"schematic:   XMS1 {xms1['model']} {xms1['values']}")
    assert (xms1["model"], um(xms1["values"]["w"]), um(xms1["values"]["l"]), xms1["values"]["ng"]) == (
        model, float(w_um), float(l_um), str(fingers))


def test_command_line(tmp_path):
    output = tmp_path / "cell" / "footer.spice"
    print(f"schematic: python -m ugmora.schematic into {output.name}")
    result = subprocess.run(
        [sys.executable, "-m", "ugmora.schematic", str(FOOTER), str(output)],
        cwd=REPO, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    assert f"wrote {output}" in result.stdout
    assert output.read_text() == footer_netlist(load(FOOTER))


def test_command_line_refuses_bad_params(tmp_path):
    output = tmp_path / "bad.spice"
    bad = REPO / "tests" / "cases" / "params" / "kit_nokit.toml"
    print(f"schematic: python -m ugmora.schematic refuses {bad.name}")
    result = subprocess.run(
        [sys.executable, "-m", "ugmora.schematic", str(bad), str(output)],
        cwd=REPO, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 1
    assert "nokit" in result.stderr
    assert not output.exists()
