"""Calibration of the characteriser on the kit's latch"""

import argparse
import math
import os
import re
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ugmora.characterise import CharacteriseError, latch
from ugmora.characterise.cells import latch_cell
from ugmora.characterise.grid import KIT, Grid
from ugmora.characterise.spice import load_corners, run_deck
from ugmora.kit import KitError, kit_dir
from ugmora.verilog import VerilogError, read_library, templates_of, text

REPO = Path(__file__).resolve().parents[2]
KIT_CELL = "sg13g2_dlhq_1"
KIT_LIBRARY = "sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = "tt"

# the corner points of every table, and the kit's middle point of the delay tables
GRID = Grid(slews=(0.0186, 0.3294, 2.5074), loads=(0.001, 0.0648, 0.3), constraint_slews=(0.0186, 2.5074))

WRAPPER = """* {cell} on the latch bit's seven ports, for calibration; GATE_N and VVSS stay open
.subckt {name} D GATE GATE_N Q VVSS VDD VSS
X0 Q D GATE VDD VSS {cell}
.ends
"""


@dataclass(frozen=True)
class Kind:
    """A kind of figure and its band: a share of the kit's figure, or a difference in ns."""
    name: str
    band: float
    relative: bool


# bands, each the worst error allowed at any point
KINDS = {
    "delay": Kind("delay", 0.10, True),
    "transition": Kind("transition", 0.12, True),
    "setup": Kind("setup", 0.030, False),
    "hold": Kind("hold", 0.020, False),
    "pulse width": Kind("pulse width", 0.10, True),
    "capacitance": Kind("capacitance", 0.12, True),
    "GATE fall capacitance": Kind("GATE fall capacitance", 0.12, True),
    "leakage": Kind("leakage", 0.10, True),
    "arc energy": Kind("arc energy", 0.10, True),
    "input energy": Kind("input energy", 0.15, True),
    "D energy, rise plus fall": Kind("D energy, rise plus fall", 0.15, True),
}


# The kit's GATE fall capacitance and the low end of its range lie far below any window of
# the pin's charge; they are judged apart from the other capacitances.
GATE_FALL = {("GATE", "fall_capacitance"), ("GATE", "fall_capacitance_range low")}


def kit_target(folder):
    """The kit latch, read in place from the kit's SPICE netlist, behind a wrapper in the folder."""
    try:
        netlist = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    except KitError as error:
        raise CharacteriseError(str(error)) from None
    if not netlist.is_file():
        raise CharacteriseError(f"the kit has no cell netlist {netlist}")
    if not re.search(rf"^\.subckt\s+{KIT_CELL}\s", netlist.read_text(), re.I | re.M):
        raise CharacteriseError(f"{netlist} has no subcircuit {KIT_CELL}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{KIT_CELL}_ports"
    wrapper = folder / "wrapper.spice"
    wrapper.write_text(WRAPPER.format(cell=KIT_CELL, name=name))
    return latch.Target(name, (netlist, wrapper.resolve()), "x1.x0.qint", "x1.x0.qint_b")


def _run(task):
    bench, corner, target, folder = task
    deck, keys = latch.bench(bench, corner, target, GRID)
    return bench, run_deck(deck.text(), folder, keys)


def measure(corner, folder, jobs):
    """Figures of every latch bench on the kit latch over the calibration grid."""
    folder = Path(folder)
    target = kit_target(folder)
    names = [*latch.CONSTRAINTS, *latch.BENCHES]
    figures = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = [pool.submit(_run, (name, corner, target, folder / name)) for name in names]
        for done, future in enumerate(as_completed(pending), 1):
            name, result = future.result()
            figures.update(result)
            print(f"calibrate: [{done}/{len(names)}] {name}: {len(result)} figures", flush=True)
    return figures


# reading tables
def _name(group):
    return text(group.args[0]) if group.args else ""


def _pin(cell, name):
    for group in cell.get_groups("pin"):
        if _name(group) == name:
            return group
    raise CharacteriseError(f"{_name(cell)} has no pin {name}")


def _timing(pin, related, timing_type):
    for group in pin.get_groups("timing"):
        if text(group["related_pin"]) == related and text(group["timing_type"]) == timing_type:
            return group
    raise CharacteriseError(f"pin {_name(pin)} has no {timing_type} timing from {related}")


def _power(pin, related=None, when=None):
    for group in pin.get_groups("internal_power"):
        group_related = text(group["related_pin"]) if "related_pin" in group else None
        group_when = text(group["when"]) if "when" in group else None
        if group_related == related and group_when == when:
            return group
    raise CharacteriseError(f"pin {_name(pin)} has no internal power from {related} when {when}")


def _indices(table, templates):
    """Index values of a table, from the table or its template."""
    template = templates.get(_name(table))
    indices = []
    for number in (1, 2):
        key = f"index_{number}"
        source = table if key in table else template
        if source is None or key not in source:
            break
        indices.append([float(value) for value in source.get_array(key).ravel()])
    return indices


def entries(table, templates):
    """{index point: value} of a one- or two-index table."""
    if table is None:
        raise CharacteriseError("a table is missing")
    indices = _indices(table, templates)
    values = table.get_array("values")
    if len(indices) == 1:
        return {(index,): float(values.ravel()[column]) for column, index in enumerate(indices[0])}
    if len(indices) == 2 and values.shape == (len(indices[0]), len(indices[1])):
        return {(first, second): float(values[row, column])
                for row, first in enumerate(indices[0]) for column, second in enumerate(indices[1])}
    raise CharacteriseError(f"table {table.group_name} has values {values.shape} for indices "
                            f"{[len(index) for index in indices]}")


def _point(kit, point):
    for key, value in kit.items():
        if len(key) == len(point) and all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(key, point)):
            return value
    raise CharacteriseError(f"the kit's table has no point {point}")


def _edge_sum(pin, templates):
    """{index point: rise plus fall energy} of an input's group with no condition."""
    power = _power(pin)
    rise, fall = (entries(power.get_group(table), templates) for table in ("rise_power", "fall_power"))
    return {point: value + _point(fall, point) for point, value in rise.items()}


def _range(pin, name):
    """The two ends of a capacitance range."""
    value = pin[name] if name in pin else None
    if not isinstance(value, list) or len(value) != 2:
        raise CharacteriseError(f"pin {_name(pin)} has no two-valued {name}")
    return [float(end) for end in value]


def _leakage_states(cell):
    """{(D, GATE, Q): pW} of the leakage_power groups; GATE_N is GATE's complement and is dropped."""
    states = {}
    for group in cell.get_groups("leakage_power"):
        levels = {}
        for term in re.split(r"[&*]", text(group["when"]).replace("(", "").replace(")", "")):
            term = term.strip()
            levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
        if not {"D", "GATE", "Q"} <= set(levels):
            raise CharacteriseError(f"leakage state '{text(group['when'])}' does not name D, GATE and Q")
        states[(levels["D"], levels["GATE"], levels["Q"])] = float(group["value"])
    return states


def collect(ours, kit, templates_ours, templates_kit):
    """{kind: [(label, kit, ours)]} from two Liberty cells."""
    found = {name: [] for name in KINDS}

    def add(kind, label, our_table, kit_table):
        kit_entries = entries(kit_table, templates_kit)
        for point, value in entries(our_table, templates_ours).items():
            where = ", ".join(f"{index:g}" for index in point)
            found[kind].append((f"{label} at {where}", _point(kit_entries, point), value))

    # delays, transitions and arc energies of Q
    our_q, kit_q = _pin(ours, "Q"), _pin(kit, "Q")
    for related, timing_type in (("D", "combinational"), ("GATE", "rising_edge")):
        our_timing, kit_timing = _timing(our_q, related, timing_type), _timing(kit_q, related, timing_type)
        for table, kind in (("cell_rise", "delay"), ("cell_fall", "delay"),
                            ("rise_transition", "transition"), ("fall_transition", "transition")):
            add(kind, f"{related} to Q {table}", our_timing.get_group(table), kit_timing.get_group(table))
        our_power, kit_power = _power(our_q, related), _power(kit_q, related)
        for table in ("rise_power", "fall_power"):
            add("arc energy", f"{related} to Q {table}", our_power.get_group(table), kit_power.get_group(table))

    # constraints of D against the closing edge
    our_d, kit_d = _pin(ours, "D"), _pin(kit, "D")
    for timing_type, kind in (("setup_falling", "setup"), ("hold_falling", "hold")):
        our_timing, kit_timing = _timing(our_d, "GATE", timing_type), _timing(kit_d, "GATE", timing_type)
        for table in ("rise_constraint", "fall_constraint"):
            add(kind, f"{kind} {table}", our_timing.get_group(table), kit_timing.get_group(table))

    # pulse width, input energies and capacitances of D and GATE
    our_gate, kit_gate = _pin(ours, "GATE"), _pin(kit, "GATE")
    add("pulse width", "GATE high", _timing(our_gate, "GATE", "min_pulse_width").get_group("rise_constraint"),
        _timing(kit_gate, "GATE", "min_pulse_width").get_group("rise_constraint"))
    for name, our_pin, kit_pin in (("D", our_d, kit_d), ("GATE", our_gate, kit_gate)):
        for table in ("rise_power", "fall_power"):
            add("input energy", f"{name} {table}", _power(our_pin).get_group(table),
                _power(kit_pin).get_group(table))
        if name == "D":
            sums = [_edge_sum(pin, templates) for pin, templates in ((our_pin, templates_ours), (kit_pin, templates_kit))]
            for point, value in sums[0].items():
                where = ", ".join(f"{index:g}" for index in point)
                found["D energy, rise plus fall"].append((f"D at {where}", _point(sums[1], point), value))
        for edge in ("rise", "fall"):
            attribute = f"{edge}_capacitance"
            ours_range, kit_range = _range(our_pin, f"{attribute}_range"), _range(kit_pin, f"{attribute}_range")
            for label, kit_value, value in ((attribute, kit_pin[attribute], our_pin[attribute]),
                                            (f"{attribute}_range low", kit_range[0], ours_range[0]),
                                            (f"{attribute}_range high", kit_range[1], ours_range[1])):
                kind = "GATE fall capacitance" if (name, label) in GATE_FALL else "capacitance"
                found[kind].append((f"{name} {label}", float(kit_value), float(value)))

    # leakage of each state
    kit_states = _leakage_states(kit)
    for state, value in _leakage_states(ours).items():
        if state not in kit_states:
            raise CharacteriseError(f"the kit's cell has no leakage state D, GATE, Q = {state}")
        found["leakage"].append(("D{} GATE{} Q{}".format(*state), kit_states[state], value))
    return found


def error(kind, kit_value, value):
    """Error of one point: a share of the kit's figure, or a difference in ns."""
    if kind.relative:
        if kit_value == 0:
            raise CharacteriseError(f"{kind.name}: the kit's figure is 0, so no share can be taken")
        return value / kit_value - 1
    return value - kit_value


@dataclass(frozen=True)
class Verdict:
    kind: Kind
    count: int
    median: float
    worst: float
    worst_label: str

    @property
    def passed(self):
        return abs(self.worst) <= self.kind.band


def judge(found):
    """A verdict for each kind of figure; a kind with no figure fails."""
    verdicts = {}
    for name, kind in KINDS.items():
        points = found.get(name, [])
        if not points:
            raise CharacteriseError(f"no {name} figure to compare")
        errors = [(error(kind, kit_value, value), label) for label, kit_value, value in points]
        worst, label = max(errors, key=lambda item: abs(item[0]))
        verdicts[name] = Verdict(kind, len(errors), statistics.median(value for value, _ in errors), worst, label)
    return verdicts


def _form(kind, value):
    if kind.relative:
        return f"{value * 100:+.1f}%"
    return f"{value * 1e3:+.0f} ps"


def report(verdicts):
    heads = ["Figure", "Points", "Median error", "Worst error", "Band", "Worst at", "Result"]
    body = []
    for name, verdict in verdicts.items():
        kind = verdict.kind
        band = f"{kind.band * 100:.0f}%" if kind.relative else f"{kind.band * 1e3:.0f} ps"
        body.append([name, str(verdict.count), _form(kind, verdict.median), _form(kind, verdict.worst),
                     band, verdict.worst_label, "pass" if verdict.passed else "miss"])
    widths = [max(len(line[number]) for line in [heads, *body]) for number in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join([*lines, rule])


def kit_cell(path=None):
    """The kit latch's cell group and the templates of its library."""
    if path is None:
        try:
            path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBRARY
        except KitError as error:
            raise CharacteriseError(str(error)) from None
    try:
        library = read_library(path)
    except VerilogError as error:
        raise CharacteriseError(str(error)) from None
    for cell in library.get_groups("cell"):
        if _name(cell) == KIT_CELL:
            return cell, templates_of(library)
    raise CharacteriseError(f"{path} has no cell {KIT_CELL}")


def compare(folder, jobs):
    """The kit latch's figures beside the kit's own, by kind (collect)."""
    corner = load_corners()[CORNER]
    start = time.monotonic()
    figures = measure(corner, folder, jobs)
    print(f"calibrate: benches in {time.monotonic() - start:.1f} s", flush=True)
    ours = latch_cell(figures, corner, 0.0, GRID, name=KIT_CELL)
    kit, kit_templates = kit_cell()
    return collect(ours, kit, {}, kit_templates)


def _setup_run(task):
    share, name, corner, target, grid, folder = task
    deck, keys = latch.constraint(corner, target, name, grid, push_out=share)
    return share, name, run_deck(deck.text(), folder, keys)


def sweep_shares(shares, folder, jobs, grid=KIT):
    """Errors in ns of the setup tables against the kit's over the constraint grid, for each
    push-out share: {share: {(D's edge, D's slew, GATE's slew): error}}."""
    corner = load_corners()[CORNER]
    folder = Path(folder)
    target = kit_target(folder)
    kit, templates = kit_cell()
    timing = _timing(_pin(kit, "D"), "GATE", "setup_falling")
    tables = {edge: entries(timing.get_group(f"{edge}_constraint"), templates) for edge in ("rise", "fall")}
    tasks = [(share, f"setup_{edge}", corner, target, grid, folder / f"share_{share:g}_{edge}")
             for share in shares for edge in ("rise", "fall")]

    errors = {share: {} for share in shares}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for future in as_completed([pool.submit(_setup_run, task) for task in tasks]):
            share, name, figures = future.result()
            edge = name.split("_")[1]
            for i, data_slew in enumerate(grid.constraint_slews):
                for j, gate_slew in enumerate(grid.constraint_slews):
                    value = latch.constraint_value(figures[f"{name}_{i}_{j}"]) * 1e9
                    point = (data_slew, gate_slew)
                    errors[share][(edge, *point)] = value - _point(tables[edge], point)
            print(f"calibrate: share {share:g}, {name} done", flush=True)
    return errors


def share_report(errors):
    rule = "=====  ======  ===================  =========="
    lines = [rule, "Share  Points  Median of size (ps)  Worst (ps)", rule]
    for share, table in sorted(errors.items()):
        values = list(table.values())
        if not values:
            raise CharacteriseError(f"no setup error for share {share:g}")
        worst = max(values, key=abs)
        median = statistics.median(abs(value) for value in values)
        lines.append(f"{share:<5g}  {len(values):<6d}  {median * 1e3:<19.1f}  {worst * 1e3:+.0f}")
    return "\n".join([*lines, rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.characterise.calibrate", description=__doc__)
    parser.add_argument("--runs", type=Path, default=REPO / "build" / "calibrate", help="run folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--shares", type=float, nargs="+",
                        help="compare the setup tables alone, for each of these push-out shares")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise CharacteriseError("--jobs must be at least 1")
        if args.shares:
            print(share_report(sweep_shares(args.shares, args.runs, args.jobs)))
            return 0
        verdicts = judge(compare(args.runs, args.jobs))
    except CharacteriseError as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1
    print(report(verdicts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
