# Held samples split by term

import math

import numpy as np

from analysis import command, held, sfdr, spectrum
from analysis.waveform import MeasurementError, column, crossings, interpolate, read_table

PROGRAM = "analysis.split"
SMALLEST_SWING = 0.1
SMALLEST_FUNDAMENTAL = 1e-3
SIGN_MARGIN_DEG = 45

# The follow phase's levels are read where it dwells, at the 10th and 90th percentiles of the
# waveform on a uniform time grid, so that overshoot at its edges does not move them.
LEVEL_PERCENTILES = (10, 90)
LEVEL_POINTS = 100_000


def read_waveform(folder):
    """Time, clock, follow phase, outputs and held nodes of sfdr.txt in a run folder."""
    path = folder / "sfdr.txt"
    table = read_table(path)
    signals = {name: column(table, name, path) for name in ("outp", "outn", "heldp", "heldn")}
    clock = column(table, "clk", path)
    follow = column(table, "follow", path)
    command.progress(PROGRAM, f"read {len(table['time'])} points from {path}")
    return table["time"], clock, follow, signals


def follow_levels(time, follow, start, stop):
    """Low and high levels of the follow phase over the record, from the waveform itself."""
    grid = np.linspace(start, stop, LEVEL_POINTS)
    low, high = np.percentile(interpolate(time, follow, grid), LEVEL_PERCENTILES)
    if not high - low >= SMALLEST_SWING:
        raise MeasurementError(
            f"the follow phase swings {high - low:.3g} V ({low:.3g} to {high:.3g} V), "
            f"less than {SMALLEST_SWING} V, so it has no edges to find")
    return float(low), float(high)


def follow_edges(time, follow, level, edges, ends, period):
    """Instant of each period's follow edge, where the follow phase falls through level.

    Each sampling edge must have exactly one such fall between the track edge before it, half a
    period earlier, and the end of its hold.
    """
    falling = crossings(time, follow, level, "falling")
    found = []
    for edge, end in zip(edges, ends):
        inside = falling[(falling > edge - period / 2) & (falling <= end)]
        if len(inside) != 1:
            raise MeasurementError(
                f"the follow phase falls through {level:.4g} V {len(inside)} times between "
                f"{edge - period / 2:.6g} and {end:.6g} s, not once")
        found.append(inside[0])
    return np.array(found)


def check_coherent(series, bin, name):
    """Fail unless the series' largest tone is in the fundamental bin."""
    amplitude = spectrum.amplitudes(series)
    strongest = int(np.argmax(amplitude[1:])) + 1
    if strongest != bin:
        raise MeasurementError(
            f"the largest tone of the {name} is in bin {strongest}, not in the fundamental bin {bin} "
            f"(tone not coherent with the sampling)")


def third(series, bin, reference, name):
    """HD3 of a series in dB against a reference fundamental, and its phase phi3 - 3 phi1 in degrees."""
    if not abs(reference) >= SMALLEST_FUNDAMENTAL:
        raise MeasurementError(
            f"fundamental of {abs(reference) * 1e3:.3g} mV is too small to judge the HD3 of the {name}")
    harmonic = spectrum.phasor(series, bin, 3)
    if harmonic == 0:
        raise MeasurementError(f"the HD3 of the {name} is exactly zero, undecided")
    phase = math.remainder(np.angle(harmonic) - 3 * np.angle(reference), 2 * math.pi)
    return 20 * math.log10(abs(harmonic) / abs(reference)), math.degrees(phase), abs(harmonic)


def signed_gain(output, held_node):
    """Gain from the held node to the output, negative where the output is inverted."""
    ratio = output / held_node
    angle = math.degrees(np.angle(ratio))
    if SIGN_MARGIN_DEG < abs(angle) < 180 - SIGN_MARGIN_DEG:
        raise MeasurementError(
            f"the output is {angle:.3g} degrees from the held node, so the sign of the follower's gain is undecided")
    return abs(ratio) if abs(angle) <= SIGN_MARGIN_DEG else -abs(ratio)


def measure(options):
    folder = command.run_folder(options)
    vdd = command.supply(options)
    bin, tone = sfdr.tone_bin(options)
    command.progress(PROGRAM, f"tone of {tone / 1e6:.9g} MHz in bin {bin} of {options.samples}")
    time, clock, follow, signals = read_waveform(folder)

    # Take the record's sampling edges and the ends of their holds, as the sfdr figure does
    samples = held.extract(time, clock, signals, vdd, options.margin)
    chosen = sfdr.record_edges(samples, options.rate, options.samples, options.start, PROGRAM)
    edges, ends = samples.edges[chosen], samples.held_times[chosen]
    period = 1 / options.rate

    # Find each follow edge at half the follow phase's own swing
    low, high = follow_levels(time, follow, edges[0] - period / 2, ends[-1])
    follow_times = follow_edges(time, follow, (low + high) / 2, edges, ends, period)
    delay = follow_times - edges
    command.progress(PROGRAM, f"follow phase from {low:.4g} to {high:.4g} V, its edge "
                              f"{delay.min() * 1e12:.4g} to {delay.max() * 1e12:.4g} ps after the clock edge")

    # Split the output's held samples into the held node at the follow edge, the hold step and
    # the output follower, which add up to them sample by sample
    held_node = signals["heldp"] - signals["heldn"]
    edge = interpolate(time, held_node, follow_times)
    end = samples.held["heldp"][chosen] - samples.held["heldn"][chosen]
    output = samples.held["outp"][chosen] - samples.held["outn"][chosen]
    step = end - edge
    follower = output - end

    # Check that the tone is coherent in each signal series
    for name, series in (("held node at the follow edge", edge), ("held node at the end of hold", end),
                         ("output", output)):
        check_coherent(series, bin, name)

    # Refer each term to its own signal's fundamental
    edge_fundamental = spectrum.phasor(edge, bin)
    end_fundamental = spectrum.phasor(end, bin)
    output_fundamental = spectrum.phasor(output, bin)
    terms = {
        "edge": third(edge, bin, edge_fundamental, "held node at the follow edge"),
        "step": third(step, bin, edge_fundamental, "hold step"),
        "hold_end": third(end, bin, end_fundamental, "held node at the end of hold"),
        "output": third(output, bin, output_fundamental, "output"),
        "follower": third(follower, bin, output_fundamental, "output follower term"),
    }

    # Add the magnitudes of the three terms against the output's fundamental
    worst = sum(terms[name][2] for name in ("edge", "step", "follower")) / abs(output_fundamental)
    figures = {"follow_swing_v": high - low, "follow_delay_ps": float(np.mean(delay)) * 1e12}
    for name, (level, phase, _) in terms.items():
        figures[f"{name}_hd3_db"] = level
        figures[f"{name}_hd3_deg"] = phase
    figures["follower_gain"] = signed_gain(output_fundamental, end_fundamental)
    figures["worst_sum_db"] = 20 * math.log10(worst)
    command.report(figures)


def parser():
    return sfdr.record_options(command.parser(PROGRAM, "HD3 and phase of each term of the held samples in sfdr.txt."))


def main(argv=None):
    options = parser().parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
