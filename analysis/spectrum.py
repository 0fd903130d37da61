# Coherent spectrum of held samples

import math
from dataclasses import dataclass

import numpy as np

from analysis.waveform import MeasurementError


@dataclass
class Spectrum:
    amplitude: np.ndarray
    bin: int
    fundamental: float
    spur_bin: int
    sfdr_db: float
    thd_db: float
    hd2_db: float
    hd3_db: float
    harmonic_bins: dict


def folded_bin(order, bin, count):
    """Bin of a harmonic after folding into the first Nyquist zone."""
    position = (order * bin) % count
    return count - position if position > count // 2 else position


def amplitudes(samples):
    """Peak amplitude of the cosine in every bin from DC to Nyquist."""
    count = len(samples)
    amplitude = np.abs(np.fft.rfft(samples)) / count
    last = len(amplitude) - 1 if count % 2 == 0 else len(amplitude)
    amplitude[1:last] *= 2
    return amplitude


def checked_record(samples, bin):
    """Samples as floats and their count, once the record and its fundamental bin make sense."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise MeasurementError(f"{count} samples, at least 8 needed for a spectrum")
    if not np.isfinite(samples).all():
        raise MeasurementError("samples are not all finite")
    if not 0 < bin < count / 2:
        raise MeasurementError(f"fundamental bin {bin} is not between DC and Nyquist of {count} samples")
    return samples, count


def analyze(samples, bin, harmonics=9):
    """SFDR, THD, HD2 and HD3 in dBc of a coherently sampled tone in the given bin."""
    samples, count = checked_record(samples, bin)

    amplitude = amplitudes(samples)
    power = amplitude ** 2 / 2

    # Check coherence
    strongest = int(np.argmax(power[1:])) + 1
    if strongest != bin:
        raise MeasurementError(
            f"the largest tone is in bin {strongest}, not in the fundamental bin {bin} "
            f"(tone not coherent with the sampling)")
    fundamental = power[bin]
    if not fundamental > 0:
        raise MeasurementError("no power in the fundamental bin")

    # Find the largest spur
    others = power.copy()
    others[0] = 0
    others[bin] = 0
    spur_bin = int(np.argmax(others))
    sfdr_db = 10 * math.log10(fundamental / others[spur_bin]) if others[spur_bin] > 0 else math.inf

    # Fold harmonics, skipping those on DC or the fundamental
    harmonic_bins = {}
    for order in range(2, harmonics + 1):
        position = folded_bin(order, bin, count)
        if position not in (0, bin):
            harmonic_bins[order] = position
    for order in (2, 3):
        if order not in harmonic_bins:
            raise MeasurementError(
                f"harmonic {order} of bin {bin} folds onto DC or the fundamental with {count} samples")

    # Sum each harmonic bin once
    distortion = sum(power[position] for position in set(harmonic_bins.values()))

    def relative(value):
        return 10 * math.log10(value / fundamental) if value > 0 else -math.inf

    result = Spectrum(
        amplitude=amplitude,
        bin=bin,
        fundamental=float(amplitude[bin]),
        spur_bin=spur_bin,
        sfdr_db=sfdr_db,
        thd_db=relative(distortion),
        hd2_db=relative(power[harmonic_bins[2]]),
        hd3_db=relative(power[harmonic_bins[3]]),
        harmonic_bins=harmonic_bins,
    )
    for name in ("sfdr_db", "thd_db", "hd2_db", "hd3_db"):
        if not math.isfinite(getattr(result, name)):
            raise MeasurementError(f"{name} is undecided (a spur or harmonic bin holds no power)")
    return result


def phasor(samples, bin, order=1):
    """Complex amplitude of one harmonic of the tone in the given bin, as amplitude * exp(j phase).

    The harmonic is read in the full-range bin order * bin modulo the count, where its phase is
    that of the harmonic itself even when it folds from above Nyquist. So the angle of
    phasor(order) less order times that of phasor(1) does not depend on where the record starts.
    """
    samples, count = checked_record(samples, bin)
    position = (order * bin) % count
    if position == 0 or 2 * position == count:
        raise MeasurementError(f"harmonic {order} of bin {bin} folds onto DC or Nyquist with {count} samples")
    if order > 1 and folded_bin(order, bin, count) == bin:
        raise MeasurementError(f"harmonic {order} of bin {bin} folds onto the fundamental with {count} samples")
    return complex(np.fft.fft(samples)[position] * 2 / count)
