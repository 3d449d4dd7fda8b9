"""ngspice runs of the section benches"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from ugmora.bench import BenchError
from ugmora.bench.section import BIT, FOOTER
from ugmora.characterise import CharacteriseError
from ugmora.characterise.spice import Corner, load_corners, model_lines, ngspice, read_figures

REPO = Path(__file__).resolve().parents[2]
EXTRACTED = REPO / "build" / "extracted"


@dataclass
class Setup:
    """Where a bench runs: its corner, the header that loads the models, the cells' netlist."""
    corner: Corner
    header: Path
    netlist: Path
    folder: Path
    own_init: bool = True

    @classmethod
    def from_signoff(cls, environ=os.environ):
        """The setup that signoff gives a bench command."""
        try:
            corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"],
                            float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))
            return cls(corner, Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                       Path(environ["SIGNOFF_DIR"]), own_init=False)
        except KeyError as error:
            raise BenchError(f"signoff sets {error.args[0]} for a bench command; it is not set") from None
        except ValueError as error:
            raise BenchError(f"a corner figure from signoff is not a number ({error})") from None

    @classmethod
    def standalone(cls, corner_name, folder, extracted=EXTRACTED, footer=None):
        """A setup of its own: the models of a corner of the specification and the extracted cells;
        footer is another extracted footer netlist, as a step of the sizing loop draws."""
        try:
            corners = load_corners()
            if corner_name not in corners:
                raise BenchError(f"unknown corner {corner_name}; the corners are {', '.join(corners)}")
            corner = corners[corner_name]
            models = model_lines(corner)
        except CharacteriseError as error:
            raise BenchError(str(error)) from None

        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text("\n".join([*models, ".option seed=1", f".temp {corner.temp:g}",
                                     f".param vdd={corner.vdd:g}", ""]))
        netlist = folder / "cells.spice"
        parts = []
        for cell in (FOOTER, BIT):
            path = Path(footer) if cell == FOOTER and footer else Path(extracted) / f"{cell}.spice"
            if not path.is_file():
                raise BenchError(f"no extracted netlist {path}; run `make extract`")
            parts.append(path.read_text())
        netlist.write_text("\n".join(parts))
        return cls(corner, header, netlist, folder)


def run(setup, name, body, control, may_fail=()):
    """Run one deck in a folder of its own; return its log. A measure named in may_fail may find
    nothing, and its figure is then left out."""
    deck = [f"* {name} at {setup.corner.name}", f'.include "{setup.header}"', *body,
            ".option nopage", ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    try:
        return ngspice("\n".join(deck), setup.folder / name, setup.own_init, may_fail)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def figures(log, keys, where=""):
    """The lines 'ugm: name = number' of a log; every key must be there."""
    try:
        return read_figures(log, keys, where)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def read_raw(path):
    """Names and values of the one point of an ASCII raw file of an operating point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    if points != 1:
        raise BenchError(f"{path} holds {points} points, not one operating point")

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise BenchError(f"{path}: unparsed variable line '{line}'")
        names.append(words[1].lower())
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise BenchError(f"{path}: unparsed value line '{line}'") from None
    if len(numbers) != count:
        raise BenchError(f"{path}: {len(numbers)} values for {count} variables")
    if not all(map(math.isfinite, numbers)):
        raise BenchError(f"{path}: a value is not finite")
    return dict(zip(names, numbers))
