"""Readers for the stock OpenROAD flow run of sar_logic."""

import re
from pathlib import Path

from .ngspice import read_figures

_FINAL_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")


class FlowError(RuntimeError):
    pass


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
