"""Latch-bit schematic tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from test_schematic import parse, um
from ugmora.params import LATCH_STAGES, load_latch
from ugmora.schematic import LATCH_PORTS, latch_netlist

REPO = Path(__file__).resolve().parents[1]
LATCH = REPO / "params" / "ugm_latbit_1.toml"
NETLIST = REPO / "cells" / "ugm_latbit_1" / "ugm_latbit_1.spice"

# devices whose sources the footer switches
STORAGE = ("XFN", "XKN2", "XON")


@pytest.fixture(scope="module")
def netlist():
    return parse(latch_netlist(load_latch(LATCH)))


def terminals(device):
    drain, gate, source, body = device["nets"]
    return drain, gate, source, body


def test_ports_and_sizes(netlist):
    params = load_latch(LATCH)
    print(f"latch schematic: {len(netlist['devices'])} devices, ports {' '.join(netlist['ports'])}")
    assert netlist["name"] == "ugm_latbit_1"
    assert netlist["ports"] == list(LATCH_PORTS)
    assert len(netlist["devices"]) == 6 + 2 * params.keeper.stack
    stack = range(1, params.keeper.stack + 1)
    for section in ("write", "forward", "output", "keeper"):
        stage = getattr(params, section)
        letter = section[0].upper()
        for polarity, model, w_um, l_um in (("N", stage.nmos_model, stage.wn_um, stage.ln_um),
                                            ("P", stage.pmos_model, stage.wp_um, stage.lp_um)):
            names = [f"XK{polarity}{index}" for index in stack] if section == "keeper" else [f"X{letter}{polarity}"]
            for name in names:
                device = netlist["devices"][name]
                print(f"latch schematic:   {name} {device['model']} w={device['values']['w']}")
                assert device["model"] == model
                assert um(device["values"]["w"]) == pytest.approx(w_um)
                assert um(device["values"]["l"]) == pytest.approx(l_um)


def test_keeper_stacks_in_series(netlist):
    print("latch schematic: the keeper runs S, KN1, VVSS and S, KP1, VDD, gates on SN")
    devices = netlist["devices"]
    assert terminals(devices["XKN1"]) == ("S", "SN", "KN1", "VSS")
    assert terminals(devices["XKN2"]) == ("KN1", "SN", "VVSS", "VSS")
    assert terminals(devices["XKP1"]) == ("S", "SN", "KP1", "VDD")
    assert terminals(devices["XKP2"]) == ("KP1", "SN", "VDD", "VDD")


def test_no_inverter_on_d(netlist):
    print("latch schematic: D reaches only the write gate's source and drain")
    on_d = {name: terminals(device) for name, device in netlist["devices"].items() if "D" in device["nets"]}
    assert sorted(on_d) == ["XWN", "XWP"]
    for name, (drain, gate, source, body) in on_d.items():
        assert gate != "D", f"{name} takes D on its gate"
        assert "D" in (drain, source)


def test_storage_sources_on_vvss(netlist):
    print("latch schematic: forward, keeper and output NMOS sources on VVSS, none on VSS")
    devices = netlist["devices"]
    for name in STORAGE:
        assert terminals(devices[name])[2] == "VVSS", name
    assert not [name for name, device in devices.items() if "VSS" in terminals(device)[:3]]
    on_vvss = sorted(name for name, device in devices.items() if "VVSS" in device["nets"])
    assert on_vvss == sorted(STORAGE)
    for name in on_vvss:
        drain, gate, source, body = terminals(devices[name])
        assert source == "VVSS" and "VVSS" not in (drain, gate, body), name


def test_only_vss_on_the_substrate(netlist):
    print("latch schematic: every NMOS body is VSS and every PMOS body is VDD")
    for name, device in netlist["devices"].items():
        body = terminals(device)[3]
        expected = "VSS" if device["model"].endswith("nmos") else "VDD"
        assert body == expected, f"{name} body on {body}"


def test_gates_held_low_in_standby_are_nmos(netlist):
    print("latch schematic: GATE, low in standby, reaches NMOS gates only")
    on_gate = [name for name, device in netlist["devices"].items() if terminals(device)[1] == "GATE"]
    assert on_gate == ["XWN"]
    for name in on_gate:
        assert netlist["devices"][name]["model"].endswith("nmos"), f"{name} is a PMOS held on by GATE in standby"


def test_checks_catch_an_inverter_on_d():
    print("latch schematic: a planted inverter on D fails the D check")
    text = latch_netlist(load_latch(LATCH)).replace(".ends", "XBN DB D VVSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n.ends")
    planted = parse(text)
    on_d = [name for name, device in planted["devices"].items() if terminals(device)[1] == "D"]
    assert on_d == ["XBN"]
    with pytest.raises(AssertionError):
        test_no_inverter_on_d(planted)
    with pytest.raises(AssertionError):
        test_storage_sources_on_vvss(planted)


def test_checks_catch_a_vvss_body():
    print("latch schematic: an NMOS body on VVSS fails the substrate check")
    text = latch_netlist(load_latch(LATCH)).replace("XFN SN S VVSS VSS", "XFN SN S VVSS VVSS")
    with pytest.raises(AssertionError):
        test_only_vss_on_the_substrate(parse(text))


def test_committed_netlist_is_current():
    print(f"latch schematic: {NETLIST.relative_to(REPO)} matches its parameters")
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make schematic"
    assert NETLIST.read_text() == latch_netlist(load_latch(LATCH))


def test_command_line(tmp_path):
    output = tmp_path / "latch.spice"
    print(f"latch schematic: python -m ugmora.schematic into {output.name}")
    result = subprocess.run([sys.executable, "-m", "ugmora.schematic", str(LATCH), str(output)],
                            cwd=REPO, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "10 devices" in result.stdout
    assert output.read_text() == latch_netlist(load_latch(LATCH))
