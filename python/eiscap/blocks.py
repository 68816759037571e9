"""Block simulations that give the real-number model its parameters at one corner and sample.

Every deck places the same cells in the same order (sampler, P side, N side, preamp,
latch) and may leave out only a tail of that list. The kit draws its mismatch as the
netlist is read, device by device, so a deck that keeps this order sees the same
devices as the others in a mismatch sample, and a deck cut short after the preamp
still matches the first four.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy

from . import sampler as sampler_measure
from .bench import CLOCK_PERIOD, TRANSIENT_OPTIONS, BenchError, run_deck
from .trim import BITS, TRIM_CODES, _trim_states

COMMON_MODE = 0.9
FULL_SCALE = 2.4
TRIAL_CODE = 0b1000000000
CELL_ORDER = ("sampler", "cdac", "cdac", "preamp", "latch")

# Held deck: 16 frames of half a microsecond, each tracking for 4 cycles. The final code
# goes on where the first decision would move the DAC, and the held difference is read
# 150 ns later, when the DAC has long settled. The model carries it to each decision
# with the drift read between 40 ns after the code change and that point. A read in the
# trial state, before the code changes, is kept for comparisons with static-DAC benches.
HELD_FRAMES = 16
# The bootstrap capacitors start empty, so HELD_WARM_UP frames of the first input come
# first and are not read. Without them the first frame tracked on a half-boosted switch
# and its held value, 8 mV low at tt, bent the model's transfer by 4.5 LSB at its end.
# One such frame left the table within 3.6 uV of three at tt.
HELD_WARM_UP = 1
HELD_TRIM = 8
END_POINT = FULL_SCALE / 2 - 2 * FULL_SCALE / 1024
HELD_INPUTS = numpy.linspace(-END_POINT, END_POINT, HELD_FRAMES)
FRAME = 8 * CLOCK_PERIOD
TRACK = 4 * CLOCK_PERIOD
START = 2e-9
TRIAL_READ_AFTER = 20e-9
SET_AFTER = CLOCK_PERIOD
DROOP_FROM = SET_AFTER + 40e-9
READ_AFTER = SET_AFTER + 150e-9
RESTORE_AFTER = READ_AFTER + 10e-9
INPUT_MOVES_AFTER = RESTORE_AFTER + 5e-9

# Two more frames slew the input through zero at the hold, up and then down, at about the
# steepest slope of a -1 dBFS sine near Nyquist. Their difference gives how far the held
# value lags the input at the fall of SAMPLE.
SLEW_SLOPES = (3e6, -3e6)
SLEW_ENDS_AFTER = 5e-9

# Three last frames read the sampler's memory of the previous sample: the highest input,
# the lowest, and the highest again. Each plate's trial-state value in the lowest after
# the highest, against the first held frame, and in the highest after the lowest,
# against the last held frame (each of which followed a sample 0.16 V away), over how
# far its input moved, gives that side's memory for a fall and for a rise; the model
# takes their mean. The boost left on the switch gate depends on where TOP started
# (doc/design_notes.rst), and not equally for both directions.
MEMORY_INPUTS = (HELD_INPUTS[-1], HELD_INPUTS[0], HELD_INPUTS[-1])

# SAMPLE gets the 100 ps edges of the logic's output bridges. With a 1 ns edge the
# sampler's NMOS and PMOS phases part differently, and the held transfer bowed 0.16 LSB
# more than in the macro at tt.
LOGIC_EDGE = 100e-12
FINAL_CODE_RESIDUE_LIMIT = 6

# The benches drive each input through 100 ohm, which adds to the sampler's on-resistance
SOURCE_OHM = 100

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


def instances(sampler_vref="vref", preamp_sample="sample", latch=True, dac_sample="sample"):
    """The block instances in the fixed order, on the deck's common node names."""
    lines = [f"Xsampler vinp vinn topp topn sample {sampler_vref} vdd 0 sampler",
             f"Xdacp topp vinp {_code_nodes('p')} {dac_sample} {_trim_nodes('p')} 0 vref vdd 0 cdac",
             f"Xdacn topn vinn {_code_nodes('n')} {dac_sample} {_trim_nodes('n')} rail vref vdd 0 cdac",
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
class StepWeights(NamedTuple):
    weights_p: list
    weights_n: list
    cx_share_p: float
    cx_share_n: float


def weights_deck(corner, trims=range(TRIM_CODES)):
    """AC deck of both sides' step weights at the given trim codes, VREF driven with 1 V.

    The sampler is off and its clamp has a quiet source of its own, so VREF reaches the
    top plates only through the DAC. Both top plates are held at the common mode through
    1 Tohm, and the preamp, tail on, loads them as in a conversion. A last run puts both
    DAC sides in their sample phase, sampler still off, and drives the inputs instead, so
    each top plate moves by the share of its capacitance that Cx holds.
    """
    vdd = corner.vdd
    lines = ["eiscap model block: step weights", corner.includes("spice/cdac.spice"),
             f"Vdd vdd 0 {vdd}", f"Vref vref 0 dc {corner.vref} ac 1", f"Vsref sref 0 {corner.vref}",
             f"Vrail rail 0 {corner.vref}", "Vsample sample 0 0", "Vpsample psample 0 0", "Vdsample dsample 0 0",
             f"Vinp vinp 0 dc {COMMON_MODE} ac 0", f"Vinn vinn 0 dc {COMMON_MODE} ac 0 180",
             "Rtopp topp topdc 1e12", "Rtopn topn topdc 1e12", f"Vtop topdc 0 {COMMON_MODE}",
             "Vlatch latch 0 0", "Vlatchss latchss 0 0"]
    # one pair of code sources a bit, P and N stepped together as trim.pair_weights does
    lines += [f"Vd{bit} dp{bit} 0 0" for bit in range(BITS)]
    lines += [f"Vdn{bit} dn{bit} dp{bit} 0" for bit in range(BITS)]
    lines += [f"Vt{bit} tp{bit} 0 0" for bit in range(4)]
    lines += [f"Vtn{bit} tn{bit} tp{bit} 0" for bit in range(4)]
    lines += instances(sampler_vref="sref", preamp_sample="psample", dac_sample="dsample")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for trim in trims:
        lines += _trim_states(corner, trim, [("topp", "p"), ("topn", "n")])

    # Cx share
    lines += [f"alter vdsample dc = {vdd}", "alter @vref[acmag] = 0", "alter @vinp[acmag] = 1",
              "alter @vinn[acmag] = 1", "ac lin 1 1meg 1meg",
              "let cx_p = mag(v(topp))", "let cx_n = mag(v(topn))",
              "echo \"figure cx_p = $&cx_p\"", "echo \"figure cx_n = $&cx_n\""]
    lines += [".endc", ".end", ""]
    return check_order("\n".join(lines))


def _bit_steps(figures, side, trim):
    """Each bit's change of its top plate from the all-low state, as magnitudes."""
    def phasor(state):
        name = f"w{side}_{trim}_{state}"
        return complex(figures[f"{name}_re"], figures[f"{name}_im"])
    return [abs(phasor(bit) - phasor("base")) for bit in range(BITS)]


def step_weights(corner, folder, trims=range(TRIM_CODES)):
    """Step weights as [trim][bit] tables per volt of VREF, and each side's Cx share.

    With fewer trim codes than all, every row of a table holds the first code's weights.
    """
    trims = list(trims)
    figures = run_deck(folder, "weights", weights_deck(corner, trims), timeout=900, shared=True)
    tables = []
    for side in "pn":
        steps = {trim: _bit_steps(figures, side, trim) for trim in trims}
        tables.append([steps.get(trim, steps[trims[0]]) for trim in range(TRIM_CODES)])
    shares = [figures[f"cx_{side}"] for side in "pn"]
    if not all(0 < share < 0.5 for share in shares):
        raise BenchError(f"the Cx shares {shares} are not a fraction of the top plates")
    return StepWeights(tables[0], tables[1], *shares)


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
    figures = run_deck(folder, "capacitance", capacitance_deck(corner), timeout=300, shared=True)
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


def held_gain(cx_share_p, cx_share_n):
    """Held difference per volt of input, once Cx has left the input for its bits."""
    return 1 - (cx_share_p + cx_share_n) / 2


def final_code(vin, weights_p, weights_n, vref, gain):
    """The code D a conversion of vin ends on, for a linear held transfer of the given gain.

    The search is the SAR's own: a trial bit stays when TOPP is below TOPN.
    """
    held = gain * vin
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        if held + dac_difference(trial, weights_p, weights_n, vref) < 0:
            code = trial
    return code


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def held_deck(corner, codes, max_step=HELD_MAX_STEP, dynamic=True):
    """16 frames of tracking and hold, each with its input's final code put on the DAC, then the slewing
    and memory frames, which a static deck leaves out."""
    vdd = corner.vdd
    warm = HELD_WARM_UP
    tail = len(SLEW_SLOPES) + len(MEMORY_INPUTS) if dynamic else 0
    frames = warm + HELD_FRAMES + tail
    codes = [TRIAL_CODE] * warm + list(codes) + [TRIAL_CODE] * tail
    lines = ["eiscap model block: held transfer and droop", corner.includes("spice/cdac.spice"), TRANSIENT_OPTIONS]
    lines += [f"Vdd vdd_source 0 {vdd}", "Rdd vdd_source vdd 1",
              f"Vref vref_source 0 {corner.vref}", "Rref vref_source vref 20", "Vrail rail vref 0"]

    starts = [START + frame * FRAME for frame in range(frames)]
    holds = [start + TRACK for start in starts]
    sample = [(0, vdd)]
    for hold, start in zip(holds, starts):
        if start > START:
            sample += [(start, 0), (start + LOGIC_EDGE, vdd)]
        sample += [(hold, vdd), (hold + LOGIC_EDGE, 0)]
    lines.append(f"Vsample sample 0 {_pwl(sample)}")

    def differential(frame, time):
        read = frame - warm
        if read < HELD_FRAMES:
            return HELD_INPUTS[max(read, 0)]
        if read < HELD_FRAMES + len(SLEW_SLOPES):
            middle = holds[frame] + LOGIC_EDGE / 2
            return SLEW_SLOPES[read - HELD_FRAMES] * (min(time, middle + SLEW_ENDS_AFTER) - middle)
        return MEMORY_INPUTS[read - HELD_FRAMES - len(SLEW_SLOPES)]

    def slewing(frame):
        return 0 <= frame - warm - HELD_FRAMES < len(SLEW_SLOPES)

    inputs = [(0, differential(0, 0))]
    for frame in range(1, frames):
        move = holds[frame - 1] + INPUT_MOVES_AFTER
        inputs += [(move, differential(frame - 1, move)), (move + 10e-9, differential(frame, starts[frame]))]
        if slewing(frame):
            end = holds[frame] + SLEW_ENDS_AFTER
            inputs += [(starts[frame], differential(frame, starts[frame])), (end, differential(frame, end))]
    for side, sign in (("p", 1), ("n", -1)):
        points = [(time, COMMON_MODE + sign * value / 2) for time, value in inputs]
        lines += [f"Vin{side} vin{side}_source 0 {_pwl(points)}", f"Rin{side} vin{side}_source vin{side} {SOURCE_OHM}"]

    for bit in range(BITS):
        for side in ("p", "n"):
            trial = TRIAL_CODE >> bit & 1
            if side == "n":
                trial = 1 - trial
            points = [(0, vdd * trial)]
            for hold, code in zip(holds, codes):
                final = code >> bit & 1 if side == "p" else 1 - (code >> bit & 1)
                if final != trial:
                    for time, level in ((hold + SET_AFTER, trial), (hold + SET_AFTER + LOGIC_EDGE, final),
                                        (hold + RESTORE_AFTER, final), (hold + RESTORE_AFTER + LOGIC_EDGE, trial)):
                        points.append((time, vdd * level))
            lines += [f"Vd{side}{bit} d{side}{bit}_source 0 {_pwl(points)}", f"Rd{side}{bit} d{side}{bit}_source d{side}{bit} 50"]
    lines += _static_trim(HELD_TRIM, HELD_TRIM, vdd)
    lines += instances(latch=False)

    stop = holds[-1] + READ_AFTER + 2e-9
    lines += [".control", "set num_threads=1", "set numdgt=10", "save topp topn",
              f"tran 0.2n {stop:.6e} 0 {max_step:.3g}", "let held = v(topp) - v(topn)"]
    for frame, hold in enumerate(holds[warm:]):
        for name, after in (("trial", TRIAL_READ_AFTER), ("early", DROOP_FROM), ("held", READ_AFTER)):
            lines += [f"meas tran {name}_{frame} find held at={hold + after:.6e}",
                      f"echo \"figure {name}_{frame} = $&{name}_{frame}\""]
    reads = (("first", holds[warm]), ("last", holds[warm + HELD_FRAMES - 1]),
             ("after_high", holds[-2]), ("after_low", holds[-1])) if dynamic else ()
    for name, hold in reads:
        for side in ("p", "n"):
            lines += [f"meas tran top{side}_{name} find v(top{side}) at={hold + TRIAL_READ_AFTER:.6e}",
                      f"echo \"figure top{side}_{name} = $&top{side}_{name}\""]
    lines += [".endc", ".end", ""]
    return check_order("\n".join(lines))


class HeldTransfer(NamedTuple):
    held: numpy.ndarray
    droop: numpy.ndarray
    trial: numpy.ndarray
    codes: list
    delay: float
    memory: tuple = (0.0, 0.0)


def held_transfer(corner, weights, folder, max_step=HELD_MAX_STEP, dynamic=True):
    """Held difference referred to the trial state, its drift, and the trial-state reading, for the 16 inputs.

    The deck reads TOPP - TOPN with the final code on the DAC. Taking off what the DAC
    moved (from the step weights at the deck's trim code) leaves the value the comparator
    would see in the trial state, which the model adds its own DAC to. A static deck
    reads neither the lag nor the memory, and both are then 0.
    """
    weights_p, weights_n = weights.weights_p[HELD_TRIM], weights.weights_n[HELD_TRIM]
    gain = held_gain(weights.cx_share_p, weights.cx_share_n)
    codes = [final_code(vin, weights_p, weights_n, corner.vref, gain) for vin in HELD_INPUTS]
    figures = run_deck(folder, "held", held_deck(corner, codes, max_step, dynamic), timeout=3000, shared=True)
    per_code = volts_per_code(weights_p, weights_n, corner.vref)
    held, slope, trial = [], [], []
    for frame, code in enumerate(codes):
        residue = figures[f"held_{frame}"]
        if abs(residue) > FINAL_CODE_RESIDUE_LIMIT * per_code:
            raise BenchError(f"held frame {frame}: residue of {residue / per_code:.1f} codes at D = {code}, "
                             "so the final code is not where the weights put it")
        held.append(residue - dac_difference(code, weights_p, weights_n, corner.vref))
        slope.append((residue - figures[f"early_{frame}"]) / (READ_AFTER - DROOP_FROM))
        trial.append(figures[f"trial_{frame}"])
    delay, remembered = (sampling_delay(figures, trial), memory(figures)) if dynamic else (None, (0.0, 0.0))
    return HeldTransfer(numpy.array(held), numpy.array(slope), numpy.array(trial), codes, delay, remembered)


def memory(figures):
    """Each plate's held shift per volt that its input moved from the previous sample.

    The lowest input after the highest is read against the first held frame, and the
    highest after the lowest against the last held frame. Between the two samples each
    input moved by half the differential span, P up and N down for the first pair and
    the other way for the second. Each side's memory is the mean of the two.
    """
    moved = (MEMORY_INPUTS[0] - MEMORY_INPUTS[1]) / 2
    memory_p = ((figures["topp_after_high"] - figures["topp_first"]) / moved
                + (figures["topp_after_low"] - figures["topp_last"]) / -moved) / 2
    memory_n = ((figures["topn_after_high"] - figures["topn_first"]) / -moved
                + (figures["topn_after_low"] - figures["topn_last"]) / moved) / 2
    for value in (memory_p, memory_n):
        if not abs(value) < 0.01:
            raise BenchError(f"a memory of {value:.3g} of the previous sample is not plausible")
    return float(memory_p), float(memory_n)


def sampling_delay(figures, trial):
    """How long before the fall of SAMPLE the input stood at the held value, from the slewing frames."""
    middle = HELD_FRAMES // 2
    gain = (trial[middle] - trial[middle - 1]) / (HELD_INPUTS[middle] - HELD_INPUTS[middle - 1])
    (up, up_slope), (down, down_slope) = [(figures[f"trial_{HELD_FRAMES + index}"], slope)
                                          for index, slope in enumerate(SLEW_SLOPES)]
    delay = -(up - down) / (gain * (up_slope - down_slope))
    if not -5e-9 < delay < 50e-9:
        raise BenchError(f"a lag of {delay * 1e9:.2f} ns from the slewing frames is not plausible")
    return delay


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
    figures = run_deck(folder, "comparator", comparator_deck(corner), timeout=900, shared=True)
    if figures["flips"] < 0.5:
        raise BenchError(f"the comparator does not flip within ±{OFFSET_RANGE} V at the top plates")
    if figures["decide_high"] < corner.vdd / 2:
        raise BenchError("COMP is low with TOPP above TOPN, against the polarity the model takes")
    return figures["offset"], figures["noise"]


# All of them, written for the model
BLOCK_WORKERS = 3

# A static model, for the mismatch samples, whose rows read only the static INL: a ramp
# of a quarter LSB a step settles through any on-resistance of the sampler and moves too
# little from one frame to the next for the lag or the memory to show. Its held deck
# leaves out the slewing and memory frames (extra lag and memory 0), the on-resistance
# deck is not run and STATIC_RON_OHM stands in for every input, and the bench runs no
# sine. 250 ohm lies within the 160 to 360 ohm the table spans over the corners.
STATIC_RON_OHM = 250.0


def parameters(corner, folder, trims=range(TRIM_CODES), with_comparator=True, dynamic=True):
    """Run the block simulations at the corner and return the model's parameters.

    A record with a static DAC in its trial state needs the weights of one trim code and
    no comparator, which saves most of the time; offset and noise are then zero. With
    dynamic=False the parameters are those of the static model (STATIC_RON_OHM).
    """
    folder = Path(folder)
    # the sweep's deck holds the sampler alone, the first cell of the order
    check_order(sampler_measure.on_resistance_deck(corner), least=1)
    # The decks are independent, except that the held deck needs the weights, so they
    # run side by side, one ngspice thread each.
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        weights_run = pool.submit(step_weights, corner, folder / "weights", trims)
        capacitance_run = pool.submit(top_capacitance, corner, folder / "capacitance")
        ron_run = pool.submit(sampler_measure.on_resistance, corner, folder / "ron") if dynamic else None
        comparator_run = pool.submit(comparator, corner, folder / "comparator") if with_comparator else None
        weights = weights_run.result()
        held = held_transfer(corner, weights, folder / "held", dynamic=dynamic)
        cap_p, cap_n = capacitance_run.result()
        ron = ron_run.result() if dynamic else numpy.array([[0.3, STATIC_RON_OHM, STATIC_RON_OHM],
                                                             [1.5, STATIC_RON_OHM, STATIC_RON_OHM]])
        offset, noise = comparator_run.result() if with_comparator else (0.0, 0.0)
    lag = extra_lag(held.delay, ron, cap_p, cap_n) if dynamic else 0.0
    return {"extra_lag_s": lag,
            "vref": corner.vref, "kelvin": corner.temp + 273.15,
            "weights_p": numpy.array(weights.weights_p), "weights_n": numpy.array(weights.weights_n),
            "cap_p": cap_p, "cap_n": cap_n, "ron": ron,
            "held_inputs": HELD_INPUTS.copy(), "held": held.held, "droop": held.droop,
            "held_read_s": READ_AFTER, "offset": offset, "noise": noise,
            "held_trial": held.trial, "source_ohm": SOURCE_OHM, "cx_share": (weights.cx_share_p, weights.cx_share_n),
            "memory": held.memory}


def extra_lag(delay, ron, cap_p, cap_n):
    """The measured lag less the RC lag that the model's tracking already gives at mid-scale.

    The on-resistance times the top-plate capacitance leaves out the middle node's
    capacitance and the switches' own, so the transistors lag a little more.
    """
    ron = numpy.asarray(ron, dtype=float)
    lag_p = (numpy.interp(COMMON_MODE, ron[:, 0], ron[:, 1]) + SOURCE_OHM) * cap_p
    lag_n = (numpy.interp(COMMON_MODE, ron[:, 0], ron[:, 2]) + SOURCE_OHM) * cap_n
    return float(delay - (lag_p + lag_n) / 2)


# Parameter file for the model, one named line a quantity. The last four are optional, so
# older files still load: the trial-state held values (the held ones stand in), the
# source resistance, the extra lag and the memory of each side (0 if absent).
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
    if "held_trial" in parameters:
        if len(parameters["held_trial"]) != len(parameters["held_inputs"]):
            raise BenchError("the trial-state held values do not match the held inputs")
        lines.append("held_trial " + " ".join(f"{value:.9e}" for value in parameters["held_trial"]))
    if "source_ohm" in parameters:
        lines.append(f"source_ohm {parameters['source_ohm']:.6g}")
    if "extra_lag_s" in parameters:
        lines.append(f"extra_lag {parameters['extra_lag_s'] * 1e9:.6f}")
    if "memory" in parameters:
        lines.append("memory " + " ".join(f"{value:.6e}" for value in parameters["memory"]))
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
