# Cell netlist tests

import re

import pytest

from conftest import ROOT

KIT_DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
PARAMETER = re.compile(r"\b(m|mult)\s*=\s*([^\s;]+)")


def instance_lines(path):
    """Each element line of a deck with its continuation lines joined, comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";", 1)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((path.name, text))
    return lines


def multiplier_mismatches(lines):
    """Kit device instances whose m and mult differ, as (file, instance, m, mult)."""
    found = []
    for name, text in lines:
        if not text[0].lower() == "x" or not KIT_DEVICE.search(text):
            continue
        values = dict(PARAMETER.findall(text))
        m, mult = values.get("m", "1"), values.get("mult", "1")
        if m != mult:
            found.append((name, text.split()[0], m, mult))
    return found


def cell_files():
    files = sorted((ROOT / "cells").glob("*.spice"))
    assert files, "no cells found"
    return files


# Every multiplied kit device carries its mismatch multiplier

@pytest.mark.parametrize("path", cell_files(), ids=lambda path: path.name)
def test_kit_devices_have_mult_equal_to_m(path):
    assert multiplier_mismatches(instance_lines(path)) == []


def test_check_finds_a_missing_mult(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(
        "xgood d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4\n"
        "xbad d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ; comment m=4 mult=4\n"
        "xsplit d g s b sky130_fd_pr__pfet_01v8\n+ w=1 l=1 m=2 mult=3\n"
        "xwrong d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 mult=8\n"
        "xplain d g s b sky130_fd_pr__pfet_01v8 w=1 l=1\n"
        "xsub a b my_block m=2\n")
    assert multiplier_mismatches(instance_lines(deck)) == [
        ("cell.spice", "xbad", "4", "1"),
        ("cell.spice", "xsplit", "2", "3"),
        ("cell.spice", "xwrong", "1", "8"),
    ]
