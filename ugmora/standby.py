"""Standby check of the latch array"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString

from ugmora.verilog import X, Z, VerilogError, evaluate, names_in, parse_function

BIT_CELL = "ugm_latbit_1"
READ_STAGE = "sg13g2_nand2_1"

# footer pins and the block inputs they must follow, and the switched ground
FOOTER = "ugm_tmfooter_hv_1"
FOOTER_INPUTS = {"SLEEP": "SLEEP", "DROWSY": "DROWSY"}
VVSS = "VVSS"

BIT_Q = "Q"
BIT_INPUTS = ("GATE", "GATE_N", "D")

# block input that opens the word lines while low
CLOCK = "CLK"


@dataclass(frozen=True)
class State:
    """A mode or mode change, with the levels its bit-cell inputs must take and whether its read
    selects must be low"""
    name: str
    inputs: dict
    bit_levels: dict = field(default_factory=dict)
    selects_low: bool = False
    clock: object = X

    def fixed(self, clock=CLOCK):
        if self.clock == X:
            return dict(self.inputs)
        return {**self.inputs, clock: self.clock}

    def describe(self, clock=CLOCK):
        return ", ".join(f"{port} = {level}" for port, level in self.fixed(clock).items())


# A change of SLEEP and one of DROWSY never overlap, so X on one input at a time covers every edge of
# the mode order. GATE may be X only where it rises into deep sleep. The modes change only while CLK
# is high, which closes every word line in active mode, so the word lines are checked there with CLK
# high. The SLEEP changes are checked again with CLK unknown, for the footers' pins alone.
CLOSED = {"GATE": 0, "GATE_N": 1}
DROWSY = State("drowsy", {"SLEEP": 1, "DROWSY": 1}, {"GATE": 0, "GATE_N": 1, "D": 1}, True)
DEEP_SLEEP = State("deep sleep", {"SLEEP": 1, "DROWSY": 0}, {"GATE": 1, "GATE_N": 1, "D": 1}, True)
ACTIVE = State("active, CLK high", {"SLEEP": 0, "DROWSY": X}, CLOSED, clock=1)
STATES = (
    DROWSY,
    DEEP_SLEEP,
    State("drowsy to deep sleep and back", {"SLEEP": 1, "DROWSY": X}, {"GATE_N": 1, "D": 1}, True),
    ACTIVE,
    State("active to drowsy and back, CLK high", {"SLEEP": X, "DROWSY": 1}, CLOSED, clock=1),
    State("active to deep sleep and back, CLK high", {"SLEEP": X, "DROWSY": 0}, {"GATE_N": 1}, clock=1),
    State("active to drowsy and back", {"SLEEP": X, "DROWSY": 1}),
    State("active to deep sleep and back", {"SLEEP": X, "DROWSY": 0}),
)

SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
DIRECTIONS = ("input", "output", "inout")


class StandbyError(RuntimeError):
    pass


def text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


# Liberty expressions

def parse_expression(expression, where="expression"):
    try:
        return parse_function(expression, where)
    except VerilogError as error:
        raise StandbyError(str(error)) from None


# Liberty cells

@dataclass
class Cell:
    name: str
    directions: dict
    functions: dict = field(default_factory=dict)
    three_states: dict = field(default_factory=dict)
    sequential: bool = False

    def pins_of(self, direction):
        return [pin for pin, kind in self.directions.items() if kind == direction]


def cell_from_group(group, where):
    name = text(group.args[0])
    where = f"{where}, cell {name}"
    sequential = any(group.get_groups(kind) for kind in SEQUENTIAL_GROUPS)
    cell = Cell(name, {}, sequential=sequential)

    # collect the pins
    for pin in group.get_groups("pin"):
        for pin_name in (text(arg) for arg in pin.args):
            direction = text(pin.get("direction", ""))
            if direction == "internal":
                continue
            if direction not in DIRECTIONS:
                raise StandbyError(f"{where}, pin {pin_name}: direction {direction or 'missing'}, "
                                   f"expected one of {', '.join(DIRECTIONS)}")
            cell.directions[pin_name] = direction

            # read the output functions of a combinational cell
            if direction != "output" or sequential:
                continue
            for key, table in (("function", cell.functions), ("three_state", cell.three_states)):
                expression = pin.get(key)
                if expression is None:
                    continue
                tree = parse_expression(text(expression), f"{where}, pin {pin_name} {key}")
                table[pin_name] = tree

    # name only the cell's own inputs in its functions
    inputs = set(cell.pins_of("input")) | set(cell.pins_of("inout"))
    for key, table in (("function", cell.functions), ("three_state", cell.three_states)):
        for pin_name, tree in table.items():
            unknown = sorted(names_in(tree) - inputs)
            if unknown:
                raise StandbyError(f"{where}, pin {pin_name}: {key} names {', '.join(unknown)}, "
                                   "not an input of the cell")
    return cell


def read_cells(paths):
    cells = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise StandbyError(f"{path}: no such Liberty file")
        try:
            library = parse_liberty(path.read_text())
        except (ParserError, UnicodeDecodeError) as error:
            raise StandbyError(f"{path}: not a Liberty file the parser can read: "
                               f"{error}") from error
        if library.group_name != "library":
            raise StandbyError(f"{path}: the top group is {library.group_name}, not library")

        # keep the first definition of a cell that two files share
        for group in library.get_groups("cell"):
            cell = cell_from_group(group, str(path))
            cells.setdefault(cell.name, cell)
    return cells


# netlist reader

NETLIST_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=\#])
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)

# keywords that have no place in a flat gate-level netlist
UNREAD_KEYWORDS = {
    "always", "begin", "case", "defparam", "end", "function", "generate", "genvar", "if",
    "initial", "integer", "localparam", "parameter", "real", "reg", "specify", "supply0",
    "supply1", "task", "tri", "tri0", "tri1", "wand", "wor", "primitive", "macromodule",
}
DECLARATIONS = ("input", "output", "inout", "wire")


@dataclass
class Instance:
    name: str
    master: str
    pins: dict
    line: int


@dataclass
class Netlist:
    path: Path
    module: str
    ports: dict
    instances: list
    assigns: list


def constant_net(token, where):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", token)
    width, digits = match.group(1), match.group(3).replace("_", "").lower()
    if width not in ("", "1"):
        raise StandbyError(f"{where}: constant {token} is {width} bits wide; a pin takes one")
    if digits.lstrip("0") in ("", "1"):
        return f"1'b{digits.lstrip('0') or '0'}"
    if digits in ("x", "z", "?"):
        return "1'bx"
    raise StandbyError(f"{where}: constant {token} is not one bit")


class NetlistParser:
    def __init__(self, path, source):
        self.path = path
        self.tokens = []
        line = 1
        for match in NETLIST_TOKEN.finditer(source):
            kind, value = match.lastgroup, match.group()
            if kind == "escaped":
                self.tokens.append(("name", value[1:], line))
            elif kind == "other":
                self.tokens.append(("other", value, line))
            elif kind not in ("space", "comment", "attribute"):
                self.tokens.append((kind, value, line))
            line += value.count("\n")
        self.end_line = line
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.line()
        raise StandbyError(f"{self.path}:{line}: {message}")

    def line(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][2]
        return self.end_line

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, kind=None, value=None, wanted=None):
        if self.position >= len(self.tokens):
            self.fail(f"expected {wanted or value or kind}, found the end of the file")
        token_kind, token, _ = self.tokens[self.position]
        if (kind and token_kind != kind) or (value and token != value):
            self.fail(f"expected {wanted or value or kind}, found {token!r}")
        self.position += 1
        return token

    def name(self, wanted):
        token = self.take("name", wanted=wanted)
        if token in UNREAD_KEYWORDS or token in DECLARATIONS or token in ("module", "endmodule",
                                                                          "assign"):
            self.fail(f"expected {wanted}, found the keyword {token!r}")
        return token

    def number(self):
        return int(self.take("number", wanted="a bit index"))

    def range(self):
        if self.peek() != "[":
            return None
        self.take(value="[")
        first = self.number()
        self.take(value=":")
        last = self.number()
        self.take(value="]")
        return first, last

    def parse(self):
        if not self.tokens:
            self.fail("holds no module", line=1)
        self.take(value="module", wanted="module")
        module = self.name("a module name")
        self.buses = {}
        self.scalars = set()
        header = []

        # read the port list
        if self.peek() == "(":
            self.take(value="(")
            if self.peek() != ")":
                while True:
                    if self.peek() in DECLARATIONS:
                        self.fail("ports declared in the module header are not read")
                    header.append((self.name("a port name"), self.line()))
                    if self.peek() != ",":
                        break
                    self.take(value=",")
            self.take(value=")", wanted="')' after the port list")
        self.take(value=";")

        # read the body
        instances = []
        assigns = []
        directions = {}
        names = set()
        while self.peek() != "endmodule":
            if self.peek() is None:
                self.fail("module has no endmodule")
            line = self.line()
            kind, token, _ = self.tokens[self.position]
            if kind != "name":
                self.fail(f"unexpected {token!r}")
            if token in UNREAD_KEYWORDS or token == "module":
                self.fail(f"'{token}' has no place in a flat gate-level netlist")
            if token in DECLARATIONS:
                self.declaration(directions)
            elif token == "assign":
                assigns += self.assign()
            else:
                instance = self.instance()
                if instance.name in names:
                    self.fail(f"instance {instance.name} is declared twice", line)
                names.add(instance.name)
                instances.append(instance)
        self.take(value="endmodule")
        if self.peek() is not None:
            if self.peek() == "module":
                self.fail("a second module; a flat netlist has one")
            self.fail(f"unexpected {self.peek()!r} after endmodule")

        # refuse an escaped scalar that shares its name with a bit of a bus, which is another net
        for scalar in sorted(self.scalars):
            match = re.fullmatch(r"(.+)\[(\d+)\]", scalar)
            if match and f"{match[1]}[{match[2]}]" in self.bits(match[1]) and match[1] in self.buses:
                self.fail(f"net {scalar} is declared as an escaped name and as a bit of bus {match[1]}, "
                          "which are two nets")

        # expand the ports to bits
        ports = {}
        for port, line in header:
            if port not in directions:
                self.fail(f"port {port} has no input, output or inout declaration", line)
            for bit in self.bits(port):
                ports[bit] = directions[port]
        for port in directions:
            if port not in dict(header):
                self.fail(f"{port} is declared {directions[port]} but is not in the port list")
        return Netlist(self.path, module, ports, instances, assigns)

    def bits(self, name):
        if name not in self.buses:
            return [name]
        first, last = self.buses[name]
        step = 1 if last >= first else -1
        return [f"{name}[{index}]" for index in range(first, last + step, step)]

    def declare(self, name, width, line):
        known = self.buses.get(name, None if name not in self.scalars else "scalar")
        if known is not None and known != (width or "scalar"):
            self.fail(f"{name} is declared again with another width", line)
        if width:
            self.buses[name] = width
        else:
            self.scalars.add(name)

    def declaration(self, directions):
        keyword = self.take("name")
        if keyword != "wire" and self.peek() == "wire":
            self.take()
        line = self.line()
        width = self.range()
        while True:
            name = self.name("a net name")
            self.declare(name, width, line)
            if keyword != "wire":
                if name in directions and directions[name] != keyword:
                    self.fail(f"port {name} is declared both {directions[name]} and {keyword}")
                directions[name] = keyword
            if self.peek() != ",":
                break
            self.take(value=",")
        self.take(value=";", wanted="';' after the declaration")

    def reference(self, constants=True):
        line = self.line()
        if self.position < len(self.tokens) and self.tokens[self.position][0] == "constant":
            token = self.take()
            if not constants:
                self.fail(f"a constant {token} cannot be driven", line)
            return constant_net(token, f"{self.path}:{line}")
        name = self.name("a net name")
        if self.peek() == "[":
            self.take(value="[")
            index = self.number()
            if self.peek() == ":":
                self.fail(f"part-select of {name} is not read; connect one bit")
            self.take(value="]")
            if name not in self.buses:
                self.fail(f"{name}[{index}] selects a bit of {name}, which is not a declared bus",
                          line)
            first, last = self.buses[name]
            if not min(first, last) <= index <= max(first, last):
                self.fail(f"{name}[{index}] is outside {name}[{first}:{last}]", line)
            return f"{name}[{index}]"
        if name in self.buses:
            first, last = self.buses[name]
            if first != last:
                self.fail(f"{name} is a {abs(first - last) + 1}-bit bus; connect one bit", line)
            return f"{name}[{first}]"
        return name

    def assign(self):
        self.take(value="assign")
        pairs = []
        while True:
            line = self.line()
            left = self.reference(constants=False)
            self.take(value="=")
            right = self.reference()
            pairs.append((left, right, line))
            if self.peek() != ",":
                break
            self.take(value=",")
        self.take(value=";", wanted="';' after the assign")
        return pairs

    def instance(self):
        line = self.line()
        master = self.name("a cell name")
        if self.peek() == "#":
            self.fail(f"parameters on an instance of {master} are not read")
        name = self.name("an instance name")
        if self.peek() == "[":
            self.fail(f"instance array {name} is not read")
        self.take(value="(", wanted=f"'(' after instance {name}")
        pins = {}
        if self.peek() != ")":
            while True:
                if self.peek() != ".":
                    self.fail(f"instance {name} connects a pin by position; "
                              "only named connections are read")
                self.take(value=".")
                pin = self.name("a pin name")
                if pin in pins:
                    self.fail(f"instance {name} connects pin {pin} twice")
                self.take(value="(", wanted=f"'(' after .{pin}")
                pins[pin] = None if self.peek() == ")" else self.reference()
                self.take(value=")", wanted=f"')' after the net on .{pin}")
                if self.peek() != ",":
                    break
                self.take(value=",")
        self.take(value=")", wanted=f"')' closing instance {name}")
        self.take(value=";", wanted=f"';' after instance {name}")
        return Instance(name, master, pins, line)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise StandbyError(f"{path}: no such netlist")
    try:
        source = path.read_text()
    except UnicodeDecodeError as error:
        raise StandbyError(f"{path}: not a text file: {error}") from error
    return NetlistParser(path, source).parse()


# connectivity

class Nets:
    """Nets joined by assigns, with the drivers and loads of each."""

    def __init__(self, netlist, cells):
        self.parent = {}
        for left, right, _ in netlist.assigns:
            self.join(left, right)

        self.drivers = {}
        self.loads = {}
        for port, direction in netlist.ports.items():
            if direction == "input":
                self.drivers.setdefault(self.root(port), []).append(("port", port))
            else:
                self.loads.setdefault(self.root(port), []).append(("port", port))
        for index, instance in enumerate(netlist.instances):
            cell = cells[instance.master]
            for pin, net in instance.pins.items():
                if net is None:
                    continue
                table = self.drivers if cell.directions[pin] == "output" else self.loads
                table.setdefault(self.root(net), []).append(("pin", index, pin))
        for net in list(self.parent):
            if net.startswith("1'b"):
                self.drivers.setdefault(self.root(net), []).append(("constant", net))

        # forbid shorts, except among three-state outputs
        for root, drivers in self.drivers.items():
            if len(drivers) < 2:
                continue
            if all(driver[0] == "pin" and driver[2] in
                   cells[netlist.instances[driver[1]].master].three_states for driver in drivers):
                continue
            named = ", ".join(describe(netlist, driver) for driver in drivers)
            raise StandbyError(f"{netlist.path}: net {root} has more than one driver: {named}")

    def root(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right):
        left, right = self.root(left), self.root(right)
        if left == right:
            return
        # name the group after a wire rather than a constant
        if right.startswith("1'b"):
            left, right = right, left
        self.parent[left] = right


def describe(netlist, driver):
    if driver[0] == "port":
        return f"port {driver[1]}"
    if driver[0] == "constant":
        return f"constant {driver[1]}"
    instance = netlist.instances[driver[1]]
    return f"{instance.master} {instance.name} pin {driver[2]}"


def resolve_masters(netlist, cells):
    for instance in netlist.instances:
        cell = cells.get(instance.master)
        if cell is None:
            raise StandbyError(f"{netlist.path}:{instance.line}: instance {instance.name} is a "
                               f"{instance.master}, which no Liberty file has")
        for pin in instance.pins:
            if pin not in cell.directions:
                raise StandbyError(f"{netlist.path}:{instance.line}: instance {instance.name} "
                                   f"connects pin {pin}, which {instance.master} does not have")


# evaluation

def strong_components(successors, count):
    index_of = [None] * count
    low = [0] * count
    on_stack = [False] * count
    stack = []
    components = []
    counter = 0

    # walk depth-first without recursion, so that long gate chains fit
    for start in range(count):
        if index_of[start] is not None:
            continue
        work = [(start, iter(successors[start]))]
        index_of[start] = low[start] = counter
        counter += 1
        stack.append(start)
        on_stack[start] = True
        while work:
            node, children = work[-1]
            advanced = False
            for child in children:
                if index_of[child] is None:
                    index_of[child] = low[child] = counter
                    counter += 1
                    stack.append(child)
                    on_stack[child] = True
                    work.append((child, iter(successors[child])))
                    advanced = True
                    break
                if on_stack[child]:
                    low[node] = min(low[node], index_of[child])
            if advanced:
                continue
            work.pop()
            if work:
                parent = work[-1][0]
                low[parent] = min(low[parent], low[node])
            if low[node] == index_of[node]:
                component = []
                while True:
                    member = stack.pop()
                    on_stack[member] = False
                    component.append(member)
                    if member == node:
                        break
                components.append(component)

    # Tarjan's order puts sinks first; evaluate from the sources
    components.reverse()
    return components


def settle(netlist, cells, nets, fixed, held):
    """Return the level of every net with the fixed inputs applied."""
    instances = netlist.instances
    driver_levels = {}
    levels = {}

    def net_level(root):
        found = [driver_levels.get(driver, X) for driver in nets.drivers.get(root, [])]
        found = [level for level in found if level != Z]
        if not found or X in found or len(set(found)) > 1:
            return X
        return found[0]

    def level_of(net):
        return X if net is None else levels.get(nets.root(net), X)

    # set the ports and constants
    for port, value in fixed.items():
        if netlist.ports.get(port) != "input":
            raise StandbyError(f"{netlist.path}: {port} is not an input port of {netlist.module}")
        if value not in (0, 1, X):
            raise StandbyError(f"{netlist.path}: {port} is fixed at {value!r}, not 0, 1 or X")
        driver_levels[("port", port)] = value
    for root, drivers in nets.drivers.items():
        for driver in drivers:
            if driver[0] == "constant":
                driver_levels[driver] = {"1'b0": 0, "1'b1": 1}.get(driver[1], X)
        levels[root] = net_level(root)

    # hold sequential outputs and outputs with no function at X
    active = []
    for index, instance in enumerate(instances):
        cell = cells[instance.master]
        if cell.sequential or instance.master in held or not cell.functions:
            continue
        active.append(index)

    # link the gates through the nets they drive
    position = {index: place for place, index in enumerate(active)}
    readers = {}
    for index in active:
        instance = instances[index]
        cell = cells[instance.master]
        for pin, net in instance.pins.items():
            if net is not None and cell.directions[pin] != "output":
                readers.setdefault(nets.root(net), []).append(position[index])
    successors = []
    for index in active:
        instance = instances[index]
        cell = cells[instance.master]
        following = set()
        for pin in cell.functions:
            net = instance.pins.get(pin)
            if net is not None:
                following.update(readers.get(nets.root(net), []))
        successors.append(sorted(following))

    def update(index):
        instance = instances[index]
        cell = cells[instance.master]
        inputs = {pin: level_of(instance.pins.get(pin)) for pin in cell.directions
                  if cell.directions[pin] != "output"}
        changed = False
        for pin, tree in cell.functions.items():
            level = evaluate(tree, inputs)
            if pin in cell.three_states:
                enable = evaluate(cell.three_states[pin], inputs)
                level = Z if enable == 1 else (level if enable == 0 else X)
            net = instance.pins.get(pin)
            if net is None:
                continue
            driver_levels[("pin", index, pin)] = level
            root = nets.root(net)
            level = net_level(root)
            if levels.get(root, X) != level:
                levels[root] = level
                changed = True
        return changed

    # evaluate the gates in order, and sweep each loop until it stops changing
    for component in strong_components(successors, len(active)):
        members = sorted(active[place] for place in component)
        looped = len(component) > 1 or component[0] in successors[component[0]]
        if not looped:
            update(members[0])
            continue
        names = ", ".join(instances[index].name for index in members[:6])
        if len(members) > 6:
            names += f" and {len(members) - 6} more"
        limit = len(members) + 2
        for sweeps in range(1, limit + 1):
            if not any([update(index) for index in members]):
                break
        else:
            raise StandbyError(f"{netlist.path}: combinational loop through {names} "
                               f"does not settle within {limit} sweeps")

        # skip a loop fed an X from outside, such as SLEEP in a mode change
        driven = {nets.root(instances[index].pins[pin]) for index in members
                  for pin in cells[instances[index].master].functions if instances[index].pins.get(pin)}
        outside = [net for index in members for pin, net in instances[index].pins.items()
                   if net is not None and cells[instances[index].master].directions[pin] != "output"
                   and nets.root(net) not in driven]
        if any(level_of(net) == X for net in outside):
            continue

        # An X that stays on a loop whose inputs are all known means the loop has no level of its
        # own (a ring oscillates), so stop here rather than let the X pass as a read-stage or
        # write-gate finding.
        for index in members:
            instance = instances[index]
            for pin in cells[instance.master].functions:
                net = instance.pins.get(pin)
                if net is not None and level_of(net) == X:
                    raise StandbyError(f"{netlist.path}: combinational loop through {names} "
                                       f"does not settle: net {net} is still X after "
                                       f"{plural(sweeps, 'sweep')}")
    return levels


# the check

@dataclass
class Result:
    bit_cells: int = 0
    read_stages: int = 0
    footers: int = 0
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def require_clock(netlist, clock):
    if clock in FOOTER_INPUTS.values():
        raise StandbyError(f"the clock {clock} is a mode input, which the states fix on their own")
    if netlist.ports.get(clock) != "input":
        raise StandbyError(f"{netlist.path}: {netlist.module} has no clock input {clock}, so the "
                           "states with the clock high cannot be set; name the clock port (--clock)")


def check_standby(netlist, cells, state=DROWSY, bit_cell=BIT_CELL, read_stage=READ_STAGE, footer=FOOTER,
                  clock=CLOCK):
    if state.clock != X:
        require_clock(netlist, clock)
    fixed = state.fixed(clock)
    resolve_masters(netlist, cells)
    nets = Nets(netlist, cells)
    result = Result()
    bits = [instance for instance in netlist.instances if instance.master == bit_cell]
    result.bit_cells = len(bits)
    if not bits:
        result.failures.append(f"{netlist.module}: no {bit_cell} instance, so nothing was checked")
        return result

    # check the bit-cell pins
    missing = [pin for pin in (BIT_Q, *BIT_INPUTS) if pin not in cells[bit_cell].directions]
    if missing:
        raise StandbyError(f"cell {bit_cell} has no pin {', '.join(missing)}")

    levels = settle(netlist, cells, nets, fixed, held={bit_cell})
    instances = netlist.instances

    def level_of(net):
        return X if net is None else levels.get(nets.root(net), X)

    read_pins = {}
    for bit in bits:
        # check the Q loads
        q_net = bit.pins.get(BIT_Q)
        if q_net is None:
            result.failures.append(f"{bit.name}: Q is unconnected, so no read stage was checked")
        else:
            found_read = False
            for load in nets.loads.get(nets.root(q_net), []):
                if load[0] == "port":
                    result.failures.append(f"{bit.name}: Q net {q_net} reaches block port "
                                           f"{load[1]}")
                    continue
                _, index, pin = load
                reader = instances[index]
                if reader.master == read_stage and cells[read_stage].directions[pin] == "input":
                    read_pins.setdefault(index, set()).add(pin)
                    found_read = True
                else:
                    result.failures.append(f"{bit.name}: Q net {q_net} feeds {reader.master} "
                                           f"{reader.name} pin {pin}, not a read stage")
            if not found_read:
                result.failures.append(f"{bit.name}: Q net {q_net} feeds no read stage")

        # check the write side
        for pin, wanted in state.bit_levels.items():
            net = bit.pins.get(pin)
            if net is None:
                result.failures.append(f"{bit.name}: {pin} is unconnected, so X in {state.name}, "
                                       f"not {wanted}")
                continue
            level = level_of(net)
            if level != wanted:
                result.failures.append(f"{bit.name}: {pin} (net {net}) is {level} in {state.name}, "
                                       f"not {wanted}")

    # check the other read-stage inputs
    result.read_stages = len(read_pins)
    inputs = cells[read_stage].pins_of("input") if read_pins and state.selects_low else []
    for index in sorted(read_pins):
        reader = instances[index]
        q_pins = read_pins[index]

        # A stage with a Q on two inputs has no input left to cut it, so every input must be 0.
        others = inputs if len(q_pins) > 1 else [pin for pin in inputs if pin not in q_pins]
        for pin in others:
            net = reader.pins.get(pin)
            if net is None:
                result.failures.append(f"{reader.name}: input {pin} is unconnected, so X in "
                                       f"{state.name}, not 0")
                continue
            level = level_of(net)
            if level != 0:
                result.failures.append(f"{reader.name}: input {pin} (net {net}) is {level} in "
                                       f"{state.name}, not 0")

    check_footers(netlist, nets, level_of, fixed, result, bit_cell, footer)
    return result


def check_footers(netlist, nets, level_of, fixed, result, bit_cell, footer):
    """Each footer follows the mode inputs, and each switched ground joins one footer and bit cells only."""
    instances = netlist.instances
    footers = [instance for instance in instances if instance.master == footer]
    result.footers = len(footers)
    if not footers:
        result.failures.append(f"{netlist.module}: no {footer} instance, so no footer was checked")
        return

    # check the mode pins
    for one in footers:
        for pin, port in FOOTER_INPUTS.items():
            wanted = fixed.get(port)
            net = one.pins.get(pin)
            level = X if net is None else level_of(net)
            if wanted is not None and level != wanted:
                result.failures.append(f"{one.name}: {pin} (net {net}) is {level} with {port} = "
                                       f"{wanted}, not {wanted}")

    # check what each switched ground joins
    grounds = {}
    for index, instance in enumerate(instances):
        net = instance.pins.get(VVSS) if instance.master in (footer, bit_cell) else None
        if net is not None:
            grounds.setdefault(nets.root(net), []).append(instance)
    for one in footers:
        net = one.pins.get(VVSS)
        if net is None:
            result.failures.append(f"{one.name}: VVSS is unconnected")
            continue
        root = nets.root(net)
        members = grounds.get(root, [])
        others = [load for load in nets.loads.get(root, []) + nets.drivers.get(root, [])
                  if load[0] != "pin" or instances[load[1]].master not in (footer, bit_cell)
                  or load[2] != VVSS]
        if sum(member.master == footer for member in members) > 1:
            result.failures.append(f"{one.name}: VVSS net {net} joins more than one footer")
        if others:
            result.failures.append(f"{one.name}: VVSS net {net} reaches "
                                   f"{describe(netlist, others[0])}, not only bit cells")
    for root, members in grounds.items():
        if not any(member.master == footer for member in members):
            result.failures.append(f"{members[0].name}: VVSS net {root} has no footer")


def say(line):
    print(line, flush=True)


def check_modes(netlist, cells, bit_cell=BIT_CELL, read_stage=READ_STAGE, states=STATES, report=say,
                clock=CLOCK):
    """Check every mode and mode change; a failure found in several of them is listed once."""
    require_clock(netlist, clock)
    results = []
    for state in states:
        report(f"standby: {state.name}: {state.describe(clock)}, every other input and state X")
        results.append(check_standby(netlist, cells, state, bit_cell, read_stage, clock=clock))
    failures = list(dict.fromkeys(failure for one in results for failure in one.failures))
    return Result(results[0].bit_cells, results[0].read_stages, results[0].footers, failures)


def plural(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.standby",
                                     description="Check that every standby mode and mode change "
                                                 "holds the bit cells' inputs at their levels and "
                                                 "leaves no always-on read stage conducting.")
    parser.add_argument("netlist", help="flat gate-level Verilog netlist")
    parser.add_argument("--lib", action="append", required=True,
                        help="Liberty file; give one for each library the netlist uses")
    parser.add_argument("--bit-cell", default=BIT_CELL, help=f"bit-cell master ({BIT_CELL})")
    parser.add_argument("--read-stage", default=READ_STAGE,
                        help=f"read-stage master ({READ_STAGE})")
    parser.add_argument("--clock", default=CLOCK,
                        help=f"block input that opens the word lines while low ({CLOCK})")
    args = parser.parse_args(argv)

    try:
        print(f"standby: reading {args.netlist}", flush=True)
        netlist = read_netlist(args.netlist)
        print(f"standby: module {netlist.module}, {plural(len(netlist.instances), 'instance')}, "
              f"{plural(len(netlist.ports), 'port bit')}", flush=True)
        print(f"standby: reading {', '.join(args.lib)}", flush=True)
        cells = read_cells(args.lib)
        print(f"standby: {plural(len(cells), 'Liberty cell')}", flush=True)
        result = check_modes(netlist, cells, args.bit_cell, args.read_stage, clock=args.clock)
    except StandbyError as error:
        print(f"standby: error: {error}", flush=True)
        return 1

    for failure in result.failures:
        print(f"standby: FAIL {failure}", flush=True)
    verdict = "pass" if result.passed else "FAIL"
    counts = ", ".join(plural(number, word) for number, word in (
        (result.bit_cells, "bit cell"), (result.read_stages, "read stage"), (result.footers, "footer"),
        (len(result.failures), "failure")))
    print(f"standby: {netlist.module}: {counts}: {verdict}", flush=True)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
