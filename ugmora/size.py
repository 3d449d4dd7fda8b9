"""Sizing loop, first step: MS's finger count for the delay-loss limit at ss, Q's load limit and the largest K"""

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
from ugmora.bench import BenchError, delay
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


class SizeError(RuntimeError):
    pass


def loss_limit(path=LIMITS):
    """The specification's delay_loss limit (%)."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML ({error})") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == "delay_loss"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or isinstance(rows[0]["max"], bool):
        raise SizeError(f"{path}: expected one spec row delay_loss with a numeric max")
    return float(rows[0]["max"])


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


class Loop:
    """Draws, extracts and measures the footer of a parameter set at other finger counts, each in a
    run folder of its own."""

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

    def table_for(self, fingers):
        table = {key: dict(item) if isinstance(item, dict) else item for key, item in self.table.items()}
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

    def draw(self, fingers):
        """Parameter set, schematic, layout and extracted netlist of the footer at this count."""
        where = self.folder / f"fingers_{fingers}"
        cell = self.params.cell
        where.mkdir(parents=True, exist_ok=True)
        params = where / f"{cell}.toml"
        params.write_text(toml_text(self.table_for(fingers),
                                    [f"Step of python -m ugmora.size on {_relative(self.params_path)}"]))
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

    def setup(self, fingers, corner, name):
        where = self.folder / f"fingers_{fingers}"
        try:
            setup = Setup.standalone(corner, where / name, footer=where / "extracted" / f"{self.params.cell}.spice")
            return setup, read_section(setup.netlist)
        except BenchError as error:
            raise SizeError(str(error)) from None

    def measure(self, fingers, corner):
        """loss_pct of the delay_loss bench on this count's footer, the worse over its D slews."""
        setup, section = self.setup(fingers, corner, f"delay_{corner}")
        try:
            return delay.worst(setup, section, log=self.log)[0]
        except BenchError as error:
            raise SizeError(str(error)) from None

    def step(self, fingers):
        """Draw and measure one count at both corners; the worse loss."""
        _, _, area = self.draw(fingers)
        step = Step(fingers, self.table_for(fingers)["ms"]["w_um"], area)
        step.loss_ss, step.loss_tt = each_corner(lambda corner: self.measure(fingers, corner))
        self.steps[fingers] = step
        self.log(f"size: step {len(self.steps)}: {fingers} fingers, MS {step.ms_w_um:g} um, "
                 f"loss {step.loss_ss:.2f}% at {CORNER} and {step.loss_tt:.2f}% at {OTHER}, area {area:.2f} um2")
        return max(step.loss_ss, step.loss_tt)

    def q_limit_pf(self, fingers, limit):
        """The bare Q load (pF) at which the written cells' loss reaches limit, the lesser over the corners."""
        def search(corner):
            setup, section = self.setup(fingers, corner, f"load_search_{corner}")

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

    def k_limit(self, fingers, limit):
        """The most cells switching at once within limit, the lesser over the corners."""
        def search(corner):
            setup, section = self.setup(fingers, corner, f"k_search_{corner}")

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
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [f".. Generated by python -m ugmora.size on {_relative(loop.params_path)}. Do not edit.", "", rule,
            "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(text + [rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.size", description=__doc__)
    parser.add_argument("params", type=Path)
    parser.add_argument("--counts", type=int, nargs="+", help="finger counts to choose from "
                                                              "(default: every count the generator draws)")
    parser.add_argument("--out", type=Path, help="resolved set (default: params/resolved/NAME.toml)")
    parser.add_argument("--doc", type=Path, default=REPO / "doc" / "sizing_steps.rst", help="table of the steps")
    parser.add_argument("--folder", type=Path, default=REPO / "build" / "size", help="run folders")
    args = parser.parse_args(argv)

    try:
        limit = loss_limit()
        loop = Loop(args.params, args.folder)
        counts = args.counts or legal_counts()
        illegal = sorted(set(counts) - set(legal_counts()))
        if illegal:
            raise SizeError(f"the generator does not draw {', '.join(map(str, illegal))} fingers "
                            f"(it draws {', '.join(map(str, legal_counts()))})")
        fingers, _ = least_passing(counts, loop.step, limit)
        chosen = loop.steps[fingers]
        print(f"size: {fingers} fingers hold the delay loss to {chosen.loss_ss:.2f}% at {CORNER} and "
              f"{chosen.loss_tt:.2f}% at {OTHER} (limit {limit:g}%)", flush=True)
        q_max = loop.q_limit_pf(fingers, limit)
        print(f"size: Q reaches {limit:g}% at {q_max * 1000:.2f} fF", flush=True)
        k_max = loop.k_limit(fingers, limit)
        print(f"size: at most {k_max} cells may switch at once", flush=True)
        bit_um2 = area_um2(BIT_GDS, BIT)
    except (SizeError, CharacteriseError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 1

    table = loop.table_for(fingers)
    # the load limit rounded down to 0.01 fF, so that it stays on the passing side
    table[parameters.SIZED] = {"k_max": k_max, "q_max_capacitance_pf": math.floor(q_max * 1e5) / 1e5,
                               "d_slew_min_ns": delay.SLEW_FLOOR_NS,
                               "loss_ss_pct": round(chosen.loss_ss, 3), "loss_tt_pct": round(chosen.loss_tt, 3)}
    out = args.out or REPO / "params" / "resolved" / f"{loop.params.cell}.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(toml_text(table, [
        f"Generated by python -m ugmora.size from {_relative(args.params)}. Do not edit.",
        f"MS: {fingers} fingers, the least whose delay loss at {CORNER} and {OTHER} is within {limit:g}% "
        f"(doc/sizing.rst)."]))
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(doc_table(loop, fingers, bit_um2, limit))
    print(f"size: wrote {_relative(out)} and {_relative(args.doc)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
