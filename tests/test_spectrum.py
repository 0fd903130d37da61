# Coherent spectrum tests

import math

import numpy as np
import pytest

from analysis import spectrum
from analysis.waveform import MeasurementError


def tone(count=64, bin=31, amplitude=0.4, harmonics=None, offset=0.05):
    """Held samples of a coherent tone with harmonics given as {order: dBc}."""
    phase = 2 * math.pi * bin * np.arange(count) / count + 0.5
    samples = offset + amplitude * np.cos(phase)
    for order, level in (harmonics or {}).items():
        samples += amplitude * 10 ** (level / 20) * np.cos(order * phase + 0.3 * order)
    return samples


def test_folds_harmonics_into_first_zone():
    assert [spectrum.folded_bin(order, 31, 64) for order in range(1, 10)] == [31, 2, 29, 4, 27, 6, 25, 8, 23]
    assert spectrum.folded_bin(2, 16, 64) == 32
    assert spectrum.folded_bin(4, 16, 64) == 0


def test_sfdr_limited_by_second_harmonic():
    result = spectrum.analyze(tone(harmonics={2: -60, 3: -70}), 31)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert result.hd2_db == pytest.approx(-60.0, abs=0.1)
    assert result.hd3_db == pytest.approx(-70.0, abs=0.1)
    assert result.thd_db == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)
    assert result.spur_bin == 2
    assert result.fundamental == pytest.approx(0.4, rel=1e-9)


def test_sfdr_limited_by_third_harmonic():
    result = spectrum.analyze(tone(harmonics={2: -72, 3: -65}), 31)
    assert result.sfdr_db == pytest.approx(65.0, abs=0.1)
    assert result.hd2_db == pytest.approx(-72.0, abs=0.1)
    assert result.hd3_db == pytest.approx(-65.0, abs=0.1)
    assert result.spur_bin == 29


def test_sfdr_sees_a_spur_that_is_no_harmonic():
    samples = tone(harmonics={2: -70, 3: -75}) + 0.4 * 10 ** (-58 / 20) * np.cos(2 * math.pi * 11 * np.arange(64) / 64)
    result = spectrum.analyze(samples, 31)
    assert result.sfdr_db == pytest.approx(58.0, abs=0.1)
    assert result.spur_bin == 11
    assert result.thd_db < -68


def test_higher_harmonics_count_in_thd():
    result = spectrum.analyze(tone(harmonics={2: -80, 3: -80, 9: -60}), 31)
    assert result.thd_db == pytest.approx(10 * math.log10(2e-8 + 1e-6), abs=0.01)
    assert result.spur_bin == 23


def test_odd_count_and_other_bin():
    result = spectrum.analyze(tone(count=63, bin=10, harmonics={2: -50, 3: -66}), 10)
    assert result.sfdr_db == pytest.approx(50.0, abs=0.1)
    assert result.hd3_db == pytest.approx(-66.0, abs=0.1)


def test_harmonic_on_dc_is_left_out_of_thd():
    result = spectrum.analyze(tone(count=64, bin=8, harmonics={2: -60, 3: -70}, offset=0.2), 8)
    assert 8 not in result.harmonic_bins
    assert result.thd_db == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)


def test_second_harmonic_on_fundamental_is_undecided():
    with pytest.raises(MeasurementError, match="harmonic 2"):
        spectrum.analyze(tone(count=63, bin=21), 21)


def test_third_harmonic_on_fundamental_is_undecided():
    with pytest.raises(MeasurementError, match="harmonic 3"):
        spectrum.analyze(tone(count=64, bin=16, harmonics={2: -60}), 16)


def test_tone_between_bins_fails():
    count = 64
    samples = 0.4 * np.sin(2 * math.pi * 31.6 * np.arange(count) / count)
    with pytest.raises(MeasurementError, match="not coherent"):
        spectrum.analyze(samples, 31)


def test_wrong_bin_fails():
    with pytest.raises(MeasurementError, match="largest tone is in bin 31"):
        spectrum.analyze(tone(), 29)


@pytest.mark.parametrize("samples, bin, message", [
    (np.zeros(7), 3, "at least 8"),
    (tone(count=64), 32, "between DC and Nyquist"),
    (tone(count=64), 0, "between DC and Nyquist"),
    (np.append(tone(count=63), np.nan), 31, "not all finite"),
    (np.full(64, 0.3), 31, "largest tone|no power"),
])
def test_bad_records_fail(samples, bin, message):
    with pytest.raises(MeasurementError, match=message):
        spectrum.analyze(samples, bin)


# Phasors of the harmonics

@pytest.mark.parametrize("bin", [31, 5])
def test_phasor_gives_amplitude_and_phase(bin):
    # At bin 31 the third harmonic folds from bin 93 to bin 29, at bin 5 it stays in bin 15
    samples = tone(bin=bin, harmonics={3: -50})
    fundamental = spectrum.phasor(samples, bin)
    third = spectrum.phasor(samples, bin, 3)
    assert abs(fundamental) == pytest.approx(0.4, rel=1e-9)
    assert np.angle(fundamental) == pytest.approx(0.5, abs=1e-9)
    assert abs(third) == pytest.approx(0.4 * 10 ** (-50 / 20), rel=1e-9)
    relative = math.remainder(np.angle(third) - 3 * np.angle(fundamental), 2 * math.pi)
    assert relative == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("shift", [0, 7, 40])
def test_phasor_relative_phase_does_not_depend_on_the_start(shift):
    samples = np.roll(tone(harmonics={3: -50}), shift)
    relative = np.angle(spectrum.phasor(samples, 31, 3)) - 3 * np.angle(spectrum.phasor(samples, 31))
    assert math.remainder(relative, 2 * math.pi) == pytest.approx(0.9, abs=1e-9)


def test_phasor_of_an_opposed_harmonic_turns_by_half_a_turn():
    # Inverting the whole tone leaves phi3 - 3 phi1 alone; inverting the harmonic alone does not
    base = tone(offset=0.0)
    harmonic = tone(harmonics={3: -50}, offset=0.0) - base
    for samples, wanted in ((-(base + harmonic), 0.9), (base - harmonic, 0.9 + math.pi)):
        relative = np.angle(spectrum.phasor(samples, 31, 3)) - 3 * np.angle(spectrum.phasor(samples, 31))
        assert math.remainder(relative, 2 * math.pi) == pytest.approx(math.remainder(wanted, 2 * math.pi), abs=1e-9)


@pytest.mark.parametrize("samples, bin, order, message", [
    (tone(), 16, 2, "folds onto DC or Nyquist"),
    (tone(), 16, 4, "folds onto DC or Nyquist"),
    (tone(), 8, 8, "folds onto DC or Nyquist"),
    (tone(count=6), 1, 3, "at least 8"),
    (tone(), 40, 3, "between DC and Nyquist"),
    (np.append(tone(count=63), np.nan), 31, 3, "not all finite"),
])
def test_phasor_refuses_what_it_cannot_tell(samples, bin, order, message):
    with pytest.raises(MeasurementError, match=message):
        spectrum.phasor(samples, bin, order)
