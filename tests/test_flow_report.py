"""Tests of flow/flow_report.py, the reader of the decoder's OpenROAD flow reports: known report
text read to its figures, and garbled, missing or infinite entries refused."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
fr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fr)


def end_block(corner, check, endpoint, required, actual, slack, state="MET"):
    group = "max_delay/setup" if check == "setup" else "min_delay/hold"
    return (f"== corner {corner} {check}\n"
            f"{group} group vclk\n\n"
            "                                      Required    Actual\n"
            "Endpoint                                 Delay     Delay     Slack\n"
            "------------------------------------------------------------------\n"
            f"{endpoint} (output)                        {required}    {actual}    {slack} ({state})\n\n")


# As flow/corner_slack.tcl wrote it in the first run (slack figures of that run).
SLACK_RPT = ("# worst slack by corner (report_checks -format end): thr_decoder\n"
             + end_block("slow", "setup", "sel[0]", "8.0000", "3.2205", "4.7795")
             + end_block("slow", "hold", "sel[12]", "0.0000", "1.0067", "1.0067")
             + end_block("fast", "setup", "sel[0]", "8.0000", "2.3996", "5.6004")
             + end_block("fast", "hold", "sel[12]", "0.0000", "0.6863", "0.6863"))

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <categories><category><name>li.1</name></category></categories>
 <cells><cell><name>thr_decoder</name></cell></cells>
 <items>
{items} </items>
</report-database>
"""
ITEM = "  <item><category>'li.1'</category><cell>thr_decoder</cell><values><value>box: (0,0;1,1)</value></values></item>\n"

NETLIST = """module thr_decoder(thr, sel, sel_n);
  sky130_fd_sc_hd__nor2_1 _16_ (
    .A(thr[0]), .B(thr[1]), .Y(_00_));
  sky130_fd_sc_hd__nand2_1 _17_ (
    .A(thr[2]), .B(thr[3]), .Y(_01_));
endmodule
"""
ROUTED = NETLIST.replace("endmodule", """  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_4 FILLER_1 ();
endmodule""")

SDC = "create_clock -name vclk -period 10.0000\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def test_known_slack_report():
    s = fr.corner_slacks(SLACK_RPT)
    assert s == {("slow", "setup"): 4.7795, ("slow", "hold"): 1.0067,
                 ("fast", "setup"): 5.6004, ("fast", "hold"): 0.6863}


def test_violated_slack_is_read_negative():
    text = SLACK_RPT.replace("1.0067    1.0067 (MET)", "-0.2000    -0.2000 (VIOLATED)")
    assert fr.corner_slacks(text)[("slow", "hold")] == -0.2


@pytest.mark.parametrize("bad, what", [
    (SLACK_RPT.replace("0.6863    0.6863 (MET)", "0.6863    INF (MET)"), "infinite"),
    (SLACK_RPT.replace(end_block("fast", "hold", "sel[12]", "0.0000", "0.6863", "0.6863"),
                       "== corner fast hold\nNo paths found.\n"), "infinite"),
    (SLACK_RPT.replace(end_block("fast", "hold", "sel[12]", "0.0000", "0.6863", "0.6863"), ""),
     "no slack for fast hold"),
    (SLACK_RPT.replace("3.2205", "3.2x05"), "unread line"),
    (SLACK_RPT + "Warning: something odd\n", "unread line"),
    ("", "no slack for slow setup"),
])
def test_bad_slack_report_is_refused(bad, what):
    with pytest.raises(fr.ReportError, match=what):
        fr.corner_slacks(bad)


def test_route_drc_report():
    assert fr.route_drc_count("") == 0
    two = ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
           "violation type: Metal Spacing\n\tsrcs: net3\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2\n")
    assert fr.route_drc_count(two) == 2
    with pytest.raises(fr.ReportError, match="unread line"):
        fr.route_drc_count("Short at (1, 2)\n")


def test_route_log():
    assert fr.route_log_counts(ROUTE_LOG) == (0, 0, 0)
    with pytest.raises(fr.ReportError, match="Complete detail routing"):
        fr.route_log_counts(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(fr.ReportError, match="antenna"):
        fr.route_log_counts(ROUTE_LOG.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""))


def test_klayout_drc_database():
    assert fr.klayout_drc_count(LYRDB.format(items="")) == 0
    assert fr.klayout_drc_count(LYRDB.format(items=ITEM + ITEM)) == 2
    with pytest.raises(fr.ReportError, match="marker database"):
        fr.klayout_drc_count(LYRDB.format(items=ITEM)[:-40])
    with pytest.raises(fr.ReportError, match="no <items>"):
        fr.klayout_drc_count("<report-database></report-database>")


def make_run(tmp, drc_items="", slack=SLACK_RPT, routed=ROUTED, sdc=SDC, skip=()):
    """A flow run's folders with the given report texts; names in skip are left out."""
    files = {
        "reports/5_route_drc.rpt": "",
        "logs/5_2_route.log": ROUTE_LOG,
        "reports/6_drc.lyrdb": LYRDB.format(items=drc_items),
        "reports/6_corner_slack.rpt": slack,
        "results/6_final.sdc": sdc,
        "results/6_final.v": routed,
        "netlist.v": NETLIST,
    }
    for name, text in files.items():
        if name in skip:
            continue
        p = tmp / name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return [f"--netlist={tmp / 'netlist.v'}", f"--reports={tmp / 'reports'}",
            f"--results={tmp / 'results'}", f"--logs={tmp / 'logs'}"]


def test_whole_run_prints_the_three_figures(tmp_path, capsys):
    assert fr.main(make_run(tmp_path, drc_items=ITEM)) == 0
    out = capsys.readouterr().out.splitlines()
    assert "violations = 1" in out
    assert "slack_slow_ns = 1.0067" in out
    assert "slack_fast_ns = 0.6863" in out


@pytest.mark.parametrize("kwargs, what", [
    ({"skip": ("reports/6_corner_slack.rpt",)}, "6_corner_slack.rpt: missing"),
    ({"skip": ("reports/6_drc.lyrdb",)}, "6_drc.lyrdb: missing"),
    ({"skip": ("reports/5_route_drc.rpt",)}, "5_route_drc.rpt: missing"),
    ({"skip": ("results/6_final.v",)}, "6_final.v: missing"),
    ({"slack": SLACK_RPT.replace("5.6004 (MET)", "INF (MET)")}, "infinite"),
    ({"sdc": SDC.replace("set_timing_derate -late 1.0500\n", "")}, "derates"),
    ({"routed": ROUTED.replace("nor2_1", "nor2_2")}, "not the simulated one"),
])
def test_whole_run_fails_without_figures(tmp_path, capsys, kwargs, what):
    assert fr.main(make_run(tmp_path, **kwargs)) == 1
    captured = capsys.readouterr()
    assert what in captured.err
    assert " = " not in captured.out
