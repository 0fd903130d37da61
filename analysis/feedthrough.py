# Hold-mode feedthrough

import math

from analysis import command, dft
from analysis.waveform import MeasurementError, column, read_table

PROGRAM = "analysis.feedthrough"
SMALLEST_INPUT = 1e-3


def ratios(folder, frequency, start, periods):
    """Differential output against input amplitude at the tone, and the input amplitude in V."""
    path = folder / "feedthrough.txt"
    table = read_table(path)
    time = table["time"]
    vin = column(table, "vin", path)
    output = column(table, "outp", path) - column(table, "outn", path)
    command.progress(PROGRAM, f"read {len(time)} points from {path}")

    # Correlate input and output with the tone
    window = (frequency, start, periods)
    input_amplitude, _ = dft.tone(time, vin, *window)
    output_amplitude, _ = dft.tone(time, output, *window)
    command.progress(PROGRAM, f"{periods} periods at {frequency:.4g} Hz from {start:.3g} s")
    if input_amplitude < SMALLEST_INPUT:
        raise MeasurementError(
            f"input amplitude {input_amplitude * 1e3:.3g} mV is too small to judge feedthrough")
    if not output_amplitude > 0:
        raise MeasurementError("output holds no trace of the tone, feedthrough is undecided")
    return output_amplitude / input_amplitude, input_amplitude


def measure(options):
    folder = command.run_folder(options)
    ratio, input_amplitude = ratios(folder, options.frequency, options.start, options.periods)
    figures = {
        "feedthrough_db": 20 * math.log10(ratio),
        "in_mv": input_amplitude * 1e3,
    }
    command.report(figures)


def parser():
    arguments = command.parser(PROGRAM, "Differential hold-mode feedthrough in feedthrough.txt.")
    arguments.add_argument("--frequency", type=float, required=True, help="input tone in Hz")
    arguments.add_argument("--periods", type=int, required=True, help="whole periods in the window")
    arguments.add_argument("--start", type=float, required=True, help="window start in s")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
