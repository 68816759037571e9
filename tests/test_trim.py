import pytest

from eiscap import converter, trim
from eiscap.bench import BenchError

UNIT = 1e-3


def side(lsb_gain=1.0):
    """Ideal binary step weights with the LSB segment scaled by lsb_gain."""
    return [2 ** bit * UNIT * (lsb_gain if bit < 5 else 1.0) for bit in range(10)]


# segment error
def test_ideal_weights_have_no_segment_error():
    assert trim.segment_error(side(), side()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("lsb_gain, expected", [(0.97, 0.93), (1.03, -0.93)])
def test_light_and_heavy_lsb_segment(lsb_gain, expected):
    # step = 512 - 480 - 31 * gain codes, so the error is 31 * (1 - gain)
    assert trim.segment_error(side(lsb_gain), side(lsb_gain)) == pytest.approx(expected, abs=1e-9)


def test_differential_error_averages_the_sides():
    assert trim.segment_error(side(0.97), side(1.0)) == pytest.approx(0.465, abs=1e-9)
    assert trim.segment_error(side(1.0), side(0.97)) == pytest.approx(0.465, abs=1e-9)


# nominal trim
def table(zero_code):
    """Sixteen trim codes whose LSB segment is 1.4% lighter a code, exact at zero_code."""
    return [side(1.0 - 0.014 * (code - zero_code)) for code in range(trim.TRIM_CODES)]


@pytest.mark.parametrize("zero", [0, 6, 12, 15])
def test_nominal_trim_finds_the_zero(zero):
    (code_p, code_n), error = trim.nominal_trim(table(zero), table(zero))
    assert (code_p, code_n) == (zero, zero)
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("zero_p, zero_n", [(3, 4), (4, 3)])
def test_nominal_trim_with_unequal_sides(zero_p, zero_n):
    # (3, 4) and (4, 3) both cancel, because the differential error averages the sides
    (code_p, code_n), error = trim.nominal_trim(table(zero_p), table(zero_n))
    assert {code_p, code_n} == {3, 4}
    assert error == pytest.approx(0.0, abs=1e-9)


def test_nominal_trim_keeps_codes_within_one_step():
    (code_p, code_n), error = trim.nominal_trim(table(2), table(9))
    assert abs(code_p - code_n) <= 1
    assert abs(error) < 0.45 * 4


# reading a conversion
def levels(code, vdd=1.8, drdy=1.8):
    figures = {f"dout{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(10)}
    figures.update(drdy=drdy, residue=-0.4e-3)
    return figures


@pytest.mark.parametrize("code", [0, 1, 512, 640, 1023])
def test_decode_reads_the_code(code):
    assert converter.decode(levels(code), 1.8) == (code, -0.4e-3)


def test_decode_refuses_a_frame_without_drdy():
    with pytest.raises(BenchError):
        converter.decode(levels(640, drdy=0.0), 1.8)


def test_decode_refuses_a_half_level():
    figures = levels(640)
    figures["dout3"] = 0.9
    with pytest.raises(BenchError):
        converter.decode(figures, 1.8)


def test_decode_refuses_a_missing_bit():
    figures = levels(640)
    del figures["dout9"]
    with pytest.raises(KeyError):
        converter.decode(figures, 1.8)


# case files
def test_dc_set_has_eight_inputs():
    cases = converter.read_cases(converter.case_path("dc_set.csv"))
    assert len(cases) == 8
    inputs = sorted(vin for vin, _ in cases)
    assert inputs[0] == pytest.approx(-1.1953125)
    assert inputs[-1] == pytest.approx(1.1953125)


@pytest.mark.parametrize("text", ["", "# only a comment\n", "input_v,point\nabc,garbled\n", "volts,point\n0.1,x\n"])
def test_read_cases_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "cases.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        converter.read_cases(path)


# best trim over every pair
def test_best_trim_reaches_codes_far_apart():
    (code_p, code_n), error = trim.best_trim(table(2), table(13))
    assert error == pytest.approx(0.0, abs=1e-9)
    assert code_p + code_n == 15


def test_best_trim_prefers_close_codes_among_equal_errors():
    (code_p, code_n), error = trim.best_trim(table(7), table(8))
    assert {code_p, code_n} == {7, 8}
    assert error == pytest.approx(0.0, abs=1e-9)


def test_best_trim_reports_what_the_range_cannot_reach():
    (code_p, code_n), error = trim.best_trim(table(20), table(20))
    assert (code_p, code_n) == (15, 15)
    assert error == pytest.approx(31 * -0.014 * 5, abs=1e-9)


# step weights against the all-low state
def test_steps_take_out_the_common_path():
    figures = {}
    common = complex(9e-5, -2e-6)
    for code in range(trim.TRIM_CODES):
        figures[f"wp_{code}_base_re"], figures[f"wp_{code}_base_im"] = common.real, common.imag
        for bit, weight in enumerate(side()):
            value = common + weight
            figures[f"wp_{code}_{bit}_re"], figures[f"wp_{code}_{bit}_im"] = value.real, value.imag
    steps = trim._steps(figures, "p")
    assert len(steps) == trim.TRIM_CODES
    assert steps[3] == pytest.approx(side(), rel=1e-9)


def test_steps_need_the_base_state():
    figures = {f"wp_0_{bit}_{part}": 1e-3 for bit in range(10) for part in ("re", "im")}
    with pytest.raises(KeyError):
        trim._steps(figures, "p")
