"""Parameter sets of the footer and the bit cells"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ugmora import kit


class ParamError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Switch:
    model: str
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@dataclass(frozen=True)
class Inverter:
    nmos_model: str
    pmos_model: str
    wn_um: float
    wp_um: float
    ln_um: float
    lp_um: float


@dataclass(frozen=True)
class Sized:
    """What the sizing loop found for the footer, with its section of bit cells."""
    k_max: int                   # most cells switching at once within the delay-loss limit
    q_max_capacitance_pf: float  # the bit's Q load at which the delay loss reaches the limit
    d_slew_min_ns: float         # the least D slew at which those hold, at ss and tt
    loss_ss_pct: float           # delay loss at ss with the block's K and Q load
    loss_tt_pct: float


@dataclass(frozen=True)
class FooterParams:
    cell: str
    kit: str
    ms: Switch
    ms1: Switch
    ms2: Device
    md: Device
    inverter: Inverter
    source: Path
    sized: Sized = None


@dataclass(frozen=True)
class Keeper(Inverter):
    stack: int


@dataclass(frozen=True)
class LatchParams:
    cell: str
    kit: str
    write: Inverter
    forward: Inverter
    keeper: Keeper
    output: Inverter
    source: Path


TOP_KEYS = ("cell", "kit")
# latch bit stages: write gate, storage inverter, weak keeper, output inverter
LATCH_STAGES = ("write", "forward", "keeper", "output")
MAX_STACK = 4
SECTIONS = ("ms", "ms1", "ms2", "md", "inverter")
DEVICE_KEYS = ("model", "w_um", "l_um")
SECTION_KEYS = {
    "ms": DEVICE_KEYS + ("fingers",),
    "ms1": DEVICE_KEYS + ("fingers",),
    "ms2": DEVICE_KEYS,
    "md": DEVICE_KEYS,
    "inverter": ("nmos_model", "pmos_model", "wn_um", "wp_um", "ln_um", "lp_um"),
}
# keys that a set may leave out, with the value taken in their place
OPTIONAL_KEYS = {"ms1": {"fingers": 1}}
# the table that a resolved set from the sizing loop adds
SIZED = "sized"
SIZED_KEYS = ("k_max", "q_max_capacitance_pf", "d_slew_min_ns", "loss_ss_pct", "loss_tt_pct")

# greatest sizes (um) and finger counts that the generators draw, with the reason; the least are the
# kit's. A key that ends in a model's name holds for that model of the device alone.
FOOTER_GREATEST = {
    "ms.l_um": (1.0, "the longest MS drawn clean"),
    "ms.finger_w_um": (2.11, "a longer finger does not fit one row under its gate bar"),
    "ms1.finger_w_um.sg13_lv_pmos": (1.225, "a longer finger does not fit the PMOS band"),
    "ms1.finger_w_um.sg13_hv_pmos": (0.8, "a longer finger does not fit between the well edge lowered over MS2 "
                                          "and the oxide space under the VDD rail"),
    "ms1.fingers.sg13_lv_pmos": (4, "four fingers hold the widths that the sizing loop sweeps"),
    "ms1.fingers.sg13_hv_pmos": (4, "four fingers hold the widths that the sizing loop sweeps"),
    "ms1.l_um": (1.0, "the longest MS1 drawn clean"),
    "ms2.w_um": (0.79, "a wider MS2 comes within 0.3 um of the substrate tie's pSD under the VSS rail"),
    "ms2.l_um": (1.0, "the longest MS2 drawn clean"),
    "md.w_um": (0.36, "wider MD1 and MD2 come within 0.62 um of the well below them"),
    "md.l_um": (1.0, "the longest MD drawn clean"),
    "inverter.wp_um": (0.65, "the well must enclose the inverter PMOS by 0.62 um"),
    "inverter.lp_um": (0.77, "the well must enclose the inverter PMOS by 0.62 um"),
}
MS_FINGERS = (4, 32)
LATCH_GREATEST = {
    "wn_um": (0.63, "a wider NMOS comes within 0.31 um of the well"),
    "wp_um": (0.975, "a third row of PMOS contacts leaves no room for the gate contacts"),
    "l_um": (1.0, "the longest gate drawn clean"),
}
# widest NMOS plus widest PMOS, the room for two rows of gate contacts between them
LATCH_JOINT = 1.445


def footer_greatest(key, model=None):
    """The greatest value of a key and its reason, for the given model where the limit depends on it."""
    if model is not None and f"{key}.{model}" in FOOTER_GREATEST:
        return FOOTER_GREATEST[f"{key}.{model}"]
    return FOOTER_GREATEST[key]


SPLIT_MD = (
    "MD1 and MD2 take one width and length, set once in [md], because Theorem 1 of "
    "\"Design and Application of Multimodal Power Gating Structures\" (Section 2.2) "
    "assumes W(MD1) = W(MD2)"
)


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, text):
        raise ParamError(f"{self.path}: {key}: {text}")

    def check_names(self, table, allowed, prefix, optional=()):
        for name in table:
            key = prefix + name
            if name in allowed:
                continue
            if re.search(r"md[12]", name.lower()):
                self.fail(key, SPLIT_MD)
            self.fail(key, f"unknown key (expected {', '.join(allowed)})")
        for name in allowed:
            if name not in table and name not in optional:
                self.fail(prefix + name, "missing")

    def grid_steps(self, key, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"{value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            self.fail(key, f"{value} must be a positive number of um")

        # compare in whole grid steps to keep float error out of the limits
        steps = round(value / kit.GRID_UM)
        if abs(value - steps * kit.GRID_UM) > 1e-9:
            self.fail(key, f"{value} um is off the {kit.GRID_UM} um grid")
        return steps

    def size(self, key, value, least, what, greatest=None):
        steps = self.grid_steps(key, value)
        if steps < round(least / kit.GRID_UM):
            self.fail(key, f"{value} um is under the least {what} of {least} um")
        if greatest is not None:
            limit, reason = greatest
            if steps > round(limit / kit.GRID_UM):
                self.fail(key, f"{value} um is over the greatest {what} of {limit} um ({reason})")
        return float(value)

    def model(self, key, name, polarity):
        if not isinstance(name, str) or name not in kit.MODELS:
            self.fail(key, f"{name!r} is not a model of {kit.KIT} "
                           f"(known: {', '.join(kit.MODELS)})")
        if kit.MODELS[name]["type"] != polarity:
            self.fail(key, f"{name} is {kit.MODELS[name]['type']}, {polarity} is needed here")
        return kit.MODELS[name]

    def device(self, section, table, polarity):
        prefix = f"{section}."
        facts = self.model(prefix + "model", table["model"], polarity)
        w_um = self.size(prefix + "w_um", table["w_um"], facts["min_w_um"], "W", FOOTER_GREATEST.get(prefix + "w_um"))
        l_um = self.size(prefix + "l_um", table["l_um"], facts["min_l_um"], "L", FOOTER_GREATEST.get(prefix + "l_um"))
        return table["model"], w_um, l_um

    def finger_width(self, section, w_um, fingers, model, greatest):
        """Check the width of one finger, w_um / fingers, in whole grid steps."""
        steps = round(w_um / kit.GRID_UM)
        finger_w = w_um / fingers
        if steps % fingers:
            self.fail(f"{section}.w_um", f"finger width {w_um} / {fingers} = {finger_w:g} um "
                                         f"is off the {kit.GRID_UM} um grid")
        least = kit.MODELS[model]["min_w_um"]
        if steps // fingers < round(least / kit.GRID_UM):
            self.fail(f"{section}.w_um", f"finger width {w_um} / {fingers} = {finger_w:g} um "
                                         f"is under the least W of {least} um")
        most, reason = greatest
        if steps // fingers > round(most / kit.GRID_UM):
            self.fail(f"{section}.w_um", f"finger width {w_um} / {fingers} = {finger_w:g} um "
                                         f"is over the greatest W of {most} um ({reason})")

    def pull_up(self, table):
        model = table["model"]
        facts = self.model("ms1.model", model, "pmos")

        # check the finger count, then the width of one finger for this model
        fingers = table.get("fingers", OPTIONAL_KEYS["ms1"]["fingers"])
        if isinstance(fingers, bool) or not isinstance(fingers, int):
            self.fail("ms1.fingers", f"{fingers!r} is not an integer")
        most, reason = footer_greatest("ms1.fingers", model)
        if not 1 <= fingers <= most:
            self.fail("ms1.fingers", f"{fingers} must be from 1 to {most} for {model} ({reason})")
        self.grid_steps("ms1.w_um", table["w_um"])
        w_um = float(table["w_um"])
        self.finger_width("ms1", w_um, fingers, model, footer_greatest("ms1.finger_w_um", model))
        l_um = self.size("ms1.l_um", table["l_um"], facts["min_l_um"], "L", footer_greatest("ms1.l_um", model))
        return Switch(model, w_um, l_um, fingers)

    def switch(self, table):
        model, w_um, l_um = self.device("ms", table, "nmos")

        # check the finger count and the width of one finger
        fingers = table["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int):
            self.fail("ms.fingers", f"{fingers!r} is not an integer")
        if fingers <= 0 or fingers % 2:
            self.fail("ms.fingers", f"{fingers} must be a positive even number, "
                                    "half the fingers go in each row")
        least, most = MS_FINGERS
        if fingers % 4 or not least <= fingers <= most:
            self.fail("ms.fingers", f"{fingers} must be a multiple of 4 from {least} to {most}, "
                                    "an even number in each row so that both ends are drains")
        self.finger_width("ms", w_um, fingers, model, FOOTER_GREATEST["ms.finger_w_um"])
        return Switch(model, w_um, l_um, fingers)

    def inverter(self, table, section, greatest):
        n_facts = self.model(f"{section}.nmos_model", table["nmos_model"], "nmos")
        p_facts = self.model(f"{section}.pmos_model", table["pmos_model"], "pmos")
        return Inverter(
            nmos_model=table["nmos_model"],
            pmos_model=table["pmos_model"],
            wn_um=self.size(f"{section}.wn_um", table["wn_um"], n_facts["min_w_um"], "W", greatest.get("wn_um")),
            wp_um=self.size(f"{section}.wp_um", table["wp_um"], p_facts["min_w_um"], "W", greatest.get("wp_um")),
            ln_um=self.size(f"{section}.ln_um", table["ln_um"], n_facts["min_l_um"], "L", greatest.get("ln_um")),
            lp_um=self.size(f"{section}.lp_um", table["lp_um"], p_facts["min_l_um"], "L", greatest.get("lp_um")),
        )

    def load_toml(self):
        try:
            with open(self.path, "rb") as stream:
                data = tomllib.load(stream)
        except FileNotFoundError:
            raise ParamError(f"{self.path}: no such parameter file") from None
        except OSError as error:
            raise ParamError(f"{self.path}: cannot read: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise ParamError(f"{self.path}: not valid TOML: {error}") from None
        return data

    def cell_and_kit(self, data):
        cell = data["cell"]
        if not isinstance(cell, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", cell):
            self.fail("cell", f"{cell!r} is not a cell name (lower case, digits, underscores)")
        if data["kit"] != kit.KIT:
            self.fail("kit", f"{data['kit']!r} is not the kit of this project ({kit.KIT})")
        return cell

    def sized(self, table):
        if not isinstance(table, dict):
            self.fail(SIZED, "must be a [section]")
        self.check_names(table, SIZED_KEYS, f"{SIZED}.")
        k_max = table["k_max"]
        if isinstance(k_max, bool) or not isinstance(k_max, int) or k_max < 1:
            self.fail(f"{SIZED}.k_max", f"{k_max!r} is not a whole number of at least 1")
        figures = {}
        for key in SIZED_KEYS[1:]:
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                self.fail(f"{SIZED}.{key}", f"{value!r} is not a number")
            figures[key] = float(value)
        for key in ("q_max_capacitance_pf", "d_slew_min_ns"):
            if figures[key] <= 0:
                self.fail(f"{SIZED}.{key}", f"{figures[key]} is not positive")
        return Sized(k_max=k_max, **figures)

    def read(self, data=None):
        data = self.load_toml() if data is None else data

        # check names before values; a resolved set adds [sized]
        sized = self.sized(data[SIZED]) if SIZED in data else None
        data = {key: value for key, value in data.items() if key != SIZED}
        self.check_names(data, TOP_KEYS + SECTIONS, "")
        for section in SECTIONS:
            if not isinstance(data[section], dict):
                self.fail(section, "must be a [section]")
            self.check_names(data[section], SECTION_KEYS[section], f"{section}.", OPTIONAL_KEYS.get(section, {}))

        # check the cell and the kit
        cell = self.cell_and_kit(data)

        greatest = {key.split(".")[1]: value for key, value in FOOTER_GREATEST.items() if key.startswith("inverter.")}
        return FooterParams(
            cell=cell,
            kit=data["kit"],
            ms=self.switch(data["ms"]),
            ms1=self.pull_up(data["ms1"]),
            ms2=Device(*self.device("ms2", data["ms2"], "nmos")),
            md=Device(*self.device("md", data["md"], "nmos")),
            inverter=self.inverter(data["inverter"], "inverter", greatest),
            source=self.path,
            sized=sized,
        )

    def read_latch(self, data=None):
        data = self.load_toml() if data is None else data

        # check names before values
        self.check_names(data, TOP_KEYS + LATCH_STAGES, "")
        for section in LATCH_STAGES:
            if not isinstance(data[section], dict):
                self.fail(section, "must be a [section]")
            keys = SECTION_KEYS["inverter"] + (("stack",) if section == "keeper" else ())
            self.check_names(data[section], keys, f"{section}.")
        cell = self.cell_and_kit(data)
        greatest = {"wn_um": LATCH_GREATEST["wn_um"], "wp_um": LATCH_GREATEST["wp_um"],
                    "ln_um": LATCH_GREATEST["l_um"], "lp_um": LATCH_GREATEST["l_um"]}
        stages = {section: self.inverter(data[section], section, greatest) for section in LATCH_STAGES}

        # room for two rows of gate contacts between the widest NMOS and the widest PMOS
        widest_n = max(stage.wn_um for stage in stages.values())
        widest_p = max(stage.wp_um for stage in stages.values())
        steps = round(widest_n / kit.GRID_UM) + round(widest_p / kit.GRID_UM)
        if steps > round(LATCH_JOINT / kit.GRID_UM):
            self.fail("wn_um", f"the widest NMOS ({widest_n} um) "
                               f"plus the widest PMOS ({widest_p} um) is over {LATCH_JOINT} um, "
                               "which leaves no room for two rows of gate contacts")

        # the keeper's devices in series, to weaken it without the leakage of a long channel
        stack = data["keeper"]["stack"]
        if isinstance(stack, bool) or not isinstance(stack, int) or not 1 <= stack <= MAX_STACK:
            self.fail("keeper.stack", f"{stack!r} is not a whole number from 1 to {MAX_STACK}")
        stages["keeper"] = Keeper(**vars(stages["keeper"]), stack=stack)
        return LatchParams(cell=cell, kit=data["kit"], source=self.path, **stages)


def read_table(path):
    """The raw TOML table of a parameter set, before any check of its keys."""
    return _Reader(Path(path)).load_toml()


def load(path):
    return _Reader(Path(path)).read()


def load_sized(path):
    """The footer set and its [sized] table, which only a resolved set of the sizing loop has."""
    params = load(path)
    if params.sized is None:
        raise ParamError(f"{path} has no [sized] table; it is not a resolved set of python -m ugmora.size")
    return params


def load_latch(path):
    return _Reader(Path(path)).read_latch()


def load_any(path):
    """Read a parameter set of either kind, told apart by its sections."""
    reader = _Reader(Path(path))
    data = reader.load_toml()
    if "ms" in data:
        return reader.read(data)
    return reader.read_latch(data)
