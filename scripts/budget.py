#!/usr/bin/env python3
# Distortion budget table

import argparse
import re
import sys
from pathlib import Path

# Import the project's helpers from its root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import command, configuration  # noqa: E402

PROGRAM = "budget"
BENCHES = ("sfdr", "track")
FIGURE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")
TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")
TONE_TOLERANCE = 1e-4

# Rows of each tone: label, bench, HD3 figure, phase figure (None for a level without a phase)
ROWS = [
    ("track, HD3 at the held node", "track", "held_hd3_db", "held_hd3_deg"),
    ("track, HD3 at the output", "track", "output_hd3_db", "output_hd3_deg"),
    ("sampled, held node at the follow edge (a)", "sfdr", "edge_hd3_db", "edge_hd3_deg"),
    ("sampled, hold step (b)", "sfdr", "step_hd3_db", "step_hd3_deg"),
    ("sampled, held node at the end of hold (a + b)", "sfdr", "hold_end_hd3_db", "hold_end_hd3_deg"),
    ("sampled, output-follower term (e)", "sfdr", "follower_hd3_db", "follower_hd3_deg"),
    ("sampled, output (a + b + e)", "sfdr", "output_hd3_db", "output_hd3_deg"),
    ("worst-case sum of the magnitudes of a, b and e, dBc", "sfdr", "worst_sum_db", None),
    ("sampled sfdr, dB", "sfdr", "sfdr_db", None),
]


class BudgetError(Exception):
    pass


def progress(message):
    command.progress(PROGRAM, message)


def read_text(path):
    return configuration.read_text(path, error=BudgetError)


def read_figures(path):
    """Figures of a post script's log, 'name = number' lines; a name printed twice is an error."""
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        if match["name"] in figures:
            raise BudgetError(f"{path}:{line_number}: {match['name']} is printed twice")
        figures[match["name"]] = configuration.number(match["value"], f"{path}:{line_number}", BudgetError)
    return figures


def analysis_time(path):
    """CPU seconds of the simulation in a run log, or None where it has none."""
    if not path.is_file():
        return None
    found = TIME.findall(read_text(path))
    return configuration.number(found[-1], str(path), BudgetError) if found else None


def tone_of(figures, tones, path):
    """Which of the tones, in Hz, a run's printed tone_mhz names."""
    if "tone_mhz" not in figures:
        raise BudgetError(f"{path}: no tone_mhz was printed, so the run's tone is unknown")
    for tone in tones:
        if abs(figures["tone_mhz"] * 1e6 / tone - 1) <= TONE_TOLERANCE:
            return tone
    raise BudgetError(f"{path}: tone of {figures['tone_mhz']} MHz is none of the budget's tones")


def read_extracted(path):
    """Cells that a run simulated as extracted, from the names of its netlist files."""
    extracted = set()
    for name in read_text(path).split():
        if not name.endswith(".spice"):
            raise BudgetError(f"{path}: '{name}' is not a netlist file")
        if not name.endswith(".schematic.spice"):
            extracted.add(name.removesuffix(".spice"))
    return frozenset(extracted)


def explained(output, binding):
    """Whether a failed signoff sim reports a missed binding row, which accounts for its exit status."""
    for line in output.splitlines():
        name, comma, verdict = line.removeprefix("row ").partition(", ")
        if line.startswith("row ") and comma and name in binding and verdict.startswith("missed"):
            return True
    return False


def collect(folders, corners, tones, binding):
    """Figures by (bench, corner, tone), analysis times, the commit, the extracted cells and the failures."""
    figures, times, failures, commits, extracted = {}, {}, [], set(), set()
    for folder in folders:
        if not folder.is_dir():
            raise BudgetError(f"run folder {folder} does not exist")
        commit = read_text(folder / "commit").strip()
        if not COMMIT.match(commit):
            raise BudgetError(f"{folder / 'commit'}: '{commit}' is not a commit")
        commits.add(commit)
        for corner in corners:
            for bench in BENCHES:
                record = folder / corner / bench
                if not record.is_dir():
                    continue
                progress(f"reading {record}")

                # Check the run's exit status and what it simulated
                status_text = read_text(record / "status").strip()
                if not status_text.isdigit():
                    raise BudgetError(f"{record / 'status'}: exit status '{status_text}' is not a number")
                if int(status_text) != 0 and not explained(read_text(record / "output.txt"), binding):
                    failures.append(f"{corner} {bench} in {folder}: signoff exit {status_text} with no missed row")
                if (record / "netlists").is_file():
                    extracted.add(read_extracted(record / "netlists"))
                else:
                    failures.append(f"{corner} {bench} in {folder}: no list of simulated netlists")

                # Read each tone's printed figures
                for log in sorted((record / "signoff" / "spec" / bench).glob("*/post.log")):
                    printed = read_figures(log)
                    if "tone_mhz" not in printed:
                        failures.append(f"{log}: no tone_mhz printed (the post script failed)")
                        continue
                    key = (bench, corner, tone_of(printed, tones, log))
                    if key in figures:
                        raise BudgetError(f"{log}: a second run of {bench} at {corner} at the same tone")
                    figures[key] = printed
                    times[key] = analysis_time(log.parent / "run.log")
    if len(commits) != 1:
        raise BudgetError(f"the run folders are of different commits: {', '.join(sorted(commits))}")
    if len(extracted) > 1:
        raise BudgetError("the runs simulated different netlists: "
                          + "; ".join(", ".join(sorted(cells)) or "none extracted" for cells in extracted))
    return figures, times, failures, commits.pop(), next(iter(extracted), None)


def megahertz(tone):
    return f"{tone / 1e6:.2f}"


def cell_text(printed, level, phase):
    """Level, with its phase where it has one, or 'no figure'."""
    if printed is None or level not in printed or (phase and phase not in printed):
        return "no figure"
    if phase is None:
        return f"{printed[level]:.2f}"
    return f"{printed[level]:.1f} at {printed[phase]:.0f}°"


def table(figures, corners, tones):
    """Header and one line a row of each tone, and the cells that have no figure."""
    lines, missing = [["Term", *corners]], []
    for tone in tones:
        for label, bench, level, phase in ROWS:
            line = [f"{label}, {megahertz(tone)} MHz"]
            for corner in corners:
                text = cell_text(figures.get((bench, corner, tone)), level, phase)
                line.append(text)
                if text == "no figure":
                    missing.append(f"{corner}: {label}, {megahertz(tone)} MHz")
            lines.append(line)
    return lines, missing


def plain_table(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)


def rst_table(title, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="scripts/budget.py", description="Table of the distortion budget")
    parser.add_argument("runs", type=Path, nargs="+", help="folders of POINT/BENCH run records")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=Path("."), help="project root for includes")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--tones", nargs="+", type=float, required=True, help="input tones in Hz")
    parser.add_argument("--rst", type=Path, help="also write the table as reStructuredText")
    options = parser.parse_args(arguments)

    try:
        # Check the corners and tones
        merged = configuration.load(options.config, options.root, BudgetError)[1]
        known = {corner.get("name") for corner in merged["corner"]}
        for corner in options.corners:
            if corner not in known:
                raise BudgetError(f"corner {corner} is not in {options.config}")
        for tone in options.tones:
            if not tone > 0:
                raise BudgetError(f"tone {tone} Hz is not a positive frequency")

        # Gather every run
        binding = {row.get("name") for row in merged["spec"] if not row.get("stretch")}
        figures, times, failures, commit, extracted = collect(options.runs, options.corners, options.tones, binding)
    except BudgetError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr, flush=True)
        return 1
    lines, missing = table(figures, options.corners, options.tones)

    # Print the table, then what is missing and the analysis times
    cells = "every cell on its schematic"
    if extracted:
        cells = f"{', '.join(sorted(extracted))} extracted, every other cell on its schematic"
    elif extracted is None:
        cells = "netlists not known"
    title = f"Distortion budget of commit {commit}, {cells}"
    print(title)
    print("HD3 in dBc at its phase against the fundamental, phi3 - 3 phi1 in degrees")
    print(plain_table(lines))
    print()
    print("Missing figures and failed runs")
    for problem in missing + failures or ["none"]:
        print(f"  {problem}")
    print()
    print("Analysis time of each run, CPU seconds")
    for (bench, corner, tone), seconds in sorted(times.items()):
        print(f"  {bench} at {corner}, {megahertz(tone)} MHz: {'not logged' if seconds is None else f'{seconds:.1f}'}")

    # Write the same table for the document
    if options.rst:
        sources = " and ".join(str(folder) for folder in options.runs)
        text = [f".. Generated by scripts/budget.py from the run records in {sources}; do not edit.",
                "", f"{title}. Each HD3 is in dBc at its phase against the fundamental "
                "(phi3 - 3 phi1, in degrees).", "",
                rst_table("Distortion terms at each corner", lines)]
        if missing or failures:
            text += ["The budget is incomplete:", ""] + [f"* {problem}" for problem in missing + failures] + [""]
        options.rst.parent.mkdir(parents=True, exist_ok=True)
        options.rst.write_text("\n".join(text))
        progress(f"wrote {options.rst}")
    return 1 if missing or failures else 0


if __name__ == "__main__":
    sys.exit(main())
