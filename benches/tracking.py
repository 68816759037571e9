#!/usr/bin/env python3
"""Sampler tracking near Nyquist with its real load and a static DAC, at one corner."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import model, spectrum  # noqa: E402
from eiscap import sampler as measure  # noqa: E402
from eiscap.bench import TRANSIENT_OPTIONS, BenchError, Corner, print_figures, run_decks  # noqa: E402
from eiscap.ngspice import read_table  # noqa: E402

COMMON_MODE = 0.9
FULL_SCALE = 2.4

# 15 cycles in 32 samples at 1 MS/s, -1 dBFS
SAMPLES = 32
CYCLES = 15
PERIOD = 1e-6
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-1 / 20)
FREQUENCY = CYCLES / (SAMPLES * PERIOD)

# SAMPLE high for the frame's 250 ns of tracking. Its edges are the 100 ps of the logic's
# output bridges, which drive the sampler in the macro, because the sampler's NMOS and
# PMOS phases part differently on a slower edge.
SAMPLE_DELAY = 5e-9
EDGE = 100e-12
INPUT_EDGE = 1e-9
TRACK = 250e-9
WARM_UP = 2
READ_AFTER = 20e-9

# ngspice would otherwise step at most the 1 ns print step. The edges are breakpoints of
# the sources, and with a 2 ns ceiling the 32 held values of the sine record at tt moved
# by at most 3 uV (SNDR 67.586 against 67.589 dB) at two thirds of the CPU time.
MAX_STEP = 2e-9

# the DAC's MSB trial state, P side 1000000000 and N its complement
TRIAL_STATE = 0b1000000000
TRIM = 8

# Full-scale steps between the extremes, each made in the middle of a hold, so that
# tracking starts with the top plates a full input swing away from the inputs
STEP_FRAMES = WARM_UP + 4
STEP_LOW = COMMON_MODE - FULL_SCALE / 4
STEP_HIGH = COMMON_MODE + FULL_SCALE / 4

SAMPLER_PORTS = {"VINP": "vinp", "VINN": "vinn", "TOPP": "topp", "TOPN": "topn", "SAMPLE": "sample",
                 "VREF": "vref", "VDD": "vdd", "VSS": "0"}


def sampling_edge(sample):
    return SAMPLE_DELAY + EDGE + TRACK + EDGE / 2 + (WARM_UP + sample) * PERIOD


def sampler_nodes(corner):
    """The sampler's devices in the simulated netlist and the deck's name for each of their nodes."""
    devices = measure.sampler_devices(corner.netlist.read_text())
    names = sorted({node for device in devices for node in device[1:5]})
    return devices, {node: SAMPLER_PORTS.get(node, f"xsampler.{node.lower()}") for node in names}


def step_inputs():
    """PWL points of both inputs: low and high in turn, each change in the middle of a hold."""
    level = STEP_LOW
    points_p = [(0.0, level)]
    for frame in range(WARM_UP, STEP_FRAMES):
        change = frame * PERIOD + SAMPLE_DELAY - (PERIOD - TRACK) / 2
        other = STEP_HIGH if level == STEP_LOW else STEP_LOW
        points_p += [(change, level), (change + INPUT_EDGE, other)]
        level = other
    points_n = [(time, 2 * COMMON_MODE - value) for time, value in points_p]
    return points_p, points_n


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def deck(corner, kind="sine"):
    vdd = corner.vdd
    lines = [f"eiscap sampler tracking, {kind}", corner.includes("spice/cdac.spice"), TRANSIENT_OPTIONS]

    lines.append("* supplies and reference through their source impedances")
    lines += [f"Vdd vdd_source 0 {vdd}", "Rdd vdd_source vdd 1",
              f"Vref vref_source 0 {corner.vref}", "Rref vref_source vref 20"]

    if kind == "sine":
        lines.append("* differential sine through 100 ohm a side")
        half = AMPLITUDE / 2
        lines += [f"Vinp vinp_source 0 sin({COMMON_MODE} {half:.6f} {FREQUENCY:.6f} 0 0 0)",
                  f"Vinn vinn_source 0 sin({COMMON_MODE} {-half:.6f} {FREQUENCY:.6f} 0 0 0)"]
        stop = sampling_edge(SAMPLES - 1) + READ_AFTER + 5e-9
    else:
        lines.append("* full-scale steps through 100 ohm a side")
        points_p, points_n = step_inputs()
        lines += [f"Vinp vinp_source 0 {pwl(points_p)}", f"Vinn vinn_source 0 {pwl(points_n)}"]
        stop = STEP_FRAMES * PERIOD
    lines += ["Rinp vinp_source vinp 100", "Rinn vinn_source vinn 100"]

    lines.append("* sample clock, latch held in reset, static code and trim")
    lines += [f"Vsample sample_source 0 pulse(0 {vdd} {SAMPLE_DELAY:.4g} {EDGE:.4g} {EDGE:.4g} {TRACK:.4g} {PERIOD:.4g})",
              "Rsample sample_source sample 50",
              "Vlatch latch_source 0 0", "Rlatch latch_source latch 1k"]
    code_pins = {"p": [], "n": []}
    for bit in range(9, -1, -1):
        for side, level in (("p", TRIAL_STATE >> bit & 1), ("n", 1 - (TRIAL_STATE >> bit & 1))):
            lines += [f"Vd{side}{bit} d{side}{bit}_source 0 {vdd * level}", f"Rd{side}{bit} d{side}{bit}_source d{side}{bit} 1k"]
            code_pins[side].append(f"d{side}{bit}")
    trim_pins = {"p": [], "n": []}
    for bit in range(3, -1, -1):
        for side in ("p", "n"):
            lines += [f"Vt{side}{bit} t{side}{bit}_source 0 {vdd * (TRIM >> bit & 1)}", f"Rt{side}{bit} t{side}{bit}_source t{side}{bit} 1k"]
            trim_pins[side].append(f"t{side}{bit}")

    lines.append("* sampler with both DAC sides, the preamplifier and the latch")
    lines += ["Xsampler vinp vinn topp topn sample vref vdd 0 sampler",
              "Xdacp topp vinp " + " ".join(code_pins["p"]) + " sample " + " ".join(trim_pins["p"]) + " 0 vref vdd 0 cdac",
              "Xdacn topn vinn " + " ".join(code_pins["n"]) + " sample " + " ".join(trim_pins["n"]) + " vref vref vdd 0 cdac",
              "Xpreamp topp topn prep pren sample vdd 0 preamp",
              "Xlatch prep pren latch comp vdd 0 latch"]

    _, nodes = sampler_nodes(corner)
    saved = sorted(name for name in nodes.values() if name != "0")
    lines += [".control", "set num_threads=1", "set numdgt=10", "save " + " ".join(saved),
              f"tran 1n {stop:.6e} 0 {MAX_STEP:.3g}"]
    if kind == "sine":
        lines.append("let held = v(topp) - v(topn)")
        for sample in range(SAMPLES):
            lines.append(f"meas tran held_{sample} find held at={sampling_edge(sample) + READ_AFTER:.6e}")
            lines.append(f"echo \"figure held_{sample} = $&held_{sample}\"")
    else:
        lines.append("echo \"figure finished = 1\"")
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {kind}_waveform.txt " + " ".join(f"v({name})" for name in saved), ".endc", ".end", ""]
    return "\n".join(lines)


def stress(corner, folder, kind):
    """Worst terminal and junction voltages of the sampler's devices over one whole record."""
    devices, nodes = sampler_nodes(corner)
    table = read_table((folder / f"{kind}_waveform.txt").read_text())
    time = table["time"]
    voltages = {node: numpy.zeros_like(time) if name == "0" else table[f"v({name})"] for node, name in nodes.items()}
    return measure.terminal_stress(time, voltages, devices)


def main():
    corner = Corner()
    folder = corner.folder.resolve()
    jobs = [(folder / kind, "tracking", deck(corner, kind)) for kind in ("sine", "step")]
    figures, _ = run_decks(jobs, workers=int(os.environ.get("EISCAP_WORKERS", "2")))
    held = [figures[f"held_{sample}"] for sample in range(SAMPLES)]
    results = {"held_amplitude_v": spectrum.tone_amplitude(held, CYCLES),
               "tracking_sndr_db": spectrum.sndr_db(held, CYCLES)}

    worst = None
    for kind in ("sine", "step"):
        found = stress(corner, folder / kind, kind)
        print(f"{kind}: worst {found['stress_v']:.3f} V, {found['device']} {found['pair']} at "
              f"{found['time'] * 1e9:.2f} ns; junction {found['junction_v']:.3f} V, {found['junction_device']} at "
              f"{found['junction_time'] * 1e9:.2f} ns")
        results[f"{kind}_stress_v"] = found["stress_v"]
        results[f"{kind}_junction_v"] = found["junction_v"]
        if worst is None or found["stress_v"] > worst:
            worst = found["stress_v"]
    results["overstress_v"] = measure.overstress_v(worst, corner.vdd)
    # every junction's smallest reverse bias over both records; negative is forward bias
    results["junction_reverse_v"] = -max(results["sine_junction_v"], results["step_junction_v"])
    print_figures(results)

    # the model's front end on the same sine and sampling instants
    front_end = model.tracking_agreement(corner, corner.folder.resolve() / "model", held, AMPLITUDE, FREQUENCY,
                                         sampling_edge(0), WARM_UP, PERIOD, TRIM)
    print_figures({"tracking_agreement_lsb": front_end.rms, "tracking_agreement_max_lsb": front_end.worst})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"tracking failed: {failure}", file=sys.stderr)
        sys.exit(1)
