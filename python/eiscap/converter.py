"""Transistor-level conversions of the whole macro in ngspice."""

import csv
from pathlib import Path

from .bench import CLOCK_PERIOD, FRAME_CYCLES, ROOT, TRANSIENT_OPTIONS, BenchError, copy_logic, run_decks

COMMON_MODE = 0.9
TOP_LEVEL = ("spice/cdac.spice", "spice/sar_logic.spice", "spice/eiscap.spice")

# Frame timing: the clock first rises at CLOCK_START and reset is released 5 ns before
# that, in the low phase. The logic's synchroniser takes two edges, and the third starts
# cycle 0 of the first frame, so cycle k ends at FIRST_EDGE + k * CLOCK_PERIOD.
# A longer reset is released whole clock periods later and moves every edge with it.
CLOCK_START = 10e-9
RESET_RELEASE = CLOCK_START - 5e-9
SYNC_EDGES = 2
FIRST_EDGE = CLOCK_START + (SYNC_EDGES + 1) * CLOCK_PERIOD

# Without a ceiling ngspice steps at most the 0.2 ns print step. The edges of the
# logic's bridges and sources are breakpoints, so a 2 ns ceiling gave the same DOUT,
# residue and held readings to every printed digit on two conversions of the sampler
# bench at tt (-1.195 V and 0 V) at 0.6 of the CPU time (27.7 against 44.9 s).
MAX_STEP = 2e-9


def edge(cycle, reset_cycles=0):
    """Time of the rising edge that ends the given cycle of the first frame."""
    return FIRST_EDGE + (cycle + reset_cycles) * CLOCK_PERIOD


def read_cases(path):
    """Differential inputs of a case file, with comment lines starting with '#'."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise BenchError(f"{path} holds no inputs")
    try:
        return [(float(row["input_v"]), row["point"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: unreadable row ({error})") from None


def input_change(frames, reset_cycles=0):
    """Time at which a deck with a previous input moves to the last frame's input.

    The move comes in cycle 8 of the frame before, while its plates hold, so the input
    has long settled when the last frame starts to track.
    """
    return edge((frames - 2) * FRAME_CYCLES + 8, reset_cycles) + 2e-9


def conversion_deck(corner, vin, trim_p, trim_n, title="one conversion", frames=1, measures=(), stop=None,
                    previous=None, reset_cycles=0, max_step=MAX_STEP):
    """Frames after reset with a DC differential input, reading DOUT and the residue of the last.

    With an earlier stop the deck ends inside the frame, runs only the given measures and
    reads neither DOUT nor the residue. With previous, the frames before the last convert
    that input instead. reset_cycles holds reset for that many more clock periods.
    """
    if previous is not None and frames < 2:
        raise BenchError("a previous input needs at least two frames")
    if reset_cycles < 0 or reset_cycles != int(reset_cycles):
        raise BenchError(f"reset_cycles must be a whole number of periods, got {reset_cycles}")
    vdd = corner.vdd
    last = (frames - 1) * FRAME_CYCLES
    t_dout = edge(last + 13, reset_cycles) + 0.75 * CLOCK_PERIOD
    t_residue = edge(last + 14, reset_cycles) - 2e-9
    readout = stop is None
    if readout:
        stop = edge(last + 14, reset_cycles)
    lines = [f"eiscap {title}", corner.includes(*TOP_LEVEL), TRANSIENT_OPTIONS]

    lines.append("* supplies and reference through their source impedances")
    lines += [f"Vdd vdd_source 0 {vdd}", "Rdd vdd_source vdd 1",
              f"Vref vref_source 0 {corner.vref}", "Rref vref_source vref 20"]

    lines.append("* inputs, clock and static pins")
    for side, sign in (("p", 1), ("n", -1)):
        level = COMMON_MODE + sign * vin / 2
        if previous is None:
            source = f"{level:.9f}"
        else:
            move = input_change(frames, reset_cycles)
            before = COMMON_MODE + sign * previous / 2
            source = f"pwl(0 {before:.9f} {move:.6e} {before:.9f} {move + 10e-9:.6e} {level:.9f})"
        lines += [f"Vin{side} vin{side}_source 0 {source}", f"Rin{side} vin{side}_source vin{side} 100"]
    high = CLOCK_PERIOD / 2 - 1e-9
    release = RESET_RELEASE + reset_cycles * CLOCK_PERIOD
    lines += [f"Vclk clk_source 0 pulse(0 {vdd} {CLOCK_START:.4g} 1n 1n {high:.4g} {CLOCK_PERIOD:.4g})",
              "Rclk clk_source clk 50"]
    lines += [f"Vrst rst_source 0 pwl(0 0 {release:.6g} 0 {release + 1e-9:.6g} {vdd})",
              "Rrst rst_source rst_n 1k"]
    pins = []
    for side, code in (("p", trim_p), ("n", trim_n)):
        for bit in range(3, -1, -1):
            level = vdd if code >> bit & 1 else 0
            lines += [f"Vtrim{side}{bit} trim{side}{bit}_source 0 {level}",
                      f"Rtrim{side}{bit} trim{side}{bit}_source trim{side}{bit} 1k"]
            pins.append(f"trim{side}{bit}")

    outputs = [f"dout{bit}" for bit in range(9, -1, -1)] + ["drdy"]
    lines.append("Xadc vinp vinn vref clk rst_n " + " ".join(pins) + " " + " ".join(outputs) + " vdd 0 eiscap")
    lines += [f"Cload_{name} {name} 0 5f" for name in outputs]

    lines += [".control", "set num_threads=1", "set numdgt=10",
              "save " + " ".join(outputs) + " xadc.topp xadc.topn",
              f"tran 0.2n {stop:.6g}" + ("" if max_step is None else f" 0 {max_step:.3g}")]
    if readout:
        for name in outputs:
            lines.append(f"meas tran {name}_level find v({name}) at={t_dout:.6g}")
        lines += [f"meas tran topp_held find v(xadc.topp) at={t_residue:.6g}",
                  f"meas tran topn_held find v(xadc.topn) at={t_residue:.6g}",
                  "let residue = topp_held - topn_held"]
    lines += list(measures)
    if readout:
        for name in outputs:
            lines.append(f"echo \"figure {name} = $&{name}_level\"")
        lines.append("echo \"figure residue = $&residue\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decode(figures, vdd):
    """Output code and residue of one conversion, or an error if DRDY never rose."""
    if figures["drdy"] < vdd / 2:
        raise BenchError("DRDY was low when DOUT was read")
    code = 0
    for bit in range(10):
        level = figures[f"dout{bit}"]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"DOUT{bit} at {level:.3f} V is not a logic level")
        code |= (level > vdd / 2) << bit
    return code, figures["residue"]


def convert(corner, inputs, trim_p, trim_n, folder):
    """Convert each differential input in its own ngspice run and return (code, residue) pairs."""
    jobs = []
    for index, vin in enumerate(inputs):
        run_folder = Path(folder) / f"conversion_{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        copy_logic(run_folder)
        jobs.append((run_folder, "conversion", conversion_deck(corner, vin, trim_p, trim_n, f"input {vin:+.6f} V")))
    return [decode(figures, corner.vdd) for figures in run_decks(jobs)]


def case_path(name):
    return ROOT / "tests" / "cases" / name
