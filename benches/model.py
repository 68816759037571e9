#!/usr/bin/env python3
"""Real-number model at one corner and sample: block simulations, production trim, linearity and SNDR."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import linearity, model, spectrum, trim  # noqa: E402
from eiscap.bench import BenchError, Corner, print_figures  # noqa: E402

FULL_SCALE = 2.4
CODES = 1024
LSB = FULL_SCALE / CODES

# Ramps run past the widest full scale seen so far (±1.37 V) and the 100 mV bound on the
# comparator offset at the input, so both end codes are reached in every mismatch sample.
RAMP_END = 1.5
RAMP_HITS = 4
UNTRIMMED = (8, 8)

# Static linearity: a quiet ramp brackets each transition to a quarter LSB, and each
# round of bisection halves the brackets, so five leave an error under 0.01 LSB.
REFINE_ROUNDS = 5

# Coherent sine at -1 dBFS near Nyquist, 1021 cycles in 2048 samples at 1 MS/s
SINE_SAMPLES = 2048
SINE_CYCLES = 1021
SINE_PEAK = FULL_SCALE / 2 * 10 ** (-1 / 20)
SINE_FREQUENCY = SINE_CYCLES / SINE_SAMPLES * 1e6


def quiet_ramp(converter, trim_p, trim_n):
    """Ramp inputs and the codes of a silent converter, RAMP_HITS conversions a nominal LSB."""
    count = int(round(2 * RAMP_END / LSB * RAMP_HITS))
    codes = converter.ramp(trim_p, trim_n, -RAMP_END, RAMP_END, count, quiet=True)
    return numpy.linspace(-RAMP_END, RAMP_END, count), numpy.array(codes)


def save(path, header, rows):
    """Keep a record beside the run for the datasheet's plots."""
    lines = [header] + [",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    corner = Corner()
    folder = corner.folder.resolve()
    # A mismatch sample's rows read only the static INL, so it builds the static model
    # (no on-resistance deck, no slewing or memory frames) and runs neither the untrimmed
    # ramp nor the sine; it says so on stderr.
    static = corner.mismatch
    converter, parameters = model.build(corner, folder, dynamic=not static)
    if static:
        print("model: mismatch sample, static model: full scale, offset, gain and SNDR are not read",
              file=sys.stderr)

    # A converter the search cannot trim is still measured, at the untrimmed codes, and
    # trim_failed says so for its own row
    try:
        search = trim.trim_search(converter.convert)
    except ValueError as failure:
        print(f"model: the trim search failed ({failure}), so linearity is read at trim {UNTRIMMED}", file=sys.stderr)
        (trim_p, trim_n), trim_error, trim_failed, trim_conversions = UNTRIMMED, None, 1, 0
    else:
        trim.write_records(folder / "trim_records.csv", search.records)
        trim_p, trim_n, trim_error, trim_failed = search.trim_p, search.trim_n, search.error, 0
        trim_conversions = len(search.records)

    # gain and full scale before trim
    if not static:
        inputs, codes = quiet_ramp(converter, *UNTRIMMED)
        before = linearity.ramp_offset_gain(inputs, codes, LSB)
        span = linearity.full_scale(before.first_transition_v, before.last_transition_v)

    # static linearity after trim, noise and kT/C off
    inputs, codes = quiet_ramp(converter, trim_p, trim_n)
    brackets = linearity.bracket_transitions(inputs, codes)
    brackets = linearity.refine_transitions(lambda points: converter.convert(trim_p, trim_n, points, quiet=True),
                                            brackets, REFINE_ROUNDS)
    linear = linearity.transition_linearity(brackets)
    save(folder / "transitions.csv", "code,transition_v,bracket_v",
         [(code, float(linear.transitions[code]), float(brackets.high[code] - brackets.low[code]))
          for code in range(1, CODES)])

    if not static:
        record = converter.sine(trim_p, trim_n, SINE_PEAK, SINE_FREQUENCY, SINE_SAMPLES)
        sndr = spectrum.sndr_db(record, SINE_CYCLES)
        save(folder / "sine.csv", "code", [(code,) for code in record])

    held_lsb = LSB * float(numpy.polyfit(parameters["held_inputs"], parameters["held"], 1)[0])
    figures = {"trim_p": trim_p, "trim_n": trim_n, "trim_failed": trim_failed, "trim_conversions": trim_conversions}
    if not trim_failed:
        figures["trim_error_lsb"] = trim_error
    if not static:
        figures.update({
            "offset_lsb": before.offset_lsb, "gain_error_lsb": before.gain_error_lsb,
            "full_scale_v": span.smaller_v, "full_scale_max_v": span.larger_v,
            "full_scale_negative_v": span.negative_v, "full_scale_positive_v": span.positive_v,
            "sndr_db": sndr,
        })
    figures.update({
        "offset_top_mv": parameters["offset"] * 1e3, "noise_top_uv": parameters["noise"] * 1e6,
        "held_gain": held_lsb / LSB,
        "held_table_inl_lsb": linearity.inl_endpoint(parameters["held_inputs"], parameters["held"], held_lsb),
        "droop_max_uv_per_us": float(numpy.max(numpy.abs(parameters["droop"]))),
        "inl_lsb": linear.worst_inl, "inl_code": linear.worst_inl_code,
        "dnl_lsb": linear.worst_dnl, "dnl_code": linear.worst_dnl_code,
        "inl_estimate_error_lsb": linear.estimate_error_lsb, "dnl_estimate_error_lsb": linear.estimate_error_lsb,
    })
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
