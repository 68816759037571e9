"""Spectrum of a coherently sampled record: tone amplitude and SNDR."""

import math

import numpy

from eiscap.linearity import real_array

MIN_SAMPLES = 16


def _record(samples):
    record = real_array(samples, "record")
    if record.size < MIN_SAMPLES:
        raise ValueError(f"record: {record.size} samples, at least {MIN_SAMPLES} needed")
    return record


def bin_powers(samples):
    """Power of each bin from DC to Nyquist, no window, so that the bins add up to the record's mean square.

    The record must hold a whole number of cycles of every tone, so each tone falls
    in one bin.
    """
    record = _record(samples)
    spectrum = numpy.fft.rfft(record) / record.size
    powers = 2 * numpy.abs(spectrum) ** 2

    # DC and Nyquist have no mirror bin to fold in
    powers[0] /= 2
    if record.size % 2 == 0:
        powers[-1] /= 2
    return powers


def _signal_bin(powers, signal_bin, samples):
    largest = int(numpy.argmax(powers[1:])) + 1
    if signal_bin is not None:
        if not 0 < signal_bin < powers.size:
            raise ValueError(f"signal bin {signal_bin} is outside 1..{powers.size - 1}")
        if signal_bin != largest:
            raise ValueError(f"the largest tone is in bin {largest}, not in the signal bin {signal_bin}")

    # A sampled tone at Nyquist reads as its amplitude times the cosine of its phase
    if samples % 2 == 0 and largest == samples // 2:
        raise ValueError(f"the largest tone is at Nyquist (bin {largest}), where its amplitude is not defined")
    return largest


def tone_amplitude(samples, signal_bin=None):
    """Peak amplitude of the tone in the signal bin (the largest tone if none is given)."""
    powers = bin_powers(samples)
    return math.sqrt(2 * powers[_signal_bin(powers, signal_bin, len(samples))])


def sndr_db(samples, signal_bin=None):
    """Signal over everything else but DC, in dB.

    The signal is the tone in signal_bin, which must also be the largest one; without
    a bin the largest tone is taken.
    """
    powers = bin_powers(samples)
    signal = _signal_bin(powers, signal_bin, len(samples))
    rest = float(numpy.sum(powers[1:]) - powers[signal])
    if not rest > 0:
        raise ValueError("the record holds nothing but the tone, so its SNDR is not defined")
    return 10 * math.log10(powers[signal] / rest)
