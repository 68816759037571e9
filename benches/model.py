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

# Slow ramps past full scale, which is wider than the ±1.2 V the input pins allow
# (about ±1.35 V at tt), so the model is taken beyond the pins to reach both end codes.
# The code-density figures need at least 16 hits a code, the offset and gain far fewer.
RAMP_END = 1.45
RAMP_HITS = 20
UNTRIMMED_HITS = 4
UNTRIMMED = (8, 8)

# Coherent sine at -1 dBFS near Nyquist, 1021 cycles in 2048 samples at 1 MS/s
SINE_SAMPLES = 2048
SINE_CYCLES = 1021
SINE_PEAK = FULL_SCALE / 2 * 10 ** (-1 / 20)
SINE_FREQUENCY = SINE_CYCLES / SINE_SAMPLES * 1e6


def ramp(converter, trim_p, trim_n, hits):
    """Ramp inputs and their codes, hits conversions a code on average."""
    count = int(round(2 * RAMP_END / LSB * hits))
    codes = converter.ramp(trim_p, trim_n, -RAMP_END, RAMP_END, count)
    return numpy.linspace(-RAMP_END, RAMP_END, count), numpy.array(codes)


def save(path, header, rows):
    """Keep a record beside the run for the datasheet's plots."""
    lines = [header] + [",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    corner = Corner()
    folder = corner.folder.resolve()
    converter, parameters = model.build(corner, folder)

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

    inputs, codes = ramp(converter, *UNTRIMMED, UNTRIMMED_HITS)
    before = linearity.ramp_offset_gain(inputs, codes, LSB)

    inputs, codes = ramp(converter, trim_p, trim_n, RAMP_HITS)
    after = linearity.density_linearity(codes)
    save(folder / "ramp.csv", "input_v,code", zip(inputs.tolist(), codes.tolist()))

    record = converter.sine(trim_p, trim_n, SINE_PEAK, SINE_FREQUENCY, SINE_SAMPLES)
    sndr = spectrum.sndr_db(record, SINE_CYCLES)
    save(folder / "sine.csv", "code", [(code,) for code in record])

    figures = {"trim_p": trim_p, "trim_n": trim_n, "trim_failed": trim_failed, "trim_conversions": trim_conversions}
    if not trim_failed:
        figures["trim_error_lsb"] = trim_error
    figures.update({
        "offset_lsb": before.offset_lsb, "gain_error_lsb": before.gain_error_lsb,
        "offset_top_mv": parameters["offset"] * 1e3, "noise_top_uv": parameters["noise"] * 1e6,
        "held_gain": float(numpy.polyfit(parameters["held_inputs"], parameters["held"], 1)[0]),
        "droop_max_uv_per_us": float(numpy.max(numpy.abs(parameters["droop"]))),
        "inl_lsb": after.worst_inl, "inl_code": after.worst_inl_code,
        "dnl_lsb": after.worst_dnl, "dnl_code": after.worst_dnl_code, "ramp_hits_per_code": after.hits_per_code,
        "sndr_db": sndr,
    })
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
