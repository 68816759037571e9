#!/usr/bin/env python3
"""CDAC step weights of both sides in one mismatch sample, the trim they need and what it leaves."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import trim  # noqa: E402
from eiscap.bench import BenchError, Corner, print_figures  # noqa: E402
from eiscap.mismatch import ratio_error_ppm, side_difference_ppm  # noqa: E402

# Trim code that zeroes the segment error at tt without mismatch (extracted array), where the
# untrimmed mid-scale DNL is read
NOMINAL_TRIM = 7


def main():
    corner = Corner()
    weights_p, weights_n = trim.pair_weights(corner, corner.folder / "weights")

    (trim_p, trim_n), residual = trim.best_trim(weights_p, weights_n)
    untrimmed = trim.segment_error(weights_p[NOMINAL_TRIM], weights_n[NOMINAL_TRIM])
    nominal_p, nominal_n = weights_p[NOMINAL_TRIM], weights_n[NOMINAL_TRIM]

    print_figures({
        "trim_p": trim_p,
        "trim_n": trim_n,
        "trim_residual_lsb": abs(residual),
        "midscale_dnl_lsb": untrimmed,
        "bit9_ratio_p_ppm": ratio_error_ppm(nominal_p, 9, 8),
        "bit9_ratio_n_ppm": ratio_error_ppm(nominal_n, 9, 8),
        "bit9_side_difference_ppm": side_difference_ppm(nominal_p, nominal_n, 9),
        "bit5_side_difference_ppm": side_difference_ppm(nominal_p, nominal_n, 5),
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as failure:
        print(f"weights failed: {failure}", file=sys.stderr)
        sys.exit(1)
