# Post-script plumbing

import argparse
import math
import numbers
import os
import sys
from pathlib import Path

from analysis.waveform import MeasurementError


def parser(program, description):
    arguments = argparse.ArgumentParser(prog=f"python3 -m {program}", description=description)
    arguments.add_argument("--dir", help="run folder holding the waveform (default: $SIGNOFF_DIR)")
    arguments.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    return arguments


def run_folder(options):
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def supply(options):
    if options.vdd is not None:
        vdd, source = options.vdd, "--vdd"
    else:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasurementError("no supply: give --vdd or set SIGNOFF_VDD")
        try:
            vdd, source = float(text), "SIGNOFF_VDD"
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"{source} must be a positive supply in V, not {vdd}")
    return vdd


def run_parameter(name):
    """Value of a deck parameter that the run sets, from $SIGNOFF_<NAME>, or None where it sets none."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{variable} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{variable} is not finite: {text!r}")
    return value


def progress(program, message):
    print(f"{program}: {message}", file=sys.stderr, flush=True)


def number(value, digits=6, strip=True):
    """Fixed-point text with the given significant digits, so no figure is printed with an exponent."""
    if value == 0:
        return "0"
    decimals = min(max(0, digits - 1 - math.floor(math.log10(abs(value)))), 15)
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if strip and "." in text else text


def report(figures):
    """Print every figure as 'name = number' once all of them are known and finite."""
    for name, value in figures.items():
        if not (isinstance(value, numbers.Real) and math.isfinite(value)):
            raise MeasurementError(f"{name} is undecided ({value})")
    for name, value in figures.items():
        print(f"{name} = {number(float(value))}", flush=True)


def run(program, body):
    """Run body, turning a measurement failure into a message and exit status 1."""
    try:
        body()
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
