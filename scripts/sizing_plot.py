"""Plot of the MS1 sweep"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402

COLUMNS = ("model", "w_um", "fingers", "leak_sleep_na", "pdp_aj", "chosen")
MARKERS = {"sg13_hv_pmos": "o", "sg13_lv_pmos": "s"}


class PlotError(ValueError):
    pass


def read(path):
    """Sweep points {model: [(w_um, pdp_aj, leak_sleep_pa, chosen)]} from the sizing loop's CSV."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no sweep file {path}")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
                if line and not line.startswith("#")]
    rows = list(csv.DictReader(line for _, line in numbered))
    if not rows:
        raise PlotError(f"{path}: no sweep points")
    missing = [column for column in COLUMNS if column not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    points = {}
    for (number, _), row in zip(numbered[1:], rows):
        if row["model"] not in MARKERS:
            raise PlotError(f"{path}: line {number}: MS1 is {row['model']!r}, not one of {', '.join(MARKERS)}")
        try:
            values = [float(row[column]) for column in ("w_um", "pdp_aj", "leak_sleep_na")]
            chosen = int(row["chosen"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: line {number} holds a figure that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values) or chosen not in (0, 1):
            raise PlotError(f"{path}: line {number} holds a figure that is not positive and finite")
        points.setdefault(row["model"], []).append((values[0], values[1], values[2] * 1e3, chosen))
    if sum(point[3] for own in points.values() for point in own) != 1:
        raise PlotError(f"{path}: exactly one point must be marked chosen")
    return {model: sorted(own) for model, own in points.items()}


def draw(points, png):
    figure, (pdp, leak) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=100, constrained_layout=True)
    for model, own in points.items():
        widths = [point[0] for point in own]
        pdp.plot(widths, [point[1] for point in own], marker=MARKERS[model], label=model)
        leak.plot(widths, [point[2] for point in own], marker=MARKERS[model], label=model)
        for width, energy, current, chosen in own:
            if chosen:
                pdp.plot([width], [energy], marker="*", markersize=14, color="black", linestyle="none")
                leak.plot([width], [current], marker="*", markersize=14, color="black", linestyle="none",
                          label="chosen")
    pdp.set_xlabel("MS1 width (um)")
    pdp.set_ylabel("PDP at ss (aJ)")
    leak.set_xlabel("MS1 width (um)")
    leak.set_ylabel("Deep-sleep leakage at ss (pA)")
    # label the swept widths themselves, in plain numbers
    widths = sorted({point[0] for own in points.values() for point in own})
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    for axes in (pdp, leak):
        axes.set_xscale("log")
        axes.set_xticks(widths)
        axes.xaxis.set_major_formatter(plain)
        axes.xaxis.set_minor_formatter(NullFormatter())
        axes.tick_params(axis="x", labelsize=7, labelrotation=45)
        axes.grid(True, which="major", linewidth=0.3)
    leak.set_yscale("log")
    leak.yaxis.set_major_formatter(plain)
    leak.yaxis.set_minor_formatter(plain)
    leak.tick_params(axis="y", which="both", labelsize=7)
    leak.legend(fontsize=7)
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot PDP and deep-sleep leakage against MS1 width")
    parser.add_argument("csv")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        points = read(args.csv)
    except PlotError as error:
        print(f"sizing_plot: {error}", file=sys.stderr)
        return 1
    draw(points, args.png)
    print(f"sizing_plot: wrote {args.png} from {sum(len(own) for own in points.values())} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
