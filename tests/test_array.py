import subprocess

import pytest

from eiscap import array

FAKE = """.subckt cdac_array {ports}
Ctopb9 TOP B9 10f
Ctopb8 TOP B8 4f
Cbridge LTOP TOP 2f
Ctopvss TOP VSS 3f
Cltopvss LTOP VSS 5f
Cltoprail LTOP RAIL 1f
.ends cdac_array
"""


def table(top, ltop=None):
    rows = {"TOP": {port: 0.0 for port in array.PORTS if port != "TOP"},
            "LTOP": {port: 0.0 for port in array.PORTS if port != "LTOP"}}
    rows["TOP"].update(top)
    rows["LTOP"].update(ltop or {})
    return rows


def schematic():
    units = {"B9": 28, "B8": 12, "B7": 8, "B6": 4, "B5": 2, "X9": 4, "X8": 4}
    return table({port: 9.0 * count for port, count in units.items()} | {"LTOP": 20.0})


def scaled(extra):
    model = schematic()
    top = {port: value * 1.05 for port, value in model["TOP"].items() if port in array.MSB_PLATES}
    for port, value in extra.items():
        top[port] = top.get(port, 0.0) + value
    return table(top | {"LTOP": 20.3})


# ngspice run on plain capacitors with known values
def test_deck_reads_known_capacitors(tmp_path):
    (tmp_path / "fake.spice").write_text(FAKE.format(ports=" ".join(array.PORTS)))
    deck = array.coupling_deck("fake array", f".include {tmp_path / 'fake.spice'}", 1.8)
    (tmp_path / "fake.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    lines = [line.replace("figure ", "") for line in result.stdout.splitlines() if line.startswith("figure ")]
    from eiscap.ngspice import read_figures
    measured = array.capacitances(read_figures("\n".join(lines)))
    assert measured["TOP"]["B9"] == pytest.approx(10.0, rel=1e-4)
    assert measured["TOP"]["B8"] == pytest.approx(4.0, rel=1e-4)
    assert measured["TOP"]["LTOP"] == pytest.approx(2.0, rel=1e-4)
    assert measured["LTOP"]["RAIL"] == pytest.approx(1.0, rel=1e-4)
    assert measured["TOP"]["B0"] == pytest.approx(0.0, abs=1e-6)


# wiring figures
def test_uniform_extra_is_binary():
    figures, _, _ = array.couplings(scaled({}), schematic())
    assert figures["plate_top_share_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["plate_top_excess_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["top_ltop_ff"] == pytest.approx(0.3, abs=1e-9)


def test_extra_on_one_msb_plate():
    # 0.62 fF on B8 raises the share by 0.62 / 558 of each plate's model capacitance
    figures, worst, excess = array.couplings(scaled({"B8": 0.62}), schematic())
    assert worst == "B8"
    assert excess["B8"] == pytest.approx(0.62 * (1 - 108 / 558), abs=1e-9)
    assert figures["plate_top_excess_ff"] == pytest.approx(0.62 * (1 - 108 / 558), abs=1e-9)


@pytest.mark.parametrize("first, second", [("B2", "B0"), ("B0", "B2")])
def test_worst_lsb_plate_either_order(first, second):
    figures, worst, _ = array.couplings(scaled({first: 0.3, second: -0.05}), schematic())
    assert worst == first
    assert figures["plate_top_excess_ff"] == pytest.approx(0.3, abs=1e-9)


def test_ground_sums_only_ground_ports():
    extracted = scaled({})
    extracted["TOP"]["VSS"] = 7.0
    extracted["TOP"]["RAIL"] = 1.0
    extracted["LTOP"]["VDD"] = 2.5
    figures, _, _ = array.couplings(extracted, schematic())
    assert figures["top_ground_ff"] == pytest.approx(8.0, abs=1e-9)
    assert figures["ltop_ground_ff"] == pytest.approx(2.5, abs=1e-9)


def test_fixed_unit_counts_only_its_wiring():
    # the fixed unit's 9 fF from TOP to VSS is in both netlists, and 0.7 fF of its wiring is not
    model = schematic()
    model["TOP"]["VSS"] = 9.0
    extracted = scaled({})
    extracted["TOP"]["VSS"] = 9.7
    figures, _, _ = array.couplings(extracted, model)
    assert figures["top_ground_ff"] == pytest.approx(0.7, abs=1e-9)
    assert figures["plate_top_excess_ff"] == pytest.approx(0.0, abs=1e-9)


# bad input
def test_missing_figure_fails():
    figures = {f"c_top_{port.lower()}": 1.0 for port in array.PORTS if port != "TOP"}
    with pytest.raises(ValueError, match="c_ltop_"):
        array.capacitances(figures)


def test_no_msb_capacitance_fails():
    with pytest.raises(ValueError):
        array.couplings(table({}), table({}))


def test_schematic_without_subckt_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ValueError):
        array.renamed_schematic(path, "cdac_array_schematic")
