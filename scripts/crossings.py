#!/usr/bin/env python3
# Crossing-corner table

import argparse
import csv
import re
import sys
from pathlib import Path

# Import the project's helpers from its root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import command, configuration  # noqa: E402

PROGRAM = "crossings"
VERDICT = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): .* at (?P<corner>\S+)$")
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
        if where != corner:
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
    if kind == "typical":
        return f"{text} typical only", False
    if verdict is None:
        return f"{text} no verdict", True
    if verdict.startswith("met"):
        return f"{text} met", False
    if verdict.startswith("missed"):
        return f"{text} missed", True
    return f"{text} {verdict}", True


def collect(runs, config, benches, corners, printed):
    """Table lines, run notes, extracted cells and the number of misses from every run folder."""
    rows_by_bench = {bench: [] for bench in benches}
    for row in config["spec"]:
        bench, _, _ = row["figure"].partition(".")
        if bench in rows_by_bench and "samples" not in row:
            rows_by_bench[bench].append(row)

    lines, notes, extracted, misses = [], [], set(), 0
    cells = {}
    for corner in corners:
        for bench in benches:
            folder = runs / corner / bench
            progress(f"reading {folder}")
            status = read_status(folder / "status")
            verdicts = read_verdicts(folder / "output.txt", corner)
            values = {}
            if status == 0 or (folder / "values.csv").exists():
                values = read_values(folder / "values.csv", corner)
            if status == 0 or (folder / "netlists").exists():
                extracted |= read_netlists(folder / "netlists")

            # Check that a clean run judged every row it carries
            expected = [row["name"] for row in rows_by_bench[bench]]
            if status == 0:
                for name in expected:
                    if name not in values or name not in verdicts:
                        raise CrossingError(f"{folder}: exit 0 but row {name} has no figure or verdict")

            # Read the figures shown without a row
            wanted = [name for owner, name in printed if owner == bench]
            figures = {}
            if wanted and (status == 0 or (folder / "run.log").exists()):
                logs = [folder / "run.log"] + [folder / "post.log"] * (folder / "post.log").exists()
                figures = read_printed(logs)

            # Fill the cells of this run
            run_missed = False
            for row in rows_by_bench[bench]:
                kind = "typical" if row.get("corners") and corner not in row["corners"] else "judged"
                kind = "printed" if row.get("stretch") else kind
                text, missed = cell_text(values.get(row["name"]), kind, verdicts.get(row["name"]))
                cells[(bench, row["name"], corner)] = text
                run_missed |= missed
                if missed:
                    notes.append(f"{bench} at {corner}: {row['name']} {text}")
            for name in wanted:
                entry = (figures[name], "", "") if name in figures else None
                text, missed = cell_text(entry, "printed", None)
                cells[(bench, name, corner)] = text
                run_missed |= missed
                if missed:
                    notes.append(f"{bench} at {corner}: {name} {text}")
            misses += run_missed

            # Give the reason of a failed run that no missed row explains
            explained = any(verdict.startswith("missed") for verdict in verdicts.values())
            if status != 0 and not explained:
                misses += not run_missed
                reason = next((line for line in read_text(folder / "output.txt").splitlines()
                               if line.strip() and not line.startswith("row ")), "no message")
                notes.append(f"{bench} at {corner}: signoff exit {status}: {reason[:200]}")

    for bench in benches:
        for row in rows_by_bench[bench]:
            lines.append((bench, row["name"], describe_limit(row),
                          [cells[(bench, row["name"], corner)] for corner in corners]))
        for owner, name in printed:
            if owner == bench:
                lines.append((bench, name, "no row", [cells[(bench, name, corner)] for corner in corners]))
    return lines, notes, extracted, misses


def plain_table(header, lines):
    table = [header] + [[bench, row, limit, *cells] for bench, row, limit, cells in lines]
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in table)


def rst_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + [[bench, row, limit, *cells] for bench, row, limit, cells in lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="scripts/crossings.py", description="Table of the crossing runs")
    parser.add_argument("runs", type=Path, help="folder of CORNER/BENCH run records")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=Path("."), help="project root for includes")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--printed", nargs="*", default=[], help="BENCH.FIGURE shown without a row")
    parser.add_argument("--rst", type=Path, help="also write the table as reStructuredText")
    options = parser.parse_args(arguments)

    try:
        # Read the configuration and the commit of the runs
        if not options.runs.is_dir():
            raise CrossingError(f"run folder {options.runs} does not exist")
        config = load_config(options.config, options.root)
        corners = {corner["name"]: corner for corner in config["corner"]}
        for name in options.corners:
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
        lines, notes, extracted, misses = collect(
            options.runs, config, options.benches, options.corners, printed)
    except CrossingError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the table
    header = ["bench", "row", "limit", *options.corners]
    cells = "every cell on its schematic"
    if extracted:
        cells = f"{', '.join(sorted(extracted))} extracted, every other cell on its schematic"
    title = f"Crossing runs of commit {commit}, {cells}"
    print(title)
    for name in options.corners:
        print(f"  {name}: {describe_corner(corners[name])}")
    print()
    print(plain_table(header, lines))
    print()
    for note in notes:
        print(note)
    print(f"{misses} of {len(options.corners) * len(options.benches)} runs missed a row or failed")

    # Write the same table for the document
    if options.rst:
        rst_header = ["Bench", "Row", "Limit"] + [
            f"{name} ({describe_corner(corners[name])})" for name in options.corners]
        options.rst.write_text(rst_table(title, rst_header, lines))
        progress(f"wrote {options.rst}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
