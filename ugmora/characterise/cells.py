"""Liberty cells from measured figures"""

from pathlib import Path

import klayout.db as db
from liberty.types import Attribute, EscapedString, Group

from ugmora.characterise import CharacteriseError, footer, latch
from ugmora.characterise.grid import KIT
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


def _grid(figures, arc, name, edge, scale, grid):
    return [[figures[f"{arc}_{i}_{j}_{name}_{edge}"] * scale for j in range(len(grid.loads))]
            for i in range(len(grid.slews))]


def _delay_timing(figures, arc, related, timing_type, sense, grid):
    timing = Group("timing", [])
    attributes(timing, related_pin=EscapedString(related), timing_sense=sense, timing_type=timing_type)
    for name, kind in (("cell_rise", ("delay", "rise")), ("rise_transition", ("slew", "rise")),
                       ("cell_fall", ("delay", "fall")), ("fall_transition", ("slew", "fall"))):
        timing.groups.append(table(name, DELAY_TEMPLATE, _grid(figures, arc, *kind, NS, grid),
                                   [grid.slews, grid.loads]))
    return timing


def _output_power(figures, arc, related, own, grid):
    """Energy of the arc's output edges, less the energy that the related input's own stage draws on
    that input's edge (own: Q's edge to the input's edge), which its pin carries."""
    power = Group("internal_power", [])
    attributes(power, related_pin=EscapedString(related))
    for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        input_edge = OUTPUT_TO_INPUT_EDGE[arc][edge]
        values = [[figures[f"{arc}_{i}_{j}_energy_{edge}"] * PJ - own[input_edge][i] for j in range(len(grid.loads))]
                  for i in range(len(grid.slews))]
        power.groups.append(table(name, POWER_TEMPLATE, values, [grid.slews, grid.loads]))
    return power


# the input edge that drives each output edge of an arc
OUTPUT_TO_INPUT_EDGE = {"dq": {"rise": "rise", "fall": "fall"}, "gq": {"rise": "rise", "fall": "rise"}}


def _constraints(figures, related, timing_type, kind, grid):
    timing = Group("timing", [])
    attributes(timing, related_pin=EscapedString(related), timing_type=timing_type)
    slews = grid.constraint_slews
    for name, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
        values = [[latch.constraint_value(figures[f"{kind}_{edge}_{i}_{j}"]) * NS
                   for j in range(len(slews))] for i in range(len(slews))]
        timing.groups.append(table(name, CONSTRAINT_TEMPLATE, values, [slews, slews]))
    return timing


def worst(values):
    """The greatest of the measured values."""
    values = list(values)
    if not values:
        raise CharacteriseError("no values to take the worst of")
    return max(values)


def _pulse(figures, related, edge, grid):
    timing = Group("timing", [])
    attributes(timing, related_pin=EscapedString(related), timing_type="min_pulse_width")
    slews = grid.constraint_slews
    widths = [worst(latch.pulse_value(figures[f"pulse_{level}_{i}"], slew) for level in latch.PULSE_LEVELS) * NS
              for i, slew in enumerate(slews)]
    timing.groups.append(table(f"{edge}_constraint", PULSE_TEMPLATE, [widths], [slews]))
    return timing


def input_energies(figures, prefix, grid):
    """pJ of an input's own edges at each grid slew, for each stored level and as the greater of the two:
    {stored or "any": {edge: [values]}}."""
    count = len(grid.slews)
    energies = {stored: {edge: [figures[f"{prefix}_{stored}_{i}_{edge}_energy"] * PJ for i in range(count)]
                         for edge in ("rise", "fall")} for stored in (0, 1)}
    energies["any"] = {edge: [worst(energies[stored][edge][i] for stored in (0, 1)) for i in range(count)]
                       for edge in ("rise", "fall")}
    return energies


def _input_power(energies, conditions, edges, grid):
    """internal_power groups of an input pin: one for each stored level under its when condition,
    then one with no condition holding the greater. edges maps rise_power and fall_power to the
    measured edges."""
    groups = []
    for stored, when in [*conditions.items(), ("any", None)]:
        power = Group("internal_power", [])
        if when:
            attributes(power, when=EscapedString(when))
        for name, edge in edges.items():
            power.groups.append(table(name, PASSIVE_TEMPLATE, [energies[stored][edge]], [grid.slews]))
        groups.append(power)
    return groups


def _capacitances(figures, prefix, swing, index=None):
    """Rise and fall capacitance, each the greater over both stored levels, and their mean."""
    middle = f"_{index}" if index is not None else ""
    rise = worst(figures[f"{prefix}_{stored}{middle}_rise_charge"] for stored in (0, 1)) / swing * PF
    fall = worst(figures[f"{prefix}_{stored}{middle}_fall_charge"] for stored in (0, 1)) / swing * PF
    return (rise + fall) / 2, rise, fall


def least(values):
    """The least of the measured values."""
    values = list(values)
    if not values:
        raise CharacteriseError("no values to take the least of")
    return min(values)


def input_pin(name, figures, prefix, vdd, grid, extra=None, **extra_attributes):
    """An input pin with the kit's capacitance figures: at the middle slew, with ranges over every slew.
    extra: (rise, fall) of another state that widens the ranges upward."""
    slews = latch.passive_slews(grid)
    each = [_capacitances(figures, prefix, vdd / 2, index) for index in range(len(slews))]
    mean, rise, fall = each[slews.index(latch.CAPACITANCE_SLEW)]
    group = pin(name, "input", mean, rise, fall, max_transition=grid.slews[-1], **extra_attributes)
    for attribute, position in (("rise_capacitance_range", 1), ("fall_capacitance_range", 2)):
        low = least(values[position] for values in each)
        high = worst([*(values[position] for values in each), *([extra[position - 1]] if extra else [])])
        group.attributes.append(Attribute(attribute, [figure(low), figure(high)]))
    return group


def latch_cell(figures, corner, area, grid=KIT, name=latch.CELL, q_max_capacitance=None):
    """The bit cell's group. q_max_capacitance (pF) bounds Q where the footer's delay loss reaches
    its limit; the tables keep the kit's whole grid, so that they compare with the kit's cells."""
    if q_max_capacitance is not None and not grid.loads[0] < q_max_capacitance <= grid.loads[-1]:
        raise CharacteriseError(f"Q's load limit {q_max_capacitance} pF is not above the grid's least load "
                                f"{grid.loads[0]} pF and within its greatest {grid.loads[-1]} pF")
    cell = Group("cell", [name])
    attributes(cell, area=area, dont_touch="true", dont_use="true")

    # leakage of each state and their mean
    leakages = {state: figures[latch.leakage_key(state)] * PW for state in latch.LEAKAGE_STATES}
    attributes(cell, cell_leakage_power=sum(leakages.values()) / len(leakages))
    for (d, gate, q), value in leakages.items():
        group = Group("leakage_power", [])
        when = f"{'' if d else '!'}D & {'' if gate else '!'}GATE & {'!' if gate else ''}GATE_N & {'' if q else '!'}Q"
        attributes(group, value=value, when=EscapedString(when))
        cell.groups.append(group)

    vdd = corner.vdd

    # energy of the inputs' own edges: D while the latch holds, the enable pair while D equals Q
    data_energy = input_energies(figures, "d_closed", grid)
    gate_energy = input_energies(figures, "gate", grid)

    # output; each arc leaves out what its input's pin carries
    output = pin("Q", "output", function=EscapedString("IQ"), min_capacitance=grid.loads[0],
                 max_capacitance=q_max_capacitance if q_max_capacitance is not None else grid.loads[-1])
    output.groups += [_delay_timing(figures, "dq", "D", "combinational", "positive_unate", grid),
                      _delay_timing(figures, "gq", "GATE", "rising_edge", "non_unate", grid),
                      _delay_timing(figures, "gq", "GATE_N", "falling_edge", "non_unate", grid),
                      _output_power(figures, "dq", "D", data_energy["any"], grid),
                      _output_power(figures, "gq", "GATE", gate_energy["any"], grid),
                      _output_power(figures, "gq", "GATE_N", gate_energy["any"], grid)]

    # data input; while transparent D also charges S and overrides the keeper
    _, open_rise, open_fall = _capacitances(figures, "d_open", vdd / 2)
    data = input_pin("D", figures, "d_closed", vdd, grid, extra=(open_rise, open_fall))
    data.groups += [_constraints(figures, "GATE", "setup_falling", "setup", grid),
                    _constraints(figures, "GATE", "hold_falling", "hold", grid),
                    _constraints(figures, "GATE_N", "setup_rising", "setup", grid),
                    _constraints(figures, "GATE_N", "hold_rising", "hold", grid),
                    *_input_power(data_energy, {1: "!GATE & GATE_N & Q", 0: "!GATE & GATE_N & !Q"},
                                  {"rise_power": "rise", "fall_power": "fall"}, grid)]

    # enable pair; GATE carries the pair's energy, so that a report toggling both counts it once
    gate = input_pin("GATE", figures, "gate", vdd, grid, clock="true")
    gate.groups += [_pulse(figures, "GATE", "rise", grid),
                    *_input_power(gate_energy, {1: "D & Q", 0: "!D & !Q"},
                                  {"rise_power": "rise", "fall_power": "fall"}, grid)]
    gate_n = input_pin("GATE_N", figures, "gate_n", vdd, grid, clock="true")
    gate_n.groups += [_pulse(figures, "GATE_N", "fall", grid)]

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
        rise = worst(figures[f"{prefix}_{other}_rise"] for other in (0, 1)) / (corner.vdd / 2) * PF
        fall = worst(figures[f"{prefix}_{other}_fall"] for other in (0, 1)) / (corner.vdd / 2) * PF
        cell.groups.append(pin(name, "input", (rise + fall) / 2, rise, fall, max_transition=KIT.slews[-1]))

    # switched ground with the footer off
    rise = figures["vvss_off_rise"] / footer.VVSS_SWING * PF
    fall = figures["vvss_off_fall"] / footer.VVSS_SWING * PF
    cell.groups.append(pin("VVSS", "inout", (rise + fall) / 2, rise, fall))
    return cell
