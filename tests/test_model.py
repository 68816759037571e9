import math

import numpy
import pytest

from eiscap import blocks, spectrum
from eiscap.bench import BenchError
from eiscap.model import Model

LSB = 2.4 / 1024
IDEAL = [2.0 ** bit / 1024 for bit in range(10)]


def ideal_code(vin):
    return int(min(1023, max(0, math.floor(vin / LSB) + 512)))


def write(tmp_path, name="model.params", weights_p=None, noise=0.0, kelvin=0.0):
    inputs = numpy.linspace(-1.5, 1.5, 16)
    table = numpy.array([IDEAL] * 16) if weights_p is None else weights_p
    path = tmp_path / name
    blocks.write_parameters({
        "vref": 1.2, "kelvin": kelvin, "weights_p": table, "weights_n": numpy.array([IDEAL] * 16),
        "cap_p": 1e-12, "cap_n": 1e-12, "ron": numpy.array([[0.3, 100.0, 100.0], [1.5, 100.0, 100.0]]),
        "held_inputs": inputs, "held": inputs, "droop": numpy.zeros(16), "held_read_s": 2.125e-7,
        "offset": 0.0, "noise": noise}, path)
    return path


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return Model(write(folder), folder / "run")


def test_ideal_codes_and_the_first_frame(ideal):
    # the first input is converted in the frame that starts at reset
    inputs = [1.19, 0.3, -1.0, 0.0005, -0.0005, 2.0, -2.0]
    assert ideal.convert(8, 8, inputs) == [ideal_code(vin) for vin in inputs]


def test_ideal_ramp_gives_every_code(ideal):
    codes = ideal.ramp(8, 8, -1.25, 1.25, 4000)
    assert sorted(set(codes)) == list(range(1024))
    assert codes == sorted(codes)


def test_ideal_sine_has_the_quantisation_sndr(ideal):
    # 6.02 * 10 + 1.76 - 1 dB for a -1 dBFS tone of an ideal 10-bit converter
    record = ideal.sine(8, 8, 1.2 * 10 ** (-1 / 20), 1021 / 2048 * 1e6, 2048)
    assert spectrum.sndr_db(record, 1021) == pytest.approx(60.96, abs=0.6)


def test_trim_pins_pick_their_weights(tmp_path):
    # at trim code 3 the P side is twice as heavy, so each code is worth 2/3 as much input
    table = numpy.array([IDEAL] * 16)
    table[3] = numpy.array(IDEAL) * 2
    model = Model(write(tmp_path, weights_p=table), tmp_path / "run")
    assert model.convert(8, 8, [0.3]) == [ideal_code(0.3)]
    assert model.convert(3, 8, [0.3]) == [512 + math.floor(0.3 / LSB * 2 / 3)]
    assert model.convert(8, 3, [0.3]) == [ideal_code(0.3)]


def test_quiet_switches_the_noise_off(tmp_path):
    path = write(tmp_path, noise=5 * LSB)
    inputs = [0.1 + 0.013 * index for index in range(40)]
    quiet = Model(path, tmp_path / "quiet", quiet=True).convert(8, 8, inputs)
    noisy = Model(path, tmp_path / "noisy").convert(8, 8, inputs)
    assert quiet == [ideal_code(vin) for vin in inputs]
    assert quiet != noisy
    assert max(abs(a - b) for a, b in zip(quiet, noisy)) < 25


def test_bad_trim_and_missing_parameters_fail(ideal, tmp_path):
    with pytest.raises(BenchError, match="trim code"):
        ideal.convert(16, 8, [0.0])
    with pytest.raises(BenchError, match="model failed"):
        Model(tmp_path / "absent.params", tmp_path / "run").convert(8, 8, [0.0])


def test_a_garbled_parameter_file_fails(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().replace("cap_p", "cap_q"))
    with pytest.raises(BenchError, match="model failed"):
        Model(path, tmp_path / "run").convert(8, 8, [0.0])
