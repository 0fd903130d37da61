#!/usr/bin/env python3
# Bench analysis times of a sign-off run

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tha/spec")
    if not folder.is_dir():
        sys.exit(f"bench_times: no run folder {folder}")

    # Sum the analysis times of every run of each bench, and of each deck a command bench ran
    times = {}
    logs = sorted(folder.glob("*/*/run.log")) + sorted(folder.glob("*/*/*/run.log"))
    for log in logs:
        bench = log.relative_to(folder).parts[0]
        found = PATTERN.findall(log.read_text(errors="replace"))
        if not found:
            sys.exit(f"bench_times: {log} has no analysis time")
        entry = times.setdefault(bench, {"runs": 0, "seconds": 0.0, "longest": 0.0})
        entry["runs"] += 1
        entry["seconds"] += float(found[-1])
        entry["longest"] = max(entry["longest"], float(found[-1]))
    if not times:
        sys.exit(f"bench_times: no run.log under {folder}")

    # Print a table in minutes
    print("| bench | runs | CPU minutes in all | longest run, minutes |")
    print("|---|---|---|---|")
    for bench, entry in sorted(times.items()):
        print(f"| {bench} | {entry['runs']} | {entry['seconds'] / 60:.1f} | {entry['longest'] / 60:.2f} |")
    total = sum(entry["seconds"] for entry in times.values())
    print(f"| all | {sum(entry['runs'] for entry in times.values())} | {total / 60:.1f} | |")


if __name__ == "__main__":
    main()
