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


@pytest.mark.parametrize("vin, code", [(0.001, 511), (-0.001, 512), (0.301, 407), (-0.301, 616), (2.0, 0), (-2.0, 1023)])
def test_final_code_falls_as_the_input_rises(vin, code):
    # held gain 0.8125, 2.34375 mV of difference a code: 0.301 V holds 104.4 codes
    assert blocks.final_code(vin, IDEAL, IDEAL, 1.2, 0.8125) == code


def test_final_code_follows_the_gain():
    assert blocks.final_code(0.301, IDEAL, IDEAL, 1.2, 0.5) == 447
    assert blocks.final_code(0.301, IDEAL, IDEAL, 1.2, 1.0) == 383


def test_final_code_leaves_a_residue_under_one_code():
    step = blocks.volts_per_code(IDEAL, IDEAL, 1.2)
    for vin in numpy.linspace(-1.1, 1.1, 37):
        code = blocks.final_code(vin, IDEAL, IDEAL, 1.2, 0.82)
        residue = 0.82 * vin + blocks.dac_difference(code, IDEAL, IDEAL, 1.2)
        assert -step <= residue < step


def test_held_gain_takes_the_mean_cx_share():
    assert blocks.held_gain(0.17, 0.19) == pytest.approx(0.82)


# Deck order
def test_every_deck_keeps_the_cell_order(tmp_path):
    here = corner(tmp_path)
    for deck in (blocks.weights_deck(here), blocks.weights_deck(here, [8]), blocks.capacitance_deck(here), blocks.comparator_deck(here),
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


# Step weights and the Cx share from the deck's figures
def fake_weights(monkeypatch, trims, cx=(0.17, 0.18)):
    def run_deck(folder, name, text, timeout, shared=False):
        figures = {"cx_p": cx[0], "cx_n": cx[1]}
        for trim in trims:
            for side, scale in (("p", 1.0), ("n", 1.1)):
                figures[f"w{side}_{trim}_base_re"] = 0.01
                figures[f"w{side}_{trim}_base_im"] = 0.0
                for bit in range(10):
                    figures[f"w{side}_{trim}_{bit}_re"] = 0.01 + scale * (trim + 1) * IDEAL[bit]
                    figures[f"w{side}_{trim}_{bit}_im"] = 0.0
        return figures
    monkeypatch.setattr(blocks, "run_deck", run_deck)


def test_weights_of_one_trim_fill_every_row(monkeypatch, tmp_path):
    fake_weights(monkeypatch, [8])
    weights = blocks.step_weights(corner(tmp_path), tmp_path, trims=[8])
    assert len(weights.weights_p) == 16
    assert weights.weights_p[0] == pytest.approx([9 * w for w in IDEAL])
    assert weights.weights_n[15] == pytest.approx([9.9 * w for w in IDEAL])
    assert (weights.cx_share_p, weights.cx_share_n) == (0.17, 0.18)


def test_weights_of_every_trim_keep_their_rows(monkeypatch, tmp_path):
    fake_weights(monkeypatch, range(16))
    weights = blocks.step_weights(corner(tmp_path), tmp_path)
    assert weights.weights_p[3] == pytest.approx([4 * w for w in IDEAL])
    assert weights.weights_p[12] == pytest.approx([13 * w for w in IDEAL])


@pytest.mark.parametrize("cx", [(0.0, 0.17), (0.17, 0.6)])
def test_a_cx_share_outside_a_fraction_fails(monkeypatch, tmp_path, cx):
    fake_weights(monkeypatch, [8], cx)
    with pytest.raises(BenchError, match="Cx shares"):
        blocks.step_weights(corner(tmp_path), tmp_path, trims=[8])


# Held transfer from the deck's figures
def fake_held(monkeypatch, residues, early_offset=0.0, trial=None, lag=1e-9, memory_figures=None):
    """Deck figures with a trial-state gain of 0.8 and slewing frames that lag by lag."""
    trial = list(0.8 * blocks.HELD_INPUTS) if trial is None else list(trial)
    trial += [-0.8 * slope * lag for slope in blocks.SLEW_SLOPES]
    if memory_figures is None:
        memory_figures = {"topp_first": 0.4, "topn_first": 1.4, "topp_after_high": 0.4, "topn_after_high": 1.4,
                          "topp_last": 1.4, "topn_last": 0.4, "topp_after_low": 1.4, "topn_after_low": 0.4}

    def run_deck(folder, name, text, timeout, shared=False):
        figures = {}
        for frame, value in enumerate(trial):
            residue = residues[frame] if frame < len(residues) else 0.0
            figures[f"held_{frame}"] = residue
            figures[f"early_{frame}"] = residue - early_offset
            figures[f"trial_{frame}"] = value
        figures.update(memory_figures)
        return figures
    monkeypatch.setattr(blocks, "run_deck", run_deck)


def weights(cx=0.1875):
    return blocks.StepWeights([IDEAL] * 16, [IDEAL] * 16, cx, cx)


def test_held_value_is_the_residue_less_the_dac(monkeypatch, tmp_path):
    residues = [0.001 * (frame - 8) for frame in range(blocks.HELD_FRAMES)]
    trial = [0.1 * frame for frame in range(blocks.HELD_FRAMES)]
    fake_held(monkeypatch, residues, early_offset=1e-6, trial=trial, lag=2e-9)
    result = blocks.held_transfer(corner(tmp_path), weights(), tmp_path)
    for frame, code in enumerate(result.codes):
        expected = residues[frame] - (code - 512) * 2 / 1024 * 1.2
        assert result.held[frame] == pytest.approx(expected, abs=1e-12)
    # a positive input ends on a low code, so its held difference is positive
    assert result.held[-1] > 0 > result.held[0]
    assert numpy.allclose(result.droop, 1e-6 / (blocks.READ_AFTER - blocks.DROOP_FROM))
    assert result.trial == pytest.approx(trial)
    # the trial table rises 0.1 V a frame, against 0.8 V a volt in the slewing frames
    gain = 0.1 / (blocks.HELD_INPUTS[1] - blocks.HELD_INPUTS[0])
    assert result.delay == pytest.approx(2e-9 * 0.8 / gain)


@pytest.mark.parametrize("lag", [0.4e-9, -0.3e-9, 3e-9])
def test_the_slewing_frames_give_the_lag(monkeypatch, tmp_path, lag):
    fake_held(monkeypatch, [0.0] * blocks.HELD_FRAMES, lag=lag)
    assert blocks.held_transfer(corner(tmp_path), weights(), tmp_path).delay == pytest.approx(lag)


def test_an_implausible_lag_fails(monkeypatch, tmp_path):
    fake_held(monkeypatch, [0.0] * blocks.HELD_FRAMES, lag=-20e-9)
    with pytest.raises(BenchError, match="lag"):
        blocks.held_transfer(corner(tmp_path), weights(), tmp_path)


def test_extra_lag_takes_off_the_rc_lag_at_mid_scale():
    # 900 ohm at 0.9 V on P and 1100 on N, 100 ohm of source, 1 pF: 1.1 ns of RC lag
    ron = numpy.array([[0.3, 500.0, 700.0], [0.9, 900.0, 1100.0], [1.5, 500.0, 700.0]])
    assert blocks.extra_lag(1.5e-9, ron, 1e-12, 1e-12) == pytest.approx(0.4e-9)
    assert blocks.extra_lag(0.8e-9, ron, 1e-12, 1e-12) == pytest.approx(-0.3e-9)


def test_held_codes_come_from_the_cx_share(monkeypatch, tmp_path):
    fake_held(monkeypatch, [0.0] * blocks.HELD_FRAMES)
    light = blocks.held_transfer(corner(tmp_path), weights(0.1), tmp_path).codes
    heavy = blocks.held_transfer(corner(tmp_path), weights(0.3), tmp_path).codes
    # a larger share holds less of the input, so the end codes sit nearer mid-scale
    assert light[0] > heavy[0] > 512 > heavy[-1] > light[-1]
    gain = blocks.held_gain(0.1, 0.1)
    assert light[-1] == blocks.final_code(blocks.HELD_INPUTS[-1], IDEAL, IDEAL, 1.2, gain)


def test_a_residue_far_from_zero_fails(monkeypatch, tmp_path):
    residues = [0.0] * blocks.HELD_FRAMES
    residues[3] = 0.02
    fake_held(monkeypatch, residues)
    with pytest.raises(BenchError, match="held frame 3"):
        blocks.held_transfer(corner(tmp_path), weights(), tmp_path)


def test_the_held_deck_drives_sample_with_the_logic_edges(tmp_path):
    deck = blocks.held_deck(corner(tmp_path), [512] * blocks.HELD_FRAMES)
    sample = next(line for line in deck.splitlines() if line.startswith("Vsample"))
    assert sample.split()[1] == "sample"
    times = [float(value) for value in sample[sample.index("(") + 1:-1].split()[::2]]
    edges = [later - earlier for earlier, later in zip(times, times[1:]) if later - earlier < 1e-9]
    assert edges and all(edge == pytest.approx(100e-12) for edge in edges)
    assert "trial_17" in deck


def test_the_slewing_frames_cross_zero_at_the_fall_of_sample(tmp_path):
    deck = blocks.held_deck(corner(tmp_path), [512] * blocks.HELD_FRAMES)
    source = next(line for line in deck.splitlines() if line.startswith("Vinp "))
    values = [float(value) for value in source[source.index("(") + 1:-1].split()]
    times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
    frames = blocks.HELD_FRAMES + len(blocks.SLEW_SLOPES)
    for index, slope in enumerate(blocks.SLEW_SLOPES):
        frame = blocks.HELD_WARM_UP + blocks.HELD_FRAMES + index
        fall = blocks.START + frame * blocks.FRAME + blocks.TRACK + blocks.LOGIC_EDGE / 2
        assert numpy.interp(fall, times, levels) == pytest.approx(blocks.COMMON_MODE, abs=1e-6)
        later = numpy.interp(fall + 1e-9, times, levels)
        assert later - blocks.COMMON_MODE == pytest.approx(slope / 2 * 1e-9, abs=1e-6)
    assert frames == 18


def test_the_held_deck_reads_no_warm_up_frame(tmp_path):
    deck = blocks.held_deck(corner(tmp_path), [512] * blocks.HELD_FRAMES)
    first_hold = blocks.START + blocks.HELD_WARM_UP * blocks.FRAME + blocks.TRACK
    read = next(line for line in deck.splitlines() if line.startswith("meas tran trial_0 "))
    assert float(read.split("at=")[1]) == pytest.approx(first_hold + blocks.TRIAL_READ_AFTER)
    source = next(line for line in deck.splitlines() if line.startswith("Vinp "))
    values = [float(value) for value in source[source.index("(") + 1:-1].split()]
    times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
    first = blocks.COMMON_MODE + blocks.HELD_INPUTS[0] / 2
    assert numpy.allclose(levels[times <= first_hold], first)
    assert "trial_20" in deck and "trial_21" not in deck


# Parameter file
def parameters():
    inputs = numpy.linspace(-1.2, 1.2, 16)
    return {"vref": 1.2, "kelvin": 300.15, "weights_p": numpy.array([IDEAL] * 16),
            "weights_n": numpy.array([IDEAL] * 16), "cap_p": 7e-13, "cap_n": 6.9e-13,
            "ron": numpy.array([[0.3, 100.0, 110.0], [1.5, 200.0, 210.0]]), "held_inputs": inputs,
            "held": 0.82 * inputs, "droop": numpy.zeros(16), "held_read_s": 2.125e-7, "offset": -3e-5, "noise": 2e-4,
            "held_trial": 0.81 * inputs, "source_ohm": 100}


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model.params"
    blocks.write_parameters(parameters(), path)
    values = blocks.read_parameters(path)
    assert values["weights_p_15"][0] == pytest.approx(IDEAL)
    assert values["cap_n"] == [[pytest.approx(6.9e-13)]]
    assert values["ron"][1] == pytest.approx([1.5, 200.0, 210.0])
    assert len(values["held"]) == 16
    assert values["held_read"] == [[pytest.approx(212.5)]]
    assert values["held_trial"][0] == pytest.approx(0.81 * numpy.linspace(-1.2, 1.2, 16))
    assert values["source_ohm"] == [[100]]


def test_a_trial_table_of_the_wrong_length_is_refused(tmp_path):
    wrong = parameters()
    wrong["held_trial"] = wrong["held_trial"][:15]
    with pytest.raises(BenchError, match="trial-state"):
        blocks.write_parameters(wrong, tmp_path / "model.params")


@pytest.mark.parametrize("line", ["weights_p_0 1 2 x", "Held 1 2", "noise", "offset nan"])
def test_a_garbled_parameter_line_fails(tmp_path, line):
    path = tmp_path / "model.params"
    path.write_text("vref 1.2\n" + line + "\n")
    with pytest.raises(BenchError):
        blocks.read_parameters(path)


def test_the_held_deck_reads_the_memory_frames(tmp_path):
    deck = blocks.held_deck(corner(tmp_path), [512] * blocks.HELD_FRAMES)
    source = next(line for line in deck.splitlines() if line.startswith("Vinp "))
    values = [float(value) for value in source[source.index("(") + 1:-1].split()]
    times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
    reads = {line.split()[2]: float(line.split("at=")[1]) for line in deck.splitlines() if line.startswith("meas tran top")}
    assert set(reads) == {f"top{side}_{name}" for side in "pn" for name in ("first", "last", "after_high", "after_low")}
    low = blocks.COMMON_MODE + blocks.HELD_INPUTS[0] / 2
    high = blocks.COMMON_MODE + blocks.HELD_INPUTS[-1] / 2

    def level(time):
        return numpy.interp(time - blocks.TRIAL_READ_AFTER - 1e-9, times, levels)

    assert level(reads["topp_after_low"]) == pytest.approx(high, abs=1e-5)
    assert level(reads["topp_after_low"] - blocks.FRAME) == pytest.approx(low, abs=1e-5)
    assert level(reads["topp_after_high"]) == pytest.approx(low, abs=1e-5)
    assert level(reads["topp_after_high"] - blocks.FRAME) == pytest.approx(high, abs=1e-5)
    assert level(reads["topp_last"]) == pytest.approx(high, abs=1e-5)
    assert reads["topp_first"] == pytest.approx(blocks.START + (blocks.HELD_WARM_UP * blocks.FRAME) + blocks.TRACK
                                                + blocks.TRIAL_READ_AFTER)


def test_memory_is_the_shift_per_volt_moved(monkeypatch, tmp_path):
    moved = (blocks.HELD_INPUTS[-1] - blocks.HELD_INPUTS[0]) / 2
    fake_held(monkeypatch, [0.0] * blocks.HELD_FRAMES,
              memory_figures={"topp_first": 0.3, "topn_first": 1.5,
                              "topp_after_high": 0.3 + 3e-4 * moved, "topn_after_high": 1.5 - 4e-4 * moved,
                              "topp_last": 1.5, "topn_last": 0.3,
                              "topp_after_low": 1.5 - 1e-4 * moved, "topn_after_low": 0.3 + 2e-4 * moved})
    held = blocks.held_transfer(corner(tmp_path), weights(), tmp_path)
    assert held.memory == pytest.approx((2e-4, 3e-4))


def test_an_implausible_memory_fails(monkeypatch, tmp_path):
    fake_held(monkeypatch, [0.0] * blocks.HELD_FRAMES,
              memory_figures={"topp_first": 0.3, "topn_first": 1.5, "topp_after_high": 0.4, "topn_after_high": 1.5,
                              "topp_last": 1.5, "topn_last": 0.3, "topp_after_low": 1.5, "topn_after_low": 0.3})
    with pytest.raises(BenchError, match="memory"):
        blocks.held_transfer(corner(tmp_path), weights(), tmp_path)



def test_a_static_held_deck_has_no_slewing_or_memory_frames(tmp_path):
    deck = blocks.held_deck(corner(tmp_path), [512] * blocks.HELD_FRAMES, dynamic=False)
    assert f"trial_{blocks.HELD_FRAMES - 1}" in deck and f"trial_{blocks.HELD_FRAMES}" not in deck
    assert "meas tran topp_" not in deck


def test_a_static_held_transfer_has_no_lag_or_memory(monkeypatch, tmp_path):
    fake_held(monkeypatch, [0.0] * blocks.HELD_FRAMES)
    held = blocks.held_transfer(corner(tmp_path), weights(), tmp_path, dynamic=False)
    assert held.memory == (0.0, 0.0) and held.delay is None
    assert len(held.held) == blocks.HELD_FRAMES
