"""Verilog models from Liberty"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString

REPO = Path(__file__).resolve().parents[1]

# specify point, the kit's middle grid point: delays at index 3 of 7, checks at index 1 of 4
POINT = {
    "input_net_transition": 0.3294,
    "input_transition_time": 0.3294,
    "total_output_net_capacitance": 0.0648,
    "constrained_pin_transition": 0.51636,
    "related_pin_transition": 0.51636,
}

# footer modes, (SLEEP, DROWSY): (VVSS, mode); deep sleep loses the data (second review S4)
FOOTER_MODES = {
    (0, "?"): ("0", "active"),
    (1, 1): ("0", "drowsy"),
    (1, 0): ("x", "deep sleep"),
}
SWITCHED_GROUND = "VVSS"
# unknown level, and a released three-state output
X = "X"
Z = "Z"
FOOTER_INPUTS = ("SLEEP", "DROWSY")

# Latch inputs that the Liberty enable counts as closed but that still write one data level, by cell:
# (input levels, level written). With GATE and GATE_N both high only the write NMOS of ugm_latbit_1
# is on. It overpowers the keeper with D low and loses to it with D high at every corner, so the model
# gives X when D is low there and keeps the state when D is high.
ONE_SIDED_WRITES = {
    "ugm_latbit_1": ({"GATE": 1, "GATE_N": 1}, 0),
}

DIRECTIONS = ("input", "output", "inout")
EDGES = {
    "rising_edge": "posedge",
    "falling_edge": "negedge",
    "setup_rising": "posedge",
    "hold_rising": "posedge",
    "setup_falling": "negedge",
    "hold_falling": "negedge",
}
TOKEN = re.compile(r"[A-Za-z_]\w*|\d+|\S")


class VerilogError(RuntimeError):
    pass


def text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except (ParserError, UnicodeDecodeError) as error:
        raise VerilogError(f"{path}: not a Liberty file the parser can read: {error}") from error
    if library.group_name != "library":
        raise VerilogError(f"{path}: the top group is {library.group_name}, not library")
    if not library.get_groups("cell"):
        raise VerilogError(f"{path}: library {text(library.args[0])} has no cell")
    return library


def source_name(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(REPO).as_posix()
    except ValueError:
        return path.name


# Liberty functions

def evaluate(tree, values):
    """A parsed function in three-valued logic; a pin missing from values, or released (Z), is X."""
    kind = tree[0]
    if kind == "const":
        return int(tree[1])
    if kind == "name":
        value = values.get(tree[1], X)
        return X if value == Z else value
    if kind == "!":
        value = evaluate(tree[1], values)
        return X if value == X else 1 - value

    levels = [evaluate(child, values) for child in tree[1]]
    if kind == "&":
        if 0 in levels:
            return 0
        return 1 if all(level == 1 for level in levels) else X
    if kind == "|":
        if 1 in levels:
            return 1
        return 0 if all(level == 0 for level in levels) else X
    if X in levels:
        return X
    return sum(levels) % 2


def parse_function(expression, where):
    tokens = TOKEN.findall(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            wanted = expected or "an operand"
            found = token or "the end"
            raise VerilogError(f"{where}: expected {wanted} in {expression!r}, found {found}")
        position += 1
        return token

    def starts_operand(token):
        return token is not None and (token in ("(", "!") or token[0].isalnum() or token[0] == "_")

    # Parse in Liberty's order: inversion, XOR, AND, OR. Verilog binds & before ^, so emit()
    # brackets every nested group.
    def or_term():
        children = [and_term()]
        while peek() in ("|", "+"):
            take()
            children.append(and_term())
        return children[0] if len(children) == 1 else ("|", children)

    def and_term():
        children = [xor_term()]
        while True:
            token = peek()
            if token in ("&", "*"):
                take()
            elif not starts_operand(token):
                break
            children.append(xor_term())
        return children[0] if len(children) == 1 else ("&", children)

    def xor_term():
        children = [unary()]
        while peek() == "^":
            take()
            children.append(unary())
        return children[0] if len(children) == 1 else ("^", children)

    def unary():
        if peek() == "!":
            take()
            return ("!", unary())
        node = primary()
        while peek() == "'":
            take()
            node = ("!", node)
        return node

    def primary():
        token = take()
        if token == "(":
            node = or_term()
            take(")")
            return node
        if token in ("0", "1"):
            return ("const", token)
        if token[0].isalpha() or token[0] == "_":
            return ("name", token)
        raise VerilogError(f"{where}: unexpected {token!r} in {expression!r}")

    if not tokens:
        raise VerilogError(f"{where}: empty function")
    tree = or_term()
    if peek() is not None:
        raise VerilogError(f"{where}: unexpected {peek()!r} in {expression!r}")
    return tree


def names_in(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    if tree[0] == "!":
        return names_in(tree[1])
    return set().union(*(names_in(child) for child in tree[1]))


def emit(tree, nested=False):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        return "~" + emit(tree[1], nested=True)
    joined = f" {kind} ".join(emit(child, nested=True) for child in tree[1])
    return f"({joined})" if nested else joined


def translate(expression, known, where):
    tree = parse_function(expression, where)
    unknown = sorted(names_in(tree) - set(known))
    if unknown:
        raise VerilogError(f"{where}: {expression!r} names unknown pin {', '.join(unknown)}")
    return emit(tree), names_in(tree)


# table lookup

def templates_of(library):
    return {text(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
            for group in library.get_groups(kind)}


def point_value(table, templates, where):
    where = f"{where}, {table.group_name}"
    name = text(table.args[0]) if table.args else "scalar"
    values = table.get_array("values")
    if name == "scalar":
        return float(values.flat[0])
    template = templates.get(name)
    if template is None:
        raise VerilogError(f"{where}: unknown table template {name}")

    # find the point in each index
    position = []
    for number in (1, 2, 3):
        variable = template.get(f"variable_{number}")
        if variable is None:
            break
        variable = text(variable)
        key = f"index_{number}"
        source = table if key in table else template
        if key not in source:
            raise VerilogError(f"{where}: no {key} for {variable}")
        index = np.ravel(source.get_array(key))
        if variable not in POINT:
            raise VerilogError(f"{where}: no specify point is set for {variable}")
        target = POINT[variable]
        hits = [i for i, value in enumerate(index) if math.isclose(value, target, rel_tol=1e-9)]
        if not hits:
            listed = ", ".join(f"{value:g}" for value in index)
            raise VerilogError(f"{where}: {key} ({variable}) has no point at {target:g}; "
                               f"it holds {listed}")
        position.append((hits[0], len(index)))

    # pick the entry
    if len(position) == 1:
        (column, size), = position
        if values.shape != (1, size):
            raise VerilogError(f"{where}: values are {values.shape}, expected (1, {size})")
        return float(values[0, column])
    if len(position) == 2:
        (row, rows), (column, columns) = position
        if values.shape != (rows, columns):
            raise VerilogError(f"{where}: values are {values.shape}, expected ({rows}, {columns})")
        return float(values[row, column])
    raise VerilogError(f"{where}: tables of {len(position)} variables are not supported")


def ns(value):
    rounded = f"{value:.3f}"
    return "0.000" if rounded == "-0.000" else rounded


# specify block

def delays(timing, templates, where):
    pair = []
    for table_name in ("cell_rise", "cell_fall"):
        tables = timing.get_groups(table_name)
        if not tables:
            raise VerilogError(f"{where}: no {table_name} table")
        pair.append(ns(point_value(tables[0], templates, where)))
    return f"({', '.join(pair)})"


def specify_lines(cell, pins, templates, data_source):
    cell_name = f"cell {text(cell.args[0])}"
    lines = []
    for pin in cell.get_groups("pin"):
        name = text(pin.args[0])
        checks = {}
        for timing in pin.get_groups("timing"):
            kind = text(timing.get("timing_type", "combinational"))
            related_pins = timing.get("related_pin")
            if related_pins is None:
                raise VerilogError(f"{cell_name}, pin {name}: {kind} timing has no related_pin")
            for related in text(related_pins).split():
                where = f"{cell_name}, pin {name}, {kind} on {related}"
                if related not in pins:
                    raise VerilogError(f"{where}: related pin {related} is not a pin of the cell")

                # add the delay arcs
                if kind == "combinational":
                    lines.append(f"({related} => {name}) = {delays(timing, templates, where)};")
                elif kind in ("rising_edge", "falling_edge"):
                    target = f"({name} +: {data_source})" if data_source else name
                    arc = f"({EDGES[kind]} {related} => {target})"
                    lines.append(f"{arc} = {delays(timing, templates, where)};")

                # keep the larger of rise and fall for setup and hold
                elif kind in ("setup_rising", "setup_falling", "hold_rising", "hold_falling"):
                    limits = [point_value(table, templates, where)
                              for table_name in ("rise_constraint", "fall_constraint")
                              for table in timing.get_groups(table_name)]
                    if not limits:
                        raise VerilogError(f"{where}: no rise_constraint or fall_constraint table")
                    check = checks.setdefault((EDGES[kind], related), {})
                    check[kind.split("_")[0]] = max(limits)

                # add the pulse widths
                elif kind == "min_pulse_width":
                    for table_name, edge in (("rise_constraint", "posedge"),
                                             ("fall_constraint", "negedge")):
                        for table in timing.get_groups(table_name):
                            width = point_value(table, templates, where)
                            lines.append(f"$width({edge} {related}, {ns(width)});")
                else:
                    raise VerilogError(f"{where}: timing_type {kind} is not supported")

        for (edge, related), check in checks.items():
            setup, hold = (ns(check[key]) if key in check else None for key in ("setup", "hold"))
            if setup and hold:
                lines.append(f"$setuphold({edge} {related}, {name}, {setup}, {hold});")
            elif setup:
                lines.append(f"$setup({name}, {edge} {related}, {setup});")
            else:
                lines.append(f"$hold({edge} {related}, {name}, {hold});")
    return lines


# cell models

def footer_lines(pins, where):
    missing = [name for name in FOOTER_INPUTS if pins.get(name) != "input"]
    if missing:
        raise VerilogError(f"{where}: a footer needs input pins {', '.join(FOOTER_INPUTS)}; "
                           f"missing {', '.join(missing)}")
    width = len(FOOTER_INPUTS)
    arguments = [name.lower() for name in FOOTER_INPUTS]

    # a function under a continuous assign also settles at time 0 with tied inputs
    lines = [
        "  function mode_vvss;",
    ]
    lines += [f"    input {argument};" for argument in arguments]
    # casez, so that a ? in a mode matches any level while an X on an input still gives X
    lines += [f"    casez ({{{', '.join(arguments)}}})"]
    for key, (value, mode) in FOOTER_MODES.items():
        pattern = "".join(str(bit) for bit in key)
        lines.append(f"      {width}'b{pattern}: mode_vvss = 1'b{value};  // {mode}")
    lines += [
        "      default: mode_vvss = 1'bx;",
        "    endcase",
        "  endfunction",
        "",
        f"  assign {SWITCHED_GROUND} = mode_vvss({', '.join(FOOTER_INPUTS)});",
    ]
    return lines


def one_sided_write(cell_name, enable, inputs, where):
    """The model's terms for a cell of ONE_SIDED_WRITES, or None for any other cell."""
    if cell_name not in ONE_SIDED_WRITES:
        return None
    levels, written = ONE_SIDED_WRITES[cell_name]
    where = f"{where}, one-sided write"
    unknown = sorted(set(levels) - set(inputs))
    if unknown:
        raise VerilogError(f"{where}: {', '.join(unknown)} is not an input of the cell")
    if written not in (0, 1) or any(level not in (0, 1) for level in levels.values()):
        raise VerilogError(f"{where}: levels {levels} and written level {written!r} must be 0 or 1")

    # refuse levels that the Liberty enable already opens
    tree = parse_function(enable, where)
    if evaluate(tree, levels) != 0:
        raise VerilogError(f"{where}: the latch enable {enable!r} is not 0 at {levels}")
    terms = [pin if level else f"~{pin}" for pin, level in levels.items()]
    return " & ".join(terms), written


def latch_lines(cell_name, latch, pins, where):
    if len(latch.args) not in (1, 2):
        raise VerilogError(f"{where}: latch group needs one or two state names")
    state = text(latch.args[0])
    inputs = [name for name, direction in pins.items() if direction != "output"]
    lines = [f"  reg {state};"]

    # translate the enable and data
    translated = {}
    for key in ("enable", "data_in"):
        expression = latch.get(key)
        if expression is None:
            raise VerilogError(f"{where}: latch has no {key}")
        translated[key], _ = translate(text(expression), inputs, f"{where}, latch {key}")
    lines += [
        f"  wire latch_enable = {translated['enable']};",
        f"  wire latch_data = {translated['data_in']};",
    ]
    one_sided = one_sided_write(cell_name, text(latch.get("enable")), inputs, where)
    events = "latch_enable or latch_data"
    if one_sided:
        condition, written = one_sided
        lines.append(f"  wire latch_one_sided = {condition};")
        events += " or latch_one_sided"
    lines.append("")

    # lose the state while the switched ground is off 0, and keep it lost until the next write
    branch = "if"
    if SWITCHED_GROUND in inputs:
        lines += [f"  always @({events} or {SWITCHED_GROUND})",
                  f"    if ({SWITCHED_GROUND} !== 1'b0)",
                  f"      {state} = 1'bx;"]
        branch = "else if"
    else:
        lines.append(f"  always @({events})")
    lines += [
        f"    {branch} (latch_enable === 1'b1)",
        f"      {state} = latch_data;",
        f"    else if (latch_enable !== 1'b0 && latch_data !== {state})",
        f"      {state} = 1'bx;",
    ]

    # write X where only one device of the write gate conducts
    if one_sided:
        lines += [
            f"    else if (latch_one_sided !== 1'b0 && latch_data !== 1'b{1 - written} && "
            f"{state} !== 1'b{written})",
            f"      {state} = 1'bx;",
        ]
    return lines, translated["data_in"]


def cell_text(cell, templates, source):
    name = text(cell.args[0])
    where = f"cell {name}"
    if cell.get_groups("bus") or cell.get_groups("bundle"):
        raise VerilogError(f"{where}: bus and bundle pins are not supported")

    # collect the ports
    pins = {}
    for pin in cell.get_groups("pin"):
        pin_name = text(pin.args[0])
        direction = text(pin.get("direction", ""))
        if direction not in DIRECTIONS:
            raise VerilogError(f"{where}, pin {pin_name}: direction {direction or 'missing'}, "
                               f"expected one of {', '.join(DIRECTIONS)}")
        pins[pin_name] = direction
    if not pins:
        raise VerilogError(f"{where}: no pins")

    # model the latch
    body = []
    data_source = None
    states = []
    latches = cell.get_groups("latch")
    if len(latches) > 1:
        raise VerilogError(f"{where}: more than one latch group")
    if latches:
        storage, data_source = latch_lines(name, latches[0], pins, where)
        body += storage + [""]
        states = [text(arg) for arg in latches[0].args]

    # drive the outputs
    assigns = []
    used = set()
    for pin in cell.get_groups("pin"):
        pin_name = text(pin.args[0])
        if pins[pin_name] == "input":
            continue
        function = pin.get("function")
        if function is None:
            if pin_name != SWITCHED_GROUND:
                raise VerilogError(f"{where}, pin {pin_name}: output has no function")

            # a bit cell only reads its switched ground; a footer drives it by mode
            if pins[pin_name] == "inout" and latches:
                continue
            body += footer_lines(pins, where) + [""]
            continue
        expression, names = translate(text(function), list(pins) + states,
                                      f"{where}, pin {pin_name} function")
        used |= names
        assigns.append(f"  assign {pin_name} = {expression};")
    if len(states) == 2 and states[1] in used:
        body += [f"  wire {states[1]} = ~{states[0]};", ""]
    body += assigns

    # add the specify block
    specify = specify_lines(cell, pins, templates, data_source)
    if specify:
        body += ["", "  specify"] + [f"    {line}" for line in specify] + ["  endspecify"]
    while body and not body[-1]:
        body.pop()

    lines = [
        f"// {name} simulation model",
        f"// Generated by ugmora.verilog from {source}; do not edit.",
        f"// Delays are the Liberty tables at input slew {POINT['input_net_transition']:g} ns and "
        f"load {POINT['total_output_net_capacitance']:g} pF,",
        f"// checks and widths at {POINT['constrained_pin_transition']:g} ns on both pins, "
        "all rounded to 1 ps.",
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(pins)});",
    ]
    lines += [f"  {direction} {pin_name};" for pin_name, direction in pins.items()]
    lines += [""] + body + ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_models(liberty, out):
    """Write out/CELL/CELL.v for every cell of a Liberty file."""
    library = read_library(liberty)
    templates = templates_of(library)
    source = source_name(liberty)
    try:
        models = {text(cell.args[0]): cell_text(cell, templates, source)
                  for cell in library.get_groups("cell")}
    except VerilogError as error:
        raise VerilogError(f"{liberty}: {error}") from error

    written = []
    for name, model in models.items():
        path = Path(out) / name / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(model)
        print(f"verilog: wrote {path}", flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.verilog",
                                     description="Write the Verilog model of every cell "
                                                 "in a Liberty file.")
    parser.add_argument("liberty", help="Liberty file")
    parser.add_argument("--out", required=True, help="folder that gets CELL/CELL.v")
    args = parser.parse_args(argv)
    try:
        write_models(args.liberty, args.out)
    except VerilogError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
