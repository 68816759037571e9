#!/usr/bin/env python3
"""sar_logic through the stock OpenROAD flow on sky130hd, timed routed at the slow and fast corners."""

import os
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap.flow import FLOW_DIR, FlowError, corner_figures, route_violations, run_flow, run_tool  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
THREADS = 2
TIMING_TIMEOUT = 300

# Liberty and extraction rules of each corner, slow with maximum RC and fast with minimum
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    start = time.monotonic()

    # Flow, from an empty work folder so that no stage is reused
    shutil.rmtree(WORK, ignore_errors=True)
    stages = run_flow(flow_home, WORK, THREADS)
    violations = route_violations(WORK / "reports" / "sky130hd" / "sar_logic" / "base" / "5_route_drc.rpt",
                                  WORK / "logs" / "sky130hd" / "sar_logic" / "base" / "5_2_route.log")

    # Routed timing, one corner a session
    timing = WORK / "timing"
    timing.mkdir()
    figures = {}
    for corner, (liberty, rc) in CORNERS.items():
        env = dict(os.environ,
                   EISCAP_ROUTED_ODB=str(stages / "5_route.odb"),
                   EISCAP_CORNER=corner,
                   EISCAP_CORNER_LIB=str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
                   EISCAP_RCX_RULES=str(pdk_root / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"),
                   EISCAP_FLOW_SDC=str(FLOW_DIR / "sar_logic.sdc"),
                   EISCAP_TIMING_DIR=str(timing))
        run_tool(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
             str(FLOW_DIR / "routed_timing.tcl")], timing / f"{corner}.log", TIMING_TIMEOUT, env)
        read = corner_figures(timing / f"figures_{corner}.txt")
        figures.update({name.replace("_ns", f"_{corner}_ns"): value for name, value in read.items()})

    print(f"setup_slack_ns = {min(figures[f'setup_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures[f'hold_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"flow and timing took {time.monotonic() - start:.0f} s, logs in {WORK}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError, OSError) as failure:
        print(f"flow failed: {failure}", file=sys.stderr)
        sys.exit(1)
