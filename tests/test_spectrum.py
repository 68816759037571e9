import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap.spectrum import bin_powers, sndr_db, tone_amplitude  # noqa: E402

SAMPLES = 32
SIGNAL_BIN = 15
TIME = numpy.arange(SAMPLES)


def tone(bin_, amplitude, phase=0.3):
    return amplitude * numpy.sin(2 * math.pi * bin_ * TIME / SAMPLES + phase)


def aliased(order):
    """Bin of the given harmonic of the signal after folding about Nyquist."""
    bin_ = order * SIGNAL_BIN % SAMPLES
    return min(bin_, SAMPLES - bin_)


# Sine with harmonics of known level

def test_harmonics_of_known_level():
    # second at -60 dBc and third at -66 dBc, which alias to bins 2 and 13
    record = 0.9 + tone(SIGNAL_BIN, 1.0) + tone(aliased(2), 1e-3, 1.1) + tone(aliased(3), 10 ** (-66 / 20), 0.7)
    expected = -10 * math.log10(1e-6 + 10 ** (-6.6))
    assert sndr_db(record, SIGNAL_BIN) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(59.03, abs=0.01)


def test_nyquist_bin_counts_once():
    # the alternating 1e-3 has a mean square of 1e-6, not the 0.5e-6 of a sine of that peak
    record = tone(SIGNAL_BIN, 1.0) + 1e-3 * numpy.cos(math.pi * TIME)
    assert sndr_db(record, SIGNAL_BIN) == pytest.approx(56.99, abs=0.01)


def test_dc_is_left_out():
    record = tone(SIGNAL_BIN, 1.0) + tone(3, 1e-3)
    assert sndr_db(record + 5.0) == pytest.approx(sndr_db(record), abs=1e-9)


# Factor of 2 in amplitude

def test_amplitude_is_the_peak():
    assert tone_amplitude(tone(SIGNAL_BIN, 0.5345), SIGNAL_BIN) == pytest.approx(0.5345, rel=1e-9)


def test_twice_the_signal_is_six_db_more():
    distortion = tone(aliased(3), 1e-3)
    single = sndr_db(tone(SIGNAL_BIN, 1.0) + distortion)
    double = sndr_db(tone(SIGNAL_BIN, 2.0) + distortion)
    assert single == pytest.approx(60.0, abs=0.01)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


# Two unequal tones in both orders

@pytest.mark.parametrize("large, small", [(5, 11), (11, 5)])
def test_larger_tone_is_the_signal(large, small):
    record = tone(large, 1.0) + tone(small, 0.1)
    assert sndr_db(record) == pytest.approx(20.0, abs=0.01)
    assert tone_amplitude(record) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("large, small", [(5, 11), (11, 5)])
def test_signal_bin_must_hold_the_larger_tone(large, small):
    record = tone(large, 1.0) + tone(small, 0.1)
    assert sndr_db(record, large) == pytest.approx(20.0, abs=0.01)
    with pytest.raises(ValueError, match="largest tone"):
        sndr_db(record, small)


# Short or garbled records

def test_short_record_fails():
    with pytest.raises(ValueError, match="at least"):
        sndr_db(tone(SIGNAL_BIN, 1.0)[:8])


def test_missing_sample_fails():
    record = tone(SIGNAL_BIN, 1.0) + tone(3, 1e-3)
    record[7] = numpy.nan
    with pytest.raises(ValueError, match="not finite"):
        sndr_db(record)


def test_text_in_record_fails():
    record = list(tone(SIGNAL_BIN, 1.0))
    record[3] = "1.2.3"
    with pytest.raises(ValueError, match="not a list of numbers"):
        sndr_db(record)


def test_pure_tone_has_no_sndr():
    with pytest.raises(ValueError, match="nothing but the tone"):
        sndr_db(numpy.zeros(SAMPLES))


def test_signal_bin_outside_the_spectrum_fails():
    with pytest.raises(ValueError, match="outside"):
        sndr_db(tone(SIGNAL_BIN, 1.0) + tone(3, 1e-3), 17)


# Every bin's power, DC and Nyquist included

def test_bin_powers_add_up_to_the_mean_square():
    # Parseval: the bins hold the record's whole power, for even and odd lengths
    random = numpy.random.default_rng(3)
    for size in (32, 33):
        record = random.normal(0.4, 1.0, size)
        assert numpy.sum(bin_powers(record)) == pytest.approx(numpy.mean(record**2), rel=1e-12)


def test_dc_bin_holds_the_square_of_the_mean():
    record = 0.25 + tone(SIGNAL_BIN, 1.0)
    powers = bin_powers(record)
    assert powers[0] == pytest.approx(0.0625, rel=1e-12)
    assert powers[SIGNAL_BIN] == pytest.approx(0.5, rel=1e-12)


def test_nyquist_bin_holds_the_square_of_its_level():
    # an alternating level of 1e-3 has a mean square of 1e-6, against 0.5 of the signal
    record = tone(SIGNAL_BIN, 1.0) + 1e-3 * numpy.cos(math.pi * TIME)
    assert bin_powers(record)[-1] == pytest.approx(1e-6, rel=1e-9)
    assert sndr_db(record, SIGNAL_BIN) == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.01)


def test_odd_length_record():
    size = 33
    time = numpy.arange(size)
    record = numpy.sin(2 * math.pi * 7 * time / size) + 0.01 * numpy.sin(2 * math.pi * 16 * time / size + 0.4)
    assert tone_amplitude(record, 7) == pytest.approx(1.0, rel=1e-9)
    assert sndr_db(record, 7) == pytest.approx(40.0, abs=0.01)


# Distortion and signal in both orders of size

@pytest.mark.parametrize("level_db", [-40.0, -46.0])
def test_sndr_follows_the_distortion_level(level_db):
    record = tone(SIGNAL_BIN, 1.0) + tone(aliased(3), 10 ** (level_db / 20))
    assert sndr_db(record, SIGNAL_BIN) == pytest.approx(-level_db, abs=0.01)


def test_signal_bin_off_by_one_fails():
    record = tone(SIGNAL_BIN, 1.0) + tone(3, 1e-3)
    for wrong in (SIGNAL_BIN - 1, SIGNAL_BIN + 1):
        with pytest.raises(ValueError, match="largest tone"):
            sndr_db(record, wrong)


@pytest.mark.parametrize("signal_bin", [0, -1, 17])
def test_signal_bin_at_dc_or_outside_fails(signal_bin):
    with pytest.raises(ValueError, match="outside"):
        sndr_db(tone(SIGNAL_BIN, 1.0) + tone(3, 1e-3), signal_bin)


def test_tone_at_nyquist_is_refused():
    # the level of a sampled Nyquist tone depends on its phase, so it has no amplitude
    record = numpy.cos(math.pi * TIME) + tone(3, 1e-3)
    with pytest.raises(ValueError, match="Nyquist"):
        tone_amplitude(record)
    with pytest.raises(ValueError, match="Nyquist"):
        sndr_db(record, SAMPLES // 2)


# Missing or garbled records

@pytest.mark.parametrize(
    "record",
    [[], None, [None] * SAMPLES, numpy.ones((2, SAMPLES)), list(tone(SIGNAL_BIN, 1.0)[:5]) + [math.inf] * 27],
    ids=["empty", "none", "none entries", "two rows", "infinite"],
)
def test_unreadable_records_fail(record):
    with pytest.raises(ValueError):
        sndr_db(record)
