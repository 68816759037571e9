"""Couplings of the CDAC array from AC currents, extracted against schematic."""

import math
import re
from pathlib import Path

FREQUENCY = 1e6

PORTS = ["TOP", "LTOP", "B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "X9", "X8",
         "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TRIMB3", "TRIMB2", "TRIMB1", "TRIMB0", "S", "SB",
         "RAIL", "VDD", "VSS"]
PLATES = ["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "X9", "X8"]
MSB_PLATES = ["B9", "B8", "B7", "B6", "B5", "X9", "X8"]
GROUNDS = ["TRIM3", "TRIM2", "TRIM1", "TRIM0", "TRIMB3", "TRIMB2", "TRIMB1", "TRIMB0", "S", "SB",
           "RAIL", "VDD", "VSS"]
DRIVEN = ("TOP", "LTOP")


def bias(vdd):
    """DC level of each port: trim and reset switches off, plates mid-range."""
    levels = {port: 0.0 for port in PORTS}
    levels.update({"TOP": 0.9, "LTOP": 0.5, "VDD": vdd, "SB": vdd,
                   "TRIMB3": vdd, "TRIMB2": vdd, "TRIMB1": vdd, "TRIMB0": vdd})
    return levels


def coupling_deck(title, includes, vdd, subckt="cdac_array"):
    """AC deck that drives TOP, then LTOP, and echoes the capacitance into every other port in fF."""
    levels = bias(vdd)
    lines = [title, includes]
    for port in PORTS:
        lines.append(f"V{port.lower()} n{port.lower()} 0 dc {levels[port]} ac 0")
    lines.append("Xarray " + " ".join(f"n{port.lower()}" for port in PORTS) + f" {subckt}")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for driven in DRIVEN:
        lines.append(f"alter @v{driven.lower()}[acmag] = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for port in PORTS:
            if port == driven:
                continue
            name = f"c_{driven.lower()}_{port.lower()}"
            lines.append(f"let {name} = imag(i(v{port.lower()})) / (2 * pi * {FREQUENCY:g}) * 1e15")
            lines.append(f"echo \"figure {name} = $&{name}\"")
        lines.append("destroy all")
        lines.append(f"alter @v{driven.lower()}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def renamed_schematic(path, name):
    """The schematic's text with its subcircuit renamed, so it can sit beside the extracted one."""
    text = Path(path).read_text()
    pattern = re.compile(r"^(\.subckt\s+)cdac_array(\s)", re.MULTILINE | re.IGNORECASE)
    renamed, count = pattern.subn(rf"\g<1>{name}\g<2>", text)
    if count != 1:
        raise ValueError(f"{path}: expected one .subckt cdac_array, found {count}")
    return renamed


def capacitances(figures):
    """Nested dict driven -> port -> fF from the echoed figures; every pair must be present."""
    table = {}
    for driven in DRIVEN:
        row = {}
        for port in PORTS:
            if port == driven:
                continue
            name = f"c_{driven.lower()}_{port.lower()}"
            if name not in figures:
                raise ValueError(f"figure {name} is missing")
            value = figures[name]
            if not math.isfinite(value):
                raise ValueError(f"figure {name} is not finite")
            row[port] = value
        table[driven] = row
    return table


def couplings(extracted, schematic):
    """Wiring figures in fF from the extracted and schematic capacitance tables.

    The binary share of each MSB plate is its schematic capacitance to TOP times the
    average ratio of wiring to MIM capacitance over all MSB plates; LSB plates have no
    share. The worst plate is the one furthest from its share, either way.
    """
    wiring = {port: extracted["TOP"][port] - schematic["TOP"][port] for port in PLATES}
    model = sum(schematic["TOP"][port] for port in MSB_PLATES)
    if model <= 0:
        raise ValueError("the schematic shows no MSB capacitance to TOP")
    share = sum(wiring[port] for port in MSB_PLATES) / model
    excess = {port: wiring[port] - share * schematic["TOP"][port] for port in PLATES}
    worst = max(PLATES, key=lambda port: abs(excess[port]))

    def grounded(driven):
        return sum(extracted[driven][port] - schematic[driven][port] for port in GROUNDS)

    return {
        "top_ground_ff": grounded("TOP"),
        "ltop_ground_ff": grounded("LTOP"),
        "top_ltop_ff": extracted["TOP"]["LTOP"] - schematic["TOP"]["LTOP"],
        "plate_top_share_pct": 100 * share,
        "plate_top_excess_ff": abs(excess[worst]),
    }, worst, excess
