"""Sampler measurements: on-resistance, converted values read between codes, hold droop, device voltages."""

import math
import re
from pathlib import Path

import numpy

from .bench import TRANSIENT_OPTIONS, BenchError, run_deck

COMMON_MODE = 0.9

# Differential DAC step of the first decision, from D = 512 to 768 or 256
FIRST_STEP_CODES = 256

# largest residue a conversion can leave, in code steps, comparator offset included
RESIDUE_LIMIT = 4

RON_SWEEP = (0.3, 1.5, 0.05)
RON_PROBE = 1e-3
RON_HEADER = "# input_v,ron_p_ohm,ron_n_ohm"

# Each input is held for RON_HOLD with SAMPLE low, so the bootstrap capacitors recharge,
# then tracked for RON_TRACK, and the current is read just before SAMPLE falls again.
# The first input gets RON_WARM_UP more frames ahead of it, because the bootstrap
# capacitors start empty.
RON_WARM_UP = 3
RON_HOLD = 200e-9
RON_TRACK = 250e-9
RON_EDGE = 1e-9
RON_READ_BEFORE = 5e-9


def ron_inputs():
    low, high, step = RON_SWEEP
    return numpy.round(numpy.arange(low, high + step / 2, step), 9)


def ron_read_times():
    period = RON_HOLD + RON_TRACK
    return [(index + RON_WARM_UP) * period + RON_HOLD + RON_TRACK - RON_READ_BEFORE
            for index in range(ron_inputs().size)]


def on_resistance_deck(corner):
    """Both sides tracking each input in turn after a hold, 1 mV across each, in one transient.

    A .dc analysis cannot be used: the bootstrap capacitors are open there, so a boosted
    gate would float wherever leakage puts it.
    """
    inputs = ron_inputs()
    period = RON_HOLD + RON_TRACK
    points = [(0.0, inputs[0])]
    for index, vin in enumerate(inputs):
        start = (index + RON_WARM_UP) * period
        points += [(start + RON_EDGE, vin), (start + period, vin)]
    pwl = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    stop = (inputs.size + RON_WARM_UP) * period
    lines = [
        "eiscap sampler on-resistance",
        corner.includes(),
        TRANSIENT_OPTIONS,
        "Xron ron_in ron_in ron_topp ron_topn ron_sample ron_vref ron_vdd 0 sampler",
        f"Vsupply ron_vdd 0 {corner.vdd}",
        f"Vronref ron_vref 0 {corner.vref}",
        f"Vron ron_in 0 pwl({pwl})",
        f"Vsample ron_sample 0 pulse(0 {corner.vdd} {RON_HOLD:.6e} {RON_EDGE:.4g} {RON_EDGE:.4g} "
        f"{RON_TRACK - RON_EDGE:.6e} {period:.6e})",
        f"Vprobep ron_topp ron_in {RON_PROBE}",
        f"Vproben ron_topn ron_in {RON_PROBE}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save i(vprobep) i(vproben)",
        f"tran 1n {stop:.6e}",
    ]
    for index, time in enumerate(ron_read_times()):
        for side in ("p", "n"):
            lines += [f"meas tran i{side}_{index} find i(vprobe{side}) at={time:.6e}",
                      f"echo \"figure i{side}_{index} = $&i{side}_{index}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ron_table(figures):
    """Input and on-resistance of both sides from the probe currents the deck printed."""
    rows = []
    for index, vin in enumerate(ron_inputs()):
        row = [float(vin)]
        for side in ("p", "n"):
            name = f"i{side}_{index}"
            if name not in figures:
                raise BenchError(f"the on-resistance run printed no {name}")
            current = abs(figures[name])
            if not math.isfinite(current) or current <= 0:
                raise BenchError(f"{name} = {figures[name]}: no current through the {side.upper()} side")
            row.append(RON_PROBE / current)
        rows.append(row)
    return numpy.array(rows)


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
    """On-resistance of both sides at the corner from a transient, also written as ron.csv in the folder."""
    folder = Path(folder)
    figures = run_deck(folder, "sampler_ron", on_resistance_deck(corner), timeout=900, shared=True)
    table = ron_table(figures)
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


_MOSFET = re.compile(r"^sky130_fd_pr__([np])fet_01v8\w*$")
_CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_m3_\d$")


def sampler_devices(text, subckt="sampler"):
    """MOSFETs of a subcircuit as (name, drain, gate, source, body, polarity) from its netlist text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    inside = False
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subckt
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or keyword.startswith("*") or keyword.startswith("c"):
            continue
        if not keyword.startswith("x"):
            raise ValueError(f"{fields[0]}: only subcircuit instances are expected in {subckt}")
        if len(fields) > 5 and _MOSFET.match(fields[5]):
            polarity = _MOSFET.match(fields[5]).group(1)
            devices.append((fields[0], fields[1], fields[2], fields[3], fields[4], polarity))
        elif len(fields) > 3 and _CAPACITOR.match(fields[3]):
            continue
        else:
            raise ValueError(f"{fields[0]}: neither a MOSFET nor a MIM capacitor of the kit")
    if not devices:
        raise ValueError(f"no MOSFET found in subcircuit {subckt}")
    return devices


def terminal_stress(time, voltages, devices):
    """Worst terminal voltage and worst junction bias of the devices over a transient.

    The terminal voltage is the largest magnitude of gate to source, gate to drain and
    drain to source at any time, and of gate to body while the device has no channel
    (an NMOS gate below both source and drain, a PMOS gate above both). The junction
    figure is the largest forward bias of a source or drain junction, negative when every
    junction stays reversed. voltages maps each node name of the devices to its trace.
    """
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not numpy.all(numpy.isfinite(time)):
        raise ValueError("stress needs a time axis of at least two finite points")
    traces = {}
    for name, trace in voltages.items():
        trace = numpy.asarray(trace, dtype=float)
        if trace.shape != time.shape or not numpy.all(numpy.isfinite(trace)):
            raise ValueError(f"node {name}: the trace is not finite or not as long as the time axis")
        traces[name] = trace
    worst = {"stress_v": -numpy.inf}
    junction = {"junction_v": -numpy.inf}
    for name, drain, gate, source, body, polarity in devices:
        missing = [node for node in (drain, gate, source, body) if node not in traces]
        if missing:
            raise ValueError(f"{name}: no trace for {', '.join(missing)}")
        vd, vg, vs, vb = traces[drain], traces[gate], traces[source], traces[body]
        if polarity == "n":
            off = vg < numpy.minimum(vs, vd)
            forward = numpy.maximum(vb - vs, vb - vd)
        else:
            off = vg > numpy.maximum(vs, vd)
            forward = numpy.maximum(vs - vb, vd - vb)
        pairs = {"gate-source": numpy.abs(vg - vs), "gate-drain": numpy.abs(vg - vd),
                 "drain-source": numpy.abs(vd - vs), "gate-body": numpy.where(off, numpy.abs(vg - vb), 0.0)}
        for pair, values in pairs.items():
            index = int(numpy.argmax(values))
            if values[index] > worst["stress_v"]:
                worst = {"stress_v": float(values[index]), "device": name, "pair": pair, "time": float(time[index])}
        index = int(numpy.argmax(forward))
        if forward[index] > junction["junction_v"]:
            junction = {"junction_v": float(forward[index]), "junction_device": name,
                        "junction_time": float(time[index])}
    if not devices:
        raise ValueError("stress needs at least one device")
    return {**worst, **junction}


def overstress_v(stress, vdd):
    """Excess of the worst terminal voltage over the supply, zero when inside it."""
    if not (math.isfinite(stress) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"overstress needs a finite stress and supply (got {stress}, {vdd})")
    return max(0.0, stress - vdd)
