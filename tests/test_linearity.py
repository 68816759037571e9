import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import (  # noqa: E402
    density_linearity,
    endpoint_error,
    histogram_linearity,
    inl_endpoint,
    read_figures,
    read_table,
    segment_error,
)
from synthetic_sar import SplitSar, side_weights  # noqa: E402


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


# Code-density DNL and INL

HITS = 20
OVERDRIVE = 200


def counts_with(changes):
    """Hit counts of an even ramp with HITS a code, well past both ends, plus changes {code: hits}."""
    counts = numpy.full(1024, HITS)
    counts[0] = counts[1023] = OVERDRIVE
    for code, hits in changes.items():
        counts[code] += hits
    return counts


def ramp_codes(counts):
    return numpy.repeat(numpy.arange(1024), counts)


def test_even_ramp_has_no_dnl_or_inl():
    density = histogram_linearity(counts_with({}))
    assert numpy.allclose(density.dnl[1:1023], 0, atol=1e-12)
    assert numpy.allclose(density.inl[1:], 0, atol=1e-9)
    assert density.worst_dnl == pytest.approx(0, abs=1e-12)
    assert density.hits_per_code == pytest.approx(HITS)


def test_end_codes_are_left_out():
    density = histogram_linearity(counts_with({0: 5000, 1023: 9000}))
    assert math.isnan(density.dnl[0]) and math.isnan(density.dnl[1023])
    assert math.isnan(density.inl[0]) and math.isnan(density.transitions[0])
    assert density.worst_dnl == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_dnl_and_inl_sit_on_the_right_code_and_transition(wide, narrow):
    # +10 and -10 hits leave the mean at 20, so DNL is exactly +0.5 and -0.5
    density = histogram_linearity(counts_with({wide: +10, narrow: -10}))
    assert density.dnl[wide] == pytest.approx(0.5, abs=1e-12)
    assert density.dnl[narrow] == pytest.approx(-0.5, abs=1e-12)
    for neighbour in (wide - 1, wide + 1, narrow - 1, narrow + 1):
        assert density.dnl[neighbour] == pytest.approx(0, abs=1e-12)

    # transition k is the lower edge of code k, so a wide code moves the transitions above it
    sign = 1 if wide < narrow else -1
    low, high = sorted((wide, narrow))
    assert density.inl[low] == pytest.approx(0, abs=1e-9)
    assert density.inl[low + 1] == pytest.approx(0.5 * sign, abs=1e-9)
    assert density.inl[high] == pytest.approx(0.5 * sign, abs=1e-9)
    assert density.inl[high + 1] == pytest.approx(0, abs=1e-9)
    assert density.transitions[low + 1] == pytest.approx(low + 0.5 * sign, abs=1e-9)
    assert density.worst_inl == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize(
    "changes, worst, code",
    [
        ({200: +14, 600: -8}, 0.7, 200),
        ({200: -8, 600: +14}, 0.7, 600),
        ({200: -14, 600: +8}, 0.7, 200),
        ({200: +8, 600: -14}, 0.7, 600),
    ],
    ids=["positive worst first", "positive worst last", "negative worst first", "negative worst last"],
)
def test_worst_dnl_is_picked_in_either_order(changes, worst, code):
    # the changes do not sum to zero, so the mean moves and DNL follows it
    density = histogram_linearity(counts_with(changes))
    mean = (1022 * HITS + sum(changes.values())) / 1022
    assert density.worst_dnl == pytest.approx(abs((HITS + changes[code]) / mean - 1), abs=1e-12)
    assert density.worst_dnl == pytest.approx(worst, abs=0.01)
    assert density.worst_dnl_code == code


@pytest.mark.parametrize(
    "changes, worst, transition",
    [
        ({100: +6, 300: -6, 500: -10, 700: +10}, 0.5, 501),
        ({100: -6, 300: +6, 500: +10, 700: -10}, 0.5, 501),
        ({100: +10, 300: -10, 500: -6, 700: +6}, 0.5, 101),
        ({100: -10, 300: +10, 500: +6, 700: -6}, 0.5, 101),
    ],
    ids=["negative worst last", "positive worst last", "positive worst first", "negative worst first"],
)
def test_worst_inl_is_picked_in_either_order(changes, worst, transition):
    # a bump of 0.3 and one of 0.5 LSB, of either sign and in either order
    density = histogram_linearity(counts_with(changes))
    assert density.worst_inl == pytest.approx(worst, abs=1e-9)
    assert density.worst_inl_code == transition
    assert abs(density.inl[transition]) == pytest.approx(worst, abs=1e-9)


def test_inl_against_the_end_point_line():
    # codes 1..511 one hit wide and 512..1022 one narrow: the mean stays 20, and INL
    # rises 0.05 a code to 25.55 at transition 512 and falls back to 0 at 1023
    counts = counts_with({code: (+1 if code < 512 else -1) for code in range(1, 1023)})
    density = histogram_linearity(counts)
    assert density.inl[1] == pytest.approx(0, abs=1e-9)
    assert density.inl[1023] == pytest.approx(0, abs=1e-9)
    assert density.inl[512] == pytest.approx(25.55, abs=1e-9)
    assert density.inl[256] == pytest.approx(12.75, abs=1e-9)
    assert density.inl[768] == pytest.approx(12.75, abs=1e-9)
    assert density.worst_inl == pytest.approx(25.55, abs=1e-9)
    assert density.worst_inl_code == 512


def test_wide_first_code_tilts_every_transition():
    # code 1 ten hits wide: the mean grows by 10/1022, INL(2) is DNL(1) and INL falls
    # evenly to 0 at transition 1023
    density = histogram_linearity(counts_with({1: +10}))
    mean = HITS + 10 / 1022
    assert density.dnl[1] == pytest.approx(30 / mean - 1, abs=1e-12)
    assert density.inl[2] == pytest.approx(30 / mean - 1, abs=1e-9)
    expected = [(30 / mean - 1) + (k - 2) * (HITS / mean - 1) for k in range(2, 1024)]
    assert numpy.allclose(density.inl[2:], expected, atol=1e-9)
    assert density.worst_inl_code == 2


def test_missing_code_has_dnl_minus_one():
    density = histogram_linearity(counts_with({400: -HITS, 401: +HITS}))
    assert density.dnl[400] == pytest.approx(-1, abs=1e-12)
    assert density.dnl[401] == pytest.approx(1, abs=1e-12)
    assert density.inl[401] == pytest.approx(-1, abs=1e-9)
    assert density.worst_dnl == pytest.approx(1, abs=1e-12)


def test_codes_and_histogram_agree_in_any_order():
    counts = counts_with({300: +10, 700: -10})
    codes = ramp_codes(counts)
    random = numpy.random.default_rng(7)
    for record in (codes, codes[::-1], random.permutation(codes), [float(code) for code in codes]):
        density = density_linearity(record)
        assert density.worst_dnl == pytest.approx(0.5, abs=1e-12)
        assert density.worst_dnl_code in (300, 700)
        assert numpy.allclose(density.inl[1:], histogram_linearity(counts).inl[1:], atol=1e-12)


def test_split_array_carry_codes():
    # a noise-free SAR with a 3% light LSB segment: every 32nd code is 32 - 31 g wide
    gain = 0.97
    sar = SplitSar([side_weights(gain)], [side_weights(gain)], lsb_v=1.0, noise_lsb=0)
    step = 1 / 32
    inputs = numpy.arange(-520, 520, step) + step / 2
    density = density_linearity(sar(0, 0, inputs))
    mean = (31 * (32 - 31 * gain) + (1022 - 31) * gain) / 1022
    for code in (32, 480, 512, 544, 992):
        assert density.dnl[code] == pytest.approx((32 - 31 * gain) / mean - 1, abs=1.5 / 32)
    for code in (1, 31, 33, 511, 513, 1022):
        assert density.dnl[code] == pytest.approx(gain / mean - 1, abs=1.5 / 32)
    assert density.worst_dnl_code % 32 == 0


@pytest.mark.parametrize(
    "counts",
    [
        counts_with({})[:1023],
        numpy.append(counts_with({}), 20),
        counts_with({}) * 0.75,
        counts_with({500: -25}),
        counts_with({}) + 0.5 * (numpy.arange(1024) == 500),
        list(counts_with({})[:5]) + [math.nan] + list(counts_with({})[6:]),
        list(counts_with({})[:5]) + ["x"] + list(counts_with({})[6:]),
        counts_with({0: -OVERDRIVE}),
        counts_with({1023: -OVERDRIVE}),
        counts_with({0: -OVERDRIVE + 19}),
        [],
        None,
    ],
    ids=["short", "long", "15 hits a code", "negative count", "half a hit", "nan", "text",
         "no code 0", "no code 1023", "short of code 0", "empty", "none"],
)
def test_bad_histograms_raise(counts):
    with pytest.raises(ValueError):
        histogram_linearity(counts)


def test_too_few_hits_names_the_bound():
    with pytest.raises(ValueError, match="at least 16"):
        histogram_linearity(counts_with({}) // 2)


@pytest.mark.parametrize(
    "change",
    [
        lambda codes: numpy.append(codes, 1024),
        lambda codes: numpy.append(codes, -1),
        lambda codes: numpy.append(codes.astype(float), 511.5),
        lambda codes: numpy.append(codes.astype(float), math.nan),
        lambda codes: codes[codes < 1023],
        lambda codes: codes[codes > 0],
        lambda codes: codes[::2],
        lambda codes: [],
    ],
    ids=["code 1024", "code -1", "fractional code", "nan code", "never reaches 1023", "never reaches 0",
         "10 hits a code", "empty"],
)
def test_bad_ramps_raise(change):
    with pytest.raises(ValueError):
        density_linearity(change(ramp_codes(counts_with({}))))


# Static linearity from located transitions

from eiscap.linearity import (  # noqa: E402
    agreement,
    bracket_transitions,
    full_scale,
    refine_transitions,
    transition_linearity,
)

LSB_V = 2.4 / 1024


def converter_with(widths):
    """A quiet converter whose code k (1..1022) is widths.get(k, 1) LSB wide, transition 1 at -511 LSB."""
    edges = numpy.concatenate(([0.0], numpy.cumsum([widths.get(code, 1.0) for code in range(1, 1023)])))
    edges = (edges - 511) * LSB_V

    def convert(inputs):
        return numpy.searchsorted(edges, numpy.asarray(inputs, dtype=float), side="right").tolist()
    return convert, edges


def located(widths, step_lsb=0.25, rounds=5):
    convert, edges = converter_with(widths)
    inputs = numpy.arange(-530.1 * LSB_V, 530 * LSB_V, step_lsb * LSB_V)
    brackets = bracket_transitions(inputs, convert(inputs))
    return transition_linearity(refine_transitions(convert, brackets, rounds)), edges


def test_even_converter_has_no_dnl_or_inl():
    result, edges = located({})
    assert result.worst_dnl < 0.01
    assert result.worst_inl < 0.01
    assert result.lsb_v == pytest.approx(LSB_V, rel=1e-4)
    assert numpy.allclose(result.transitions[1:], edges, atol=0.005 * LSB_V)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_transition_dnl_sits_on_its_code(wide, narrow):
    result, _ = located({wide: 1.5, narrow: 0.5})
    assert result.dnl[wide] == pytest.approx(0.5, abs=0.01)
    assert result.dnl[narrow] == pytest.approx(-0.5, abs=0.01)
    assert result.worst_dnl_code in (wide, narrow)
    # INL at the transition after the wide code is half an LSB up, until the narrow one
    sign = 1 if wide < narrow else -1
    assert result.inl[(wide + narrow) // 2] == pytest.approx(0.5 * sign, abs=0.01)
    assert result.worst_inl == pytest.approx(0.5, abs=0.01)


def test_missing_code_has_dnl_minus_one():
    result, _ = located({512: 0.0, 513: 2.0})
    assert result.dnl[512] == pytest.approx(-1, abs=0.01)
    assert result.dnl[513] == pytest.approx(1, abs=0.01)
    assert result.worst_dnl == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("rounds, bound", [(0, 0.26), (3, 0.032), (5, 0.008)])
def test_estimate_error_halves_each_round(rounds, bound):
    result, edges = located({200: 1.3}, rounds=rounds)
    assert result.estimate_error_lsb < bound
    assert result.estimate_error_lsb > bound / 2.2
    assert numpy.max(numpy.abs(result.transitions[1:] - edges)) / LSB_V <= result.estimate_error_lsb / 2 * 1.001


def test_a_bracket_wider_than_one_code_shows_in_the_error():
    result, _ = located({}, step_lsb=2.0, rounds=0)
    assert result.estimate_error_lsb == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize(
    "change",
    [
        lambda codes: codes[::-1],
        lambda codes: numpy.where(numpy.arange(codes.size) == 2000, codes - 3, codes),
        lambda codes: numpy.minimum(codes, 1022),
        lambda codes: numpy.maximum(codes, 1),
        lambda codes: codes[:-1],
        lambda codes: numpy.where(numpy.arange(codes.size) == 9, math.nan, codes),
    ],
    ids=["falling ramp", "a code falls", "never reaches 1023", "never reaches 0", "one code short", "nan code"],
)
def test_a_ramp_that_is_not_quiet_and_rising_fails(change):
    convert, _ = converter_with({})
    inputs = numpy.arange(-530 * LSB_V, 530 * LSB_V, 0.25 * LSB_V)
    with pytest.raises(ValueError):
        bracket_transitions(inputs, change(numpy.array(convert(inputs), dtype=float)))


def test_a_converter_that_returns_too_few_codes_fails():
    convert, _ = converter_with({})
    inputs = numpy.arange(-530 * LSB_V, 530 * LSB_V, 0.25 * LSB_V)
    brackets = bracket_transitions(inputs, convert(inputs))
    with pytest.raises(ValueError):
        refine_transitions(lambda points: convert(points)[:-1], brackets, 1)


# Full scale

def test_ideal_transitions_give_the_ideal_full_scale():
    span = full_scale(-511 * LSB_V, 511 * LSB_V)
    assert span.negative_v == pytest.approx(-1.2)
    assert span.positive_v == pytest.approx(1.2)


@pytest.mark.parametrize("shift, smaller, larger", [(+0.01, 1.34, 1.36), (-0.01, 1.34, 1.36)])
def test_full_scale_picks_the_smaller_end_either_side(shift, smaller, larger):
    # a 2.7 V span, 1.35 V a side, moved by 10 mV
    lsb = 2.7 / 1024
    span = full_scale(-1.35 + lsb + shift, 1.35 - lsb + shift)
    assert span.negative_v == pytest.approx(-1.35 + shift)
    assert span.positive_v == pytest.approx(1.35 + shift)
    assert (span.smaller_v, span.larger_v) == (pytest.approx(smaller), pytest.approx(larger))


@pytest.mark.parametrize("first, last", [(0.5, -0.5), (0.2, 0.9), (math.nan, 1.0), (-1.0, -0.5)])
def test_full_scale_of_bad_transitions_fails(first, last):
    with pytest.raises(ValueError):
        full_scale(first, last)


# Agreement of two readings

def test_agreement_of_known_differences():
    result = agreement([1.0, 2.0, 3.0, 4.0], [1.1, 1.7, 3.0, 4.2], unit=0.1)
    assert result.differences == pytest.approx([1.0, -3.0, 0.0, 2.0])
    assert result.worst == pytest.approx(3.0)
    assert result.worst_index == 1
    assert result.rms == pytest.approx(math.sqrt((1 + 9 + 0 + 4) / 4))


@pytest.mark.parametrize("first, second, index", [(0.3, -0.5, 1), (-0.5, 0.3, 0)])
def test_agreement_picks_the_worst_in_either_order(first, second, index):
    result = agreement([0.0, 0.0], [first, second])
    assert result.worst == pytest.approx(0.5)
    assert result.worst_index == index


@pytest.mark.parametrize("reference, other, unit", [([1.0, 2.0], [1.0], 1.0), ([], [], 1.0),
                                                    ([1.0, math.nan], [1.0, 2.0], 1.0), ([1.0], ["x"], 1.0),
                                                    ([1.0], [1.0], 0.0), ([1.0], [1.0], -1.0)])
def test_agreement_of_bad_readings_fails(reference, other, unit):
    with pytest.raises(ValueError):
        agreement(reference, other, unit)
