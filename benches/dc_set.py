#!/usr/bin/env python3
"""DC set: block simulations and the model's trim, then eight conversions on transistors and on the model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import converter, model, trim  # noqa: E402
from eiscap.bench import BenchError, Corner, print_figures  # noqa: E402
from eiscap.linearity import endpoint_error  # noqa: E402


def main():
    corner = Corner()
    cases = converter.read_cases(converter.case_path("dc_set.csv"))
    inputs = [vin for vin, _ in cases]

    folder = corner.folder.resolve()

    converter_model, _ = model.build(corner, folder)
    search = trim.trim_search(converter_model.convert)
    trim_p, trim_n = search.trim_p, search.trim_n

    results = converter.convert(corner, inputs, trim_p, trim_n, folder)
    codes = [code for code, _ in results]
    error = endpoint_error(inputs, codes)

    # The transistor transients are silent, so the model is compared with its noise off
    quiet = model.Model(converter_model.params, folder / "model_quiet", quiet=True)
    model_codes = quiet.convert(trim_p, trim_n, inputs)

    figures = {"trim_p": trim_p, "trim_n": trim_n, "model_segment_error_lsb": search.error}
    for index, (code, model_code, point_error) in enumerate(zip(codes, model_codes, error.errors)):
        figures[f"code_{index}"] = code
        figures[f"model_code_{index}"] = model_code
        figures[f"point_error_{index}_lsb"] = point_error
    figures["error_lsb"] = error.worst
    figures["model_agreement_lsb"] = max(abs(code - model_code) for code, model_code in zip(codes, model_codes))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"dc_set failed: {failure}", file=sys.stderr)
        sys.exit(1)
