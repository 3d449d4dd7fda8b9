"""Section bench figures against a second simulation and a hand calculation, at tt"""

import dataclasses
from pathlib import Path

import pytest

from ugmora.bench import BenchError, modes, wakeup
from ugmora.bench.hand import GATE_HIGH_A_PER_UM, OFF_A_PER_UM, deep_sleep
from ugmora.bench.section import read_section
from ugmora.bench.settle import settle
from ugmora.bench.spice import Setup, figures, run
from ugmora.characterise.grid import ramp_ns
from ugmora.params import load

REPO = Path(__file__).resolve().parents[1]
PARAMS = REPO / "params"

# the long transient enters drowsy from the settled active state, holds, then wakes
DROWSY_AT_US = 1
SLEEP_AT_US = 2
HOLD_US = 120


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return Setup.standalone("tt", tmp_path_factory.mktemp("bench_tt"))


@pytest.fixture(scope="module")
def section(tt):
    return read_section(tt.netlist)


@pytest.fixture(scope="module")
def tt_modes(tt, section):
    print("bench: modes at tt, the section as x0 and one m = 31 instance")
    return modes.run(tt, section)


def test_explicit_section_matches_the_m_form(tt, section, tt_modes):
    print("bench: modes at tt with 32 explicit bits against the m = 31 form")
    explicit = dataclasses.replace(tt, folder=tt.folder / "explicit")
    values = modes.run(explicit, dataclasses.replace(section, explicit=True))
    for name in modes.FIGURES:
        print(f"bench: {name} {tt_modes[name]:.6g} as m = 31, {values[name]:.6g} explicit")
        assert values[name] == pytest.approx(tt_modes[name], rel=0.01, abs=0.01)
    assert tt_modes["sleep_told_apart"] == 0


def test_deep_sleep_leakage_by_hand(tt_modes):
    print("bench: deep-sleep leakage at tt against the hand calculation over the section")
    paths = deep_sleep(load(PARAMS / "resolved" / "ugm_tmfooter_hv_1.toml"))
    for name, current in paths.items():
        print(f"bench: {name}: {current * 1e12:.2f} pA")
    hand = sum(paths.values()) * 1e9
    print(f"bench: hand calculation {hand:.4f} nA, bench {tt_modes['leak_sleep_na']:.4f} nA")
    assert 0.75 < hand / tt_modes["leak_sleep_na"] < 1.33


def test_single_device_figures(tt):
    print("bench: the hand calculation's per-um currents against single-device operating points at tt")
    body = ["VDD vdd 0 {vdd}",
            "XLP off_lp vdd vdd vdd sg13_lv_pmos w=1u l=0.13u", "VLP off_lp 0 0",
            "XHP off_hp vdd vdd vdd sg13_hv_pmos w=1u l=0.4u", "VHP off_hp 0 0",
            "XHN vdd g_hn off_hn 0 sg13_hv_nmos w=16u l=0.45u ng=8", "VGHN g_hn 0 0", "VHN off_hn 0 0",
            "XLNH high_ln vdd high_ln 0 sg13_lv_nmos w=0.15u l=0.13u", "VLNH high_ln 0 0"]
    probes = {"off_lp": ("vlp", 1, OFF_A_PER_UM["sg13_lv_pmos"]),
              "off_hp": ("vhp", 1, OFF_A_PER_UM["sg13_hv_pmos"]),
              "off_hn": ("vhn", 16, OFF_A_PER_UM["sg13_hv_nmos"]),
              "high_ln": ("vlnh", 0.15, GATE_HIGH_A_PER_UM["sg13_lv_nmos"])}
    control = ["op", *(f'echo "ugm: {name} = $&i({source})"' for name, (source, _, _) in probes.items())]
    values = figures(run(tt, "devices", body, control), list(probes), "devices")
    for name, (_, width, table) in probes.items():
        per_um = abs(values[name]) / width
        print(f"bench: {name}: {per_um * 1e12:.4f} pA/um, table {table * 1e12:.4f}")
        assert per_um == pytest.approx(table, rel=0.05, abs=0)


def test_wake_that_never_comes_fails(tt, section, monkeypatch):
    print("bench: a wakeup window that ends before VVSS falls fails the bench")
    monkeypatch.setattr(wakeup, "WINDOW", 0.3e-9)
    drowsy = settle(tt, section, "drowsy", modes.MODES["drowsy"], 1)
    with pytest.raises(BenchError, match="VVSS did not fall to 5% of VDD within 0.3 ns"):
        wakeup.wake(tt, section, drowsy)


def test_drowsy_by_long_transient(tt, section, tt_modes):
    print(f"bench: drowsy VVSS and ready time at tt against a {HOLD_US} us transient from the active state")
    stored = 0
    active = settle(tt, section, "active", modes.MODES["active"], stored)
    drowsy = settle(tt, section, "drowsy", modes.MODES["drowsy"], stored).require_kept()
    assert tt_modes["vvss_drowsy_mv"] == pytest.approx(drowsy.vvss * 1e3)
    ready_ns, rush_ma = wakeup.wake(tt, section, drowsy)

    vdd = tt.corner.vdd
    ramp = ramp_ns(wakeup.SLEEP_SLEW_NS) * 1e-3
    levels = dataclasses.replace(
        modes.MODES["active"],
        drowsy=f"PWL(0 0 {DROWSY_AT_US}u 0 {DROWSY_AT_US + 0.001}u {{vdd}})",
        sleep=f"PWL(0 0 {SLEEP_AT_US}u 0 {SLEEP_AT_US + 0.001}u {{vdd}} {HOLD_US}u {{vdd}} {HOLD_US + ramp}u 0)")
    body = [f'.include "{tt.netlist}"', *section.definitions(), *section.lines(levels)]
    body += [f"VTICK tick 0 PULSE(0 1 {HOLD_US}u 5p 5p 5p 20p)", "RTICK tick 0 1k"]
    body += [f".ic v({node})={value:.9g}" for node, value in sorted(active.voltages.items())]
    control = [f"tran 100n {HOLD_US + 0.05}u",
               f"meas tran held find v(vvss) at={HOLD_US}u",
               f"meas tran earlier find v(vvss) at={0.8 * HOLD_US}u",
               f"meas tran wake trig v(sleep) val={vdd / 2} fall=1 targ v(vvss) val={wakeup.AWAKE * vdd} fall=1",
               f"meas tran high max i(vss) from={HOLD_US}u",
               f"meas tran low min i(vss) from={HOLD_US}u",
               "let ready = wake * 1e9",
               "let peak = max(abs(high), abs(low)) * 1e3",
               *(f'echo "ugm: {name} = $&{name}"' for name in ("held", "earlier", "ready", "peak"))]
    values = figures(run(tt, "long_drowsy", body, control), ["held", "earlier", "ready", "peak"], "long")

    print(f"bench: drowsy VVSS {drowsy.vvss * 1e3:.3f} mV settled, {values['held'] * 1e3:.3f} mV after "
          f"{HOLD_US} us ({values['earlier'] * 1e3:.3f} mV at {0.8 * HOLD_US:g} us)")
    assert abs(values["held"] - values["earlier"]) < 0.2e-3
    assert values["held"] == pytest.approx(drowsy.vvss, abs=1e-3)
    print(f"bench: ready {ready_ns:.4f} ns from the settled state, {values['ready']:.4f} ns after the transient; "
          f"peak ground current {rush_ma:.4f} and {values['peak']:.4f} mA")
    assert values["ready"] == pytest.approx(ready_ns, rel=0.1)
    assert values["peak"] == pytest.approx(rush_ma, rel=0.1)


def test_drowsy_with_word_lines_high(tt, section, tt_modes):
    print("bench: a drowsy section whose word lines are held high (GATE 1), stored 0, at tt")
    levels = dataclasses.replace(modes.MODES["drowsy"], gate=1)
    state = settle(tt, section, "drowsy_gate_high", levels, 0)
    print(f"bench: VVSS {state.vvss * 1e3:.1f} mV against {tt_modes['vvss_drowsy_mv']:.1f} mV, leakage "
          f"{state.leakage * 1e6:.2f} uA against {tt_modes['leak_drowsy_na']:.3f} nA")
    assert state.vvss > 1.5 * tt_modes["vvss_drowsy_mv"] * 1e-3
    assert state.leakage > 1000 * tt_modes["leak_drowsy_na"] * 1e-9
