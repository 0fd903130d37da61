#!/usr/bin/env python3
# Crossing map tables

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# Import the project's helpers from its root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import command, configuration  # noqa: E402

PROGRAM = "crossings"
# A row that sets conditions names them after its corner (at tt fin=19531250.0)
VERDICT = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): .* at (?P<corner>\S+)(?: \w+=\S+)*$")
WHERE = re.compile(r"^(?P<corner>\S+)(?: \w+=\S+)*$")
FIGURE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class CrossingError(Exception):
    pass


def progress(message):
    command.progress(PROGRAM, message)


def read_text(path):
    return configuration.read_text(path, error=CrossingError)


def number(text, where):
    return configuration.number(text, where, CrossingError)


def load_config(path, root):
    """Corners, benches and rows of a configuration, those of its includes first, as signoff lists them."""
    return configuration.load(path, root, CrossingError)[1]


def own_corners(path):
    """Names of the corners that the configuration itself defines, in its order."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as message:
        raise CrossingError(f"{path}: not TOML ({message})") from None
    return [corner["name"] for corner in data.get("corner", [])]


def describe_corner(corner):
    passives = "RC nominal"
    if corner.get("res") or corner.get("cap"):
        passives = f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, {passives}"


def describe_limit(row):
    return configuration.describe_limit(row, f"row {row['name']}", CrossingError)


def fixed(value):
    """Four significant digits without an exponent."""
    return command.number(value, 4, strip=False)


def read_status(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise CrossingError(f"{path}: exit status '{text}' is not a number")
    return int(text)


def read_verdicts(path, corner):
    """Signoff's verdict on each row, from the lines 'row NAME, STATUS: ... at CORNER'."""
    verdicts = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("row "):
            continue
        match = VERDICT.match(line)
        if not match:
            raise CrossingError(f"{path}:{line_number}: unparsed verdict line {line!r}")
        if match["corner"] != corner:
            raise CrossingError(f"{path}:{line_number}: verdict at {match['corner']}, not {corner}")
        verdicts[match["row"]] = match["status"]
    return verdicts


def read_values(path, corner):
    """Row figures of signoff's values.csv, as {row: (value, unit, netlist)}."""
    lines = read_text(path).splitlines()
    if not lines:
        raise CrossingError(f"{path}: empty file")
    table = list(csv.reader(lines))
    if table[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: header {table[0]}, not {VALUES_HEADER}")
    values = {}
    for line_number, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{line_number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        match = WHERE.match(where)
        if not match or match["corner"] != corner:
            raise CrossingError(f"{path}:{line_number}: figure at {where}, not {corner}")
        values[row] = (number(value, f"{path}:{line_number}"), unit, netlist)
    return values


def read_netlists(path):
    """Cells that a run simulated as extracted, from the names of its netlist files."""
    extracted = set()
    for line in read_text(path).split():
        if not line.endswith(".spice"):
            raise CrossingError(f"{path}: '{line}' is not a netlist file")
        if not line.endswith(".schematic.spice"):
            extracted.add(line.removesuffix(".spice"))
    return extracted


def read_printed(paths):
    """Figures that a deck or its post script printed as 'name = number'."""
    figures = {}
    for path in paths:
        for line in read_text(path).splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match["name"]] = float(match["value"])
                except ValueError:
                    continue
    return figures


def cell_text(entry, kind, verdict):
    """Cell text and whether it counts as a miss."""
    if entry is None:
        return "no figure", True
    text = fixed(entry[0])
    if kind == "printed":
        return f"{text} printed", False
    if kind == "elsewhere":
        return f"{text} not judged here", False
    if verdict is None:
        return f"{text} no verdict", True
    if verdict.startswith("met"):
        return f"{text} met", False
    if verdict.startswith("missed"):
        return f"{text} missed", True
    return f"{text} {verdict}", True


def margin(row, value):
    """Distance of a figure inside its nearest bound, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - number(row["min"], f"row {row['name']}, min"))
    if "max" in row:
        distances.append(number(row["max"], f"row {row['name']}, max") - value)
    return min(distances)


def row_kind(row, point):
    if row.get("stretch"):
        return "printed"
    if row.get("corners") and point not in row["corners"]:
        return "elsewhere"
    return "judged"


def collect(runs, config, benches, points, printed):
    """Columns of each bench, every cell, the worst of each judged row, the misses and the failed runs."""
    columns = {bench: [] for bench in benches}
    for row in config["spec"]:
        bench, _, _ = row["figure"].partition(".")
        if bench in columns and "samples" not in row:
            columns[bench].append((row["name"], describe_limit(row), row))
    for bench, name in printed:
        columns[bench].append((name, "no row", None))

    cells, misses, extracted, failed = {}, [], set(), 0
    worst = {}
    for point in points:
        for bench in benches:
            folder = runs / point / bench
            progress(f"reading {folder}")
            status = read_status(folder / "status")
            verdicts = read_verdicts(folder / "output.txt", point)
            values = {}
            if status == 0 or (folder / "values.csv").exists():
                values = read_values(folder / "values.csv", point)
            if status == 0 or (folder / "netlists").exists():
                extracted |= read_netlists(folder / "netlists")

            # Check that a clean run judged every row it carries
            if status == 0:
                for name, _, row in columns[bench]:
                    if row and (name not in values or name not in verdicts):
                        raise CrossingError(f"{folder}: exit 0 but row {name} has no figure or verdict")

            # Read the figures shown without a row
            figures = {}
            if any(row is None for _, _, row in columns[bench]) and (status == 0 or (folder / "run.log").exists()):
                logs = [folder / "run.log"] + [folder / "post.log"] * (folder / "post.log").exists()
                figures = read_printed(logs)

            # Fill the cells of this run
            run_missed = False
            for name, limit, row in columns[bench]:
                if row is None:
                    entry = (figures[name], "", "") if name in figures else None
                    kind, verdict = "printed", None
                else:
                    entry, kind, verdict = values.get(name), row_kind(row, point), verdicts.get(name)
                text, missed = cell_text(entry, kind, verdict)
                cells[(bench, name, point)] = text
                run_missed |= missed
                if missed and row is None:
                    misses.append(f"{point} {bench} {name}: no figure, printed without a row")
                elif missed:
                    figure = f"{fixed(entry[0])} {row.get('unit', '')}".strip() if entry else "no figure"
                    misses.append(f"{point} {bench} {name}: {figure}, limit {limit}")

                # Keep the worst figure and the misses of each judged row
                if kind == "judged":
                    summary = worst.setdefault((bench, name), {"margin": None, "text": "no figure",
                                                               "point": "none", "missed": 0, "judged": 0})
                    summary["judged"] += 1
                    summary["missed"] += missed
                    if entry is not None:
                        distance = margin(row, entry[0])
                        if summary["margin"] is None or distance < summary["margin"]:
                            summary.update(margin=distance, text=text, point=point)

            # Give the reason of a failed run that no missed row explains
            explained = any(verdict.startswith("missed") for verdict in verdicts.values())
            if status != 0 and not explained:
                reason = next((line for line in read_text(folder / "output.txt").splitlines()
                               if line.strip() and not line.startswith("row ")), "no message")
                misses.append(f"{point} {bench}: signoff exit {status}: {reason[:200]}")
            failed += run_missed or (status != 0 and not explained)
    return columns, cells, worst, misses, extracted, failed


def judged_rows(columns, worst):
    """Lines of the worst table: bench, row, limit, worst cell, its point and the misses."""
    lines = []
    for bench, entries in columns.items():
        for name, limit, _ in entries:
            if (bench, name) in worst:
                summary = worst[(bench, name)]
                lines.append([bench, name, limit, summary["text"], summary["point"],
                              f"{summary['missed']} of {summary['judged']}"])
    return lines


def plain_table(table):
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in table)


def rst_table(title, table, header_rows=1):
    text = [f".. list-table:: {title}", f"   :header-rows: {header_rows}", ""]
    for line in table:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def bench_table(bench, entries, cells, points):
    """Header, limit line and one line a point."""
    table = [["point", *[name for name, _, _ in entries]], ["limit", *[limit for _, limit, _ in entries]]]
    table += [[point, *[cells[(bench, name, point)] for name, _, _ in entries]] for point in points]
    return table


def passives(corner):
    if corner.get("res") or corner.get("cap"):
        return f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"
    return "nominal"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="scripts/crossings.py", description="Tables of the crossing map")
    parser.add_argument("runs", type=Path, help="folder of POINT/BENCH run records")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=Path("."), help="project root for includes")
    parser.add_argument("--corners", nargs="*", default=[], help="these points only (default: every corner of the file)")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--printed", nargs="*", default=[], help="BENCH.FIGURE shown without a row")
    parser.add_argument("--rst", type=Path, help="also write the tables as reStructuredText")
    parser.add_argument("--title", default="Crossing map", help="first words of the title")
    options = parser.parse_args(arguments)

    try:
        # Read the configuration and the commit of the runs
        if not options.runs.is_dir():
            raise CrossingError(f"run folder {options.runs} does not exist")
        config = load_config(options.config, options.root)
        corners = {corner["name"]: corner for corner in config["corner"]}
        points = options.corners or own_corners(options.config)
        if not points:
            raise CrossingError(f"{options.config} defines no corner")
        for name in points:
            if name not in corners:
                raise CrossingError(f"corner {name} is not in {options.config}")
        bench_names = {bench["name"] for bench in config["bench"]}
        for name in options.benches:
            if name not in bench_names:
                raise CrossingError(f"bench {name} is not in {options.config}")
        printed = []
        for figure in options.printed:
            bench, dot, name = figure.partition(".")
            if not dot or bench not in options.benches:
                raise CrossingError(f"printed figure {figure} is not BENCH.NAME of a listed bench")
            printed.append((bench, name))
        commit = read_text(options.runs / "commit").strip()
        if not COMMIT.match(commit):
            raise CrossingError(f"{options.runs / 'commit'}: '{commit}' is not a commit")

        # Gather every run
        columns, cells, worst, misses, extracted, failed = collect(
            options.runs, config, options.benches, points, printed)
        worst_lines = judged_rows(columns, worst)
    except CrossingError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the points
    cells_text = "every cell on its schematic"
    if extracted:
        cells_text = f"{', '.join(sorted(extracted))} extracted, every other cell on its schematic"
    title = f"{options.title} of commit {commit}, {cells_text}"
    print(title)
    for name in points:
        print(f"  {name}: {describe_corner(corners[name])}")

    # Print one table a bench, points as lines
    for bench in options.benches:
        print()
        print(bench)
        print(plain_table(bench_table(bench, columns[bench], cells, points)))

    # Print the worst of each judged row and every miss
    worst_header = ["bench", "row", "limit", "worst", "at", "missed"]
    print()
    print("Worst of each judged row")
    print(plain_table([worst_header] + worst_lines))
    print()
    print("Misses")
    for miss in misses or ["none"]:
        print(f"  {miss}")
    runs = len(points) * len(options.benches)
    print(f"{failed} of {runs} runs missed a row or failed")

    # Write the same tables for the document
    if options.rst:
        text = [f".. Generated by scripts/crossings.py from the run records in {options.runs}; do not edit.",
                "", f"{title}.", ""]
        points_table = [["Point", "Process", "Supply (V)", "Temperature (C)", "Passives"]]
        points_table += [[name, corners[name]["process"], f"{corners[name]['vdd']:.2f}",
                          str(corners[name]["temp"]), passives(corners[name])] for name in points]
        text.append(rst_table("Points of the map", points_table))
        for bench in options.benches:
            table = bench_table(bench, columns[bench], cells, points)
            table[0][0], table[1][0] = "Point", "Limit"
            text.append(rst_table(f"The {bench} bench at each point", table, header_rows=2))
        titles = ["Bench", "Row", "Limit", "Worst", "At", "Points missed"]
        text.append(rst_table("Worst of each judged row", [titles] + worst_lines))
        text.append(f"{failed} of {runs} runs missed a row or failed.")
        if misses:
            text += [""] + [f"* {miss}" for miss in misses]
        options.rst.write_text("\n".join(text) + "\n")
        progress(f"wrote {options.rst}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
