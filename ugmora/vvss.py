"""Switched-ground nets of the routed block"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FOOTER_CELL = "ugm_tmfooter_hv_1"
BIT_CELL = "ugm_latbit_1"
PIN = "VVSS"
NET_NAME = re.compile(r"vvss_(\d+)$")
TECH_LEF = Path("platforms") / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"

# sheet resistance, ohm per square, typical
# "SG13G2 Process Specification", Section 2.13
SHEET_OHMS = {
    "Metal1": 0.110,     # RSMET1
    "Metal2": 0.088,     # RSMET2
    "Metal3": 0.088,     # RSMET3
    "Metal4": 0.088,     # RSMET4
    "Metal5": 0.088,     # RSMET5
    "TopMetal1": 0.018,  # RSTM1
    "TopMetal2": 0.011,  # RSTM2
}

# one via cut, ohm, typical
# "SG13G2 Process Specification", Section 2.14
VIA_OHMS = {
    "Via1": 9.0,     # RVIA1
    "Via2": 9.0,     # RVIA2
    "Via3": 9.0,     # RVIA3
    "Via4": 9.0,     # RVIA4
    "TopVia1": 2.2,  # RTV1
    "TopVia2": 1.1,  # RTV2
}

# Accept hand/SPEF from 0.75 to 1.33, mirrored on a log scale. The centre-line sum leaves out the
# wire ends an extractor counts (about a tenth of a VVSS net's length), and a wire extracted at
# the maximum sheet resistance (103 against 88 mOhm/sq) reads 15 % higher. Vias carry about nine
# tenths of these nets' resistance, so an extraction at the maximum via resistance (20 against
# 9 ohm) is a factor of 2 and fails on purpose, as does a wire width the extractor ignored.
BAND = (0.75, 1.33)

SPEF_SCALES = {
    "R": {"OHM": 1.0, "KOHM": 1e3},
    "C": {"FF": 1e-15, "PF": 1e-12},
    "T": {"PS": 1e-12, "NS": 1e-9},
    "L": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
SPEF_HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*POWER_NETS", "*GROUND_NETS")
DIRECTIONS = ("I", "O", "B")

DEF_IGNORED = ("USE", "SOURCE", "WEIGHT", "PATTERN", "ESTCAP", "FIXEDBUMP", "FREQUENCY",
               "ORIGINAL", "PROPERTY", "XTALK", "SHIELDNET")
DEF_ROUTING = ("ROUTED", "FIXED", "COVER", "NOSHIELD")
ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
LEF_NAMED_BLOCKS = ("LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "ARRAY")
LEF_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "NOISETABLE", "CORRECTIONTABLE",
              "IRDROP")


class VvssError(RuntimeError):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise VvssError(f"{path}: no such {what} file")
    return path.read_text(errors="replace")


def number(token, where, what="number"):
    try:
        value = float(token)
    except ValueError:
        raise VvssError(f"{where}: {what} {token!r} is not a number") from None
    if not math.isfinite(value):
        raise VvssError(f"{where}: {what} {token!r} is not finite")
    return value


def whole(token, where, what="count"):
    if not re.fullmatch(r"\d+", token):
        raise VvssError(f"{where}: {what} {token!r} is not a whole number")
    return int(token)


# SPEF

@dataclass
class Connection:
    kind: str
    node: str
    direction: str
    cell: str = ""


@dataclass
class SpefNet:
    name: str
    line: int
    total_farads: float
    connections: list = field(default_factory=list)
    ground_farads: dict = field(default_factory=dict)
    coupling: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    has_res: bool = False

    @property
    def ground_total(self):
        return sum(self.ground_farads.values())

    @property
    def coupling_total(self):
        return sum(farads for _, _, farads in self.coupling)


@dataclass
class Spef:
    path: Path
    design: str
    delimiter: str
    units: dict
    names: dict
    ports: dict
    nets: dict

    def net(self, name):
        if name not in self.nets:
            raise VvssError(f"{self.path}: no net {name}")
        return self.nets[name]


TOKEN = re.compile(r'"[^"]*"|\S+')
SPEF_KEYWORD = re.compile(r"\*[A-Z_]+$")
SPEF_MAPPED = re.compile(r"\*(\d+)(.*)$")


def read_spef(path):
    path = Path(path)
    text = read_text(path, "SPEF")
    units = {}
    names = {}
    ports = {}
    nets = {}
    header = {"*DELIMITER": [":"], "*DESIGN": ['""']}
    section = "header"
    net = None

    def where(number_):
        return f"{path}:{number_}"

    def resolve(token, at):
        match = SPEF_MAPPED.match(token)
        if not match:
            return token
        if match.group(1) not in names:
            raise VvssError(f"{where(at)}: *{match.group(1)} is not in the *NAME_MAP")
        return names[match.group(1)] + match.group(2)

    def options(tokens, at, allowed):
        found = {}
        i = 0
        while i < len(tokens):
            key = tokens[i]
            size = allowed.get(key)
            if size is None or i + size >= len(tokens):
                raise VvssError(f"{where(at)}: unexpected {key!r}")
            found[key] = tokens[i + 1:i + 1 + size]
            i += 1 + size
        return found

    # walk the lines
    for at, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("//", 1)[0]
        tokens = TOKEN.findall(line)
        if not tokens:
            continue
        head = tokens[0]
        keyword = head if SPEF_KEYWORD.match(head) else None

        # read the header
        if section == "header" and keyword in SPEF_HEADER:
            header[keyword] = tokens[1:]
            continue
        if section == "header" and keyword in ("*R_UNIT", "*C_UNIT", "*T_UNIT", "*L_UNIT"):
            kind = keyword[1]
            if len(tokens) != 3 or tokens[2].upper() not in SPEF_SCALES[kind]:
                raise VvssError(f"{where(at)}: {keyword} needs a number and one of "
                                f"{', '.join(SPEF_SCALES[kind])}")
            units[kind] = number(tokens[1], where(at)) * SPEF_SCALES[kind][tokens[2].upper()]
            continue

        # read the name map and ports
        if net is None and keyword == "*NAME_MAP" and len(tokens) == 1:
            section = "names"
            continue
        if net is None and keyword == "*PORTS" and len(tokens) == 1:
            section = "ports"
            continue
        if section == "names" and keyword is None:
            if len(tokens) != 2 or not re.fullmatch(r"\*\d+", head):
                raise VvssError(f"{where(at)}: a *NAME_MAP entry is *index name, "
                                f"not {line.strip()!r}")
            names[head[1:]] = tokens[1]
            continue
        if section == "ports" and keyword is None:
            if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
                raise VvssError(f"{where(at)}: a *PORTS entry is name and I, O or B, "
                                f"not {line.strip()!r}")
            options(tokens[2:], at, {"*C": 2, "*L": 1, "*S": 2, "*D": 1})
            ports[resolve(head, at)] = tokens[1]
            continue

        # start a net
        if keyword == "*D_NET":
            if net is not None:
                raise VvssError(f"{where(at)}: *D_NET before the *END of net {net.name}")
            if len(tokens) not in (3, 5) or (len(tokens) == 5 and tokens[3] != "*V"):
                raise VvssError(f"{where(at)}: *D_NET needs a net and its total capacitance")
            name = resolve(tokens[1], at)
            if name in nets:
                raise VvssError(f"{where(at)}: net {name} has a second *D_NET")
            if "R" not in units or "C" not in units:
                raise VvssError(f"{where(at)}: *D_NET before *R_UNIT and *C_UNIT")
            net = SpefNet(name, at, number(tokens[2], where(at), "capacitance") * units["C"])
            nets[name] = net
            section = "net"
            continue

        # read the net's sections
        if net is not None and keyword in ("*CONN", "*CAP", "*RES") and len(tokens) == 1:
            order = ("net", "*CONN", "*CAP", "*RES")
            if order.index(keyword) <= order.index(section):
                raise VvssError(f"{where(at)}: {keyword} out of order in net {net.name}")
            section = keyword
            net.has_res = net.has_res or keyword == "*RES"
            continue
        if net is not None and keyword == "*END" and len(tokens) == 1:
            net = None
            section = "nets"
            continue
        if section == "*CONN" and head in ("*I", "*P"):
            if len(tokens) < 3 or tokens[2] not in DIRECTIONS:
                raise VvssError(f"{where(at)}: a {head} entry is node and I, O or B, "
                                f"not {line.strip()!r}")
            allowed = {"*C": 2, "*L": 1, "*D": 1} if head == "*I" else \
                {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
            found = options(tokens[3:], at, allowed)
            cell = found.get("*D", [""])[0]
            net.connections.append(Connection(head[1], resolve(tokens[1], at), tokens[2], cell))
            continue
        if section in ("*CAP", "*RES") and keyword is None:
            whole(head, where(at), f"{section} index")
        if section == "*CAP" and keyword is None:
            if len(tokens) == 3:
                node = resolve(tokens[1], at)
                farads = number(tokens[2], where(at), "capacitance") * units["C"]
                net.ground_farads[node] = net.ground_farads.get(node, 0.0) + farads
                continue
            if len(tokens) == 4:
                farads = number(tokens[3], where(at), "capacitance") * units["C"]
                net.coupling.append((resolve(tokens[1], at), resolve(tokens[2], at), farads))
                continue
            raise VvssError(f"{where(at)}: a *CAP entry is index, one or two nodes and a value, "
                            f"not {line.strip()!r}")
        if section == "*RES" and keyword is None:
            if len(tokens) != 4:
                raise VvssError(f"{where(at)}: a *RES entry is index, two nodes and a value, "
                                f"not {line.strip()!r}")
            ohms = number(tokens[3], where(at), "resistance") * units["R"]
            if ohms < 0:
                raise VvssError(f"{where(at)}: negative resistance {tokens[3]}")
            net.resistors.append((resolve(tokens[1], at), resolve(tokens[2], at), ohms, at))
            continue

        raise VvssError(f"{where(at)}: cannot read {line.strip()!r}")

    if net is not None:
        raise VvssError(f"{path}: net {net.name} from line {net.line} has no *END")
    if not header["*DELIMITER"] or len(header["*DELIMITER"][0]) != 1:
        raise VvssError(f"{path}: *DELIMITER is not one character")
    design = header["*DESIGN"][0].strip('"') if header["*DESIGN"] else ""
    return Spef(path, design, header["*DELIMITER"][0], units, names, ports, nets)


# resistor network

@dataclass
class NetResistance:
    net: str
    footer: str
    bits: dict
    farthest: str
    farthest_ohms: float
    total_ohms: float
    ground_farads: float
    coupling_farads: float
    nodes: int
    resistors: int

    @property
    def total_farads(self):
        return self.ground_farads + self.coupling_farads


def pins_of(spef, net, cell):
    tail = spef.delimiter + PIN
    return [connection.node for connection in net.connections
            if connection.kind == "I" and connection.cell == cell
            and connection.node.endswith(tail)]


def effective_resistances(net, source, targets, where=None):
    where = where or f"net {net.name}"
    if not net.has_res or not net.resistors:
        raise VvssError(f"{where}: no *RES resistors")

    # merge nodes that a zero-ohm resistor joins
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohms, _ in net.resistors:
        a, b = root(a), root(b)
        if ohms == 0.0 and a != b:
            parent[a] = b

    # find what the source reaches
    on_resistor = set(parent)
    for node in [source, *targets]:
        if node not in on_resistor:
            raise VvssError(f"{where}: no resistor reaches pin {node}")
    neighbours = {}
    for a, b, ohms, _ in net.resistors:
        if ohms > 0.0:
            neighbours.setdefault(root(a), set()).add(root(b))
            neighbours.setdefault(root(b), set()).add(root(a))
    reached = {root(source)}
    frontier = [root(source)]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for node in targets:
        if root(node) not in reached:
            raise VvssError(f"{where}: no resistor path from {source} to pin {node}")

    # solve the conductance matrix with the source as reference
    index = {node: i for i, node in enumerate(sorted(reached - {root(source)}))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohms, _ in net.resistors:
        a, b = root(a), root(b)
        if ohms == 0.0 or a == b or a not in reached:
            continue
        g = 1.0 / ohms
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += g
                if other in index:
                    conductance[index[node], index[other]] -= g

    result = {}
    wanted = sorted({root(node) for node in targets if root(node) in index}, key=index.get)
    if wanted:
        currents = np.zeros((len(index), len(wanted)))
        for column, node in enumerate(wanted):
            currents[index[node], column] = 1.0
        voltages = np.linalg.solve(conductance, currents)
        for column, node in enumerate(wanted):
            result[node] = float(voltages[index[node], column])
    return {node: result.get(root(node), 0.0) for node in targets}


def net_resistance(spef, name, footer_cell=FOOTER_CELL, bit_cell=BIT_CELL):
    net = spef.net(name)
    footers = pins_of(spef, net, footer_cell)
    if len(footers) != 1:
        raise VvssError(f"{spef.path}: net {name} has {len(footers)} {footer_cell} {PIN} pins, "
                        f"not 1")
    bits = pins_of(spef, net, bit_cell)
    if not bits:
        raise VvssError(f"{spef.path}: net {name} has no {bit_cell} {PIN} pin")

    # check that every resistor stays on this net
    pins = {connection.node for connection in net.connections}
    own = name + spef.delimiter
    for a, b, _, at in net.resistors:
        for node in (a, b):
            if node not in pins and not node.startswith(own):
                raise VvssError(f"{spef.path}:{at}: resistor node {node} is neither a *CONN pin "
                                f"nor a node of net {name}")

    ohms = effective_resistances(net, footers[0], bits, f"{spef.path}:{net.line}: net {name}")
    farthest = max(bits, key=lambda node: ohms[node])
    return NetResistance(
        net=name, footer=footers[0], bits=ohms,
        farthest=farthest.rsplit(spef.delimiter, 1)[0], farthest_ohms=ohms[farthest],
        total_ohms=sum(resistor[2] for resistor in net.resistors),
        ground_farads=net.ground_total, coupling_farads=net.coupling_total,
        nodes=len({node for resistor in net.resistors for node in resistor[:2]}),
        resistors=len(net.resistors))


# tech LEF

@dataclass
class ViaDef:
    name: str
    bottom: str
    cut: str
    top: str
    cuts: int


@dataclass
class Tech:
    path: Path
    order: list
    types: dict
    widths: dict
    vias: dict

    def width(self, layer, where):
        if layer not in self.widths:
            raise VvssError(f"{where}: layer {layer} has no WIDTH in {self.path}")
        return self.widths[layer]


def tech_lef():
    flow = os.environ.get("FLOW_HOME", "")
    if not flow:
        raise VvssError("FLOW_HOME is not set; set it or give --lef")
    return Path(flow) / TECH_LEF


LEF_TOKEN = re.compile(r'"[^"]*"|#[^\n]*|[^\s"#]+')


def lef_tokens(text):
    return [token for token in LEF_TOKEN.findall(text) if not token.startswith("#")]


def block_end(tokens, start, name, path):
    for i in range(start, len(tokens) - 1):
        if tokens[i].upper() == "END" and tokens[i + 1] == name:
            return i
    raise VvssError(f"{path}: block {name} has no END {name}")


def statements(tokens):
    current = []
    for token in tokens:
        if token == ";":
            yield current
            current = []
        else:
            current.append(token)


def via_from_rects(name, rects, types, order):
    cuts = [layer for layer in rects if types.get(layer) == "CUT"]
    metals = sorted((layer for layer in rects if types.get(layer) != "CUT"),
                    key=lambda layer: order.index(layer) if layer in order else len(order))
    if len(cuts) != 1 or len(metals) != 2:
        return None
    return ViaDef(name, metals[0], cuts[0], metals[1], rects[cuts[0]])


def read_tech(path):
    path = Path(path)
    tokens = lef_tokens(read_text(path, "tech LEF"))
    order, types, widths, via_rects, generated = [], {}, {}, {}, {}

    # walk the blocks
    i = 0
    while i < len(tokens):
        word = tokens[i].upper()
        if word in LEF_NAMED_BLOCKS and i + 1 < len(tokens):
            name = tokens[i + 1]
            end = block_end(tokens, i + 2, name, path)
            body = tokens[i + 2:end]
            if word == "LAYER":
                order.append(name)
                for statement in statements(body):
                    key = statement[0].upper() if statement else ""
                    if key == "TYPE" and len(statement) == 2:
                        types[name] = statement[1].upper()
                    if key == "WIDTH" and len(statement) == 2:
                        widths[name] = number(statement[1], f"{path}: layer {name}", "WIDTH")
            if word == "VIA":
                rects, layer, shape = {}, None, {}
                for k, token in enumerate(body):
                    upper = token.upper()
                    if upper == "LAYER" and k + 1 < len(body):
                        layer = body[k + 1]
                        rects.setdefault(layer, 0)
                    if upper in ("RECT", "POLYGON") and layer is not None:
                        rects[layer] += 1
                    if upper == "LAYERS" and k + 3 < len(body):
                        shape["layers"] = body[k + 1:k + 4]
                    if upper == "ROWCOL" and k + 2 < len(body):
                        shape["cuts"] = whole(body[k + 1], f"{path}: via {name}", "ROWCOL") * \
                            whole(body[k + 2], f"{path}: via {name}", "ROWCOL")
                via_rects[name] = rects
                if "layers" in shape:
                    generated[name] = shape
            i = end + 2
        elif word in LEF_BLOCKS:
            end = block_end(tokens, i + 1, tokens[i], path)
            i = end + 2
        elif word == "END":
            i += 2
        else:
            while i < len(tokens) and tokens[i] != ";":
                i += 1
            i += 1

    # name each via's cut layer
    vias = {}
    for name, rects in via_rects.items():
        if name in generated:
            bottom, cut, top = generated[name]["layers"]
            vias[name] = ViaDef(name, bottom, cut, top, generated[name].get("cuts", 1))
        else:
            vias[name] = via_from_rects(name, rects, types, order)
    return Tech(path, order, types, widths, vias)


# DEF

@dataclass
class Routing:
    net: str
    rule: str
    pins: list
    wires: dict = field(default_factory=dict)
    extensions: dict = field(default_factory=dict)
    patches: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    via_cuts: dict = field(default_factory=dict)

    @property
    def length_um(self):
        return sum(self.wires.values())

    def length_by_layer(self):
        lengths = {}
        for (layer, _), length in self.wires.items():
            lengths[layer] = lengths.get(layer, 0.0) + length
        return lengths

    def widths_by_layer(self):
        widths = {}
        for layer, width in self.wires:
            widths.setdefault(layer, []).append(width)
        return {layer: sorted(values) for layer, values in widths.items()}

    def via_counts(self):
        counts = {}
        for (cut, _), count in self.via_cuts.items():
            counts[cut] = counts.get(cut, 0) + count
        return counts


@dataclass
class Def:
    path: Path
    units: float
    vias: dict
    rules: dict
    nets: dict

    def routing(self, name, tech):
        if name not in self.nets:
            raise VvssError(f"{self.path}: no net {name} in NETS")
        return route_net(self, name, self.nets[name], tech)


DEF_COMMENT = re.compile(r"(^|\s)#.*$")


def def_tokens(lines, first):
    tokens = []
    for offset, line in enumerate(lines):
        for token in TOKEN.findall(DEF_COMMENT.sub("", line)):
            tokens.append((token, first + offset))
    return tokens


def def_section(lines, keyword, path):
    starts = [i for i, line in enumerate(lines) if line.split()[:1] == [keyword]]
    if not starts:
        return None
    if len(starts) > 1:
        raise VvssError(f"{path}:{starts[1] + 1}: a second {keyword} section")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].split() == ["END", keyword]:
            return starts[0], end
    raise VvssError(f"{path}:{starts[0] + 1}: {keyword} has no END {keyword}")


def def_statements(tokens):
    current = []
    for token in tokens:
        if token[0] == ";":
            if current:
                yield current
            current = []
        else:
            current.append(token)


def read_def(path):
    path = Path(path)
    lines = read_text(path, "DEF").splitlines()
    units = None
    for at, line in enumerate(lines, start=1):
        words = line.split()
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            if len(words) != 5 or words[4] != ";":
                raise VvssError(f"{path}:{at}: cannot read {line.strip()!r}")
            units = number(words[3], f"{path}:{at}", "DEF units")
    if not units:
        raise VvssError(f"{path}: no UNITS DISTANCE MICRONS")

    # read the vias
    vias = {}
    span = def_section(lines, "VIAS", path)
    if span:
        for statement in def_statements(def_tokens(lines[span[0] + 1:span[1]], span[0] + 2)):
            words = [token for token, _ in statement]
            if words[0] != "-" or len(words) < 2:
                raise VvssError(f"{path}:{statement[0][1]}: a VIAS entry begins with - name")
            shape = {"rects": {}, "cuts": 1}
            for k, word in enumerate(words):
                if word == "LAYERS" and k + 3 < len(words):
                    shape["layers"] = words[k + 1:k + 4]
                if word == "ROWCOL" and k + 2 < len(words):
                    at = f"{path}:{statement[k][1]}"
                    shape["cuts"] = whole(words[k + 1], at, "ROWCOL") * \
                        whole(words[k + 2], at, "ROWCOL")
                if word in ("RECT", "POLYGON") and k + 1 < len(words):
                    shape["rects"][words[k + 1]] = shape["rects"].get(words[k + 1], 0) + 1
            vias[words[1]] = shape

    # read the non-default rules
    rules = {}
    span = def_section(lines, "NONDEFAULTRULES", path)
    if span:
        for statement in def_statements(def_tokens(lines[span[0] + 1:span[1]], span[0] + 2)):
            words = [token for token, _ in statement]
            if words[0] != "-" or len(words) < 2:
                raise VvssError(f"{path}:{statement[0][1]}: a NONDEFAULTRULES entry begins "
                                f"with - name")
            widths = {}
            for k, word in enumerate(words):
                if word == "LAYER" and k > 0 and words[k - 1] == "+":
                    if k + 3 >= len(words) or words[k + 2] != "WIDTH":
                        raise VvssError(f"{path}:{statement[k][1]}: rule {words[1]}: LAYER needs "
                                        f"a WIDTH")
                    widths[words[k + 1]] = number(words[k + 3], f"{path}:{statement[k][1]}",
                                                  "WIDTH") / units
            rules[words[1]] = widths

    # collect the net statements
    nets = {}
    span = def_section(lines, "NETS", path)
    if span is None:
        raise VvssError(f"{path}: no NETS section")
    for statement in def_statements(def_tokens(lines[span[0] + 1:span[1]], span[0] + 2)):
        if statement[0][0] != "-" or len(statement) < 2:
            raise VvssError(f"{path}:{statement[0][1]}: a NETS entry begins with - name")
        nets[statement[1][0]] = statement
    return Def(path, units, vias, rules, nets)


def def_via(design, name, tech, where):
    if name in design.vias:
        shape = design.vias[name]
        if "layers" in shape:
            bottom, cut, top = shape["layers"]
            return ViaDef(name, bottom, cut, top, shape["cuts"])
        via = via_from_rects(name, shape["rects"], tech.types, tech.order)
    elif name in tech.vias:
        via = tech.vias[name]
    else:
        raise VvssError(f"{where}: via {name} is in neither the DEF VIAS nor {tech.path}")
    if via is None:
        raise VvssError(f"{where}: via {name} does not join two layers through one cut layer")
    return via


def route_net(design, name, statement, tech):
    path = design.path

    def fail(at, message):
        raise VvssError(f"{path}:{at}: net {name}: {message}")

    # read the connections
    pins = []
    i = 2
    while i < len(statement) and statement[i][0] == "(":
        close = next((k for k in range(i, len(statement)) if statement[k][0] == ")"), None)
        if close is None or close - i < 3:
            fail(statement[i][1], "a connection is ( instance pin )")
        pins.append((statement[i + 1][0], statement[i + 2][0]))
        i = close + 1

    # split the options at +
    groups = []
    for token in statement[i:]:
        if token[0] == "+":
            groups.append([])
        elif not groups:
            fail(token[1], f"expected + before {token[0]!r}")
        else:
            groups[-1].append(token)

    rule = ""
    routes = []
    for group in groups:
        if not group:
            fail(statement[-1][1], "an empty + option")
        keyword = group[0][0]
        if keyword == "NONDEFAULTRULE":
            if len(group) != 2:
                fail(group[0][1], "NONDEFAULTRULE needs one rule name")
            rule = group[1][0]
            if rule not in design.rules:
                fail(group[0][1], f"rule {rule} is not in NONDEFAULTRULES")
        elif keyword in DEF_ROUTING:
            routes.append(group[1:])
        elif keyword not in DEF_IGNORED:
            fail(group[0][1], f"cannot read option + {keyword}")

    routing = Routing(name, rule, pins)
    for route in routes:
        walk_route(design, routing, route, tech, fail)
    return routing


def walk_route(design, routing, tokens, tech, fail):
    units = design.units
    where = f"net {routing.net}"

    # split into wires at NEW
    wires = [[]]
    for token in tokens:
        if token[0] == "NEW":
            wires.append([])
        else:
            wires[-1].append(token)

    for wire in wires:
        if not wire:
            continue
        words = [token for token, _ in wire]
        lines = [at for _, at in wire]
        layer = words[0]
        if layer not in tech.types:
            fail(lines[0], f"layer {layer!r} is not in {tech.path}")
        taper, width = "", None
        k = 1
        if k < len(words) and words[k] == "TAPER":
            taper = "TAPER"
            k += 1
        elif k < len(words) and words[k] == "TAPERRULE":
            if k + 1 >= len(words) or words[k + 1] not in design.rules:
                fail(lines[k], "TAPERRULE needs a rule from NONDEFAULTRULES")
            taper = words[k + 1]
            k += 2
        if k < len(words) and words[k] == "STYLE":
            fail(lines[k], "STYLE wires are not read")
        if k < len(words) and re.fullmatch(r"\d+", words[k]):
            width = int(words[k]) / units
            k += 1

        # TAPER wires, and layers the rule leaves out, take the tech LEF's WIDTH
        def wire_width(on, at):
            if width is not None and on == layer:
                return width
            if taper == "TAPER":
                return tech.width(on, f"{design.path}:{at}")
            rule = design.rules.get(taper or routing.rule, {})
            if on in rule:
                return rule[on]
            return tech.width(on, f"{design.path}:{at}")

        def point(k):
            close = next((j for j in range(k + 1, min(k + 5, len(words))) if words[j] == ")"),
                         None)
            if k >= len(words) or words[k] != "(" or close is None or close - k not in (3, 4):
                fail(lines[min(k, len(lines) - 1)], "a point is ( x y [extension] )")
            values = words[k + 1:close]
            for value in values:
                if value != "*" and not re.fullmatch(r"-?\d+", value):
                    fail(lines[k], f"coordinate {value!r} is not a whole number or *")
            if len(values) == 3 and values[2] == "*":
                fail(lines[k], "an extension cannot be *")
            return values, close + 1

        # start at the first point
        values, k = point(k)
        if "*" in values[:2]:
            fail(lines[0], "the first point of a wire cannot use *")
        here = (int(values[0]), int(values[1]))
        current = layer
        if len(values) == 3:
            routing.extensions[current] = routing.extensions.get(current, 0.0) + \
                int(values[2]) / units

        # Follow points, vias and patches. Length is centre line only: each extension overlaps
        # the wire or via pad it joins, so it is summed per layer apart from the length.
        while k < len(words):
            word = words[k]
            if word == "MASK":
                if k + 1 >= len(words) or not words[k + 1].isdigit():
                    fail(lines[k], "MASK needs a number")
                k += 2
            elif word == "(":
                values, k = point(k)
                there = (here[0] if values[0] == "*" else int(values[0]),
                         here[1] if values[1] == "*" else int(values[1]))
                length = math.hypot(there[0] - here[0], there[1] - here[1]) / units
                key = (current, wire_width(current, lines[k - 1]))
                routing.wires[key] = routing.wires.get(key, 0.0) + length
                if len(values) == 3:
                    routing.extensions[current] = routing.extensions.get(current, 0.0) + \
                        int(values[2]) / units
                here = there
            elif word == "RECT":
                if k + 6 >= len(words) or words[k + 1] != "(" or words[k + 6] != ")":
                    fail(lines[k], "RECT is ( dx1 dy1 dx2 dy2 )")
                box = words[k + 2:k + 6]
                if not all(re.fullmatch(r"-?\d+", value) for value in box):
                    fail(lines[k], f"RECT corners {' '.join(box)} are not whole numbers")
                dx1, dy1, dx2, dy2 = (int(value) for value in box)
                area = abs(dx2 - dx1) * abs(dy2 - dy1) / units ** 2
                routing.patches[current] = routing.patches.get(current, 0.0) + area
                k += 7
            elif word == "VIRTUAL":
                values, k = point(k + 1)
                if len(values) != 2:
                    fail(lines[k - 1], "a VIRTUAL point has no extension")
                here = (here[0] if values[0] == "*" else int(values[0]),
                        here[1] if values[1] == "*" else int(values[1]))
            else:
                via = def_via(design, word, tech, f"{design.path}:{lines[k]}: {where}")
                if current == via.bottom:
                    current = via.top
                elif current == via.top:
                    current = via.bottom
                else:
                    fail(lines[k], f"via {word} does not touch {current}")
                routing.vias[word] = routing.vias.get(word, 0) + 1
                key = (via.cut, via.cuts)
                routing.via_cuts[key] = routing.via_cuts.get(key, 0) + 1
                k += 1
                if k < len(words) and words[k] in ORIENTS:
                    k += 1


def read_routing(path, name, tech):
    return read_def(path).routing(name, tech)


# hand calculation

@dataclass
class HandResistance:
    wire_ohms: dict
    via_ohms: dict

    @property
    def total_ohms(self):
        return sum(self.wire_ohms.values()) + sum(self.via_ohms.values())


def hand_resistance(routing):
    # Use the drawn width. The specification's line width delta (-16 nm on Metal2, Section 2.13)
    # would add about 8 % on a 0.2 um wire and 4 % on a 0.4 um one.
    wire_ohms = {}
    for (layer, width), length in routing.wires.items():
        if layer not in SHEET_OHMS:
            raise VvssError(f"net {routing.net}: no sheet resistance for {layer}")
        if width <= 0:
            raise VvssError(f"net {routing.net}: {layer} wire of width {width} um")
        wire_ohms[layer] = wire_ohms.get(layer, 0.0) + SHEET_OHMS[layer] * length / width

    # put the cuts of one via in parallel
    via_ohms = {}
    for (cut, cuts), count in routing.via_cuts.items():
        if cut not in VIA_OHMS:
            raise VvssError(f"net {routing.net}: no via resistance for {cut}")
        via_ohms[cut] = via_ohms.get(cut, 0.0) + count * VIA_OHMS[cut] / cuts
    return HandResistance(wire_ohms, via_ohms)


# net report

@dataclass
class NetRow:
    net: str
    bits: int
    length_um: float
    farthest: str
    farthest_ohms: float
    spef_ohms: float
    hand_ohms: float
    farads: float
    narrow_um: float = 0.0

    @property
    def ratio(self):
        return self.hand_ohms / self.spef_ohms if self.spef_ohms else math.inf

    @property
    def ohms_per_um(self):
        return self.spef_ohms / self.length_um if self.length_um else math.inf

    @property
    def femtofarads(self):
        return self.farads * 1e15

    @property
    def femtofarads_per_um(self):
        return self.femtofarads / self.length_um if self.length_um else math.inf

    @property
    def in_band(self):
        return BAND[0] <= self.ratio <= BAND[1]


def net_row(spef, design, tech, name):
    resistance = net_resistance(spef, name)
    routing = design.routing(name, tech)
    if routing.length_um <= 0:
        raise VvssError(f"{design.path}: net {name} has no routed wire")
    hand = hand_resistance(routing)

    # measure the wire left narrower than its rule, where the router tapers down to a pin
    widths = design.rules.get(routing.rule, {})
    narrow = sum(length for (layer, width), length in routing.wires.items()
                 if layer in widths and width < widths[layer] - 1e-9)
    return NetRow(name, len(resistance.bits), routing.length_um, resistance.farthest,
                  resistance.farthest_ohms, resistance.total_ohms, hand.total_ohms,
                  resistance.total_farads, narrow)


# R per um is the SPEF total including vias; C total is grounded plus coupling
COLUMNS = [
    ("Net", lambda row: row.net),
    ("Bit cells", lambda row: f"{row.bits}"),
    ("Routed um", lambda row: f"{row.length_um:.1f}"),
    ("Narrow um", lambda row: f"{row.narrow_um:.1f}"),
    ("Farthest bit", lambda row: row.farthest),
    ("R to farthest ohm", lambda row: f"{row.farthest_ohms:.1f}"),
    ("R SPEF ohm", lambda row: f"{row.spef_ohms:.1f}"),
    ("R hand ohm", lambda row: f"{row.hand_ohms:.1f}"),
    ("Hand/SPEF", lambda row: f"{row.ratio:.3f}"),
    ("C total fF", lambda row: f"{row.femtofarads:.2f}"),
    ("R per um ohm", lambda row: f"{row.ohms_per_um:.3f}"),
    ("C per um fF", lambda row: f"{row.femtofarads_per_um:.4f}"),
]


def table_cells(rows):
    return [title for title, _ in COLUMNS], [[cell(row) for _, cell in COLUMNS] for row in rows]


def table_text(rows):
    titles, body = table_cells(rows)
    widths = [max(len(line[i]) for line in [titles, *body]) for i in range(len(titles))]
    return ["  ".join(text.rjust(width) for text, width in zip(line, widths))
            for line in [titles, *body]]


def table_rst(rows):
    titles, body = table_cells(rows)
    widths = [max(len(line[i]) for line in [titles, *body]) for i in range(len(titles))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(titles), rule, *(line(cells) for cells in body), rule]) + "\n"


def vvss_nets(spef):
    found = [(int(match.group(1)), name) for name in spef.nets
             if (match := NET_NAME.match(name))]
    return [name for _, name in sorted(found)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.vvss",
                                     description="Resistance and capacitance of the switched-"
                                                 "ground nets from SPEF and DEF.")
    parser.add_argument("--spef", required=True, help="OpenRCX SPEF of the routed block")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF of the block")
    parser.add_argument("--net", action="append", help="net to report (every vvss_<n>)")
    parser.add_argument("--lef", help="tech LEF ($FLOW_HOME/platforms/ihp-sg13g2/lef)")
    parser.add_argument("--rst", help="also write the table as reStructuredText here")
    args = parser.parse_args(argv)

    # read the inputs
    try:
        print(f"vvss: reading {args.spef}", flush=True)
        spef = read_spef(args.spef)
        names = args.net or vvss_nets(spef)
        print(f"vvss: {len(spef.nets)} nets, reporting {', '.join(names) or 'none'}", flush=True)
        if not names:
            raise VvssError(f"{args.spef}: no net named vvss_<n>")
        lef = Path(args.lef) if args.lef else tech_lef()
        print(f"vvss: reading {lef}", flush=True)
        tech = read_tech(lef)
        print(f"vvss: reading {args.def_path}", flush=True)
        design = read_def(args.def_path)
    except VvssError as error:
        print(f"vvss: error: {error}", flush=True)
        return 1

    # report each net
    rows, failed = [], False
    for name in names:
        try:
            row = net_row(spef, design, tech, name)
        except VvssError as error:
            print(f"vvss: error: {error}", flush=True)
            failed = True
            continue
        print(f"vvss: {name}: {row.bits} bit cells, {row.length_um:.1f} um routed", flush=True)
        rows.append(row)

    for line in table_text(rows):
        print(f"vvss: {line}", flush=True)
    # name every net whose extraction disagrees with the hand calculation; tests/test_block.py judges it
    for row in rows:
        if not row.in_band:
            print(f"vvss: {row.net}: hand/SPEF {row.ratio:.3f} is outside "
                  f"{BAND[0]} to {BAND[1]}", flush=True)
    if args.rst:
        Path(args.rst).write_text(table_rst(rows))
        print(f"vvss: wrote {args.rst}", flush=True)
    print(f"vvss: {len(rows)} of {len(names)} nets read", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
