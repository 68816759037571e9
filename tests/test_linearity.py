import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import endpoint_error, inl_endpoint, read_figures, read_table, segment_error  # noqa: E402


# End-point error of codes

STEPS = list(range(9))
INPUTS = [-1.0 + 0.25 * k for k in STEPS]
STRAIGHT = [100 + 100 * k for k in STEPS]


def with_outliers(outliers):
    codes = list(STRAIGHT)
    for index, offset in outliers.items():
        codes[index] += offset
    return codes


def test_straight_codes_have_no_error():
    errors, worst = endpoint_error(INPUTS, STRAIGHT)
    assert worst == pytest.approx(0, abs=1e-9)
    assert numpy.allclose(errors, 0, atol=1e-9)


@pytest.mark.parametrize(
    "outliers, worst",
    [
        ({3: +2, 6: -3}, 3.0),
        ({3: -3, 6: +2}, 3.0),
        ({3: +3, 6: -2}, 3.0),
        ({3: -2, 6: +3}, 3.0),
        ({2: +2, 5: +1}, 2.0),
        ({2: +1, 5: +2}, 2.0),
    ],
)
def test_worst_outlier_is_picked_in_either_order(outliers, worst):
    errors, found = endpoint_error(INPUTS, with_outliers(outliers))
    expected = [outliers.get(k, 0) for k in STEPS]
    assert numpy.allclose(errors, expected, atol=1e-9)
    assert found == pytest.approx(worst, abs=1e-9)


def test_line_goes_through_the_outermost_inputs_not_the_list_ends():
    # middle point first and the end points inside the list
    order = [4, 8, 1, 0, 7, 2, 6, 3, 5]
    codes = with_outliers({4: +2, 6: -3})
    errors, worst = endpoint_error([INPUTS[k] for k in order], [codes[k] for k in order])
    assert numpy.allclose(errors, [{4: 2, 6: -3}.get(k, 0) for k in order], atol=1e-9)
    assert worst == pytest.approx(3.0, abs=1e-9)


def test_end_point_offset_tilts_the_line():
    # top code 4 high: the line rises 100.5 codes a step, so point k is off by -0.5 k
    codes = with_outliers({8: +4})
    errors, worst = endpoint_error(INPUTS, codes)
    assert numpy.allclose(errors, [-0.5 * k for k in range(8)] + [0.0], atol=1e-9)
    assert worst == pytest.approx(3.5, abs=1e-9)


def test_numpy_integer_codes_and_integral_floats_are_accepted():
    errors, worst = endpoint_error(numpy.array(INPUTS), numpy.array(with_outliers({5: -1}), dtype=numpy.int32))
    assert worst == pytest.approx(1.0, abs=1e-9)
    errors, worst = endpoint_error(INPUTS, [float(c) for c in with_outliers({5: -1})])
    assert worst == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize(
    "inputs, codes",
    [
        (INPUTS[:-1], STRAIGHT),
        (INPUTS, STRAIGHT[:-1]),
        (INPUTS[:2], STRAIGHT[:2]),
        (INPUTS[:4] + [math.nan] + INPUTS[5:], STRAIGHT),
        (INPUTS, STRAIGHT[:4] + [math.nan] + STRAIGHT[5:]),
        (INPUTS, STRAIGHT[:4] + [500.5] + STRAIGHT[5:]),
        (INPUTS, [-1] + STRAIGHT[1:]),
        (INPUTS, STRAIGHT[:-1] + [1024]),
        ([INPUTS[0]] + INPUTS[:-1], STRAIGHT),
        (INPUTS[1:] + [INPUTS[-1]], STRAIGHT),
        (INPUTS, [300] * 9),
        (INPUTS, STRAIGHT[::-1]),
        (INPUTS, STRAIGHT[:4] + ["x"] + STRAIGHT[5:]),
        (INPUTS, STRAIGHT[:4] + [None] + STRAIGHT[5:]),
        ([], []),
    ],
    ids=[
        "short inputs",
        "short codes",
        "two points",
        "nan input",
        "nan code",
        "fractional code",
        "negative code",
        "code over 1023",
        "smallest input twice",
        "largest input twice",
        "flat codes",
        "falling codes",
        "text code",
        "missing code",
        "empty",
    ],
)
def test_bad_code_lists_raise(inputs, codes):
    with pytest.raises(ValueError):
        endpoint_error(inputs, codes)


# End-point INL of a block transfer

CUBIC_INPUTS = [-1.0, -0.5, 0.0, 0.5, 1.0]


def test_cubic_transfer_inl():
    # 0.9 x + 0.01 x^3: the end-point line is 0.91 x, so +-0.5 V is off by 3.75 mV
    outputs = [0.9 + 0.9 * x + 0.01 * x**3 for x in CUBIC_INPUTS]
    assert inl_endpoint(CUBIC_INPUTS, outputs, 1e-3) == pytest.approx(3.75, abs=1e-9)
    assert inl_endpoint(CUBIC_INPUTS, outputs, 2e-3) == pytest.approx(1.875, abs=1e-9)
    assert inl_endpoint(CUBIC_INPUTS[::-1], outputs[::-1], 1e-3) == pytest.approx(3.75, abs=1e-9)


@pytest.mark.parametrize("bumps", [{1: +2e-3, 3: -3e-3}, {1: -3e-3, 3: +2e-3}, {1: +3e-3, 3: -2e-3}, {1: -2e-3, 3: +3e-3}])
def test_block_worst_is_picked_in_either_order(bumps):
    outputs = [0.95 * x + bumps.get(k, 0.0) for k, x in enumerate(CUBIC_INPUTS)]
    assert inl_endpoint(CUBIC_INPUTS, outputs, 1e-3) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize(
    "outputs, lsb",
    [
        ([0.0, 0.1, 0.2, 0.3, 0.4], 0.0),
        ([0.0, 0.1, 0.2, 0.3, 0.4], -1e-3),
        ([0.0, 0.1, 0.2, 0.3, 0.4], math.nan),
        ([0.0, 0.1, 0.2, 0.3], 1e-3),
        ([0.0, 0.1, math.nan, 0.3, 0.4], 1e-3),
        ([0.4, 0.3, 0.2, 0.1, 0.0], 1e-3),
        ([0.2, 0.1, 0.3, 0.1, 0.2], 1e-3),
        ([0.0, 0.1, "bad", 0.3, 0.4], 1e-3),
    ],
    ids=["zero lsb", "negative lsb", "nan lsb", "short outputs", "nan output", "falling", "flat ends", "text"],
)
def test_bad_transfers_raise(outputs, lsb):
    with pytest.raises(ValueError):
        inl_endpoint(CUBIC_INPUTS, outputs, lsb)


# Segment gain error from top-plate residues

GAIN = 0.95
FULL_SCALE = 2.4


def split_dac_step(dac_code, lsb_weight):
    # MSB units of 32 codes, LSB segment unit lsb_weight/32 of an MSB unit, zero at D = 512
    msb, lsb = divmod(dac_code, 32)
    return GAIN * FULL_SCALE / 32 * (msb + lsb * lsb_weight / 32 - 16)


def conversions_inside(dac_codes, lsb_weight, fractions=(0.25, 0.75)):
    # inputs where a SAR would end on D: residue below zero at D, not at D + 1
    conversions = []
    for dac_code in dac_codes:
        low = -split_dac_step(dac_code + 1, lsb_weight) / GAIN
        high = -split_dac_step(dac_code, lsb_weight) / GAIN
        for fraction in fractions:
            vin = low + fraction * (high - low)
            conversions.append((vin, dac_code, GAIN * vin + split_dac_step(dac_code, lsb_weight)))
    return conversions


@pytest.mark.parametrize("lsb_weight, expected", [(0.97, 0.93), (1.03, -0.93), (1.0, 0.0)])
def test_segment_error_of_a_split_dac(lsb_weight, expected):
    conversions = conversions_inside((511, 512, 480), lsb_weight)
    assert segment_error(conversions) == pytest.approx(expected, abs=0.01)
    assert segment_error(conversions) == pytest.approx(32 - 31 * lsb_weight - 1, abs=1e-9)
    assert segment_error(conversions[::-1]) == pytest.approx(expected, abs=0.01)


def test_segment_error_from_output_codes():
    conversions = [(v, 1023 - d, r) for v, d, r in conversions_inside((511, 512, 480), 0.97)]
    assert segment_error(conversions, code_kind="dout") == pytest.approx(0.93, abs=0.01)


def test_segment_error_with_one_conversion_per_code_and_a_gain_pair():
    # gain from two conversions on D = 300, one conversion each on the codes that matter
    conversions = conversions_inside((300,), 1.03) + conversions_inside((511, 512, 480), 1.03, fractions=(0.5,))
    assert segment_error(conversions) == pytest.approx(-0.93, abs=0.01)


def test_segment_error_ignores_residue_offset_common_to_all_codes():
    conversions = [(v, d, r + 4e-3) for v, d, r in conversions_inside((511, 512, 480), 0.97)]
    assert segment_error(conversions) == pytest.approx(0.93, abs=0.01)


@pytest.mark.parametrize("dropped", [511, 512, 480])
def test_segment_error_needs_every_code(dropped):
    conversions = [c for c in conversions_inside((511, 512, 480, 300), 0.97) if c[1] != dropped]
    with pytest.raises(ValueError, match=f"D = {dropped}"):
        segment_error(conversions)


def good_conversions():
    return conversions_inside((511, 512, 480), 0.97)


@pytest.mark.parametrize(
    "conversions",
    [
        conversions_inside((511, 512, 480), 0.97, fractions=(0.5,)),
        [(0.1, 511, 1e-3), (0.1, 511, 2e-3), (0.0, 512, 1e-3), (0.0, 480, -1e-3)],
        good_conversions()[:1] + [(math.nan, 512, 1e-3)] + good_conversions()[1:],
        good_conversions()[:1] + [(1e-3, 512, math.inf)] + good_conversions()[1:],
        good_conversions()[:1] + [(1e-3, 511.5, 1e-3)] + good_conversions()[1:],
        good_conversions()[:1] + [(1e-3, 1024, 1e-3)] + good_conversions()[1:],
        good_conversions()[:1] + [(1e-3, 512)] + good_conversions()[1:],
        good_conversions()[:1] + [("x", 512, 1e-3)] + good_conversions()[1:],
        good_conversions()[:1] + [None] + good_conversions()[1:],
        [(v, d, -r) for v, d, r in good_conversions()],
        [],
        None,
    ],
    ids=[
        "no gain pair",
        "gain pair at one input",
        "nan input",
        "infinite residue",
        "fractional code",
        "code over 1023",
        "two fields",
        "text input",
        "missing conversion",
        "residue sign swapped",
        "empty",
        "none",
    ],
)
def test_bad_conversions_raise(conversions):
    with pytest.raises(ValueError):
        segment_error(conversions)


def test_unknown_code_kind_raises():
    with pytest.raises(ValueError):
        segment_error(good_conversions(), code_kind="gray")


# Readers for simulator output

def test_read_figures():
    figures = read_figures("sampler_gain = 0.951\n\nsampler_inl_lsb = 1.5e-01\n")
    assert figures == {"sampler_gain": 0.951, "sampler_inl_lsb": 0.15}


@pytest.mark.parametrize(
    "text",
    ["", "gain = 0.9\nwarning: timestep too small\n", "gain = 0.9\ngain = 0.8\n", "gain = nan\n", "gain = 0.9x\n", "gain =\n"],
    ids=["empty", "stray line", "twice", "nan", "garbled number", "no number"],
)
def test_read_figures_rejects_garbage(text):
    with pytest.raises(ValueError):
        read_figures(text)


def test_read_table():
    table = read_table(" v-sweep  i(vprobe)\n 3.0e-01  1.0e-06\n 4.0e-01  2.0e-06\n")
    assert numpy.allclose(table["v-sweep"], [0.3, 0.4])
    assert numpy.allclose(table["i(vprobe)"], [1e-6, 2e-6])


@pytest.mark.parametrize(
    "text",
    ["", "a b\n", "a b\n1 2\n3\n", "a b\n1 x\n", "a a\n1 2\n", "1 2\n3 4\n", "a b\n1 nan\n"],
    ids=["empty", "header only", "short row", "text value", "repeated name", "no header", "nan"],
)
def test_read_table_rejects_garbage(text):
    with pytest.raises(ValueError):
        read_table(text)
