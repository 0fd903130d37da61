# Noise budget from .noise totals

import math
import os
import re
from pathlib import Path

from analysis import command, netlist, noise
from analysis.waveform import MeasurementError

PROGRAM = "analysis.noise_budget"

# Instance paths inside the macro and the budget line each one falls in
GROUPS = [
    ("tails", r"\.xinput\.xtail_"),
    ("bleeds", r"\.xinput\.xbleed_"),
    ("pair", r"\.xinput\.xpair_"),
    ("degeneration", r"\.xinput\.xdeg_"),
    ("loads", r"\.xinput\.xload_"),
    ("cascodes", None),
    ("sinks", r"\.xsink\.x(sink|follow_sw|pull_sw)_"),
    ("followers", None),
    ("shifters", r"\.xoutput\.xshift_"),
    ("shifter_sources", r"\.xoutput\.xsource_"),
    ("source_resistors", r"^onoise_total_rsource_"),
]

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")

# The core's devices are told apart by their nets, because its extraction renumbers them
CORE = "tha_core"
CORE_PATH = ".xdut.xcore."
CORE_GATES = {"track": "cascodes", "hold": "cascodes", "equalize": "cascodes", "load_p": "followers", "load_n": "followers"}
HOLD_MODEL = "sky130_fd_pr__cap_mim_m3_1"
HOLD_NODE = "held_p"


def read_totals(path):
    """{name: V rms} of every onoise_total line that ngspice printed."""
    if not path.is_file():
        raise MeasurementError(f"missing noise totals {path}")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {match[2]!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{path}:{number}: noise must be finite and not negative, not {value}")
        totals[match[1]] = value
    if "onoise_total" not in totals:
        raise MeasurementError(f"{path} has no onoise_total line")
    return totals


def device_totals(totals):
    """The per-device lines, leaving out the whole total and each device's own parts (.id, _thermal)."""
    names = sorted(name for name in totals if name != "onoise_total")
    devices = {}
    for name in names:
        parent = any(name != other and (name.startswith(other + ".") or name.startswith(other + "_"))
                     for other in names)
        if not parent:
            devices[name] = totals[name]
    return devices


def read_netlist(path):
    """The core's element lines, as words, from the simulated netlist."""
    if not path.is_file():
        raise MeasurementError(f"missing netlist {path}")
    _, elements = netlist.subcircuit(path.read_text(errors="replace"), CORE)
    return [words for _, words in elements]


def core_groups(elements):
    """{instance: budget line} of the core's transistors, from the net on each gate."""
    groups = {}
    for words in elements:
        nodes, model = netlist.instance(words)
        if words[0][0] in "xm" and "fet" in model and len(nodes) == 4 and nodes[1] in CORE_GATES:
            groups[words[0]] = CORE_GATES[nodes[1]]
    return groups


def read_capacitors(path):
    """[(device, F)] from ngspice's 'show c : capacitance' tables."""
    if not path.is_file():
        raise MeasurementError(f"missing capacitor table {path}")
    found, names = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] in ("Capacitor:", "model"):
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] == "capacitance" and names is not None and len(words) == len(names) + 1:
            try:
                found += [(name, float(value)) for name, value in zip(names, words[1:])]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable capacitances {line.strip()!r}") from None
            names = None
        else:
            raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}")
    if not found:
        raise MeasurementError(f"{path} holds no capacitor")
    return found


def hold_capacitance(capacitors, elements):
    """Hold capacitance of one side in F, the sum of the MIM units on held_p.

    ngspice cuts long device names to its column width, so one name in the table can stand
    for several devices. Such a group counts only where its devices are all hold units or
    all have the same value.
    """
    simulated = {}
    for words in elements:
        nodes, model = netlist.instance(words)
        if words[0][0] == "c":
            simulated[f"c{CORE_PATH}{words[0]}"] = False
        elif model == HOLD_MODEL:
            simulated[f"c{CORE_PATH}{words[0]}.c1"] = bool(nodes) and nodes[0] == HOLD_NODE
    units = {name for name, hold in simulated.items() if hold}
    if not units:
        raise MeasurementError(f"{CORE} has no {HOLD_MODEL} on {HOLD_NODE}")

    # Group the table by the names it shows
    shown = {}
    for name, value in capacitors:
        shown.setdefault(name, []).append(value)
    total, found = 0.0, set()
    for name, values in shown.items():
        behind = [name] if name in simulated else [full for full in simulated if full.startswith(name)]
        held = [full for full in behind if full in units]
        if not held:
            continue
        if len(behind) != len(values):
            raise MeasurementError(f"{len(values)} capacitors shown as {name} against {len(behind)} in the netlist")
        if len(held) < len(behind) and max(values) != min(values):
            raise MeasurementError(f"{name} stands for hold units and other capacitors of other values")
        total += len(held) * sum(values) / len(values)
        found.update(held)
    if found != units:
        raise MeasurementError(f"the capacitor table lacks {len(units - found)} of the {len(units)} hold units")
    return total


def budget(totals, core):
    """Root-sum-square of the device totals in each group, and the rest as other."""
    devices = device_totals(totals)
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for device, value in devices.items():
        inside = re.search(re.escape(CORE_PATH) + r"([^.]+)\.", device)
        group = core.get(inside[1]) if inside else None
        group = group or next((name for name, pattern in GROUPS if pattern and re.search(pattern, device)), "other")
        shares[group] += value ** 2
    whole = totals["onoise_total"]
    summed = math.sqrt(sum(shares.values()))
    if whole == 0 or abs(summed - whole) > 0.01 * whole:
        raise MeasurementError(
            f"device totals add up to {summed:.4g} V against onoise_total {whole:.4g} V")
    return {name: math.sqrt(power) for name, power in shares.items()}


def temperature(options):
    text = options.temp if options.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("no temperature: give --temp or set SIGNOFF_TEMP")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasurementError(f"temperature is not a number: {text!r}") from None
    return noise.kelvin(celsius)


def estimate(folder, netlist_path, kelvin):
    """Output noise figures in uV of one noise run folder."""

    # Read the track-path totals, the core's netlist and the hold capacitance
    totals = read_totals(folder / "noise_totals.txt")
    elements = read_netlist(Path(netlist_path))
    hold = hold_capacitance(read_capacitors(folder / "noise_capacitors.txt"), elements)
    command.progress(PROGRAM, f"read {len(totals)} totals, hold capacitance {hold * 1e12:.4f} pF a side")

    # Combine kT/C with the track path
    track = totals["onoise_total"]
    sampled = noise.differential_sampled_rms(hold, kelvin)
    shares = budget(totals, core_groups(elements))
    figures = {"noise_uv": noise.combine(track, sampled) * 1e6, "track_uv": track * 1e6,
               "sampled_uv": sampled * 1e6, "hold_pf": hold * 1e12}
    figures.update({f"{name}_uv": value * 1e6 for name, value in shares.items()})
    return figures


def measure(options):
    folder = command.run_folder(options)
    netlist_path = options.netlist or os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice"
    return estimate(folder, netlist_path, temperature(options))


def main(arguments=None):
    parser = command.parser(PROGRAM, "Differential output noise: 2kT/C plus the track path's .noise.")
    parser.add_argument("--temp", help="temperature in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--netlist", help="simulated cells (default: $SIGNOFF_NETLIST, else cells.spice in the run folder)")
    options = parser.parse_args(arguments)
    command.run(PROGRAM, lambda: command.report(measure(options)))


if __name__ == "__main__":
    main()
