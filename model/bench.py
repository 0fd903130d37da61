# Model fit and its agreement with the transistors

import os
import sys
from pathlib import Path

import numpy as np

from analysis import command, configuration, feedthrough, noise_budget, sfdr
from analysis.waveform import MeasurementError
from model import fit, run

PROGRAM = "model.bench"
# The sfdr and feedthrough benches' own post lines give their record and window
CONFIG = "signoff/tha.toml"
AMPLITUDE = 0.4
LOW_CYCLES = 5  # 19.53 MHz, the tone of the row sfdr_low
TRACK_FREQUENCIES = ((31.25e6, "track_31.txt"), (62.5e6, "track_62.txt"))
TRACK_START = 40e-9
TRACK_WINDOW = 64e-9
POLE_LIMIT = 500e6
STATIC_SPAN = 0.42
PEDESTAL_BEFORE = 50e-12


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this as a command bench of signoff")
    return value


def block_runs(folder, header, netlist):
    """Run every block simulation of the fit, and the transistor SFDR deck."""
    decks = {
        "track": (run.ROOT / "model" / "track.sp", [name for _, name in TRACK_FREQUENCIES]),
        "static": (run.ROOT / "model" / "static.sp", ["static.txt", "response.txt"]),
        "pedestal": (run.ROOT / "model" / "pedestal.sp", ["pedestal.txt"]),
        "feedthrough": (run.ROOT / "benches" / "feedthrough.sp", ["feedthrough.txt"]),
        "noise": (run.ROOT / "benches" / "noise.sp", ["noise_totals.txt", "noise_capacitors.txt"]),
        "sfdr": (run.ROOT / "benches" / "sfdr.sp", ["sfdr.txt"]),
    }
    return {name: run.spice(deck, folder / name, header, netlist, outputs) for name, (deck, outputs) in decks.items()}


def bench_settings():
    """Record of the sfdr bench and window of the feedthrough bench, from their post lines."""
    merged = configuration.load(run.ROOT / CONFIG, run.ROOT)[1]
    return (configuration.bench_options(merged, "sfdr", sfdr),
            configuration.bench_options(merged, "feedthrough", feedthrough))


def fit_parameters(folders, vdd, kelvin, netlist, record, window):
    """Every model parameter from the block simulations."""
    parameters = {}

    # Fit the buffer to the track records
    records = []
    for frequency, name in TRACK_FREQUENCIES:
        time, vin, load = run.table(folders["track"] / name, ["vin", "load"])
        periods = round(TRACK_WINDOW * frequency)
        records.append((time, vin, load, frequency, TRACK_START, periods))
    terms, residual = fit.buffer_terms(records)
    parameters.update({f"BUFFER_{key.upper()}": value for key, value in terms.items()})
    command.progress(PROGRAM, f"buffer fitted to {len(records)} track records, residual {residual * 1e3:.3f} mV rms")

    # Fit the follower and the shifter to the static sweep
    sweep, vin, load, held, out, common = run.table(folders["static"] / "static.txt",
                                                     ["vin", "load", "held", "out", "common_out"], scale="v-sweep")
    inside = np.abs(vin) <= STATIC_SPAN
    _, *follower = fit.odd_polynomial(load[inside], held[inside], "follower static transfer")
    _, *shifter = fit.odd_polynomial(held[inside], out[inside], "shifter static transfer")
    parameters.update(zip(("FOLLOWER_F1", "FOLLOWER_F3", "FOLLOWER_F5"), follower))
    parameters.update(zip(("SHIFTER_O1", "SHIFTER_O3", "SHIFTER_O5"), shifter))
    parameters["OFFSET"] = fit.value_at(vin, out, 0.0, "static output")
    parameters["OUTPUT_COMMON"] = fit.value_at(vin, common, 0.0, "static output common mode")

    # Fit the track poles to the AC response
    frequency, ac_in, ac_load, ac_held, ac_out = run.complex_table(folders["static"] / "response.txt",
                                                                   ["vin", "load", "held", "out"])
    _, parameters["TRACK_POLE_HZ"] = fit.pole(frequency, ac_load, ac_held, POLE_LIMIT)
    _, parameters["OUTPUT_POLE_HZ"] = fit.pole(frequency, ac_held, ac_out, POLE_LIMIT)

    # Fit the pedestal to the staircase
    time, clock, vin, held = run.table(folders["pedestal"] / "pedestal.txt", ["clk", "vin", "held"])
    levels, steps = fit.pedestal_points(time, clock, vin, held, vdd, 1 / record.rate, PEDESTAL_BEFORE, record.margin)
    parameters.update(zip(("PEDESTAL_P0", "PEDESTAL_P1", "PEDESTAL_P3"), fit.pedestal(levels, steps)))
    command.progress(PROGRAM, f"pedestal fitted to {len(levels)} sampling edges")

    # Refer the hold feedthrough at the output to the held value
    ratio, _ = feedthrough.ratios(folders["feedthrough"], window.frequency, window.start, window.periods)
    parameters["FEEDTHROUGH"] = ratio / parameters["SHIFTER_O1"]

    # Take the sampled noise from the .noise estimate
    parameters["NOISE_RMS"] = noise_budget.estimate(folders["noise"], netlist, kelvin)["noise_uv"] * 1e-6
    return parameters


def transistor_sfdr(folder, vdd, record):
    """SFDR of the transistors' held samples, measured as the sfdr bench measures it."""
    time, signals, clock = sfdr.read_waveform(folder)
    output = sfdr.held_output(time, clock, signals, vdd, record.rate, record.samples, record.start, record.margin)
    return run.tone_figures(output, record.cycles)


def measure(options):
    folder = Path(options.dir or environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = command.supply(options)
    kelvin = noise_budget.temperature(options)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")

    # Simulate the blocks and fit
    record, window = bench_settings()
    folders = block_runs(folder, header, netlist)
    parameters = fit_parameters(folders, vdd, kelvin, netlist, record, window)
    run.write_parameters(folder / "fitted.svh", parameters)
    run.save_fit(folder / "fitted.json", parameters, os.environ.get("SIGNOFF_CORNER", "unknown"), vdd)

    # Compare the noiseless model with the transistors, whose devices are silent in transient
    frequency = record.cycles * record.rate / record.samples
    tone = (frequency, AMPLITUDE, vdd, record.samples)
    model = run.tone_figures(run.icarus(folder / "icarus", parameters, *tone, noise=False), record.cycles)
    noisy = run.tone_figures(run.icarus(folder / "icarus", parameters, *tone, noise=True, name="noisy"), record.cycles)
    low_tone = (LOW_CYCLES * record.rate / record.samples, AMPLITUDE, vdd, record.samples)
    low = run.tone_figures(run.icarus(folder / "icarus", parameters, *low_tone, noise=False, name="low"), LOW_CYCLES)
    transistors = transistor_sfdr(folders["sfdr"], vdd, record)
    command.progress(PROGRAM, f"model {model['sfdr_db']:.2f} dB, transistors {transistors['sfdr_db']:.2f} dB")

    # Report the agreement and every fitted parameter
    figures = {
        "sfdr_error_db": abs(model["sfdr_db"] - transistors["sfdr_db"]),
        "model_sfdr_db": model["sfdr_db"],
        "transistor_sfdr_db": transistors["sfdr_db"],
        "model_hd3_db": model["hd3_db"],
        "transistor_hd3_db": transistors["hd3_db"],
        "model_noise_sfdr_db": noisy["sfdr_db"],
        "model_low_sfdr_db": low["sfdr_db"],
        "path_gain": parameters["BUFFER_A1"] * parameters["FOLLOWER_F1"] * parameters["SHIFTER_O1"],
    }
    figures.update({printed: parameters[name] * scale for name, printed, scale in run.PARAMETERS})
    command.report(figures)


def main(argv=None):
    arguments = command.parser(PROGRAM, "Fit the real-number model to block simulations and compare its SFDR with the transistors.")
    arguments.add_argument("--temp", help="temperature in C (default: $SIGNOFF_TEMP)")
    options = arguments.parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    sys.exit(main())
