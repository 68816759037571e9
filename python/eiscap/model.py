"""Runs of the real-number model in Icarus: the SAR logic driving eiscap_model."""

import math
import os
import subprocess
from pathlib import Path

import numpy

from .bench import CLOCK_PERIOD, FRAME_CYCLES, ROOT, BenchError
from .trim import TRIM_CODES

SOURCES = ("rtl/sar_logic.sv", "model/eiscap_model.sv", "model/model_converter.sv")
TOP = "model_converter"


def compile_model(folder, top=TOP, sources=SOURCES):
    """Compile the sources with top as the root into folder and return the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.vvp"
    command = [os.environ.get("IVERILOG", "iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog failed on {top}: {(result.stderr or result.stdout).strip()[:400]}")
    return output


def read_values(path, expected):
    """Residue and trial-state held value of every frame, as an array of two columns."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}: line {number} is not a residue and a held value: {line!r}")
        rows.append(row)
    if len(rows) != expected:
        raise BenchError(f"{path} holds {len(rows)} frames, not {expected}")
    return numpy.array(rows).reshape(expected, 2)


class Model:
    """The converter on the model with one parameter file and one noise seed."""

    def __init__(self, params, folder, seed=1, quiet=False):
        self.params = Path(params).resolve()
        self.folder = Path(folder).resolve()
        self.seed = int(seed)
        self.quiet = quiet
        self.program = compile_model(self.folder)
        self.runs = 0

    def run(self, jobs, expected, quiet=None, values=False):
        """Run job lines and return the codes, which must number exactly expected.

        With values, the frames' residues and trial-state held values come back as well.
        quiet, when given, overrides the model's own setting for this run.
        """
        self.runs += 1
        name = f"run_{self.runs}"
        jobs_path = self.folder / f"{name}.jobs"
        codes_path = self.folder / f"{name}.codes"
        values_path = self.folder / f"{name}.values"
        jobs_path.write_text("\n".join(jobs) + "\n")
        command = [os.environ.get("VVP", "vvp"), "-n", str(self.program), f"+params={self.params}",
                   f"+jobs={jobs_path}", f"+codes={codes_path}", f"+seed={self.seed + self.runs}"]
        if self.quiet if quiet is None else quiet:
            command.append("+quiet")
        if values:
            command.append(f"+values={values_path}")
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=self.folder, timeout=1800)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the model ran past 1800 s on {jobs_path}") from None
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "model error" in result.stdout or f"conversions = {expected}" not in result.stdout:
            raise BenchError(f"the model failed on {jobs_path}: {(result.stdout + result.stderr).strip()[-400:]}")
        codes = []
        for number, line in enumerate(codes_path.read_text().splitlines(), start=1):
            if not line.strip().isdigit() or not 0 <= int(line) <= 1023:
                raise BenchError(f"{codes_path}: line {number} is not a code: {line!r}")
            codes.append(int(line))
        if len(codes) != expected:
            raise BenchError(f"{codes_path} holds {len(codes)} codes, not {expected}")
        if values:
            return codes, read_values(values_path, expected)
        return codes

    def convert(self, trim_p, trim_n, inputs, quiet=None):
        """One conversion of each DC differential input at the given trim codes."""
        _check_trim(trim_p, trim_n)
        inputs = list(inputs)
        return self.run([f"dc {trim_p} {trim_n} {vin:.9f}" for vin in inputs], len(inputs), quiet)

    def convert_residues(self, trim_p, trim_n, inputs):
        """Codes and final residues (V) of silent conversions of DC inputs, as transistor transients give them.

        A transient starts from reset with its top plates already on the input, while a
        model frame starts from the previous frame's input, which a slow sampler does not
        forget in 250 ns. Each input is therefore converted twice and the second kept.
        """
        _check_trim(trim_p, trim_n)
        inputs = list(inputs)
        jobs = [f"dc {trim_p} {trim_n} {vin:.9f}" for vin in inputs for _ in range(2)]
        codes, values = self.run(jobs, len(jobs), quiet=True, values=True)
        return numpy.array(codes[1::2]), values[1::2, 0]

    def ramp(self, trim_p, trim_n, start, stop, count, quiet=None):
        """count conversions of DC inputs evenly spaced from start to stop, one a frame."""
        _check_trim(trim_p, trim_n)
        return self.run([f"ramp {trim_p} {trim_n} {start:.9f} {stop:.9f} {count}"], count, quiet)

    def sine(self, trim_p, trim_n, peak, frequency, count):
        """count conversions of a differential sine of the given peak, at 1 MS/s."""
        _check_trim(trim_p, trim_n)
        return self.run([f"sine {trim_p} {trim_n} {peak:.9f} {frequency:.9f} {count}"], count)

    def track(self, trim_p, trim_n, peak, frequency, count, first_hold):
        """Trial-state held values (V) of a silent sine record whose first hold falls at first_hold (s) of the sine.

        The frames follow each other at 1 MS/s, so hold k falls at first_hold + k us.
        """
        _check_trim(trim_p, trim_n)
        job = f"track {trim_p} {trim_n} {peak:.9f} {frequency:.9f} {count} {first_hold * 1e9:.6f}"
        _, values = self.run([job], count, quiet=True, values=True)
        return values[:, 1]


def _check_trim(trim_p, trim_n):
    for code in (trim_p, trim_n):
        if int(code) != code or not 0 <= code < TRIM_CODES:
            raise BenchError(f"trim code {code} is outside 0..{TRIM_CODES - 1}")


def build(corner, folder, quiet=False, dynamic=True):
    """Block simulations at the corner and sample, then the model on their parameters.

    dynamic=False builds the static model (blocks.STATIC_RON_OHM), for mismatch samples.
    """
    from . import blocks

    folder = Path(folder)
    parameters = blocks.parameters(corner, folder / "blocks", dynamic=dynamic)
    blocks.write_parameters(parameters, folder / "model.params")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return Model(folder / "model.params", folder / "model", seed=seed, quiet=quiet), parameters


FRAME_S = FRAME_CYCLES * CLOCK_PERIOD


def tracking_agreement(corner, folder, held, peak, frequency, first_hold, warm_up, period, trim):
    """rms difference in LSB between a transistor tracking record and the model's front end on the same sine.

    held are TOPP - TOPN read in the trial state after each of the record's holds, the
    first at first_hold (s) of the sine and one every frame after it; warm_up frames come
    before the first, as in the record. The model takes its on-resistance, top-plate
    capacitance and held transfer from block simulations at the corner, with the weights
    of one trim code and no comparator, which is all a static DAC needs. The LSB is the
    DAC's step of one code at that trim.
    """
    from . import blocks
    from .linearity import agreement

    if trim != blocks.HELD_TRIM:
        raise BenchError(f"the record's trim code {trim} is not the held deck's {blocks.HELD_TRIM}")
    if not math.isclose(period, FRAME_S, rel_tol=1e-9):
        raise BenchError(f"the record samples every {period * 1e9:g} ns, not once a frame ({FRAME_S * 1e9:g} ns)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    held = numpy.asarray(held, dtype=float)
    parameters = blocks.parameters(corner, folder / "blocks", trims=(trim,), with_comparator=False)
    blocks.write_parameters(parameters, folder / "model.params")
    front_end = Model(folder / "model.params", folder / "model", quiet=True)
    values = front_end.track(trim, trim, peak, frequency, warm_up + held.size, first_hold - warm_up * FRAME_S)
    lsb = blocks.volts_per_code(parameters["weights_p"][trim], parameters["weights_n"][trim], parameters["vref"])
    numpy.savetxt(folder / "held.csv", numpy.column_stack([held, values[warm_up:]]), delimiter=",",
                  header="transistors_v,model_v", comments="")
    return agreement(held, values[warm_up:], lsb)
