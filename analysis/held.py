# Held-sample extraction

from dataclasses import dataclass, field

import numpy as np

from analysis.waveform import MeasurementError, crossings, interpolate


@dataclass
class HeldSamples:
    edges: np.ndarray
    held_times: np.ndarray
    at_edge: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    dropped: int = 0

    def __len__(self):
        return len(self.edges)


def clock_period(rising, falling):
    """Clock period from the median spacing of like edges."""
    for edges in (falling, rising):
        if len(edges) >= 2:
            return float(np.median(np.diff(edges)))
    raise MeasurementError(
        f"too few clock edges to measure the period ({len(rising)} rising, {len(falling)} falling)")


def extract(time, clock, signals, vdd, margin=0.1e-9):
    """Sample every signal at each falling clock edge and at the end of the hold that follows.

    The clock is high in track. The held time is the next rising crossing less the margin, or,
    after the last rising crossing, the falling edge plus half a clock period less the margin.
    A last sample whose held time lies past the end of the data is dropped and counted.
    """
    level = vdd / 2
    rising = crossings(time, clock, level, "rising")
    falling = crossings(time, clock, level, "falling")
    if len(falling) == 0:
        raise MeasurementError(
            f"no falling clock edge through {level:.4g} V "
            f"(clock spans {clock.min():.4g} to {clock.max():.4g} V)")

    # Find the end of each hold phase
    following = np.searchsorted(rising, falling, side="right")
    has_rising = following < len(rising)
    held_times = np.empty_like(falling)
    held_times[has_rising] = rising[following[has_rising]] - margin
    if not has_rising.all():
        hold = clock_period(rising, falling) / 2
        held_times[~has_rising] = falling[~has_rising] + hold - margin

    # Check each hold phase is longer than the margin
    short = held_times <= falling
    if short.any():
        edge = falling[np.argmax(short)]
        raise MeasurementError(
            f"hold phase after the falling edge at {edge:.6g} s is shorter than the "
            f"margin of {margin:.3g} s")

    # Drop a last sample that the data does not reach
    complete = held_times <= time[-1]
    if not complete[: max(0, len(complete) - 1)].all():
        raise MeasurementError("a held time before the last edge lies past the end of the data")
    dropped = int((~complete).sum())
    edges, held_times = falling[complete], held_times[complete]

    samples = HeldSamples(edges=edges, held_times=held_times, dropped=dropped)
    for name, values in signals.items():
        samples.at_edge[name] = interpolate(time, values, edges)
        samples.held[name] = interpolate(time, values, held_times)
    return samples
