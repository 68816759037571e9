"""CDAC step weights from an AC block simulation, and the nominal trim codes they give."""

from itertools import product

from .bench import run_deck

BITS = 10
TRIM_CODES = 16

# Half the differential step of one trim code, about 0.21 LSB
CLOSE_ENOUGH = 0.12


def weights_deck(corner, side):
    """AC deck that drives VREF with 1 V and reads TOP for each bit and trim code alone.

    The LSB top plate is reset to RAIL in the real frame, so RAIL gets its own quiet
    source here. TOP is held at the common mode through 1 Tohm.
    """
    rail = 0.0 if side == "p" else corner.vref
    lines = [f"cdac step weights, {side} side", corner.includes("spice/cdac.spice"),
             f"Vdd vdd 0 {corner.vdd}", f"Vref vref 0 dc {corner.vref} ac 1", f"Vrail rail 0 {rail}",
             "Vsample sample 0 0", "Vin vin 0 0.9", "Rtop top topdc 1e12", "Vtop topdc 0 0.9"]
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(BITS)]
    lines += [f"Vt{bit} t{bit} 0 0" for bit in range(4)]
    lines.append("Xdac top vin " + " ".join(f"d{bit}" for bit in range(BITS - 1, -1, -1))
                 + " sample t3 t2 t1 t0 rail vref vdd 0 cdac")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for trim in range(TRIM_CODES):
        lines += _trim_states(corner, trim, [("top", "")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _trim_states(corner, trim, readings):
    """AC runs at one trim code, every bit low and then each bit alone, with TOP as re and im.

    With every bit low VREF still reaches TOP through the drivers' off pull-ups, most of
    all at ff, 125 C and 1.62 V, so each step weight is read against that state. A
    transient step never sees the common part, because it is there before and after.
    """
    lines = [f"alter vt{bit} dc = {corner.vdd if trim >> bit & 1 else 0}" for bit in range(4)]
    for state in ["base"] + list(range(BITS)):
        if state != "base":
            lines.append(f"alter vd{state} dc = {corner.vdd}")
        lines.append("ac lin 1 1meg 1meg")
        for node, prefix in readings:
            name = f"w{prefix}_{trim}_{state}"
            lines += [f"let {name}_re = real(v({node}))", f"let {name}_im = imag(v({node}))",
                      f"echo \"figure {name}_re = $&{name}_re\"", f"echo \"figure {name}_im = $&{name}_im\""]
        lines.append("destroy")
        if state != "base":
            lines.append(f"alter vd{state} dc = 0")
    return lines


def _steps(figures, prefix):
    """Step weights [trim][bit], each the magnitude of its change of TOP from the base state."""
    def phasor(trim, state):
        name = f"w{prefix}_{trim}_{state}"
        return complex(figures[f"{name}_re"], figures[f"{name}_im"])
    return [[abs(phasor(trim, bit) - phasor(trim, "base")) for bit in range(BITS)] for trim in range(TRIM_CODES)]


def side_weights(corner, side, folder):
    figures = run_deck(folder, f"weights_{side}", weights_deck(corner, side), timeout=600)
    return _steps(figures, "")


def midscale_step(weights):
    """DAC step from D = 511 to D = 512 and the reference LSB, in volts at TOP.

    The reference is bit 8 over 256, one capacitor of the MSB array, so it does not
    depend on the LSB segment that the trim moves.
    """
    step = weights[9] - sum(weights[:9])
    return step, weights[8] / 256


def segment_error(weights_p, weights_n):
    """Differential segment gain error in LSB, the width of code 512 less one LSB."""
    step_p, lsb_p = midscale_step(weights_p)
    step_n, lsb_n = midscale_step(weights_n)
    return (step_p + step_n) / (lsb_p + lsb_n) - 1


def nominal_trim(weights_p, weights_n):
    """Trim codes (P, N) with the smallest differential segment error, and that error.

    The two codes stay within one step of each other, which still resolves the
    differential error to about 0.11 LSB and keeps both sides near their own zero.
    """
    pairs = [codes for codes in product(range(TRIM_CODES), repeat=2) if abs(codes[0] - codes[1]) <= 1]
    best = min(pairs, key=lambda codes: abs(segment_error(weights_p[codes[0]], weights_n[codes[1]])))
    return best, segment_error(weights_p[best[0]], weights_n[best[1]])


def best_trim(weights_p, weights_n):
    """Trim codes (P, N) for the smallest differential segment error over every pair, and that error.

    Mismatch can move one side far from the other, so no pair is ruled out. Pairs within
    CLOSE_ENOUGH of the best error count as equal, and of those the closest codes win,
    which keeps both sides near their own zero.
    """
    pairs = list(product(range(TRIM_CODES), repeat=2))
    errors = {codes: segment_error(weights_p[codes[0]], weights_n[codes[1]]) for codes in pairs}
    least = min(abs(error) for error in errors.values())
    candidates = [codes for codes in pairs if abs(errors[codes]) <= max(least, CLOSE_ENOUGH)]
    best = min(candidates, key=lambda codes: (abs(codes[0] - codes[1]), abs(errors[codes])))
    return best, errors[best]


def corner_trim(corner, folder):
    """Nominal trim codes at a corner from both sides' step weights, and the error they leave."""
    weights_p = side_weights(corner, "p", folder)
    weights_n = side_weights(corner, "n", folder)
    return nominal_trim(weights_p, weights_n)


def pair_weights_deck(corner):
    """AC deck with both sides as two cdac instances, so each side draws its own mismatch.

    Both sides take the same trim code and bit at each step, and TOPP and TOPN are read
    apart, because the sides share only the AC-driven VREF.
    """
    lines = ["cdac step weights, both sides", corner.includes("spice/cdac.spice"),
             f"Vdd vdd 0 {corner.vdd}", f"Vref vref 0 dc {corner.vref} ac 1", f"Vrail rail 0 {corner.vref}",
             "Vsample sample 0 0", "Vin vin 0 0.9",
             "Rtopp topp topdc 1e12", "Rtopn topn topdc 1e12", "Vtop topdc 0 0.9"]
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(BITS)]
    lines += [f"Vt{bit} t{bit} 0 0" for bit in range(4)]
    codes = " ".join(f"d{bit}" for bit in range(BITS - 1, -1, -1))
    lines.append(f"Xdacp topp vin {codes} sample t3 t2 t1 t0 0 vref vdd 0 cdac")
    lines.append(f"Xdacn topn vin {codes} sample t3 t2 t1 t0 rail vref vdd 0 cdac")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for trim in range(TRIM_CODES):
        lines += _trim_states(corner, trim, [("topp", "p"), ("topn", "n")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pair_weights(corner, folder):
    """Step weights of both sides from one deck, as (weights_p, weights_n) tables [trim][bit]."""
    figures = run_deck(folder, "weights_pair", pair_weights_deck(corner), timeout=600)
    return tuple(_steps(figures, side) for side in "pn")
