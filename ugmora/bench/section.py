"""Section netlist: the footer and N latch bits on its VVSS"""

import re
from dataclasses import dataclass
from pathlib import Path

from ugmora.bench import BenchError
from ugmora.kit import KitError, kit_dir

FOOTER = "ugm_tmfooter_hv_1"
BIT = "ugm_latbit_1"
LOAD = "sg13g2_nand2_1"
FOOTER_PORTS = ("SLEEP", "DROWSY", "VVSS", "VDD", "VSS")
BIT_PORTS = ("D", "GATE", "GATE_N", "Q", "VVSS", "VDD", "VSS")
LOAD_PORTS = ("Y", "A", "B", "VDD", "VSS")
KIT_DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")

# bits on one footer, and the bit's storage nodes: S holds the stored value, SN its complement
SECTION = 32
STORE = "s"
STORE_N = "sn"

# section sources, whose power is the section's leakage; the read stage has a supply of its own
SECTION_SOURCES = {"vdd": "VDD", "vsleep": "SLEEP", "vdrowsy": "DROWSY", "vd": "D", "vg": "GATE",
                   "vgn": "GATE_N"}
PERIPHERY_SOURCES = {"vddp": "VDDP", "vsel": "SEL"}


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}"])

    def nodes(self):
        found = set(self.ports)
        for line in self.lines:
            words = [word for word in line.split() if "=" not in word]
            if line[0] in "xX":
                found.update(words[1:-1])
            elif line[0] in "cCrR":
                found.update(words[1:3])
        return {node.lower() for node in found}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line with nothing before it: '{line}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist by name."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"a .subckt inside another or with no name: '{line}'")
            current = (words[1], tuple(word for word in words[2:] if "=" not in word), [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"an .ends with no .subckt: '{line}'")
            name, ports, body = current
            found[name] = Subcircuit(name, ports, tuple(body))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise BenchError(f"the subcircuit {current[0]} has no .ends")
    return found


def subcircuit(path, name, ports):
    """One subcircuit of a netlist file, with the ports expected."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    found = subcircuits(path.read_text(errors="replace")).get(name)
    if found is None:
        raise BenchError(f"{path} has no subcircuit {name}")
    if tuple(port.upper() for port in found.ports) != tuple(ports):
        raise BenchError(f"{path}: {name} has ports {' '.join(found.ports)}, expected {' '.join(ports)}")
    if not any(line[0] in "xX" for line in found.lines):
        raise BenchError(f"{path}: {name} has no devices")
    return found


def kit_load():
    try:
        path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    except KitError as error:
        raise BenchError(str(error)) from None
    return subcircuit(path, LOAD, LOAD_PORTS)


def _value(word):
    try:
        return float(word)
    except ValueError:
        raise BenchError(f"'{word}' is not a plain number") from None


def multiplied(cell, factor):
    """A copy of a subcircuit that stands for factor of them in parallel: each device's m and
    each capacitor are multiplied, each resistor divided."""
    if factor < 1 or factor != int(factor):
        raise BenchError(f"a multiplier must be a whole number of at least 1, not {factor}")
    lines = []
    for line in cell.lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            model = [word for word in words if "=" not in word][-1]
            if not KIT_DEVICE.fullmatch(model):
                raise BenchError(f"{cell.name}: '{line}' is not one of the kit's MOS devices")
            old = [word for word in words if word.lower().startswith("m=")]
            words = [word for word in words if not word.lower().startswith("m=")]
            count = _value(old[0][2:]) if old else 1
            lines.append(" ".join([*words, f"m={count * factor:g}"]))
        elif kind in "cr" and len(words) >= 4:
            value = _value(words[3])
            value = value * factor if kind == "c" else value / factor
            lines.append(" ".join([*words[:3], f"{value:.6g}", *words[4:]]))
        else:
            raise BenchError(f"{cell.name}: '{line}' is no device, capacitor or resistor")
    return Subcircuit(f"{cell.name}_m{factor}", cell.ports, tuple(lines))


@dataclass
class Levels:
    """Inputs of the section, as shares of VDD, or a source's own text (a PWL)."""
    sleep: object = 0
    drowsy: object = 0
    gate: object = 0
    gate_n: object = 1
    d: object = 1
    select: object = 0

    def source(self, name):
        level = getattr(self, name)
        if isinstance(level, str):
            return level
        if level not in (0, 1):
            raise BenchError(f"the level of {name} is {level}, neither 0 nor 1")
        return "{vdd}" if level else "0"


@dataclass
class Section:
    """A section of N bits: the measured one (x0) and N - 1 held as one multiplied instance (xm),
    or N explicit instances."""
    footer: Subcircuit
    bit: Subcircuit
    load: Subcircuit
    size: int = SECTION
    explicit: bool = False
    gated: bool = True

    def __post_init__(self):
        if self.size < 2:
            raise BenchError(f"a section needs at least 2 bits, not {self.size}")
        missing = {STORE, STORE_N} - self.bit.nodes()
        if missing:
            raise BenchError(f"{self.bit.name} has no storage node {', '.join(sorted(missing))}")

    @property
    def instances(self):
        return [f"x{index}" for index in range(self.size)] if self.explicit else ["x0", "xm"]

    def definitions(self):
        parts = [self.load.text()]
        if not self.explicit:
            parts += [multiplied(self.bit, self.size - 1).text(), multiplied(self.load, self.size - 1).text()]
        return parts

    def lines(self, levels, hold=None):
        """The section's instances and sources. hold is the storage node held at VDD, or None."""
        lines = ["VDD VDD 0 {vdd}", "VSS VSS 0 0", "VDDP VDDP 0 {vdd}",
                 f"VD D 0 {levels.source('d')}", f"VG GATE 0 {levels.source('gate')}",
                 f"VGN GATE_N 0 {levels.source('gate_n')}", f"VSEL SEL 0 {levels.source('select')}"]
        if self.gated:
            lines += [f"VSLEEP SLEEP 0 {levels.source('sleep')}", f"VDROWSY DROWSY 0 {levels.source('drowsy')}",
                      f"XF SLEEP DROWSY VVSS VDD VSS {self.footer.name}"]
        else:
            lines.append("VTIE VVSS VSS 0")

        for instance in self.instances:
            bit, load = self.bit.name, self.load.name
            if instance == "xm":
                bit, load = f"{bit}_m{self.size - 1}", f"{load}_m{self.size - 1}"
            suffix = instance[1:]
            lines.append(f"{instance} D GATE GATE_N Q{suffix} VVSS VDD VSS {bit}")
            lines.append(f"xl{suffix} Y{suffix} Q{suffix} SEL VDDP VSS {load}")
            if hold:
                lines.append(f"VHOLD{suffix} {instance}.{hold} 0 {{vdd}}")
        return lines


def read_section(netlist, size=SECTION, explicit=False, gated=True):
    """The section from a netlist file that holds the footer and the bit."""
    footer = subcircuit(netlist, FOOTER, FOOTER_PORTS)
    bit = subcircuit(netlist, BIT, BIT_PORTS)
    return Section(footer, bit, kit_load(), size, explicit, gated)
