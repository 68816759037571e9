"""Block simulations that give the real-number model its parameters at one corner and sample.

Every deck places the same cells in the same order (sampler, P side, N side, preamp,
latch) and may leave out only a tail of that list. The kit draws its mismatch as the
netlist is read, device by device, so a deck that keeps this order sees the same
devices as the others in a mismatch sample, and a deck cut short after the preamp
still matches the first four.
"""

import math
import re
from pathlib import Path

import numpy

from . import sampler as sampler_measure
from .bench import CLOCK_PERIOD, TRANSIENT_OPTIONS, BenchError, run_deck
from .trim import BITS, TRIM_CODES, _steps, _trim_states

COMMON_MODE = 0.9
FULL_SCALE = 2.4
TRIAL_CODE = 0b1000000000
CELL_ORDER = ("sampler", "cdac", "cdac", "preamp", "latch")

# Held deck: 16 frames of half a microsecond, each tracking for 4 cycles. The final code
# goes on where the first decision would move the DAC, and the held difference is read
# 150 ns later, when the DAC has long settled. The model carries it to each decision
# with the drift read between 40 ns after the code change and that point.
HELD_FRAMES = 16
HELD_TRIM = 8
END_POINT = FULL_SCALE / 2 - 2 * FULL_SCALE / 1024
HELD_INPUTS = numpy.linspace(-END_POINT, END_POINT, HELD_FRAMES)
FRAME = 8 * CLOCK_PERIOD
TRACK = 4 * CLOCK_PERIOD
EDGE = 1e-9
START = 2e-9
SET_AFTER = CLOCK_PERIOD
DROOP_FROM = SET_AFTER + 40e-9
READ_AFTER = SET_AFTER + 150e-9
RESTORE_AFTER = READ_AFTER + 10e-9
INPUT_MOVES_AFTER = RESTORE_AFTER + 5e-9

# Cx is 8 units against 32 in bit 9, so the held gain is 1 - 8 / 32 of the bit-9 share
CX_UNITS_PER_BIT9_UNIT = 8 / 32
FINAL_CODE_RESIDUE_LIMIT = 24

# Nothing moves fast between the edges, and the edges are breakpoints of the PWL sources,
# so a 2 ns step ceiling keeps the held values within about 10 uV of a 0.2 ns one at a
# sixth of the time.
HELD_MAX_STEP = 2e-9

# Comparator deck
TOP_SOURCE_OHM = 100
OFFSET_RANGE = 0.256
OFFSET_STEPS = 13


def _code_nodes(side):
    return " ".join(f"d{side}{bit}" for bit in range(BITS - 1, -1, -1))


def _trim_nodes(side):
    return " ".join(f"t{side}{bit}" for bit in range(3, -1, -1))


def instances(sampler_vref="vref", preamp_sample="sample", latch=True):
    """The block instances in the fixed order, on the deck's common node names."""
    lines = [f"Xsampler vinp vinn topp topn sample {sampler_vref} vdd 0 sampler",
             f"Xdacp topp vinp {_code_nodes('p')} sample {_trim_nodes('p')} 0 vref vdd 0 cdac",
             f"Xdacn topn vinn {_code_nodes('n')} sample {_trim_nodes('n')} rail vref vdd 0 cdac",
             f"Xpreamp topp topn prep pren {preamp_sample} vdd 0 preamp"]
    if latch:
        lines.append("Xlatch prep pren latch comp vdd latchss latch")
    return lines


def check_order(deck, least=4):
    """Raise unless the deck's instances are a leading part of CELL_ORDER, at least least of them.

    Kit devices that a deck places for its own measurement may follow the blocks, never
    come before or between them.
    """
    cells = []
    kit_devices = False
    for line in deck.splitlines():
        if not line.startswith("X"):
            continue
        name = [field for field in line.split() if "=" not in field][-1]
        if name.startswith("sky130_fd_pr__"):
            kit_devices = True
        elif kit_devices:
            raise BenchError(f"a model deck places {name} after a kit device of its own")
        else:
            cells.append(name)
    if len(cells) < least or tuple(cells) != CELL_ORDER[:len(cells)]:
        raise BenchError(f"a model deck places {cells}, not the fixed order {list(CELL_ORDER)}")
    return deck


def _static_code(code, level):
    lines = []
    for bit in range(BITS):
        high = code >> bit & 1
        lines += [f"Vdp{bit} dp{bit} 0 {level * high}", f"Vdn{bit} dn{bit} 0 {level * (1 - high)}"]
    return lines


def _static_trim(trim_p, trim_n, level):
    lines = []
    for bit in range(4):
        lines += [f"Vtp{bit} tp{bit}_source 0 {level * (trim_p >> bit & 1)}", f"Rtp{bit} tp{bit}_source tp{bit} 1k",
                  f"Vtn{bit} tn{bit}_source 0 {level * (trim_n >> bit & 1)}", f"Rtn{bit} tn{bit}_source tn{bit} 1k"]
    return lines


# Step weights
def weights_deck(corner):
    """AC deck of both sides' step weights at every trim code, VREF driven with 1 V.

    The sampler is off and its clamp has a quiet source of its own, so VREF reaches the
    top plates only through the DAC. Both top plates are held at the common mode through
    1 Tohm, and the preamp, tail on, loads them as in a conversion.
    """
    vdd = corner.vdd
    lines = ["eiscap model block: step weights", corner.includes("spice/cdac.spice"),
             f"Vdd vdd 0 {vdd}", f"Vref vref 0 dc {corner.vref} ac 1", f"Vsref sref 0 {corner.vref}",
             f"Vrail rail 0 {corner.vref}", "Vsample sample 0 0", "Vpsample psample 0 0",
             f"Vinp vinp 0 {COMMON_MODE}", f"Vinn vinn 0 {COMMON_MODE}",
             "Rtopp topp topdc 1e12", "Rtopn topn topdc 1e12", f"Vtop topdc 0 {COMMON_MODE}",
             "Vlatch latch 0 0", "Vlatchss latchss 0 0"]
    # one pair of code sources a bit, P and N stepped together as trim.pair_weights does
    lines += [f"Vd{bit} dp{bit} 0 0" for bit in range(BITS)]
    lines += [f"Vdn{bit} dn{bit} dp{bit} 0" for bit in range(BITS)]
    lines += [f"Vt{bit} tp{bit} 0 0" for bit in range(4)]
    lines += [f"Vtn{bit} tn{bit} tp{bit} 0" for bit in range(4)]
    lines += instances(sampler_vref="sref", preamp_sample="psample")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for trim in range(TRIM_CODES):
        lines += _trim_states(corner, trim, [("topp", "p"), ("topn", "n")])
    lines += [".endc", ".end", ""]
    return check_order("\n".join(lines))


def step_weights(corner, folder):
    """Step weights (weights_p, weights_n) as [trim][bit] tables, per volt of VREF."""
    figures = run_deck(folder, "weights", weights_deck(corner), timeout=900)
    return tuple(_steps(figures, side) for side in "pn")


# Top-plate capacitance
def capacitance_deck(corner):
    """AC deck that drives each top plate with 1 V at 1 MHz and reads its current."""
    vdd = corner.vdd
    lines = ["eiscap model block: top-plate capacitance", corner.includes("spice/cdac.spice"),
             f"Vdd vdd 0 {vdd}", f"Vref vref 0 {corner.vref}", f"Vrail rail 0 {corner.vref}",
             "Vsample sample 0 0", f"Vinp vinp 0 {COMMON_MODE}", f"Vinn vinn 0 {COMMON_MODE}",
             f"Vcp topp 0 dc {COMMON_MODE} ac 1", f"Vcn topn 0 dc {COMMON_MODE} ac 1",
             "Vlatch latch 0 0", "Vlatchss latchss 0 0"]
    lines += _static_code(TRIAL_CODE, vdd) + _static_trim(HELD_TRIM, HELD_TRIM, vdd)
    lines += instances()
    lines += [".control", "set num_threads=1", "set numdgt=10", "ac lin 1 1meg 1meg",
              "let cap_p = abs(imag(i(vcp))) / (2 * pi * 1e6)",
              "let cap_n = abs(imag(i(vcn))) / (2 * pi * 1e6)",
              "echo \"figure cap_p = $&cap_p\"", "echo \"figure cap_n = $&cap_n\"",
              ".endc", ".end", ""]
    return check_order("\n".join(lines))


def top_capacitance(corner, folder):
    """Capacitance of each top plate to everything else, sampler off, DAC in its trial state."""
    figures = run_deck(folder, "capacitance", capacitance_deck(corner), timeout=300)
    return figures["cap_p"], figures["cap_n"]


# Held transfer
def dac_difference(code, weights_p, weights_n, vref):
    """TOPP - TOPN moved by the DAC from the trial state to code D, N side holding ~D."""
    total = 0.0
    for bit in range(BITS):
        total += (weights_p[bit] + weights_n[bit]) * ((code >> bit & 1) - (TRIAL_CODE >> bit & 1))
    return total * vref


def volts_per_code(weights_p, weights_n, vref):
    """TOPP - TOPN moved by one code of the MSB array, from bit 9 of both sides."""
    return (weights_p[9] + weights_n[9]) / 512 * vref


def final_code(vin, weights_p, weights_n, vref):
    """The code a conversion of vin ends on, from the step weights and the held gain."""
    gain = 1 - CX_UNITS_PER_BIT9_UNIT * (weights_p[9] + weights_n[9]) / 2
    return int(min(1023, max(0, round(512 - gain * vin / volts_per_code(weights_p, weights_n, vref)))))


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def held_deck(corner, codes, max_step=HELD_MAX_STEP):
    """16 frames of tracking and hold, each with its input's final code put on the DAC."""
    vdd = corner.vdd
    lines = ["eiscap model block: held transfer and droop", corner.includes("spice/cdac.spice"), TRANSIENT_OPTIONS]
    lines += [f"Vdd vdd_source 0 {vdd}", "Rdd vdd_source vdd 1",
              f"Vref vref_source 0 {corner.vref}", "Rref vref_source vref 20", "Vrail rail vref 0"]

    starts = [START + frame * FRAME for frame in range(HELD_FRAMES)]
    holds = [start + TRACK for start in starts]
    sample = [(0, vdd)]
    for hold, start in zip(holds, starts):
        if start > START:
            sample += [(start, 0), (start + EDGE, vdd)]
        sample += [(hold, vdd), (hold + EDGE, 0)]
    lines += [f"Vsample sample_source 0 {_pwl(sample)}", "Rsample sample_source sample 50"]

    for side, sign in (("p", 1), ("n", -1)):
        points = [(0, COMMON_MODE + sign * HELD_INPUTS[0] / 2)]
        for frame in range(1, HELD_FRAMES):
            move = holds[frame - 1] + INPUT_MOVES_AFTER
            points += [(move, COMMON_MODE + sign * HELD_INPUTS[frame - 1] / 2),
                       (move + 10e-9, COMMON_MODE + sign * HELD_INPUTS[frame] / 2)]
        lines += [f"Vin{side} vin{side}_source 0 {_pwl(points)}", f"Rin{side} vin{side}_source vin{side} 100"]

    for bit in range(BITS):
        for side in ("p", "n"):
            trial = TRIAL_CODE >> bit & 1
            if side == "n":
                trial = 1 - trial
            points = [(0, vdd * trial)]
            for hold, code in zip(holds, codes):
                final = code >> bit & 1 if side == "p" else 1 - (code >> bit & 1)
                if final != trial:
                    for time, level in ((hold + SET_AFTER, trial), (hold + SET_AFTER + 0.1e-9, final),
                                        (hold + RESTORE_AFTER, final), (hold + RESTORE_AFTER + 0.1e-9, trial)):
                        points.append((time, vdd * level))
            lines += [f"Vd{side}{bit} d{side}{bit}_source 0 {_pwl(points)}", f"Rd{side}{bit} d{side}{bit}_source d{side}{bit} 50"]
    lines += _static_trim(HELD_TRIM, HELD_TRIM, vdd)
    lines += instances(latch=False)

    stop = holds[-1] + READ_AFTER + 2e-9
    lines += [".control", "set num_threads=1", "set numdgt=10", "save topp topn",
              f"tran 0.2n {stop:.6e} 0 {max_step:.3g}", "let held = v(topp) - v(topn)"]
    for frame, hold in enumerate(holds):
        lines += [f"meas tran held_{frame} find held at={hold + READ_AFTER:.6e}",
                  f"meas tran early_{frame} find held at={hold + DROOP_FROM:.6e}",
                  f"echo \"figure held_{frame} = $&held_{frame}\"",
                  f"echo \"figure early_{frame} = $&early_{frame}\""]
    lines += [".endc", ".end", ""]
    return check_order("\n".join(lines))


def held_transfer(corner, weights_p, weights_n, folder, max_step=HELD_MAX_STEP):
    """Held difference in the trial state and its drift, for each of the 16 inputs.

    The deck reads TOPP - TOPN with the final code on the DAC. Taking off what the DAC
    moved (from the step weights at the deck's trim code) leaves the value the comparator
    would see in the trial state, which the model adds its own DAC to.
    """
    codes = [final_code(vin, weights_p[HELD_TRIM], weights_n[HELD_TRIM], corner.vref) for vin in HELD_INPUTS]
    figures = run_deck(folder, "held", held_deck(corner, codes, max_step), timeout=3000)
    per_code = volts_per_code(weights_p[HELD_TRIM], weights_n[HELD_TRIM], corner.vref)
    held, slope = [], []
    for frame, code in enumerate(codes):
        residue = figures[f"held_{frame}"]
        if abs(residue) > FINAL_CODE_RESIDUE_LIMIT * per_code:
            raise BenchError(f"held frame {frame}: residue of {residue / per_code:.1f} codes at D = {code}, "
                             "so the final code is not where the weights put it")
        shift = dac_difference(code, weights_p[HELD_TRIM], weights_n[HELD_TRIM], corner.vref)
        held.append(residue - shift)
        slope.append((residue - figures[f"early_{frame}"]) / (READ_AFTER - DROOP_FROM))
    return numpy.array(held), numpy.array(slope), codes


# Comparator offset and noise
PREAMP_LOAD = "sky130_fd_pr__res_high_po_0p35 l=26"


def load_noise():
    """Thermal noise of the preamp's poly loads, which the kit's resistor model leaves out.

    A plain resistor across a 0 V source makes the noise current, and an F source copies
    it across each load. A copy of the load resistor held at the load's own voltage
    gives the value, which load_noise_values sets at the operating point. These parts
    come after every block instance, so that the mismatch draws of the blocks stay those
    of the other decks.
    """
    lines = ["Ecopyvdd copyvdd 0 vdd 0 1"]
    for side in ("p", "n"):
        lines += [f"Ecopy{side} copy{side} 0 pre{side} 0 1",
                  f"Xsense{side} copyvdd sense{side} 0 {PREAMP_LOAD}",
                  f"Vsense{side} sense{side} copy{side} 0",
                  f"Vnoise{side} noise{side} 0 0", f"Rnoise{side} noise{side} 0 30k",
                  f"Fnoise{side} vdd pre{side} Vnoise{side} 1"]
    return lines


def load_noise_values():
    """Control lines that set each noise resistor to its load's resistance at the operating point."""
    return ["op",
            "let loadp = (v(vdd) - v(prep)) / i(vsensep)", "let loadn = (v(vdd) - v(pren)) / i(vsensen)",
            "alter rnoisep = $&loadp", "alter rnoisen = $&loadn"]


def comparator_deck(corner):
    """Preamp .noise with a latch estimate, then the offset at the top plates by bisection.

    The top plates are driven through 100 ohm (silent, since they hold charge during a
    decision) with the DAC and sampler on them, so the DAC is the preamp's source.
    """
    vdd = corner.vdd
    lines = ["eiscap model block: comparator offset and noise", corner.includes("spice/cdac.spice"), ".options sparse",
             f"Vdd vdd_source 0 {vdd}", "Rdd vdd_source vdd 1",
             f"Vref vref_source 0 {corner.vref}", "Rref vref_source vref 20", "Vrail rail vref 0",
             "Vsample sample 0 0", "Vpsample psample 0 0", f"Vinp vinp 0 {COMMON_MODE}", f"Vinn vinn 0 {COMMON_MODE}",
             f"Vtopp srcp 0 dc {COMMON_MODE} ac 0.5", f"Vtopn srcn 0 dc {COMMON_MODE} ac 0.5 180",
             f"Rtopp srcp topp {TOP_SOURCE_OHM} noisy=0", f"Rtopn srcn topn {TOP_SOURCE_OHM} noisy=0",
             f"Vlatch latch_source 0 pwl(0 0 4.5n 0 5.5n {vdd})", "Rlatch latch_source latch 50",
             "Vlatchss latchss 0 0", "Ccomp comp 0 5f",
             "Btemp kelvin 0 v=temper+273.15", "Rtemp kelvin 0 1g noisy=0"]
    lines += _static_code(TRIAL_CODE, vdd) + _static_trim(HELD_TRIM, HELD_TRIM, vdd)
    lines += instances(preamp_sample="psample")
    lines += load_noise()
    lines += [".control", "set num_threads=1", "set numdgt=10",
              "let gamma = 1", "let window = 0.4"]
    lines += load_noise_values()
    lines += ["ac dec 50 1k 10g", "let gainvec = mag(v(prep) - v(pren))", "meas ac gain find gainvec at=1k",
              "noise v(prep,pren) vtopp dec 50 1 100g",
              # latch integration, as in the comparator noise bench
              "tran 5p 15n",
              "meas tran vsupply find v(vdd) at=1n", "meas tran kelvin find v(kelvin) at=1n",
              "let vmid = vsupply / 2", "meas tran tclock when v(xlatch.ck)=$&vmid rise=1",
              "let latchdiff = v(prep) - v(pren)", "meas tran vlatchin find latchdiff at=$&tclock",
              "let outcm = (v(xlatch.xn) + v(xlatch.xp)) / 2", "let vend = vsupply - window",
              "meas tran tend when outcm=$&vend fall=1", "let tint = tend - tclock",
              "let tfrom = tclock + 0.2 * tint", "let tto = tclock + 0.8 * tint",
              "meas tran itail avg i(vlatchss) from=$&tfrom to=$&tto",
              "let outdiff = v(xlatch.xp) - v(xlatch.xn)", "meas tran vdrain find outdiff at=$&tend",
              "let kt = 1.380649e-23 * kelvin", "let integgain = vdrain / vlatchin",
              "let cnode = (itail / 2) * tint / window",
              "let latchvar = 4 * kt * gamma / (integgain * cnode) + 2 * kt / (cnode * integgain^2)",
              "let gain = ac1.gain", "let preampin = noise2.onoise_total / gain",
              "let noise = sqrt(preampin^2 + latchvar / gain^2)",
              "echo \"figure noise = $&noise\"", "echo \"figure preamp_gain = $&gain\"",
              "destroy all"]
    # offset: bisection on the top-plate difference, decisions at both ends must differ
    lines += [f"let low = {-OFFSET_RANGE}", f"let high = {OFFSET_RANGE}", "let decision = 0"]
    for name, value in (("decidehigh", "high"), ("decidelow", "low")):
        lines += [f"let vp = {COMMON_MODE} + {value} / 2", f"let vn = {COMMON_MODE} - {value} / 2",
                  "alter vtopp dc = $&vp", "alter vtopn dc = $&vn", "tran 0.1n 18n",
                  "meas tran compend find v(comp) at=17n", "let const.decision = compend", "destroy",
                  f"let {name} = decision"]
    lines += ["let step = 0", f"while step < {OFFSET_STEPS}", "let middle = (low + high) / 2",
              f"let vp = {COMMON_MODE} + middle / 2", f"let vn = {COMMON_MODE} - middle / 2",
              "alter vtopp dc = $&vp", "alter vtopn dc = $&vn", "tran 0.1n 18n",
              "meas tran compend find v(comp) at=17n", "let const.decision = compend", "destroy",
              "if abs(decision - decidehigh) < abs(decision - decidelow)", "let high = middle", "else",
              "let low = middle", "end", "let step = step + 1", "end",
              "let offset = (low + high) / 2", "let flips = abs(decidehigh - decidelow)",
              "echo \"figure flips = $&flips\"", "echo \"figure offset = $&offset\"",
              "echo \"figure decide_high = $&decidehigh\"",
              ".endc", ".end", ""]
    return check_order("\n".join(lines))


def comparator(corner, folder):
    """Offset at the top plates (TOPP - TOPN at which COMP flips) and input-referred noise, in V."""
    figures = run_deck(folder, "comparator", comparator_deck(corner), timeout=900)
    if figures["flips"] < 0.5:
        raise BenchError(f"the comparator does not flip within ±{OFFSET_RANGE} V at the top plates")
    if figures["decide_high"] < corner.vdd / 2:
        raise BenchError("COMP is low with TOPP above TOPN, against the polarity the model takes")
    return figures["offset"], figures["noise"]


# All of them, written for the model
def parameters(corner, folder):
    """Run every block simulation at the corner and return the model's parameters."""
    folder = Path(folder)
    weights_p, weights_n = step_weights(corner, folder / "weights")
    cap_p, cap_n = top_capacitance(corner, folder / "capacitance")
    # the sweep's deck holds the sampler alone, the first cell of the order
    check_order(sampler_measure.on_resistance_deck(corner), least=1)
    ron = sampler_measure.on_resistance(corner, folder / "ron")
    held, slope, _ = held_transfer(corner, weights_p, weights_n, folder / "held")
    offset, noise = comparator(corner, folder / "comparator")
    return {"vref": corner.vref, "kelvin": corner.temp + 273.15,
            "weights_p": numpy.array(weights_p), "weights_n": numpy.array(weights_n),
            "cap_p": cap_p, "cap_n": cap_n, "ron": ron,
            "held_inputs": HELD_INPUTS.copy(), "held": held, "droop": slope,
            "held_read_s": READ_AFTER, "offset": offset, "noise": noise}


# Parameter file for the model, one named line a quantity
def write_parameters(parameters, path):
    ron = parameters["ron"]
    lines = [f"vref {parameters['vref']:.9g}", f"kelvin {parameters['kelvin']:.6g}"]
    for side in ("p", "n"):
        table = parameters[f"weights_{side}"]
        for trim in range(TRIM_CODES):
            lines.append(f"weights_{side}_{trim} " + " ".join(f"{value:.9e}" for value in table[trim]))
    lines += [f"cap_p {parameters['cap_p']:.9e}", f"cap_n {parameters['cap_n']:.9e}",
              f"ron_points {len(ron)}"]
    lines += [f"ron {vin:.6f} {ron_p:.6g} {ron_n:.6g}" for vin, ron_p, ron_n in ron]
    lines.append(f"held_points {len(parameters['held_inputs'])}")
    lines += [f"held {vin:.9f} {value:.9e} {slope:.6e}"
              for vin, value, slope in zip(parameters["held_inputs"], parameters["held"], parameters["droop"])]
    lines += [f"held_read {parameters['held_read_s'] * 1e9:.6f}",
              f"offset {parameters['offset']:.9e}", f"noise {parameters['noise']:.9e}"]
    Path(path).write_text("\n".join(lines) + "\n")


_NAME = re.compile(r"^[a-z_0-9]+$")


def read_parameters(path):
    """Name -> list of numbers from a parameter file, strict about its shape."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) < 2 or not _NAME.match(fields[0]):
            raise BenchError(f"{path}: line {number} is not a name and numbers: {line!r}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{path}: line {number} holds a non-number: {line!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{path}: line {number} holds a value that is not finite")
        values.setdefault(fields[0], []).append(numbers)
    return values
