# Datasheet results tests

import json
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "results.py"
RUN = "a made-up run of the tests"
PENDING_REASON = "54.3 dB at tt (58.1 ss_cold, 58.9 ff_hot), HD3 of the buffer;  see the failure record"
MODEL_REASON = "the model bench is not built yet"

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
"""

LIMITS = """
kind = "models"
kit = "sky130"
""" + CORNERS + """
[[spec]]
name = "gain"
figure = "sample.gain_db"
min = 10
unit = "dB"
about = "gain of the made-up macro"

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
min = 56
unit = "dB"
about = "made-up linearity"

[[spec]]
name = "sfdr_mismatch"
figure = "sfdr.sfdr_db"
{limit} = 56
samples = 3
unit = "dB"
about = "as sfdr, over mismatch"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "sfdr_stretch"
figure = "sfdr.sfdr_db"
min = 62
stretch = true
unit = "dB"
about = "as sfdr"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "power"
figure = "sample.power_mw"
max = 20
unit = "mW"
about = "all supply current"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "model_agreement"
figure = "model.sfdr_error_db"
max = 3
unit = "dB"
about = "model against the transistors"
corners = ["tt"]
reason = "typical only"
"""

CORE = """
include = "signoff/tha_core.limits.toml"

[[bench]]
name = "coupling"
command = "true"
"""

CORE_LIMITS = """
kind = "analog"
kit = "sky130"
""" + CORNERS + """
[[spec]]
name = "dummy_coupling"
figure = "coupling.coupling_ff"
max = 1
unit = "fF"
about = "made-up coupling"
"""

POWER = {"tt": 18.315108, "ss_cold": 10.10715246, "ff_hot": 36.5797278}


def macro_values(samples=(55.25, 57.5, 59.75)):
    values = [("gain", corner, value, "dB") for corner, value in zip(POWER, (12.5, 11.25, 13.0))]
    values += [("sfdr", corner, value, "dB") for corner, value in zip(POWER, (54.25, 58.0625, 58.9375))]
    values += [("sfdr_mismatch", f"tt sample {number}", value, "dB") for number, value in enumerate(samples, 1)]
    values += [("sfdr_stretch", "tt", 54.25, "dB"), ("power", "tt", POWER["tt"], "mW")]
    return values


def write_values(path, values, netlist):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},{netlist}"
                                               for row, where, value, unit in values]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_report(path, name, verdict, items, notes=(), figures=None):
    report = {"name": name, "verdict": verdict, "not_run": [], "figures": figures or {},
              "checks": {"spec": {"status": "open", "items": items, "notes": list(notes)}}}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))


def write_project(folder, limit="min", samples=(55.25, 57.5, 59.75), power=POWER):
    """A project with both configurations, the pending list and one made-up whole run."""
    signoff = folder / "signoff"
    signoff.mkdir(parents=True, exist_ok=True)
    (signoff / "tha.limits.toml").write_text(LIMITS.replace("{limit}", limit))
    (signoff / "tha.toml").write_text('include = "signoff/tha.limits.toml"\n')
    (signoff / "tha_core.limits.toml").write_text(CORE_LIMITS)
    (signoff / "tha_core.toml").write_text(CORE)
    (signoff / "pending").write_text(
        "# Rows not met yet\n\n"
        f"tha:spec:sfdr  {PENDING_REASON}\n"
        "tha:spec:sfdr_mismatch  worst sample below the limit\n"
        f"tha:spec:model_agreement  {MODEL_REASON}\n"
        "model  the model is not built yet\n")

    # Write the macro's run
    run = folder / "build" / "signoff" / "tha"
    write_values(run / "spec" / "values.csv", macro_values(samples), "schematic")
    items = [{"name": "gain", "status": "pass"}, {"name": "sfdr", "status": "fail"},
             {"name": "sfdr_mismatch", "status": "fail"}, {"name": "power", "status": "pass"},
             {"name": "model_agreement", "status": "fail"}]
    write_report(run / "report.json", "tha", "OPEN", items,
                 ["stretch row sfdr_stretch, missed on the schematic: 54.25 dB (at least 62) at tt"])
    for corner, value in power.items():
        log = run / "spec" / "sample" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"No. of Data Rows : 100\nsupply_a = -1e-2\npower_mw = {value:.10e}\nsource_min_v = 0.2\n")

    # Write the core's run
    run = folder / "build" / "signoff" / "tha_core"
    write_values(run / "spec" / "values.csv", [("dummy_coupling", corner, 0.25, "fF") for corner in POWER], "layout")
    write_report(run / "report.json", "tha_core", "PASS", [{"name": "dummy_coupling", "status": "pass"}],
                 figures={"tha_core.area_um2": 3876.736, "tha_core.wiring_fF": 199.13331})
    return folder


def run(folder, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", RUN, *extra], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    output = folder / "doc" / "results.rst"
    return result, output.read_text() if output.exists() else None


def table_row(text, name):
    """Cells of one row of the first list-table, each a list of its lines."""
    lines = text.split(f"   * - ``{name}``\n", 1)[1].split("   * - ", 1)[0].splitlines()
    cells = []
    for line in lines:
        if line and not line.startswith(" "):
            break
        if line.startswith("     -"):
            cells.append([line[7:]])
        elif line.strip():
            cells[-1].append(line.strip())
    return cells


def failed(result, text):
    assert result.returncode != 0
    assert text is None, "a failed run must write no file"
    assert "error:" in result.stderr
    return result.stderr


@pytest.fixture
def project(tmp_path):
    return write_project(tmp_path)


# Rows of a good run

def test_header_names_the_run(project):
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    assert text.startswith(".. Generated by scripts/results.py")
    assert "Do not edit it by hand" in text.splitlines()[1]
    assert f"Every figure below comes from {RUN}." in text
    assert "results: wrote doc/results.rst" in result.stderr


def test_met_row(project):
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    assert table_row(text, "gain") == [["gain of the made-up macro"], ["at least 10 dB"], ["12.5"], ["11.25"],
                                       ["13"], ["transistors, core extracted"], ["met"]]


def test_pending_row_copies_its_reason(project):
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    cells = table_row(text, "sfdr")
    assert cells[2:5] == [["54.25"], ["58.06"], ["58.94"]]
    assert cells[-1] == ["missed and pending", PENDING_REASON]


def test_stretch_row(project):
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    assert table_row(text, "sfdr_stretch")[2:] == [["54.25"], [""], [""], ["transistors, core extracted"],
                                                   ["missed, stretch (gates nothing)"]]


def test_row_not_measured_and_pending(project):
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    assert table_row(text, "model_agreement")[2:] == [["not measured"], [""], [""], ["model against transistors"],
                                                      ["not measured", MODEL_REASON]]


def test_pending_key_with_a_wildcard(project):
    pending = project / "signoff" / "pending"
    pending.write_text(pending.read_text().replace("tha:spec:model_agreement", "tha:spec:model_*"))
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    assert table_row(text, "model_agreement")[-1] == ["not measured", MODEL_REASON]


def test_core_row_and_verdicts(project):
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    assert table_row(text, "dummy_coupling")[-2:] == [["extracted core"], ["met"]]
    assert "     - 3876.7 um2\n" in text and "     - 199.1 fF\n" in text
    assert "``signoff run signoff/tha.toml``\n     - ``SIGNOFF OPEN``" in text
    assert "``signoff run signoff/tha_core.toml``\n     - ``SIGNOFF PASS``" in text


@pytest.mark.parametrize("limit, samples, worst", [
    ("min", (55.25, 57.5, 59.75), "worst 55.25 (sample 1 of 3)"),
    ("min", (59.75, 57.5, 55.25), "worst 55.25 (sample 3 of 3)"),
    ("max", (55.25, 57.5, 59.75), "worst 59.75 (sample 3 of 3)"),
    ("max", (59.75, 57.5, 55.25), "worst 59.75 (sample 1 of 3)"),
])
def test_mismatch_worst_and_range(tmp_path, limit, samples, worst):
    result, text = run(write_project(tmp_path, limit=limit, samples=samples))
    assert result.returncode == 0, result.stderr
    assert table_row(text, "sfdr_mismatch")[2:5] == [[f"{worst}, range 55.25 to 59.75"], [""], [""]]


def test_power_table(project):
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    table = text.split(".. list-table:: Power at each corner", 1)[1].split("\n\n", 2)[1]
    lines = [line[7:] for line in table.splitlines()]
    assert lines[5:] == ["tt", "tt", "1.8 V", "27 C", "18.32 mW",
                         "ss_cold", "ss", "1.62 V", "-40 C", "10.11 mW",
                         "ff_hot", "ff", "1.98 V", "125 C", "36.58 mW"]
    assert "The row ``power`` holds it to at most 20 mW at tt." in text


# Inputs that must fail

def test_power_log_of_another_run_fails(tmp_path):
    result, text = run(write_project(tmp_path, power=dict(POWER, tt=17.5)))
    assert "from another run" in failed(result, text)


def test_power_printed_twice_fails(project):
    with open(project / "build/signoff/tha/spec/sample/ss_cold/run.log", "a") as log:
        log.write("power_mw = 1.2e+01\n")
    assert "2 lines 'power_mw = X', one needed" in failed(*run(project))


LOW_ROW = """
[[spec]]
name = "sfdr_low"
figure = "sfdr.sfdr_db"
min = 56
unit = "dB"
about = "as sfdr, at a low tone"
at = {fin = 19.53125e6}
"""


def add_low_row(project, places=("tt fin=19531250.0", "ss_cold fin=19531250.0", "ff_hot fin=19531250.0")):
    config = project / "signoff" / "tha.toml"
    config.write_text(config.read_text() + LOW_ROW)
    values = project / "build/signoff/tha/spec/values.csv"
    values.write_text(values.read_text() + "".join(f"sfdr_low,{place},{value},dB,schematic\n"
                                                   for place, value in zip(places, (53.0625, 49.4375, 50.1875))))
    report = project / "build/signoff/tha/report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"].append({"name": "sfdr_low", "status": "fail"})
    report.write_text(json.dumps(data))


def test_row_with_conditions_at_each_corner(project):
    add_low_row(project)
    result, text = run(project)
    assert result.returncode == 0, result.stderr
    cells = table_row(text, "sfdr_low")
    assert [cell[0] for cell in cells[2:5]] == ["53.06", "49.44", "50.19"]
    assert cells[-1] == ["missed"]


@pytest.mark.parametrize("places", [
    ("tt", "ss_cold fin=19531250.0", "ff_hot fin=19531250.0"),
    ("tt fin=19531250.0", "ss_cold rate=19531250.0", "ff_hot fin=19531250.0"),
    ("tt fin=19531250.0", "ss_cold fin", "ff_hot fin=19531250.0"),
], ids=["without", "other", "garbled"])
def test_row_with_conditions_needs_them(project, places):
    add_low_row(project, places)
    failed(*run(project))


def test_conditions_on_a_row_without_them_fail(project):
    values = project / "build/signoff/tha/spec/values.csv"
    values.write_text(values.read_text().replace("gain,tt,", "gain,tt fin=1,"))
    assert "does not set the conditions of row gain (none)" in failed(*run(project))


def test_missing_power_log_fails(project):
    (project / "build/signoff/tha/spec/sample/ff_hot/run.log").unlink()
    assert "no such file" in failed(*run(project))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("12.5,dB", "12.5x,dB"),
    lambda text: text.replace("gain,ss_cold,11.25,dB,schematic", "gain,ss_cold,11.25,dB"),
    lambda text: text.replace("row,where", "row;where"),
    lambda text: text.replace("gain,ss_cold", "gain,slow"),
    lambda text: text.replace("gain,ss_cold,11.25,dB", "gain,ss_cold,11.25,mV"),
    lambda text: text + "gain,tt,12.5,dB,schematic\n",
    lambda text: text + "unknown,tt,1,dB,schematic\n",
    lambda text: text.replace("tt sample 3", "tt sample 4"),
    lambda text: "",
], ids=["number", "fields", "header", "corner", "unit", "twice", "row", "sample", "empty"])
def test_garbled_values_fail(project, edit):
    values = project / "build/signoff/tha/spec/values.csv"
    values.write_text(edit(values.read_text()))
    failed(*run(project))


def test_missing_report_fails(project):
    (project / "build/signoff/tha/report.json").unlink()
    assert "report.json: no such file" in failed(*run(project))


def test_partial_run_fails(project):
    report = project / "build/signoff/tha_core/report.json"
    report.write_text(report.read_text().replace('"PASS"', '"PARTIAL"'))
    assert "not one of a whole run" in failed(*run(project))


def test_row_without_value_or_pending_entry_fails(project):
    values = project / "build/signoff/tha/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("gain,")))
    assert "row gain has no value at tt, ss_cold, ff_hot and no pending entry" in failed(*run(project))


def test_corner_without_value_or_pending_entry_fails(project):
    values = project / "build/signoff/tha/spec/values.csv"
    values.write_text(values.read_text().replace("gain,ff_hot,13.0,dB,schematic\n", ""))
    assert "row gain has no value at ff_hot" in failed(*run(project))


def test_garbled_pending_line_fails(project):
    with open(project / "signoff" / "pending", "a") as pending:
        pending.write("tha:spec:gain\n")
    assert "not 'KEY  reason'" in failed(*run(project))


def test_empty_run_name_fails(project):
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", " "], cwd=project,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (project / "doc" / "results.rst").exists()
