# Waveform tables and crossings

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or a result that cannot give a trustworthy figure."""


def read_table(path, scale="time"):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Check the header of names
    header_number, names = lines[0]
    if names[0] != scale:
        raise MeasurementError(
            f"{path}: first line must name the columns, starting with '{scale}' "
            f"(wrdata needs 'set wr_vecnames' and 'set wr_singlescale'), found '{names[0]}'")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasurementError(f"{path}: column names repeat: {', '.join(duplicates)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    # Check row lengths before parsing
    width = len(names)
    for number, fields in rows:
        if len(fields) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header names {width} "
                f"(truncated or garbled row)")

    # Parse in bulk, then find the bad field if that fails
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: '{field}' is not a number") from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}:{rows[row][0]}: column '{names[column]}' is {data[row, column]} "
            f"({int(bad.sum())} values are not finite)")

    # Check the scale runs forward
    steps = np.diff(data[:, 0])
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise MeasurementError(f"{path}:{rows[row][0]}: {scale} goes backwards")
    if data[-1, 0] <= data[0, 0]:
        raise MeasurementError(f"{path}: {scale} does not advance")

    return {name: data[:, index].copy() for index, name in enumerate(names)}


def column(table, name, path="table"):
    """Return a column by name, accepting ngspice's v(name) spelling."""
    spellings = [name, f"v({name})"]
    found = [spelling for spelling in spellings if spelling in table]
    if len(found) > 1:
        raise MeasurementError(f"{path}: both '{found[0]}' and '{found[1]}' are present")
    if not found:
        raise MeasurementError(
            f"{path}: no column '{name}' (columns: {', '.join(table)})")
    return table[found[0]]


def interpolate(time, values, at):
    """Linear interpolation of values at the given times, inside the data only."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError(
            f"interpolation at {at.min():.6g} to {at.max():.6g} s is outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(at, time, values)


def crossings(time, values, level, direction):
    """Times where values cross level, rising or falling, by linear interpolation."""
    if direction == "rising":
        before, after = values[:-1] < level, values[1:] >= level
    elif direction == "falling":
        before, after = values[:-1] > level, values[1:] <= level
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")
    index = np.nonzero(before & after)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_over(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform from start to stop."""
    if not stop > start:
        raise MeasurementError(f"empty averaging window {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate((interpolate(time, values, [start]), values[inside],
                             interpolate(time, values, [stop])))
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points))
    return float(area / (stop - start))


def finite(value, name):
    """Return value as a float, or fail when it is not a finite number."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is undecided ({value})")
    return value
