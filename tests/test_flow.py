import pytest

from eiscap.flow import FlowError, corner_figures, route_violations

CLEAN_LOG = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1\n"


def write(folder, report, log):
    (folder / "drc.rpt").write_text(report)
    (folder / "route.log").write_text(log)
    return folder / "drc.rpt", folder / "route.log"


# route violations
def test_clean_route_has_no_violations(tmp_path):
    assert route_violations(*write(tmp_path, "", CLEAN_LOG)) == 0


def test_violations_are_counted(tmp_path):
    assert route_violations(*write(tmp_path, ENTRY * 2, "Number of violations = 2.\n")) == 2


def test_missing_report_fails(tmp_path):
    _, log = write(tmp_path, "", CLEAN_LOG)
    with pytest.raises(FlowError, match="missing"):
        route_violations(tmp_path / "none.rpt", log)


@pytest.mark.parametrize("report, log", [("garbled\n", CLEAN_LOG), ("", "routing done\n"), (ENTRY, CLEAN_LOG)])
def test_unreadable_or_disagreeing_count_fails(tmp_path, report, log):
    with pytest.raises(FlowError):
        route_violations(*write(tmp_path, report, log))


# corner figures
def test_corner_figures_are_read(tmp_path):
    path = tmp_path / "figures_slow.txt"
    path.write_text("setup_slack_ns = 4.04\nhold_slack_ns = 0.82\n")
    assert corner_figures(path) == {"setup_slack_ns": 4.04, "hold_slack_ns": 0.82}


@pytest.mark.parametrize("text", ["setup_slack_ns = 4.04\n", "setup_slack_ns = 4.04\nhold_slack_ns = inf\n", ""])
def test_incomplete_corner_figures_fail(tmp_path, text):
    path = tmp_path / "figures_slow.txt"
    path.write_text(text)
    with pytest.raises(FlowError):
        corner_figures(path)
