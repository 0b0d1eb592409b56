import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.M)
SIZE = (5.6, 3.4)
DPI = 110


class PlotError(Exception):
    pass


def figures(path):
    """name = number lines of a bench log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror or error})") from None
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise PlotError(f"{path}: no figure in it")
    return found


def needed(found, path, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: {', '.join(missing)} missing")
    return [found[name] for name in names]


# SIGN-OFF RUN
def corner_delays(run):
    rows = {}
    for corner in CORNERS:
        path = run / "spec" / "delay_10mv" / corner / "post.log"
        rows[corner] = needed(figures(path), path, "rise_ns", "fall_ns")
    return rows


def offset_samples(run):
    samples = {}
    for corner in CORNERS:
        logs = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise PlotError(f"no offset samples of {corner} under {run / 'spec' / 'offset'}")
        samples[corner] = [needed(figures(path), path, "offset_mv")[0] for path in logs]
    return samples


def count_figures(run):
    rows = {}
    for corner in CORNERS:
        path = run / "spec" / "count" / corner / "command.log"
        rows[corner] = dict(zip(
            ("loop_count", "predicted_count", "tester_delay_sum_ns", "step_rise_ns", "step_fall_ns", "delay10_rise_ns", "delay10_fall_ns"),
            needed(figures(path), path, "loop_count", "predicted_count", "tester_delay_sum_ns", "step_rise_ns", "step_fall_ns",
                   "delay10_rise_ns", "delay10_fall_ns"),
        ))
    return rows


# RECORDED RUNS
STEP = re.compile(r"^step (\d+(?:\.\d+)?) mV$")
OVERDRIVE_COLUMNS = ("model_rise_ns", "model_fall_ns", "transistor_rise_ns", "transistor_fall_ns")


def overdrive_table(path):
    """Step rows of the delay against overdrive table, as {corner: [(overdrive_mv, {column: ns})]}."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror or error})") from None
    if not rows or any(column not in rows[0] for column in ("corner", "input", *OVERDRIVE_COLUMNS)):
        raise PlotError(f"{path}: needs the columns corner, input and {', '.join(OVERDRIVE_COLUMNS)}")
    table = {}
    for row in rows:
        step = STEP.match(row["input"])
        if not step:
            continue
        try:
            delays = {column: float(row[column]) for column in OVERDRIVE_COLUMNS}
        except (TypeError, ValueError):
            raise PlotError(f"{path}: a delay of {row['corner']}, {row['input']} is not a number") from None
        table.setdefault(row["corner"], []).append((float(step[1]), delays))
    return table


# PLOTS
def plot_overdrive(table, out):
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    for axes, corner in zip(panels, ("tt", "ss_hot")):
        points = sorted(table.get(corner, []), key=lambda point: point[0])
        if len(points) < 2:
            raise PlotError(f"the overdrive table has fewer than two steps at {corner}")
        overdrive = [point[0] for point in points]
        for edge, colour in (("rise", "tab:blue"), ("fall", "tab:red")):
            axes.plot(overdrive, [point[1][f"transistor_{edge}_ns"] for point in points], "o-", color=colour, label=f"{edge}, transistors")
            axes.plot(overdrive, [point[1][f"model_{edge}_ns"] for point in points], "s--", color=colour, mfc="none", label=f"{edge}, model")
        axes.set_xscale("log")
        axes.set_xlabel("overdrive (mV)")
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("delay (ns)")
    panels[0].legend(fontsize=7)
    save(figure, out / "delay_overdrive.png")


def plot_corner_delays(rows, out):
    figure, axes = plt.subplots(figsize=SIZE)
    places = range(len(CORNERS))
    axes.bar([place - 0.2 for place in places], [rows[corner][0] for corner in CORNERS], 0.4, label="rise")
    axes.bar([place + 0.2 for place in places], [rows[corner][1] for corner in CORNERS], 0.4, label="fall")
    axes.axhline(15, color="grey", lw=0.8, ls=":", label="limit")
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylabel("10 mV delay (ns)")
    axes.legend(fontsize=8)
    save(figure, out / "delay_corners.png")


def plot_offsets(samples, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for place, corner in enumerate(CORNERS):
        values = samples[corner]
        axes.plot([place + 0.08 * ((index % 5) - 2) for index in range(len(values))], values, ".", alpha=0.7)
    axes.axhline(10, color="grey", lw=0.8, ls=":")
    axes.axhline(-10, color="grey", lw=0.8, ls=":")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("offset (mV)")
    save(figure, out / "offset_samples.png")


def plot_counts(rows, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    places = range(len(CORNERS))
    left.bar([place - 0.2 for place in places], [rows[corner]["loop_count"] for corner in CORNERS], 0.4, label="read from sdo")
    left.bar([place + 0.2 for place in places], [rows[corner]["predicted_count"] for corner in CORNERS], 0.4, label="predicted")
    left.set_xticks(list(places), CORNERS, fontsize=8)
    left.set_ylabel("loop count in 2 us")
    left.legend(fontsize=8)
    right.bar([place - 0.27 for place in places], [rows[corner]["tester_delay_sum_ns"] for corner in CORNERS], 0.27, label="tester, from sdo")
    right.bar(list(places), [rows[corner]["step_rise_ns"] + rows[corner]["step_fall_ns"] for corner in CORNERS], 0.27, label="steps between taps")
    right.bar([place + 0.27 for place in places], [rows[corner]["delay10_rise_ns"] + rows[corner]["delay10_fall_ns"] for corner in CORNERS], 0.27,
              label="10 mV bench")
    right.set_xticks(list(places), CORNERS, fontsize=8)
    right.set_ylabel("rise plus fall (ns)")
    right.legend(fontsize=7)
    save(figure, out / "count_corners.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.plots", description="Datasheet plots from a sign-off run and the recorded overdrive runs.")
    parser.add_argument("run", type=Path, help="sign-off run folder, e.g. build/signoff/zcd")
    parser.add_argument("overdrive", type=Path, help="delay against overdrive table, e.g. tables/overdrive.csv")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder of the PNG files (default: doc)")
    arguments = parser.parse_args(argv)

    try:
        plot_overdrive(overdrive_table(arguments.overdrive), arguments.out)
        plot_corner_delays(corner_delays(arguments.run), arguments.out)
        plot_offsets(offset_samples(arguments.run), arguments.out)
        plot_counts(count_figures(arguments.run), arguments.out)
    except PlotError as error:
        print(f"zcd.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
