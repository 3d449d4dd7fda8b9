"""lclayout trial of the latch bit"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ugmora.kit import MODELS

REPO = Path(__file__).resolve().parents[1]
LCLAYOUT = REPO / ".venv-lclayout" / "bin" / "lclayout"
TECH = REPO / "tech" / "sg13g2_lclayout.py"
BUILD = REPO / "build" / "lclayout"

CELL = "ugm_latbit_1"

# log lines that mean the layout is not complete, although lclayout exits 0
FAILURES = ("UNSAT", "failed", "ERROR", "Traceback")


class TrialError(RuntimeError):
    pass


def _cards(text):
    cards = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            cards.append(line)
    return cards


def convert(schematic, cell):
    """Return the schematic's subcircuit with M cards whose models are named nmos and pmos."""
    lines = [f"* {cell} for lclayout, converted from {schematic.name}"]
    inside = False
    devices = 0
    for card in _cards(schematic.read_text()):
        words = card.split()
        head = words[0].lower()

        # keep the subcircuit frame
        if head == ".subckt":
            inside = words[1] == cell
            if inside:
                lines.append(card)
            continue
        if head == ".ends":
            if inside:
                lines.append(".ends")
            inside = False
            continue
        if not inside:
            continue

        # rename the kit model to its device type
        if not head.startswith("x") or len(words) < 6:
            raise TrialError(f"{schematic}: not a transistor card: {card}")
        model = words[5]
        if model not in MODELS:
            raise TrialError(f"{schematic}: {words[0]} has model {model}, not a kit MOSFET")
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
            raise TrialError(f"{schematic}: {words[0]} has more than one finger or multiplier")
        lines.append(f"M{words[0][1:]} {' '.join(words[1:5])} {MODELS[model]['type']} "
                     f"W={values['w']} L={values['l']}")
        devices += 1

    if not devices:
        raise TrialError(f"{schematic}: no subcircuit {cell} with transistors")
    return "\n".join(lines) + "\n", devices


def lef_size(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.MULTILINE)
    if not match:
        raise TrialError(f"{path} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def judge(code, outputs, text):
    """What keeps a run from counting as complete: exit status, missing output, failure lines."""
    problems = []
    if code != 0:
        problems.append(f"exit status {code}")
    for path in outputs:
        if not path.exists() or path.stat().st_size == 0:
            problems.append(f"no {path.name}")
    for line in text.splitlines():
        if any(word in line for word in FAILURES):
            problems.append(line.strip())
    return problems


def run(cell, schematic, route_max_iter):
    out = BUILD / cell
    netlist = BUILD / f"{cell}.sp"
    log = out / "lclayout.log"
    gds = out / f"{cell}.gds"
    lef = out / f"{cell}.lef"

    # write the netlist
    text, devices = convert(schematic, cell)
    out.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    print(f"lclayout_trial: {devices} transistors from {schematic.name}, wrote {netlist}")

    # clear the last run, so that a stale file does not pass
    for path in (gds, lef, log):
        path.unlink(missing_ok=True)

    # run lclayout, bounded by its routing iterations
    if not LCLAYOUT.exists():
        raise TrialError(f"{LCLAYOUT} is missing. Make the venv and pip install "
                         "lclayout==0.0.18 klayout==0.29.12 in it.")
    command = [str(LCLAYOUT), "--cell", cell, "--netlist", str(netlist), "--tech", str(TECH),
               "--output-dir", str(out), "--route-max-iter", str(route_max_iter),
               "--log", str(log)]
    environment = dict(os.environ, PYTHONHASHSEED="0")
    print(f"lclayout_trial: running lclayout, route-max-iter {route_max_iter}")
    start = time.monotonic()
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - start

    # judge the run
    log_text = log.read_text(errors="replace") if log.exists() else ""
    problems = judge(result.returncode, (gds, lef), log_text + result.stdout + result.stderr)

    # report
    print(f"lclayout_trial: wall time {seconds:.1f} s")
    duration = re.search(r"Total duration: ([\d:.]+)", log_text)
    if duration:
        print(f"lclayout_trial: lclayout's own CPU time {duration.group(1)}")
    for path in (netlist, gds, lef, log):
        if path.exists():
            print(f"lclayout_trial: wrote {path} ({path.stat().st_size} bytes)")
    if lef.exists():
        width, height = lef_size(lef)
        print(f"lclayout_trial: cell {width:.2f} x {height:.2f} um, area {width * height:.2f} um2")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.lclayout_trial",
                                     description="Lay out a bit cell with lclayout and check "
                                                 "that the output is complete.")
    parser.add_argument("--cell", default=CELL, help="cell name")
    parser.add_argument("--schematic", help="SPICE file of the cell (default cells/CELL/CELL.spice)")
    parser.add_argument("--route-max-iter", type=int, default=100,
                        help="lclayout's routing iteration limit")
    args = parser.parse_args(argv)

    schematic = Path(args.schematic or REPO / "cells" / args.cell / f"{args.cell}.spice").resolve()
    try:
        problems = run(args.cell, schematic, args.route_max_iter)
    except (TrialError, OSError) as error:
        print(f"lclayout_trial: {error}", file=sys.stderr)
        return 1

    if problems:
        for problem in problems:
            print(f"lclayout_trial: FAIL {problem}")
        return 1
    print("lclayout_trial: complete, GDS and LEF written, no failure in the log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
