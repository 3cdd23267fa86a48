import pytest

from suisigma.decim_flow import FlowError, drc_errors, worst_slack
from suisigma.decim_sim import BenchError, figures

# simulation figures

def test_figures_read():
    output = "clock 68: word 0 after reset, dout 193, reference 204\nfailures = 1\nchecked = 1093\n"
    assert figures(output) == {"failures": 1, "checked": 1093}


@pytest.mark.parametrize("output", [
    "failures = 0\n",
    "checked = 1093\n",
    "failures = 0\nfailures = 0\nchecked = 1093\n",
    "failures = x\nchecked = 1093\n",
    "failures = -1\nchecked = 1093\n",
    "",
])
def test_figures_refused(output):
    with pytest.raises(BenchError):
        figures(output)


# DRC report

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>m1.2</name></category>
 </categories>
 {items}
</report-database>
"""

ITEM = "<item><category>'m1.2'</category><cell>sinc3_decim</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


@pytest.mark.parametrize("items, count", [("<items>\n </items>", 0), ("<items/>", 0), (f"<items>{ITEM}{ITEM}</items>", 2)])
def test_drc_counted(tmp_path, items, count):
    report = tmp_path / "6_drc.lyrdb"
    report.write_text(REPORT.format(items=items))
    assert drc_errors(report) == count


@pytest.mark.parametrize("text", [None, "", "<report-database>", REPORT.format(items=""), "<other/>"])
def test_drc_refused(tmp_path, text):
    report = tmp_path / "6_drc.lyrdb"
    if text is not None:
        report.write_text(text)
    with pytest.raises(FlowError):
        drc_errors(report)


# slack from the STA log

CLEAN = "decim_flow check_setup begin\ndecim_flow check_setup end\n"


def test_slack_read():
    assert worst_slack(CLEAN + "decim_flow worst_slack_ns 0.2110\n", "sta.log") == pytest.approx(0.211)
    assert worst_slack(CLEAN + "decim_flow worst_slack_ns -1.5000\n", "sta.log") == pytest.approx(-1.5)


@pytest.mark.parametrize("text", [
    "decim_flow worst_slack_ns 0.2110\n",
    "decim_flow check_setup begin\nWarning: There are 21 unconstrained endpoints.\ndecim_flow check_setup end\n"
    "decim_flow worst_slack_ns 24.5946\n",
    CLEAN,
    CLEAN + "decim_flow worst_slack_ns 1.0\ndecim_flow worst_slack_ns 2.0\n",
    CLEAN + "decim_flow worst_slack_ns inf\n",
    CLEAN + "decim_flow worst_slack_ns 1e+30\n",
    CLEAN + "decim_flow worst_slack_ns nan\n",
])
def test_slack_refused(text):
    with pytest.raises(FlowError):
        worst_slack(text, "sta.log")
