# Dummy-to-held coupling tests

import pytest

from conftest import parse_figures

PORTS = "vdd vss track hold drain_p drain_n load_p load_n dummy_p dummy_n held_p held_n"
FIGURES = ["dummy_p_held_p_ff", "dummy_p_held_n_ff", "dummy_n_held_p_ff", "dummy_n_held_n_ff", "coupling_ff"]


def netlist(*lines, ports=PORTS, ends=True):
    """An extracted core with the given element lines, beside another cell that must be ignored."""
    text = ["* tha_core, extracted by Magic",
            ".subckt other a dummy_p held_p",
            "Cw0 dummy_p held_p 9f",
            ".ends other",
            f".subckt tha_core {ports}",
            "X0 held_p vss sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4",
            "Cw1 held_p vss 1.8e-14",
            *lines]
    return "\n".join(text + [".ends tha_core"] * ends) + "\n"


def write(tmp_path, text):
    path = tmp_path / "tha_core.spice"
    path.write_text(text)
    return path


# Known couplings

def test_each_pair_in_either_order(measure, tmp_path):
    path = write(tmp_path, netlist(
        "Cw2 dummy_p held_p 0.3f",
        "Cw3 held_n dummy_p 2e-16",
        "Cw4 dummy_p held_n__2 0.1f",
        "Cw5 dummy_n held_p 1.5e-15",
        "Cw6 dummy_n dummy_p 7f"))
    status, figures, error = measure("coupling", path)
    assert status == 0, error
    assert list(figures) == FIGURES
    assert figures["dummy_p_held_p_ff"] == pytest.approx(0.3)
    assert figures["dummy_p_held_n_ff"] == pytest.approx(0.3)
    assert figures["dummy_n_held_p_ff"] == pytest.approx(1.5)
    assert figures["dummy_n_held_n_ff"] == 0
    assert figures["coupling_ff"] == pytest.approx(1.5)
    assert "read 6 capacitors" in error


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_worst_pair_either_way(measure, tmp_path, first, second):
    path = write(tmp_path, netlist(f"Cw2 dummy_p held_n {first}f", f"Cw3 dummy_n held_p {second}f"))
    status, figures, _ = measure("coupling", path)
    assert status == 0
    assert figures["coupling_ff"] == pytest.approx(max(first, second))


def test_continued_line_and_parameter_value(measure, tmp_path):
    path = write(tmp_path, netlist("Cw2 dummy_n\n+ held_n c=0.25f ; comment 9f"))
    status, figures, _ = measure("coupling", path)
    assert status == 0
    assert figures["dummy_n_held_n_ff"] == pytest.approx(0.25)


def test_limit_fails_above_and_passes_below(post, tmp_path):
    path = write(tmp_path, netlist("Cw2 dummy_p held_p 1.2f"))
    above = post("coupling", path, "--limit", 1)
    assert above.returncode == 1
    assert "above 1 fF" in above.stderr
    below = post("coupling", path, "--limit", 1.5)
    assert below.returncode == 0, below.stderr
    assert parse_figures(below.stdout)["coupling_ff"] == pytest.approx(1.2)


def test_environment_names_the_netlist(post, tmp_path):
    path = write(tmp_path, netlist("Cw2 dummy_p held_p 0.5f"))
    result = post("coupling", environment={"SIGNOFF_NETLIST": str(path)})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["dummy_p_held_p_ff"] == pytest.approx(0.5)


# Missing and garbled netlists

def test_missing_netlist_fails(measure, tmp_path):
    status, _, error = measure("coupling", tmp_path / "absent.spice")
    assert status == 1
    assert "no such file" in error


def test_no_netlist_given_fails(post):
    result = post("coupling")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text, message", [
    (netlist("Cw2 dummy_p held_p 0.3x"), "is not a capacitance"),
    (netlist("Cw2 dummy_p held_p"), "without two nodes"),
    (netlist("Cw2 dummy_p held_p 0.3f", ends=False), "no .ends"),
    (netlist("Cw2 dummy_p held_p 0.3f", ports="vdd vss dummy_p held_p held_n"), "no port dummy_n"),
    (netlist().replace("Cw1 held_p vss 1.8e-14\n", ""), "without capacitance"),
    (netlist().replace("tha_core", "tha_sink"), "no subcircuit tha_core"),
    ("", "no subcircuit tha_core"),
])
def test_garbled_netlist_fails(measure, tmp_path, text, message):
    status, _, error = measure("coupling", write(tmp_path, text))
    assert status == 1
    assert message in error
