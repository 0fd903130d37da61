#!/usr/bin/env python3
# Datasheet results from a sign-off run

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Import the project's helpers from its root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import command, configuration  # noqa: E402

PROGRAM = "results"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>[1-9][0-9]*)$")
# A row that sets conditions names them after its corner (tt fin=19531250.0)
CONDITION_WHERE = re.compile(r"^(?P<corner>\S+)(?P<conditions>(?: \w+=\S+)*)$")
POWER_LINE = re.compile(r"^\s*power_mw\s*=\s*(?P<value>\S+)\s*$")
POWER_FIGURE = "sample.power_mw"
STRETCH_NOTE = re.compile(r"^stretch row (?P<row>\S+), (?P<status>met|missed)\b")
PENDING_KEY = re.compile(r"^[\w*.-]+(:[\w*./-]+){0,2}$")
ITEM_STATUS = {"pass": "met", "fail": "missed"}
VERDICTS = {
    "PASS": "every check passed",
    "OPEN": "everything that failed is on the pending list",
    "FAIL": "a check failed that is not on the pending list",
}
MODEL_AGREEMENT = "model_agreement"


class ResultError(Exception):
    """An input that cannot give a trustworthy table."""


@dataclass
class Configuration:
    path: Path
    name: str
    corners: list
    rows: list
    netlist: str
    core: bool


@dataclass
class Figures:
    corners: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)


def progress(message):
    command.progress(PROGRAM, message)


def read_text(path, what):
    return configuration.read_text(path, what, ResultError)


def parse_number(text, where):
    return configuration.number(text, where, ResultError)


def fixed(value):
    """Four significant digits at most, without an exponent or trailing zeros."""
    return command.number(value, 4)


def load_config(path, netlist, core):
    progress(f"reading {path}")
    # Includes are taken from the working folder, the project's root when make runs this
    name, merged = configuration.load(path, Path("."), ResultError)
    name = name or Path(path).stem

    # Check the corners and rows
    corners = []
    for corner in merged["corner"]:
        if not isinstance(corner.get("name"), str) or corner["name"] in [entry["name"] for entry in corners]:
            raise ResultError(f"{path}: a corner has no name or a repeated one")
        if not all(key in corner for key in ("process", "vdd", "temp")):
            raise ResultError(f"{path}: corner {corner['name']} lacks its process, vdd or temp")
        corners.append(corner)
    if not corners:
        raise ResultError(f"{path}: no [[corner]]")
    corner_names = [corner["name"] for corner in corners]
    rows, names = [], set()
    for row in merged["spec"]:
        where = f"{path}: row {row.get('name')}"
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise ResultError(f"{where} has no name or no figure")
        if row["name"] in names:
            raise ResultError(f"{where} is given twice")
        names.add(row["name"])
        row = dict(row)
        row["limit"] = configuration.describe_limit(row, where, ResultError)
        row["about"] = " ".join(str(row.get("about", "")).split())
        row["judged"] = row.get("corners", corner_names)
        if not isinstance(row["judged"], list) or not set(row["judged"]) <= set(corner_names):
            raise ResultError(f"{where}: corners {row['judged']!r} are not a list of the configuration's corners")
        samples = row.get("samples")
        if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
            raise ResultError(f"{where}: samples {samples!r} is not a positive whole number")
        rows.append(row)
    if not rows:
        raise ResultError(f"{path}: no [[spec]] row")
    progress(f"{path}: {len(rows)} rows at {', '.join(corner_names)}")
    return Configuration(Path(path), name, corners, rows, netlist, core)


# Sign-off outputs

def read_values(path, config):
    """Figures of values.csv by row, per corner, or per sample for a mismatch row."""
    progress(f"reading {path}")
    lines = read_text(path, "figures of the run").splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_HEADER:
        raise ResultError(f"{path}: header {table[0] if table else 'missing'}, not {VALUES_HEADER}")
    rows = {row["name"]: row for row in config.rows}
    figures = {}
    for line_number, fields in enumerate(table[1:], 2):
        where = f"{path}:{line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise ResultError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in rows:
            raise ResultError(f"{where}: row {name!r} is not in {config.path}")
        row = rows[name]
        if unit != row.get("unit", ""):
            raise ResultError(f"{where}: unit {unit!r}, not {row.get('unit', '')!r} as {config.path} gives")
        if netlist != config.netlist:
            raise ResultError(f"{where}: netlist {netlist!r}, not {config.netlist!r} as a run of "
                              f"{config.path} gives")
        value = parse_number(text, where)
        entry = figures.setdefault(name, Figures())

        # Sort the figure by corner and sample
        sample = SAMPLE_WHERE.match(place)
        conditions = CONDITION_WHERE.match(place)
        if not (sample or conditions):
            raise ResultError(f"{where}: {place!r} is neither a corner nor a corner with conditions")
        corner = sample["corner"] if sample else conditions["corner"]
        named = set() if sample else {part.split("=")[0] for part in conditions["conditions"].split()}
        if named != {key.lower() for key in row.get("at", {})}:
            raise ResultError(f"{where}: {place!r} does not set the conditions of row {name} "
                              f"({', '.join(sorted(row.get('at', {}))) or 'none'})")
        if corner not in row["judged"]:
            raise ResultError(f"{where}: {place!r} is not a corner at which row {name} is judged")
        if bool(sample) != ("samples" in row):
            raise ResultError(f"{where}: {place!r} does not fit row {name}, which "
                              f"{'has' if 'samples' in row else 'has no'} mismatch samples")
        if sample:
            runs = entry.samples.setdefault(corner, {})
            key = int(sample["sample"])
            if key in runs:
                raise ResultError(f"{where}: {place} of row {name} is given twice")
            runs[key] = value
        else:
            if corner in entry.corners:
                raise ResultError(f"{where}: row {name} at {corner} is given twice")
            entry.corners[corner] = value

    # Check that every mismatch run has all its samples
    for name, entry in figures.items():
        count = rows[name].get("samples")
        for corner, runs in entry.samples.items():
            if sorted(runs) != list(range(1, count + 1)):
                raise ResultError(f"{path}: row {name} at {corner} has samples {sorted(runs)}, "
                                  f"not 1 to {count}")
    progress(f"{path}: {len(table) - 1} figures of {len(figures)} rows")
    return figures


def read_report(path, config):
    """Verdict, figures and signoff's status of each row from report.json."""
    progress(f"reading {path}")
    try:
        report = json.loads(read_text(path, "sign-off report"))
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ResultError(f"{path}: not a report")
    if report.get("name") != config.name:
        raise ResultError(f"{path}: report of {report.get('name')!r}, not of {config.name!r}")
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise ResultError(f"{path}: verdict {verdict!r} is not one of a whole run ({', '.join(VERDICTS)})")
    if report.get("not_run"):
        raise ResultError(f"{path}: checks {report['not_run']} were not run, so this is not a whole run")

    # Read signoff's status of each row
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ResultError(f"{path}: no spec check with items")
    statuses = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or item.get("status") not in ITEM_STATUS:
            raise ResultError(f"{path}: spec item {item!r} has no status that the table knows")
        statuses[item.get("name")] = ITEM_STATUS[item["status"]]
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(str(note))
        if match:
            statuses[match["row"]] = match["status"]
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ResultError(f"{path}: no figures")
    progress(f"{path}: SIGNOFF {verdict}")
    return verdict, statuses, figures


def report_figure(figures, key, path):
    if key not in figures:
        raise ResultError(f"{path}: no figure {key}")
    return parse_number(figures[key], f"{path}: figure {key}")


def read_pending(path):
    """Reasons of the pending list by key, in file order."""
    progress(f"reading {path}")
    entries = {}
    for line_number, line in enumerate(read_text(path, "pending list").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or not PENDING_KEY.match(parts[0]):
            raise ResultError(f"{path}:{line_number}: not 'KEY  reason': {line!r}")
        if parts[0] in entries:
            raise ResultError(f"{path}:{line_number}: key {parts[0]} is given twice")
        entries[parts[0]] = parts[1]
    progress(f"{path}: {len(entries)} entries")
    return entries


def pending_reason(entries, config, row):
    """Reason of the pending entry that covers a row, or None."""
    for key, reason in entries.items():
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config.name, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def read_power(folder, corners):
    """Power that the sample bench printed at each corner, from its run.log."""
    progress(f"reading the power logs under {folder}")
    power = {}
    for corner in corners:
        log = Path(folder) / corner / "run.log"
        found = [match["value"] for match in map(POWER_LINE.match, read_text(log, "sample bench log").splitlines())
                 if match]
        if len(found) != 1:
            raise ResultError(f"{log}: {len(found)} lines 'power_mw = X', one needed")
        power[corner] = parse_number(found[0], f"{log}: power_mw")
        progress(f"{corner}: {fixed(power[corner])} mW")
    return power


# Table cells

def margin(row, value):
    """Distance of a figure inside its limits, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - float(row["min"]))
    if "max" in row:
        distances.append(float(row["max"]) - value)
    return min(distances)


def sample_cell(row, runs):
    worst = min(sorted(runs), key=lambda sample: margin(row, runs[sample]))
    values = list(runs.values())
    return (f"worst {fixed(runs[worst])} (sample {worst} of {len(runs)}), "
            f"range {fixed(min(values))} to {fixed(max(values))}")


def corner_cells(row, entry, corners):
    cells, missing = [], []
    for corner in corners:
        if corner not in row["judged"]:
            cells.append("")
        elif entry and corner in entry.samples:
            cells.append(sample_cell(row, entry.samples[corner]))
        elif entry and corner in entry.corners:
            cells.append(fixed(entry.corners[corner]))
        else:
            cells.append("not measured")
            missing.append(corner)
    return cells, missing


def source(config, row):
    if config.core:
        return "extracted core"
    if row["name"] == MODEL_AGREEMENT:
        return "model against transistors"
    if row["figure"].startswith("model."):
        return "model"
    return "transistors, core extracted"


def status(config, row, entry, missing, statuses, pending):
    """Status paragraphs of a row; a check that did not run must be pending."""
    reason = pending_reason(pending, config, row["name"])
    where = f"{config.path}: row {row['name']}"
    if missing:
        if reason is None:
            raise ResultError(f"{where} has no value at {', '.join(missing)} and no pending entry")
        if not entry:
            return ["not measured", reason]
    if row["name"] not in statuses:
        raise ResultError(f"{where}: the report gives no status")
    verdict = statuses[row["name"]]
    if row.get("stretch"):
        return [f"{verdict}, stretch (gates nothing)"]
    if verdict == "missed" and reason is not None:
        return ["missed and pending", reason]
    if reason is not None:
        progress(f"note: {where} is met but still stands in the pending list")
    return [verdict]


# Text

def escape(text):
    """Text that reStructuredText shows as it is."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    if re.match(r"^([-+*]|\d+[.)]|[#a-zA-Z][.)]|\(\w+\))(\s|$)", text):
        text = "\\" + text
    return text


def list_table(title, header, lines, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [header] + lines:
        for column, cell in enumerate(line):
            paragraphs = cell if isinstance(cell, list) else [cell]
            bullet = "   * - " if column == 0 else "     - "
            text.append((bullet + paragraphs[0]).rstrip())
            for paragraph in paragraphs[1:]:
                text += ["", "       " + paragraph]
    return text


def render(options, configs, tables, power, power_rows, core_figures, verdicts):
    corner_names = [corner["name"] for corner in configs[0].corners]
    text = [
        ".. Generated by scripts/results.py (make results) from one whole sign-off run.",
        "   Do not edit it by hand. Run make results again instead.",
        "",
        f"Every figure below comes from {escape(options.run)}.",
        "",
    ]

    # Write the table of rows
    header = ["Row", "Measures", "Limit", *corner_names, "Source", "Status"]
    lines = []
    for config, rows in zip(configs, tables):
        for row, cells, state in rows:
            name = f"``{row['name']}``"
            lines.append([name, escape(row["about"]), escape(row["limit"]), *cells,
                          source(config, row), [escape(paragraph) for paragraph in state]])
    text += list_table("Rows of the specification and of the project", header, lines,
                       [12, 26, 10] + [8] * len(corner_names) + [10, 18])
    text += [
        "",
        "A corner is left blank where its row is not judged there. A mismatch row gives its worst "
        "sample and the range over all samples. The source \"transistors, core extracted\" means that "
        f"``signoff run {configs[0].path}`` simulated the whole macro with ``tha_core`` extracted and "
        "every other block on its schematic. A model row comes from the real-number model, and "
        f"``{MODEL_AGREEMENT}`` compares the model's figure with that of the transistors. The rows of "
        f"``signoff run {configs[1].path}`` sign off the drawn core on its own. A pending row stands in "
        "the pending list with the reason given beside it.",
        "",
    ]

    # Write the power at each corner
    lines = []
    for corner in configs[0].corners:
        lines.append([corner["name"], str(corner["process"]), f"{corner['vdd']} V", f"{corner['temp']} C",
                      f"{fixed(power[corner['name']])} mW"])
    text += list_table("Power at each corner", ["Corner", "Process", "Supply", "Temperature", "Power"], lines)
    text.append("")
    sentence = "The sample bench prints the power at every corner."
    for row in power_rows:
        sentence += (f" The row ``{row['name']}`` holds it to {escape(row['limit'])} at "
                     f"{', '.join(row['judged'])}.")
    text += [sentence, ""]

    # Write the core's figures and both verdicts
    area, wiring = core_figures
    lines = [["area (``tha_core.area_um2``)", f"{area:.1f} um2"],
             ["extracted wiring capacitance (``tha_core.wiring_fF``)", f"{wiring:.1f} fF"]]
    text += list_table(f"Drawn core, from ``signoff run {configs[1].path}``", ["Figure", "Value"], lines)
    text.append("")
    lines = [[f"``signoff run {config.path}``", f"``SIGNOFF {verdict}``", VERDICTS[verdict]]
             for config, verdict in zip(configs, verdicts)]
    text += list_table("Verdicts", ["Command", "Last line", "Meaning"], lines)
    return "\n".join(text) + "\n"


def parser():
    parser = argparse.ArgumentParser(prog="scripts/results.py", description="Results table of the datasheet")
    parser.add_argument("--run", required=True, help="the run that made the figures, as a phrase")
    parser.add_argument("--config", type=Path, default=Path("signoff/tha.toml"))
    parser.add_argument("--core-config", type=Path, default=Path("signoff/tha_core.toml"))
    parser.add_argument("--values", type=Path, default=Path("build/signoff/tha/spec/values.csv"))
    parser.add_argument("--core-values", type=Path, default=Path("build/signoff/tha_core/spec/values.csv"))
    parser.add_argument("--report", type=Path, default=Path("build/signoff/tha/report.json"))
    parser.add_argument("--core-report", type=Path, default=Path("build/signoff/tha_core/report.json"))
    parser.add_argument("--sample-runs", type=Path, default=Path("build/signoff/tha/spec/sample"),
                        help="folder of the sample bench's CORNER/run.log")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--output", type=Path, default=Path("doc/results.rst"))
    return parser


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        if not options.run.strip() or "\n" in options.run:
            raise ResultError("--run must name the run in one line")

        # Read both configurations and the pending list
        configs = [load_config(options.config, "schematic", False),
                   load_config(options.core_config, "layout", True)]
        corner_names = [corner["name"] for corner in configs[0].corners]
        if [corner["name"] for corner in configs[1].corners] != corner_names:
            raise ResultError(f"{options.core_config} and {options.config} have different corners")
        pending = read_pending(options.pending)

        # Read the run of each configuration
        reports, tables, figures = [], [], []
        for config, values, report in zip(configs, (options.values, options.core_values),
                                          (options.report, options.core_report)):
            figures.append(read_values(values, config))
            reports.append(read_report(report, config))
            rows = []
            for row in config.rows:
                entry = figures[-1].get(row["name"])
                cells, missing = corner_cells(row, entry, corner_names)
                rows.append((row, cells, status(config, row, entry, missing, reports[-1][1], pending)))
            tables.append(rows)

        # Read the power logs and check them against the power row
        power = read_power(options.sample_runs, corner_names)
        power_rows = [row for row in configs[0].rows if row["figure"] == POWER_FIGURE]
        for row in power_rows:
            entry = figures[0].get(row["name"], Figures())
            for corner, value in entry.corners.items():
                if not math.isclose(value, power[corner], rel_tol=1e-6):
                    raise ResultError(f"{options.sample_runs / corner / 'run.log'}: power {power[corner]:g} mW, "
                                      f"but row {row['name']} at {corner} is {value:g} mW, so the log is "
                                      "from another run")

        # Read the core's figures
        core_figures = [report_figure(reports[1][2], key, options.core_report)
                        for key in ("tha_core.area_um2", "tha_core.wiring_fF")]

        text = render(options, configs, tables, power, power_rows, core_figures,
                      [report[0] for report in reports])
    except ResultError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr, flush=True)
        print(f"{PROGRAM}: {options.output} not written", file=sys.stderr, flush=True)
        return 1

    # Write the file whole, so that a failure leaves no part of it
    options.output.parent.mkdir(parents=True, exist_ok=True)
    partial = options.output.with_name(options.output.name + ".part")
    partial.write_text(text)
    os.replace(partial, options.output)
    progress(f"wrote {options.output}, {sum(len(rows) for rows in tables)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
