#!/usr/bin/env python3
# Crossing map runs

import argparse
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Import the project's helpers from its root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import configuration  # noqa: E402

PROGRAM = "crossing_runs"
LOCK = threading.Lock()


class RunError(Exception):
    pass


def progress(message):
    with LOCK:
        print(f"{PROGRAM}: {message}", flush=True)


def own_corners(path):
    """Names of the corners that the configuration itself defines, in its order."""
    try:
        data = tomllib.loads(configuration.read_text(path, "sign-off configuration", RunError))
    except tomllib.TOMLDecodeError as message:
        raise RunError(f"{path}: not TOML ({message})") from None
    return [corner["name"] for corner in data.get("corner", [])]


def commit():
    result = subprocess.run(["git", "describe", "--always", "--abbrev=12", "--dirty"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run_one(config, runs, point, bench, at=()):
    """Run one bench at one point into its own folder and keep its records; return its seconds."""
    record = runs / point / bench
    out = record / "signoff"
    record.mkdir(parents=True)
    command = ["signoff", "sim", str(config), bench, "--corner", point, "--samples", "0", "-j", "1",
               "--out", str(out)]
    for setting in at:
        command += ["--at", setting]

    # Simulate, keeping the output and exit status
    start = time.monotonic()
    with open(record / "output.txt", "w") as output:
        try:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            output.write(f"{PROGRAM}: cannot start signoff: {error}\n")
            status = 127
    seconds = time.monotonic() - start
    (record / "status").write_text(f"{status}\n")
    (record / "seconds").write_text(f"{seconds:.1f}\n")

    # Copy the figures and logs beside the status
    # A run with conditions set has one folder of its own, named by signoff after them.
    folder = out / "spec" / bench / point
    if at and (out / "spec" / bench).is_dir():
        folders = [path for path in (out / "spec" / bench).iterdir() if path.is_dir()]
        folder = folders[0] if len(folders) == 1 else folder
    for source in (out / "spec" / "values.csv", folder / "run.log", folder / "post.log"):
        if source.is_file():
            shutil.copy(source, record / source.name)
    if (out / "netlists").is_dir():
        names = sorted(path.name for path in (out / "netlists").iterdir())
        (record / "netlists").write_text("".join(f"{name}\n" for name in names))
    return status, seconds


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="scripts/crossing_runs.py", description="Run the crossing map")
    parser.add_argument("config", type=Path)
    parser.add_argument("runs", type=Path, help="folder for the POINT/BENCH records, emptied first")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root for includes")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--points", nargs="*", default=[], help="these points only (default: every corner of the file)")
    parser.add_argument("--jobs", type=int, required=True, help="simulations at once")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="set a deck parameter in every run, as signoff sim --at does")
    options = parser.parse_args(arguments)

    try:
        # Check the points, benches and worker count
        if options.jobs < 1:
            raise RunError(f"--jobs must be at least 1, not {options.jobs}")
        for setting in options.at:
            name, equals, value = setting.partition("=")
            if not (equals and name and value):
                raise RunError(f"--at takes NAME=VALUE, not {setting!r}")
        merged = configuration.load(options.config, options.root, RunError)[1]
        corners = {corner.get("name") for corner in merged["corner"]}
        points = options.points or own_corners(options.config)
        if not points:
            raise RunError(f"{options.config} defines no corner")
        for point in points:
            if point not in corners:
                raise RunError(f"point {point} is not a corner of {options.config}")
        benches = {bench.get("name") for bench in merged["bench"]}
        for bench in options.benches:
            if bench not in benches:
                raise RunError(f"bench {bench} is not in {options.config}")

        # Empty the record folder and name the commit
        if options.runs.exists():
            shutil.rmtree(options.runs)
        options.runs.mkdir(parents=True)
        (options.runs / "commit").write_text(commit() + "\n")
        if options.at:
            (options.runs / "conditions").write_text("".join(f"{setting}\n" for setting in options.at))
    except RunError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Run every bench at every point, a fixed number at once
    jobs = [(point, bench) for point in points for bench in options.benches]
    conditions = f" with {', '.join(options.at)}" if options.at else ""
    progress(f"{len(jobs)} runs of {len(options.benches)} benches at {len(points)} points{conditions}, {options.jobs} at once")
    start = time.monotonic()

    def task(index, point, bench):
        progress(f"start {bench} at {point} ({index} of {len(jobs)})")
        status, seconds = run_one(options.config, options.runs, point, bench, options.at)
        progress(f"done {bench} at {point}, exit {status}, {seconds:.0f} s")
        return seconds

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(task, index, point, bench) for index, (point, bench) in enumerate(jobs, 1)]
        total = sum(future.result() for future in futures)

    # Report the time
    wall = time.monotonic() - start
    progress(f"{len(jobs)} runs took {wall / 60:.1f} minutes of wall time and {total / 60:.1f} minutes of run time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
