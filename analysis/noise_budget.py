# Noise budget from .noise totals

import math
import os
import re

from analysis import command, noise
from analysis.waveform import MeasurementError

PROGRAM = "analysis.noise_budget"

# Instance paths inside the macro and the budget line each one falls in
GROUPS = [
    ("tails", r"\.xinput\.xtail_"),
    ("bleeds", r"\.xinput\.xbleed_"),
    ("pair", r"\.xinput\.xpair_"),
    ("degeneration", r"\.xinput\.xdeg_"),
    ("loads", r"\.xinput\.xload_"),
    ("cascodes", r"\.xcore\.x(track|dummy)_"),
    ("sinks", r"\.xsink\.x(sink|follow_sw|pull_sw)_"),
    ("followers", r"\.xcore\.xfollow_[pn]\."),
    ("shifters", r"\.xoutput\.xshift_"),
    ("shifter_sources", r"\.xoutput\.xsource_"),
    ("source_resistors", r"^onoise_total_rsource_"),
]

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")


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


def read_hold(path):
    """Hold capacitance of one side in F, from the deck's 'hold_f = value' line."""
    if not path.is_file():
        raise MeasurementError(f"missing hold capacitance {path}")
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() == "hold_f":
            try:
                capacitance = float(value)
            except ValueError:
                break
            if math.isfinite(capacitance) and capacitance > 0:
                return capacitance
            break
    raise MeasurementError(f"{path} has no positive 'hold_f = value' line")


def budget(totals):
    """Root-sum-square of the device totals in each group, and the rest as other."""
    devices = device_totals(totals)
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for device, value in devices.items():
        group = next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")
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


def measure(options):
    folder = command.run_folder(options)
    kelvin = temperature(options)

    # Read the track-path totals and the hold capacitance
    totals = read_totals(folder / "noise_totals.txt")
    hold = read_hold(folder / "noise_hold.txt")
    command.progress(PROGRAM, f"read {len(totals)} totals, hold capacitance {hold * 1e12:.4f} pF a side")

    # Combine kT/C with the track path
    track = totals["onoise_total"]
    sampled = noise.differential_sampled_rms(hold, kelvin)
    shares = budget(totals)
    figures = {"noise_uv": noise.combine(track, sampled) * 1e6, "track_uv": track * 1e6,
               "sampled_uv": sampled * 1e6, "hold_pf": hold * 1e12}
    figures.update({f"{name}_uv": value * 1e6 for name, value in shares.items()})
    return figures


def main(arguments=None):
    parser = command.parser(PROGRAM, "Differential output noise: 2kT/C plus the track path's .noise.")
    parser.add_argument("--temp", help="temperature in C (default: $SIGNOFF_TEMP)")
    options = parser.parse_args(arguments)
    command.run(PROGRAM, lambda: command.report(measure(options)))


if __name__ == "__main__":
    main()
