"""delay_loss bench tests: the wire, the deck, the figures, and a hand model at ss"""

import dataclasses
from pathlib import Path

import pytest

from ugmora.bench import BenchError, delay
from ugmora.bench.hand import delay_loss_fall
from ugmora.bench.section import read_section
from ugmora.bench.spice import Setup, figures

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "delay"
# the hand model leaves out the VVSS capacitance; on the default footer it gives 1.21 (tt) and 1.45 (ss)
# times the bench's fall loss (doc/sizing.rst), and the band catches a factor of 2 either way
HAND_BAND = (1.0, 1.9)


# the wire
def test_section_wire_is_half_the_section():
    wire = delay.section_wire()
    print(f"delay_loss: wire {wire.length_um:g} um, {wire.ohm:.1f} ohm with the link")
    assert delay.cell_width_um() == pytest.approx(4.32)
    assert wire.length_um == pytest.approx(16 * 4.32)
    assert wire.ohm == pytest.approx(26.0 + 274.1)


def test_wire_ladder_lines():
    wire = delay.Wire(40.0, ohm_per_um=2.0, ff_per_um=0.1, link_ohm=20.0, sections=4)
    lines = wire.lines()
    print("\n".join(lines))
    assert lines[0] == "RLINK VF W0 20"
    assert sum(float(line.split()[3]) for line in lines if line.startswith("RW")) == pytest.approx(80.0)
    assert sum(float(line.split()[3][:-1]) for line in lines if line.startswith("CW")) == pytest.approx(4.0)
    assert wire.far == "W4"


@pytest.mark.parametrize("change, message", [
    ({"sections": 3}, "at least 4 RC sections"), ({"sections": 6 - 1}, "an even number"),
    ({"ohm_per_um": 0.0}, "must be positive"), ({"link_ohm": -1.0}, "must be positive"),
    ({"length_um": 0.0}, "must be positive"), ({"ff_per_um": -0.1}, "must be positive"),
])
def test_bad_wire_fails(change, message):
    print(f"delay_loss: wire with {change}")
    with pytest.raises(BenchError, match=message):
        dataclasses.replace(delay.Wire(40.0), **change)


@pytest.mark.parametrize("case, message", [
    ("absent.lef", "no LEF"), ("two_sizes.lef", "expected one SIZE line, found 2"),
    ("garbled_size.lef", "expected one SIZE line, found 0"), ("zero_size.lef", "is not positive"),
])
def test_bad_lef_fails(case, message):
    print(f"delay_loss: bit width from {case}")
    with pytest.raises(BenchError, match=message):
        delay.cell_width_um(CASES / case)


# the holding cells
@pytest.mark.parametrize("k", [1, 2, 5, 16])
def test_holders_fill_the_section(k):
    wire = delay.section_wire()
    groups = delay.holders(32, k, wire)
    print(f"delay_loss: K {k}: holders {groups}")
    assert groups[0] == ("W0", 16)
    assert sum(count for _, count in groups) == 32 - k
    assert all(node != wire.far for node, _ in groups)
    counts = [count for node, count in groups[1:]]
    assert counts == sorted(counts) and (not counts or counts[-1] - counts[0] <= 1)


@pytest.mark.parametrize("k", [0, 17])
def test_k_out_of_range_fails(k):
    print(f"delay_loss: K of {k} in a section of 32")
    with pytest.raises(BenchError, match=f"K is {k}; it must be at least 1 and at most the 16 cells"):
        delay.holders(32, k, delay.section_wire())


# the figures
@pytest.mark.parametrize("kit, floor", [(3.0, 4.0), (4.0, 3.0)])
def test_bench_takes_the_worse_slew(monkeypatch, kit, floor):
    print(f"delay_loss: {kit}% at the kit's slew and {floor}% at the floor")
    def fake(setup, section, slew_ns, log, **options):
        loss = kit if slew_ns == delay.SLEW_NS else floor
        return {"loss_pct": loss, "loss_fall_pct": loss - 1, "loss_rise_pct": loss, "delay_fall_ps": 300.0,
                "delay_rise_ps": 320.0, "vvss_peak_mv": 70.0, "wire_ohm": 300.1}, None, None
    monkeypatch.setattr(delay, "measure", fake)
    values = delay.run(None, None, log=lambda text: None)
    assert values["loss_pct"] == 4.0
    assert (values["loss_kit_slew_pct"], values["loss_floor_slew_pct"]) == (kit, floor)
    assert (values["loss_fall_pct"], values["loss_rise_pct"]) == (3.0, 4.0)


def test_explicit_section_is_refused(capsys):
    from ugmora.bench.__main__ import main
    print("delay_loss: --explicit")
    assert main(["delay_loss", "--corner", "ss", "--explicit"]) == 1
    assert "--explicit is for modes and wakeup" in capsys.readouterr().err


@pytest.mark.parametrize("footer, tied, worse", [
    ({"fall": 110e-12, "rise": 102e-12}, {"fall": 100e-12, "rise": 100e-12}, 10.0),
    ({"fall": 102e-12, "rise": 110e-12}, {"fall": 100e-12, "rise": 100e-12}, 10.0),
])
def test_loss_is_the_worse_edge(footer, tied, worse):
    loss = delay.losses(footer, tied)
    print(f"delay_loss: losses {loss}")
    assert max(loss.values()) == pytest.approx(worse)
    assert min(loss.values()) == pytest.approx(2.0)


def test_garbled_figure_line_fails():
    print("delay_loss: a figure line that does not parse")
    with pytest.raises(BenchError, match="rise is 'three', not a number"):
        figures("ugm: fall = 3.4E-10\nugm: rise = three\n", ("fall", "rise"))
    with pytest.raises(BenchError, match="unparsed line 'ugm: rise 3.4E-10'"):
        figures("ugm: fall = 3.4E-10\nugm: rise 3.4E-10\n", ("fall", "rise"))
    with pytest.raises(BenchError, match="rise"):
        figures("ugm: fall = 3.4E-10\n", ("fall", "rise"))


def test_missing_netlist_fails(tmp_path):
    print("delay_loss: no extracted footer")
    with pytest.raises(BenchError, match="no extracted netlist"):
        Setup.standalone("ss", tmp_path, footer=tmp_path / "absent.spice")


def test_hand_model_inputs():
    print("delay_loss: the hand model's sense and its inputs")
    base = delay_loss_fall(600.0, 400.0, 100e-6, 60e-12, 300e-12, 1.08)
    assert base == pytest.approx(100 * 1000 * 100e-6 * 60e-12 / (0.6 * 1.08) / 300e-12)
    assert delay_loss_fall(600.0, 400.0, 200e-6, 60e-12, 300e-12, 1.08) == pytest.approx(2 * base)
    assert delay_loss_fall(600.0, 400.0, 100e-6, 60e-12, 600e-12, 1.08) == pytest.approx(base / 2)
    for bad in ((0.0, 400.0, 1e-4, 6e-11, 3e-10, 1.08), (600.0, 400.0, -1e-4, 6e-11, 3e-10, 1.08)):
        with pytest.raises(BenchError, match="needs a positive"):
            delay_loss_fall(*bad)


# simulations at ss on the built footer and bit
@pytest.fixture(scope="module", params=["ss", "tt"])
def corner(request, tmp_path_factory):
    setup = Setup.standalone(request.param, tmp_path_factory.mktemp(f"delay_{request.param}"))
    return setup, read_section(setup.netlist)


@pytest.fixture(scope="module")
def ss(tmp_path_factory):
    return Setup.standalone("ss", tmp_path_factory.mktemp("delay_ss"))


@pytest.fixture(scope="module")
def section(ss):
    return read_section(ss.netlist)


@pytest.fixture(scope="module")
def bench(corner):
    setup, section = corner
    return (setup, section, *delay.measure(setup, section))


def hand(setup, section, tied, wire_ohm):
    on = delay.on_resistance(setup, section)
    return delay_loss_fall(on, wire_ohm, tied["fall_ipeak"], tied["fall_slew"], tied["fall"], setup.corner.vdd)


def test_fall_loss_against_the_hand_model(bench):
    setup, section, values, tied, _ = bench
    on = delay.on_resistance(setup, section)
    by_hand = hand(setup, section, tied, delay.section_wire().ohm)
    ratio = by_hand / values["loss_fall_pct"]
    print(f"delay_loss: {setup.corner.name}, on-resistance {on:.1f} ohm, wire {delay.section_wire().ohm:.1f} ohm, "
          f"peak {tied['fall_ipeak'] * 1e6:.1f} uA, Q slew {tied['fall_slew'] * 1e12:.1f} ps: hand {by_hand:.2f}% "
          f"against the bench's {values['loss_fall_pct']:.2f}%, ratio {ratio:.2f}")
    assert HAND_BAND[0] <= ratio <= HAND_BAND[1]


def test_planted_factor_of_two_is_caught(bench):
    setup, section, values, tied, _ = bench
    by_hand = hand(setup, section, tied, delay.section_wire().ohm)
    for factor in (2.0, 0.5):
        ratio = by_hand / (factor * values["loss_fall_pct"])
        print(f"delay_loss: {setup.corner.name}, the bench's fall loss times {factor}: ratio {ratio:.2f}")
        assert not HAND_BAND[0] <= ratio <= HAND_BAND[1]


def test_planted_missing_wire_is_caught(bench):
    setup, section, _, tied, _ = bench
    print(f"delay_loss: {setup.corner.name}, the bench run with almost no wire and link, against the hand model "
          "with them")
    bare = delay.Wire(delay.section_wire().length_um, ohm_per_um=1e-6, ff_per_um=0.0, link_ohm=1e-6)
    planted, _, _ = delay.measure(setup, section, wire=bare)
    ratio = hand(setup, section, tied, delay.section_wire().ohm) / planted["loss_fall_pct"]
    print(f"delay_loss: fall loss without the wire {planted['loss_fall_pct']:.2f}%, ratio {ratio:.2f}")
    assert not HAND_BAND[0] <= ratio <= HAND_BAND[1]


def test_hand_model_without_the_wire_is_caught(bench):
    setup, section, values, tied, _ = bench
    ratio = hand(setup, section, tied, 1e-6) / values["loss_fall_pct"]
    print(f"delay_loss: {setup.corner.name}, the hand model without the wire against the bench with it: "
          f"ratio {ratio:.2f}")
    assert not HAND_BAND[0] <= ratio <= HAND_BAND[1]


def test_bench_figures(bench):
    setup, _, values, tied, footer = bench
    print(f"delay_loss: {setup.corner.name} figures {values}")
    assert values["loss_pct"] == max(values["loss_fall_pct"], values["loss_rise_pct"])
    assert footer["fall"] > tied["fall"] and footer["rise"] > tied["rise"]
    assert 0 < values["vvss_peak_mv"] < 200
