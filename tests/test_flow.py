"""Flow report parser tests."""

import pytest

from sapflat import flow
from sapflat.flow import FlowError

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 0 net violations.
"""

STA_LOG = """Startpoint: shift[1]
sta: setup_slack_ns = 28.3376
sta: hold_slack_ns = 0.5044
sta: late_arc = hold17/A hold17/X
sta: late_derate = 1.05000
sta: early_derate = 0.95000
"""

DRC_REPORT = """violation type: Short
\tsrcs: net12 net14
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 40.1, 10.2 ) - ( 40.3, 10.4 ) on Layer met2
"""


def test_good_reports():
    assert flow.drc_report_count("") == 0
    assert flow.drc_report_count(DRC_REPORT) == 2
    assert flow.route_log_counts(ROUTE_LOG) == (0, 0)
    figures = flow.sta_figures(STA_LOG)
    assert figures["setup_slack_ns"] == pytest.approx(28.3376)
    assert figures["hold_slack_ns"] == pytest.approx(0.5044)
    assert flow.derate_pct(figures) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    assert flow.derate_pct({"late_derate": 1.05, "early_derate": 0.98}) == pytest.approx(2.0)
    assert flow.derate_pct({"late_derate": 1.0, "early_derate": 0.95}) == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    STA_LOG.replace("28.3376", "twenty"),
    STA_LOG.replace("1.05000", "1.05 ns extra"),
    STA_LOG.replace("0.5044", "nan"),
    STA_LOG + "sta: hold_slack_ns = 0.1\n",
])
def test_garbled_timing(text):
    with pytest.raises(FlowError):
        flow.sta_figures(text)


def test_missing_timing():
    with pytest.raises(FlowError, match="0 'sta: hold_slack_ns' lines"):
        flow.sta_figures(STA_LOG.replace("sta: hold_slack_ns = 0.5044\n", ""))
    with pytest.raises(FlowError, match="0 'sta: setup_slack_ns' lines"):
        flow.sta_figures("")


def test_garbled_drc_report():
    with pytest.raises(FlowError, match="no 'violation type:' entry"):
        flow.drc_report_count("violations: some\n")


def test_missing_route_counts():
    with pytest.raises(FlowError, match="Number of violations"):
        flow.route_log_counts("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowError, match="antenna"):
        flow.route_log_counts("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError, match="Number of violations"):
        flow.route_log_counts("[INFO DRT-0199]   Number of violations = many.\n[INFO ANT-0002] Found 0 net violations.\n")


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow.read_text(tmp_path / "5_route_drc.rpt")


def test_missing_flow_home(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "route_violations" not in capsys.readouterr().out
