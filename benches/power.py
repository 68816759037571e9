#!/usr/bin/env python3
"""Analog power at 1 MS/s on transistors, from the supply and reference currents of one frame."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import converter  # noqa: E402
from eiscap.bench import CLOCK_PERIOD, FRAME_CYCLES, BenchError, Corner, copy_logic, print_figures, run_deck  # noqa: E402

INPUT = 0.3


def main():
    corner = Corner()
    start = converter.edge(FRAME_CYCLES - 1)
    end = start + FRAME_CYCLES * CLOCK_PERIOD
    measures = [f"meas tran vdd_current avg i(vdd) from={start:.6g} to={end:.6g}",
                f"meas tran vref_current avg i(vref) from={start:.6g} to={end:.6g}",
                f"let vdd_uw = -vdd_current * {corner.vdd} * 1e6",
                f"let vref_uw = -vref_current * {corner.vref} * 1e6",
                "let analog_uw = vdd_uw + vref_uw",
                "echo \"figure vdd_uw = $&vdd_uw\"",
                "echo \"figure vref_uw = $&vref_uw\"",
                "echo \"figure analog_uw = $&analog_uw\""]
    deck = converter.conversion_deck(corner, INPUT, 8, 8, "power over the second frame", frames=2, measures=measures)
    deck = deck.replace("save ", "save i(vdd) i(vref) ")
    copy_logic(corner.folder)
    figures = run_deck(corner.folder, "power", deck)
    converter.decode(figures, corner.vdd)
    print_figures({name: figures[name] for name in ("vdd_uw", "vref_uw", "analog_uw")})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"power failed: {failure}", file=sys.stderr)
        sys.exit(1)
