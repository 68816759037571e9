import subprocess
from pathlib import Path

import pytest

from eiscap.logic_power import LogicPowerError, check_parasitics, logic_power_uw, read_total_uw

ROOT = Path(__file__).resolve().parents[1]
SCOPE = "power_tb/dut"


@pytest.fixture(scope="module")
def vcd(tmp_path_factory):
    """Four conversions of sar_logic at 1 MS/s from the Icarus testbench."""
    folder = tmp_path_factory.mktemp("power_tb")
    program = folder / "power_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "power_tb", "-o", str(program),
                    str(ROOT / "rtl" / "sar_logic.sv"), str(ROOT / "tests" / "logic" / "power_tb.sv")],
                   check=True, timeout=120)
    path = folder / "power_tb.vcd"
    result = subprocess.run(["vvp", "-n", str(program), f"+vcd={path}"], capture_output=True, text=True,
                            check=True, timeout=120)
    assert "frames = 4" in result.stdout
    return path


# power from the VCD
def test_power_is_plausible(vcd, tmp_path):
    assert 5 < logic_power_uw(vcd, SCOPE, tmp_path) < 200


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(LogicPowerError, match="missing"):
        logic_power_uw(tmp_path / "none.vcd", SCOPE, tmp_path)


def test_wrong_scope_fails(vcd, tmp_path):
    with pytest.raises(LogicPowerError):
        logic_power_uw(vcd, "nokit/dut", tmp_path)


# report reading
REPORT = """vcd            36
unannotated   424
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
Total                2.004525e-05 1.286726e-05 5.109099e-10 3.291302e-05 100.0%
"""


def test_total_is_read_in_microwatts():
    assert read_total_uw(REPORT) == pytest.approx(32.91302)


@pytest.mark.parametrize("report", [REPORT.replace("vcd            36", "vcd            0"),
                                    REPORT.replace("3.291302e-05", "nan"),
                                    REPORT.replace("Total ", "Sum "),
                                    REPORT + REPORT.splitlines()[-1] + "\n"])
def test_unreadable_report_fails(report):
    with pytest.raises(LogicPowerError):
        read_total_uw(report)


# parasitics of the routed netlist
@pytest.mark.parametrize("found, unloaded", [(0, 0), (8, 8), (3, 8)])
def test_unannotated_drivers_that_drive_nothing_pass(found, unloaded):
    check_parasitics(f"Found {found} unannotated drivers.\ndrivers without loads = {unloaded}\n")


@pytest.mark.parametrize("report", ["Found 9 unannotated drivers.\ndrivers without loads = 8\n",
                                    "Found 1 unannotated drivers.\ndrivers without loads = 0\n",
                                    "drivers without loads = 8\n",
                                    "Found 8 unannotated drivers.\n",
                                    "Found x unannotated drivers.\ndrivers without loads = 8\n"])
def test_missing_parasitics_or_an_unreadable_report_fails(report):
    with pytest.raises(LogicPowerError):
        check_parasitics(report)
