#!/usr/bin/env python3
"""Sampler tracking near Nyquist with its real load and a static DAC, at one corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import model, spectrum  # noqa: E402
from eiscap.bench import TRANSIENT_OPTIONS, BenchError, Corner, print_figures, run_deck  # noqa: E402

COMMON_MODE = 0.9
FULL_SCALE = 2.4

# 15 cycles in 32 samples at 1 MS/s, -1 dBFS
SAMPLES = 32
CYCLES = 15
PERIOD = 1e-6
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-1 / 20)
FREQUENCY = CYCLES / (SAMPLES * PERIOD)

# SAMPLE high for the frame's 250 ns of tracking, with 1 ns edges
SAMPLE_DELAY = 5e-9
EDGE = 1e-9
TRACK = 250e-9
WARM_UP = 2
READ_AFTER = 20e-9

# the DAC's MSB trial state, P side 1000000000 and N its complement
TRIAL_STATE = 0b1000000000
TRIM = 8


def sampling_edge(sample):
    return SAMPLE_DELAY + EDGE + TRACK + EDGE / 2 + (WARM_UP + sample) * PERIOD


def deck(corner):
    vdd = corner.vdd
    lines = ["eiscap sampler tracking", corner.includes("spice/cdac.spice"), TRANSIENT_OPTIONS]

    lines.append("* supplies and reference through their source impedances")
    lines += [f"Vdd vdd_source 0 {vdd}", "Rdd vdd_source vdd 1",
              f"Vref vref_source 0 {corner.vref}", "Rref vref_source vref 20"]

    lines.append("* differential sine through 100 ohm a side")
    half = AMPLITUDE / 2
    lines += [f"Vinp vinp_source 0 sin({COMMON_MODE} {half:.6f} {FREQUENCY:.6f} 0 0 0)", "Rinp vinp_source vinp 100",
              f"Vinn vinn_source 0 sin({COMMON_MODE} {-half:.6f} {FREQUENCY:.6f} 0 0 0)", "Rinn vinn_source vinn 100"]

    lines.append("* sample clock, latch held in reset, static code and trim")
    stop = sampling_edge(SAMPLES - 1) + READ_AFTER + 5e-9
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

    lines += [".control", "set num_threads=1", "set numdgt=10", "save topp topn vinp vinn sample",
              f"tran 1n {stop:.6e}", "let held = v(topp) - v(topn)"]
    for sample in range(SAMPLES):
        lines.append(f"meas tran held_{sample} find held at={sampling_edge(sample) + READ_AFTER:.6e}")
        lines.append(f"echo \"figure held_{sample} = $&held_{sample}\"")
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata tracking_waveform.txt v(topp) v(topn) v(vinp) v(vinn) v(sample)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = Corner()
    figures = run_deck(corner.folder.resolve() / "tracking", "tracking", deck(corner), timeout=3000)
    held = [figures[f"held_{sample}"] for sample in range(SAMPLES)]
    print_figures({"held_amplitude_v": spectrum.tone_amplitude(held, CYCLES),
                   "tracking_sndr_db": spectrum.sndr_db(held, CYCLES)})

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
