#!/usr/bin/env python3
"""Wiring capacitance of the drawn cdac_array, from AC currents on its extracted netlist."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import array  # noqa: E402
from eiscap.bench import ROOT, BenchError, Corner, print_figures, run_decks  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=ROOT / "spice/cdac_array.spice")
    args = parser.parse_args()
    corner = Corner()

    # The schematic runs beside the extraction at the same corner, so the MIM model's own
    # capacitance is taken out by the same method.
    schematic = corner.folder / "cdac_array_schematic.spice"
    schematic.write_text(array.renamed_schematic(args.schematic, "cdac_array_schematic"))
    jobs = [(corner.folder / "extracted", "extracted",
             array.coupling_deck("cdac_array couplings, extracted", corner.includes(), corner.vdd)),
            (corner.folder / "schematic", "schematic",
             array.coupling_deck("cdac_array couplings, schematic",
                                 f".include {corner.header}\n.include {schematic}", corner.vdd,
                                 subckt="cdac_array_schematic"))]
    extracted, model = (array.capacitances(figures) for figures in run_decks(jobs, workers=2))

    figures, worst, excess = array.couplings(extracted, model)
    for port in array.PLATES:
        print(f"plate {port}: extracted {extracted['TOP'][port]:.4f} fF, schematic {model['TOP'][port]:.4f} fF, "
              f"beyond share {excess[port]:+.4f} fF")
    print(f"worst plate {worst}")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"array failed: {failure}", file=sys.stderr)
        sys.exit(1)
