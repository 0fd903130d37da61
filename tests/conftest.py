# Shared test fixtures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Import the package from the project and the generator from its folder
for folder in (ROOT, CASES):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import make_cases  # noqa: E402


def without(name):
    """Case edit that drops a column."""
    def edit(columns):
        del columns[name]
    return edit


def with_nan(name):
    """Case edit that puts a NaN in the middle of a column."""
    def edit(columns):
        columns[name][len(columns[name]) // 2] = np.nan
    return edit


def parse_figures(text):
    """Figures of 'name = number' lines; any other stdout line is an error."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stdout line is not a figure: {line!r}"
        figures[name] = float(value)
    return figures


@pytest.fixture
def post(monkeypatch):
    """Run a post script as signoff does, from the project root, and return its result."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_NETLIST", "SIGNOFF_FIN"):
        monkeypatch.delenv(name, raising=False)

    def run(module, *arguments, environment=None):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env.update(environment or {})
        return subprocess.run(
            [sys.executable, "-m", f"analysis.{module}", *map(str, arguments)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture
def case_folder(tmp_path):
    """Write a synthetic case into a fresh run folder, after an optional edit of its columns."""

    def write(name, columns=None, edit=None, **parameters):
        columns = columns if columns is not None else make_cases.CASES[name](**parameters)
        if edit:
            edit(columns)
        make_cases.write_table(tmp_path / name, columns)
        return tmp_path

    return write


@pytest.fixture
def measure(capsys, monkeypatch):
    """Run a post script's main in this process and return its exit status, figures and errors."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_NETLIST", "SIGNOFF_FIN"):
        monkeypatch.delenv(name, raising=False)

    def run(module, *arguments):
        main = __import__(f"analysis.{module}", fromlist=["main"]).main
        try:
            main([str(argument) for argument in arguments])
            status = 0
        except SystemExit as exit:
            status = exit.code
        output = capsys.readouterr()
        figures = parse_figures(output.out) if status == 0 else None
        if status != 0:
            assert output.out == "", "a failed run must print no figure"
        return status, figures, output.err

    return run
