#!/usr/bin/env python3
"""Sampler held transfer, droop and top-plate margin through the whole macro, and the model on the same inputs, at one corner."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import converter, inl_endpoint, model, trim  # noqa: E402
from eiscap import sampler as measure  # noqa: E402
from eiscap.bench import BenchError, Corner, copy_logic, print_figures, run_decks  # noqa: E402
from eiscap.linearity import agreement, endpoint_line  # noqa: E402

FULL_SCALE = 2.4
CODES = 1024

# end points two LSB inside full scale, with ±0.90 V among the points
END_POINT = FULL_SCALE / 2 - 2 * FULL_SCALE / CODES
INPUTS = numpy.linspace(-END_POINT, END_POINT, 17)
WAVEFORMS = (0, len(INPUTS) // 2, len(INPUTS) - 1)

# reads before and after the first decision, once Cx has joined its bits
FIRST_READ = converter.edge(3) + 25e-9
SECOND_READ = converter.edge(4) + 25e-9

# cycle 14 holds the final code, so its slope is droop alone
DROOP_START = converter.edge(13) + 20e-9
DROOP_END = converter.edge(14) - 2e-9
HOLD = converter.edge(14) - converter.edge(3)

MARGIN_START = converter.edge(3) + 1e-9
MARGIN_END = converter.edge(14)


def measures(waveform):
    lines = []
    for name, time in (("first", FIRST_READ), ("second", SECOND_READ),
                       ("droop_start", DROOP_START), ("droop_end", DROOP_END)):
        lines += [f"meas tran {name}_p find v(xadc.topp) at={time:.6e}",
                  f"meas tran {name}_n find v(xadc.topn) at={time:.6e}",
                  f"let {name} = {name}_p - {name}_n"]
    lines.append(f"let slope = (droop_end - droop_start) / {DROOP_END - DROOP_START:.6e}")
    window = f"from={MARGIN_START:.6e} to={MARGIN_END:.6e}"
    for side in ("p", "n"):
        lines += [f"meas tran low_{side} min v(xadc.top{side}) {window}",
                  f"meas tran high_{side} max v(xadc.top{side}) {window}"]
    if waveform:
        lines += ["set wr_singlescale", "set wr_vecnames", "wrdata top_waveform.txt v(xadc.topp) v(xadc.topn)"]
    for name in ("first", "second", "slope", "low_p", "high_p", "low_n", "high_n"):
        lines.append(f"echo \"figure {name} = $&{name}\"")
    return lines


def main():
    corner = Corner()
    folder = corner.folder.resolve()

    ron = measure.on_resistance(corner, folder / "ron")
    weights_p = trim.side_weights(corner, "p", folder / "weights")
    weights_n = trim.side_weights(corner, "n", folder / "weights")
    (trim_p, trim_n), _ = trim.nominal_trim(weights_p, weights_n)

    jobs = []
    for index, vin in enumerate(INPUTS):
        run_folder = folder / f"conversion_{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        copy_logic(run_folder)
        deck = converter.conversion_deck(corner, vin, trim_p, trim_n, f"sampler input {vin:+.6f} V",
                                         measures=measures(index in WAVEFORMS))
        jobs.append((run_folder, "conversion", deck))
    runs = run_decks(jobs, workers=int(os.environ.get("EISCAP_WORKERS", "4")))

    decoded = [converter.decode(figures, corner.vdd) for figures in runs]
    codes = numpy.array([code for code, _ in decoded])
    residues = numpy.array([residue for _, residue in decoded])
    first = numpy.array([figures["first"] for figures in runs])
    second = numpy.array([figures["second"] for figures in runs])

    # The DAC's own weights take its bit errors out of the reading, so what is left
    # is the charge the sampler put on the top plates.
    step = measure.step_per_code(first, second)
    values = measure.fractional_codes(codes, residues, step)
    weighted = measure.weighted_codes(codes, weights_p[trim_p], weights_n[trim_n]) + values - codes
    gain, _ = endpoint_line(INPUTS, weighted)
    inl = inl_endpoint(INPUTS, weighted, 1.0)
    converter_inl = inl_endpoint(INPUTS, values, 1.0)
    held_inl = inl_endpoint(INPUTS, first, step)

    ends = (0, len(INPUTS) - 1)
    droop = max(measure.droop_lsb(runs[index]["slope"], HOLD, step) for index in ends)
    margin = min(min(runs[index]["low_p"], runs[index]["low_n"],
                     corner.vdd - runs[index]["high_p"], corner.vdd - runs[index]["high_n"]) for index in ends)

    # The model on the same inputs and trim, silent, read the same way. Where the two
    # end on neighbouring codes, the DAC's own weights keep that code's width out of the
    # difference.
    front_end, _ = model.build(corner, folder / "model", quiet=True)
    model_codes, model_residues = front_end.convert_residues(trim_p, trim_n, INPUTS)
    model_values = measure.fractional_codes(model_codes, model_residues, step)
    model_weighted = measure.weighted_codes(model_codes, weights_p[trim_p], weights_n[trim_n]) + model_values - model_codes
    sweep = agreement(weighted, model_weighted)

    line = gain * (INPUTS - INPUTS[0]) + weighted[0]
    figures = {"trim_p": trim_p, "trim_n": trim_n, "step_uv": step * 1e6,
               "gain_codes_per_v": gain, "held_inl_lsb": held_inl, "converter_inl_lsb": converter_inl}
    for index in range(len(INPUTS)):
        figures[f"point_{index}_lsb"] = weighted[index] - line[index]
    for index in range(len(INPUTS)):
        figures[f"model_point_{index}_lsb"] = sweep.differences[index]
    figures.update({"sampler_inl_lsb": inl, "droop_lsb": droop, "top_margin_v": margin,
                    "sampler_ron_max_ohm": float(numpy.max(ron[:, 1:])),
                    "model_inl_lsb": inl_endpoint(INPUTS, model_values, 1.0),
                    "model_sweep_lsb": sweep.worst, "model_sweep_input_v": float(INPUTS[sweep.worst_index])})
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"sampler failed: {failure}", file=sys.stderr)
        sys.exit(1)
