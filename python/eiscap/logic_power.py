"""Power of sar_logic from OpenSTA, on the kit's typical Liberty with the activity of a simulation."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sar_logic.sv"
SDC = ROOT / "scripts" / "flow" / "sar_logic.sdc"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TIMEOUT = 300

# The power-aware and probe cells are kept out of the netlist, as in the flow
DONT_USE = ("*lpflow*", "*probe*")

_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
_ANNOTATED = re.compile(r"^\s*vcd\s+(\d+)\s*$")


class LogicPowerError(RuntimeError):
    pass


def liberty_path(environment=None):
    environment = os.environ if environment is None else environment
    if not environment.get("PDK_ROOT"):
        raise LogicPowerError("PDK_ROOT is not set")
    path = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY
    if not path.is_file():
        raise LogicPowerError(f"{path} is missing")
    return path


def _run(command, folder, log):
    if shutil.which(command[0]) is None:
        raise LogicPowerError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicPowerError(f"{command[0]} ran past {TIMEOUT} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise LogicPowerError(f"{command[0]} failed (exit {result.returncode}), see {folder / log}")
    errors = [line for line in output.splitlines() if line.startswith(("Error", "ERROR"))]
    if errors:
        raise LogicPowerError(f"{command[0]} reported {errors[0]!r}, see {folder / log}")
    return output


def synthesise(folder, liberty):
    """Map sar_logic onto the Liberty's cells with Yosys and return the netlist."""
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {RTL}",
        "synth -top sar_logic -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "check -assert",
        "write_verilog -noattr -noexpr -nohex -nodec sar_logic.v",
    ]) + "\n"
    (folder / "synth.ys").write_text(script)
    _run(["yosys", "synth.ys"], folder, "synth.log")
    return folder / "sar_logic.v"


def read_total_uw(report):
    """Total power in uW from report_power, which needs every pin annotated from the VCD."""
    annotated = [int(match.group(1)) for match in map(_ANNOTATED.match, report.splitlines()) if match]
    if not annotated or annotated[0] == 0:
        raise LogicPowerError("no pin took its activity from the VCD, check the scope")
    totals = [match.groups() for match in map(_TOTAL.match, report.splitlines()) if match]
    if len(totals) != 1:
        raise LogicPowerError(f"report_power gave {len(totals)} Total lines")
    try:
        watts = float(totals[0][3])
    except ValueError:
        raise LogicPowerError(f"report_power total {totals[0][3]!r} is not a number") from None
    if not watts > 0:
        raise LogicPowerError(f"report_power total is {watts} W")
    return watts * 1e6


def logic_power_uw(vcd_path, scope, folder):
    """Average power of sar_logic in uW over the VCD of an Icarus run, scope naming its instance (tb/dut)."""
    vcd_path = Path(vcd_path).resolve()
    if not vcd_path.is_file():
        raise LogicPowerError(f"{vcd_path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty = liberty_path()
    netlist = synthesise(folder, liberty)

    # The flow's constraints give the 62.5 ns clock and the port loads
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design sar_logic",
        f"source {SDC}",
        f"read_vcd -scope {scope} {vcd_path}",
        "report_activity_annotation",
        "report_power -digits 6",
    ]) + "\n"
    (folder / "power.tcl").write_text(script)
    report = _run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "power.log")
    return read_total_uw(report)
