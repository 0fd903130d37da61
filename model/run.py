# Simulator runs for the model

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from analysis import command, configuration, spectrum
from analysis.waveform import MeasurementError, column, read_table

PROGRAM = "model"
ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = (ROOT / "model" / "tha.sv", ROOT / "model" / "tha_bench.sv")
# The kit needs ngspice's HSPICE compatibility, which only .spiceinit can set before the netlist is read.
SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
setcs sourcepath = ( $sourcepath '{root}' )
"""
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doAnalyses|could not find|unknown (subckt|model)|no such", re.I | re.M)

# Model parameters in the order of the module, with the unit each is printed in
PARAMETERS = (
    ("BUFFER_A1", "buffer_a1", 1), ("BUFFER_A3", "buffer_a3", 1), ("BUFFER_A5", "buffer_a5", 1),
    ("BUFFER_B0", "buffer_b0_ps", 1e3), ("BUFFER_B2", "buffer_b2_ps", 1e3), ("BUFFER_B4", "buffer_b4_ps", 1e3),
    ("BUFFER_C0", "buffer_c0_ps2", 1e6), ("BUFFER_C2", "buffer_c2_ps2", 1e6),
    ("FOLLOWER_F1", "follower_f1", 1), ("FOLLOWER_F3", "follower_f3", 1), ("FOLLOWER_F5", "follower_f5", 1),
    ("TRACK_POLE_HZ", "track_pole_mhz", 1e-6),
    ("PEDESTAL_P0", "pedestal_p0_mv", 1e3), ("PEDESTAL_P1", "pedestal_p1", 1), ("PEDESTAL_P3", "pedestal_p3", 1),
    ("FEEDTHROUGH", "feedthrough_ppm", 1e6),
    ("SHIFTER_O1", "shifter_o1", 1), ("SHIFTER_O3", "shifter_o3", 1), ("SHIFTER_O5", "shifter_o5", 1),
    ("OUTPUT_POLE_HZ", "output_pole_mhz", 1e-6), ("OFFSET", "offset_mv", 1e3),
    ("OUTPUT_COMMON", "output_common_v", 1), ("NOISE_RMS", "noise_rms_uv", 1e6),
)


def spice(deck, folder, header, netlist, outputs):
    """Run one plain deck on the given models and cells in folder, checking every output file."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise MeasurementError(f"{deck}: the first line must be the deck's title")

    # Put the corner's models and cells under the title
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    # Run ngspice alone in its folder
    command.progress(PROGRAM, f"ngspice {Path(deck).name} in {folder}")
    log = folder / "run.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if status != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {status}"
        raise MeasurementError(f"ngspice failed on {Path(deck).name} ({reason}), see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasurementError(f"ngspice wrote no {name} for {Path(deck).name}, see {log}")
    return folder


def table(path, names, scale="time"):
    """Named columns of an ngspice wrdata table."""
    data = read_table(path, scale)
    return [data[scale]] + [column(data, name, path) for name in names]


def complex_table(path, names):
    """Frequency and complex columns of an ngspice wrdata table of an AC analysis."""
    lines = configuration.read_text(path, "AC table").splitlines()
    header = lines[0].split() if lines else []
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if header != expected:
        raise MeasurementError(f"{path}: columns {header} where {expected} were expected")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled row ({error})") from None
    if data.shape[1] != len(expected) or len(data) < 4:
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.isfinite(data).all():
        raise MeasurementError(f"{path}: data not all finite")
    return [data[:, 0]] + [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(names))]


def write_parameters(path, parameters, noise=True):
    """The model's parameter overrides, one line each, for the bench to include."""
    lines = []
    for name, _, _ in PARAMETERS:
        if name not in parameters:
            raise MeasurementError(f"parameter {name} is missing")
        value = parameters[name] if (noise or name != "NOISE_RMS") else 0.0
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is undecided ({value})")
        lines.append(f"    .{name}({value:.12e}),")
    lines.append(f"    .SEED({int(parameters.get('SEED', 1))})")
    Path(path).write_text("// Generated by model/bench.py from the block simulations of this run\n" + "\n".join(lines) + "\n")


def save_fit(path, parameters, corner, vdd):
    """The fitted parameters with their corner, for the long records that the make targets run."""
    record = {"generator": "model/bench.py", "corner": corner, "vdd": vdd, "parameters": parameters}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_fit(path):
    """Parameters, corner and supply saved by a model bench run."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, run the model bench at the corner first")
    try:
        record = json.loads(path.read_text())
        parameters = {name: float(record["parameters"][name]) for name, _, _ in PARAMETERS}
        return parameters, str(record["corner"]), float(record["vdd"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: garbled fit record ({error})") from None


def icarus(folder, parameters, frequency, amplitude, vdd, samples=64, noise=True, step_ps=1.0, name="held"):
    """Held differential output samples of the model for one tone, from Icarus."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / "fitted.svh", parameters, noise)
    record = folder / f"{name}.txt"
    if record.exists():
        record.unlink()
    binary = folder / f"{name}.vvp"
    settings = {"FREQUENCY": float(frequency), "AMPLITUDE": float(amplitude), "VDD": float(vdd),
                "SAMPLES": int(samples), "STEP_PS": float(step_ps)}
    overrides = [f"-Ptha_bench.{key}={value}" for key, value in settings.items()]
    compile_line = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *overrides,
                    f'-Ptha_bench.RECORD="{record}"', *map(str, MODEL_SOURCES)]
    for line in (compile_line, ["vvp", "-n", str(binary)]):
        result = subprocess.run(line, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise MeasurementError(f"{line[0]} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    time, held = table(record, ["held"])
    if len(held) != samples:
        raise MeasurementError(f"{record}: {len(held)} samples where {samples} were asked for")
    return held


def tone_figures(samples, cycles):
    """SFDR, HD2 and HD3 in dB of one coherent record."""
    result = spectrum.analyze(samples, cycles)
    return {"sfdr_db": result.sfdr_db, "hd2_db": result.hd2_db, "hd3_db": result.hd3_db,
            "fundamental_v": result.fundamental}
