#!/usr/bin/env python3
"""Sampler transfer linearity and on-resistance at one corner, with the CDAC and preamp as load."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from eiscap import endpoint_line, inl_endpoint, read_table  # noqa: E402

FULL_SCALE = 2.4
CODES = 1024
COMMON_MODE = 0.9
INPUTS = numpy.linspace(-1.2, 1.2, 17)

# one sample a period: track, hold, read, then step the input for the next one
START = 20e-9
TRACK = 250e-9
PERIOD = 300e-9
READ_DELAY = 20e-9
INPUT_LEAD = 20e-9
EDGE = 100e-12
INPUT_EDGE = 1e-9

RON_SWEEP = (0.3, 1.5, 0.01)
RON_PROBE = 1e-3

SIMULATOR_FAILURE = re.compile(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted|singular matrix|no such vector")


def fail(message):
    print(f"sampler_inl: {message}", file=sys.stderr)
    sys.exit(1)


def input_waveform(sign):
    # each side steps while the previous sample is held and already read
    points = [(0.0, COMMON_MODE + sign * INPUTS[0] / 2)]
    for index in range(1, len(INPUTS)):
        change = START + index * PERIOD - INPUT_LEAD
        points.append((change, COMMON_MODE + sign * INPUTS[index - 1] / 2))
        points.append((change + INPUT_EDGE, COMMON_MODE + sign * INPUTS[index] / 2))
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def write_deck(folder, header, netlist):
    stop = START + len(INPUTS) * PERIOD
    low, high, step = RON_SWEEP
    deck = f"""* Eiscap sampler transfer and on-resistance
.include {header}
.include {netlist}
.options reltol=1e-4

* supply
VSUPPLY supply 0 {{vdd}}
RSUPPLY supply VDD 1

* stepped differential input from 100 ohm a side
VINPS inp 0 PWL({input_waveform(+1)})
RINP inp VINP 100
VINNS inn 0 PWL({input_waveform(-1)})
RINN inn VINN 100

* sample clock from the logic, 0 to vdd through 50 ohm
VSAMPLES sample 0 PULSE(0 {{vdd}} {START:.6e} {EDGE:.3e} {EDGE:.3e} {TRACK - EDGE:.6e} {PERIOD:.6e})
RSAMPLE sample SAMPLE 50

XDUT VINP VINN TOPP TOPN SAMPLE VDD 0 sampler

* CDAC side as one MIM plus the estimated TOP wire
XCDACP TOPP 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCDACN TOPN 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
CWIREP TOPP 0 10f
CWIREN TOPN 0 10f

XPREAMP TOPP TOPN PREP PREN VDD 0 preamp

* on-resistance, both sides held on with 1 mV across the switch
VRON ron_in 0 {COMMON_MODE}
RRONSAMPLE VDD ron_sample 1k
XRON ron_in ron_in ron_topp ron_topn ron_sample VDD 0 sampler
VPROBEP ron_topp ron_in {RON_PROBE}
VPROBEN ron_topn ron_in {RON_PROBE}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vprobep) i(vproben) v(topp) v(topn)
dc vron {low} {high} {step}
wrdata ron.txt i(vprobep) i(vproben)
tran 50p {stop:.6e}
wrdata held.txt v(topp) v(topn)
quit
.endc

.end
"""
    path = folder / "sampler_inl.sp"
    path.write_text(deck)
    return path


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


def held_voltages(table):
    time = table.get("time")
    if time is None:
        fail("held.txt has no time column")
    reads = START + numpy.arange(len(INPUTS)) * PERIOD + TRACK + READ_DELAY
    if time[-1] < reads[-1]:
        fail(f"the transient stopped at {time[-1]:.3e} s, before the last read")
    differential = table["v(topp)"] - table["v(topn)"]
    return numpy.interp(reads, time, differential)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        fail(f"{missing} is not set, run this through signoff")
    for path in (header, netlist):
        if not path.exists():
            fail(f"{path} does not exist")

    # ngspice needs the kit's compatibility mode in the run folder
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    deck = write_deck(folder, header, netlist)
    run(folder, deck)

    ron = on_resistance(read(folder, "ron.txt"))
    held = held_voltages(read(folder, "held.txt"))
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
