"""Liberty cells from measured figures"""

from pathlib import Path

import klayout.db as db
from liberty.types import Attribute, EscapedString, Group

from ugmora.characterise import CharacteriseError, footer, latch
from ugmora.characterise.grid import CONSTRAINT_SLEWS, LOADS, SLEWS
from ugmora.characterise.liberty import (CONSTRAINT_TEMPLATE, DELAY_TEMPLATE, PASSIVE_TEMPLATE,
                                         POWER_TEMPLATE, PULSE_TEMPLATE, attributes, figure, pin, table)
from ugmora.devices import LAYERS

REPO = Path(__file__).resolve().parents[2]

# seconds to ns, farads to pF, joules to pJ (V^2 pF), watts to pW
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def area_um2(gds, cell):
    """Area inside the prBoundary of the drawn cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise CharacteriseError(f"no layout {gds}; run `make layout`")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CharacteriseError(f"cannot read {gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise CharacteriseError(f"{gds} has no cell {cell}")
    layer, datatype = LAYERS["prBoundary"]
    index = layout.find_layer(layer, datatype)
    if index is None or top.bbox_per_layer(index).empty():
        raise CharacteriseError(f"{gds}: {cell} has no prBoundary")
    box = top.bbox_per_layer(index)
    return round(box.width() * box.height() * layout.dbu ** 2, 6)


def _grid(figures, arc, name, edge, scale):
    return [[figures[f"{arc}_{i}_{j}_{name}_{edge}"] * scale for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def _delay_timing(figures, arc, related, timing_type, sense):
    timing = Group("timing", [])
    attributes(timing, related_pin=EscapedString(related), timing_sense=sense, timing_type=timing_type)
    for name, kind in (("cell_rise", ("delay", "rise")), ("rise_transition", ("slew", "rise")),
                       ("cell_fall", ("delay", "fall")), ("fall_transition", ("slew", "fall"))):
        timing.groups.append(table(name, DELAY_TEMPLATE, _grid(figures, arc, *kind, NS), [SLEWS, LOADS]))
    return timing


def _output_power(figures, arc, related):
    power = Group("internal_power", [])
    attributes(power, related_pin=EscapedString(related))
    for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        power.groups.append(table(name, POWER_TEMPLATE, _grid(figures, arc, "energy", edge, PJ), [SLEWS, LOADS]))
    return power


def _constraints(figures, related, timing_type, kind):
    timing = Group("timing", [])
    attributes(timing, related_pin=EscapedString(related), timing_type=timing_type)
    for name, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
        values = [[latch.constraint_value(figures[f"{kind}_{edge}_{i}_{j}"]) * NS
                   for j in range(len(CONSTRAINT_SLEWS))] for i in range(len(CONSTRAINT_SLEWS))]
        timing.groups.append(table(name, CONSTRAINT_TEMPLATE, values, [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS]))
    return timing


def worst(values):
    """The greatest of the measured values."""
    values = list(values)
    if not values:
        raise CharacteriseError("no values to take the worst of")
    return max(values)


def _pulse(figures, related, edge):
    timing = Group("timing", [])
    attributes(timing, related_pin=EscapedString(related), timing_type="min_pulse_width")
    widths = [worst(figures[f"pulse_{level}_{i}"] for level in latch.PULSE_LEVELS) * NS
              for i in range(len(CONSTRAINT_SLEWS))]
    timing.groups.append(table(f"{edge}_constraint", PULSE_TEMPLATE, [widths], [CONSTRAINT_SLEWS]))
    return timing


def _passive_power(figures, prefix, when, first, second):
    """Mean over both stored levels of the VDD energy of an input's edges; first and second name
    the measured windows that become rise_power and fall_power."""
    power = Group("internal_power", [])
    if when:
        attributes(power, when=EscapedString(when))
    for name, edge in (("rise_power", first), ("fall_power", second)):
        values = [sum(figures[f"{prefix}_{stored}_{i}_{edge}_energy"] for stored in (0, 1)) / 2 * PJ
                  for i in range(len(SLEWS))]
        power.groups.append(table(name, PASSIVE_TEMPLATE, [values], [SLEWS]))
    return power


def _capacitances(figures, prefix, swing, index=None):
    """Rise and fall capacitance, each the greater over both stored levels, and their mean."""
    middle = f"_{index}" if index is not None else ""
    rise = worst(figures[f"{prefix}_{stored}{middle}_rise_charge"] for stored in (0, 1)) / swing * PF
    fall = worst(figures[f"{prefix}_{stored}{middle}_fall_charge"] for stored in (0, 1)) / swing * PF
    return (rise + fall) / 2, rise, fall


def latch_cell(figures, corner, area):
    cell = Group("cell", [latch.CELL])
    attributes(cell, area=area, dont_touch="true", dont_use="true")

    # leakage of each state and their mean
    leakages = {state: figures[latch.leakage_key(state)] * PW for state in latch.LEAKAGE_STATES}
    attributes(cell, cell_leakage_power=sum(leakages.values()) / len(leakages))
    for (d, gate, q), value in leakages.items():
        group = Group("leakage_power", [])
        when = f"{'' if d else '!'}D & {'' if gate else '!'}GATE & {'!' if gate else ''}GATE_N & {'' if q else '!'}Q"
        attributes(group, value=value, when=EscapedString(when))
        cell.groups.append(group)

    index = latch.SLEWS.index(latch.CAPACITANCE_SLEW)
    vdd = corner.vdd

    # output
    output = pin("Q", "output", function=EscapedString("IQ"), min_capacitance=LOADS[0], max_capacitance=LOADS[-1])
    output.groups += [_delay_timing(figures, "dq", "D", "combinational", "positive_unate"),
                      _delay_timing(figures, "gq", "GATE", "rising_edge", "non_unate"),
                      _delay_timing(figures, "gq", "GATE_N", "falling_edge", "non_unate"),
                      _output_power(figures, "dq", "D"), _output_power(figures, "gq", "GATE"),
                      _output_power(figures, "gq", "GATE_N")]

    # data input; while transparent D also charges S and overrides the keeper
    mean, rise, fall = _capacitances(figures, "d_closed", vdd, index)
    _, open_rise, open_fall = _capacitances(figures, "d_open", vdd)
    data = pin("D", "input", mean, rise, fall, max_transition=SLEWS[-1])
    data.attributes.append(Attribute("rise_capacitance_range", [figure(rise), figure(max(rise, open_rise))]))
    data.attributes.append(Attribute("fall_capacitance_range", [figure(fall), figure(max(fall, open_fall))]))
    data.groups += [_constraints(figures, "GATE", "setup_falling", "setup"),
                    _constraints(figures, "GATE", "hold_falling", "hold"),
                    _constraints(figures, "GATE_N", "setup_rising", "setup"),
                    _constraints(figures, "GATE_N", "hold_rising", "hold"),
                    _passive_power(figures, "d_closed", "!GATE & GATE_N", "rise", "fall")]

    # enable pair
    mean, rise, fall = _capacitances(figures, "gate", vdd, index)
    gate = pin("GATE", "input", mean, rise, fall, clock="true", max_transition=SLEWS[-1])
    gate.groups += [_pulse(figures, "GATE", "rise"), _passive_power(figures, "gate", "", "rise", "fall")]
    mean, rise, fall = _capacitances(figures, "gate_n", vdd, index)
    gate_n = pin("GATE_N", "input", mean, rise, fall, clock="true", max_transition=SLEWS[-1])
    gate_n.groups += [_pulse(figures, "GATE_N", "fall"), _passive_power(figures, "gate", "", "fall", "rise")]

    # switched ground, held at 0 V here
    mean, rise, fall = _capacitances(figures, "vvss", latch.VVSS_SWING)
    vvss = pin("VVSS", "inout", mean, rise, fall)

    state = Group("latch", ["IQ", "IQN"])
    attributes(state, enable=EscapedString("GATE & !GATE_N"), data_in=EscapedString("D"))
    cell.groups += [data, gate, gate_n, output, vvss, state]
    return cell


def footer_cell(figures, corner, area):
    cell = Group("cell", [footer.CELL])
    attributes(cell, area=area, dont_touch="true", dont_use="true")
    for name in footer.PINS:
        prefix = name.lower()
        rise = worst(figures[f"{prefix}_{other}_rise"] for other in (0, 1)) / corner.vdd * PF
        fall = worst(figures[f"{prefix}_{other}_fall"] for other in (0, 1)) / corner.vdd * PF
        cell.groups.append(pin(name, "input", (rise + fall) / 2, rise, fall, max_transition=SLEWS[-1]))

    # switched ground with the footer off
    rise = figures["vvss_off_rise"] / footer.VVSS_SWING * PF
    fall = figures["vvss_off_fall"] / footer.VVSS_SWING * PF
    cell.groups.append(pin("VVSS", "inout", (rise + fall) / 2, rise, fall))
    return cell
