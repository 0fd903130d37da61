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
    "onoise_total.m.xdut.xcore.xfollow_sw_p.msky130_fd_pr__nfet_01v8_lvt": 20e-6,
    "onoise_total_rsource_p": 40e-6,
}

# Parts of a device that ngspice prints beside its total
PARTS = {
    "onoise_total.m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8.id": 299e-6,
    "onoise_total.m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8.1overf": 20e-6,
    "onoise_total_r.xdut.xinput.xdeg_a.rbody_thermal": 50e-6,
    "onoise_total_rsource_p_thermal": 40e-6,
}


def whole(devices):
    return math.sqrt(sum(value ** 2 for value in devices.values()))


def write_run(folder, devices=DEVICES, parts=PARTS, total=None, hold="hold_f = 1.0000000000e-12"):
    lines = [f"inoise_total = 1.0e-03", f"onoise_total = {total if total is not None else whole(devices):.10e}"]
    lines += [f"{name} = {value:.10e}" for name, value in {**devices, **parts}.items()]
    (folder / "noise_totals.txt").write_text("\n".join(lines) + "\n")
    if hold is not None:
        (folder / "noise_hold.txt").write_text(hold + "\n")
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
    assert figures["other_uv"] == pytest.approx(20.0, rel=1e-5)
    assert figures["hold_pf"] == pytest.approx(1.0, rel=1e-6)


def test_hotter_and_smaller_capacitor_add_noise(tmp_path, measure):
    folder = write_run(tmp_path, hold="hold_f = 0.5e-12")
    status, figures, errors = measure("noise_budget", "--dir", folder, "--temp", 125)
    assert status == 0, errors
    assert figures["sampled_uv"] == pytest.approx(math.sqrt(2 * BOLTZMANN * 398.15 / 0.5e-12) * 1e6, rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "noise_totals.txt").unlink(), "missing noise totals"),
    (lambda folder: (folder / "noise_hold.txt").unlink(), "missing hold capacitance"),
    (lambda folder: (folder / "noise_hold.txt").write_text("hold_f = -1e-12\n"), "positive"),
    (lambda folder: (folder / "noise_hold.txt").write_text("something else\n"), "positive"),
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


def test_totals_that_do_not_add_up_fail(tmp_path, measure):
    folder = write_run(tmp_path, total=2 * whole(DEVICES))
    status, figures, errors = measure("noise_budget", "--dir", folder, "--temp", 27)
    assert status == 1
    assert "add up" in errors


def test_missing_temperature_fails(tmp_path, measure):
    status, figures, errors = measure("noise_budget", "--dir", write_run(tmp_path))
    assert status == 1
    assert "temperature" in errors
