# Crossing table tests

import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "crossings.py"

CORNERS = """
[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
"""

BENCHES_AND_ROWS = """
[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "clock"
deck = "benches/clock.sp"

[[spec]]
name = "margin"
figure = "loop.margin_deg"
min = 60
unit = "degrees"

[[spec]]
name = "drop"
figure = "loop.drop_v"
min = 0.27
max = 0.33
unit = "V"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "typical only"
"""

ARGUMENTS = ["--corners", "cold", "hot", "--benches", "loop", "clock", "--printed", "clock.skew_ps"]


def write_run(folder, corner, bench, status, rows=(), log=None, values=True):
    """One run record as make crossings leaves it; rows are (name, value, unit, verdict)."""
    record = folder / corner / bench
    record.mkdir(parents=True)
    (record / "status").write_text(f"{status}\n")
    output = [f"{bench} {corner}: figures"]
    output += [f"row {name}, {verdict}: {value} {unit} (limit) at {corner}" for name, value, unit, verdict in rows]
    (record / "output.txt").write_text("\n".join(output + ["Not a sign-off."]) + "\n")
    if values:
        lines = ["row,where,value,unit,netlist"] + [f"{name},{corner},{value},{unit},schematic"
                                                   for name, value, unit, _ in rows]
        (record / "values.csv").write_text("\n".join(lines) + "\n")
    if log is not None:
        (record / "run.log").write_text(log)
    (record / "netlists").write_text("tha_bias.schematic.spice\ntha_core.spice\n")
    return record


def loop_rows(margin, drop=0.3, power=12.0):
    def verdict(good):
        return "met on the schematic" if good else "missed on the schematic"
    return [("margin", margin, "degrees", verdict(margin >= 60)),
            ("drop", drop, "V", verdict(0.27 <= drop <= 0.33)),
            ("power", power, "mW", verdict(power <= 20))]


@pytest.fixture
def project(tmp_path):
    """A configuration with an include and a run folder where every row is met."""
    (tmp_path / "rows.toml").write_text(BENCHES_AND_ROWS)
    (tmp_path / "crossings.toml").write_text('include = "rows.toml"\n' + CORNERS)
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "commit").write_text("0123456789ab\n")
    write_run(runs, "cold", "loop", 0, loop_rows(71.5))
    write_run(runs, "hot", "loop", 0, loop_rows(65.25, drop=0.31))
    write_run(runs, "cold", "clock", 0, log="skew_ps = 33.38\nedge =  5e-11\n")
    write_run(runs, "hot", "clock", 0, log="skew_ps = 28.5\n")
    return tmp_path


def run(project, *extra, runs="runs", arguments=ARGUMENTS):
    command = [sys.executable, str(SCRIPT), str(project / runs), "--config", str(project / "crossings.toml"),
               "--root", str(project), *arguments, *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def table_line(stdout, bench, row):
    for line in stdout.splitlines():
        if line.split()[:2] == [bench, row]:
            return line
    raise AssertionError(f"no line for {bench} {row} in\n{stdout}")


# Tables of good runs

def test_every_row_met(project):
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "commit 0123456789ab, tha_core extracted, every other cell on its schematic" in result.stdout
    assert "hot: ff, 1.62 V, 125 C, res high, cap high" in result.stdout
    assert "cold: ss, 1.62 V, -40 C, RC nominal" in result.stdout
    assert table_line(result.stdout, "loop", "margin").split()[-4:] == ["71.50", "met", "65.25", "met"]
    assert "0.27 to 0.33 V" in table_line(result.stdout, "loop", "drop")
    assert table_line(result.stdout, "clock", "skew_ps").split()[-4:] == ["33.38", "printed", "28.50", "printed"]
    assert "0 of 4 runs missed" in result.stdout
    assert "reading" in result.stderr


def test_schematic_only_runs(project):
    for record in (project / "runs").glob("*/*"):
        (record / "netlists").write_text("tha_bias.schematic.spice\ntha_core.schematic.spice\n")
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "commit 0123456789ab, every cell on its schematic" in result.stdout


def test_typical_only_row_is_printed_not_judged(project):
    # Signoff judges power against its limit at any corner; the table shows it as typical only
    for entry in (project / "runs" / "hot" / "loop").iterdir():
        entry.unlink()
    (project / "runs" / "hot" / "loop").rmdir()
    write_run(project / "runs", "hot", "loop", 1, loop_rows(65.25, power=25.0))
    result = run(project)
    assert result.returncode == 0, result.stderr
    line = table_line(result.stdout, "loop", "power")
    assert line.split()[-6:] == ["12.00", "typical", "only", "25.00", "typical", "only"]


def test_table_for_the_document(project):
    result = run(project, "--rst", str(project / "table.rst"))
    assert result.returncode == 0, result.stderr
    text = (project / "table.rst").read_text()
    assert text.startswith(".. list-table:: Crossing runs of commit 0123456789ab, tha_core extracted")
    assert "     - hot (ff, 1.62 V, 125 C, res high, cap high)" in text
    assert "   * - loop\n     - margin\n     - at least 60 degrees\n     - 71.50 met\n     - 65.25 met" in text


# Misses

@pytest.mark.parametrize("cold, hot", [(71.5, 55.0), (55.0, 71.5)])
def test_missed_row_in_its_own_column(project, cold, hot):
    runs = project / "runs"
    for corner, margin in (("cold", cold), ("hot", hot)):
        record = runs / corner / "loop"
        for entry in record.iterdir():
            entry.unlink()
        record.rmdir()
        write_run(runs, corner, "loop", 0 if margin >= 60 else 1, loop_rows(margin))
    result = run(project)
    assert result.returncode == 1
    cells = table_line(result.stdout, "loop", "margin").split()[-4:]
    assert cells == [f"{cold:.2f}", "met" if cold >= 60 else "missed", f"{hot:.2f}", "met" if hot >= 60 else "missed"]
    corner = "cold" if cold < 60 else "hot"
    assert f"loop at {corner}: margin 55.00 missed" in result.stdout
    assert "1 of 4 runs missed" in result.stdout


def test_negative_margin_keeps_its_sign(project):
    record = project / "runs" / "hot" / "loop"
    for entry in record.iterdir():
        entry.unlink()
    record.rmdir()
    write_run(project / "runs", "hot", "loop", 1, loop_rows(65.25, drop=-0.02724))
    result = run(project)
    assert result.returncode == 1
    assert table_line(result.stdout, "loop", "drop").split()[-2:] == ["-0.02724", "missed"]


def test_failed_run_shows_no_figure(project):
    record = project / "runs" / "cold" / "loop"
    for entry in record.iterdir():
        entry.unlink()
    record.rmdir()
    record = write_run(project / "runs", "cold", "loop", 1, values=False)
    (record / "output.txt").write_text("loop cold: measure margin failed; see run.log\nNot a sign-off.\n")
    result = run(project)
    assert result.returncode == 1
    assert table_line(result.stdout, "loop", "margin").split()[-4:] == ["no", "figure", "65.25", "met"]
    assert "loop at cold: signoff exit 1: loop cold: measure margin failed" in result.stdout


def test_failed_run_with_every_row_met_is_a_miss(project):
    (project / "runs" / "hot" / "loop" / "status").write_text("1\n")
    result = run(project)
    assert result.returncode == 1
    assert "loop at hot: signoff exit 1: loop hot: figures" in result.stdout
    assert "1 of 4 runs missed" in result.stdout


def test_post_script_figure_and_row_order(project):
    # Rows of the including file follow those of the included file
    (project / "crossings.toml").write_text((project / "crossings.toml").read_text() + """
[[spec]]
name = "settle"
figure = "loop.settle_ns"
max = 2
unit = "ns"
""")
    for corner, settle, gain in (("cold", 1.5, 0.97), ("hot", 2.5, 0.91)):
        record = project / "runs" / corner / "loop"
        rows = loop_rows(71.5) + [("settle", settle, "ns", "met on" if settle <= 2 else "missed on")]
        (record / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
            f"{name},{corner},{value},{unit},schematic\n" for name, value, unit, _ in rows))
        (record / "output.txt").write_text("".join(
            f"row {name}, {verdict}: {value} {unit} at {corner}\n" for name, value, unit, verdict in rows))
        (record / "run.log").write_text("settle_ns = 1\n")
        (record / "post.log").write_text(f"analysis.loop: read\ngain = {gain}\n")
    result = run(project, "--printed", "clock.skew_ps", "loop.gain")
    assert result.returncode == 1
    names = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("loop ") and not line.startswith("loop at ")]
    assert names == ["margin", "drop", "power", "settle", "gain"]
    assert table_line(result.stdout, "loop", "gain").split()[-4:] == ["0.9700", "printed", "0.9100", "printed"]
    assert table_line(result.stdout, "loop", "settle").split()[-2:] == ["2.500", "missed"]


def test_missing_printed_figure_is_a_miss(project):
    (project / "runs" / "hot" / "clock" / "run.log").write_text("error: measure skew failed\n")
    result = run(project)
    assert result.returncode == 1
    assert table_line(result.stdout, "clock", "skew_ps").split()[-3:] == ["printed", "no", "figure"]
    assert "clock at hot: skew_ps no figure" in result.stdout


# Missing and garbled inputs

def remove(path):
    def edit(project):
        (project / path).unlink()
    return edit


def replace(path, text):
    def edit(project):
        (project / path).write_text(text)
    return edit


def substitute(path, old, new):
    def edit(project):
        target = project / path
        target.write_text(target.read_text().replace(old, new))
    return edit


@pytest.mark.parametrize("edit, message", [
    (remove("runs/commit"), "commit: no such file"),
    (replace("runs/commit", "not a commit\n"), "is not a commit"),
    (remove("runs/hot/loop/status"), "status: no such file"),
    (replace("runs/hot/loop/status", "one\n"), "is not a number"),
    (remove("runs/hot/loop/output.txt"), "output.txt: no such file"),
    (remove("runs/hot/loop/values.csv"), "values.csv: no such file"),
    (replace("runs/hot/loop/values.csv", ""), "empty file"),
    (substitute("runs/hot/loop/values.csv", "row,where", "name,where"), "header"),
    (substitute("runs/hot/loop/values.csv", "65.25", "65.x"), "'65.x' is not a number"),
    (substitute("runs/hot/loop/values.csv", "65.25", "nan"), "not finite"),
    (substitute("runs/hot/loop/values.csv", "margin,hot", "margin,cold"), "figure at cold, not hot"),
    (substitute("runs/hot/loop/values.csv", ",schematic\n", "\n"), "4 fields"),
    (substitute("runs/hot/loop/output.txt", "row margin, met", "row margin met"), "unparsed verdict line"),
    (substitute("runs/hot/loop/output.txt", "row margin,", "margin,"), "row margin has no figure or verdict"),
    (remove("runs/cold/clock/run.log"), "run.log: no such file"),
    (remove("runs/cold/clock/netlists"), "netlists: no such file"),
    (replace("runs/cold/clock/netlists", "tha_core.gds\n"), "'tha_core.gds' is not a netlist file"),
    (replace("crossings.toml", "[[corner]\n"), "not TOML"),
    (remove("rows.toml"), "rows.toml: no such file"),
])
def test_garbled_input_fails(project, edit, message):
    edit(project)
    result = run(project)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_run_folder_fails(project):
    result = run(project, runs="elsewhere")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "does not exist" in result.stderr


def test_missing_run_of_a_listed_corner_fails(project):
    (project / "crossings.toml").write_text(
        (project / "crossings.toml").read_text() + '\n[[corner]]\nname = "third"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    arguments = ARGUMENTS[:3] + ["third"] + ARGUMENTS[3:]
    result = run(project, arguments=arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "third/loop/status: no such file" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "cold", "nowhere", "--benches", "loop"], "corner nowhere is not in"),
    (["--corners", "cold", "--benches", "loop", "nobench"], "bench nobench is not in"),
    (["--corners", "cold", "--benches", "loop", "--printed", "skew_ps"], "is not BENCH.NAME"),
])
def test_unknown_names_fail(project, arguments, message):
    result = run(project, arguments=arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
