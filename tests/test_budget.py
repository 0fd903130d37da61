# Distortion budget table tests

import re
import subprocess
import sys

import pytest

from conftest import ROOT
from file_edits import remove, replace, substitute

SCRIPT = ROOT / "scripts" / "budget.py"
HIGH, LOW = 121.09375e6, 19.53125e6

CONFIG = """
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

[[bench]]
name = "sfdr"
deck = "benches/sfdr.sp"

[[bench]]
name = "track"
deck = "benches/track.sp"

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
min = 56
unit = "dB"

[[spec]]
name = "sfdr_stretch"
figure = "sfdr.sfdr_db"
min = 62
stretch = true
unit = "dB"
"""


def sampled(base):
    """Figures that the sfdr bench's post scripts print, each a little away from base."""
    return {"tone_mhz": None, "sfdr_db": -base - 1.25, "edge_hd3_db": base, "edge_hd3_deg": -8.3,
            "step_hd3_db": base - 3.1, "step_hd3_deg": 160.4, "hold_end_hd3_db": base - 7.4,
            "hold_end_hd3_deg": 4.8, "output_hd3_db": base - 7.2, "output_hd3_deg": 5.7,
            "follower_hd3_db": base - 30.5, "follower_hd3_deg": 171.5, "worst_sum_db": base + 5.5}


def tracked(base):
    return {"tone_mhz": None, "held_hd3_db": base, "held_hd3_deg": -10.4, "output_hd3_db": base - 0.1,
            "output_hd3_deg": -11.4, "load_hd3_db": base - 0.3}


def write_record(runs, corner, bench, tones, status=0, output=None, netlists="tha_core.spice\ntha_inbuf.schematic.spice\n"):
    """One run record as scripts/crossing_runs.py leaves it, with a post log a tone."""
    record = runs / corner / bench
    record.mkdir(parents=True)
    (record / "status").write_text(f"{status}\n")
    (record / "output.txt").write_text(output or f"{bench} {corner}: figures\nNot a sign-off.\n")
    if netlists is not None:
        (record / "netlists").write_text(netlists)
    for index, (tone, figures) in enumerate(tones.items()):
        folder = record / "signoff" / "spec" / bench / (corner if index == 0 else f"{corner}_fin_{tone}")
        folder.mkdir(parents=True)
        lines = [f"analysis.{bench}: reading"]
        lines += [f"{name} = {tone / 1e6 if name == 'tone_mhz' else value}" for name, value in figures.items()]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
        (folder / "run.log").write_text(f"Total analysis time (seconds) = {45.5 + index}\n")
    return record


@pytest.fixture
def project(tmp_path):
    """Records of both tones at both corners, in the two run folders of make budget."""
    (tmp_path / "tha.toml").write_text(CONFIG)
    for name in ("runs", "runs_low"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "commit").write_text("0123456789ab\n")
    for corner, base in (("cold", -53.5), ("hot", -43.0)):
        write_record(tmp_path / "runs", corner, "sfdr", {HIGH: sampled(base), LOW: sampled(base - 6)})
        write_record(tmp_path / "runs", corner, "track", {HIGH: tracked(base + 1)})
        write_record(tmp_path / "runs_low", corner, "track", {LOW: tracked(base - 20)})
    return tmp_path


def run(project, *extra, corners=("cold", "hot")):
    command = [sys.executable, str(SCRIPT), str(project / "runs"), str(project / "runs_low"),
               "--config", str(project / "tha.toml"), "--root", str(project), "--corners", *corners,
               "--tones", str(HIGH), str(LOW), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def cell(stdout, label, corner):
    lines = stdout.splitlines()
    header = next(re.split(r" {2,}", line.strip()) for line in lines if line.startswith("Term"))
    for line in lines:
        parts = re.split(r" {2,}", line.strip())
        if parts[0] == label:
            return parts[header.index(corner)]
    raise AssertionError(f"no line {label!r} in\n{stdout}")


# Tables of good runs

def test_every_term_at_its_corner(project):
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "Distortion budget of commit 0123456789ab, tha_core extracted, every other cell on its schematic" in result.stdout
    assert cell(result.stdout, "sampled, held node at the follow edge (a), 121.09 MHz", "cold") == "-53.5 at -8°"
    assert cell(result.stdout, "sampled, held node at the follow edge (a), 121.09 MHz", "hot") == "-43.0 at -8°"
    assert cell(result.stdout, "sampled, hold step (b), 19.53 MHz", "cold") == "-62.6 at 160°"
    assert cell(result.stdout, "sampled, output-follower term (e), 121.09 MHz", "hot") == "-73.5 at 172°"
    assert cell(result.stdout, "track, HD3 at the held node, 121.09 MHz", "cold") == "-52.5 at -10°"
    assert cell(result.stdout, "track, HD3 at the output, 19.53 MHz", "hot") == "-63.1 at -11°"
    assert cell(result.stdout, "worst-case sum of the magnitudes of a, b and e, dBc, 19.53 MHz", "cold") == "-54.00"
    assert cell(result.stdout, "sampled sfdr, dB, 121.09 MHz", "hot") == "41.75"
    assert "Missing figures and failed runs\n  none" in result.stdout
    assert "sfdr at cold, 19.53 MHz: 46.5" in result.stdout
    assert "reading" in result.stderr


@pytest.mark.parametrize("cold, hot", [(-53.5, -43.0), (-43.0, -53.5)])
def test_corners_keep_their_own_figures_in_either_order(tmp_path, cold, hot):
    (tmp_path / "tha.toml").write_text(CONFIG)
    for name in ("runs", "runs_low"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "commit").write_text("0123456789ab\n")
    for corner, base in (("cold", cold), ("hot", hot)):
        write_record(tmp_path / "runs", corner, "sfdr", {HIGH: sampled(base), LOW: sampled(base)})
        write_record(tmp_path / "runs", corner, "track", {HIGH: tracked(base)})
        write_record(tmp_path / "runs_low", corner, "track", {LOW: tracked(base)})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for corner, base in (("cold", cold), ("hot", hot)):
        assert cell(result.stdout, "worst-case sum of the magnitudes of a, b and e, dBc, 121.09 MHz", corner) == f"{base + 5.5:.2f}"


def test_table_for_the_document(project):
    result = run(project, "--rst", str(project / "out" / "budget.rst"))
    assert result.returncode == 0, result.stderr
    text = (project / "out" / "budget.rst").read_text()
    assert text.startswith(f".. Generated by scripts/budget.py from the run records in {project / 'runs'} and ")
    assert "Distortion budget of commit 0123456789ab, tha_core extracted" in text
    assert ".. list-table:: Distortion terms at each corner\n   :header-rows: 1\n\n   * - Term\n     - cold\n     - hot" in text
    assert "   * - sampled, hold step (b), 121.09 MHz\n     - -56.6 at 160°\n     - -46.1 at 160°" in text
    assert "incomplete" not in text


def test_schematic_runs_say_so(project):
    for record in project.glob("runs*/*/*"):
        (record / "netlists").write_text("tha_core.schematic.spice\n")
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "commit 0123456789ab, every cell on its schematic" in result.stdout


# Missing figures and failed runs

def test_missing_figure_fails_and_says_so(project):
    log = project / "runs" / "hot" / "sfdr" / "signoff" / "spec" / "sfdr" / "hot" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("step_")) + "\n")
    result = run(project, "--rst", str(project / "budget.rst"))
    assert result.returncode == 1
    assert cell(result.stdout, "sampled, hold step (b), 121.09 MHz", "hot") == "no figure"
    assert cell(result.stdout, "sampled, hold step (b), 121.09 MHz", "cold") == "-56.6 at 160°"
    assert "  hot: sampled, hold step (b), 121.09 MHz" in result.stdout
    text = (project / "budget.rst").read_text()
    assert "     - no figure" in text
    assert "The budget is incomplete:\n\n* hot: sampled, hold step (b), 121.09 MHz" in text


def test_missing_run_fails(project):
    record = project / "runs_low" / "cold" / "track"
    for path in sorted(record.rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    record.rmdir()
    result = run(project)
    assert result.returncode == 1
    assert cell(result.stdout, "track, HD3 at the held node, 19.53 MHz", "cold") == "no figure"
    assert cell(result.stdout, "track, HD3 at the held node, 121.09 MHz", "cold") == "-52.5 at -10°"


def test_missing_tone_of_a_run_fails(project):
    folder = project / "runs" / "cold" / "sfdr" / "signoff" / "spec" / "sfdr" / f"cold_fin_{LOW}"
    (folder / "post.log").write_text("analysis.sfdr: error: the deck ran no analysis\n")
    result = run(project)
    assert result.returncode == 1
    assert cell(result.stdout, "sampled sfdr, dB, 19.53 MHz", "cold") == "no figure"
    assert "no tone_mhz printed (the post script failed)" in result.stdout


@pytest.mark.parametrize("output, failed", [
    ("sfdr hot: ngspice: singular matrix\nrow sfdr, not measured: 1 of 2 runs gave no value\n", True),
    ("row sfdr_stretch, missed on the schematic: 60 dB (at least 62) at hot\n", True),
    ("row sfdr, missed on the schematic: 41.75 dB (at least 56) at hot\n", False),
])
def test_exit_status_needs_a_missed_binding_row(project, output, failed):
    record = project / "runs" / "hot" / "sfdr"
    (record / "status").write_text("1\n")
    (record / "output.txt").write_text(output)
    result = run(project)
    assert result.returncode == int(failed)
    assert ("hot sfdr in" in result.stdout) == failed


def test_unknown_netlists_are_a_failed_run(project):
    (project / "runs" / "cold" / "track" / "netlists").unlink()
    result = run(project)
    assert result.returncode == 1
    assert "cold track in" in result.stdout and "no list of simulated netlists" in result.stdout


# Garbled inputs

HOT_LOG = "runs/hot/sfdr/signoff/spec/sfdr/hot/post.log"


@pytest.mark.parametrize("edit, message", [
    (remove("runs/commit"), "commit: no such file"),
    (replace("runs_low/commit", "fedcba987654\n"), "different commits"),
    (replace("runs/commit", "not a commit\n"), "is not a commit"),
    (replace("runs/hot/sfdr/status", "one\n"), "is not a number"),
    (remove("runs/hot/sfdr/status"), "status: no such file"),
    (substitute(HOT_LOG, "step_hd3_db = ", "step_hd3_db = x", count=1), "is not a number"),
    (substitute(HOT_LOG, "step_hd3_db = -46.1", "step_hd3_db = nan", count=1), "not finite"),
    (substitute(HOT_LOG, "sfdr_db =", "edge_hd3_db =", count=1), "printed twice"),
    (substitute(HOT_LOG, "tone_mhz = 121.09375", "tone_mhz = 62.5", count=1), "none of the budget's tones"),
    (replace("runs/cold/track/netlists", "tha_core.gds\n"), "is not a netlist file"),
    (replace("runs/cold/track/netlists", "tha_core.schematic.spice\n"), "different netlists"),
    (replace("tha.toml", "[[corner]\n"), "not TOML"),
])
def test_garbled_input_fails(project, edit, message):
    edit(project)
    result = run(project)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_second_run_of_a_tone_fails(project):
    record = project / "runs" / "cold" / "track" / "signoff" / "spec" / "track"
    (record / "again").mkdir()
    (record / "again" / "post.log").write_text((record / "cold" / "post.log").read_text())
    result = run(project)
    assert result.returncode == 1
    assert "a second run of track at cold at the same tone" in result.stderr


@pytest.mark.parametrize("extra, corners, message", [
    ((), ("cold", "nowhere"), "corner nowhere is not in"),
    (("--tones", "0"), ("cold",), "not a positive frequency"),
])
def test_unknown_names_fail(project, extra, corners, message):
    result = run(project, *extra, corners=corners)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_run_folder_fails(project):
    (project / "runs_low" / "commit").unlink()
    (project / "runs_low").rename(project / "elsewhere")
    result = run(project)
    assert result.returncode == 1
    assert "does not exist" in result.stderr



def test_document_table_holds_no_inline_markup(project):
    # A label with |x| would read as a substitution reference, and *x* as emphasis
    result = run(project, "--rst", str(project / "budget.rst"))
    assert result.returncode == 0, result.stderr
    cells = [line for line in (project / "budget.rst").read_text().splitlines() if line.startswith(("   * - ", "     - "))]
    assert cells and not any(mark in line[7:] for line in cells for mark in ("|", "*", "`", "_"))
