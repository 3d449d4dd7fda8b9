"""Sizing loop: MS for the delay-loss limit, Q's load limit and the largest K, then MS1 for wakeup and deep-sleep leakage"""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ugmora import kit
from ugmora import params as parameters
from ugmora.bench import BenchError, delay, modes, wakeup
from ugmora.bench.section import SECTION, read_section
from ugmora.bench.spice import Setup
from ugmora.characterise import CharacteriseError
from ugmora.characterise.cells import area_um2

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "ugmora.limits.toml"
CONFIG = REPO / "signoff" / "ugmora.toml"
BIT_GDS = REPO / "build" / "gds" / "ugm_latbit_1.gds"
BIT = "ugm_latbit_1"
# The sizing corner, and the other corner of the specification. The delay_loss row binds at both,
# so a count passes, and the load and K limits hold, only where both corners are within the limit.
CORNER = "ss"
OTHER = "tt"
CORNERS = (CORNER, OTHER)

# Count bounds. The finger bisection measures both ends of the legal counts, then halves the
# interval between them: 5 steps for the 8 legal counts.
FINGER_STEPS = 5
# The Q load search doubles from the block's load at most LOAD_DOUBLINGS times, then bisects to
# LOAD_TOLERANCE (relative) in at most LOAD_HALVINGS steps.
LOAD_DOUBLINGS = 8
LOAD_HALVINGS = 8
LOAD_TOLERANCE = 0.02

# MS1 widths swept for each device (um), at the device's least L. The narrowest width that wakes the
# section within WAKE_MARGIN of the wakeup limit at ss is taken for each device.
MS1_WIDTHS = {
    "sg13_hv_pmos": (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 3.0),
    "sg13_lv_pmos": (0.15, 0.3, 0.5, 0.75, 1.0),
}
MS1_MOST_FINGERS = 8
WAKE_MARGIN = 0.8


class SizeError(RuntimeError):
    pass


def spec_limit(name, bound="max", path=LIMITS):
    """A bound of one of the specification's rows."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML ({error})") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(bound), (int, float)) or isinstance(rows[0][bound], bool):
        raise SizeError(f"{path}: expected one spec row {name} with a numeric {bound}")
    return float(rows[0][bound])


def loss_limit(path=LIMITS):
    """The specification's delay_loss limit (%)."""
    return spec_limit("delay_loss", path=path)


def wake_limit(path=LIMITS):
    """The specification's wakeup limit (ns)."""
    return spec_limit("wakeup", path=path)


def legal_counts():
    least, most = parameters.MS_FINGERS
    return tuple(range(least, most + 1, 4))


def least_passing(counts, loss_of, limit, steps=FINGER_STEPS):
    """The least count whose loss is at most limit, and the losses measured {count: %}. The loss is
    taken to change one way with the count: the least count is tried first, then the greatest, then
    the interval between a failing and a passing count is halved."""
    counts = sorted(set(counts))
    if not counts:
        raise SizeError("no finger count to try")
    if len(counts) > 2 ** (steps - 2) + 1:
        raise SizeError(f"{len(counts)} counts need more than the {steps} steps of the bisection")
    losses = {}

    def passes(count):
        if count not in losses:
            loss = loss_of(count)
            if not math.isfinite(loss):
                raise SizeError(f"the loss at {count} fingers is {loss}")
            losses[count] = loss
        return losses[count] <= limit

    if passes(counts[0]):
        return counts[0], losses
    if not passes(counts[-1]):
        raise SizeError(f"no finger count from {counts[0]} to {counts[-1]} holds the delay loss to {limit:g}%: "
                        f"{losses[counts[0]]:.2f}% at {counts[0]} and {losses[counts[-1]]:.2f}% at {counts[-1]}")
    low, high = 0, len(counts) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if passes(counts[middle]):
            high = middle
        else:
            low = middle
    return counts[high], losses


def largest_passing_load(loss_of, limit, start, doublings=LOAD_DOUBLINGS, halvings=LOAD_HALVINGS,
                         tolerance=LOAD_TOLERANCE):
    """The greatest load (in start's unit) whose loss is at most limit, to the tolerance: bracketed by
    doubling from start, which must pass, then bisected; the last passing load is returned."""
    if not start > 0:
        raise SizeError(f"the load search starts at {start}; it must be positive")
    if loss_of(start) > limit:
        raise SizeError(f"the loss at the starting load {start:g} is over {limit:g}%")
    low, high = start, None
    for _ in range(doublings):
        if loss_of(2 * low) > limit:
            high = 2 * low
            break
        low *= 2
    if high is None:
        raise SizeError(f"the loss stays within {limit:g}% up to {low:g}; no load limit found in "
                        f"{doublings} doublings")
    for _ in range(halvings):
        if high / low <= 1 + tolerance:
            return low
        middle = (low + high) / 2
        if loss_of(middle) <= limit:
            low = middle
        else:
            high = middle
    if high / low <= 1 + tolerance:
        return low
    raise SizeError(f"the load search did not close to {tolerance:.0%} in {halvings} halvings "
                    f"({low:g} to {high:g})")


def largest_k(loss_of, limit, most):
    """The greatest count of cells switching at once whose loss is at most limit, counting up from 1."""
    if most < 1:
        raise SizeError(f"a section allows at most {most} cells switching at once")
    if loss_of(1) > limit:
        raise SizeError(f"one cell switching alone loses more than {limit:g}%")
    for k in range(2, most + 1):
        if loss_of(k) > limit:
            return k - 1
    return most


def toml_text(table, header):
    """A flat TOML file of top-level keys and [sections] of scalars."""
    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, int):
            return str(item)
        if isinstance(item, float):
            return repr(item)
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        raise SizeError(f"cannot write {item!r} as TOML")

    lines = [f"# {line}" for line in header]
    lines.append("")
    sections = [(key, item) for key, item in table.items() if isinstance(item, dict)]
    lines += [f"{key} = {value(item)}" for key, item in table.items() if not isinstance(item, dict)]
    for key, section in sections:
        lines += ["", f"[{key}]"] + [f"{name} = {value(item)}" for name, item in section.items()]
    return "\n".join(lines) + "\n"


def copied(table):
    """A parameter table with each [section] copied, so that a step's changes stay its own."""
    return {key: dict(item) if isinstance(item, dict) else item for key, item in table.items()}


def _relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(REPO).as_posix()
    except ValueError:
        return str(path)


@dataclass
class Step:
    fingers: int
    ms_w_um: float
    area_um2: float
    loss_ss: float = None
    loss_tt: float = None


@dataclass
class Point:
    """One MS1 of the sweep, measured at ss."""
    model: str
    w_um: float
    l_um: float
    fingers: int
    area_um2: float
    vdd: float
    t_wake_ns: float
    t_ready_ns: float
    leak_sleep_na: float
    leak_drowsy_na: float
    sleep_leak_ratio: float
    drowsy_leak_ratio: float

    @property
    def name(self):
        return f"ms1_{self.model}_{self.w_um:g}"

    @property
    def pdp_aj(self):
        """The paper's PDP of drowsy against deep sleep, I_drowsy x VDD x t_wake (nA V ns = aJ)."""
        return self.leak_drowsy_na * self.vdd * self.t_wake_ns

    def line(self):
        return (f"MS1 {self.model} {self.w_um:g} um in {self.fingers} finger{'s' if self.fingers > 1 else ''}: "
                f"t_wake {self.t_wake_ns:.3f} ns, t_ready {self.t_ready_ns:.3f} ns, deep sleep "
                f"{self.leak_sleep_na * 1e3:.2f} pA, drowsy {self.leak_drowsy_na:.4f} nA, PDP {self.pdp_aj:.2f} aJ, "
                f"area {self.area_um2:.2f} um2")


POINT_FIGURES = ("w_um", "l_um", "area_um2", "vdd", "t_wake_ns", "t_ready_ns", "leak_sleep_na", "leak_drowsy_na",
                 "sleep_leak_ratio", "drowsy_leak_ratio")


def check_point(point):
    """Fail on a figure that is missing, not a number, or negative."""
    for name in POINT_FIGURES:
        value = getattr(point, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizeError(f"MS1 {point.model} {point.w_um}: {name} is {value!r}, not a measured figure")
    if point.w_um <= 0 or point.vdd <= 0:
        raise SizeError(f"MS1 {point.model} {point.w_um}: width and VDD must be positive")
    return point


def choose_ms1(points, limit_ns, margin=WAKE_MARGIN):
    """For each device, the narrowest width whose t_wake is within margin x limit_ns; of those devices, the
    one with the lower deep-sleep leakage (the first listed where they are equal). Returns the chosen
    point and {model: text} saying what each device gave."""
    if not points:
        raise SizeError("no MS1 point was measured")
    seen = set()
    for point in points:
        check_point(point)
        if (point.model, point.w_um) in seen:
            raise SizeError(f"MS1 {point.model} {point.w_um:g} um was measured twice")
        seen.add((point.model, point.w_um))

    bound = margin * limit_ns
    best, outcome = {}, {}
    for model in dict.fromkeys(point.model for point in points):
        own = sorted((point for point in points if point.model == model), key=lambda point: point.w_um)
        fast = [point for point in own if point.t_wake_ns <= bound]
        if fast:
            best[model] = fast[0]
            outcome[model] = (f"{fast[0].w_um:g} um, the narrowest that wakes within {bound:g} ns "
                              f"({fast[0].t_wake_ns:.3f} ns), leaks {fast[0].leak_sleep_na * 1e3:.2f} pA in deep sleep")
        else:
            quickest = min(own, key=lambda point: point.t_wake_ns)
            outcome[model] = (f"no width wakes within {bound:g} ns; the quickest, {quickest.w_um:g} um, "
                              f"takes {quickest.t_wake_ns:.3f} ns")
    if not best:
        raise SizeError("no MS1 wakes the section within "
                        f"{bound:g} ns ({margin:.0%} of the {limit_ns:g} ns limit): "
                        + "; ".join(f"{model}: {text}" for model, text in outcome.items()))
    chosen = min(best.values(), key=lambda point: point.leak_sleep_na)
    return chosen, outcome


class Loop:
    """Draws, extracts and measures the footer of a parameter set at other sizes, each in a run folder
    of its own."""

    def __init__(self, params_path, folder, config=CONFIG, log=print):
        self.params_path = Path(params_path)
        try:
            self.params = parameters.load(self.params_path)
            self.table = parameters.read_table(self.params_path)
        except parameters.ParamError as error:
            raise SizeError(str(error)) from None
        self.table.pop(parameters.SIZED, None)
        # the input set's finger width, in grid steps
        self.finger_steps = round(self.params.ms.w_um / self.params.ms.fingers / kit.GRID_UM)
        self.folder = Path(folder).resolve()
        self.config = Path(config)
        self.log = log
        self.steps = {}
        self.figures = {}

    def table_for(self, fingers):
        table = copied(self.table)
        table["ms"]["fingers"] = fingers
        table["ms"]["w_um"] = round(fingers * self.finger_steps * kit.GRID_UM, 3)
        return table

    def _command(self, command, where):
        env = dict(os.environ, PYTHONPATH=str(REPO))
        try:
            done = subprocess.run(command, cwd=REPO, env=env, capture_output=True, text=True)
        except FileNotFoundError:
            raise SizeError(f"{command[0]} is not on the path") from None
        with (where / "steps.log").open("a") as log:
            log.write(f"$ {' '.join(map(str, command))}\n{done.stdout}{done.stderr}\n")
        if done.returncode != 0:
            tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
            raise SizeError(f"{' '.join(map(str, command[:3]))} failed (exit {done.returncode}) in {where}: "
                            + " / ".join(tail))

    def draw(self, name, table):
        """Parameter set, schematic, layout and extracted netlist of the footer in the run folder name."""
        where = self.folder / name
        cell = self.params.cell
        where.mkdir(parents=True, exist_ok=True)
        params = where / f"{cell}.toml"
        params.write_text(toml_text(table, [f"Step of python -m ugmora.size on {_relative(self.params_path)}"]))
        schematic = where / "cells" / cell / f"{cell}.spice"
        gds = where / "build" / "gds" / f"{cell}.gds"
        schematic.parent.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        extracted = where / "extracted" / f"{cell}.spice"
        extracted.unlink(missing_ok=True)
        python = sys.executable
        self._command([python, "-m", "ugmora.schematic", params, schematic], where)
        self._command([python, "-m", "ugmora.footer_layout", params, gds], where)
        self._command(["signoff", "extract", self.config, cell, "-D", f"views={where}",
                       "--out", where / "signoff", "--to", where / "extracted"], where)
        if not extracted.is_file():
            raise SizeError(f"signoff extract wrote no {extracted}")
        try:
            area = area_um2(gds, cell)
        except CharacteriseError as error:
            raise SizeError(str(error)) from None
        return where, extracted, area

    def setup(self, name, corner, bench):
        where = self.folder / name
        try:
            setup = Setup.standalone(corner, where / bench, footer=where / "extracted" / f"{self.params.cell}.spice")
            return setup, read_section(setup.netlist)
        except BenchError as error:
            raise SizeError(str(error)) from None

    def measure(self, name, corner):
        """loss_pct of the delay_loss bench on the footer of a run folder, the worse over its D slews."""
        setup, section = self.setup(name, corner, f"delay_{corner}")
        try:
            return delay.worst(setup, section, log=self.log)[0]
        except BenchError as error:
            raise SizeError(str(error)) from None

    def step(self, fingers):
        """Draw and measure one count at both corners; the worse loss."""
        _, _, area = self.draw(f"fingers_{fingers}", self.table_for(fingers))
        step = Step(fingers, self.table_for(fingers)["ms"]["w_um"], area)
        step.loss_ss, step.loss_tt = each_corner(lambda corner: self.measure(f"fingers_{fingers}", corner))
        self.steps[fingers] = step
        self.log(f"size: step {len(self.steps)}: {fingers} fingers, MS {step.ms_w_um:g} um, "
                 f"loss {step.loss_ss:.2f}% at {CORNER} and {step.loss_tt:.2f}% at {OTHER}, area {area:.2f} um2")
        return max(step.loss_ss, step.loss_tt)

    def q_limit_pf(self, name, limit):
        """The bare Q load (pF) at which the written cells' loss reaches limit, the lesser over the corners."""
        def search(corner):
            setup, section = self.setup(name, corner, f"load_search_{corner}")

            def loss(load_ff):
                values, _, _ = delay.measure(setup, section, q_load_ff=load_ff, read_stage=False,
                                             slew_ns=delay.SLEW_FLOOR_NS, log=self.log)
                return values["loss_pct"]

            try:
                found = largest_passing_load(loss, limit, delay.Q_WIRE_FF) / 1000
            except BenchError as error:
                raise SizeError(str(error)) from None
            self.log(f"size: {corner}: Q reaches {limit:g}% at {found * 1000:.2f} fF")
            return found

        return least_of(dict(zip(CORNERS, each_corner(search))))

    def k_limit(self, name, limit):
        """The most cells switching at once within limit, the lesser over the corners."""
        def search(corner):
            setup, section = self.setup(name, corner, f"k_search_{corner}")

            def loss(k):
                values, _, _ = delay.measure(setup, section, k=k, slew_ns=delay.SLEW_FLOOR_NS, log=self.log)
                return values["loss_pct"]

            try:
                found = largest_k(loss, limit, SECTION // 2)
            except BenchError as error:
                raise SizeError(str(error)) from None
            self.log(f"size: {corner}: at most {found} cells switching at once")
            return found

        return least_of(dict(zip(CORNERS, each_corner(search))))

    def ms1_table(self, table, model, w_um, fingers):
        table = copied(table)
        table["ms1"] = {"model": model, "w_um": w_um, "l_um": kit.MODELS[model]["min_l_um"], "fingers": fingers}
        return table

    def ms1_fingers(self, table, model, w_um):
        """The least finger count at which the parameter reader takes this MS1, with the set."""
        folder = self.folder / f"ms1_{model}_{w_um:g}"
        folder.mkdir(parents=True, exist_ok=True)
        trial = folder / "trial.toml"
        refusals = []
        for fingers in range(1, MS1_MOST_FINGERS + 1):
            candidate = self.ms1_table(table, model, w_um, fingers)
            trial.write_text(toml_text(candidate, ["MS1 finger trial of python -m ugmora.size"]))
            try:
                parameters.load(trial)
            except parameters.ParamError as error:
                refusals.append(str(error).split(": ", 1)[-1])
                continue
            return fingers, candidate
        raise SizeError(f"the generator draws MS1 {model} {w_um:g} um in no count up to {MS1_MOST_FINGERS} "
                        f"fingers: {refusals[-1]}")

    def modes_and_wake(self, name, corner):
        """The modes and wakeup figures of a run folder's footer at one corner; the benches' own lines
        go to the folder's bench.log."""
        setup, section = self.setup(name, corner, f"modes_{corner}")
        log = self.folder / name / "bench.log"

        def quiet(text):
            with log.open("a") as stream:
                stream.write(text + "\n")

        try:
            figures = modes.run(setup, section, log=quiet)
            setup, section = self.setup(name, corner, f"wakeup_{corner}")
            figures.update(wakeup.run(setup, section, log=quiet))
        except BenchError as error:
            raise SizeError(f"{name} at {corner}: {error}") from None
        self.figures[(name, corner)] = (figures, setup.corner.vdd)
        return figures, setup.corner.vdd

    def ms1_point(self, table, model, w_um):
        fingers, candidate = self.ms1_fingers(table, model, w_um)
        name = f"ms1_{model}_{w_um:g}"
        _, _, area = self.draw(name, candidate)
        figures, vdd = self.modes_and_wake(name, CORNER)
        point = Point(model, w_um, candidate["ms1"]["l_um"], fingers, area, vdd,
                      figures["t_wake_ns"], figures["t_ready_ns"], figures["leak_sleep_na"],
                      figures["leak_drowsy_na"], figures["sleep_leak_ratio"], figures["drowsy_leak_ratio"])
        self.log(f"size: {point.line()}")
        return check_point(point), candidate

    def sweep(self, table, widths, jobs):
        """Every MS1 of widths {model: (um, ...)} at ss, jobs at a time; the points in list order, and the
        parameter set of each."""
        work = [(model, w_um) for model, listed in widths.items() for w_um in listed]
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            done = list(pool.map(lambda item: self.ms1_point(table, *item), work))
        return [point for point, _ in done], {point.name: candidate for point, candidate in done}


def each_corner(work):
    """work(corner) for each corner, one thread a corner, each with run folders of its own."""
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return list(pool.map(work, CORNERS))


def least_of(found):
    """The least value over the corners, {corner: value}."""
    if not found:
        raise SizeError("no corner was measured")
    return min(found.values())


def share(footer_um2, bit_um2, size=SECTION):
    return footer_um2 / (size * bit_um2)


def doc_table(loop, chosen, bit_um2, limit):
    """The steps as an RST table, with the generator named."""
    rows = [("Step", "Fingers", "MS W (um)", f"Loss {CORNER} (%)", f"Loss {OTHER} (%)", "Area (um2)",
             "footer_share", "")]
    for index, step in enumerate(loop.steps.values(), 1):
        rows.append((str(index), str(step.fingers), f"{step.ms_w_um:g}", f"{step.loss_ss:.2f}",
                     f"{step.loss_tt:.2f}", f"{step.area_um2:.2f}", f"{share(step.area_um2, bit_um2):.3f}",
                     "chosen" if step.fingers == chosen else ("over" if max(step.loss_ss, step.loss_tt) > limit else "")))
    return "\n".join([generated(loop.params_path), ""] + rst_table(rows) + [""])


def generated(params_path, comment=".."):
    return f"{comment} Generated by python -m ugmora.size on {_relative(params_path)}. Do not edit."


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


CSV_COLUMNS = ("model", "w_um", "l_um", "fingers", "area_um2", "t_wake_ns", "t_ready_ns", "leak_sleep_na",
               "leak_drowsy_na", "sleep_leak_ratio", "drowsy_leak_ratio", "pdp_aj", "chosen")


def sweep_csv(points, chosen, params_path):
    lines = [generated(params_path, "#"), ",".join(CSV_COLUMNS)]
    for point in points:
        values = [point.model, f"{point.w_um:g}", f"{point.l_um:g}", str(point.fingers)]
        values += [f"{getattr(point, name):.6g}" for name in CSV_COLUMNS[4:-1]]
        values.append("1" if point is chosen else "0")
        lines.append(",".join(values))
    return "\n".join(lines) + "\n"


def sweep_table(points, chosen, outcome, limit_ns, params_path, margin=WAKE_MARGIN):
    """The MS1 sweep at ss as an RST table, and what each device gave."""
    rows = [("Device", "W (um)", "Fingers", "t_wake (ns)", "t_ready (ns)", "Deep sleep (pA)", "Drowsy (nA)",
             "PDP (aJ)", "Area (um2)", "")]
    for point in points:
        mark = "chosen" if point is chosen else ("slow" if point.t_wake_ns > margin * limit_ns else "")
        rows.append((point.model, f"{point.w_um:g}", str(point.fingers), f"{point.t_wake_ns:.3f}",
                     f"{point.t_ready_ns:.3f}", f"{point.leak_sleep_na * 1e3:.2f}", f"{point.leak_drowsy_na:.4f}",
                     f"{point.pdp_aj:.2f}", f"{point.area_um2:.2f}", mark))
    text = [generated(params_path), ""]
    text += rst_table(rows) + [""]
    text += [f"* {model}: {line}" for model, line in outcome.items()]
    return "\n".join(text + [""])


REPORT_MODES = (("Ungated", "leak_ungated_na"), ("Active", "leak_active_na"), ("Drowsy", "leak_drowsy_na"),
                ("Deep sleep", "leak_sleep_na"))


def report_text(figures, footer_um2, bit_um2, params_path, size=SECTION):
    """Leakage, wakeup and area of the sized section, {corner: (bench figures, VDD)}."""
    corners = [corner for corner in (OTHER, CORNER) if corner in figures]
    if len(corners) != 2:
        raise SizeError(f"the report needs figures at {OTHER} and {CORNER}, not {', '.join(sorted(figures))}")
    header = ["Mode"]
    for corner in corners:
        header += [f"{corner} (nA)", f"{corner} (pW a bit)"]
    rows = [tuple(header)]
    for label, key in REPORT_MODES:
        row = [label]
        for corner in corners:
            values, vdd = figures[corner]
            if key not in values:
                raise SizeError(f"the {corner} figures have no {key}")
            row += [f"{values[key]:.4f}", f"{values[key] * vdd / size * 1e3:.2f}"]
        rows.append(tuple(row))

    wide = [("Figure", *corners)]
    for label, key, form in (("Deep sleep / ungated", "sleep_leak_ratio", "{:.5f}"),
                             ("Drowsy / ungated", "drowsy_leak_ratio", "{:.4f}"),
                             ("Drowsy VVSS (mV)", "vvss_drowsy_mv", "{:.1f}"),
                             ("t_wake (ns)", "t_wake_ns", "{:.3f}"), ("t_ready (ns)", "t_ready_ns", "{:.3f}"),
                             ("Peak ground current (mA)", "rush_peak_ma", "{:.3f}")):
        row = [label]
        for corner in corners:
            values = figures[corner][0]
            if key not in values:
                raise SizeError(f"the {corner} figures have no {key}")
            row.append(form.format(values[key]))
        wide.append(tuple(row))

    section_um2 = footer_um2 + size * bit_um2
    areas = [("Area", "um2"), ("Footer", f"{footer_um2:.2f}"), (f"{size} bit cells", f"{size * bit_um2:.2f}"),
             ("Section", f"{section_um2:.2f}"), ("footer_share", f"{share(footer_um2, bit_um2, size):.3f}")]
    text = [generated(params_path), ""]
    text += rst_table(rows) + [""] + rst_table(wide) + [""] + rst_table(areas)
    return "\n".join(text + [""])


def parse_widths(items):
    """MODEL=W,W,... options into {model: (um, ...)}."""
    widths = {}
    for item in items:
        model, _, listed = item.partition("=")
        if model not in MS1_WIDTHS:
            raise SizeError(f"'{item}': MS1 is one of {', '.join(MS1_WIDTHS)}")
        try:
            values = tuple(float(value) for value in listed.split(","))
        except ValueError:
            raise SizeError(f"'{item}': the widths must be numbers in um, separated by commas") from None
        if not values or any(not value > 0 for value in values):
            raise SizeError(f"'{item}': the widths must be positive")
        widths[model] = values
    return widths


def plot(csv, png):
    """Draw the sweep's PNG with the committed plot script."""
    script = REPO / "scripts" / "sizing_plot.py"
    done = subprocess.run([sys.executable, script, csv, png], capture_output=True, text=True)
    if done.returncode != 0:
        raise SizeError(f"{_relative(script)} failed: {(done.stdout + done.stderr).strip()[-300:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.size", description=__doc__)
    parser.add_argument("params", type=Path)
    parser.add_argument("--counts", type=int, nargs="+", help="finger counts to choose from "
                                                              "(default: every count the generator draws)")
    parser.add_argument("--ms1", action="append", default=[], metavar="MODEL=W,W",
                        help="MS1 widths (um) to sweep for one device, in place of the fixed list "
                             "(give it once for each device to sweep)")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1), help="MS1 points at once")
    parser.add_argument("--out", type=Path, help="resolved set (default: params/resolved/NAME.toml)")
    parser.add_argument("--docs", type=Path, default=REPO / "doc", help="folder of the generated pages")
    parser.add_argument("--folder", type=Path, default=REPO / "build" / "size", help="run folders")
    args = parser.parse_args(argv)

    try:
        limit, wake = loss_limit(), wake_limit()
        widths = parse_widths(args.ms1) if args.ms1 else MS1_WIDTHS
        loop = Loop(args.params, args.folder)
        counts = args.counts or legal_counts()
        illegal = sorted(set(counts) - set(legal_counts()))
        if illegal:
            raise SizeError(f"the generator does not draw {', '.join(map(str, illegal))} fingers "
                            f"(it draws {', '.join(map(str, legal_counts()))})")

        # MS for the delay loss
        fingers, _ = least_passing(counts, loop.step, limit)
        step = loop.steps[fingers]
        print(f"size: {fingers} fingers hold the delay loss to {step.loss_ss:.2f}% at {CORNER} and "
              f"{step.loss_tt:.2f}% at {OTHER} (limit {limit:g}%)", flush=True)

        # MS1 for wakeup and deep-sleep leakage
        print(f"size: sweeping MS1 at {CORNER}: "
              + "; ".join(f"{model} {', '.join(f'{w:g}' for w in listed)} um" for model, listed in widths.items()),
              flush=True)
        points, tables = loop.sweep(loop.table_for(fingers), widths, args.jobs)
        chosen, outcome = choose_ms1(points, wake)
        for model, text in outcome.items():
            print(f"size: {model}: {text}", flush=True)
        print(f"size: MS1 is {chosen.model} {chosen.w_um:g} um, the device that leaks less in deep sleep at "
              f"{CORNER}", flush=True)

        # the sized footer's delay loss, load and K limits, and its report
        final = chosen.name
        loss_ss, loss_tt = each_corner(lambda corner: loop.measure(final, corner))
        print(f"size: the sized footer loses {loss_ss:.2f}% at {CORNER} and {loss_tt:.2f}% at {OTHER}", flush=True)
        if max(loss_ss, loss_tt) > limit:
            raise SizeError(f"with MS1 {chosen.model} {chosen.w_um:g} um the delay loss is over {limit:g}%")
        q_max = loop.q_limit_pf(final, limit)
        print(f"size: Q reaches {limit:g}% at {q_max * 1000:.2f} fF", flush=True)
        k_max = loop.k_limit(final, limit)
        print(f"size: at most {k_max} cells may switch at once", flush=True)
        loop.modes_and_wake(final, OTHER)
        bit_um2 = area_um2(BIT_GDS, BIT)
        report = report_text({corner: loop.figures[(final, corner)] for corner in CORNERS}, chosen.area_um2,
                             bit_um2, args.params)
    except (SizeError, CharacteriseError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 1

    table = tables[final]
    # the load limit rounded down to 0.01 fF, so that it stays on the passing side
    table[parameters.SIZED] = {"k_max": k_max, "q_max_capacitance_pf": math.floor(q_max * 1e5) / 1e5,
                               "d_slew_min_ns": delay.SLEW_FLOOR_NS,
                               "loss_ss_pct": round(loss_ss, 3), "loss_tt_pct": round(loss_tt, 3)}
    out = args.out or REPO / "params" / "resolved" / f"{loop.params.cell}.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(toml_text(table, [
        f"Generated by python -m ugmora.size from {_relative(args.params)}. Do not edit.",
        f"MS: {fingers} fingers, the least whose delay loss at {CORNER} and {OTHER} is within {limit:g}%.",
        f"MS1: {chosen.model} {chosen.w_um:g} um, the narrowest of its device that wakes within "
        f"{WAKE_MARGIN * wake:g} ns at {CORNER}, of the device that leaks less in deep sleep (doc/sizing.rst)."]))

    # the pages and the plot
    args.docs.mkdir(parents=True, exist_ok=True)
    pages = {"sizing_steps.rst": doc_table(loop, fingers, bit_um2, limit),
             "sizing_ms1.rst": sweep_table(points, chosen, outcome, wake, args.params),
             "sizing_ms1.csv": sweep_csv(points, chosen, args.params),
             "sizing_report.rst": report}
    for name, text in pages.items():
        (args.docs / name).write_text(text)
    try:
        plot(args.docs / "sizing_ms1.csv", args.docs / "sizing_ms1.png")
    except SizeError as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 1
    print(f"size: wrote {_relative(out)} and {', '.join(sorted(pages))} and sizing_ms1.png in {_relative(args.docs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
