"""Readers for the stock OpenROAD flow run of sar_logic."""

import re
import subprocess
from pathlib import Path

from .ngspice import read_figures

_FINAL_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")


FLOW_DIR = Path(__file__).resolve().parents[2] / "scripts" / "flow"
FLOW_TIMEOUT = 1500


class FlowError(RuntimeError):
    pass


def run_tool(command, log, timeout, env=None):
    """Run a flow tool with its output in log; a failure, a time-out or an [ERROR line raises."""
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    errors = [line for line in Path(log).read_text().splitlines() if line.startswith("[ERROR")]
    if errors:
        raise FlowError(f"{errors[0]} in {log}")


def run_flow(flow_home, work, threads):
    """The stock flow of sar_logic up to detailed routing in an empty work folder; returns its results folder."""
    flow_home, work = Path(flow_home), Path(work)
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no ORFS Makefile")
    work.mkdir(parents=True, exist_ok=False)
    run_tool(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
              f"NUM_CORES={threads}", "route"], work / "flow.log", FLOW_TIMEOUT)
    stages = work / "results" / "sky130hd" / "sar_logic" / "base"
    if not (stages / "5_route.odb").is_file():
        raise FlowError(f"the flow left no {stages / '5_route.odb'}")
    return stages


def route_violations(report, log):
    """Violations left after detailed routing, counted in its DRC report.

    The detailed router writes an empty report when it ends clean, so the count is
    only trusted when the last count in its log says the same.
    """
    report, log = Path(report), Path(log)
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    text = report.read_text()
    entries = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and entries == 0:
        raise FlowError(f"{report} holds no violation entries that can be read")
    counts = [int(match.group(1)) for match in map(_FINAL_COUNT.search, log.read_text().splitlines()) if match]
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    if counts[-1] != entries:
        raise FlowError(f"{report} lists {entries} violations but {log} ends with {counts[-1]}")
    return entries


def corner_figures(path, names=("setup_slack_ns", "hold_slack_ns")):
    """Figures that the timing script wrote for one corner, each of the names required."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        figures = read_figures(path.read_text())
    except ValueError as failure:
        raise FlowError(f"{path}: {failure}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return figures
