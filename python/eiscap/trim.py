"""Nominal trim codes from the CDAC's AC step weights, and the production trim search on conversions."""

import math
from itertools import product
from pathlib import Path
from typing import NamedTuple

import numpy

from .bench import run_deck
from .linearity import CODE_MAX, code_array, real_array

BITS = 10
TRIM_CODES = 16

# Half the differential step of one trim code, about 0.21 LSB
CLOSE_ENOUGH = 0.12


def weights_deck(corner, side):
    """AC deck that drives VREF with 1 V and reads TOP for each bit and trim code alone.

    The LSB top plate is reset to RAIL in the real frame, so RAIL gets its own quiet
    source here. TOP is held at the common mode through 1 Tohm.
    """
    rail = 0.0 if side == "p" else corner.vref
    lines = [f"cdac step weights, {side} side", corner.includes("spice/cdac.spice"),
             f"Vdd vdd 0 {corner.vdd}", f"Vref vref 0 dc {corner.vref} ac 1", f"Vrail rail 0 {rail}",
             "Vsample sample 0 0", "Vin vin 0 0.9", "Rtop top topdc 1e12", "Vtop topdc 0 0.9"]
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(BITS)]
    lines += [f"Vt{bit} t{bit} 0 0" for bit in range(4)]
    lines.append("Xdac top vin " + " ".join(f"d{bit}" for bit in range(BITS - 1, -1, -1))
                 + " sample t3 t2 t1 t0 rail vref vdd 0 cdac")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for trim in range(TRIM_CODES):
        lines += _trim_states(corner, trim, [("top", "")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _trim_states(corner, trim, readings):
    """AC runs at one trim code, every bit low and then each bit alone, with TOP as re and im.

    With every bit low VREF still reaches TOP through the drivers' off pull-ups, most of
    all at ff, 125 C and 1.62 V, so each step weight is read against that state. A
    transient step never sees the common part, because it is there before and after.
    """
    lines = [f"alter vt{bit} dc = {corner.vdd if trim >> bit & 1 else 0}" for bit in range(4)]
    for state in ["base"] + list(range(BITS)):
        if state != "base":
            lines.append(f"alter vd{state} dc = {corner.vdd}")
        lines.append("ac lin 1 1meg 1meg")
        for node, prefix in readings:
            name = f"w{prefix}_{trim}_{state}"
            lines += [f"let {name}_re = real(v({node}))", f"let {name}_im = imag(v({node}))",
                      f"echo \"figure {name}_re = $&{name}_re\"", f"echo \"figure {name}_im = $&{name}_im\""]
        lines.append("destroy")
        if state != "base":
            lines.append(f"alter vd{state} dc = 0")
    return lines


def _steps(figures, prefix):
    """Step weights [trim][bit], each the magnitude of its change of TOP from the base state."""
    def phasor(trim, state):
        name = f"w{prefix}_{trim}_{state}"
        return complex(figures[f"{name}_re"], figures[f"{name}_im"])
    return [[abs(phasor(trim, bit) - phasor(trim, "base")) for bit in range(BITS)] for trim in range(TRIM_CODES)]


def side_weights(corner, side, folder):
    figures = run_deck(folder, f"weights_{side}", weights_deck(corner, side), timeout=600)
    return _steps(figures, "")


def midscale_step(weights):
    """DAC step from D = 511 to D = 512 and the reference LSB, in volts at TOP.

    The reference is bit 8 over 256, one capacitor of the MSB array, so it does not
    depend on the LSB segment that the trim moves.
    """
    step = weights[9] - sum(weights[:9])
    return step, weights[8] / 256


def segment_error(weights_p, weights_n):
    """Differential segment gain error in LSB, the width of code 512 less one LSB."""
    step_p, lsb_p = midscale_step(weights_p)
    step_n, lsb_n = midscale_step(weights_n)
    return (step_p + step_n) / (lsb_p + lsb_n) - 1


def nominal_trim(weights_p, weights_n):
    """Trim codes (P, N) with the smallest differential segment error, and that error.

    The two codes stay within one step of each other, which still resolves the
    differential error to about 0.11 LSB and keeps both sides near their own zero.
    """
    pairs = [codes for codes in product(range(TRIM_CODES), repeat=2) if abs(codes[0] - codes[1]) <= 1]
    best = min(pairs, key=lambda codes: abs(segment_error(weights_p[codes[0]], weights_n[codes[1]])))
    return best, segment_error(weights_p[best[0]], weights_n[best[1]])


def best_trim(weights_p, weights_n):
    """Trim codes (P, N) for the smallest differential segment error over every pair, and that error.

    Mismatch can move one side far from the other, so no pair is ruled out. Pairs within
    CLOSE_ENOUGH of the best error count as equal, and of those the closest codes win,
    which keeps both sides near their own zero.
    """
    pairs = product(range(TRIM_CODES), repeat=2)
    errors = {codes: segment_error(weights_p[codes[0]], weights_n[codes[1]]) for codes in pairs}
    best = _closest_good(errors)
    return best, errors[best]


def _closest_good(errors, measured=()):
    """The pair best_trim's rule picks from {(P, N): error}, preferring measured pairs on a tie of distance."""
    least = min(abs(error) for error in errors.values())
    candidates = [codes for codes in errors if abs(errors[codes]) <= max(least, CLOSE_ENOUGH)]
    return min(candidates, key=lambda codes: (abs(codes[0] - codes[1]), codes not in measured, abs(errors[codes])))


def corner_trim(corner, folder):
    """Nominal trim codes at a corner from both sides' step weights, and the error they leave."""
    weights_p = side_weights(corner, "p", folder)
    weights_n = side_weights(corner, "n", folder)
    return nominal_trim(weights_p, weights_n)


def pair_weights_deck(corner):
    """AC deck with both sides as two cdac instances, so each side draws its own mismatch.

    Both sides take the same trim code and bit at each step, and TOPP and TOPN are read
    apart, because the sides share only the AC-driven VREF.
    """
    lines = ["cdac step weights, both sides", corner.includes("spice/cdac.spice"),
             f"Vdd vdd 0 {corner.vdd}", f"Vref vref 0 dc {corner.vref} ac 1", f"Vrail rail 0 {corner.vref}",
             "Vsample sample 0 0", "Vin vin 0 0.9",
             "Rtopp topp topdc 1e12", "Rtopn topn topdc 1e12", "Vtop topdc 0 0.9"]
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(BITS)]
    lines += [f"Vt{bit} t{bit} 0 0" for bit in range(4)]
    codes = " ".join(f"d{bit}" for bit in range(BITS - 1, -1, -1))
    lines.append(f"Xdacp topp vin {codes} sample t3 t2 t1 t0 0 vref vdd 0 cdac")
    lines.append(f"Xdacn topn vin {codes} sample t3 t2 t1 t0 rail vref vdd 0 cdac")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for trim in range(TRIM_CODES):
        lines += _trim_states(corner, trim, [("topp", "p"), ("topn", "n")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pair_weights(corner, folder):
    """Step weights of both sides from one deck, as (weights_p, weights_n) tables [trim][bit]."""
    figures = run_deck(folder, "weights_pair", pair_weights_deck(corner), timeout=600)
    return tuple(_steps(figures, side) for side in "pn")


# Production trim from conversions

NOMINAL_LSB_V = 2.4 / 1024
CARRY_CODE = 512

# 32 codes whose span holds exactly one carry (512), so their mean width is an MSB unit over 32
WINDOW = (497, 528)

RAMP_STEP_LSB = 1 / 16
RAMP_MARGIN_LSB = 8
INPUT_DECIMALS = 9

# A ramp that does not start from a located code 512 must also cover the comparator offset
# (up to 40 LSB, and the real LSB can be 10% over nominal)
OFFSET_MARGIN_LSB = 56

# Inputs at most 1/10 LSB apart across the window, which resolves a code width to 0.1 LSB
MIN_HITS_PER_CODE = 10

LOCATE_SPAN_LSB = 64
LOCATE_STEP_LSB = 1

# The diagonal's two ends, between which the search brackets zero segment error
ENDS = ((0, 0), (TRIM_CODES - 1, TRIM_CODES - 1))

# A SAR cannot show a negative width, so a heavy segment reads as a missing code 512, and
# comparator noise props such a code up to about 0.06 LSB. Readings below this bound are
# never chosen or used to predict another pair, but their sign still counts.
CENSORED_LSB = -0.75

# The usable trim range is about 6.5 LSB
MIN_RANGE_LSB = 0.5

# How far one side alone is moved from the pivot when the square has no pair close enough
ARM_CODES = 3

# A stop for the search, above the 23 settings of its longest path (2 ends, 4 bisection steps,
# 2 more of the square, 10 on the arms and a predicted pair with its 4 neighbours)
MAX_SETTINGS = 32

RECORD_FIELDS = ("trim_p", "trim_n", "input_v", "code")


class SegmentReading(NamedTuple):
    error: float
    lsb_v: float
    edge_v: float
    hits_per_code: float
    conversions: int

    @property
    def censored(self):
        return self.error < CENSORED_LSB


class TrimResult(NamedTuple):
    trim_p: int
    trim_n: int
    error: float
    readings: dict
    records: list


def density_segment_error(inputs, codes):
    """Segment error of one trim setting from the code density of a fine input ramp.

    Each conversion stands for the input half-way to its neighbours, shared among the
    conversions at the same input. On a uniform ramp a code's width is then its hit count
    times the step, and a coarse sweep or a second ramp at the same setting does no harm. The
    reference LSB is the mean width of codes 497 to 528, whose span holds exactly one
    carry, so the LSB segment's own gain drops out. Codes at the ends of the ramp are
    partial and are never used. Returns a SegmentReading, with edge_v the input at the
    lower edge of code 512.
    """
    inputs = real_array(inputs, "inputs")
    codes = code_array(codes, "codes").astype(int)
    if inputs.size != codes.size:
        raise ValueError(f"{inputs.size} inputs but {codes.size} codes")
    levels, index = numpy.unique(inputs, return_inverse=True)
    if levels.size < 2:
        raise ValueError("the ramp needs at least two different inputs")

    # input each conversion stands for
    bounds = numpy.concatenate(([levels[0]], (levels[1:] + levels[:-1]) / 2, [levels[-1]]))
    share = (numpy.diff(bounds) / numpy.bincount(index))[index]
    widths = numpy.bincount(codes, weights=share, minlength=CODE_MAX + 1)

    # whole codes lie strictly between those seen at the two end inputs
    bottom = int(codes[index == 0].max())
    top = int(codes[index == levels.size - 1].min())
    if top <= bottom:
        raise ValueError(f"the codes do not rise with the input (code {bottom} at {levels[0]:.6g} V, "
                         f"{top} at {levels[-1]:.6g} V)")
    first, last = WINDOW
    if bottom >= first or top <= last:
        raise ValueError(f"the ramp holds whole codes {bottom + 1} to {top - 1}, "
                         f"and codes {first} to {last} around the carry at {CARRY_CODE} are needed")

    edges = levels[0] + numpy.concatenate(([0.0], numpy.cumsum(widths)))
    count = last - first + 1
    lsb = (edges[last + 1] - edges[first]) / count
    if not lsb > 0:
        raise ValueError(f"codes {first} to {last} span no input")

    # resolution across the window
    across = (levels[1:] > edges[first]) & (levels[:-1] < edges[last + 1])
    widest = float(numpy.diff(levels)[across].max()) / lsb
    if widest > (1 + 1e-6) / MIN_HITS_PER_CODE:
        raise ValueError(f"inputs up to {widest:.3g} LSB apart across codes {first} to {last}, "
                         f"at most 1/{MIN_HITS_PER_CODE} LSB ({MIN_HITS_PER_CODE} conversions a code) is needed")

    hits = numpy.count_nonzero((codes >= first) & (codes <= last)) / count
    return SegmentReading(float(widths[CARRY_CODE] / lsb - 1), float(lsb), float(edges[CARRY_CODE]),
                          float(hits), int(codes.size))


def ramp(center_v, margin_lsb=RAMP_MARGIN_LSB, lsb_v=NOMINAL_LSB_V, step_lsb=RAMP_STEP_LSB):
    """Inputs of a fine ramp across codes 497 to 528 and margin_lsb either side.

    center_v is the input at the lower edge of code 512. Inputs are rounded to 1 nV so
    that a table written with nine decimals reads back exactly.
    """
    if not 0 < step_lsb <= 1 / MIN_HITS_PER_CODE:
        raise ValueError(f"a ramp step of {step_lsb:g} LSB is outside 0..1/{MIN_HITS_PER_CODE} LSB")
    below = CARRY_CODE - WINDOW[0] + margin_lsb
    above = WINDOW[1] + 1 - CARRY_CODE + margin_lsb
    steps = numpy.arange(round(-below / step_lsb), round(above / step_lsb) + 1)
    return numpy.round(center_v + steps * step_lsb * lsb_v, INPUT_DECIMALS)


def locate_inputs(lsb_v=NOMINAL_LSB_V):
    """Coarse sweep that finds code 512 whatever the comparator offset."""
    steps = numpy.arange(-LOCATE_SPAN_LSB, LOCATE_SPAN_LSB + LOCATE_STEP_LSB, LOCATE_STEP_LSB)
    return numpy.round(steps * lsb_v, INPUT_DECIMALS)


def trim_plan(readings=None, center_v=0.0, margin_lsb=RAMP_MARGIN_LSB, lsb_v=NOMINAL_LSB_V,
              step_lsb=RAMP_STEP_LSB):
    """Trim settings still to convert after readings {(P, N): SegmentReading}, each as (P, N, inputs).

    The first plan is the diagonal's two ends, (0, 0) and (15, 15), and the later stages
    follow from the readings as in trim_search. An empty plan means the readings are
    complete. center_v is
    the input at the lower edge of code 512. A tester that has not found it first passes
    a margin_lsb of OFFSET_MARGIN_LSB, so that the ramp covers the comparator offset.
    """
    inputs = ramp(center_v, margin_lsb, lsb_v, step_lsb)
    return [(trim_p, trim_n, inputs) for trim_p, trim_n in _pending(readings or {})]


def _readable(readings):
    return {setting: reading.error for setting, reading in readings.items() if not reading.censored}


def _bracket(readings):
    """Diagonal codes (k, k + 1) between which the segment error changes sign.

    A censored reading is negative for certain, so it brackets as well as any other.
    Without a sign change the crossing lies past one end, and the end nearer zero is
    taken.
    """
    diagonal = sorted(setting[0] for setting in readings if setting[0] == setting[1])
    error = {code: readings[(code, code)].error for code in diagonal}
    changes = [(low, high) for low, high in zip(diagonal, diagonal[1:]) if (error[low] > 0) != (error[high] > 0)]
    if changes:
        return min(changes, key=lambda pair: abs(error[pair[0]]) + abs(error[pair[1]]))

    ends = [readings[setting] for setting in ENDS]
    if all(reading.censored for reading in ends):
        raise ValueError(f"code 512 is narrower than {1 + CENSORED_LSB:g} LSB at trim (0, 0) and (15, 15), "
                         "so no setting reaches zero segment error")
    if not any(reading.censored for reading in ends) and abs(ends[1].error - ends[0].error) < MIN_RANGE_LSB:
        raise ValueError(f"the segment error moves by only {abs(ends[1].error - ends[0].error):.3f} LSB "
                         "from trim (0, 0) to (15, 15)")
    return (0, 1) if abs(ends[0].error) < abs(ends[1].error) else (TRIM_CODES - 2, TRIM_CODES - 1)


def _inside(trim_p, trim_n):
    return 0 <= trim_p < TRIM_CODES and 0 <= trim_n < TRIM_CODES


def _neighbourhood(pair):
    trim_p, trim_n = pair
    steps = [(0, 0), (-1, 0), (1, 0), (0, -1), (0, 1)]
    return [(trim_p + dp, trim_n + dn) for dp, dn in steps if _inside(trim_p + dp, trim_n + dn)]


def _arms(pivot):
    """Settings that move one side at a time up to ARM_CODES from the pivot."""
    code = pivot[0]
    moves = range(code - ARM_CODES, code + ARM_CODES + 1)
    settings = [(trim_p, code) for trim_p in moves] + [(code, trim_n) for trim_n in moves if trim_n != code]
    return [setting for setting in settings if _inside(*setting)]


def _across(readings, pivot, measured):
    """Errors of every pair around the pivot, measured ones as read and the others from the arms.

    The two sides add in the differential error, so e(P, N) = e(P, k) + e(k, N) - e(k, k)
    for a pivot (k, k), which holds for uneven trim steps too.
    """
    readable = _readable(readings)
    errors = {setting: readable[setting] for setting in measured if setting in readable}
    if pivot not in readable:
        return errors
    code = pivot[0]
    for trim_p, trim_n in product(range(code - ARM_CODES, code + ARM_CODES + 1), repeat=2):
        if (trim_p, trim_n) in errors or (trim_p, code) not in readable or (code, trim_n) not in readable:
            continue
        errors[(trim_p, trim_n)] = readable[(trim_p, code)] + readable[(code, trim_n)] - readable[pivot]
    return errors


def _pending(readings):
    """Settings still to convert after readings, stage by stage.

    The stages are the diagonal's ends, bisection along the diagonal to the two codes
    where the error changes sign, and the square of pairs between them. When no pair of
    the square comes within CLOSE_ENOUGH, because a trim step is wider than usual there,
    each side is moved alone around the square to predict the pairs further off the
    diagonal. Last come the chosen pair's four neighbours.
    """
    ends = [setting for setting in ENDS if setting not in readings]
    if ends:
        return ends
    if len(readings) >= MAX_SETTINGS:
        return []

    low, high = _bracket(readings)
    if high - low > 1:
        middle = (low + high) // 2
        return [(middle, middle)]
    square = [(low, low), (high, low), (low, high), (high, high)]
    missing = [setting for setting in square if setting not in readings]
    if missing:
        return missing

    readable = _readable(readings)
    inside = {setting: readable[setting] for setting in square if setting in readable}
    if not inside:
        raise ValueError(f"code 512 is narrower than {1 + CENSORED_LSB:g} LSB at every pair of trim {low} and {high}")
    pair = _closest_good(inside)
    if abs(inside[pair]) > CLOSE_ENOUGH:
        pivot = max([(low, low), (high, high)], key=lambda setting: readings[setting].error)
        arms = _arms(pivot)
        missing = [setting for setting in arms if setting not in readings]
        if missing:
            return missing
        pair = _closest_good(_across(readings, pivot, square + arms), square + arms)
    return [setting for setting in _neighbourhood(pair) if setting not in readings]


def _choose(readings):
    readable = _readable(readings)
    if not readable:
        raise ValueError("no setting has a readable code 512")
    pair = _closest_good(readable)
    return pair, readable[pair]


def _whole(value, name, largest):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number) or number != round(number) or not 0 <= number <= largest:
        raise ValueError(f"{name} {value!r} is not a whole number in 0..{largest}")
    return int(number)


def _record(row):
    try:
        trim_p, trim_n, input_v, code = row
    except (TypeError, ValueError):
        raise ValueError(f"expected (trim_p, trim_n, input_v, code), got {row!r}") from None
    try:
        volts = float(input_v)
    except (TypeError, ValueError):
        raise ValueError(f"input_v {input_v!r} is not a number") from None
    if not math.isfinite(volts):
        raise ValueError(f"input_v {input_v!r} is not finite")
    return (_whole(trim_p, "trim_p", TRIM_CODES - 1), _whole(trim_n, "trim_n", TRIM_CODES - 1),
            volts, _whole(code, "code", CODE_MAX))


def _reading(setting, rows):
    try:
        return density_segment_error([row[2] for row in rows], [row[3] for row in rows])
    except ValueError as error:
        raise ValueError(f"trim ({setting[0]}, {setting[1]}): {error}") from None


def _rows(records):
    try:
        records = list(records)
    except TypeError:
        raise ValueError("records must be a list of (trim_p, trim_n, input_v, code)") from None
    if not records:
        raise ValueError("the table holds no conversions")
    rows = []
    for index, row in enumerate(records):
        try:
            rows.append(_record(row))
        except ValueError as error:
            raise ValueError(f"record {index}: {error}") from None
    return rows


def _readings(rows):
    groups = {}
    for row in rows:
        groups.setdefault(row[:2], []).append(row)
    return {setting: _reading(setting, group) for setting, group in groups.items()}


def trim_readings(records):
    """Segment error of every trim setting in a table of (trim_p, trim_n, input_v, code) conversions.

    Returns {(P, N): SegmentReading}, which trim_plan takes to say what to convert next.
    """
    return _readings(_rows(records))


def trim_from_records(records):
    """Trim codes from a finished table of (trim_p, trim_n, input_v, code) conversions.

    The table must hold every setting that trim_plan asks for, so the choice is the one
    trim_search makes on the same conversions. Returns a TrimResult.
    """
    rows = _rows(records)
    readings = _readings(rows)
    pending = _pending(readings)
    if pending:
        names = ", ".join(f"({trim_p}, {trim_n})" for trim_p, trim_n in pending)
        raise ValueError(f"the table has no conversions at trim {names}, which the choice needs "
                         "(convert them and run again)")
    (trim_p, trim_n), error = _choose(readings)
    return TrimResult(trim_p, trim_n, error, readings, rows)


def trim_search(convert, lsb_v=NOMINAL_LSB_V, step_lsb=RAMP_STEP_LSB):
    """Production trim codes from conversions made by convert(trim_p, trim_n, inputs) -> codes.

    The first setting is swept coarsely over 64 LSB either side of zero to find code 512
    whatever the comparator offset. Every fine ramp is then centred on code 512's lower
    edge at the nearest setting measured so far, and a setting whose ramp misses the
    window is swept again. The choice is the one trim_from_records makes on the same
    records. Returns a TrimResult with every conversion made, in order.
    """
    records = []
    readings = {}

    def run(setting, inputs):
        try:
            codes = code_array(convert(setting[0], setting[1], inputs), "codes")
        except ValueError as error:
            raise ValueError(f"convert at trim ({setting[0]}, {setting[1]}): {error}") from None
        if codes.size != len(inputs):
            raise ValueError(f"convert at trim ({setting[0]}, {setting[1]}) returned {codes.size} codes "
                             f"for {len(inputs)} inputs")
        records.extend((setting[0], setting[1], float(volts), int(code)) for volts, code in zip(inputs, codes))
        return codes

    def locate(setting):
        inputs = locate_inputs(lsb_v)
        below = int(numpy.count_nonzero(run(setting, inputs) < CARRY_CODE))
        if below in (0, inputs.size):
            raise ValueError(f"trim ({setting[0]}, {setting[1]}): code {CARRY_CODE} is not within "
                             f"{LOCATE_SPAN_LSB} LSB of zero input")
        return float(inputs[0] + (below - 0.5) * LOCATE_STEP_LSB * lsb_v)

    def measure(setting):
        return _reading(setting, [row for row in records if row[:2] == setting])

    while True:
        pending = _pending(readings)
        if not pending:
            break
        for setting in pending:
            if readings:
                nearest = min(readings, key=lambda known: abs(known[0] - setting[0]) + abs(known[1] - setting[1]))
                center = readings[nearest].edge_v
            else:
                center = locate(setting)
            run(setting, ramp(center, lsb_v=lsb_v, step_lsb=step_lsb))
            try:
                readings[setting] = measure(setting)
            except ValueError:
                run(setting, ramp(locate(setting), lsb_v=lsb_v, step_lsb=step_lsb))
                readings[setting] = measure(setting)

    (trim_p, trim_n), error = _choose(readings)
    return TrimResult(trim_p, trim_n, error, readings, records)


def read_records(path):
    """Conversions of a tester table: a CSV with the header trim_p,trim_n,input_v,code.

    Blank lines and lines starting with '#' are skipped.
    """
    header = None
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != RECORD_FIELDS:
                raise ValueError(f"{path}:{number}: the header must be {','.join(RECORD_FIELDS)}, got {line.strip()!r}")
            header = fields
            continue
        if len(fields) != len(RECORD_FIELDS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(RECORD_FIELDS)}")
        try:
            rows.append(_record(fields))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if header is None:
        raise ValueError(f"{path}: no header line")
    if not rows:
        raise ValueError(f"{path}: no conversions")
    return rows


def write_records(path, records, comment=None):
    lines = [f"# {comment}"] if comment else []
    lines.append(",".join(RECORD_FIELDS))
    lines += [f"{trim_p},{trim_n},{volts:.{INPUT_DECIMALS}f},{code}" for trim_p, trim_n, volts, code in records]
    Path(path).write_text("\n".join(lines) + "\n")
