#!/usr/bin/env python3
"""Power at 1 MS/s: analog supply and reference currents of one frame on transistors, and the routed logic from OpenSTA."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import converter  # noqa: E402
from eiscap.model import compile_model  # noqa: E402
from eiscap.bench import ROOT, CLOCK_PERIOD, FRAME_CYCLES, BenchError, Corner, copy_logic, print_figures, run_deck  # noqa: E402
from eiscap.flow import FlowError, run_flow  # noqa: E402
from eiscap.logic_power import LogicPowerError, routed_power_uw  # noqa: E402

INPUT = 0.3

# The logic bench converts inputs across the whole range at 1 MS/s, and its VCD holds
# those frames alone, so OpenSTA sees the activity of ordinary conversions.
LOGIC_BENCH = ("rtl/sar_logic.sv", "model/eiscap_model.sv", "tests/logic/logic_tb.sv")
LOGIC_PARAMS = "tests/cases/model_ideal.params"
LOGIC_SCOPE = "logic_tb/logic_core"
FLOW_THREADS = 2


def logic_activity(folder):
    """Run the logic bench with a VCD of the logic and return its path."""
    program = compile_model(folder, "logic_tb", LOGIC_BENCH)
    vcd = folder / "logic.vcd"
    command = [os.environ.get("VVP", "vvp"), "-n", str(program), f"+params={ROOT / LOGIC_PARAMS}", f"+vcd={vcd}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"vvp failed for the logic's activity: {(result.stdout + result.stderr)[-300:]}")
    if "failures = 0" not in result.stdout or not vcd.is_file():
        raise BenchError("the logic bench did not pass, so its activity is not that of working conversions")
    return vcd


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

    # The bench routes the logic in its own folder, because benches share no results
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    stages = run_flow(os.environ["FLOW_HOME"], corner.folder.resolve() / "flow", FLOW_THREADS)
    logic_uw = routed_power_uw(stages / "5_route.odb", logic_activity(corner.folder / "logic"), LOGIC_SCOPE,
                               corner.folder / "logic")
    results = {name: figures[name] for name in ("vdd_uw", "vref_uw", "analog_uw")}
    results.update({"logic_uw": logic_uw, "total_uw": figures["analog_uw"] + logic_uw})
    print_figures(results)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowError, LogicPowerError, ValueError, OSError, subprocess.SubprocessError) as failure:
        print(f"power failed: {failure}", file=sys.stderr)
        sys.exit(1)
