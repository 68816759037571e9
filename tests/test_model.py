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


# Residues, trial-state held values and the tracking record
FREQUENCY = 15 / 32 * 1e6
PEAK = 1.0


def test_residues_of_the_ideal_converter(ideal):
    # 0.3 V is 128 codes above mid-scale, so D = 383 leaves exactly one code below zero
    codes, residues = ideal.convert_residues(8, 8, [0.3, -0.5, 0.0101])
    assert list(codes) == [640, 298, 516]
    step = 2.4 / 1024
    assert residues == pytest.approx([0.3 - 129 * step, -0.5 + 213 * step, 0.0101 - 5 * step], abs=1e-6)
    assert all(-step <= residue <= 0 for residue in residues)


def test_residues_follow_the_held_gain(tmp_path):
    path = write(tmp_path)
    text = path.read_text().splitlines()
    half = [line if not line.startswith("held ") else
            " ".join(line.split()[:2] + [f"{float(line.split()[2]) / 2:.9e}"] + line.split()[3:]) for line in text]
    path.write_text("\n".join(half) + "\n")
    codes, residues = Model(path, tmp_path / "run").convert_residues(8, 8, [0.602])
    assert list(codes) == [640]
    assert residues[0] == pytest.approx(0.301 - 129 * 2.4 / 1024, abs=1e-6)


def test_the_track_job_samples_the_sine_at_its_holds(ideal):
    first = 256.5e-9
    values = ideal.track(8, 8, PEAK, FREQUENCY, 6, first)
    expected = PEAK * numpy.sin(2 * numpy.pi * FREQUENCY * (first + 1e-6 * numpy.arange(6)))
    # 0.1 ns of lag through 100 ohm and 1 pF at a slope of at most 2.9 V/us
    assert values == pytest.approx(expected, abs=4e-4)
    later = ideal.track(8, 8, PEAK, FREQUENCY, 6, first + 100e-9)
    assert numpy.max(numpy.abs(later - values)) > 0.1


def test_the_source_resistance_adds_lag(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text() + "source_ohm 1000\n")
    values = Model(path, tmp_path / "run").track(8, 8, PEAK, FREQUENCY, 4, 256.5e-9)
    times = 256.5e-9 + 1e-6 * numpy.arange(4)
    # 1.1 kohm and 1 pF lag the held value by 1.1 ns
    lagged = PEAK * numpy.sin(2 * numpy.pi * FREQUENCY * (times - 1.1e-9))
    assert values == pytest.approx(lagged, abs=2e-4)


def test_the_extra_lag_delays_the_held_value(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text() + "source_ohm 900\nextra_lag 0.5\n")
    values = Model(path, tmp_path / "run").track(8, 8, PEAK, FREQUENCY, 4, 256.5e-9)
    times = 256.5e-9 + 1e-6 * numpy.arange(4)
    # 1 ns of RC and 0.5 ns more
    lagged = PEAK * numpy.sin(2 * numpy.pi * FREQUENCY * (times - 1.5e-9))
    assert values == pytest.approx(lagged, abs=2e-4)


@pytest.mark.parametrize("text", ["", "1e-3\n", "1e-3 x\n2e-3 0.1\n", "1e-3 nan\n2e-3 0.1\n", "1e-3 0.1 5\n2e-3 0.1\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    from eiscap.model import read_values
    path = tmp_path / "run.values"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_values(path, 2)


def test_a_missing_values_file_fails(tmp_path):
    from eiscap.model import read_values
    with pytest.raises(BenchError, match="missing"):
        read_values(tmp_path / "absent.values", 2)


def test_a_track_job_without_its_hold_fails(ideal):
    with pytest.raises(BenchError, match="model failed"):
        ideal.run([f"track 8 8 {PEAK} {FREQUENCY} 4"], 4)


def test_tracking_agreement_reads_the_rms_in_lsb(monkeypatch, tmp_path):
    from eiscap import model as model_runs
    inputs = numpy.linspace(-1.5, 1.5, 16)
    ideal_parameters = {
        "vref": 1.2, "kelvin": 0.0, "weights_p": numpy.array([IDEAL] * 16), "weights_n": numpy.array([IDEAL] * 16),
        "cap_p": 1e-12, "cap_n": 1e-12, "ron": numpy.array([[0.3, 100.0, 100.0], [1.5, 100.0, 100.0]]),
        "held_inputs": inputs, "held": inputs, "droop": numpy.zeros(16), "held_read_s": 2.125e-7,
        "offset": 0.0, "noise": 0.0, "held_trial": inputs}
    monkeypatch.setattr(blocks, "parameters", lambda corner, folder, trims, with_comparator: ideal_parameters)
    first = 256.5e-9
    times = first + 1e-6 * numpy.arange(32)
    held = PEAK * numpy.sin(2 * numpy.pi * FREQUENCY * times)
    same = model_runs.tracking_agreement(None, tmp_path / "same", held, PEAK, FREQUENCY, first, 2, 1e-6, 8)
    assert same.rms < 0.15
    # one LSB of the DAC at the top plates is 2.34 mV, and every held value 2 LSB high reads 2
    step = blocks.volts_per_code(IDEAL, IDEAL, 1.2)
    high = model_runs.tracking_agreement(None, tmp_path / "high", held + 2 * step, PEAK, FREQUENCY, first, 2, 1e-6, 8)
    assert high.rms == pytest.approx(2.0, abs=0.15)
    assert numpy.mean(high.differences) == pytest.approx(-2.0, abs=0.15)
    with pytest.raises(BenchError, match="once a frame"):
        model_runs.tracking_agreement(None, tmp_path / "slow", held, PEAK, FREQUENCY, first, 2, 2e-6, 8)
    with pytest.raises(BenchError, match="trim code"):
        model_runs.tracking_agreement(None, tmp_path / "trim", held, PEAK, FREQUENCY, first, 2, 1e-6, 7)


def test_residues_start_from_a_settled_plate(tmp_path):
    # 50 kohm and 1 pF leave e^-5 of each step after 250 ns of tracking
    path = write(tmp_path)
    text = path.read_text().replace("ron 0.300000 100 100", "ron 0.300000 50000 50000")
    path.write_text(text.replace("ron 1.500000 100 100", "ron 1.500000 50000 50000"))
    slow = Model(path, tmp_path / "run", quiet=True)
    codes, residues = slow.convert_residues(8, 8, [-1.0, 1.0])
    assert codes[1] == ideal_code(1.0)
    assert residues[1] == pytest.approx(1.0 - (ideal_code(1.0) - 511) * LSB, abs=1e-4)
    # one frame after -1 V the plates still lag by 13 mV, about 6 codes
    unsettled, _ = slow.run(["dc 8 8 -1.0", "dc 8 8 1.0"], 2, values=True)
    assert codes[1] - unsettled[1] in range(4, 9)


def test_the_memory_pulls_each_sample_toward_the_one_before(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text() + "memory 5e-3 3e-3\n")
    values = Model(path, tmp_path / "run").track(8, 8, PEAK, FREQUENCY, 5, 256.5e-9)
    times = 256.5e-9 + 1e-6 * numpy.arange(5)
    # 100 ohm and 1 pF lag the plates by 0.1 ns
    inputs = PEAK * numpy.sin(2 * numpy.pi * FREQUENCY * (times - 0.1e-9))
    # each plate moved by half the difference, up on one side and down on the other
    expected = inputs[1:] + (5e-3 + 3e-3) * (inputs[:-1] - inputs[1:]) / 2
    assert values[1:] == pytest.approx(expected, abs=2e-5)
    assert not values[1:] == pytest.approx(inputs[1:], abs=2e-5)
