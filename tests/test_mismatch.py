import pytest

from eiscap.mismatch import held_gain, input_offset, ratio_error_ppm, side_difference_ppm


def weights(bit9):
    return [2 ** bit * 1e-3 for bit in range(9)] + [bit9]


# side difference
def test_equal_sides_differ_by_nothing():
    assert side_difference_ppm(weights(0.512), weights(0.512), 9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [(0.5125, 0.5115, 1953.125), (0.5115, 0.5125, -1953.125)])
def test_side_difference_sign_follows_the_p_side(first, second, expected):
    # 1 mV difference over a mean of 0.512 V
    assert side_difference_ppm(weights(first), weights(second), 9) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("bit, bad", [(10, 0.512), (9, 0.0), (9, float("nan"))])
def test_side_difference_refuses_bad_input(bit, bad):
    with pytest.raises(ValueError):
        side_difference_ppm(weights(0.512), weights(bad), bit)


# gain and offset
@pytest.mark.parametrize("inputs, held", [([-0.6, 0.6], [-0.498, 0.498]), ([0.6, -0.6], [0.498, -0.498])])
def test_held_gain_in_either_order(inputs, held):
    assert held_gain(inputs, held) == pytest.approx(0.83, rel=1e-9)


@pytest.mark.parametrize("inputs, held", [([0.6, 0.6], [0.5, 0.5]), ([-0.6, 0.6], [0.498, -0.498]),
                                          ([-0.6, 0.6], [-0.6, 0.7]), ([0.6], [0.5]), ([-0.6, 0.6], [0.1])])
def test_held_gain_refuses_what_no_sampler_gives(inputs, held):
    with pytest.raises(ValueError):
        held_gain(inputs, held)


@pytest.mark.parametrize("top, expected", [(8.3e-3, 10e-3), (-8.3e-3, -10e-3)])
def test_offset_is_divided_by_the_gain_with_its_sign(top, expected):
    assert input_offset(top, 0.83) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("top, gain", [(float("nan"), 0.83), (1e-3, 0.0), (1e-3, 1.2)])
def test_offset_refuses_bad_input(top, gain):
    with pytest.raises(ValueError):
        input_offset(top, gain)


# bit ratio
def test_binary_weights_have_no_ratio_error():
    assert ratio_error_ppm(weights(0.512), 9, 8) == pytest.approx(0.0, abs=1e-6)


def test_heavy_msb_reads_positive():
    assert ratio_error_ppm(weights(0.5125), 9, 8) == pytest.approx(976.5625, rel=1e-6)


@pytest.mark.parametrize("bit, reference, bit9", [(8, 9, 0.512), (10, 8, 0.512), (9, 8, 0.0), (9, 8, float("inf"))])
def test_ratio_error_refuses_bad_input(bit, reference, bit9):
    with pytest.raises(ValueError):
        ratio_error_ppm(weights(bit9), bit, reference)
