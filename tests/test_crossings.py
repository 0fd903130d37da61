# Crossing map tests

import filecmp
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from file_edits import remove, replace, substitute

SCRIPT = ROOT / "scripts" / "crossings.py"
CORNERS_SCRIPT = ROOT / "scripts" / "map_corners.py"
RUNS_SCRIPT = ROOT / "scripts" / "crossing_runs.py"
MAP = ROOT / "benches" / "crossings.toml"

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


def split(line):
    return re.split(r" {2,}", line.strip())


def bench_table(stdout, bench):
    """Header and lines of one bench's table, each cell as printed."""
    lines = stdout.splitlines()
    if bench not in lines:
        raise AssertionError(f"no table for {bench} in\n{stdout}")
    table = []
    for line in lines[lines.index(bench) + 1:]:
        if not line:
            break
        table.append(split(line))
    return table


def cell(stdout, bench, point, name):
    table = bench_table(stdout, bench)
    column = table[0].index(name)
    for line in table[2:]:
        if line[0] == point:
            return line[column]
    raise AssertionError(f"no line for {point} in the {bench} table of\n{stdout}")


def worst_line(stdout, bench, row):
    for line in stdout.splitlines():
        if split(line)[:2] == [bench, row]:
            return split(line)[3:]
    raise AssertionError(f"no worst line for {bench} {row} in\n{stdout}")


def rewrite_loop(project, corner, status, rows):
    record = project / "runs" / corner / "loop"
    for entry in record.iterdir():
        entry.unlink()
    record.rmdir()
    return write_run(project / "runs", corner, "loop", status, rows)


# Tables of good runs

def test_every_row_met(project):
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "Crossing map of commit 0123456789ab, tha_core extracted, every other cell on its schematic" in result.stdout
    assert "hot: ff, 1.62 V, 125 C, res high, cap high" in result.stdout
    assert "cold: ss, 1.62 V, -40 C, RC nominal" in result.stdout
    assert bench_table(result.stdout, "loop")[0] == ["point", "margin", "drop", "power"]
    assert bench_table(result.stdout, "loop")[1] == ["limit", "at least 60 degrees", "0.27 to 0.33 V", "at most 20 mW"]
    assert cell(result.stdout, "loop", "cold", "margin") == "71.50 met"
    assert cell(result.stdout, "loop", "hot", "margin") == "65.25 met"
    assert cell(result.stdout, "clock", "cold", "skew_ps") == "33.38 printed"
    assert cell(result.stdout, "clock", "hot", "skew_ps") == "28.50 printed"
    assert "Misses\n  none\n0 of 4 runs missed" in result.stdout
    assert "reading" in result.stderr


def test_points_default_to_the_corners_of_the_file(project):
    # A corner of an included file is not a point of the map
    rows = project / "rows.toml"
    rows.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n' + rows.read_text())
    result = run(project, arguments=["--benches", "loop", "clock", "--printed", "clock.skew_ps"])
    assert result.returncode == 0, result.stderr
    assert [line[0] for line in bench_table(result.stdout, "loop")[2:]] == ["cold", "hot"]
    assert "tt:" not in result.stdout


def test_schematic_only_runs(project):
    for record in (project / "runs").glob("*/*"):
        (record / "netlists").write_text("tha_bias.schematic.spice\ntha_core.schematic.spice\n")
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "commit 0123456789ab, every cell on its schematic" in result.stdout


def test_row_of_other_corners_is_printed_not_judged(project):
    # Signoff judges power against its limit at any corner; the table shows it as not judged there
    rewrite_loop(project, "hot", 1, loop_rows(65.25, power=25.0))
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert cell(result.stdout, "loop", "cold", "power") == "12.00 not judged here"
    assert cell(result.stdout, "loop", "hot", "power") == "25.00 not judged here"
    with pytest.raises(AssertionError):
        worst_line(result.stdout, "loop", "power")


def test_row_is_judged_at_a_corner_of_its_list(project):
    # make main runs the benches at tt, where function_typical, which names tt, must count
    rows = project / "rows.toml"
    rows.write_text(rows.read_text().replace('corners = ["tt"]', 'corners = ["hot"]'))
    rewrite_loop(project, "hot", 1, loop_rows(65.25, power=25.0))
    result = run(project)
    assert result.returncode == 1
    assert cell(result.stdout, "loop", "cold", "power") == "12.00 not judged here"
    assert cell(result.stdout, "loop", "hot", "power") == "25.00 missed"
    assert "  hot loop power: 25.00 mW, limit at most 20 mW\n" in result.stdout


def test_title_names_the_job(project):
    result = run(project, "--title", "Main job")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("Main job of commit 0123456789ab, tha_core extracted")


def test_tables_for_the_document(project):
    result = run(project, "--rst", str(project / "table.rst"))
    assert result.returncode == 0, result.stderr
    text = (project / "table.rst").read_text()
    assert text.startswith(".. Generated by scripts/crossings.py from the run records in ")
    assert "\n\nCrossing map of commit 0123456789ab, tha_core extracted" in text
    assert "   * - hot\n     - ff\n     - 1.62\n     - 125\n     - res high, cap high" in text
    assert ".. list-table:: The loop bench at each point\n   :header-rows: 2" in text
    assert "   * - Limit\n     - at least 60 degrees\n     - 0.27 to 0.33 V" in text
    assert "   * - cold\n     - 71.50 met\n     - 0.3000 met\n     - 12.00 not judged here" in text
    assert "   * - loop\n     - margin\n     - at least 60 degrees\n     - 65.25 met\n     - hot\n     - 0 of 2" in text
    assert "0 of 4 runs missed a row or failed." in text


@pytest.mark.parametrize("cold, hot, at", [(71.5, 65.25, "hot"), (65.25, 71.5, "cold")])
def test_worst_margin_either_way(project, cold, hot, at):
    rewrite_loop(project, "cold", 0, loop_rows(cold))
    rewrite_loop(project, "hot", 0, loop_rows(hot))
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert worst_line(result.stdout, "loop", "margin") == ["65.25 met", at, "0 of 2"]


@pytest.mark.parametrize("cold, hot, at", [(0.32, 0.285, "cold"), (0.285, 0.32, "hot")])
def test_worst_of_a_range_is_nearest_its_bound(project, cold, hot, at):
    # 0.32 V is 0.01 V inside the top bound, 0.285 V is 0.015 V inside the bottom one
    rewrite_loop(project, "cold", 0, loop_rows(71.5, drop=cold))
    rewrite_loop(project, "hot", 0, loop_rows(71.5, drop=hot))
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert worst_line(result.stdout, "loop", "drop") == ["0.3200 met", at, "0 of 2"]


# Rows that set conditions

def test_row_with_conditions_is_read_at_its_corner(project):
    # A row of the sfdr_low kind: its figure and verdict name the corner, then the parameter
    rows = project / "rows.toml"
    rows.write_text(rows.read_text() + '\n[[spec]]\nname = "slow_margin"\nfigure = "loop.margin_deg"\nmin = 60\n'
                    'unit = "degrees"\nat = {rate = 50e6}\n')
    for corner, margin in (("cold", 62.5), ("hot", 58.0)):
        record = project / "runs" / corner / "loop"
        verdict = "met" if margin >= 60 else "missed"
        with open(record / "values.csv", "a") as values:
            values.write(f"slow_margin,{corner} rate=50000000.0,{margin},degrees,schematic\n")
        with open(record / "output.txt", "a") as output:
            output.write(f"row slow_margin, {verdict} on the schematic: {margin} degrees (at least 60) "
                         f"at {corner} rate=50000000.0\n")
    (project / "runs" / "hot" / "loop" / "status").write_text("1\n")
    result = run(project)
    assert result.returncode == 1
    assert cell(result.stdout, "loop", "cold", "slow_margin") == "62.50 met"
    assert cell(result.stdout, "loop", "hot", "slow_margin") == "58.00 missed"
    assert "  hot loop slow_margin: 58.00 degrees, limit at least 60 degrees\n" in result.stdout


# Misses

@pytest.mark.parametrize("cold, hot", [(71.5, 55.0), (55.0, 71.5)])
def test_missed_row_at_its_own_point(project, cold, hot):
    for corner, margin in (("cold", cold), ("hot", hot)):
        rewrite_loop(project, corner, 0 if margin >= 60 else 1, loop_rows(margin))
    result = run(project, "--rst", str(project / "table.rst"))
    assert result.returncode == 1
    for corner, margin in (("cold", cold), ("hot", hot)):
        verdict = "met" if margin >= 60 else "missed"
        assert cell(result.stdout, "loop", corner, "margin") == f"{margin:.2f} {verdict}"
    corner = "cold" if cold < 60 else "hot"
    assert f"  {corner} loop margin: 55.00 degrees, limit at least 60 degrees\n" in result.stdout
    assert worst_line(result.stdout, "loop", "margin") == ["55.00 missed", corner, "1 of 2"]
    assert "1 of 4 runs missed" in result.stdout
    assert f"* {corner} loop margin: 55.00 degrees, limit at least 60 degrees" in (project / "table.rst").read_text()


def test_negative_margin_keeps_its_sign(project):
    rewrite_loop(project, "hot", 1, loop_rows(65.25, drop=-0.02724))
    result = run(project)
    assert result.returncode == 1
    assert cell(result.stdout, "loop", "hot", "drop") == "-0.02724 missed"
    assert "hot loop drop: -0.02724 V, limit 0.27 to 0.33 V" in result.stdout


def test_failed_run_shows_no_figure(project):
    record = rewrite_loop(project, "cold", 1, [])
    (record / "values.csv").unlink()
    (record / "output.txt").write_text("loop cold: measure margin failed; see run.log\nNot a sign-off.\n")
    result = run(project)
    assert result.returncode == 1
    assert cell(result.stdout, "loop", "cold", "margin") == "no figure"
    assert cell(result.stdout, "loop", "hot", "margin") == "65.25 met"
    assert "cold loop margin: no figure, limit at least 60 degrees" in result.stdout
    assert "cold loop: signoff exit 1: loop cold: measure margin failed" in result.stdout
    assert worst_line(result.stdout, "loop", "margin") == ["65.25 met", "hot", "1 of 2"]


def test_failed_run_with_every_row_met_is_a_miss(project):
    (project / "runs" / "hot" / "loop" / "status").write_text("1\n")
    result = run(project)
    assert result.returncode == 1
    assert "hot loop: signoff exit 1: loop hot: figures" in result.stdout
    assert "1 of 4 runs missed" in result.stdout


def test_post_script_figure_and_column_order(project):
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
    assert bench_table(result.stdout, "loop")[0] == ["point", "margin", "drop", "power", "settle", "gain"]
    assert cell(result.stdout, "loop", "cold", "gain") == "0.9700 printed"
    assert cell(result.stdout, "loop", "hot", "gain") == "0.9100 printed"
    assert cell(result.stdout, "loop", "hot", "settle") == "2.500 missed"
    assert "hot loop settle: 2.500 ns, limit at most 2 ns" in result.stdout


def test_missing_printed_figure_is_a_miss(project):
    (project / "runs" / "hot" / "clock" / "run.log").write_text("error: measure skew failed\n")
    result = run(project, "--rst", str(project / "table.rst"))
    assert result.returncode == 1
    assert cell(result.stdout, "clock", "hot", "skew_ps") == "no figure"
    assert "hot clock skew_ps: no figure, printed without a row" in result.stdout
    assert "     - no figure" in (project / "table.rst").read_text()


# Missing and garbled inputs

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
    (substitute("runs/hot/loop/values.csv", "margin,hot", "margin,cold rate=1"), "figure at cold rate=1, not hot"),
    (substitute("runs/hot/loop/values.csv", "margin,hot", "margin,hot rate"), "figure at hot rate, not hot"),
    (substitute("runs/hot/loop/output.txt", "at hot\n", "at cold rate=1\n"), "verdict at cold, not hot"),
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


# Corners of the map

def test_committed_map_matches_its_generator(tmp_path):
    result = subprocess.run([sys.executable, str(CORNERS_SCRIPT), str(tmp_path / "crossings.toml")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert filecmp.cmp(tmp_path / "crossings.toml", MAP, shallow=False), \
        "benches/crossings.toml differs from python3 scripts/map_corners.py benches/crossings.toml"


@pytest.mark.parametrize("argument", ["--help", "points.txt"])
def test_map_generator_writes_no_stray_file(tmp_path, argument):
    result = subprocess.run([sys.executable, str(CORNERS_SCRIPT), argument],
                            capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert list(tmp_path.iterdir()) == []
    assert (result.returncode == 0) == (argument == "--help")


def test_map_points_and_passives():
    text = MAP.read_text()
    assert "Generated by python3 scripts/map_corners.py benches/crossings.toml" in text
    data = tomllib.loads(text)
    assert data["include"] == "signoff/tha.toml"
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert len(corners) == len(data["corner"]) == 50
    assert sum(corner["temp"] == 125 for corner in corners.values()) == 30
    assert corners["ss_1v62_m40"] == {"name": "ss_1v62_m40", "process": "ss", "vdd": 1.62, "temp": -40,
                                     "res": "high", "cap": "high"}
    assert corners["ff_1v98_27"]["res"] == corners["ff_1v98_27"]["cap"] == "low"
    assert "res" not in corners["sf_1v62_27"] and "cap" not in corners["fs_1v98_m40"]
    assert corners["ff_1v98_125_rc_high"]["res"] == corners["ff_1v98_125_rc_high"]["cap"] == "high"
    assert corners["ss_1v62_125_rc_low"]["res"] == "low"
    assert "res" not in corners["tt_1v98_125_rc_nominal"]


# Runs of the map

FAKE_SIGNOFF = '''#!{python}
# Stand-in that leaves a run's files, missing the loop bench at hot
import sys
from pathlib import Path

words = sys.argv[1:]
bench, point = words[2], words[words.index("--corner") + 1]
out = Path(words[words.index("--out") + 1])
assert words[words.index("--samples") + 1] == "0" and words[words.index("-j") + 1] == "1"
settings = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
folder = "_".join([point, *(setting.replace("=", "_") for setting in settings)])
(out / "spec" / bench / folder).mkdir(parents=True)
(out / "netlists").mkdir()
(out / "netlists" / "tha_core.spice").write_text("")
margin = 55.0 if (bench, point) == ("loop", "hot") else 71.5
rows = [("margin", margin, "degrees"), ("drop", 0.3, "V"), ("power", 12.0, "mW")] if bench == "loop" else []
(out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\\n" + "".join(
    f"{{name}},{{point}},{{value}},{{unit}},extracted\\n" for name, value, unit in rows))
(out / "spec" / bench / folder / "run.log").write_text(f"skew_ps = {{30 + len(settings)}}\\n")
for name, value, unit in rows:
    verdict = "missed" if value == 55.0 else "met"
    print(f"row {{name}}, {{verdict}} on the layout: {{value}} {{unit}} at {{point}}")
sys.exit(1 if margin < 60 else 0)
'''


@pytest.fixture
def fake_path(tmp_path):
    """A PATH whose signoff is the stand-in, with git beside it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text(FAKE_SIGNOFF.format(python=sys.executable))
    (folder / "signoff").chmod(0o755)
    (folder / "git").symlink_to(subprocess.run(["which", "git"], capture_output=True, text=True).stdout.strip())
    return folder


def run_map(project, path, *extra):
    command = [sys.executable, str(RUNS_SCRIPT), str(project / "crossings.toml"), str(project / "runs"),
               "--root", str(project), "--benches", "loop", "clock", "--jobs", "2", *extra]
    environment = dict(os.environ, PATH=str(path))
    return subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT, env=environment)


def test_map_runs_keep_every_record(project, fake_path):
    result = run_map(project, fake_path)
    assert result.returncode == 0, result.stderr
    assert "4 runs of 2 benches at 2 points, 2 at once" in result.stdout
    assert "done loop at hot, exit 1" in result.stdout
    records = project / "runs"
    assert re.fullmatch(r"[0-9a-f]{12}(-dirty)?\n", (records / "commit").read_text())
    assert (records / "hot" / "loop" / "status").read_text() == "1\n"
    assert (records / "cold" / "clock" / "status").read_text() == "0\n"
    assert (records / "cold" / "loop" / "netlists").read_text() == "tha_core.spice\n"
    assert (records / "hot" / "loop" / "run.log").read_text() == "skew_ps = 30\n"
    assert "row margin, missed on the layout: 55.0 degrees at hot" in (records / "hot" / "loop" / "output.txt").read_text()

    # Read the records back into the tables
    result = run(project)
    assert result.returncode == 1
    assert cell(result.stdout, "loop", "hot", "margin") == "55.00 missed"
    assert cell(result.stdout, "clock", "cold", "skew_ps") == "30.00 printed"
    assert "1 of 4 runs missed" in result.stdout


def test_map_runs_narrowed_to_some_points(project, fake_path):
    result = run_map(project, fake_path, "--points", "hot")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (project / "runs").iterdir()) == ["commit", "hot"]


def test_map_run_without_signoff_is_a_failed_run(project, fake_path):
    (fake_path / "signoff").unlink()
    result = run_map(project, fake_path, "--points", "cold")
    assert result.returncode == 0, result.stderr
    record = project / "runs" / "cold" / "loop"
    assert (record / "status").read_text() == "127\n"
    assert "cannot start signoff" in (record / "output.txt").read_text()
    result = run(project, arguments=["--corners", "cold", "--benches", "loop"])
    assert result.returncode == 1
    assert "cold loop: signoff exit 127: crossing_runs: cannot start signoff" in result.stdout


def test_map_runs_with_a_parameter_set(project, fake_path):
    result = run_map(project, fake_path, "--points", "cold", "--at", "fin=19.53125e6")
    assert result.returncode == 0, result.stderr
    assert "2 runs of 2 benches at 1 points with fin=19.53125e6, 2 at once" in result.stdout
    records = project / "runs"
    assert (records / "conditions").read_text() == "fin=19.53125e6\n"
    assert (records / "cold" / "clock" / "signoff" / "spec" / "clock" / "cold_fin_19.53125e6").is_dir()
    assert (records / "cold" / "clock" / "run.log").read_text() == "skew_ps = 31\n"


@pytest.mark.parametrize("extra, message", [
    (["--points", "nowhere"], "point nowhere is not a corner of"),
    (["--jobs", "0"], "--jobs must be at least 1"),
    (["--at", "fin"], "--at takes NAME=VALUE"),
    (["--at", "=19.5e6"], "--at takes NAME=VALUE"),
])
def test_map_runs_refuse_bad_options(project, fake_path, extra, message):
    result = run_map(project, fake_path, *extra)
    assert result.returncode == 1
    assert message in result.stderr
    assert sorted(path.name for path in (project / "runs").iterdir()) == ["cold", "commit", "hot"]
