import numpy
import pytest

from eiscap.linearity import ramp_offset_gain

LSB = 2.4 / 1024


def ideal(vin, gain=1.0, offset_lsb=0.0):
    """Codes of a converter with the given gain and offset, mid-scale edge at offset_lsb."""
    return numpy.clip(numpy.floor(gain * (vin / LSB - offset_lsb)) + 512, 0, 1023)


def ramp(end=1.5, count=20001):
    return numpy.linspace(-end, end, count)


def test_ideal_converter_has_no_offset_or_gain_error():
    vin = ramp()
    result = ramp_offset_gain(vin, ideal(vin), LSB)
    assert result.offset_lsb == pytest.approx(0.0, abs=0.1)
    assert result.gain_error_lsb == pytest.approx(0.0, abs=0.2)
    assert result.first_transition_v == pytest.approx(-511 * LSB, abs=0.2 * LSB)


@pytest.mark.parametrize("offset", [3.0, -3.0, 40.0])
def test_offset_keeps_its_sign(offset):
    vin = ramp()
    result = ramp_offset_gain(vin, ideal(vin, offset_lsb=offset), LSB)
    assert result.offset_lsb == pytest.approx(offset, abs=0.1)
    assert result.gain_error_lsb == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("gain, expected", [(0.5, 1022.0), (0.9, 1022 / 0.9 - 1022), (1.1, 1022 / 1.1 - 1022)])
def test_gain_error_is_the_extra_span(gain, expected):
    vin = ramp(end=2.6, count=40001)
    result = ramp_offset_gain(vin, ideal(vin, gain=gain), LSB)
    assert result.gain_error_lsb == pytest.approx(expected, abs=0.3)
    assert result.offset_lsb == pytest.approx(0.0, abs=0.2)


def test_offset_and_gain_together():
    vin = ramp()
    result = ramp_offset_gain(vin, ideal(vin, gain=0.95, offset_lsb=-7.0), LSB)
    assert result.offset_lsb == pytest.approx(-7.0, abs=0.2)
    assert result.gain_error_lsb == pytest.approx(1022 / 0.95 - 1022, abs=0.3)


def test_a_ramp_that_stops_short_fails():
    vin = ramp(end=1.0)
    with pytest.raises(ValueError, match="never reaches code"):
        ramp_offset_gain(vin, ideal(vin), LSB)


def test_a_falling_or_uneven_ramp_fails():
    vin = ramp()
    with pytest.raises(ValueError, match="uniform rising"):
        ramp_offset_gain(vin[::-1], ideal(vin[::-1]), LSB)
    uneven = vin.copy()
    uneven[100] += LSB
    with pytest.raises(ValueError, match="uniform rising"):
        ramp_offset_gain(uneven, ideal(uneven), LSB)


@pytest.mark.parametrize("codes", [[0, 1, "x"], [0, 1.5, 1023], [0, 1024, 1023]])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        ramp_offset_gain([-1.0, 0.0, 1.0], codes, LSB)


def test_missing_input_fails():
    with pytest.raises(ValueError):
        ramp_offset_gain([], [], LSB)
    with pytest.raises(ValueError):
        ramp_offset_gain([-1.0, 0.0, 1.0], [0, 512], LSB)
