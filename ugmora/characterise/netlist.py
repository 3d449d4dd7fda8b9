"""Extracted netlists"""

import re
from pathlib import Path

from ugmora.characterise import CharacteriseError

REPO = Path(__file__).resolve().parents[2]
EXTRACTED = REPO / "build" / "extracted"


def extracted_path(cell):
    return EXTRACTED / f"{cell}.spice"


def check_netlist(path, cell, ports):
    """Return the path once it holds the subcircuit with these ports and devices."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run `signoff extract signoff/ugmora.toml {cell}`")

    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise CharacteriseError(f"{path}: expected one .subckt, found {len(header)}")

    words = header[0].split()
    if len(words) < 2 or words[1] != cell:
        raise CharacteriseError(f"{path}: the subcircuit is not {cell}")
    if tuple(words[2:]) != tuple(ports):
        raise CharacteriseError(f"{path}: ports {' '.join(words[2:])}, expected {' '.join(ports)}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise CharacteriseError(f"{path}: the subcircuit has no .ends")

    devices = [line for line in lines if re.match(r"[xX]\S*\s", line)]
    if not devices:
        raise CharacteriseError(f"{path}: the subcircuit has no devices")
    for line in devices:
        if not re.search(r"\bsg13_(lv|hv)_(nmos|pmos)\b", line):
            raise CharacteriseError(f"{path}: unknown device line '{line}'")
    return path
