"""Sampler measurements: on-resistance, converted values read between codes, hold droop."""

import math
from pathlib import Path

import numpy

from .bench import BenchError, run_deck

COMMON_MODE = 0.9

# Differential DAC step of the first decision, from D = 512 to 768 or 256
FIRST_STEP_CODES = 256

# largest residue a conversion can leave, in code steps, comparator offset included
RESIDUE_LIMIT = 4

RON_SWEEP = (0.3, 1.5, 0.01)
RON_PROBE = 1e-3
RON_HEADER = "# input_v,ron_p_ohm,ron_n_ohm"


def on_resistance_deck(corner):
    """DC sweep of both gates held on, 1 mV across each, SAMPLE tied high through 1 kohm."""
    low, high, step = RON_SWEEP
    return "\n".join([
        "eiscap sampler on-resistance",
        corner.includes(),
        f"Vsupply vdd 0 {corner.vdd}",
        f"Vron ron_in 0 {COMMON_MODE}",
        "Rsample vdd ron_sample 1k",
        "Xron ron_in ron_in ron_topp ron_topn ron_sample ron_vref vdd 0 sampler",
        f"Vronref ron_vref 0 {corner.vref}",
        f"Vprobep ron_topp ron_in {RON_PROBE}",
        f"Vproben ron_topn ron_in {RON_PROBE}",
        ".control",
        "set num_threads=1",
        f"dc vron {low} {high} {step}",
        f"let ron_p = abs({RON_PROBE} / i(vprobep))",
        f"let ron_n = abs({RON_PROBE} / i(vproben))",
        "let ron_p_max = vecmax(ron_p)",
        "let ron_n_max = vecmax(ron_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ron.txt ron_p ron_n",
        "echo \"figure ron_p_max = $&ron_p_max\"",
        "echo \"figure ron_n_max = $&ron_n_max\"",
        ".endc",
        ".end",
        "",
    ])


def read_on_resistance(path):
    """Input voltage and on-resistance of both gates from the sweep's table."""
    low, high, step = RON_SWEEP
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or number == 1 and not _numeric(fields[0]):
            continue
        if len(fields) != 3 or not all(_numeric(field) for field in fields):
            raise BenchError(f"{path}: line {number} is not three numbers: {line!r}")
        rows.append([float(field) for field in fields])
    table = numpy.array(rows)
    expected = numpy.arange(low, high + step / 2, step)
    if table.shape[0] != expected.size or not numpy.allclose(table[:, 0], expected, atol=1e-9):
        raise BenchError(f"{path}: the sweep does not cover {low} to {high} V in steps of {step} V")
    if not numpy.all(numpy.isfinite(table[:, 1:])) or not numpy.all(table[:, 1:] > 0):
        raise BenchError(f"{path}: an on-resistance is not a positive number")
    return table


def write_on_resistance(table, path):
    """Table of on-resistance against input voltage, one row per input, for the model."""
    lines = [RON_HEADER]
    lines += [f"{vin:.4f},{ron_p:.2f},{ron_n:.2f}" for vin, ron_p, ron_n in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_ron_table(path):
    """The on-resistance table written by the sampler bench, as rows of (input, P side, N side)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != RON_HEADER:
        raise BenchError(f"{path}: the first line is not {RON_HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3 or not all(_numeric(field) for field in fields):
            raise BenchError(f"{path}: line {number} is not three numbers: {line!r}")
        rows.append([float(field) for field in fields])
    table = numpy.array(rows)
    if table.shape[0] < 2 or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: the inputs do not rise from row to row")
    if not numpy.all(table[:, 1:] > 0):
        raise BenchError(f"{path}: an on-resistance is not a positive number")
    return table


def on_resistance(corner, folder):
    """Sweep both gates at the corner and write ron.csv in the folder. Returns the table."""
    folder = Path(folder)
    run_deck(folder, "sampler_ron", on_resistance_deck(corner), timeout=600)
    table = read_on_resistance(folder / "ron.txt")
    write_on_resistance(table, folder / "ron.csv")
    return table


def _numeric(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def step_per_code(first_reads, second_reads):
    """Differential TOP step of one code from the first decision of each conversion.

    The first read comes before the first decision (D = 512) and the second after it
    (D = 768 or 256), so each conversion moves by 256 codes. We take the median of
    the conversions' magnitudes.
    """
    first = numpy.asarray(first_reads, dtype=float)
    second = numpy.asarray(second_reads, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size == 0:
        raise ValueError("the two reads need one value each per conversion")
    if not numpy.all(numpy.isfinite(first)) or not numpy.all(numpy.isfinite(second)):
        raise ValueError("a read is not a finite number")
    steps = numpy.abs(second - first) / FIRST_STEP_CODES
    step = float(numpy.median(steps))
    if not step > 0:
        raise ValueError("the first decision did not move the top plates")
    spread = float(numpy.max(numpy.abs(steps - step)) / step)
    if spread > 0.05:
        raise ValueError(f"first-decision steps differ by {spread:.1%} between conversions")
    return step


def fractional_codes(codes, residues, step):
    """Each conversion read between codes: DOUT plus the final residue in code steps.

    The residue is TOPP - TOPN after the last decision. A larger input leaves a larger
    residue at the same code, and one more output code takes one step off it. The
    comparator's offset moves every residue by the same amount, so we allow a few steps.
    """
    step = float(step)
    if not math.isfinite(step) or step <= 0:
        raise ValueError(f"step must be a positive number, got {step}")
    codes = numpy.asarray(codes, dtype=float)
    residues = numpy.asarray(residues, dtype=float)
    if codes.shape != residues.shape or codes.ndim != 1:
        raise ValueError("codes and residues need one value each per conversion")
    if not numpy.all(numpy.isfinite(residues)):
        raise ValueError("a residue is not a finite number")
    if numpy.any(numpy.abs(residues) > RESIDUE_LIMIT * step):
        worst = float(numpy.max(numpy.abs(residues)) / step)
        raise ValueError(f"a residue of {worst:.2f} steps is more than a conversion can leave")
    return codes + residues / step


def weighted_codes(codes, weights_p, weights_n):
    """Output codes read through the DAC's own step weights, in units of its MSB array's LSB.

    Each code bit counts with the summed weight of both sides' bit (DOUT bit b sets
    DP bit b low and DN bit b high), scaled so that bit 8 is worth 256. An ideal DAC
    gives back the codes, and a bit that is heavy moves every code that holds it.
    """
    weights_p = numpy.asarray(weights_p, dtype=float)
    weights_n = numpy.asarray(weights_n, dtype=float)
    if weights_p.shape != (10,) or weights_n.shape != (10,):
        raise ValueError("each side needs ten positive step weights")
    weights = weights_p + weights_n
    if not numpy.all(numpy.isfinite(weights)) or not numpy.all(weights > 0):
        raise ValueError("each side needs ten positive step weights")
    codes = numpy.asarray(codes)
    if codes.ndim != 1 or numpy.any(codes < 0) or numpy.any(codes > 1023) or numpy.any(codes != numpy.round(codes)):
        raise ValueError("codes must be whole numbers from 0 to 1023")
    scale = 256 / weights[8]
    bits = (codes.astype(int)[:, None] >> numpy.arange(10)) & 1
    return bits @ (weights * scale)


def droop_lsb(slope, hold, step):
    """Drift of the held difference over the hold, in code steps, from its slope in V/s."""
    if not (math.isfinite(slope) and math.isfinite(hold) and hold > 0 and math.isfinite(step) and step > 0):
        raise ValueError(f"droop needs a finite slope, hold and step (got {slope}, {hold}, {step})")
    return abs(slope) * hold / step
