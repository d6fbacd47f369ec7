import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


# SLACK

@pytest.mark.parametrize("setup, hold, worst", [
    ("1.6113", "0.3932", 0.3932),
    ("-0.2500", "0.1303", -0.25),
])
def test_corner_slack_is_the_worse_check(setup, hold, worst):
    text = f"report\nworst slack max {setup}\nworst slack min {hold}\n"
    assert flow_run.corner_slack(text, "case") == worst


@pytest.mark.parametrize("text", [
    "worst slack max 1.2\n",
    "worst slack max 1.2\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1.2e\nworst slack min 0.1\n",
    "",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_slack(text, "case")


# ROUTING

def test_drc_report_counted():
    assert flow_run.count_drc(CASES / "route_drc.rpt") == 2


def test_clean_drc_report_is_empty(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow_run.count_drc(report) == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="no detailed route DRC report"):
        flow_run.count_drc(tmp_path / "5_route_drc.rpt")
