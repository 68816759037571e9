"""Power of sar_logic from OpenSTA, on the kit's typical Liberty with the activity of a simulation.

The figure the power bench uses is the routed one: the flow's detailed-routed database with
its clock tree and OpenRCX parasitics at the nominal rules. The synthesised netlist alone
(logic_power_uw) has neither and reads low.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sar_logic.sv"
SDC = ROOT / "scripts" / "flow" / "sar_logic.sdc"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
RCX_RULES = "rules.openrcx.sky130A.nom.calibre"
ROUTED_POWER = ROOT / "scripts" / "flow" / "routed_power.tcl"
TIMEOUT = 300

# The power-aware and probe cells are kept out of the netlist, as in the flow
DONT_USE = ("*lpflow*", "*probe*")

_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
_ANNOTATED = re.compile(r"^\s*vcd\s+(\d+)\s*$")
_PARASITICS = re.compile(r"^\s*Found\s+(\d+)\s+unannotated drivers")
_UNLOADED = re.compile(r"^drivers without loads = (\d+)\s*$")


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


def check_parasitics(report):
    """Raise unless every driver without extracted parasitics is one that drives nothing."""
    found = [int(match.group(1)) for match in map(_PARASITICS.match, report.splitlines()) if match]
    unloaded = [int(match.group(1)) for match in map(_UNLOADED.match, report.splitlines()) if match]
    if len(found) != 1 or len(unloaded) != 1:
        raise LogicPowerError("the report does not give one count each of unannotated and unloaded drivers")
    if found[0] > unloaded[0]:
        raise LogicPowerError(f"{found[0]} drivers have no extracted parasitics, but only {unloaded[0]} drive nothing")


def routed_power_uw(odb_path, vcd_path, scope, folder):
    """Average power of the routed sar_logic in uW, with its clock tree and extracted wires."""
    odb_path, vcd_path = Path(odb_path).resolve(), Path(vcd_path).resolve()
    for path in (odb_path, vcd_path):
        if not path.is_file():
            raise LogicPowerError(f"{path} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rules = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "openlane" / RCX_RULES
    if not rules.is_file():
        raise LogicPowerError(f"{rules} is missing")
    env = dict(os.environ, EISCAP_ROUTED_ODB=str(odb_path), EISCAP_POWER_LIB=str(liberty_path()),
               EISCAP_RCX_RULES=str(rules), EISCAP_FLOW_SDC=str(SDC), EISCAP_VCD=str(vcd_path),
               EISCAP_VCD_SCOPE=scope, EISCAP_POWER_DIR=str(folder))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROUTED_POWER)]
    if shutil.which(command[0]) is None:
        raise LogicPowerError("openroad is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    except subprocess.TimeoutExpired:
        raise LogicPowerError(f"openroad ran past {TIMEOUT} s in {folder}") from None
    report = result.stdout + result.stderr
    (folder / "routed_power.log").write_text(report)
    if result.returncode != 0 or any(line.startswith(("[ERROR", "Error")) for line in report.splitlines()):
        raise LogicPowerError(f"openroad failed on the routed power, see {folder / 'routed_power.log'}")
    check_parasitics(report)
    return read_total_uw(report)
