"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ugmora.characterise import CharacteriseError
from ugmora.kit import KitError, kit_dir

REPO = Path(__file__).resolve().parents[2]
LIMITS = REPO / "signoff" / "ugmora.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib")
FIGURE = re.compile(r"^ugm: (\S+) = (\S*)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"undefined parameter|unable to open|mismatch: \d+ formal", re.I)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"ugmora_{self.name}_{volts}V_{temp}C"


def load_corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"no corner file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: not valid TOML ({error})") from None

    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: corner {entry} needs name, process, vdd and temp") from None
        corners[corner.name] = corner
    if not corners:
        raise CharacteriseError(f"{path} names no [[corner]]")
    return corners


def _ngspice_folder(name):
    try:
        return kit_dir() / "libs.tech" / "ngspice" / name
    except KitError as error:
        raise CharacteriseError(str(error)) from None


def model_lines(corner):
    models = _ngspice_folder("models")
    lines = []
    for name in MODEL_FILES:
        path = models / name
        if not path.is_file():
            raise CharacteriseError(f"the kit has no model file {path}")
        section = f"mos_{corner.process}"
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(), re.I | re.M):
            raise CharacteriseError(f"{path} has no corner section {section}")
        lines.append(f'.lib "{path}" {section}')
    return lines


def spiceinit():
    folder = _ngspice_folder("osdi")
    lines = []
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise CharacteriseError(f"the kit has no compiled model {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def ngspice(deck, folder, own_init=True, may_fail=()):
    """Run one deck in batch mode in its folder and return the log. A measure named in may_fail
    may find nothing."""
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on the path")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if own_init:
        (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice failed in {folder} (exit {result.returncode}): "
                                f"{_first_error(log)}")

    allowed = [re.compile(rf"measure\s+{name}\b|&{name}:", re.I) for name in may_fail]
    errors = [line.strip() for line in log.splitlines()
              if ERROR.search(line) and not any(pattern.search(line) for pattern in allowed)]
    if errors:
        raise CharacteriseError(f"ngspice reported an error in {folder}: {errors[0]}")
    return log


def read_figures(log, keys, where):
    """The lines 'ugm: name = number' of a log, every one of keys among them. A failed measure
    echoes no number, and its figure is left out."""
    figures = {}
    for line in log.splitlines():
        if not line.startswith("ugm:"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise CharacteriseError(f"{where}: unparsed line '{line.strip()}'")
        name, text = match.groups()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise CharacteriseError(f"{where}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{where}: {name} is {text}")
        figures[name] = value

    missing = [key for key in keys if key not in figures]
    if missing:
        raise CharacteriseError(f"{where}: no figure for {', '.join(missing[:4])}"
                                f"{' and more' if len(missing) > 4 else ''}; "
                                f"a measurement found no crossing ({_first_error(log)})")
    return figures


def run_deck(deck, folder, keys):
    """Run one deck in batch mode and return its figures, every one of keys."""
    return read_figures(ngspice(deck, folder), keys, folder)


def _first_error(log):
    for line in log.splitlines():
        if re.search(r"error|failed|not found|cannot", line, re.I):
            return line.strip()
    return "ngspice printed no reason"
