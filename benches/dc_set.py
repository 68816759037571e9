#!/usr/bin/env python3
"""DC set on transistors: nominal trim from the CDAC's step weights, then eight conversions."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import converter, trim  # noqa: E402
from eiscap.bench import BenchError, Corner, print_figures  # noqa: E402
from eiscap.linearity import endpoint_error  # noqa: E402


def main():
    corner = Corner()
    cases = converter.read_cases(converter.case_path("dc_set.csv"))
    inputs = [vin for vin, _ in cases]

    (trim_p, trim_n), predicted = trim.corner_trim(corner, corner.folder / "weights")

    results = converter.convert(corner, inputs, trim_p, trim_n, corner.folder)
    codes = [code for code, _ in results]
    error = endpoint_error(inputs, codes)

    figures = {"trim_p": trim_p, "trim_n": trim_n, "predicted_segment_error_lsb": predicted}
    for index, (code, point_error) in enumerate(zip(codes, error.errors)):
        figures[f"code_{index}"] = code
        figures[f"point_error_{index}_lsb"] = point_error
    figures["error_lsb"] = error.worst
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"dc_set failed: {failure}", file=sys.stderr)
        sys.exit(1)
