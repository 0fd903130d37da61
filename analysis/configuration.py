# Sign-off configurations and run files

import math
import shlex
import tomllib
from pathlib import Path

from analysis.waveform import MeasurementError

SECTIONS = ("corner", "bench", "spec")


def read_text(path, what=None, error=MeasurementError):
    """Text of a file, or error naming the file and what it should hold."""
    path = Path(path)
    label = f" ({what})" if what else ""
    if not path.is_file():
        raise error(f"{path}: no such file{label}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as message:
        raise error(f"{path}: cannot be read ({message})") from None


def number(text, where, error=MeasurementError):
    """A finite float from text, or error naming where the text came from."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text} is not finite")
    return value


def load(path, root, error=MeasurementError, seen=None):
    """Name and the corners, benches and rows of a configuration, those of its includes first.

    Includes are taken from root, the project's root, as signoff takes them.
    """
    seen = set() if seen is None else seen
    merged = {section: [] for section in SECTIONS}
    path = Path(path)
    if path.resolve() in seen:
        return None, merged
    seen.add(path.resolve())
    try:
        data = tomllib.loads(read_text(path, "sign-off configuration", error))
    except tomllib.TOMLDecodeError as message:
        raise error(f"{path}: not TOML ({message})") from None

    # Follow includes
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise error(f"{path}: include is neither a path nor a list of paths")
    for name in includes:
        for section, entries in load(Path(root) / name, root, error, seen)[1].items():
            merged[section] += entries
    for section in merged:
        entries = data.get(section, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise error(f"{path}: [[{section}]] is not a list of tables")
        merged[section] += entries
    return data.get("name"), merged


def describe_limit(row, where, error=MeasurementError):
    """A row's bounds in words, with its unit."""
    unit = row.get("unit", "")
    low = number(row["min"], f"{where}, min", error) if "min" in row else None
    high = number(row["max"], f"{where}, max", error) if "max" in row else None
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    raise error(f"{where} has no min or max")


def bench_options(merged, name, module, error=MeasurementError):
    """Options of a bench's post line, parsed by the measurement's own parser.

    A post line may run several measurements joined by '&&'; the one of this module is parsed.
    """
    benches = [bench for bench in merged["bench"] if bench.get("name") == name]
    if len(benches) != 1 or "post" not in benches[0]:
        raise error(f"the configuration has no single bench '{name}' with a post line")
    words = shlex.split(benches[0]["post"])
    commands, current = [], []
    for word in words + ["&&"]:
        if word == "&&":
            commands.append(current)
            current = []
        else:
            current.append(word)
    expected = ["python3", "-m", module.PROGRAM]
    found = [command for command in commands if command[:3] == expected]
    if len(found) != 1:
        raise error(f"the {name} bench's post line does not run '{' '.join(expected)}' exactly once")
    try:
        return module.parser().parse_args(found[0][3:])
    except SystemExit:
        raise error(f"the {name} bench's post line cannot be parsed: {benches[0]['post']}") from None
