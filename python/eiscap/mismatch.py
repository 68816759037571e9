"""Arithmetic of the mismatch benches: weight differences between the sides and input-referred offset."""

import math

from .trim import BITS


def side_difference_ppm(weights_p, weights_n, bit):
    """Difference of one bit's step weight between the P and N sides, in ppm of their mean.

    The two sides are the same circuit, so without mismatch the difference is only what
    their RAIL levels do to junction capacitance, and with MIM mismatch it spreads.
    """
    if not 0 <= bit < BITS:
        raise ValueError(f"bit {bit} is outside 0..{BITS - 1}")
    positive, negative = weights_p[bit], weights_n[bit]
    if not (math.isfinite(positive) and math.isfinite(negative)) or positive <= 0 or negative <= 0:
        raise ValueError(f"bit {bit} weights must be positive numbers, got {positive} and {negative}")
    return (positive - negative) / ((positive + negative) / 2) * 1e6


def ratio_error_ppm(weights, bit, reference):
    """How far one bit's step weight is from its binary multiple of a lower bit, in ppm.

    Both bits sit on the same top plate, so without mismatch the ratio is exact to the
    few ppm that their wire loads add, and each sample's MIM draw shows up here.
    """
    if not 0 <= reference < bit < BITS:
        raise ValueError(f"bits {bit} over {reference} must both lie in 0..{BITS - 1}, the first higher")
    upper, lower = weights[bit], weights[reference]
    if not (math.isfinite(upper) and math.isfinite(lower)) or upper <= 0 or lower <= 0:
        raise ValueError(f"weights must be positive numbers, got {upper} and {lower}")
    return (upper / (lower * 2 ** (bit - reference)) - 1) * 1e6


def held_gain(inputs, held):
    """Slope of the held differential top-plate voltage against the differential input.

    Takes two (or more) points and uses the outermost pair, which must differ.
    """
    if len(inputs) != len(held) or len(inputs) < 2:
        raise ValueError("held gain needs at least two inputs, each with its held voltage")
    pairs = sorted(zip(inputs, held))
    (low, held_low), (high, held_high) = pairs[0], pairs[-1]
    if high == low:
        raise ValueError("held gain needs two different inputs")
    gain = (held_high - held_low) / (high - low)
    if not math.isfinite(gain) or not 0.5 < gain <= 1.0:
        raise ValueError(f"held gain {gain} is outside 0.5 to 1, so the top plates did not hold the input")
    return gain


def input_offset(offset_top, gain):
    """Offset at the top plates referred to the converter input."""
    if not math.isfinite(offset_top):
        raise ValueError(f"offset {offset_top} is not a number")
    if not 0.5 < gain <= 1.0:
        raise ValueError(f"gain {gain} is outside 0.5 to 1")
    return offset_top / gain
