import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap.bench import BenchError  # noqa: E402
from eiscap.sampler import (  # noqa: E402
    RON_SWEEP,
    droop_lsb,
    fractional_codes,
    read_on_resistance,
    read_ron_table,
    step_per_code,
    weighted_codes,
    write_on_resistance,
)

STEP = 2e-3


# Reading between codes

def test_residue_adds_its_share_of_a_code():
    values = fractional_codes([100, 100, 101], [-0.5 * STEP, 0.25 * STEP, -0.75 * STEP], STEP)
    assert values == pytest.approx([99.5, 100.25, 100.25])


def test_value_is_continuous_across_a_code_edge():
    # an input just under an edge ends with a residue near +1 step on the lower code,
    # and just over it with a residue near 0 on the next code
    below, above = fractional_codes([511, 512], [0.999 * STEP, -0.001 * STEP], STEP)
    assert above - below == pytest.approx(0, abs=1e-9)


def test_residue_out_of_range_fails():
    with pytest.raises(ValueError, match="more than a conversion"):
        fractional_codes([100], [5 * STEP], STEP)


@pytest.mark.parametrize("step", [0.0, -STEP, float("nan")])
def test_bad_step_fails(step):
    with pytest.raises(ValueError, match="step"):
        fractional_codes([100], [0.0], step)


def test_unpaired_residues_fail():
    with pytest.raises(ValueError, match="one value each"):
        fractional_codes([100, 101], [0.0], STEP)


# Code step from the first decision

def test_step_from_both_directions():
    first = numpy.array([-0.8, 0.1, 0.9])
    second = first + numpy.array([+256, -256, -256]) * STEP
    assert step_per_code(first, second) == pytest.approx(STEP)


def test_step_is_the_median():
    first = numpy.zeros(3)
    second = numpy.array([256 * 1.00, 256 * 1.02, 256 * 0.99]) * STEP
    assert step_per_code(first, second) == pytest.approx(STEP)
    assert step_per_code(first, second[::-1]) == pytest.approx(STEP)


def test_step_that_differs_between_conversions_fails():
    with pytest.raises(ValueError, match="differ"):
        step_per_code([0.0, 0.0, 0.0], [256 * STEP, 256 * STEP, 128 * STEP])


def test_step_with_no_move_fails():
    with pytest.raises(ValueError, match="did not move"):
        step_per_code([0.5, 0.5], [0.5, 0.5])


def test_step_with_missing_read_fails():
    with pytest.raises(ValueError, match="not a finite"):
        step_per_code([0.0, float("nan")], [0.5, 0.5])


# Droop

def test_droop_in_code_steps():
    # 1 uV/ns over 500 ns is 0.5 mV, a quarter of a 2 mV step, whichever its sign
    assert droop_lsb(1e3, 500e-9, STEP) == pytest.approx(0.25)
    assert droop_lsb(-1e3, 500e-9, STEP) == pytest.approx(0.25)


def test_droop_without_a_slope_fails():
    with pytest.raises(ValueError):
        droop_lsb(float("nan"), 500e-9, STEP)


# On-resistance table

def sweep_text(rows=None):
    low, high, step = RON_SWEEP
    inputs = numpy.arange(low, high + step / 2, step)
    rows = rows or [f"{vin:.6e} {500 + 1000 * abs(vin - 0.9):.6e} {510.0:.6e}" for vin in inputs]
    return " v-sweep ron_p ron_n\n" + "\n".join(rows) + "\n"


def test_table_round_trip(tmp_path):
    (tmp_path / "ron.txt").write_text(sweep_text())
    table = read_on_resistance(tmp_path / "ron.txt")
    assert table[0, 0] == pytest.approx(0.3)
    assert table[0, 1] == pytest.approx(1100.0)
    assert table[:, 1].max() == pytest.approx(1100.0)
    write_on_resistance(table, tmp_path / "ron.csv")
    lines = (tmp_path / "ron.csv").read_text().splitlines()
    assert lines[1] == "0.3000,1100.00,510.00"
    assert len(lines) == table.shape[0] + 1


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_on_resistance(tmp_path / "ron.txt")


def test_short_sweep_fails(tmp_path):
    rows = sweep_text().splitlines()[:-5]
    (tmp_path / "ron.txt").write_text("\n".join(rows))
    with pytest.raises(BenchError, match="does not cover"):
        read_on_resistance(tmp_path / "ron.txt")


def test_garbled_row_fails(tmp_path):
    rows = sweep_text().splitlines()
    rows[10] = "0.39 ron_p 510"
    (tmp_path / "ron.txt").write_text("\n".join(rows))
    with pytest.raises(BenchError, match="line 11"):
        read_on_resistance(tmp_path / "ron.txt")


def test_negative_resistance_fails(tmp_path):
    rows = sweep_text().splitlines()
    rows[5] = rows[5].rsplit(" ", 1)[0] + " -5.0"
    (tmp_path / "ron.txt").write_text("\n".join(rows))
    with pytest.raises(BenchError, match="positive"):
        read_on_resistance(tmp_path / "ron.txt")


def test_model_reads_the_written_table(tmp_path):
    (tmp_path / "ron.txt").write_text(sweep_text())
    written = read_on_resistance(tmp_path / "ron.txt")
    write_on_resistance(written, tmp_path / "ron.csv")
    table = read_ron_table(tmp_path / "ron.csv")
    assert table.shape == written.shape
    assert table[0] == pytest.approx([0.3, 1100.0, 510.0])
    assert table[-1] == pytest.approx([1.5, 1100.0, 510.0])


def test_model_table_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_ron_table(tmp_path / "ron.csv")


def test_model_table_without_its_header_fails(tmp_path):
    (tmp_path / "ron.csv").write_text("0.3000,1100.00,510.00\n0.3100,1090.00,510.00\n")
    with pytest.raises(BenchError, match="first line"):
        read_ron_table(tmp_path / "ron.csv")


def test_model_table_garbled_row_fails(tmp_path):
    (tmp_path / "ron.csv").write_text("# input_v,ron_p_ohm,ron_n_ohm\n0.3000,1100.00,510.00\n0.3100,,510.00\n")
    with pytest.raises(BenchError, match="line 3"):
        read_ron_table(tmp_path / "ron.csv")


def test_model_table_out_of_order_fails(tmp_path):
    (tmp_path / "ron.csv").write_text("# input_v,ron_p_ohm,ron_n_ohm\n0.3100,1100.00,510.00\n0.3000,1090.00,510.00\n")
    with pytest.raises(BenchError, match="rise"):
        read_ron_table(tmp_path / "ron.csv")


# Codes through the DAC's own weights

BINARY = [2.0 ** bit / 512 for bit in range(10)]


def test_ideal_weights_give_the_codes_back():
    assert weighted_codes([0, 1, 511, 512, 1023], BINARY, BINARY) == pytest.approx([0, 1, 511, 512, 1023])


def test_heavy_bit_moves_only_codes_that_hold_it():
    heavy = list(BINARY)
    heavy[5] *= 1.01
    values = weighted_codes([31, 32, 63, 64], heavy, BINARY)
    assert values == pytest.approx([31, 32.16, 63.16, 64])


def test_weights_scale_to_bit_eight():
    doubled = [2 * weight for weight in BINARY]
    assert weighted_codes([300], doubled, BINARY) == pytest.approx([300])


@pytest.mark.parametrize("codes", [[1024], [-1], [10.5]])
def test_codes_outside_the_range_fail(codes):
    with pytest.raises(ValueError, match="whole numbers"):
        weighted_codes(codes, BINARY, BINARY)


def test_missing_weight_fails():
    with pytest.raises(ValueError, match="ten positive"):
        weighted_codes([5], BINARY[:9], BINARY)
