# Long model records

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from analysis import command, spectrum
from analysis.waveform import MeasurementError
from model import run

PROGRAM = "model.records"
RATE = 250e6
FULL_SCALE = 0.4
LIMIT_DB = 56.0
STEP_PS = 4.0
# Odd bins of a 256-sample record from 10.7 to 124.0 MHz
SWEEP_SAMPLES = 256
SWEEP_BINS = (11, 19, 27, 35, 43, 51, 59, 67, 75, 83, 91, 99, 107, 115, 123, 127)
# Amplitudes at 121.09 MHz, 31 cycles in 64 samples
AMPLITUDE_SAMPLES, AMPLITUDE_BIN = 64, 31
AMPLITUDES_DBFS = (-20, -15, -10, -6, -3, -1, 0)
# Long spectrum next to 121.09 MHz, on an odd bin so that every sample phase differs
SPECTRUM_SAMPLES, SPECTRUM_BIN = 4096, 1983


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=run.ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown commit"


def write_csv(path, source, header, rows):
    lines = [f"# {source}", ",".join(header)]
    lines += [",".join(command.number(float(value)) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    command.progress(PROGRAM, f"wrote {path}")


def tone(folder, parameters, vdd, samples, bin, amplitude, name, noise):
    frequency = bin * RATE / samples
    held = run.icarus(folder, parameters, frequency, amplitude, vdd, samples, noise=noise, step_ps=STEP_PS, name=name)
    return held, frequency


def frequency_sweep(folder, parameters, vdd):
    rows = []
    for bin in SWEEP_BINS:
        held, frequency = tone(folder, parameters, vdd, SWEEP_SAMPLES, bin, FULL_SCALE, "frequency", noise=False)
        figures = run.tone_figures(held, bin)
        command.progress(PROGRAM, f"{frequency / 1e6:.2f} MHz: SFDR {figures['sfdr_db']:.2f} dB")
        rows.append((frequency, figures["sfdr_db"], figures["hd2_db"], figures["hd3_db"]))
    return rows


def amplitude_sweep(folder, parameters, vdd):
    rows = []
    for level in AMPLITUDES_DBFS:
        held, _ = tone(folder, parameters, vdd, AMPLITUDE_SAMPLES, AMPLITUDE_BIN, FULL_SCALE * 10 ** (level / 20), "amplitude", noise=False)
        figures = run.tone_figures(held, AMPLITUDE_BIN)
        command.progress(PROGRAM, f"{level} dBFS: SFDR {figures['sfdr_db']:.2f} dB")
        rows.append((level, figures["sfdr_db"], figures["hd2_db"], figures["hd3_db"]))
    return rows


def spectrum_figures(held, bin, rate=RATE):
    """Spectrum rows in dBFS of one coherent record, and its SFDR, THD and SNR in dB."""
    result = spectrum.analyze(held, bin)
    power = result.amplitude ** 2 / 2
    harmonics = set(result.harmonic_bins.values())
    noise = sum(power[index] for index in range(1, len(power)) if index != bin and index not in harmonics)
    if not noise > 0:
        raise MeasurementError("the record holds no noise outside the tone and its harmonics, SNR is undecided")
    figures = {"frequency_hz": bin * rate / len(held), "sfdr_db": result.sfdr_db, "thd_db": result.thd_db,
               "snr_db": 10 * math.log10(power[bin] / noise)}
    magnitude = 20 * np.log10(np.maximum(result.amplitude, 1e-12) / FULL_SCALE)
    rows = [(index, index * rate / len(held), value) for index, value in enumerate(magnitude)]
    return rows, figures


def long_spectrum(folder, parameters, vdd):
    held, _ = tone(folder, parameters, vdd, SPECTRUM_SAMPLES, SPECTRUM_BIN, FULL_SCALE, "spectrum", noise=True)
    return spectrum_figures(held, SPECTRUM_BIN)


def measure(options):
    parameters, corner, vdd = run.load_fit(Path(options.fit) / "fitted.json")
    output = Path(options.output)
    output.mkdir(parents=True, exist_ok=True)
    work = output / "icarus"
    source = f"model with parameters fitted at {corner} ({vdd} V) in {options.fit}, commit {commit()}"
    command.progress(PROGRAM, source)

    # Sweep frequency and amplitude without noise, so that the curves show distortion alone
    frequency_rows = frequency_sweep(work, parameters, vdd)
    write_csv(output / "sfdr_frequency.csv", source + ", sampled noise off", ("frequency_hz", "sfdr_db", "hd2_db", "hd3_db"), frequency_rows)
    amplitude_rows = amplitude_sweep(work, parameters, vdd)
    write_csv(output / "sfdr_amplitude.csv", source + ", sampled noise off", ("amplitude_dbfs", "sfdr_db", "hd2_db", "hd3_db"), amplitude_rows)

    # Take the long spectrum with the sampled noise, for its noise floor
    spectrum_rows, figures = long_spectrum(work, parameters, vdd)
    write_csv(output / "spectrum_4096.csv", source + ", sampled noise on", ("bin", "frequency_hz", "magnitude_dbfs"), spectrum_rows)

    # Name every point below the specification's SFDR, as a record and not a gate
    misses = [f"{row[0] / 1e6:.2f} MHz" for row in frequency_rows if row[1] < LIMIT_DB]
    misses += [f"{row[0]} dBFS" for row in amplitude_rows if row[1] < LIMIT_DB]
    command.progress(PROGRAM, f"below {LIMIT_DB:g} dB: {', '.join(misses) if misses else 'none'}")
    command.report({
        "spectrum_sfdr_db": figures["sfdr_db"], "spectrum_thd_db": figures["thd_db"], "spectrum_snr_db": figures["snr_db"],
        "worst_frequency_sfdr_db": min(row[1] for row in frequency_rows),
        "worst_amplitude_sfdr_db": min(row[1] for row in amplitude_rows),
        "points_below_limit": len(misses),
    })


def main(argv=None):
    arguments = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}", description="SFDR against frequency and amplitude, and a 4096-point spectrum, from the model.")
    arguments.add_argument("fit", help="run folder of the model bench, holding fitted.json")
    arguments.add_argument("output", help="folder for the record files")
    options = arguments.parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    sys.exit(main())
