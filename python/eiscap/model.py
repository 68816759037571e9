"""Runs of the real-number model in Icarus: the SAR logic driving eiscap_model."""

import os
import subprocess
from pathlib import Path

from .bench import ROOT, BenchError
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


class Model:
    """The converter on the model with one parameter file and one noise seed."""

    def __init__(self, params, folder, seed=1, quiet=False):
        self.params = Path(params).resolve()
        self.folder = Path(folder).resolve()
        self.seed = int(seed)
        self.quiet = quiet
        self.program = compile_model(self.folder)
        self.runs = 0

    def run(self, jobs, expected):
        """Run job lines and return the codes, which must number exactly expected."""
        self.runs += 1
        name = f"run_{self.runs}"
        jobs_path = self.folder / f"{name}.jobs"
        codes_path = self.folder / f"{name}.codes"
        jobs_path.write_text("\n".join(jobs) + "\n")
        command = [os.environ.get("VVP", "vvp"), "-n", str(self.program), f"+params={self.params}",
                   f"+jobs={jobs_path}", f"+codes={codes_path}", f"+seed={self.seed + self.runs}"]
        if self.quiet:
            command.append("+quiet")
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
        return codes

    def convert(self, trim_p, trim_n, inputs):
        """One conversion of each DC differential input at the given trim codes."""
        _check_trim(trim_p, trim_n)
        inputs = list(inputs)
        return self.run([f"dc {trim_p} {trim_n} {vin:.9f}" for vin in inputs], len(inputs))

    def ramp(self, trim_p, trim_n, start, stop, count):
        """count conversions of DC inputs evenly spaced from start to stop, one a frame."""
        _check_trim(trim_p, trim_n)
        return self.run([f"ramp {trim_p} {trim_n} {start:.9f} {stop:.9f} {count}"], count)

    def sine(self, trim_p, trim_n, peak, frequency, count):
        """count conversions of a differential sine of the given peak, at 1 MS/s."""
        _check_trim(trim_p, trim_n)
        return self.run([f"sine {trim_p} {trim_n} {peak:.9f} {frequency:.9f} {count}"], count)


def _check_trim(trim_p, trim_n):
    for code in (trim_p, trim_n):
        if int(code) != code or not 0 <= code < TRIM_CODES:
            raise BenchError(f"trim code {code} is outside 0..{TRIM_CODES - 1}")


def build(corner, folder, quiet=False):
    """Block simulations at the corner and sample, then the model on their parameters."""
    from . import blocks

    folder = Path(folder)
    parameters = blocks.parameters(corner, folder / "blocks")
    blocks.write_parameters(parameters, folder / "model.params")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return Model(folder / "model.params", folder / "model", seed=seed, quiet=quiet), parameters
