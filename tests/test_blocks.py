import numpy
import pytest

from eiscap import blocks
from eiscap.bench import BenchError, Corner

IDEAL = [2.0 ** bit / 1024 for bit in range(10)]


def corner(tmp_path):
    return Corner({"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/kit/cells.spice",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2"})


# DAC arithmetic
@pytest.mark.parametrize("code, steps", [(512, 0), (513, 1), (511, -1), (768, 256), (0, -512)])
def test_dac_difference_counts_codes_from_the_trial_state(code, steps):
    # one code is 2/1024 of VREF on the difference, both sides together
    assert blocks.dac_difference(code, IDEAL, IDEAL, 1.2) == pytest.approx(steps * 2 / 1024 * 1.2, abs=1e-12)


def test_dac_difference_adds_the_sides():
    light_n = [weight / 2 for weight in IDEAL]
    assert blocks.dac_difference(513, IDEAL, light_n, 1.2) == pytest.approx(1.5 / 1024 * 1.2)
    assert blocks.dac_difference(513, light_n, IDEAL, 1.2) == pytest.approx(1.5 / 1024 * 1.2)


@pytest.mark.parametrize("vin, code", [(0.0, 512), (0.3, 400), (-0.3, 624), (2.0, 0), (-2.0, 1023)])
def test_final_code_falls_as_the_input_rises(vin, code):
    # held gain 1 - 8/32 * 0.5 = 0.875, 2.34375 mV of difference a code
    assert blocks.final_code(vin, IDEAL, IDEAL, 1.2) == code


# Deck order
def test_every_deck_keeps_the_cell_order(tmp_path):
    here = corner(tmp_path)
    for deck in (blocks.weights_deck(here), blocks.capacitance_deck(here), blocks.comparator_deck(here),
                 blocks.held_deck(here, [512] * blocks.HELD_FRAMES)):
        assert blocks.check_order(deck)


def test_held_deck_leaves_off_only_the_latch(tmp_path):
    deck = blocks.held_deck(corner(tmp_path), [512] * blocks.HELD_FRAMES)
    cells = [line.split()[-1] for line in deck.splitlines() if line.startswith("X")]
    assert cells == ["sampler", "cdac", "cdac", "preamp"]


@pytest.mark.parametrize("cells", [["cdac", "sampler", "cdac", "preamp"], ["sampler", "cdac", "preamp", "cdac"],
                                   ["sampler", "cdac", "cdac"], []])
def test_a_deck_out_of_order_or_short_fails(cells):
    deck = "\n".join(f"X{index} a b {cell}" for index, cell in enumerate(cells))
    with pytest.raises(BenchError, match="fixed order"):
        blocks.check_order(deck)


def test_kit_devices_may_only_follow_the_blocks():
    blocks_only = ["Xs a b sampler", "Xp a b cdac", "Xn a b cdac", "Xa a b preamp"]
    kit = "Xk a b 0 sky130_fd_pr__res_high_po_0p35 l=26"
    assert blocks.check_order("\n".join(blocks_only + [kit]))
    with pytest.raises(BenchError, match="after a kit device"):
        blocks.check_order("\n".join(blocks_only[:2] + [kit] + blocks_only[2:]))
    with pytest.raises(BenchError, match="fixed order"):
        blocks.check_order("\n".join([kit]))


def test_comparator_deck_adds_the_noise_of_both_loads(tmp_path):
    deck = blocks.comparator_deck(corner(tmp_path))
    lines = deck.splitlines()
    for side in ("p", "n"):
        assert f"Fnoise{side} vdd pre{side} Vnoise{side} 1" in lines
        assert f"alter rnoise{side} = $&load{side}" in lines
    # the operating resistance is set before the noise run reads it
    assert lines.index("alter rnoisen = $&loadn") < next(i for i, line in enumerate(lines) if line.startswith("noise "))


# Held transfer from the deck's figures
def fake_held(monkeypatch, residues, early_offset=0.0):
    def run_deck(folder, name, text, timeout):
        figures = {}
        for frame, residue in enumerate(residues):
            figures[f"held_{frame}"] = residue
            figures[f"early_{frame}"] = residue - early_offset
        return figures
    monkeypatch.setattr(blocks, "run_deck", run_deck)


def test_held_value_is_the_residue_less_the_dac(monkeypatch, tmp_path):
    residues = [0.001 * (frame - 8) for frame in range(blocks.HELD_FRAMES)]
    fake_held(monkeypatch, residues, early_offset=1e-6)
    weights = [IDEAL] * 16
    held, slope, codes = blocks.held_transfer(corner(tmp_path), weights, weights, tmp_path)
    for frame, code in enumerate(codes):
        expected = residues[frame] - (code - 512) * 2 / 1024 * 1.2
        assert held[frame] == pytest.approx(expected, abs=1e-12)
    # a positive input ends on a low code, so its held difference is positive
    assert held[-1] > 0 > held[0]
    assert numpy.allclose(slope, 1e-6 / (blocks.READ_AFTER - blocks.DROOP_FROM))


def test_a_residue_far_from_zero_fails(monkeypatch, tmp_path):
    residues = [0.0] * blocks.HELD_FRAMES
    residues[3] = 0.2
    fake_held(monkeypatch, residues)
    with pytest.raises(BenchError, match="held frame 3"):
        blocks.held_transfer(corner(tmp_path), [IDEAL] * 16, [IDEAL] * 16, tmp_path)


# Parameter file
def parameters():
    inputs = numpy.linspace(-1.2, 1.2, 16)
    return {"vref": 1.2, "kelvin": 300.15, "weights_p": numpy.array([IDEAL] * 16),
            "weights_n": numpy.array([IDEAL] * 16), "cap_p": 7e-13, "cap_n": 6.9e-13,
            "ron": numpy.array([[0.3, 100.0, 110.0], [1.5, 200.0, 210.0]]), "held_inputs": inputs,
            "held": 0.82 * inputs, "droop": numpy.zeros(16), "held_read_s": 2.125e-7, "offset": -3e-5, "noise": 2e-4}


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model.params"
    blocks.write_parameters(parameters(), path)
    values = blocks.read_parameters(path)
    assert values["weights_p_15"][0] == pytest.approx(IDEAL)
    assert values["cap_n"] == [[pytest.approx(6.9e-13)]]
    assert values["ron"][1] == pytest.approx([1.5, 200.0, 210.0])
    assert len(values["held"]) == 16
    assert values["held_read"] == [[pytest.approx(212.5)]]


@pytest.mark.parametrize("line", ["weights_p_0 1 2 x", "Held 1 2", "noise", "offset nan"])
def test_a_garbled_parameter_line_fails(tmp_path, line):
    path = tmp_path / "model.params"
    path.write_text("vref 1.2\n" + line + "\n")
    with pytest.raises(BenchError):
        blocks.read_parameters(path)
