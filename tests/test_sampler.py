import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from eiscap.bench import BenchError  # noqa: E402
from eiscap.sampler import (  # noqa: E402
    RON_HOLD,
    RON_PROBE,
    RON_TRACK,
    RON_WARM_UP,
    droop_lsb,
    fractional_codes,
    overstress_v,
    sampler_devices,
    terminal_stress,
    read_ron_table,
    ron_inputs,
    ron_read_times,
    ron_table,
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


# On-resistance from the transient

def probe_figures(ron_p, ron_n):
    figures = {}
    for index, vin in enumerate(ron_inputs()):
        figures[f"ip_{index}"] = -RON_PROBE / ron_p(vin)
        figures[f"in_{index}"] = RON_PROBE / ron_n(vin)
    return figures


def test_resistance_from_probe_current():
    table = ron_table(probe_figures(lambda vin: 200 + 100 * abs(vin - 0.9), lambda vin: 400.0))
    assert table.shape == (ron_inputs().size, 3)
    assert table[0] == pytest.approx([0.3, 260.0, 400.0])
    assert table[-1] == pytest.approx([1.5, 260.0, 400.0])
    assert table[:, 1].min() == pytest.approx(200.0)


def test_grid_covers_the_input_range():
    inputs = ron_inputs()
    assert inputs[0] == pytest.approx(0.3) and inputs[-1] == pytest.approx(1.5)
    assert 25 <= inputs.size <= 61
    assert numpy.all(numpy.diff(inputs) > 0)


def test_reads_come_at_the_end_of_each_track():
    times = ron_read_times()
    assert len(times) == ron_inputs().size
    period = RON_HOLD + RON_TRACK
    for index, time in enumerate(times):
        start = (index + RON_WARM_UP) * period + RON_HOLD
        assert start < time < start + RON_TRACK


def test_missing_current_fails():
    figures = probe_figures(lambda vin: 200.0, lambda vin: 200.0)
    del figures["in_3"]
    with pytest.raises(BenchError, match="in_3"):
        ron_table(figures)


def test_zero_current_fails():
    figures = probe_figures(lambda vin: 200.0, lambda vin: 200.0)
    figures["ip_0"] = 0.0
    with pytest.raises(BenchError, match="no current"):
        ron_table(figures)


def test_model_reads_the_written_table(tmp_path):
    written = ron_table(probe_figures(lambda vin: 1100.0, lambda vin: 510.0))
    write_on_resistance(written, tmp_path / "ron.csv")
    lines = (tmp_path / "ron.csv").read_text().splitlines()
    assert lines[1] == "0.3000,1100.00,510.00"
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


# Device list and terminal stress

NETLIST = """* two devices
.subckt other A B
XZ A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt sampler IN OUT G VDD VSS
XN OUT G IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a note
XP OUT G
+ IN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
CW OUT VSS 2f
.ends sampler
"""


def test_devices_of_the_subcircuit_only():
    devices = sampler_devices(NETLIST)
    assert devices == [("XN", "OUT", "G", "IN", "VSS", "n"), ("XP", "OUT", "G", "IN", "VDD", "p")]


def test_unknown_instance_fails():
    with pytest.raises(ValueError, match="XR"):
        sampler_devices(NETLIST.replace("CW OUT VSS 2f", "XR OUT VSS sky130_fd_pr__res_high_po w=1 l=1"))


def test_subcircuit_without_devices_fails():
    with pytest.raises(ValueError, match="no MOSFET"):
        sampler_devices(NETLIST, subckt="missing")


TIME = numpy.linspace(0, 10e-9, 1001)


def traces(**overrides):
    flat = {name: numpy.full(TIME.shape, level) for name, level in
            (("IN", 0.5), ("OUT", 0.5), ("G", 1.8), ("VDD", 1.8), ("VSS", 0.0))}
    flat.update(overrides)
    return flat


def test_gate_drain_pulse_is_found():
    # the gate steps to 3.3 V for 1 ns while the drain stays at 0.5 V
    gate = numpy.where((TIME > 4e-9) & (TIME < 5e-9), 3.3, 1.8)
    found = terminal_stress(TIME, traces(G=gate), sampler_devices(NETLIST))
    assert found["stress_v"] == pytest.approx(2.8)
    assert found["pair"] in ("gate-source", "gate-drain")
    assert 4e-9 < found["time"] < 5e-9


def test_drain_source_is_counted():
    found = terminal_stress(TIME, traces(OUT=numpy.full(TIME.shape, 2.5), G=numpy.full(TIME.shape, 2.0)),
                            sampler_devices(NETLIST)[:1])
    assert found["stress_v"] == pytest.approx(2.0)
    assert found["pair"] == "drain-source"


def test_worst_device_in_either_order():
    devices = sampler_devices(NETLIST)
    # gate at 3 V over terminals at 0.5 V: the NMOS sees 2.5 V to its channel, and the
    # PMOS, which has no channel, 3 V to its body at 0 V
    gate = numpy.full(TIME.shape, 3.0)
    for order in (devices, devices[::-1]):
        found = terminal_stress(TIME, traces(G=gate, VDD=numpy.zeros(TIME.shape)), order)
        assert found["device"] == "XP"
        assert found["pair"] == "gate-body"
        assert found["stress_v"] == pytest.approx(3.0)


def test_gate_body_ignored_while_a_channel_is_formed():
    # NMOS gate at 2.2 V over terminals at 0.5 V: channel formed, body at 0 does not count
    found = terminal_stress(TIME, traces(G=numpy.full(TIME.shape, 2.2)), sampler_devices(NETLIST)[:1])
    assert found["stress_v"] == pytest.approx(1.7)
    assert found["pair"] != "gate-body"


def test_gate_body_counted_without_a_channel():
    # NMOS gate below source and drain, body far below: gate to body counts
    found = terminal_stress(TIME, traces(G=numpy.full(TIME.shape, 0.4), VSS=numpy.full(TIME.shape, -2.0)),
                            sampler_devices(NETLIST)[:1])
    assert found["stress_v"] == pytest.approx(2.4)
    assert found["pair"] == "gate-body"


def test_forward_junction_is_reported_with_its_sign():
    below = numpy.where(TIME > 5e-9, -0.4, 0.5)
    found = terminal_stress(TIME, traces(IN=below), sampler_devices(NETLIST)[:1])
    assert found["junction_v"] == pytest.approx(0.4)
    assert found["junction_device"] == "XN"
    reversed_only = terminal_stress(TIME, traces(), sampler_devices(NETLIST)[:1])
    assert reversed_only["junction_v"] == pytest.approx(-0.5)


def test_missing_trace_fails():
    flat = traces()
    del flat["G"]
    with pytest.raises(ValueError, match="no trace for G"):
        terminal_stress(TIME, flat, sampler_devices(NETLIST))


def test_garbled_trace_fails():
    with pytest.raises(ValueError, match="node G"):
        terminal_stress(TIME, traces(G=numpy.full(TIME.size - 1, 1.8)), sampler_devices(NETLIST))
    bad = numpy.full(TIME.shape, 1.8)
    bad[3] = numpy.nan
    with pytest.raises(ValueError, match="node G"):
        terminal_stress(TIME, traces(G=bad), sampler_devices(NETLIST))


def test_overstress_is_the_excess_over_the_supply():
    assert overstress_v(2.0, 1.8) == pytest.approx(0.2)
    assert overstress_v(1.5, 1.8) == 0.0
    with pytest.raises(ValueError):
        overstress_v(float("nan"), 1.8)
