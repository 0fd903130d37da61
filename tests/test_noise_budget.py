# Noise budget tests

import math

import pytest

BOLTZMANN = 1.380649e-23

DEVICES = {
    "onoise_total.m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8": 300e-6,
    "onoise_total.m.xdut.xinput.xtail_n.msky130_fd_pr__nfet_01v8": 400e-6,
    "onoise_total.m.xdut.xinput.xbleed_p.msky130_fd_pr__pfet_01v8_lvt": 120e-6,
    "onoise_total_r.xdut.xinput.xdeg_a.rbody": 50e-6,
    "onoise_total.m.xdut.xcore.xfollow_p.msky130_fd_pr__nfet_01v8_lvt": 30e-6,
    "onoise_total.m.xdut.xsink.xfollow_sw_p.msky130_fd_pr__nfet_01v8_lvt": 20e-6,
    "onoise_total_rsource_p": 40e-6,
}

# Parts of a device that ngspice prints beside its total
PARTS = {
    "onoise_total.m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8.id": 299e-6,
    "onoise_total.m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8.1overf": 20e-6,
    "onoise_total_r.xdut.xinput.xdeg_a.rbody_thermal": 50e-6,
    "onoise_total_rsource_p_thermal": 40e-6,
}


# Core netlist as the schematic writes it, and ngspice's capacitor table for it
NETLIST = """* The cells of bench noise
.subckt tha_core vdd vss track hold drain_p drain_n load_p load_n dummy_p dummy_n held_p held_n
xfollow_p vdd load_p held_p held_p sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 m=8 mult=8
xtrack_p load_p track drain_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6
xhold_p_a held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_p_b held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_p_c held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_p_d held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_n_a held_n vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
.ends tha_core
"""


def table(entries):
    """ngspice's 'show c : capacitance' layout, three devices a block."""
    blocks = []
    for start in range(0, len(entries), 3):
        part = entries[start:start + 3]
        blocks += [" Capacitor: Fixed capacitor",
                   "     device " + " ".join(f"{name:>21}" for name, _ in part),
                   "      model " + " ".join(f"{'C':>21}" for _ in part),
                   "capacitance " + " ".join(f"{value:>21.6g}" for _, value in part), ""]
    return "\n".join(blocks)


def schematic_table(unit=0.25e-12):
    """The hold units' names cut to 21 characters, as ngspice prints them."""
    return table([("c.xload_p.c1", 3e-13)] + [("c.xdut.xcore.xhold_p_", unit)] * 4 + [("c.xdut.xcore.xhold_n_", 9e-12)])


def whole(devices):
    return math.sqrt(sum(value ** 2 for value in devices.values()))


def write_run(folder, devices=DEVICES, parts=PARTS, total=None, capacitors=None, netlist=NETLIST):
    lines = [f"inoise_total = 1.0e-03", f"onoise_total = {total if total is not None else whole(devices):.10e}"]
    lines += [f"{name} = {value:.10e}" for name, value in {**devices, **parts}.items()]
    (folder / "noise_totals.txt").write_text("\n".join(lines) + "\n")
    (folder / "noise_capacitors.txt").write_text(capacitors if capacitors is not None else schematic_table())
    (folder / "cells.spice").write_text(netlist)
    return folder


def test_known_budget(tmp_path, measure):
    status, figures, errors = measure("noise_budget", "--dir", write_run(tmp_path), "--temp", 27)
    assert status == 0, errors
    sampled = math.sqrt(2 * BOLTZMANN * 300.15 / 1e-12)
    assert figures["sampled_uv"] == pytest.approx(sampled * 1e6, rel=1e-5)
    assert figures["track_uv"] == pytest.approx(whole(DEVICES) * 1e6, rel=1e-5)
    assert figures["noise_uv"] == pytest.approx(math.hypot(whole(DEVICES), sampled) * 1e6, rel=1e-5)
    assert figures["tails_uv"] == pytest.approx(500.0, rel=1e-5)
    assert figures["bleeds_uv"] == pytest.approx(120.0, rel=1e-5)
    assert figures["degeneration_uv"] == pytest.approx(50.0, rel=1e-5)
    assert figures["followers_uv"] == pytest.approx(30.0, rel=1e-5)
    assert figures["source_resistors_uv"] == pytest.approx(40.0, rel=1e-5)
    assert figures["sinks_uv"] == pytest.approx(20.0, rel=1e-5)
    assert figures["other_uv"] == 0
    assert figures["hold_pf"] == pytest.approx(1.0, rel=1e-6)


def test_hotter_and_smaller_capacitor_add_noise(tmp_path, measure):
    folder = write_run(tmp_path, capacitors=schematic_table(0.125e-12))
    status, figures, errors = measure("noise_budget", "--dir", folder, "--temp", 125)
    assert status == 0, errors
    assert figures["sampled_uv"] == pytest.approx(math.sqrt(2 * BOLTZMANN * 398.15 / 0.5e-12) * 1e6, rel=1e-5)


# Extracted core: renumbered devices, a shorted dummy unit and wiring capacitors
EXTRACTED = """* tha_core, extracted by Magic
.subckt tha_core vdd vss track hold drain_p drain_n load_p load_n dummy_p dummy_n held_p held_n
X0 vdd load_p held_p held_p sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.3
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
X2 held_p vss sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
X3 dummy_p hold drain_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X12 held_n vss sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
X21 held_p vss sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
Cw0 held_p vss 1.8e-14
.ends tha_core
"""
EXTRACTED_DEVICES = {
    "onoise_total.m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8": 300e-6,
    "onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt": 40e-6,
    "onoise_total.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt": 30e-6,
}


def test_extracted_core(tmp_path, measure):
    capacitors = table([("c.xdut.xcore.x1.c1", 7e-12), ("c.xdut.xcore.x2.c1", 0.2e-12), ("c.xdut.xcore.x12.c1", 5e-12),
                        ("c.xdut.xcore.x21.c1", 0.3e-12), ("c.xdut.xcore.cw0", 1.8e-14)])
    folder = write_run(tmp_path, devices=EXTRACTED_DEVICES, parts={}, capacitors=capacitors, netlist=EXTRACTED)
    status, figures, errors = measure("noise_budget", "--dir", folder, "--temp", 27)
    assert status == 0, errors
    assert figures["hold_pf"] == pytest.approx(0.5, rel=1e-6)
    assert figures["followers_uv"] == pytest.approx(40.0, rel=1e-5)
    assert figures["cascodes_uv"] == pytest.approx(30.0, rel=1e-5)
    assert figures["other_uv"] == 0


def test_netlist_option_and_environment(tmp_path, measure, monkeypatch):
    folder = write_run(tmp_path)
    (folder / "cells.spice").rename(folder / "elsewhere.spice")
    status, figures, _ = measure("noise_budget", "--dir", folder, "--temp", 27, "--netlist", folder / "elsewhere.spice")
    assert status == 0
    assert figures["hold_pf"] == pytest.approx(1.0, rel=1e-6)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "elsewhere.spice"))
    status, figures, _ = measure("noise_budget", "--dir", folder, "--temp", 27)
    assert status == 0


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "noise_totals.txt").unlink(), "missing noise totals"),
    (lambda folder: (folder / "noise_capacitors.txt").unlink(), "missing capacitor table"),
    (lambda folder: (folder / "cells.spice").unlink(), "missing netlist"),
    (lambda folder: (folder / "noise_capacitors.txt").write_text(""), "holds no capacitor"),
    (lambda folder: (folder / "noise_capacitors.txt").write_text("something else\n"), "unreadable line"),
    (lambda folder: (folder / "noise_capacitors.txt").write_text(table([("c.xdut.xcore.xhold_p_", 1e-12)] * 3)), "3 capacitors"),
    (lambda folder: (folder / "noise_capacitors.txt").write_text(table([("c.xload_p.c1", 3e-13)])), "lacks 4 of the 4"),
    (lambda folder: (folder / "cells.spice").write_text(NETLIST.replace("held_p vss", "held_n vss")), "no sky130_fd_pr__cap_mim_m3_1 on held_p"),
    (lambda folder: (folder / "cells.spice").write_text(NETLIST.replace("tha_core", "tha_sink")), "no subcircuit tha_core"),
    (lambda folder: (folder / "noise_totals.txt").write_text("onoise_total = 1e-3\nthis line is garbled\n"), "unreadable"),
    (lambda folder: (folder / "noise_totals.txt").write_text("onoise_total = nan\n"), "finite"),
    (lambda folder: (folder / "noise_totals.txt").write_text("onoise_total_rsource_p = 1e-5\n"), "no onoise_total"),
])
def test_garbled_input_fails(tmp_path, measure, change, message):
    folder = write_run(tmp_path)
    change(folder)
    status, figures, errors = measure("noise_budget", "--dir", folder, "--temp", 27)
    assert status == 1
    assert message in errors


def test_cut_name_shared_with_other_values_fails(tmp_path, measure):
    netlist = NETLIST.replace(".ends", "xhold_p_spare held_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n.ends")
    capacitors = table([("c.xdut.xcore.xhold_p_", 0.25e-12)] * 4 + [("c.xdut.xcore.xhold_p_", 0.9e-12)])
    status, _, errors = measure("noise_budget", "--dir", write_run(tmp_path, capacitors=capacitors, netlist=netlist), "--temp", 27)
    assert status == 1
    assert "other values" in errors


def test_totals_that_do_not_add_up_fail(tmp_path, measure):
    folder = write_run(tmp_path, total=2 * whole(DEVICES))
    status, figures, errors = measure("noise_budget", "--dir", folder, "--temp", 27)
    assert status == 1
    assert "add up" in errors


def test_missing_temperature_fails(tmp_path, measure):
    status, figures, errors = measure("noise_budget", "--dir", write_run(tmp_path))
    assert status == 1
    assert "temperature" in errors
