"""Liberty libraries of the characterised cells"""

from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from ugmora.characterise.grid import DELAY_THRESHOLD, KIT, SLEW_HIGH, SLEW_LOW

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"


def figure(value):
    return float(f"{value:.6g}")


def row(values):
    return EscapedString(", ".join(f"{figure(value):g}" for value in values))


def table(name, template, values, indices):
    """A table group; values is a list of rows (one row for a one-index template)."""
    group = Group(name, [template])
    for number, index in enumerate(indices, 1):
        group.attributes.append(Attribute(f"index_{number}", [row(index)]))
    group.attributes.append(Attribute("values", [row(line) for line in values]))
    return group


def attributes(group, **values):
    for name, value in values.items():
        if isinstance(value, float):
            value = figure(value)
        group.attributes.append(Attribute(name, value))
    return group


def library(corner, comment, grid=KIT):
    """Library header in the units, thresholds and index grids of the kit's libraries."""
    lib = Group("library", [corner.library])
    attributes(lib, comment=EscapedString(comment), delay_model="table_lookup")
    lib.attributes.append(Attribute("capacitive_load_unit", [1, "pf"]))
    attributes(lib, current_unit=EscapedString("1uA"), leakage_power_unit=EscapedString("1pW"),
               pulling_resistance_unit=EscapedString("1kohm"), time_unit=EscapedString("1ns"),
               voltage_unit=EscapedString("1V"), default_cell_leakage_power=0.0, default_fanout_load=1.0,
               default_inout_pin_cap=0.006, default_input_pin_cap=0.006, default_output_pin_cap=0.0,
               default_leakage_power_density=0.0, default_max_capacitance=grid.loads[-1],
               default_max_transition=grid.slews[-1], in_place_swap_mode="match_footprint")
    for edge in ("rise", "fall"):
        lib.attributes.append(Attribute(f"input_threshold_pct_{edge}", figure(DELAY_THRESHOLD * 100)))
        lib.attributes.append(Attribute(f"output_threshold_pct_{edge}", figure(DELAY_THRESHOLD * 100)))
    for edge in ("rise", "fall"):
        lib.attributes.append(Attribute(f"slew_lower_threshold_pct_{edge}", figure(SLEW_LOW * 100)))
        lib.attributes.append(Attribute(f"slew_upper_threshold_pct_{edge}", figure(SLEW_HIGH * 100)))
    attributes(lib, slew_derate_from_library=1.0, nom_process=1.0, nom_temperature=float(corner.temp),
               nom_voltage=float(corner.vdd))

    conditions = Group("operating_conditions", [corner.library])
    attributes(conditions, process=1.0, temperature=float(corner.temp), voltage=float(corner.vdd))
    lib.groups.append(conditions)
    lib.attributes.append(Attribute("default_operating_conditions", corner.library))

    templates = [
        ("lu_table_template", CONSTRAINT_TEMPLATE, ["constrained_pin_transition", "related_pin_transition"],
         [grid.constraint_slews, grid.constraint_slews]),
        ("power_lut_template", POWER_TEMPLATE, ["input_transition_time", "total_output_net_capacitance"],
         [grid.slews, grid.loads]),
        ("lu_table_template", DELAY_TEMPLATE, ["input_net_transition", "total_output_net_capacitance"],
         [grid.slews, grid.loads]),
        ("lu_table_template", PULSE_TEMPLATE, ["constrained_pin_transition"], [grid.constraint_slews]),
        ("power_lut_template", PASSIVE_TEMPLATE, ["input_transition_time"], [grid.slews]),
    ]
    for kind, name, variables, indices in templates:
        group = Group(kind, [name])
        for number, variable in enumerate(variables, 1):
            group.attributes.append(Attribute(f"variable_{number}", variable))
        for number, index in enumerate(indices, 1):
            group.attributes.append(Attribute(f"index_{number}", [row(index)]))
        lib.groups.append(group)
    return lib


def pin(name, direction, capacitance=None, rise=None, fall=None, **extra):
    group = Group("pin", [name])
    attributes(group, direction=direction, **extra)
    if capacitance is not None:
        attributes(group, capacitance=capacitance)
    if rise is not None:
        attributes(group, rise_capacitance=rise, fall_capacitance=fall)
    return group


def write(lib, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(lib) + "\n")
