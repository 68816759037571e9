import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import trim  # noqa: E402
from synthetic_sar import SplitSar, linear_table, side_weights, trim_table  # noqa: E402

# The converter's own LSB, the full scale of 1.295 V at tt, which is 8% over nominal
LSB = 1.295 / 512


def split_widths(gain):
    """Code widths in LSB of a split array whose LSB segment has the given gain."""
    widths = numpy.full(1024, gain)
    widths[::32] = 32 - 31 * gain
    return widths


def convert_widths(inputs, widths, edge=0.0):
    """Noise-free codes of inputs for code widths in LSB, with code 512's lower edge at edge volts."""
    transitions = numpy.concatenate(([0.0], numpy.cumsum(widths[1:1023])))
    transitions = edge + (transitions - transitions[511]) * LSB
    return numpy.searchsorted(transitions, numpy.asarray(inputs), side="right")


def reading_of(widths, edge=0.0, step_lsb=trim.RAMP_STEP_LSB, margin_lsb=trim.RAMP_MARGIN_LSB):
    inputs = trim.ramp(edge, margin_lsb, LSB, step_lsb)
    return trim.density_segment_error(inputs, convert_widths(inputs, widths, edge))


def edge_of(widths, code):
    """Input of the lower edge of a code, with code 512's lower edge at 0 V."""
    return float((numpy.sum(widths[512:code]) - numpy.sum(widths[code:512])) * LSB)


# Segment error from code density

@pytest.mark.parametrize("gain, expected", [(0.97, 0.93), (1.03, -0.93), (1.0, 0.0), (0.99, 0.31)])
def test_segment_error_of_a_split_array(gain, expected):
    # a 1/16 LSB ramp resolves each edge to half a step, so a width to 1/16 LSB
    reading = reading_of(split_widths(gain))
    assert reading.error == pytest.approx(expected, abs=0.065)
    assert reading.lsb_v == pytest.approx(LSB, rel=0.004)
    assert reading.edge_v == pytest.approx(0.0, abs=LSB / 16)
    assert reading.hits_per_code == pytest.approx(16, rel=0.01)
    fine = reading_of(split_widths(gain), step_lsb=1 / 64)
    assert fine.error == pytest.approx(expected, abs=0.017)


def test_segment_error_matches_the_step_weights():
    # noise-free SAR from step weights, against trim.segment_error on the same weights
    weights_p, weights_n = side_weights(0.975), side_weights(0.995)
    sar = SplitSar([weights_p], [weights_n], lsb_v=LSB, noise_lsb=0)
    inputs = trim.ramp(-0.5 * LSB, lsb_v=LSB, step_lsb=1 / 64)
    reading = trim.density_segment_error(inputs, sar(0, 0, inputs))
    assert trim.segment_error(weights_p, weights_n) == pytest.approx(0.465, abs=1e-9)
    assert reading.error == pytest.approx(0.465, abs=0.017)


@pytest.mark.parametrize("code", [511, 513])
def test_a_wide_neighbour_is_not_code_512(code):
    widths = numpy.ones(1024)
    widths[code] = 1.5
    widths[code - 2 if code == 511 else code + 2] = 0.5
    assert reading_of(widths, step_lsb=1 / 64).error == pytest.approx(0.0, abs=0.017)


def test_wide_code_512_against_a_narrow_neighbour():
    widths = numpy.ones(1024)
    widths[512] = 1.5
    widths[511] = 0.5
    assert reading_of(widths, step_lsb=1 / 64).error == pytest.approx(0.5, abs=0.017)


@pytest.mark.parametrize("code, expected", [(496, 0.0), (529, 0.0), (497, 1 / 1.1 - 1), (528, 1 / 1.1 - 1)])
def test_reference_window_is_497_to_528(code, expected):
    # a code 4.2 LSB wide inside the window raises the reference by 10%
    widths = numpy.ones(1024)
    widths[code] = 4.2
    assert reading_of(widths, step_lsb=1 / 64).error == pytest.approx(expected, abs=0.017)


@pytest.mark.parametrize("offset_lsb", [-40, 37])
def test_offset_moves_nothing_but_the_edge(offset_lsb):
    widths = split_widths(0.98)
    edge = offset_lsb * LSB
    centred = reading_of(widths, edge=edge)
    wide = reading_of(widths, edge=edge, margin_lsb=trim.OFFSET_MARGIN_LSB)
    assert centred.error == pytest.approx(0.62, abs=0.065)
    assert wide.error == pytest.approx(0.62, abs=0.065)
    assert centred.edge_v == pytest.approx(edge, abs=LSB / 16)


@pytest.mark.parametrize("start_code, stop_code, whole", [(496, 529, True), (497, 529, False), (496, 528, False)])
def test_partial_end_codes_are_not_used(start_code, stop_code, whole):
    widths = split_widths(0.98)
    start = edge_of(widths, start_code) + 0.3 * LSB
    stop = edge_of(widths, stop_code) + 0.3 * LSB
    inputs = numpy.arange(start, stop, LSB / 16)
    codes = convert_widths(inputs, widths)
    if whole:
        assert trim.density_segment_error(inputs, codes).error == pytest.approx(0.62, abs=0.065)
    else:
        with pytest.raises(ValueError, match="whole codes"):
            trim.density_segment_error(inputs, codes)


@pytest.mark.parametrize("step_lsb, passes", [(1 / 10, True), (1 / 9, False), (1 / 4, False)])
def test_ramp_spacing_bound(step_lsb, passes):
    widths = split_widths(0.98)
    inputs = numpy.arange(-24, 26, step_lsb) * LSB
    codes = convert_widths(inputs, widths)
    if passes:
        assert trim.density_segment_error(inputs, codes).error == pytest.approx(0.62, abs=0.11)
    else:
        with pytest.raises(ValueError, match="apart"):
            trim.density_segment_error(inputs, codes)


def test_repeated_coarse_inputs_do_not_make_up_for_spacing():
    inputs = numpy.repeat(numpy.arange(-24, 26, 1 / 4) * LSB, 8)
    with pytest.raises(ValueError, match="apart"):
        trim.density_segment_error(inputs, convert_widths(inputs, split_widths(0.98)))


@pytest.mark.parametrize("where, passes", [(-22, True), (-10, False), (12, False), (24.5, True)])
def test_a_gap_counts_only_inside_the_window(where, passes):
    widths = split_widths(0.98)
    inputs = trim.ramp(0.0, lsb_v=LSB)
    inputs = inputs[(inputs < where * LSB) | (inputs > (where + 0.5) * LSB)]
    codes = convert_widths(inputs, widths)
    if passes:
        assert trim.density_segment_error(inputs, codes).error == pytest.approx(0.62, abs=0.065)
    else:
        with pytest.raises(ValueError, match="apart"):
            trim.density_segment_error(inputs, codes)


def test_second_ramps_and_a_coarse_sweep_add_up():
    widths = split_widths(0.98)
    inputs = trim.ramp(0.0, lsb_v=LSB)
    single = trim.density_segment_error(inputs, convert_widths(inputs, widths))

    twice = numpy.concatenate((inputs, inputs))
    repeated = trim.density_segment_error(twice, convert_widths(twice, widths))
    assert repeated.error == pytest.approx(single.error, abs=1e-12)
    assert repeated.hits_per_code == pytest.approx(2 * single.hits_per_code)

    sweep = numpy.concatenate((trim.locate_inputs(), inputs))
    swept = trim.density_segment_error(sweep, convert_widths(sweep, widths))
    assert swept.error == pytest.approx(single.error, abs=0.02)

    interleaved = numpy.concatenate((inputs, inputs + LSB / 32))
    both = trim.density_segment_error(interleaved, convert_widths(interleaved, widths))
    assert both.error == pytest.approx(0.62, abs=0.033)


def test_heavy_segment_reads_as_a_missing_code():
    # 31 (1 - 1.06) = -1.86 LSB, which a SAR shows as code 512 missing
    sar = SplitSar([side_weights(1.06)], [side_weights(1.06)], lsb_v=LSB, noise_lsb=0)
    inputs = trim.ramp(0.0, lsb_v=LSB)
    reading = trim.density_segment_error(inputs, sar(0, 0, inputs))
    assert reading.error == pytest.approx(-1.0, abs=1e-12)
    assert reading.censored


def test_falling_codes_are_refused():
    inputs = trim.ramp(0.0, lsb_v=LSB)
    with pytest.raises(ValueError, match="do not rise"):
        trim.density_segment_error(-inputs, convert_widths(inputs, split_widths(0.98)))


def good_ramp():
    inputs = trim.ramp(0.0, lsb_v=LSB)
    return list(inputs), list(convert_widths(inputs, split_widths(0.98)))


def with_entry(values, index, value):
    values = list(values)
    values[index] = value
    return values


@pytest.mark.parametrize(
    "inputs, codes",
    [
        (with_entry(good_ramp()[0], 5, math.nan), good_ramp()[1]),
        (with_entry(good_ramp()[0], 5, "x"), good_ramp()[1]),
        (good_ramp()[0], with_entry(good_ramp()[1], 5, 1024)),
        (good_ramp()[0], with_entry(good_ramp()[1], 5, -1)),
        (good_ramp()[0], with_entry(good_ramp()[1], 5, 511.5)),
        (good_ramp()[0], with_entry(good_ramp()[1], 5, None)),
        (good_ramp()[0][:-1], good_ramp()[1]),
        ([0.0, 0.0], [512, 512]),
        ([], []),
    ],
    ids=["nan input", "text input", "code 1024", "code -1", "fractional code", "missing code", "short inputs",
         "one input", "empty"],
)
def test_bad_ramps_raise(inputs, codes):
    with pytest.raises(ValueError):
        trim.density_segment_error(inputs, codes)


# The plan

def test_plan_starts_with_the_diagonal_ends():
    plan = trim.trim_plan()
    assert [(trim_p, trim_n) for trim_p, trim_n, _ in plan] == [(0, 0), (15, 15)]
    inputs = plan[0][2]
    steps = numpy.diff(inputs) / trim.NOMINAL_LSB_V
    assert numpy.allclose(steps, 1 / 16, atol=1e-6)
    assert inputs[0] == pytest.approx(-23 * trim.NOMINAL_LSB_V, abs=1e-9)
    assert inputs[-1] == pytest.approx(25 * trim.NOMINAL_LSB_V, abs=1e-9)
    assert inputs.size == 769


def test_plan_for_a_tester_without_the_offset():
    inputs = trim.trim_plan(margin_lsb=trim.OFFSET_MARGIN_LSB)[0][2]
    assert inputs[0] <= -(15 + 40 * 1.1) * trim.NOMINAL_LSB_V
    assert inputs[-1] >= (17 + 40 * 1.1) * trim.NOMINAL_LSB_V


def test_plan_follows_the_readings():
    # a linear trim with its zero between codes 7 and 8 on the diagonal
    sar = SplitSar(linear_table(7.5), linear_table(7.5), lsb_v=LSB, noise_lsb=0)
    records = []
    plan = trim.trim_plan(center_v=0.0, lsb_v=LSB)
    seen = []
    while plan:
        for trim_p, trim_n, inputs in plan:
            records += [(trim_p, trim_n, v, c) for v, c in zip(inputs, sar(trim_p, trim_n, inputs))]
            seen.append((trim_p, trim_n))
        plan = trim.trim_plan(trim.trim_readings(records), center_v=0.0, lsb_v=LSB)
    assert seen[:5] == [(0, 0), (15, 15), (7, 7), (11, 11), (9, 9)]
    assert {(7, 7), (8, 7), (7, 8), (8, 8)} <= set(seen)
    result = trim.trim_from_records(records)
    assert {result.trim_p, result.trim_n} == {7, 8}
    assert result.error == pytest.approx(0.0, abs=0.065)


def test_ramp_step_is_bounded():
    with pytest.raises(ValueError):
        trim.ramp(0.0, step_lsb=1 / 8)
    with pytest.raises(ValueError):
        trim.ramp(0.0, step_lsb=0)


# The choice among readings

def readings(errors):
    return {setting: trim.SegmentReading(error, LSB, 0.0, 16.0, 769) for setting, error in errors.items()}


@pytest.mark.parametrize(
    "errors, chosen",
    [
        ({(7, 7): -0.30, (8, 8): +0.20}, (8, 8)),
        ({(7, 7): +0.30, (8, 8): -0.20}, (8, 8)),
        ({(7, 7): -0.20, (8, 8): +0.30}, (7, 7)),
        ({(7, 7): +0.20, (8, 8): -0.30}, (7, 7)),
    ],
    ids=["negative larger first", "positive larger first", "positive larger last", "negative larger last"],
)
def test_smaller_error_wins_in_either_order(errors, chosen):
    assert trim._choose(readings(errors)) == (chosen, errors[chosen])


def test_closer_codes_win_within_close_enough():
    errors = {(5, 9): 0.01, (7, 8): -0.10, (7, 7): 0.13}
    assert trim._choose(readings(errors)) == ((7, 8), -0.10)


def test_censored_readings_are_never_chosen():
    errors = {(7, 7): -0.98, (8, 8): 0.6}
    assert trim._choose(readings(errors)) == ((8, 8), 0.6)
    with pytest.raises(ValueError):
        trim._choose(readings({(7, 7): -0.98}))


@pytest.mark.parametrize("rising", [True, False])
def test_bracket_follows_the_sign_whichever_way_the_trim_runs(rising):
    errors = {(0, 0): -1.0, (7, 7): -0.4, (11, 11): 1.2, (9, 9): 0.3, (8, 8): -0.05, (15, 15): 3.0}
    if not rising:
        errors = {(15 - p, 15 - n): error for (p, n), error in errors.items()}
    assert trim._bracket(readings(errors)) == ((8, 9) if rising else (6, 7))


def test_bracket_takes_the_end_nearer_zero():
    assert trim._bracket(readings({(0, 0): 0.4, (15, 15): 6.0})) == (0, 1)
    assert trim._bracket(readings({(0, 0): -0.99, (15, 15): -0.6})) == (14, 15)


def test_prediction_from_the_arms():
    # e(P, N) = f(P) + g(N) with uneven steps: the arms through (8, 8) predict every pair
    def error(trim_p, trim_n):
        return [0, 0.1, 0.3, 0.35, 0.9, 1.0, 1.2, 1.25, 1.9, 2.0, 2.2, 2.25, 2.9, 3.0, 3.2, 3.25][trim_p] / 2 \
            + [0, 0.2, 0.25, 0.5, 1.1, 1.3, 1.35, 1.6, 2.2, 2.4, 2.45, 2.7, 3.3, 3.5, 3.55, 3.8][trim_n] / 2 - 2.0
    pivot = (8, 8)
    arms = trim._arms(pivot)
    assert len(arms) == 13
    predicted = trim._across(readings({setting: error(*setting) for setting in arms}), pivot, arms)
    assert predicted[(5, 11)] == pytest.approx(error(5, 11), abs=1e-12)
    assert predicted[(11, 5)] == pytest.approx(error(11, 5), abs=1e-12)
    assert len(predicted) == 49


# The search on a synthetic converter

@pytest.mark.parametrize("zero", [0, 6, 12, 15])
def test_search_finds_an_even_trim_zero(zero):
    sar = SplitSar(linear_table(zero), linear_table(zero), lsb_v=LSB, noise_lsb=0)
    result = trim.trim_search(sar)
    assert (result.trim_p, result.trim_n) == (zero, zero)
    assert result.error == pytest.approx(0.0, abs=0.065)


@pytest.mark.parametrize("zero_p, zero_n", [(3, 4), (4, 3)])
def test_search_with_unequal_sides(zero_p, zero_n):
    sar = SplitSar(linear_table(zero_p), linear_table(zero_n), lsb_v=LSB, noise_lsb=0)
    result = trim.trim_search(sar)
    assert {result.trim_p, result.trim_n} == {3, 4}


def test_search_does_not_rely_on_the_trim_direction():
    forward = SplitSar(linear_table(3), linear_table(4), lsb_v=LSB, noise_lsb=0)
    backward = SplitSar(linear_table(3)[::-1], linear_table(4)[::-1], lsb_v=LSB, noise_lsb=0)
    assert {trim.trim_search(forward).trim_p, trim.trim_search(forward).trim_n} == {3, 4}
    result = trim.trim_search(backward)
    assert {result.trim_p, result.trim_n} == {11, 12}


CASES = [
    (6.3, 9.1, 12.0, 1),
    (2.3, 12.6, -40.0, 2),
    (12.6, 2.3, 40.0, 3),
    (0.2, 0.4, -7.5, 4),
    (14.6, 14.9, 31.0, 5),
    (11.9, 4.5, 0.0, 6),
]


@pytest.mark.parametrize("zero_p, zero_n, offset_lsb, seed", CASES)
def test_search_with_uneven_steps_noise_and_offset(zero_p, zero_n, offset_lsb, seed):
    weights_p, weights_n = trim_table(zero_p), trim_table(zero_n)
    sar = SplitSar(weights_p, weights_n, lsb_v=LSB, offset_lsb=offset_lsb, noise_lsb=0.1, seed=seed)
    result = trim.trim_search(sar)
    actual = trim.segment_error(weights_p[result.trim_p], weights_n[result.trim_n])
    assert abs(actual) < 0.25
    assert result.error == pytest.approx(actual, abs=0.25)
    assert abs(result.trim_p - result.trim_n) <= 4

    # the tester's table gives the same choice
    again = trim.trim_from_records(result.records)
    assert (again.trim_p, again.trim_n, again.error) == (result.trim_p, result.trim_n, result.error)
    assert again.readings == result.readings

    # every conversion is in the records, one convert call a setting and one locate sweep
    assert len(result.records) == sar.conversions
    assert sar.calls == len(result.readings) + 1
    assert len(result.readings) <= trim.MAX_SETTINGS


def test_search_relocates_when_a_ramp_misses():
    # code 512 jumps by 30 LSB between the diagonal's ends, past the ramp's margin
    class Jumping(SplitSar):
        def __call__(self, trim_p, trim_n, inputs):
            self.offset_lsb = 30.0 if trim_p == 15 else 0.0
            return super().__call__(trim_p, trim_n, inputs)

    sar = Jumping(linear_table(7), linear_table(7), lsb_v=LSB, noise_lsb=0)
    result = trim.trim_search(sar)
    assert (result.trim_p, result.trim_n) == (7, 7)
    assert sar.calls > len(result.readings) + 1


def test_records_round_trip_through_a_table(tmp_path):
    sar = SplitSar(trim_table(6.3), trim_table(9.1), lsb_v=LSB, offset_lsb=12.0, seed=1)
    result = trim.trim_search(sar)
    path = tmp_path / "table.csv"
    trim.write_records(path, result.records, "synthetic")
    rows = trim.read_records(path)
    assert rows == result.records
    assert trim.trim_from_records(rows).error == result.error


@pytest.mark.parametrize(
    "weights_p, weights_n, match",
    [
        (linear_table(20), linear_table(20), "no setting reaches"),
        ([side_weights(0.97)] * 16, [side_weights(0.97)] * 16, "moves by only"),
    ],
    ids=["out of reach", "flat trim"],
)
def test_search_refuses_a_trim_that_cannot_work(weights_p, weights_n, match):
    with pytest.raises(ValueError, match=match):
        trim.trim_search(SplitSar(weights_p, weights_n, lsb_v=LSB, noise_lsb=0))


def test_search_refuses_an_offset_past_the_sweep():
    sar = SplitSar(linear_table(7), linear_table(7), lsb_v=LSB, offset_lsb=80.0, noise_lsb=0)
    with pytest.raises(ValueError, match="not within 64 LSB"):
        trim.trim_search(sar)


@pytest.mark.parametrize(
    "convert",
    [
        lambda trim_p, trim_n, inputs: [512] * (len(inputs) - 1),
        lambda trim_p, trim_n, inputs: [1024] * len(inputs),
        lambda trim_p, trim_n, inputs: [512.5] * len(inputs),
        lambda trim_p, trim_n, inputs: ["x"] * len(inputs),
        lambda trim_p, trim_n, inputs: None,
    ],
    ids=["short", "code 1024", "fractional", "text", "none"],
)
def test_search_refuses_bad_codes(convert):
    with pytest.raises(ValueError, match="convert at trim"):
        trim.trim_search(convert)


# A finished table

def finished_records():
    sar = SplitSar(trim_table(6.3), trim_table(9.1), lsb_v=LSB, offset_lsb=12.0, seed=1)
    return trim.trim_search(sar).records


def test_table_without_a_needed_setting_names_it():
    records = [row for row in finished_records() if row[:2] != (15, 15)]
    with pytest.raises(ValueError, match=r"no conversions at trim \(15, 15\)"):
        trim.trim_from_records(records)


def test_table_with_a_thin_setting_names_it():
    records = [row for index, row in enumerate(finished_records()) if row[:2] != (0, 0) or index % 4 == 0]
    with pytest.raises(ValueError, match=r"trim \(0, 0\).*apart"):
        trim.trim_from_records(records)


@pytest.mark.parametrize(
    "row",
    [(16, 7, 0.0, 512), (7, -1, 0.0, 512), (7.5, 7, 0.0, 512), (7, 7, math.nan, 512), (7, 7, "x", 512),
     (7, 7, 0.0, 1024), (7, 7, 0.0, -1), (7, 7, 0.0, 511.5), (7, 7, 0.0), (7, 7, 0.0, 512, 1), None],
    ids=["trim_p 16", "trim_n -1", "fractional trim", "nan input", "text input", "code 1024", "code -1",
         "fractional code", "three fields", "five fields", "none"],
)
def test_table_with_a_bad_record_raises(row):
    records = finished_records()
    records.insert(100, row)
    with pytest.raises(ValueError, match="record 100"):
        trim.trim_from_records(records)


@pytest.mark.parametrize("records", [[], None, 5])
def test_empty_or_missing_table_raises(records):
    with pytest.raises(ValueError):
        trim.trim_from_records(records)
