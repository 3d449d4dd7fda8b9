"""Parameter draws judged by signoff"""

import argparse
import dataclasses
import json
import os
import random
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ugmora import footer_layout, kit, latch_layout
from ugmora import params as parameters

REPO = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ugmora.toml"
CHECKS = "drc,lvs,abutment"
COPIED = ("Makefile", "requirements.txt", "ugmora", "params", "cells", "signoff", "scripts", "tech", "lib")
CELLS = {"footer": "ugm_tmfooter_hv_1", "latch": "ugm_latbit_1"}
# the parameter set that the Makefile builds each cell from
BUILT_FROM = {"footer": "params/resolved/{cell}.toml", "latch": "params/{cell}.toml"}


class DrawError(RuntimeError):
    pass


@dataclasses.dataclass
class Verdict:
    name: str
    result: str       # clean, refused, fail or error
    detail: str

    def line(self):
        return f"{self.name}  {self.result}  {self.detail}"


@dataclasses.dataclass(frozen=True)
class Limit:
    """One written limit of a parameter set: a key's least or greatest value, or a rule between keys."""
    name: str
    key: str          # the key that a set past this limit changes, section.key
    bound: str        # least, greatest, or the rule's name
    value: object     # the value just past the limit (for the joint width, steps past it)
    named: str        # text that the refusal must contain
    at: object = None  # the value at the limit, where a set may stand on it
    model: str = None  # the model of a device drawn as several, whose limit this is


def least(model, key):
    """The kit's least L or W of a model, by the key's name."""
    return kit.MODELS[model]["min_l_um" if key.split(".")[-1].startswith("l") else "min_w_um"]


def drawn_models(section):
    return footer_layout.DRAWN_MODELS["inverter PMOS" if section == "inverter" else section]


def footer_sizes():
    """Least and greatest of each footer size (um) and finger count, keyed as in FOOTER_GREATEST, with
    the model added for a device drawn as more than one."""
    sizes = {}
    for key, (greatest, _) in parameters.FOOTER_GREATEST.items():
        section, name, *given = key.split(".")
        models = drawn_models(section)
        for model in given or models:
            lower = 1 if name == "fingers" else least(model, name)
            sizes[f"{section}.{name}.{model}" if len(models) > 1 else key] = (lower, greatest)
    return sizes


FOOTER_SIZES = footer_sizes()
LATCH_SIZES = {
    key: (least(latch_layout.DRAWN_MODELS[key.startswith("wp")], key), greatest)
    for key, (greatest, _) in parameters.LATCH_GREATEST.items()
}
STEP = kit.GRID_UM


def steps(value):
    return round(value / STEP)


def um(count):
    return round(count * STEP, 3)


def uniform(rng, least, greatest):
    """A size drawn evenly from the grid steps between two limits, both included."""
    return um(rng.randint(steps(least), steps(greatest)))


def default_set(kind):
    return parameters.read_table(REPO / "params" / f"{CELLS[kind]}.toml")


def footer_set(rng):
    data = default_set("footer")
    fingers = rng.randrange(parameters.MS_FINGERS[0], parameters.MS_FINGERS[1] + 1, 4)
    finger = uniform(rng, *FOOTER_SIZES["ms.finger_w_um"])
    data["ms"].update(fingers=fingers, w_um=um(steps(finger) * fingers))

    # MS1's model first, then its fingers and length within that model's limits
    model = rng.choice(drawn_models("ms1"))
    fingers = rng.randint(*FOOTER_SIZES[f"ms1.fingers.{model}"])
    finger = uniform(rng, *FOOTER_SIZES[f"ms1.finger_w_um.{model}"])
    data["ms1"] = {"model": model, "w_um": um(steps(finger) * fingers),
                   "l_um": uniform(rng, *FOOTER_SIZES[f"ms1.l_um.{model}"]), "fingers": fingers}

    for key, limits in FOOTER_SIZES.items():
        section, name = key.split(".")[:2]
        if section != "ms1" and key != "ms.finger_w_um":
            data[section][name] = uniform(rng, *limits)

    # the inverter NMOS shares the active area of MD1 and MD2
    data["inverter"].update(wn_um=data["md"]["w_um"], ln_um=data["md"]["l_um"])
    return data


def latch_joint(data):
    """Widest NMOS plus widest PMOS, in grid steps."""
    widest_n = max(data[stage]["wn_um"] for stage in parameters.LATCH_STAGES)
    widest_p = max(data[stage]["wp_um"] for stage in parameters.LATCH_STAGES)
    return steps(widest_n) + steps(widest_p)


def latch_set(rng):
    data = default_set("latch")

    # draw again until the widest NMOS and PMOS leave room for the gate contacts
    while True:
        for stage in parameters.LATCH_STAGES:
            length = uniform(rng, *LATCH_SIZES["l_um"])
            data[stage].update(wn_um=uniform(rng, *LATCH_SIZES["wn_um"]), wp_um=uniform(rng, *LATCH_SIZES["wp_um"]),
                               ln_um=length, lp_um=length)
        data["keeper"]["stack"] = rng.randint(1, parameters.MAX_STACK)
        if latch_joint(data) <= steps(parameters.LATCH_JOINT):
            return data


def footer_limits():
    found = []
    for key, (least, greatest) in FOOTER_SIZES.items():
        section, name, *model = key.split(".")
        model = model[0] if model else None
        named = f"{section}.{name}".replace("finger_w_um", "w_um")
        if name == "fingers":
            found.append(Limit(f"{key}-least", named, "least", least - 1, named, least, model))
            found.append(Limit(f"{key}-greatest", named, "greatest", greatest + 1, named, greatest, model))
            continue
        found.append(Limit(f"{key}-least", f"{section}.{name}", "least", um(steps(least) - 1), named, least, model))
        found.append(Limit(f"{key}-greatest", f"{section}.{name}", "greatest", um(steps(greatest) + 1), named, greatest,
                           model))
    least, greatest = parameters.MS_FINGERS
    found += [
        Limit("ms.fingers-least", "ms.fingers", "least", least - 2, "ms.fingers", least),
        Limit("ms.fingers-greatest", "ms.fingers", "greatest", greatest + 4, "ms.fingers", greatest),
        Limit("ms.fingers-multiple", "ms.fingers", "multiple of 4", least + 2, "ms.fingers"),
        Limit("inverter.wn_um-shared", "inverter.wn_um", "equal to md.w_um", None, "same model, width and length"),
    ]
    for name, models in footer_layout.DRAWN_MODELS.items():
        section = "inverter" if name.startswith("inverter") else name
        key = f"{section}.pmos_model" if section == "inverter" else f"{section}.model"

        # a device drawn as both models of its polarity has no other model to refuse
        model = models[0]
        other = model.replace("_hv_", "_lv_") if "_hv_" in model else model.replace("_lv_", "_hv_")
        if other not in models:
            found.append(Limit(f"{key}-drawn", key, "drawn model", other, f"draws {name} as {model}"))
    return found


def latch_limits():
    found = []
    for name, (least, greatest) in LATCH_SIZES.items():
        key = f"output.{name.replace('l_um', 'ln_um')}"
        found.append(Limit(f"{name}-least", key, "least", um(steps(least) - 1), key, least))
        found.append(Limit(f"{name}-greatest", key, "greatest", um(steps(greatest) + 1), key, greatest))
    found += [
        Limit("keeper.stack-least", "keeper.stack", "least", 0, "keeper.stack", 1),
        Limit("keeper.stack-greatest", "keeper.stack", "greatest", parameters.MAX_STACK + 1, "keeper.stack",
              parameters.MAX_STACK),
        Limit("wp_um-joint", "write.wp_um", "joint width", 1, "no room for two rows of gate contacts", 0),
        Limit("lp_um-equal", "forward.lp_um", "equal to ln_um", None, "need the same L"),
        Limit("nmos_model-drawn", "write.nmos_model", "drawn model", "sg13_hv_nmos", "cell has no thick oxide"),
        Limit("pmos_model-drawn", "write.pmos_model", "drawn model", "sg13_hv_pmos", "cell has no thick oxide"),
    ]
    return found


def pull_up_of(data, model):
    """A set's MS1 moved to a model, with its finger count, finger width and length brought inside that
    model's limits."""
    ms1 = data["ms1"]
    fingers = min(ms1.get("fingers", 1), FOOTER_SIZES[f"ms1.fingers.{model}"][1])
    lower, upper = FOOTER_SIZES[f"ms1.finger_w_um.{model}"]
    finger = min(max(steps(ms1["w_um"]) // fingers, steps(lower)), steps(upper))
    lower, upper = FOOTER_SIZES[f"ms1.l_um.{model}"]
    length = min(max(ms1["l_um"], lower), upper)
    data["ms1"] = {"model": model, "w_um": um(finger * fingers), "l_um": length, "fingers": fingers}
    return finger


def past(data, limit):
    """A copy of a set with one limit crossed by one grid step."""
    data = {name: dict(value) if isinstance(value, dict) else value for name, value in data.items()}
    section, name = limit.key.split(".")
    if section == "ms1":
        finger = pull_up_of(data, limit.model)
        if name == "finger_w_um":
            data["ms1"]["w_um"] = um(steps(limit.value) * data["ms1"]["fingers"])
        elif name == "fingers":
            # keep the finger width, so that only the count is past its limit
            data["ms1"].update(fingers=limit.value, w_um=um(finger * max(limit.value, 1)))
        else:
            data["ms1"][name] = limit.value
    elif limit.key == "ms.finger_w_um":
        data["ms"]["w_um"] = um(steps(limit.value) * data["ms"]["fingers"])
    elif limit.key == "ms.fingers":
        # keep the finger width, so that only the count is past its limit
        finger = steps(data["ms"]["w_um"]) // data["ms"]["fingers"]
        data["ms"].update(fingers=limit.value, w_um=um(finger * limit.value))
    elif limit.bound == "equal to md.w_um":
        data["inverter"]["wn_um"] = um(steps(data["md"]["w_um"]) + 1)
    elif limit.bound == "joint width":
        # widen the write PMOS to the room and the steps past it, or the write NMOS where the PMOS would pass its own limit
        widest_n = max(data[stage]["wn_um"] for stage in parameters.LATCH_STAGES)
        room = steps(parameters.LATCH_JOINT) - steps(widest_n)
        greatest = steps(LATCH_SIZES["wp_um"][1])
        if room + limit.value > greatest:
            data["write"]["wn_um"] = um(steps(parameters.LATCH_JOINT) - greatest + limit.value)
            room = greatest - limit.value
        data["write"]["wp_um"] = um(room + limit.value)
    elif limit.bound == "equal to ln_um":
        data["forward"]["lp_um"] = um(steps(data["forward"]["ln_um"]) + 1)
    elif limit.bound == "drawn model":
        # raise the sizes to the other model's least, so that only the model is past its limit
        facts = kit.MODELS[limit.value]
        lengths = ("ln_um", "lp_um") if section != "inverter" and "ln_um" in data[section] else ()
        data[section][name] = limit.value
        if name == "model":
            data[section].update(w_um=max(data[section]["w_um"], facts["min_w_um"]),
                                 l_um=max(data[section]["l_um"], facts["min_l_um"]))
        else:
            side = "n" if name == "nmos_model" else "p"
            data[section][f"w{side}_um"] = max(data[section][f"w{side}_um"], facts["min_w_um"])
            length = max(data[section][f"l{side}_um"], facts["min_l_um"])
            data[section].update({key: length for key in lengths} or {f"l{side}_um": length})
        if section == "md":
            data["inverter"].update(nmos_model=limit.value, wn_um=data["md"]["w_um"], ln_um=data["md"]["l_um"])
    elif section == "md":
        data["md"][name] = limit.value
        data["inverter"]["wn_um" if name == "w_um" else "ln_um"] = limit.value
    elif section == "output" and name == "ln_um":
        data["output"].update(ln_um=limit.value, lp_um=limit.value)
    else:
        data[section][name] = limit.value
    return data


def at_limit(data, limit):
    """A copy of a set standing on one limit."""
    data = past(data, dataclasses.replace(limit, value=limit.at))

    # narrow the latch's NMOS where the widest PMOS would cross the joint limit
    if "write" in data and latch_joint(data) > steps(parameters.LATCH_JOINT):
        widest_p = max(data[stage]["wp_um"] for stage in parameters.LATCH_STAGES)
        for stage in parameters.LATCH_STAGES:
            data[stage]["wn_um"] = min(data[stage]["wn_um"], um(steps(parameters.LATCH_JOINT) - steps(widest_p)))
    return data


def write_set(path, data, header):
    """A parameter set as TOML, with a header of comment lines."""
    lines = [f"# {line}" for line in header] + [""]
    for name, value in data.items():
        if not isinstance(value, dict):
            lines.append(f"{name} = {toml_value(value)}")
    for name, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(item)}" for key, item in value.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def random_draw(seed, count, out):
    """Sets drawn evenly inside the written limits, and two just past each limit, with a list of them."""
    rng = random.Random(seed)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    command = f"python -m ugmora.draw random --seed {seed} --count {count}"
    rows = []
    for kind, drawer, limits in (("footer", footer_set, footer_limits()), ("latch", latch_set, latch_limits())):
        for index in range(count):
            name = f"{kind}-{index:02d}"
            write_set(out / f"{name}.toml", drawer(rng), [f"Written by {command}: inside the limits."])
            rows.append((name, "inside", ""))
        for limit in limits:
            if limit.at is None:
                continue
            name = f"{kind}-{limit.name.replace('.', '-')}-at"
            header = [f"Written by {command}: the default set with {limit.key} at its {limit.bound} limit."]
            write_set(out / f"{name}.toml", at_limit(default_set(kind), limit), header)
            rows.append((name, "inside", ""))
        for limit in limits:
            for base, origin in ((default_set(kind), "the default set"), (drawer(rng), "a set drawn inside")):
                name = f"{kind}-{limit.name.replace('.', '-')}-{'a' if origin.startswith('the') else 'b'}"
                header = [f"Written by {command}: {origin} with {limit.key} past its {limit.bound} limit."]
                write_set(out / f"{name}.toml", past(base, limit), header)
                rows.append((name, "outside", limit.named))

    # the list that the grid test reads
    lines = [f"# Written by {command}. Each set, inside or outside the limits, and the text its refusal names.", ""]
    lines += [f'{name} = ["{where}", "{named}"]' for name, where, named in rows]
    (out / "draw.toml").write_text("\n".join(lines) + "\n")
    return rows


def refusal(path):
    """The message with which the reader or the generator refuses a set, or None for a set it draws."""
    try:
        kind = kind_of(path)
        if kind == "footer":
            footer_layout.Footer(parameters.load(path))
        else:
            latch_layout.Latch(parameters.load_latch(path))
    except (parameters.ParamError, footer_layout.LayoutError, latch_layout.LayoutError) as error:
        return str(error)
    return None


def kind_of(path):
    """Tell a footer set from a latch set by the reader that accepts its sections."""
    return "footer" if "ms" in parameters.read_table(path) else "latch"


def read_report(report):
    """The failing items of a signoff report, or a clean verdict; anything unread is an error."""
    report = Path(report)
    if not report.is_file():
        raise DrawError(f"{report}: signoff wrote no report")
    try:
        data = json.loads(report.read_text())
        checks = data["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DrawError(f"{report}: unreadable report ({error})") from None
    missing = [name for name in CHECKS.split(",") if name not in checks]
    if missing:
        raise DrawError(f"{report}: no result for {', '.join(missing)}")

    failed = []
    for name in CHECKS.split(","):
        check = checks[name]
        if check.get("status") == "pass":
            continue
        failed.append(f"{name}: {', '.join(rules(check)) or check.get('status', 'no status')}")
    return failed


def rules(check):
    """The rule names of a failing check's items, or an LVS item's text."""
    found = []
    for item in check.get("items", []):
        if item.get("status") == "pass":
            continue
        rule = item["name"].split("/", 1)[-1]
        if rule.endswith("_Offgrid"):
            rule = "off-grid"
        elif "/" not in item["name"]:
            rule = item.get("text", rule)
        if rule not in found:
            found.append(rule)
    return found


def prepare(folder):
    """A run folder with the project's sources, sharing this checkout's Python environment."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = REPO / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        elif source.is_file():
            shutil.copy2(source, folder / name)
    (folder / ".venv").symlink_to(REPO / ".venv")


def judge(path, out):
    """Draw one parameter set in a run folder of its own and judge it with signoff."""
    path = Path(path).resolve()
    name = path.stem
    folder = Path(out).resolve() / name
    log = []

    def step(command):
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.append(f"$ {' '.join(command)}\n{done.stdout}")
        (folder / "draw.txt").write_text("\n".join(log))
        return done

    # a set that cannot be read is an error, and one outside the limits is refused before any run
    try:
        parameters.read_table(path)
    except parameters.ParamError as error:
        return Verdict(name, "error", str(error))
    message = refusal(path)
    if message is not None:
        return Verdict(name, "refused", message.replace(f"{path}: ", ""))
    kind = kind_of(path)
    cell = CELLS[kind]

    # draw with the project's Makefile, then put its LEF where signoff reads it; the set is copied
    # with a fresh time, so that make rebuilds the committed schematic from it
    prepare(folder)
    shutil.copy(path, folder / BUILT_FROM[kind].format(cell=cell))
    done = step(["make", "--no-print-directory", "schematic", "layout"])
    if done.returncode:
        refusals = [line for line in done.stdout.splitlines() if line.startswith(("footer_layout: ", "latch_layout: "))]
        if refusals:
            return Verdict(name, "refused", refusals[-1].split(": ", 2)[-1])
        return Verdict(name, "error", f"make failed, see {folder / 'draw.txt'}")
    shutil.copy2(folder / "build" / "lef" / f"{cell}.lef", folder / "cells" / cell / f"{cell}.lef")

    done = step(["signoff", "run", CONFIG, "--only", CHECKS])
    try:
        failed = read_report(folder / "build" / "signoff" / "ugmora" / "report.json")
    except DrawError as error:
        return Verdict(name, "error", str(error))
    if failed:
        return Verdict(name, "fail", "; ".join(failed))
    if done.returncode:
        return Verdict(name, "error", f"signoff exited {done.returncode} with every check passed")
    return Verdict(name, "clean", "")


def judge_all(paths, out, jobs):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        verdicts = list(pool.map(lambda path: judge(path, out), paths))
    for verdict in verdicts:
        print(f"draw: {verdict.line()}", flush=True)
    (out / "summary.txt").write_text("".join(verdict.line() + "\n" for verdict in verdicts))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw parameter sets, and judge them with signoff's drc, lvs and abutment")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("random", help="write sets drawn inside the limits and just past each limit")
    drawing.add_argument("--seed", type=int, required=True)
    drawing.add_argument("--count", type=int, default=10, help="sets of each cell drawn inside the limits")
    drawing.add_argument("--out", required=True, help="folder of the sets")
    judging = commands.add_parser("judge", help="draw each set in a run folder of its own and run signoff")
    judging.add_argument("sets", nargs="+", help="parameter sets (TOML)")
    judging.add_argument("--out", default="build/draw", help="folder of the run folders")
    judging.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    if args.command == "random":
        rows = random_draw(args.seed, args.count, args.out)
        inside = sum(where == "inside" for _, where, _ in rows)
        print(f"draw: wrote {len(rows)} sets to {args.out}, {inside} inside the limits and {len(rows) - inside} past one")
        return 0

    verdicts = judge_all(args.sets, args.out, args.jobs)
    counts = {result: sum(verdict.result == result for verdict in verdicts) for result in ("clean", "refused", "fail", "error")}
    print("draw: " + ", ".join(f"{count} {result}" for result, count in counts.items()))
    return 1 if counts["error"] else 0


if __name__ == "__main__":
    sys.exit(main())
