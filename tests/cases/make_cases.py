# Synthetic track-and-hold waveforms

import math
import sys
from pathlib import Path

import numpy as np

VDD = 1.8
PERIOD = 4e-9
EDGE = 50e-12
RECOVERY = 0.2e-9
COMMON = 0.9
AMPLITUDE = 0.4
HELD_COMMON = 0.65
OUT_COMMON = 1.25


def write_table(path, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value:15.8e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def clock_wave(times, rising, falling, start_high, stop):
    """Clock with linear edges of EDGE centred on the given vdd/2 crossings."""
    corners = [(0.0, VDD if start_high else 0.0)]
    for edge, high in sorted([(t, True) for t in rising] + [(t, False) for t in falling]):
        corners.append((edge - EDGE / 2, 0.0 if high else VDD))
        corners.append((edge + EDGE / 2, VDD if high else 0.0))
    corners.append((stop, corners[-1][1]))
    points, levels = zip(*corners)
    return np.interp(times, points, levels)


def edge_points(rising, falling):
    """Time points that the clock edges and the output recovery need."""
    points = []
    for edge in falling:
        points += [edge - EDGE / 2, edge, edge + EDGE / 2]
    for edge in rising:
        points += [edge - EDGE / 2, edge, edge + EDGE / 2, edge + RECOVERY]
    return points


def held_wave(times, rising, falling, track, pedestal=0.0, droop=0.0):
    """Output that follows track(t) while the clock is high and keeps its value in hold.

    The pedestal is added through each hold, and the held value then moves at droop volts a
    second. After a rising edge the output returns to the tracked value in a straight line over
    RECOVERY.
    """
    output = track(times)
    for edge in falling:
        later = rising[rising > edge]
        release = later[0] if len(later) else times[-1]
        value = track(np.array([edge]))[0]
        hold = (times > edge) & (times <= release)
        output[hold] = value + pedestal + droop * (times[hold] - edge)
        recover = (times > release) & (times < release + RECOVERY)
        if recover.any():
            target = track(np.array([release + RECOVERY]))[0]
            fraction = (times[recover] - release) / RECOVERY
            start = value + pedestal + droop * (release - edge)
            output[recover] = start + fraction * (target - start)
    return output


def sampling_grid(edges, stop, step):
    """Uniform track points merged with the edge points, so the time step is not uniform."""
    times = np.concatenate((np.arange(0.0, stop, step), edges, [stop]))
    times = np.unique(np.round(times[(times >= 0) & (times <= stop)], 18))
    return times


def running_clock(count):
    """Clock that starts high and falls count times, at the middle of each period."""
    falling = PERIOD / 2 + PERIOD * np.arange(count)
    rising = PERIOD * np.arange(1, count + 1)
    return rising, falling, PERIOD * count + PERIOD / 4


def sample_case(gain=0.97, offset=3e-3, pedestal=-5e-3, edges=34, frequency=3 / 32 * 250e6, hd3=0.0,
                droop=0.0):
    rising, falling, stop = running_clock(edges)
    times = sampling_grid(edge_points(rising, falling), stop, 0.9e-9)

    def vin(t):
        return AMPLITUDE * np.sin(2 * math.pi * frequency * t + 0.2)

    def differential(t):
        third = AMPLITUDE * np.sin(3 * (2 * math.pi * frequency * t + 0.2))
        return gain * vin(t) + hd3 * gain * third + offset

    output = held_wave(times, rising, falling, differential, droop=droop)
    common = held_wave(times, rising, falling, lambda t: np.full_like(t, COMMON), pedestal)
    return {
        "time": times,
        "vin": vin(times),
        "outp": common + output / 2,
        "outn": common - output / 2,
        "clk": clock_wave(times, rising, falling, True, stop),
    }


def sfdr_case(hd2_db=-60.0, hd3_db=-70.0, samples=64, cycles=31, start=20e-9):
    skipped = math.ceil(start / PERIOD) + 1
    rising, falling, stop = running_clock(samples + skipped)
    times = sampling_grid(edge_points(rising, falling), stop, 0.9e-9)
    frequency = cycles / samples / PERIOD

    def differential(t):
        phase = 2 * math.pi * frequency * t + 0.5
        return AMPLITUDE * (np.cos(phase)
                            + 10 ** (hd2_db / 20) * np.cos(2 * phase + 0.3)
                            + 10 ** (hd3_db / 20) * np.cos(3 * phase + 0.7))

    output = held_wave(times, rising, falling, differential)
    return {
        "time": times,
        "outp": COMMON + output / 2,
        "outn": COMMON - output / 2,
        "clk": clock_wave(times, rising, falling, True, stop),
    }


SPLIT_STEP_RAMP = 0.3e-9
SPLIT_FOLLOW_LAG = 40e-12


def decibels(level):
    return 10 ** (level / 20)


def phase_wave(times, rising, falling, high, ramp, lag, delay):
    """Follow phase from high to 0 V, falling delay after each clock fall and rising lag after each rise."""
    corners = [(0.0, high)]
    edges = sorted([(edge + delay, False) for edge in falling] + [(edge + lag, True) for edge in rising])
    for edge, up in edges:
        corners.append((edge - ramp / 2, 0.0 if up else high))
        corners.append((edge + ramp / 2, high if up else 0.0))
    corners.append((max(times[-1], corners[-1][0]), corners[-1][1]))
    points, levels = zip(*corners)
    return np.interp(times, points, levels)


def split_case(edge_hd3=-50.0, edge_phase=0.4, step_gain=-0.02, step_hd3=-56.0, step_phase=2.8,
               pedestal=-0.04, follower_gain=0.92, follower_hd3=-70.0, follower_phase=-1.0,
               follow_high=1.2, follow_ramp=0.4e-9, follow_delay=150e-12, samples=64, cycles=31,
               start=20e-9):
    """Sampled run whose held samples are the sum of known terms.

    The held node tracks a tone with a third harmonic of edge_hd3 dBc at edge_phase until the
    follow phase falls, halfway down its ramp. Over the next SPLIT_STEP_RAMP the hold step adds
    step_gain of the tone at that instant, a third harmonic of step_hd3 dBc at step_phase against
    it, and the pedestal. The output is follower_gain times the held node plus a third harmonic of
    follower_hd3 dBc at follower_phase, held from the follow edge. Phases are in radians.
    """
    skipped = math.ceil(start / PERIOD) + 1
    rising, falling, stop = running_clock(samples + skipped)
    frequency = cycles / samples / PERIOD
    follow_falls = falling + follow_delay
    points = edge_points(rising, falling)
    for edge in np.concatenate((follow_falls, rising + SPLIT_FOLLOW_LAG)):
        points += [edge - follow_ramp / 2, edge, edge + follow_ramp / 2]
    points += list(follow_falls + SPLIT_STEP_RAMP)
    times = sampling_grid(points, stop, 0.1e-9)

    def phase(t):
        return 2 * math.pi * frequency * t + 0.5

    def tracked(t):
        return AMPLITUDE * (np.cos(phase(t)) + decibels(edge_hd3) * np.cos(3 * phase(t) + edge_phase))

    def follower_third(t):
        return AMPLITUDE * decibels(follower_hd3) * np.cos(3 * phase(t) + follower_phase)

    # Hold each follow edge's value, step it, and recover after the track edge
    held = tracked(times)
    third = follower_third(times)
    for fall in follow_falls:
        later = rising[rising > fall]
        release = later[0] if len(later) else times[-1]
        at = phase(np.array([fall]))[0]
        step = AMPLITUDE * (step_gain * math.cos(at) + decibels(step_hd3) * math.cos(3 * at + step_phase)) + pedestal
        start_value, start_third = tracked(np.array([fall]))[0], follower_third(np.array([fall]))[0]
        hold = (times > fall) & (times <= release)
        held[hold] = start_value + step * np.clip((times[hold] - fall) / SPLIT_STEP_RAMP, 0, 1)
        third[hold] = start_third
        recover = (times > release) & (times < release + RECOVERY)
        fraction = (times[recover] - release) / RECOVERY
        target = np.array([release + RECOVERY])
        held[recover] = start_value + step + fraction * (tracked(target)[0] - start_value - step)
        third[recover] = start_third + fraction * (follower_third(target)[0] - start_third)
    output = follower_gain * held + third
    return {
        "time": times,
        "outp": OUT_COMMON + output / 2,
        "outn": OUT_COMMON - output / 2,
        "clk": clock_wave(times, rising, falling, True, stop),
        "heldp": HELD_COMMON + held / 2,
        "heldn": HELD_COMMON - held / 2,
        "follow": phase_wave(times, rising, falling, follow_high, follow_ramp, SPLIT_FOLLOW_LAG, follow_delay),
    }


def feedthrough_case(ratio=1 / 316, frequency=120e6, stop=125e-9, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-9, 0.25e-9, int(stop / 0.05e-9))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = np.append(times[times < stop], stop)
    vin = AMPLITUDE * np.sin(2 * math.pi * frequency * times)
    output = 0.1 + ratio * AMPLITUDE * np.sin(2 * math.pi * frequency * times + 0.4)
    return {
        "time": times,
        "vin": vin,
        "outp": COMMON + output / 2,
        "outn": COMMON - output / 2,
    }


def acquisition_case(rise_tau=0.25e-9, fall_tau=0.2e-9, step=0.8):
    """Short clock pulses, then a positive step tracked from 8 ns and a negative one from 20 ns."""
    rising = np.array([4e-9, 8e-9, 20e-9])
    falling = np.array([2e-9, 6e-9, 18e-9])
    stop = 30e-9
    fine = np.concatenate([edge + np.arange(0, 2e-9, 20e-12) for edge in rising[1:]])
    times = sampling_grid(np.concatenate((fine, edge_points(rising, falling))), stop, 0.1e-9)

    low, high = -step / 2, step / 2
    differential = np.full_like(times, low)
    rise = (times >= rising[1]) & (times <= falling[2])
    differential[rise] = high - step * np.exp(-(times[rise] - rising[1]) / rise_tau)
    held = high - step * math.exp(-(falling[2] - rising[1]) / rise_tau)
    hold = (times > falling[2]) & (times < rising[2])
    differential[hold] = held
    fall = times >= rising[2]
    differential[fall] = low + (held - low) * np.exp(-(times[fall] - rising[2]) / fall_tau)
    return {
        "time": times,
        "outp": COMMON + differential / 2,
        "outn": COMMON - differential / 2,
        "clk": clock_wave(times, rising, falling, True, stop),
    }


def static_case(buffer=(1.1, -0.01), follower=(0.97, -0.02), shifter_p=(0.92, -0.15, -0.08),
                shifter_n=(0.92, -0.15, -0.08), span=0.4, points=161):
    """DC sweep of polynomial stages, each differential or single-ended in its own input.

    buffer and follower are (linear, cubic) coefficients of the differential transfer. Each
    output follower side is (linear, quadratic, cubic) in its held level about HELD_COMMON.
    """
    vin = np.linspace(-span, span, points)
    load = buffer[0] * vin + buffer[1] * vin ** 3
    held = follower[0] * load + follower[1] * load ** 3
    columns = {"v-sweep": vin, "vin": vin, "load": load, "held": held}

    # Shift each side up through its own follower
    sides = {}
    for name, deviation, (linear, quadratic, cubic) in (("p", held / 2, shifter_p), ("n", -held / 2, shifter_n)):
        sides[f"held_{name}"] = HELD_COMMON + deviation
        sides[f"out_{name}"] = (OUT_COMMON + linear * deviation + quadratic * deviation ** 2
                                + cubic * deviation ** 3)
    columns["out"] = sides["out_p"] - sides["out_n"]
    columns.update(sides)
    return columns


TRACK_FREQUENCY = 31 / 64 * 250e6
TRACK_START = 0.5e-9
TRACK_PERIODS = 1
TRACK_STOP = 9.5e-9


def tone_sum(phase, parts):
    """Sum of sin(order phase + offset) * level over (order, level, offset) parts."""
    return sum(level * np.sin(order * phase + offset) for order, level, offset in parts)


def track_case(times=None, load=0.436, load_lag=0.3, load_hd2=10 ** (-62 / 20), load_hd3=10 ** (-49 / 20),
               load_hd3_offset=0.7, drain=0.12, drain_hd2=10 ** (-40 / 20), drain_hd3=10 ** (-25 / 20),
               held=0.425, held_hd3=10 ** (-51 / 20), held_hd3_offset=0.9, out=0.39,
               out_hd3=10 ** (-50 / 20), out_hd3_offset=-0.5, input_hd3=10 ** (-70 / 20), drop_p=0.31,
               drop_n=0.30, share_p=1.0, supply=VDD, stop=TRACK_STOP, steps=(5e-12, 11e-12), seed=11,
               frequency=TRACK_FREQUENCY):
    """Track-mode run with known harmonics on the input, loads, drains, held nodes and output.

    load, drain, held and out are the differential fundamental amplitudes in V, and each harmonic
    is a ratio to its own fundamental, sin(3 x + offset) against sin(x). Side p of the load swings
    share_p of the differential load and side n the rest, each about its own mean drop below the
    supply.
    """
    if times is None:
        generator = np.random.default_rng(seed)
        widths = generator.uniform(*steps, int(stop / steps[0]))
        times = np.concatenate(([0.0], np.cumsum(widths)))
        times = np.append(times[times < stop], stop)
    phase = 2 * math.pi * frequency * times + 0.2

    # Differential signals
    vin = AMPLITUDE * tone_sum(phase, [(1, 1.0, 0.0), (3, input_hd3, 0.4)])
    load_wave = load * tone_sum(phase - load_lag, [(1, 1.0, 0.0), (2, load_hd2, 1.9), (3, load_hd3, load_hd3_offset)])
    drain_wave = drain * tone_sum(phase - 0.5, [(1, 1.0, 0.0), (2, drain_hd2, 2.2), (3, drain_hd3, -1.1)])
    held_wave = held * tone_sum(phase - 0.6, [(1, 1.0, 0.0), (3, held_hd3, held_hd3_offset)])
    out_wave = out * tone_sum(phase - 0.7, [(1, 1.0, 0.0), (3, out_hd3, out_hd3_offset)])

    # Each side about its own level
    return {
        "time": times,
        "vin": vin,
        "loadp": supply - drop_p + share_p * load_wave / 2,
        "loadn": supply - drop_n - (2 - share_p) * load_wave / 2,
        "drainp": 1.0 + drain_wave / 2,
        "drainn": 1.0 - drain_wave / 2,
        "held": held_wave,
        "out": out_wave,
        "supply": np.full_like(times, supply),
    }


CASES = {
    "sample.txt": sample_case,
    "sfdr.txt": sfdr_case,
    "feedthrough.txt": feedthrough_case,
    "acquisition.txt": acquisition_case,
    "static.txt": static_case,
    "track.txt": track_case,
    "split/sfdr.txt": split_case,
}


def main(folder=None):
    folder = Path(folder) if folder else Path(__file__).parent
    for name, build in CASES.items():
        columns = build()
        (folder / name).parent.mkdir(exist_ok=True)
        write_table(folder / name, columns)
        print(f"wrote {folder / name} ({len(next(iter(columns.values())))} points)", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
