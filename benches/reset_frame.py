#!/usr/bin/env python3
"""The first frame after a long reset against the same input converted in ordinary running, at one corner."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import converter  # noqa: E402
from eiscap import sampler as measure  # noqa: E402
from eiscap.bench import FRAME_CYCLES, BenchError, Corner, copy_logic, print_figures, run_decks  # noqa: E402

FULL_SCALE = 2.4
CODES = 1024

# One side sits near 0.95 V, where a gate without its boost conducts worst at ss and 1.62 V.
# The ordinary frame follows a conversion of the far end of the range, so its plates
# must travel most of the range while they track.
INPUT = 0.1
PREVIOUS = -(FULL_SCALE / 2 - 2 * FULL_SCALE / CODES)

# 10 us of reset, ten frames, held with SAMPLE low
LONG_RESET_CYCLES = 160

# Both decks share the trim code and the conversion decks' 2 ns step ceiling
# (converter.MAX_STEP), so that they differ only in what comes before the frame. Nothing
# moves during reset, and the ceiling keeps the long reset from costing 50,000 steps of
# 0.2 ns.
TRIM = 8


def reads(frames, reset_cycles):
    """Top-plate difference before and after the last frame's first decision."""
    last = (frames - 1) * FRAME_CYCLES
    lines = []
    for name, cycle in (("first", last + 3), ("second", last + 4)):
        time = converter.edge(cycle, reset_cycles) + 25e-9
        lines += [f"meas tran {name}_p find v(xadc.topp) at={time:.6e}",
                  f"meas tran {name}_n find v(xadc.topn) at={time:.6e}",
                  f"let {name} = {name}_p - {name}_n",
                  f"echo \"figure {name} = $&{name}\""]
    return lines


def main():
    corner = Corner()
    folder = corner.folder.resolve()

    # where the floating top plates sit when the long reset ends
    release = converter.RESET_RELEASE + LONG_RESET_CYCLES * converter.CLOCK_PERIOD
    drift = [f"meas tran reset_topp find v(xadc.topp) at={release:.6e}",
             f"meas tran reset_topn find v(xadc.topn) at={release:.6e}",
             "echo \"figure reset_topp = $&reset_topp\"", "echo \"figure reset_topn = $&reset_topn\""]

    cases = {
        "ordinary": converter.conversion_deck(corner, INPUT, TRIM, TRIM, "second of two frames", frames=2,
                                              previous=PREVIOUS, measures=reads(2, 0)),
        "after_reset": converter.conversion_deck(corner, INPUT, TRIM, TRIM, "first frame after a long reset",
                                                 reset_cycles=LONG_RESET_CYCLES, measures=reads(1, LONG_RESET_CYCLES) + drift),
    }
    jobs = []
    for name, deck in cases.items():
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        copy_logic(run_folder)
        jobs.append((run_folder, "conversion", deck))
    runs = dict(zip(cases, run_decks(jobs, workers=2)))

    step = measure.step_per_code([runs[name]["first"] for name in cases], [runs[name]["second"] for name in cases])
    values = {}
    for name in cases:
        code, residue = converter.decode(runs[name], corner.vdd)
        values[name] = float(measure.fractional_codes(numpy.array([code]), numpy.array([residue]), step)[0])

    print_figures({"reset_topp_v": runs["after_reset"]["reset_topp"], "reset_topn_v": runs["after_reset"]["reset_topn"],
                   "ordinary_code": values["ordinary"], "after_reset_code": values["after_reset"],
                   "step_uv": step * 1e6, "reset_frame_lsb": abs(values["after_reset"] - values["ordinary"])})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"reset_frame failed: {failure}", file=sys.stderr)
        sys.exit(1)
