import numpy
import pytest

from eiscap.waveforms import excursion, rail_margin, settling_error, value_at, within

TIME = numpy.linspace(0, 100e-9, 10001)


def step(start, final, tau, edge=10e-9):
    """Exponential move from start to final after the edge."""
    moved = numpy.where(TIME > edge, 1 - numpy.exp(-(TIME - edge) / tau), 0.0)
    return start + (final - start) * moved


# values
def test_value_at_interpolates():
    assert value_at([0, 1], [0, 2], 0.25) == pytest.approx(0.5)


def test_value_outside_the_waveform_fails():
    with pytest.raises(ValueError):
        value_at([0, 1], [0, 2], 1.5)


def test_short_window_keeps_its_ends():
    assert list(within([0, 1], [0, 2], 0.2, 0.3)) == pytest.approx([0.4, 0.6])


@pytest.mark.parametrize("time, values", [([0, 1], [0]), ([1, 0], [0, 1]), ([0, 1], [0, float("nan")]), ([0], [0])])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(ValueError):
        value_at(time, values, 0.5)


# rail margin
@pytest.mark.parametrize("low_first", [True, False])
def test_margin_takes_the_nearer_rail_of_any_trace(low_first):
    near_ground = step(0.3, 0.12, 1e-9)
    near_supply = step(1.2, 1.55, 1e-9)
    traces = [near_ground, near_supply] if low_first else [near_supply, near_ground]
    margin, lowest, highest = rail_margin(TIME, traces, [(0, 100e-9)], 0.0, 1.62)
    assert lowest == pytest.approx(0.12, abs=1e-4)
    assert highest == pytest.approx(1.55, abs=1e-4)
    assert margin == pytest.approx(0.07, abs=1e-4)


def test_margin_goes_negative_past_a_rail():
    margin, lowest, _ = rail_margin(TIME, [step(0.3, -0.05, 1e-9)], [(0, 100e-9)], 0.0, 1.8)
    assert margin == pytest.approx(-0.05, abs=1e-4)
    assert lowest < 0


def test_margin_ignores_what_lies_outside_its_windows():
    trace = step(0.3, 0.0, 1e-9, edge=60e-9)
    margin, _, _ = rail_margin(TIME, [trace], [(0, 50e-9)], 0.0, 1.8)
    assert margin == pytest.approx(0.3, abs=1e-6)


def test_margin_without_traces_fails():
    with pytest.raises(ValueError):
        rail_margin(TIME, [], [(0, 1e-9)], 0.0, 1.8)


# excursion
def test_monotonic_move_has_no_excursion():
    assert excursion(TIME, step(0.3, 0.6, 2e-9), 10e-9, 25e-9) == pytest.approx(0.0, abs=1e-9)
    assert excursion(TIME, step(0.6, 0.3, 2e-9), 10e-9, 25e-9) == pytest.approx(0.0, abs=1e-9)


EDGES = [0, 10e-9, 11e-9, 12e-9, 35e-9, 100e-9]


@pytest.mark.parametrize("start, final", [(0.3, 0.6), (0.6, 0.3)])
def test_dip_depth_below_the_lower_level(start, final):
    trace = [start, start, 0.1, final, final, final]
    assert excursion(EDGES, trace, 10e-9, 25e-9) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("start, final", [(1.2, 1.5), (1.5, 1.2)])
def test_peak_above_the_higher_level(start, final):
    trace = [start, start, 1.6, final, final, final]
    assert excursion(EDGES, trace, 10e-9, 25e-9) == pytest.approx(0.1, abs=1e-9)


def test_excursion_reads_only_its_own_window():
    trace = [0.3, 0.3, 0.3, 0.6, 0.6, -1.0]
    assert excursion(EDGES, trace, 10e-9, 25e-9) == pytest.approx(0.0, abs=1e-9)


# settling
def test_settling_error_of_an_exponential():
    # 0.3 V in 256 steps, read after 5 tau: exp(-5) * 256 = 1.725 steps
    trace = step(0.0, 0.3, 2e-9)
    error, unit = settling_error(TIME, trace, 10e-9, 10e-9, 80e-9, 256)
    assert error == pytest.approx(256 * numpy.exp(-5), rel=1e-3)
    assert unit == pytest.approx(0.3 / 256, rel=1e-6)


def test_settling_error_is_a_magnitude_for_falling_steps():
    error, _ = settling_error(TIME, step(0.3, 0.0, 2e-9), 10e-9, 10e-9, 80e-9, 256)
    assert error == pytest.approx(256 * numpy.exp(-5), rel=1e-3)


def test_settling_without_a_step_fails():
    with pytest.raises(ValueError):
        settling_error(TIME, numpy.full(TIME.size, 0.3), 10e-9, 10e-9, 80e-9, 256)


def test_settling_read_after_the_settled_level_fails():
    with pytest.raises(ValueError):
        settling_error(TIME, step(0.0, 0.3, 2e-9), 10e-9, 50e-9, 40e-9, 256)
