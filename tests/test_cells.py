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


# Junction estimates of the input buffer and its replica

STRIP = 0.29
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
DEVICE_PARAMETER = re.compile(r"\b(w|m|ad|as|pd|ps)\s*=\s*([^\s;]+)")


def shared_junctions(width, fingers):
    """Per-finger ad, as, pd and ps of fingers in one row, each strip shared by its neighbours."""
    area, perimeter = STRIP * width, 2 * (width + STRIP)
    if fingers == 1:
        return area, area, perimeter, perimeter
    if fingers % 2 == 0:
        share = (fingers + 2) / (2 * fingers)
        return area / 2, area * share, perimeter / 2, perimeter * share
    share = (fingers + 1) / (2 * fingers)
    return area * share, area * share, perimeter * share, perimeter * share


def junction_errors(lines, names):
    """Named MOS instances whose junctions differ from the shared-strip estimate.

    Each error is (instance, key, value, expected). A named instance that is missing, or that
    lacks w or a junction, is an error too.
    """
    found = {}
    for _, text in lines:
        if text.split()[0] in names:
            found[text.split()[0]] = dict(DEVICE_PARAMETER.findall(text))
    errors = [(name, "instance", None, None) for name in names if name not in found]
    for name, values in found.items():
        if "w" not in values:
            errors.append((name, "w", None, None))
            continue
        expected = shared_junctions(float(values["w"]), int(values.get("m", "1")))
        for key, target in zip(JUNCTION_KEYS, expected):
            value = float(values[key]) if key in values else None
            if value is None or abs(value - target) > 1e-4 * target:
                errors.append((name, key, value, round(target, 6)))
    return errors


def test_shared_rule_gives_the_extracted_core_finger():
    ad, as_, pd, ps = shared_junctions(10, 4)
    assert (ad, pd) == pytest.approx((1.45, 10.29))
    assert (as_, ps) == pytest.approx((2.175, 15.435))
    assert shared_junctions(16, 7) == pytest.approx((2.651429, 2.651429, 18.617143, 18.617143))
    assert shared_junctions(16, 1) == pytest.approx((4.64, 4.64, 32.58, 32.58))


def test_input_buffer_and_replica_use_shared_junctions():
    buffer = instance_lines(ROOT / "cells" / "tha_inbuf.spice")
    names = [text.split()[0] for _, text in buffer if "fet_01v8" in text]
    assert len(names) == 6
    assert junction_errors(buffer, names) == []
    bias = instance_lines(ROOT / "cells" / "tha_bias.spice")
    assert junction_errors(bias, ["xreplica_tail"]) == []


def test_check_finds_unshared_and_missing_junctions(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(
        "xshared d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 m=70 mult=70 ad=2.32 as=2.38629 pd=16.29 ps=16.7554\n"
        "xunshared d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 m=70 mult=70 ad=4.64 as=4.64 pd=32.58 ps=32.58\n"
        "xswapped d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 m=70 mult=70 ad=2.38629 as=2.32 pd=16.29 ps=16.7554\n"
        "xbare d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 m=2 mult=2\n")
    lines = instance_lines(deck)
    errors = junction_errors(lines, ["xshared", "xunshared", "xswapped", "xbare", "xmissing"])
    assert ("xmissing", "instance", None, None) in errors
    assert {(name, key) for name, key, _, _ in errors} == {
        ("xmissing", "instance"),
        ("xunshared", "ad"), ("xunshared", "as"), ("xunshared", "pd"), ("xunshared", "ps"),
        ("xswapped", "ad"), ("xswapped", "as"),
        ("xbare", "ad"), ("xbare", "as"), ("xbare", "pd"), ("xbare", "ps"),
    }
