#!/usr/bin/env python3
"""Sampler transfer linearity inside the macro, and the switch on-resistance, at one corner."""

import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from eiscap import converter, endpoint_line, inl_endpoint, read_table  # noqa: E402
from eiscap.bench import SPICEINIT, BenchError, Corner, copy_logic, run_decks  # noqa: E402

FULL_SCALE = 2.4
CODES = 1024
COMMON_MODE = 0.9
INPUTS = numpy.linspace(-1.2, 1.2, 17)

# after Cx has joined its bits and before LATCH first rises
HELD_READ = converter.edge(3) + 25e-9

RON_SWEEP = (0.3, 1.5, 0.01)
RON_PROBE = 1e-3

SIMULATOR_FAILURE = re.compile(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted|singular matrix|no such vector")


def fail(message):
    print(f"sampler_inl: {message}", file=sys.stderr)
    sys.exit(1)


def ron_deck(header, netlist):
    low, high, step = RON_SWEEP
    return f"""* Eiscap sampler on-resistance
.include {header}
.include {netlist}

* both sides held on with 1 mV across each switch
VSUPPLY VDD 0 {{vdd}}
VRON ron_in 0 {COMMON_MODE}
RRONSAMPLE VDD ron_sample 1k
XRON ron_in ron_in ron_topp ron_topn ron_sample VDD 0 sampler
VPROBEP ron_topp ron_in {RON_PROBE}
VPROBEN ron_topn ron_in {RON_PROBE}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vron {low} {high} {step}
wrdata ron.txt i(vprobep) i(vproben)
quit
.endc

.end
"""


def held_deck(corner, vin):
    """One frame up to just before the first decision, reading the held top plates.

    The read comes after Cx has joined its bits, so the top plates carry the whole
    sampled charge with the CDAC, Cx and preamp loads of the real macro.
    """
    measures = [f"meas tran topp_sampled find v(xadc.topp) at={HELD_READ:.6e}",
                f"meas tran topn_sampled find v(xadc.topn) at={HELD_READ:.6e}",
                "let held = topp_sampled - topn_sampled",
                'echo "figure held = $&held"']
    return converter.conversion_deck(corner, vin, 8, 8, f"held input {vin:+.4f} V", measures=measures,
                                     stop=HELD_READ + 5e-9)


def run(folder, deck):
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1200
    )
    log = result.stdout + result.stderr
    (folder / "sampler_inl.log").write_text(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {folder / 'sampler_inl.log'}")
    problem = SIMULATOR_FAILURE.search(log)
    if problem:
        fail(f"ngspice reported '{problem.group(0).strip()}', see {folder / 'sampler_inl.log'}")


def read(folder, name):
    path = folder / name
    if not path.exists():
        fail(f"ngspice wrote no {name}")
    try:
        return read_table(path.read_text())
    except ValueError as error:
        fail(f"{name}: {error}")


def on_resistance(table):
    low, high, step = RON_SWEEP
    sweep = table.get("v-sweep")
    expected = numpy.arange(low, high + step / 2, step)
    if sweep is None or sweep.size != expected.size or not numpy.allclose(sweep, expected, atol=1e-9):
        fail("the on-resistance sweep did not cover 0.3 to 1.5 V")
    currents = numpy.abs(numpy.concatenate([table["i(vprobep)"], table["i(vproben)"]]))
    if not numpy.all(currents > 0):
        fail("a switch carried no current in the on-resistance sweep")
    return float(numpy.max(RON_PROBE / currents))


def main():
    try:
        corner = Corner()
    except BenchError as error:
        fail(str(error))
    header, netlist, folder = corner.header.resolve(), corner.netlist.resolve(), corner.folder.resolve()
    for path in (header, netlist):
        if not path.exists():
            fail(f"{path} does not exist")

    (folder / ".spiceinit").write_text(SPICEINIT)

    deck = folder / "sampler_ron.sp"
    deck.write_text(ron_deck(header, netlist))
    run(folder, deck)
    ron = on_resistance(read(folder, "ron.txt"))

    jobs = []
    for index, vin in enumerate(INPUTS):
        run_folder = folder / f"held_{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        copy_logic(run_folder)
        jobs.append((run_folder, "held", held_deck(corner, vin)))
    try:
        held = numpy.array([figures["held"] for figures in run_decks(jobs)])
    except BenchError as error:
        fail(str(error))
    try:
        gain, _ = endpoint_line(INPUTS, held)
        inl = inl_endpoint(INPUTS, held, FULL_SCALE / CODES * gain)
    except ValueError as error:
        fail(f"held transfer: {error}")

    print(f"sampler_inl_lsb = {inl:.4f}")
    print(f"sampler_gain = {gain:.5f}")
    print(f"sampler_ron_max_ohm = {ron:.1f}")


if __name__ == "__main__":
    main()
