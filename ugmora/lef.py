"""LEF views"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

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


class LefError(RuntimeError):
    pass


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
    """Write the LEF of one cell with Magic."""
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
        raise LefError(f"Magic exited without error but wrote no {raw}; see {log}")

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
