"""Strict readers for what our ngspice decks write."""

import math
import re

import numpy

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_figures(text):
    """Read "name = number" lines into a dict. Blank lines are allowed, anything else raises."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _FIGURE.match(line)
        if not match:
            raise ValueError(f"line {number}: not 'name = number': {line!r}")
        name = match.group(1)
        if name in figures:
            raise ValueError(f"line {number}: {name} given twice")
        figures[name] = _number(match.group(2), f"line {number}")
    if not figures:
        raise ValueError("no figures found")
    return figures


def read_table(text):
    """Read a wrdata table written with wr_vecnames and wr_singlescale into name -> array."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("table has no data rows")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ValueError(f"table header repeats a name: {lines[0]!r}")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"table header is a number, not a name: {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"row {number}: {len(fields)} fields for {len(names)} names")
        rows.append([_number(field, f"row {number}") for field in fields])
    columns = numpy.array(rows).T
    return {name: columns[index] for index, name in enumerate(names)}
