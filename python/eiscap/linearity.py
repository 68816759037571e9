"""End-point linearity and segment gain error of the converter and its blocks."""

import math
from typing import NamedTuple

import numpy

CODE_MAX = 1023

# The MSB segment's unit step is 32 codes, so D = 480 sits one MSB unit below D = 512
MSB_UNIT_CODES = 32
SEGMENT_CODES = (511, 512, 480)


class EndpointError(NamedTuple):
    errors: numpy.ndarray
    worst: float


def real_array(values, name):
    """A flat array of finite numbers from values, or a ValueError that names them."""
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a list of numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a flat list, got shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)):
        bad = int(numpy.flatnonzero(~numpy.isfinite(array))[0])
        raise ValueError(f"{name}: entry {bad} is not finite ({array[bad]})")
    return array


def code_array(values, name):
    """A flat array of integer output codes in 0..1023 from values, or a ValueError that names them."""
    array = real_array(values, name)
    fractional = numpy.flatnonzero(array != numpy.round(array))
    if fractional.size:
        bad = int(fractional[0])
        raise ValueError(f"{name}: entry {bad} is not an integer code ({array[bad]})")
    outside = numpy.flatnonzero((array < 0) | (array > CODE_MAX))
    if outside.size:
        bad = int(outside[0])
        raise ValueError(f"{name}: entry {bad} is outside 0..{CODE_MAX} ({array[bad]:g})")
    return array


def _check_pairs(inputs, outputs):
    if inputs.size != outputs.size:
        raise ValueError(f"{inputs.size} inputs but {outputs.size} outputs")
    if inputs.size < 3:
        raise ValueError(f"an end-point fit needs at least 3 points, got {inputs.size}")


def endpoint_line(inputs, outputs):
    """Slope and intercept of the line through the outputs at the smallest and largest input."""
    inputs = real_array(inputs, "inputs")
    outputs = real_array(outputs, "outputs")
    _check_pairs(inputs, outputs)

    low = float(inputs.min())
    high = float(inputs.max())
    if numpy.count_nonzero(inputs == low) > 1 or numpy.count_nonzero(inputs == high) > 1:
        raise ValueError("the smallest or largest input occurs more than once, so the end points are ambiguous")

    low_index = int(numpy.argmin(inputs))
    high_index = int(numpy.argmax(inputs))
    rise = outputs[high_index] - outputs[low_index]
    if rise <= 0:
        raise ValueError(
            f"the output does not rise between the end points ({outputs[low_index]:g} at {low:g}, "
            f"{outputs[high_index]:g} at {high:g})"
        )
    slope = rise / (high - low)
    intercept = outputs[low_index] - slope * low
    return float(slope), float(intercept)


def endpoint_error(inputs, codes):
    """Code error in LSB of every point against the end-point line, and the worst magnitude."""
    codes = code_array(codes, "codes")
    slope, intercept = endpoint_line(inputs, codes)
    errors = codes - (slope * numpy.asarray(inputs, dtype=float) + intercept)
    return EndpointError(errors, float(numpy.max(numpy.abs(errors))))


def inl_endpoint(inputs, outputs, lsb):
    """Worst deviation of a block's transfer from its end-point line, in units of lsb.

    The outputs and lsb are in the same unit at the block's output. For the sampler we pass
    the converter's LSB (2.4 V / 1024 at the input) times the sampler's end-point gain, so
    the result is in converter LSB referred to the input.
    """
    lsb = float(lsb)
    if not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be a positive number, got {lsb}")
    outputs = real_array(outputs, "outputs")
    slope, intercept = endpoint_line(inputs, outputs)
    deviation = outputs - (slope * numpy.asarray(inputs, dtype=float) + intercept)
    return float(numpy.max(numpy.abs(deviation)) / lsb)


def _read_conversion(index, conversion, code_kind):
    try:
        vin, code, residue = conversion
    except (TypeError, ValueError):
        raise ValueError(f"conversion {index}: expected (input, code, residue), got {conversion!r}") from None
    try:
        vin = float(vin)
        code_value = float(code)
        residue = float(residue)
    except (TypeError, ValueError):
        raise ValueError(f"conversion {index}: not numbers: {conversion!r}") from None
    if not (math.isfinite(vin) and math.isfinite(residue) and math.isfinite(code_value)):
        raise ValueError(f"conversion {index}: not finite: {conversion!r}")
    if code_value != round(code_value) or not 0 <= code_value <= CODE_MAX:
        raise ValueError(f"conversion {index}: code {code!r} is not an integer in 0..{CODE_MAX}")
    dac_code = int(code_value) if code_kind == "dac" else CODE_MAX - int(code_value)
    return vin, dac_code, residue


def segment_error(conversions, code_kind="dac"):
    """Segment gain error at mid-scale in LSB: the width of output code 512 less one LSB.

    Every conversion is (differential input, code, residue), where the residue is
    TOPP - TOPN after the last decision. The code is the SAR's DAC code D when code_kind
    is "dac", or the output code DOUT = 1023 - D when it is "dout". The residue is
    a * vin + s(D). We fit the common gain a from conversions that share a code, then
    take s(D) = residue - a * vin. Output code 512 (D = 511) spans s(511) to s(512), and
    the reference LSB is (s(512) - s(480)) / 32, one MSB unit, so the result does not
    depend on the LSB segment it measures.
    """
    if code_kind not in ("dac", "dout"):
        raise ValueError(f"code_kind must be 'dac' or 'dout', got {code_kind!r}")
    try:
        conversions = list(conversions)
    except TypeError:
        raise ValueError("conversions must be a list of (input, code, residue)") from None

    groups = {}
    for index, conversion in enumerate(conversions):
        vin, dac_code, residue = _read_conversion(index, conversion, code_kind)
        groups.setdefault(dac_code, []).append((vin, residue))

    # common input gain from codes seen at more than one input
    covariance = 0.0
    spread = 0.0
    for points in groups.values():
        vins = numpy.array([p[0] for p in points])
        residues = numpy.array([p[1] for p in points])
        covariance += float(numpy.sum((vins - vins.mean()) * (residues - residues.mean())))
        spread += float(numpy.sum((vins - vins.mean()) ** 2))
    if spread == 0:
        raise ValueError("the input gain needs two conversions that end on the same code at different inputs")
    gain = covariance / spread
    if not gain > 0:
        raise ValueError(f"the residue does not rise with the input (gain {gain:g}), check the sign of the residue")

    missing = [code for code in SEGMENT_CODES if code not in groups]
    if missing:
        names = ", ".join(f"D = {code} (DOUT {CODE_MAX - code})" for code in missing)
        raise ValueError(f"segment error needs conversions ending on {names}")

    step = {code: float(numpy.mean([r - gain * v for v, r in groups[code]])) for code in SEGMENT_CODES}
    lsb = (step[512] - step[480]) / MSB_UNIT_CODES
    if not lsb > 0:
        raise ValueError("the DAC step from D = 480 to 512 is not positive, check the codes and residues")
    return (step[512] - step[511]) / lsb - 1.0


# Code-density linearity

# A mean of 16 hits a code resolves DNL to 1/16 LSB
DENSITY_MIN_HITS = 16


class CodeDensity(NamedTuple):
    dnl: numpy.ndarray
    inl: numpy.ndarray
    transitions: numpy.ndarray
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    hits_per_code: float


def histogram_linearity(counts):
    """DNL and INL from a uniform ramp's hit count of every code (1024 counts), as a CodeDensity.

    Codes 0 and 1023 are open-ended, so the mean width is taken over codes 1 to 1022 and
    the DNL of the end codes is NaN. A missing code has DNL -1. transitions[k] is the
    lower edge of code k in LSB from transition 1, and inl[k] its distance from the line
    through transitions 1 and 1023, so both ends are 0 and index 0 is NaN. The worst
    figures are magnitudes, with the code (or transition) where they occur.
    """
    counts = real_array(counts, "counts")
    if counts.size != CODE_MAX + 1:
        raise ValueError(f"counts: {counts.size} entries, expected one a code ({CODE_MAX + 1})")
    bad = numpy.flatnonzero((counts < 0) | (counts != numpy.round(counts)))
    if bad.size:
        raise ValueError(f"counts: entry {int(bad[0])} is not a whole number of hits ({counts[bad[0]]:g})")

    inner = counts[1:CODE_MAX]
    mean = float(inner.sum()) / inner.size
    if mean < DENSITY_MIN_HITS:
        raise ValueError(f"{mean:.3g} hits a code over codes 1 to {CODE_MAX - 1}, at least {DENSITY_MIN_HITS} "
                         f"are needed to resolve DNL to 1/{DENSITY_MIN_HITS} LSB")
    for end in (0, CODE_MAX):
        if counts[end] < mean:
            raise ValueError(f"code {end} holds {counts[end]:g} hits, fewer than a mean code ({mean:.3g}), "
                             "so the ramp does not run past that end")

    dnl = numpy.full(CODE_MAX + 1, numpy.nan)
    dnl[1:CODE_MAX] = inner / mean - 1

    # transition k is the lower edge of code k
    transitions = numpy.full(CODE_MAX + 1, numpy.nan)
    transitions[1:] = numpy.concatenate(([0.0], numpy.cumsum(inner / mean)))
    steps = numpy.arange(CODE_MAX)
    slope = (transitions[CODE_MAX] - transitions[1]) / (CODE_MAX - 1)
    inl = numpy.full(CODE_MAX + 1, numpy.nan)
    inl[1:] = transitions[1:] - transitions[1] - slope * steps

    worst_dnl_code = int(numpy.nanargmax(numpy.abs(dnl)))
    worst_inl_code = int(numpy.nanargmax(numpy.abs(inl)))
    return CodeDensity(dnl, inl, transitions, float(abs(dnl[worst_dnl_code])), worst_dnl_code,
                       float(abs(inl[worst_inl_code])), worst_inl_code, mean)


def density_linearity(codes):
    """DNL and INL from the output codes of a slow uniform ramp that runs past both ends.

    The order of the codes does not matter, so a triangle serves as well, but a sine
    does not. At least DENSITY_MIN_HITS hits a code are needed, about 16,400 conversions
    between the first and last transitions.
    """
    codes = code_array(codes, "codes").astype(int)
    return histogram_linearity(numpy.bincount(codes, minlength=CODE_MAX + 1))


class OffsetGain(NamedTuple):
    offset_lsb: float
    gain_error_lsb: float
    first_transition_v: float
    last_transition_v: float


def ramp_offset_gain(inputs, codes, lsb):
    """Offset and gain error in LSB from a slow uniform rising ramp that runs past both ends.

    Transition k (the lower edge of code k) lies where the ramp has made as many
    conversions below code k as it has, so comparator noise only dithers it. The offset
    is the mid-point of transitions 1 and 1023 against zero input, and the gain error is
    how much wider than 1022 LSB their span is: positive for a full scale wider than
    ±512 LSB, which means fewer codes a volt.
    """
    lsb = float(lsb)
    if not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be a positive number, got {lsb}")
    inputs = real_array(inputs, "inputs")
    codes = code_array(codes, "codes")
    if inputs.size != codes.size:
        raise ValueError(f"{inputs.size} inputs but {codes.size} codes")
    if inputs.size < 3:
        raise ValueError(f"a ramp needs at least 3 conversions, got {inputs.size}")
    steps = numpy.diff(inputs)
    step = (inputs[-1] - inputs[0]) / (inputs.size - 1)
    if not step > 0 or numpy.max(numpy.abs(steps - step)) > 1e-6 * abs(step) + 1e-12:
        raise ValueError("the inputs are not a uniform rising ramp")
    for end in (0, CODE_MAX):
        if not numpy.any(codes == end):
            raise ValueError(f"the ramp never reaches code {end}, so transition {1 if end == 0 else CODE_MAX} is not seen")

    def transition(code):
        return float(inputs[0] + step * (numpy.count_nonzero(codes < code) - 0.5))

    first = transition(1)
    last = transition(CODE_MAX)
    return OffsetGain((first + last) / 2 / lsb, (last - first) / lsb - (CODE_MAX - 1), first, last)


# Static linearity from located transitions

class Transitions(NamedTuple):
    low: numpy.ndarray
    high: numpy.ndarray


def bracket_transitions(inputs, codes):
    """Bracket every transition 1..1023 between neighbouring inputs of a noiseless rising ramp.

    Transition k is the least input whose code is k or more. low[k] is the last ramp input
    below it and high[k] the first at or above it, and index 0 is NaN. A quiet converter
    gives codes that never fall along a rising ramp, so a fall means the record is not one.
    """
    inputs = real_array(inputs, "inputs")
    codes = code_array(codes, "codes").astype(int)
    if inputs.size != codes.size:
        raise ValueError(f"{inputs.size} inputs but {codes.size} codes")
    if inputs.size < 3 or not numpy.all(numpy.diff(inputs) > 0):
        raise ValueError("the inputs are not a rising ramp")
    if numpy.any(numpy.diff(codes) < 0):
        worst = int(numpy.flatnonzero(numpy.diff(codes) < 0)[0])
        raise ValueError(f"the code falls from {codes[worst]} to {codes[worst + 1]} along the ramp, "
                         "so the converter was not quiet")
    if codes[0] != 0 or codes[-1] != CODE_MAX:
        raise ValueError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not from 0 to {CODE_MAX}")
    low = numpy.full(CODE_MAX + 1, numpy.nan)
    high = numpy.full(CODE_MAX + 1, numpy.nan)
    for code in range(1, CODE_MAX + 1):
        first = int(numpy.searchsorted(codes, code, side="left"))
        low[code] = inputs[first - 1]
        high[code] = inputs[first]
    return Transitions(low, high)


def refine_transitions(convert, brackets, rounds):
    """Halve every bracket rounds times with one batch of conversions a round.

    convert takes a list of inputs and returns their codes; it must be noiseless.
    """
    low = brackets.low.copy()
    high = brackets.high.copy()
    codes_of = numpy.arange(CODE_MAX + 1)
    for _ in range(int(rounds)):
        middle = (low[1:] + high[1:]) / 2
        codes = code_array(convert(middle.tolist()), "codes")
        if codes.size != middle.size:
            raise ValueError(f"{middle.size} inputs but {codes.size} codes")
        above = codes >= codes_of[1:]
        high[1:] = numpy.where(above, middle, high[1:])
        low[1:] = numpy.where(above, low[1:], middle)
    return Transitions(low, high)


class StaticLinearity(NamedTuple):
    transitions: numpy.ndarray
    dnl: numpy.ndarray
    inl: numpy.ndarray
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    lsb_v: float
    estimate_error_lsb: float


def transition_linearity(brackets):
    """DNL and INL in LSB from bracketed transitions, with the largest error of either estimate.

    Each transition is taken at the middle of its bracket, so it is off by at most half
    the bracket. A width is the difference of two transitions, and an INL point the
    distance of one from the line through transitions 1 and 1023, so both are off by at
    most the widest bracket, which is the estimate's error. The mean LSB and the line are
    those of transitions 1 and 1023, as in histogram_linearity.
    """
    low = real_array(brackets.low[1:], "low")
    high = real_array(brackets.high[1:], "high")
    if low.size != CODE_MAX or high.size != CODE_MAX:
        raise ValueError(f"expected {CODE_MAX} transitions, got {low.size} and {high.size}")
    if numpy.any(high < low):
        raise ValueError("a bracket ends below its start")
    middle = (low + high) / 2
    if numpy.any(numpy.diff(middle) < -numpy.max(high - low)):
        raise ValueError("the transitions do not rise with the code")
    lsb = (middle[-1] - middle[0]) / (CODE_MAX - 1)
    if not lsb > 0:
        raise ValueError("transition 1023 is not above transition 1")
    transitions = numpy.concatenate(([numpy.nan], middle))
    dnl = numpy.full(CODE_MAX + 1, numpy.nan)
    dnl[1:CODE_MAX] = numpy.diff(middle) / lsb - 1
    inl = numpy.full(CODE_MAX + 1, numpy.nan)
    inl[1:] = (middle - middle[0]) / lsb - numpy.arange(CODE_MAX)
    worst_dnl_code = int(numpy.nanargmax(numpy.abs(dnl)))
    worst_inl_code = int(numpy.nanargmax(numpy.abs(inl)))
    return StaticLinearity(transitions, dnl, inl, float(abs(dnl[worst_dnl_code])), worst_dnl_code,
                           float(abs(inl[worst_inl_code])), worst_inl_code, float(lsb),
                           float(numpy.max(high - low) / lsb))


# Full scale

class FullScale(NamedTuple):
    negative_v: float
    positive_v: float
    smaller_v: float
    larger_v: float


def full_scale(first_transition_v, last_transition_v):
    """Negative and positive full-scale inputs from transitions 1 and 1023, in volts.

    The full-scale range is 1024 of the converter's own LSB, so each end lies one LSB
    beyond its outermost transition: an ideal ±1.2 V converter gives back ±1.2 V.
    """
    first = float(first_transition_v)
    last = float(last_transition_v)
    if not (math.isfinite(first) and math.isfinite(last)) or not last > first:
        raise ValueError(f"transition 1023 ({last:g} V) must lie above transition 1 ({first:g} V)")
    lsb = (last - first) / (CODE_MAX - 1)
    negative = first - lsb
    positive = last + lsb
    if not negative < 0 < positive:
        raise ValueError(f"full scale {negative:g} to {positive:g} V does not straddle zero")
    magnitudes = sorted((-negative, positive))
    return FullScale(negative, positive, magnitudes[0], magnitudes[1])


# Agreement of two readings of the same inputs

class Agreement(NamedTuple):
    differences: numpy.ndarray
    worst: float
    worst_index: int
    rms: float


def agreement(reference, other, unit=1.0):
    """Differences other - reference in the given unit, with the largest magnitude, where it is, and the rms."""
    unit = float(unit)
    if not math.isfinite(unit) or unit <= 0:
        raise ValueError(f"unit must be a positive number, got {unit}")
    reference = real_array(reference, "reference")
    other = real_array(other, "other")
    if reference.size != other.size or reference.size == 0:
        raise ValueError(f"{reference.size} reference values but {other.size} others")
    differences = (other - reference) / unit
    worst_index = int(numpy.argmax(numpy.abs(differences)))
    return Agreement(differences, float(abs(differences[worst_index])), worst_index,
                     float(numpy.sqrt(numpy.mean(differences ** 2))))
