"""A behavioural split-array SAR with known step weights, for the trim and density tests."""

import numpy

BITS = 10
CODES = 1 << BITS
TRIM_CODES = 16
UNIT = 1e-3

# Step of one side's segment error for each trim bit, in LSB, deliberately not binary
TRIM_BIT_STEPS = (0.30, 0.70, 1.80, 3.50)


def side_weights(lsb_gain, msb_errors=None):
    """Step weights of one side, the LSB segment scaled by lsb_gain and each MSB by its own error."""
    msb_errors = msb_errors or {}
    weights = []
    for bit in range(BITS):
        scale = lsb_gain if bit < 5 else 1.0 + msb_errors.get(bit, 0.0)
        weights.append(2 ** bit * UNIT * scale)
    return weights


def side_error(code, zero_code, bit_steps=TRIM_BIT_STEPS):
    """Segment error of one side at a trim code, in LSB, zero at zero_code (fractional codes allowed)."""
    def reach(value):
        whole = int(numpy.floor(value))
        level = sum(step for bit, step in enumerate(bit_steps) if whole >> bit & 1)
        if value == whole:
            return level
        above = sum(step for bit, step in enumerate(bit_steps) if (whole + 1) >> bit & 1)
        return level + (value - whole) * (above - level)
    return reach(code) - reach(zero_code)


def trim_table(zero_code, bit_steps=TRIM_BIT_STEPS, msb_errors=None):
    """Step weights [trim][bit] of one side whose segment error crosses zero at zero_code.

    One side's segment error is 31 (1 - g) for an LSB segment gain g, and raising the
    trim code lightens the segment.
    """
    return [side_weights(1.0 - side_error(code, zero_code, bit_steps) / 31, msb_errors)
            for code in range(TRIM_CODES)]


def linear_table(zero_code, step=0.42):
    """Step weights [trim][bit] of one side with an even step a trim code."""
    return [side_weights(1.0 - step * (code - zero_code) / 31) for code in range(TRIM_CODES)]


class SplitSar:
    """Differential SAR whose DAC levels come from the step weights of both sides.

    Decisions are taken against DOUT-space levels, so that the width of output code 512
    is bit 9 less bits 0 to 8, as in trim.segment_error. Every comparison sees its own
    comparator noise, and the offset moves every code.
    """

    def __init__(self, weights_p, weights_n, lsb_v=1.295 / 512, offset_lsb=0.0, noise_lsb=0.1, seed=1):
        self.weights_p = weights_p
        self.weights_n = weights_n
        self.lsb_v = lsb_v
        self.offset_lsb = offset_lsb
        self.noise_lsb = noise_lsb
        self.random = numpy.random.default_rng(seed)
        self.calls = 0
        self.conversions = 0

    def levels(self, trim_p, trim_n):
        """Level of every code's bit sum in LSB, with the MSB unit (bit 8 / 256) as one LSB."""
        side_p = numpy.array(self.weights_p[trim_p])
        side_n = numpy.array(self.weights_n[trim_n])
        weights = (side_p + side_n) / ((side_p[8] + side_n[8]) / 256)
        codes = numpy.arange(CODES)
        bits = (codes[:, None] >> numpy.arange(BITS)) & 1
        return bits @ weights

    def __call__(self, trim_p, trim_n, inputs):
        self.calls += 1
        inputs = numpy.asarray(inputs, dtype=float)
        self.conversions += inputs.size
        level = self.levels(trim_p, trim_n)

        # input zero at the middle of the DAC range, so code 512 moves with the trim
        middle = level[CODES - 2] / 2
        signal = inputs / self.lsb_v + self.offset_lsb
        codes = numpy.zeros(inputs.size, dtype=int)
        for bit in range(BITS - 1, -1, -1):
            threshold = level[codes] + level[(1 << bit) - 1] - middle
            noise = self.random.normal(0.0, self.noise_lsb, inputs.size) if self.noise_lsb else 0.0
            codes |= (signal + noise >= threshold).astype(int) << bit
        return codes
