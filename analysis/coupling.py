# Dummy-to-held coupling in the extracted core

import argparse
import os
import re
import sys
from pathlib import Path

from analysis import command, netlist
from analysis.waveform import MeasurementError

PROGRAM = "analysis.coupling"
CELL = "tha_core"
DUMMIES = ("dummy_p", "dummy_n")
HELDS = ("held_p", "held_n")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


def farads(text):
    """A SPICE capacitance with or without a scale suffix, or None if garbled."""
    match = VALUE.match(text.strip())
    if not match:
        return None
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def net(node):
    """A node's net: lower case, with a wire piece suffix (NET__3) dropped."""
    return node.lower().split("__")[0]


def couplings(text):
    """Coupling in F between each dummy node and each held node inside the core's subcircuit."""
    ports, elements = netlist.subcircuit(text, CELL)
    missing = [name for name in DUMMIES + HELDS if name not in ports]
    if missing:
        raise MeasurementError(f"{CELL} has no port {', '.join(missing)}")
    found = {(dummy, held): 0.0 for dummy in DUMMIES for held in HELDS}
    capacitors = 0
    for number, words in elements:
        if words[0][0] != "c":
            continue
        if len(words) < 4:
            raise MeasurementError(f"line {number}: capacitor without two nodes and a value: {' '.join(words)!r}")
        value = farads(words[3].split("=")[-1])
        if value is None or value < 0:
            raise MeasurementError(f"line {number}: '{words[3]}' is not a capacitance")
        capacitors += 1
        ends = {net(words[1]), net(words[2])}
        for pair in found:
            if ends == set(pair):
                found[pair] += value
    if capacitors == 0:
        raise MeasurementError(f"{CELL} holds no capacitor, so it was extracted without capacitance")
    return found, capacitors


def measure(options):
    path = Path(options.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    if not str(path) or not path.is_file():
        raise MeasurementError(f"{path or 'no netlist given'}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    # Sum the coupling capacitors of each pair
    found, capacitors = couplings(text)
    command.progress(PROGRAM, f"read {capacitors} capacitors of {CELL} from {path}")
    figures = {f"{dummy}_{held}_ff": value * 1e15 for (dummy, held), value in found.items()}
    figures["coupling_ff"] = max(figures.values())
    command.report(figures)

    # Hold the worst pair to a limit when asked
    if options.limit is not None and figures["coupling_ff"] > options.limit:
        raise MeasurementError(f"worst dummy-to-held coupling {figures['coupling_ff']:.3g} fF is above {options.limit:g} fF")


def main(argv=None):
    arguments = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}", description="Dummy-to-held coupling in an extracted core netlist.")
    arguments.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    arguments.add_argument("--limit", type=float, help="fail above this coupling in fF")
    options = arguments.parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    sys.exit(main())
