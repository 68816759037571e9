#!/usr/bin/env python3
"""Types out model_ideal.params: model parameters of an ideal converter, for the logic bench and tests.

Binary step weights (one code is 2.4 V / 1024 at the input), unity held gain, no droop,
offset or noise, and a sampler much faster than the frame. The temperature is 0 K because
the model adds kT/C of both plates to the held value, 91 uV rms at 300 K with 1 pF, which
would move inputs close to a code edge across it.
"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from eiscap import blocks  # noqa: E402

END_POINT = 1.3


def ideal():
    weights = numpy.array([[2.0 ** bit / 1024 for bit in range(10)] for _ in range(16)])
    inputs = numpy.linspace(-END_POINT, END_POINT, 16)
    ron = numpy.array([[vin, 100.0, 100.0] for vin in numpy.linspace(0.3, 1.5, 121)])
    return {"vref": 1.2, "kelvin": 0.0, "weights_p": weights, "weights_n": weights,
            "cap_p": 1e-12, "cap_n": 1e-12, "ron": ron, "held_inputs": inputs, "held": inputs,
            "droop": numpy.zeros(16), "held_read_s": 593.75e-9, "offset": 0.0, "noise": 0.0}


if __name__ == "__main__":
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("model_ideal.params")
    blocks.write_parameters(ideal(), output)
