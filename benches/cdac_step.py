#!/usr/bin/env python3
"""Bottom-plate edges, top-plate excursions and DAC settling with bench-driven trial codes at one corner."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap import read_table  # noqa: E402
from eiscap.bench import CLOCK_PERIOD, TRANSIENT_OPTIONS, BenchError, Corner, print_figures, run_deck  # noqa: E402
from eiscap.waveforms import excursion, rail_margin, settling_error  # noqa: E402

COMMON_MODE = 0.9
END_POINT = 1.1953
TRIAL_STATE = 512
EDGE = 100e-12
LOGIC_DELAY = 0.2e-9
FRAME = 16 * CLOCK_PERIOD

# Frames: drop every bit at the top end point, keep every bit at the bottom one,
# then one MSB step at mid-scale held long enough to read its settled level.
SETTLE_HOLD = 300e-9
SETTLE_READ = 25e-9
LATCH_READ = 30e-9
EXCURSION_LENGTH = 25e-9


def trial_codes(keep):
    """Trial code after each of the ten decisions when every bit is kept or every bit dropped."""
    code, codes = TRIAL_STATE, []
    for bit in range(9, -1, -1):
        if not keep:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
        codes.append(code)
    return codes


PLATES = [f"b{bit}" for bit in range(9, -1, -1)] + ["x9", "x8"]


def crossing(time, values, start, level, rising):
    """First time after start at which a trace crosses level in the given direction."""
    after = time >= start
    above = values[after] > level
    moved = numpy.flatnonzero(above if rising else ~above)
    if not moved.size:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {start * 1e9:.1f} ns")
    index = numpy.flatnonzero(after)[0] + moved[0]
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def plate_edges(table, corner, frame):
    """Half-swing delays of the plates that fall and rise at each decision of a frame with every bit dropped.

    On P the dropped bit falls and the next trial bit rises, N does the opposite. Cx follows
    its bit, so x9 and x8 are read with b9 and b8. Returns (rise delays, fall delays, skews) in s.
    """
    start, _, codes = frame
    time = table["time"]
    half = corner.vref / 2
    rises, falls, skews = {}, {}, []
    for index, (instant, _) in enumerate(codes[:9]):
        edge = instant + LOGIC_DELAY
        dropped, tried = 9 - index, 8 - index
        for side in "pn":
            falling = [f"b{dropped}"] + (["x9"] if dropped == 9 else ["x8"] if dropped == 8 else [])
            rising = [f"b{tried}"] + (["x8"] if tried == 8 else [])
            if side == "n":
                falling, rising = rising, falling
            seen_rise = {name: crossing(time, table[f"v(xdac{side}.{name})"], edge, half, True) - edge for name in rising}
            seen_fall = {name: crossing(time, table[f"v(xdac{side}.{name})"], edge, half, False) - edge for name in falling}
            for name, delay in seen_rise.items():
                rises[f"{side}.{name}"] = delay
            for name, delay in seen_fall.items():
                falls[f"{side}.{name}"] = delay
            skews.append(max(abs(up - down) for up in seen_rise.values() for down in seen_fall.values()))
    return rises, falls, skews


def decision_time(frame_start, index):
    """Clock edge that ends decision cycle 4 + index, where the logic moves D."""
    return frame_start + (5 + index) * CLOCK_PERIOD


def schedule():
    """(start, input, [(time, code)]) for each frame, and the end of the run."""
    frames = []
    for number, (vin, keep) in enumerate(((END_POINT, False), (-END_POINT, True))):
        start = number * FRAME
        codes = [(decision_time(start, index), code) for index, code in enumerate(trial_codes(keep))]
        codes.append((start + 15 * CLOCK_PERIOD, TRIAL_STATE))
        frames.append((start, vin, codes))
    start = 2 * FRAME
    frames.append((start, 0.0, [(decision_time(start, 0), 256)]))
    return frames, decision_time(start, 0) + SETTLE_HOLD


def pwl(points, initial):
    """PWL text for a level that starts at initial and steps at the given times with 100 ps edges."""
    text, level = [f"0 {initial:.6g}"], initial
    for time, new in points:
        if new != level:
            text.append(f"{time + LOGIC_DELAY:.6e} {level:.6g} {time + LOGIC_DELAY + EDGE:.6e} {new:.6g}")
            level = new
    text.append(f"1 {level:.6g}")
    return "pwl(" + " ".join(text) + ")"


def deck(corner, frames, stop):
    vdd = corner.vdd
    sample_points, input_points, code_points = [], [], []
    for start, vin, codes in frames:
        sample_points += [(start - LOGIC_DELAY, vdd), (start + 4 * CLOCK_PERIOD, 0.0)]
        input_points.append((start - LOGIC_DELAY - 2e-9, vin))
        code_points += codes
    lines = ["eiscap cdac step and top-plate excursion", corner.includes("spice/cdac.spice"), TRANSIENT_OPTIONS]

    lines.append("* supplies and reference through their source impedances")
    lines += [f"Vdd vdd_source 0 {vdd}", "Rdd vdd_source vdd 1",
              f"Vref vref_source 0 {corner.vref}", "Rref vref_source vref 20"]

    lines.append("* inputs through 100 ohm a side")
    positive = [(time, COMMON_MODE + vin / 2) for time, vin in input_points[1:]]
    negative = [(time, COMMON_MODE - vin / 2) for time, vin in input_points[1:]]
    first = input_points[0][1]
    lines += [f"Vinp vinp_source 0 {pwl(positive, COMMON_MODE + first / 2)}", "Rinp vinp_source vinp 100",
              f"Vinn vinn_source 0 {pwl(negative, COMMON_MODE - first / 2)}", "Rinn vinn_source vinn 100"]

    lines.append("* logic outputs as the bridges drive them, and static trim pins")
    lines.append(f"Vsample sample 0 {pwl(sample_points[1:], vdd)}")
    for bit in range(10):
        levels_p = [(time, vdd if code >> bit & 1 else 0.0) for time, code in code_points]
        levels_n = [(time, vdd - level) for time, level in levels_p]
        initial = vdd if TRIAL_STATE >> bit & 1 else 0.0
        lines.append(f"Vdp{bit} dp{bit} 0 {pwl(levels_p, initial)}")
        lines.append(f"Vdn{bit} dn{bit} 0 {pwl(levels_n, vdd - initial)}")
    for bit in range(4):
        level = vdd if 8 >> bit & 1 else 0
        lines += [f"Vtrim{bit} trim{bit}_source 0 {level}", f"Rtrim{bit} trim{bit}_source trim{bit} 1k"]

    trims = "trim3 trim2 trim1 trim0"
    lines += ["Xsampler vinp vinn topp topn sample vref vdd 0 sampler",
              "Xdacp topp vinp " + " ".join(f"dp{bit}" for bit in range(9, -1, -1)) + f" sample {trims} 0 vref vdd 0 cdac",
              "Xdacn topn vinn " + " ".join(f"dn{bit}" for bit in range(9, -1, -1)) + f" sample {trims} vref vref vdd 0 cdac",
              "Xpreamp topp topn prep pren sample vdd 0 preamp",
              "Cprep prep 0 10f", "Cpren pren 0 10f"]

    plates = [f"xdac{side}.{plate}" for side in "pn" for plate in PLATES]
    nodes = " ".join(["topp", "topn", "xdacp.ltop", "xdacn.ltop"] + plates + ["vref", "vdd"])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {nodes}", f"tran 0.1n {stop:.6e}",
              f"wrdata step.txt {' '.join(f'v({node})' for node in nodes.split())}",
              "echo \"figure done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = Corner()
    frames, stop = schedule()
    run_deck(corner.folder, "cdac_step", deck(corner, frames, stop), timeout=1800)
    path = corner.folder / "step.txt"
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path}")
    table = read_table(path.read_text())
    time = table["time"]
    topp, topn = table["v(topp)"], table["v(topn)"]

    holds = [(start + 4 * CLOCK_PERIOD + 1e-9, start + FRAME - 1e-9) for start, _, _ in frames[:2]]
    margin, lowest, highest = rail_margin(time, [topp, topn], holds, 0.0, corner.vdd)

    # LTOP starts at its RAIL (VSS on P, VREF on N) and should only move inward
    _, ltop_p_lowest, _ = rail_margin(time, [table["v(xdacp.ltop)"]], holds, 0.0, corner.vdd)
    _, _, ltop_n_highest = rail_margin(time, [table["v(xdacn.ltop)"]], holds, 0.0, corner.vdd)
    ltop_beyond = max(-ltop_p_lowest, ltop_n_highest - corner.vref, 0.0)

    # Cx joining its bits, then every decision
    worst = 0.0
    for start, _, codes in frames[:2]:
        for instant in [start + 4 * CLOCK_PERIOD] + [instant for instant, _ in codes]:
            for trace in (topp, topn):
                worst = max(worst, excursion(time, trace, instant, EXCURSION_LENGTH))

    rises, falls, skews = plate_edges(table, corner, frames[0])

    start, _, codes = frames[2]
    edge = codes[0][0]
    difference = topp - topn
    settle, lsb = settling_error(time, difference, edge, SETTLE_READ, SETTLE_HOLD - 2e-9, 256)
    at_latch, _ = settling_error(time, difference, edge, LATCH_READ, SETTLE_HOLD - 2e-9, 256)

    print_figures({"rail_margin_v": margin, "top_lowest_v": lowest, "top_highest_v": highest,
                   "excursion_v": worst, "ltop_beyond_rail_v": ltop_beyond,
                   "settle_lsb": settle, "settle_at_latch_lsb": at_latch, "lsb_at_top_mv": lsb * 1e3,
                   "b9_fall_ns": falls["p.b9"] * 1e9, "b9_rise_ns": rises["n.b9"] * 1e9,
                   "b8_rise_ns": rises["p.b8"] * 1e9, "b8_fall_ns": falls["n.b8"] * 1e9,
                   "b4_rise_ns": rises["p.b4"] * 1e9, "b4_fall_ns": falls["n.b4"] * 1e9,
                   "rise_ns": max(rises.values()) * 1e9, "fall_ns": max(falls.values()) * 1e9,
                   "skew_ns": max(skews) * 1e9})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"cdac_step failed: {failure}", file=sys.stderr)
        sys.exit(1)
