"""LEF views"""

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ugmora.kit import KitError, kit_dir

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "lef.tcl"

# pin tables, name: (direction, use)
FOOTER_PINS = {
    "SLEEP": ("input", "signal"),
    "DROWSY": ("input", "signal"),
    "VVSS": ("inout", "signal"),
    "VDD": ("inout", "power"),
    "VSS": ("inout", "ground"),
}
LATCH_PINS = {
    "D": ("input", "signal"),
    "GATE": ("input", "signal"),
    "GATE_N": ("input", "signal"),
    "Q": ("output", "signal"),
    "VVSS": ("inout", "signal"),
    "VDD": ("inout", "power"),
    "VSS": ("inout", "ground"),
}
PINS = {"ugm_tmfooter_hv_1": FOOTER_PINS, "ugm_latbit_1": LATCH_PINS}

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground", "clock", "analog")

# GDS layers of the routing metals and the cell outline
METALS = {"Metal1": (8, 0), "Metal2": (10, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25)}
BOUNDARY = (189, 4)

CLASS = "CORE"
SITE = "CoreSite"
SYMMETRY = ("X", "Y")


class LefError(RuntimeError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    macro_class: str = ""
    site: str = ""
    symmetry: tuple = ()
    origin: tuple = (0.0, 0.0)
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)


class _Tokens:
    def __init__(self, path):
        self.path = path
        self.items = []
        text = Path(path).read_text(errors="replace")
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            for word in line.replace(";", " ; ").split():
                self.items.append((word, number))
        self.position = 0

    def fail(self, message):
        if self.position < len(self.items):
            number = self.items[self.position][1]
        elif self.items:
            number = self.items[-1][1]
        else:
            number = 0
        raise LefError(f"{self.path}:{number}: {message}")

    def peek(self):
        if self.position >= len(self.items):
            return None
        return self.items[self.position][0]

    def take(self):
        if self.position >= len(self.items):
            self.fail("unexpected end of file")
        word = self.items[self.position][0]
        self.position += 1
        return word

    def expect(self, word):
        found = self.take()
        if found != word:
            self.position -= 1
            self.fail(f"expected {word}, found {found}")

    def statement(self):
        words = []
        while True:
            word = self.take()
            if word == ";":
                return words
            if word in ("END", "PIN", "PORT", "OBS", "MACRO"):
                self.position -= 1
                self.fail(f"missing ; before {word}")
            words.append(word)

    def numbers(self, count):
        words = self.statement()
        if len(words) != count:
            self.fail(f"expected {count} numbers, found {' '.join(words)!r}")
        try:
            return tuple(float(word) for word in words)
        except ValueError:
            self.fail(f"not a number in {' '.join(words)!r}")


def _read_geometry(tokens, end_words):
    rects = {}
    layer = None
    while tokens.peek() not in end_words:
        keyword = tokens.take()
        if keyword == "LAYER":
            words = tokens.statement()
            if not words:
                tokens.fail("LAYER without a name")
            layer = words[0]
            rects.setdefault(layer, [])
        elif keyword == "RECT":
            if layer is None:
                tokens.fail("RECT before any LAYER")
            x1, y1, x2, y2 = tokens.numbers(4)
            rects[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        else:
            tokens.fail(f"unexpected {keyword} in geometry")
    return rects


def _read_pin(tokens, name):
    pin = Pin(name)
    while True:
        keyword = tokens.take()
        if keyword == "END":
            closing = tokens.take()
            if closing != name:
                tokens.fail(f"PIN {name} closed by END {closing}")
            return pin
        if keyword == "DIRECTION":
            words = tokens.statement()
            pin.direction = " ".join(words).lower()
        elif keyword == "USE":
            words = tokens.statement()
            pin.use = " ".join(words).lower()
        elif keyword == "PORT":
            for layer, rects in _read_geometry(tokens, ("END",)).items():
                pin.rects.setdefault(layer, []).extend(rects)
            tokens.expect("END")
        elif keyword in ("SHAPE", "NETEXPR", "PROPERTY") or keyword.startswith("ANTENNA"):
            tokens.statement()
        else:
            tokens.fail(f"unexpected {keyword} in PIN {name}")


def _read_macro(tokens, name):
    macro = Macro(name)
    while True:
        keyword = tokens.take()
        if keyword == "END":
            closing = tokens.take()
            if closing != name:
                tokens.fail(f"MACRO {name} closed by END {closing}")
            break
        if keyword == "CLASS":
            macro.macro_class = " ".join(tokens.statement())
        elif keyword == "SITE":
            macro.site = " ".join(tokens.statement())
        elif keyword == "SYMMETRY":
            macro.symmetry = tuple(tokens.statement())
        elif keyword == "ORIGIN":
            macro.origin = tokens.numbers(2)
        elif keyword == "SIZE":
            words = tokens.statement()
            if len(words) != 3 or words[1] != "BY":
                tokens.fail(f"expected SIZE W BY H, found {' '.join(words)!r}")
            try:
                macro.size = (float(words[0]), float(words[2]))
            except ValueError:
                tokens.fail(f"not a number in SIZE {' '.join(words)}")
        elif keyword == "PIN":
            pin_name = tokens.take()
            if pin_name in macro.pins:
                tokens.fail(f"PIN {pin_name} given twice")
            macro.pins[pin_name] = _read_pin(tokens, pin_name)
        elif keyword == "OBS":
            for layer, rects in _read_geometry(tokens, ("END",)).items():
                macro.obs.setdefault(layer, []).extend(rects)
            tokens.expect("END")
        elif keyword in ("FOREIGN", "PROPERTY", "SOURCE", "EEQ"):
            tokens.statement()
        else:
            tokens.fail(f"unexpected {keyword} in MACRO {name}")

    if macro.size is None:
        raise LefError(f"{tokens.path}: MACRO {name} has no SIZE")
    return macro


def read_lef(path):
    """Return the macros of a LEF file by name."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")

    tokens = _Tokens(path)
    macros = {}
    while True:
        keyword = tokens.peek()
        if keyword is None:
            tokens.fail("missing END LIBRARY")
        tokens.take()
        if keyword == "MACRO":
            name = tokens.take()
            macros[name] = _read_macro(tokens, name)
        elif keyword == "END":
            tokens.expect("LIBRARY")
            break
        elif keyword in ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR",
                         "BUSBITCHARS", "NAMESCASESENSITIVE"):
            tokens.statement()
        else:
            tokens.fail(f"unexpected {keyword}")

    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def _box(rect, dbu):
    return db.Box(*(round(value / dbu) for value in rect))


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region.merged()


def _describe(region, dbu, limit=3):
    boxes = [polygon.bbox() for polygon in list(region.each())[:limit]]
    boxes = [f"({box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} "
             f"{box.top * dbu:.3f})" for box in boxes]
    more = region.count() - len(boxes)
    return " ".join(boxes) + (f" and {more} more" if more > 0 else "")


def check_lef(lef, gds, cell, pins):
    """Compare a cell's LEF with its GDS and raise LefError on any mismatch."""
    macros = read_lef(lef)
    if cell not in macros:
        raise LefError(f"{lef}: no MACRO {cell}")
    macro = macros[cell]

    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot read: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds}: no cell {cell}")
    dbu = layout.dbu
    problems = []

    def layer(pair):
        return layout.layer(*pair)

    # compare outline and header
    outline = [shape.bbox() for shape in top.shapes(layer(BOUNDARY)).each()]
    if len(outline) != 1:
        problems.append(f"{cell} has {len(outline)} prBoundary shapes on "
                        f"{BOUNDARY[0]}/{BOUNDARY[1]}, expected 1")
    else:
        boundary = outline[0]
        if boundary.left != 0 or boundary.bottom != 0:
            problems.append(f"prBoundary starts at ({boundary.left * dbu:.3f} "
                            f"{boundary.bottom * dbu:.3f}), not at the origin")
        size = tuple(round(value / dbu) for value in macro.size)
        if size != (boundary.width(), boundary.height()):
            problems.append(f"SIZE {macro.size[0]:.3f} BY {macro.size[1]:.3f} differs from "
                            f"the prBoundary {boundary.width() * dbu:.3f} by "
                            f"{boundary.height() * dbu:.3f}")
    if any(round(value / dbu) != 0 for value in macro.origin):
        problems.append(f"ORIGIN {macro.origin[0]:.3f} {macro.origin[1]:.3f} is not 0 0")
    if macro.macro_class != CLASS:
        problems.append(f"CLASS is {macro.macro_class!r}, expected {CLASS}")
    if macro.site != SITE:
        problems.append(f"SITE is {macro.site!r}, expected {SITE}")
    if macro.symmetry != SYMMETRY:
        problems.append(f"SYMMETRY is {' '.join(macro.symmetry)!r}, expected "
                        f"{' '.join(SYMMETRY)}")

    # compare pin names, directions and uses
    for name, (direction, use) in pins.items():
        pin = macro.pins.get(name)
        if pin is None:
            problems.append(f"PIN {name} is missing")
            continue
        if pin.direction != direction:
            problems.append(f"PIN {name} has DIRECTION {pin.direction or 'none'}, "
                            f"expected {direction}")
        if pin.use != use:
            problems.append(f"PIN {name} has USE {pin.use or 'none'}, expected {use}")
    for name in macro.pins:
        if name not in pins:
            problems.append(f"PIN {name} is not in the pin table")

    # collect drawn metal and labels
    drawn = {name: db.Region(top.begin_shapes_rec(layer(pair))).merged()
             for name, pair in METALS.items()}
    labels = {}
    for metal, pair in LABELS.items():
        for shape in top.shapes(layer(pair)).each():
            if shape.is_text():
                text = shape.text
                labels.setdefault(text.string, []).append((metal, db.Point(text.x, text.y)))

    # check pin shapes against metal and labels
    for name, pin in macro.pins.items():
        if not any(pin.rects.values()):
            problems.append(f"PIN {name} has no RECT")
            continue
        for metal, rects in pin.rects.items():
            if metal not in METALS:
                problems.append(f"PIN {name} has shapes on {metal}, which is not a "
                                f"routing metal ({', '.join(METALS)})")
                continue
            for rect in rects:
                off_metal = _region([_box(rect, dbu)]) - drawn[metal]
                if not off_metal.is_empty():
                    problems.append(f"PIN {name} RECT {' '.join(f'{v:.3f}' for v in rect)} "
                                    f"on {metal} is not covered by drawn metal: "
                                    f"{_describe(off_metal, dbu)}")
        marks = labels.get(name, [])
        if not marks:
            problems.append(f"PIN {name} has no label in the GDS")
        for metal, point in marks:
            if not any(_box(rect, dbu).contains(point) for rect in pin.rects.get(metal, [])):
                problems.append(f"PIN {name} does not reach its label on {metal} at "
                                f"({point.x * dbu:.3f} {point.y * dbu:.3f})")

    # check that all metal is pin or OBS
    for metal in METALS:
        pin_region = _region(_box(rect, dbu) for pin in macro.pins.values()
                             for rect in pin.rects.get(metal, []))
        obs_region = _region(_box(rect, dbu) for rect in macro.obs.get(metal, []))
        uncovered = drawn[metal] - (pin_region + obs_region)
        if not uncovered.is_empty():
            problems.append(f"{metal} is neither pin nor OBS at {_describe(uncovered, dbu)}")
        blocked = pin_region & obs_region
        if not blocked.is_empty():
            problems.append(f"OBS on {metal} covers pin metal at {_describe(blocked, dbu)}")

    if problems:
        raise LefError(f"{lef} does not match {gds}:\n  " + "\n  ".join(problems))
    return macro


def _check_table(pins):
    if not pins:
        raise LefError("the pin table is empty")
    for name, entry in pins.items():
        if len(entry) != 2 or entry[0] not in DIRECTIONS or entry[1] not in USES:
            raise LefError(f"pin {name}: expected (direction, use) from {DIRECTIONS} "
                           f"and {USES}, got {entry!r}")
        if not name or any(character.isspace() for character in name):
            raise LefError(f"pin name {name!r} is not a single word")


def write_lef(cell, gds, out, pins):
    """Write the LEF of one cell with Magic and check it against the GDS."""
    _check_table(pins)
    gds = Path(gds).resolve()
    out = Path(out).resolve()
    if not gds.is_file():
        raise LefError(f"{gds}: no such GDS file; build the layout first")

    # prepare the run folder
    out.unlink(missing_ok=True)
    run = out.parent / cell
    run.mkdir(parents=True, exist_ok=True)
    table = run / "pins.txt"
    table.write_text("".join(f"{name} {direction} {use}\n"
                             for name, (direction, use) in pins.items()))
    raw = run / f"{cell}.lef"
    raw.unlink(missing_ok=True)
    log = run / "magic.log"

    # run Magic
    try:
        rcfile = kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    except KitError as error:
        raise LefError(str(error)) from error
    magic = os.environ.get("MAGIC", "magic")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    environment = dict(os.environ, LEF_CELL=cell, LEF_GDS=str(gds),
                       LEF_PINS=str(table), LEF_OUT=str(raw))
    print(f"lef: running Magic for {cell} in {run}", flush=True)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=run, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise LefError(f"cannot run {magic}: {error}") from error

    # check the result
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.startswith("lef.tcl: error")]
    if result.returncode != 0:
        detail = "\n  ".join(errors) or "no message from lef.tcl"
        raise LefError(f"Magic failed with exit code {result.returncode} for {cell}; "
                       f"see {log}\n  {detail}")
    if not raw.is_file():
        raise LefError(f"Magic wrote no {raw}; see {log}")
    check_lef(raw, gds, cell, pins)

    shutil.copyfile(raw, out)
    print(f"lef: wrote {out}", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.lef",
                                     description="Write the LEF view of a cell with Magic.")
    parser.add_argument("cell", choices=sorted(PINS))
    parser.add_argument("--gds", help="layout, default build/gds/CELL.gds")
    parser.add_argument("--out", help="LEF file, default build/lef/CELL.lef")
    args = parser.parse_args(argv)

    gds = Path(args.gds) if args.gds else REPO / "build" / "gds" / f"{args.cell}.gds"
    out = Path(args.out) if args.out else REPO / "build" / "lef" / f"{args.cell}.lef"
    try:
        write_lef(args.cell, gds, out, PINS[args.cell])
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
