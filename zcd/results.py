import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from zcd.deck import DeckError, expand

TYPICAL = "tt"
VIEWS = {"layout": "extracted", "schematic": "schematic", "configured": "command bench"}

# signoff names a run "schematic" while any cell in it is undrawn, as the pin gates and the ladder
# are, though the drawn blocks in it are simulated as their extraction
MIXED = "drawn blocks extracted"

# Once the macro is drawn, a bench that instances it runs on its whole flat extraction, and one
# that instances only leaves (the clamp and C_out1 copies of stage 1) on their own extractions
TOP = "zcd"
WHOLE = "whole macro extracted"
LEAVES = "leaves extracted"

# Benches whose figure is not a simulation of the netlist, by the bench that prints it
BENCH_VIEWS = {"model": "model, parameters from {view} (C_out1 from the leaves)", "logic_bench": "RTL in Icarus",
               "logic_reset": "RTL in Icarus", "flow": "OpenROAD flow"}

# Benches that no process corner bears on, although signoff files their figures under tt
BENCH_CORNERS = {"logic_bench": "none (RTL)", "logic_reset": "none (RTL)",
                 "flow": "slow and fast Liberty"}


class ResultsError(Exception):
    pass


def read_config(config):
    """Spec rows by name, and the drawn cells, of a configuration and of the files it includes."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: cannot be read ({error})") from None
    rows, drawn = {}, []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included_rows, included_drawn = read_config(include)
        rows.update(included_rows)
        drawn += included_drawn
    for row in data.get("spec", []):
        rows[row["name"]] = row
    drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if data.get("library", {}).get("layout"):
        drawn += data["library"].get("cells", [])
    return rows, drawn


def bench_views(config, drawn):
    """The view each simulated bench ran on, once the top is drawn."""
    if TOP not in drawn:
        return {}
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: cannot be read ({error})") from None
    views = {}
    for bench in data.get("bench", []):
        if "no_corners" in bench:
            continue
        if "deck" in bench:
            try:
                text = expand(bench["deck"])
            except (DeckError, OSError) as error:
                raise ResultsError(f"bench {bench['name']}: {error}") from None
            whole = re.search(rf"^x\S*\s.*\s{TOP}\s*$", text, re.I | re.M)
        else:
            cells = bench.get("cell", [])
            whole = TOP in ([cells] if isinstance(cells, str) else cells)
        views[bench["name"]] = WHOLE if whole else LEAVES
    return views


def read_values(path, drawn=()):
    """Figures of a sign-off run as {row: [(where, value, unit, view)]}, in the file's order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror or error})") from None
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value", "unit", "netlist"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise ResultsError(f"{path}: the header does not name {', '.join(sorted(needed))}")
    values = {}
    for number, record in enumerate(reader, 2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ResultsError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
        view = VIEWS.get(record["netlist"], record["netlist"])
        if record["netlist"] == "schematic" and drawn:
            view = MIXED
        values.setdefault(record["row"], []).append((record["where"], value, record["unit"], view))
    if not values:
        raise ResultsError(f"{path}: no figures")
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within {high:g}"
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none"


def worst(row, figures):
    """The figure that lies nearest its limit or past it."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return max(figures, key=lambda figure: max(figure[1] - high, low - figure[1]))
    if low is not None:
        return min(figures, key=lambda figure: figure[1])
    return max(figures, key=lambda figure: figure[1])


def corner_of(where):
    return where.split(",")[0].strip()


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def tables(rows, values, views=None):
    judged = ["| Row | Limit | Worst | Corner | View | Status |", "|---|---|---|---|---|---|"]
    spread = ["| Row | Typical (tt) | Least | Greatest | Unit | Corners |", "|---|---|---|---|---|---|"]
    for name, figures in values.items():
        row = rows.get(name, {})
        unit = figures[0][2]
        where, value, _, view = worst(row, figures)
        bench = row.get("figure", "").split(".")[0]
        view = (views or {}).get(bench, view)
        if bench in BENCH_VIEWS:
            view = BENCH_VIEWS[bench].format(view=view)
        corners = {corner_of(figure[0]) for figure in figures}
        if len(corners) > 1 and len({figure[1] for figure in figures}) == 1:
            where = f"all {len(corners)}"
        where = BENCH_CORNERS.get(bench, where)
        low, high = row.get("min"), row.get("max")
        met = (low is None or value >= low) and (high is None or value <= high)
        status = "met" if met else ("missed, stretch" if row.get("stretch") else "missed")
        judged.append(f"| {name} | {limit_text(row)} {unit} | {number(value)} {unit} | {where} | {view} | {status} |")
        # A row with samples gives mean - 3 sigma and mean + 3 sigma at each corner
        typical = [figure[1] for figure in figures if corner_of(figure[0]) == TYPICAL]
        numbers = [figure[1] for figure in figures]
        spread.append(
            f"| {name} | {number(max(typical, key=abs)) if typical else 'not run'} | {number(min(numbers))} "
            f"| {number(max(numbers))} | {unit} | {len(corners)} |"
        )
    return "\n".join(judged) + "\n\n" + "\n".join(spread) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results tables of a sign-off run for the README")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/zcd.toml")
    args = parser.parse_args(argv)
    try:
        rows, drawn = read_config(args.config)
        print(tables(rows, read_values(args.values, drawn), bench_views(args.config, drawn)), end="")
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
