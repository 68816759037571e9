#!/usr/bin/env python3
"""Datasheet plots from the records a model bench run leaves: INL and DNL, spectrum, trim search."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import linearity, spectrum, trim  # noqa: E402

SINE_CYCLES = 1021


def footer(figure, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")


def linearity_plot(run, source, output):
    table = numpy.loadtxt(run / "transitions.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.shape != (linearity.CODE_MAX, 3) or not numpy.array_equal(table[:, 0], numpy.arange(1, 1024)):
        raise ValueError(f"{run / 'transitions.csv'} does not hold transitions 1 to 1023")
    low = numpy.concatenate(([numpy.nan], table[:, 1] - table[:, 2] / 2))
    high = numpy.concatenate(([numpy.nan], table[:, 1] + table[:, 2] / 2))
    result = linearity.transition_linearity(linearity.Transitions(low, high))
    codes = numpy.arange(len(result.dnl))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    top.plot(codes, result.dnl, lw=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"After trim, noise off: DNL {result.worst_dnl:.2f} LSB, INL {result.worst_inl:.2f} LSB "
                  f"(end-point, each within {result.estimate_error_lsb:.3f} LSB)", fontsize=9)
    bottom.plot(codes, result.inl, lw=0.8, color="C1")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("output code")
    for axis, limit in ((top, 0.6), (bottom, 1.0)):
        axis.axhline(limit, color="0.6", lw=0.6, ls="--")
        axis.axhline(-limit, color="0.6", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
    bottom.set_xlim(0, 1023)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=110)


def spectrum_plot(run, source, output):
    record = numpy.loadtxt(run / "sine.csv", skiprows=1)
    powers = spectrum.bin_powers(record)
    sndr = spectrum.sndr_db(record, SINE_CYCLES)
    full_scale = 512.0 ** 2 / 2
    frequency = numpy.arange(powers.size) / record.size * 1e3
    level = 10 * numpy.log10(numpy.maximum(powers, 1e-12) / full_scale)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequency[1:], level[1:], lw=0.6)
    axis.set_xlabel("frequency (kHz), 1 MS/s")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"{record.size} samples, -1 dBFS at {SINE_CYCLES / record.size * 1e3:.1f} kHz: SNDR {sndr:.1f} dB")
    axis.set_xlim(0, 500)
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=110)


def trim_plot(run, source, output):
    readings = trim.trim_readings(trim.read_records(run / "trim_records.csv"))
    figure, axis = plt.subplots(figsize=(7, 3.6))
    settings = sorted(readings)
    for trim_p, trim_n in settings:
        reading = readings[(trim_p, trim_n)]
        marker = "o" if trim_p == trim_n else "s"
        axis.plot((trim_p + trim_n) / 2, reading.error, marker, color="C0" if trim_p == trim_n else "C2", ms=4)
    chosen = trim.trim_from_records(trim.read_records(run / "trim_records.csv"))
    axis.plot((chosen.trim_p + chosen.trim_n) / 2, chosen.error, "*", color="C3", ms=12,
              label=f"chosen TRIMP = {chosen.trim_p}, TRIMN = {chosen.trim_n}: {chosen.error:+.2f} LSB")
    axis.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    axis.set_xlabel("mean trim code (TRIMP + TRIMN) / 2; circles equal codes, squares unequal")
    axis.set_ylabel("segment error (LSB)")
    axis.set_title("Trim search: width of code 512 less 1 LSB at each setting")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench run folder, such as build/signoff/eiscap/spec/model/tt")
    parser.add_argument("--source", required=True, help="what made the records, printed under each plot")
    parser.add_argument("--output", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--tag", default="", help="suffix of the file names, such as a corner")
    arguments = parser.parse_args()
    for name in ("transitions.csv", "sine.csv", "trim_records.csv"):
        if not (arguments.run / name).is_file():
            parser.error(f"{arguments.run / name} is missing")
    arguments.output.mkdir(parents=True, exist_ok=True)
    suffix = f"_{arguments.tag}" if arguments.tag else ""
    linearity_plot(arguments.run, arguments.source, arguments.output / f"linearity{suffix}.png")
    spectrum_plot(arguments.run, arguments.source, arguments.output / f"spectrum{suffix}.png")
    trim_plot(arguments.run, arguments.source, arguments.output / f"trim{suffix}.png")


if __name__ == "__main__":
    main()
