#!/usr/bin/env python3
"""Segment gain error at mid-scale on transistors with the trim code the model finds, from top-plate residues."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import converter, model, trim  # noqa: E402
from eiscap.bench import BenchError, Corner, print_figures  # noqa: E402
from eiscap.linearity import segment_error  # noqa: E402

NOMINAL_LSB = 2.4 / 1024

# The first two inputs find where the codes lie, because offset can move them by a few LSB.
# The rest are then put inside D = 512 (twice, for the input gain), D = 511 and D = 480.
FIRST_INPUTS = (-0.5 * NOMINAL_LSB, 31.5 * NOMINAL_LSB)
TARGETS = ((512, -0.2), (512, 0.2), (511, 0.0), (480, 0.0))


def code_centres(first):
    """Input at the middle of each DAC code from two conversions, with unity input gain assumed.

    Within code D the residue runs from minus one step to zero, so vin - residue is the
    code's upper edge. The 5% error of unity gain moves a centre by under 0.1 LSB.
    """
    (v0, d0, r0), (v1, d1, r1) = first
    if d0 == d1:
        raise BenchError(f"both first conversions ended on D = {d0}")
    lsb = ((v1 - r1) - (v0 - r0)) / (d0 - d1)
    if not 0.5 * NOMINAL_LSB < lsb < 1.5 * NOMINAL_LSB:
        raise BenchError(f"the first conversions give an LSB of {lsb * 1e3:.3f} mV")
    return lambda code, fraction=0.0: (v0 - r0) - lsb / 2 + (d0 - code + fraction) * lsb


def main():
    corner = Corner()
    converter_model, _ = model.build(corner, corner.folder.resolve())
    search = trim.trim_search(converter_model.convert)
    trim_p, trim_n = search.trim_p, search.trim_n

    def run(inputs, folder):
        results = converter.convert(corner, inputs, trim_p, trim_n, corner.folder / folder)
        return [(vin, 1023 - code, residue) for vin, (code, residue) in zip(inputs, results)]

    first = run(FIRST_INPUTS, "first")
    centre = code_centres(first)
    second = run([centre(code, fraction) for code, fraction in TARGETS], "second")

    conversions = first + second
    figures = {"trim_p": trim_p, "trim_n": trim_n, "model_segment_error_lsb": search.error}
    for index, (vin, dac_code, residue) in enumerate(conversions):
        figures[f"input_{index}_mv"] = vin * 1e3
        figures[f"dac_code_{index}"] = dac_code
        figures[f"residue_{index}_mv"] = residue * 1e3
    figures["segment_error_lsb"] = abs(segment_error(conversions, code_kind="dac"))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"midscale failed: {failure}", file=sys.stderr)
        sys.exit(1)
