import flow_report

STAGE = "sky130hd/sigtag_encoder/base"

FINISH = """
==========================================================================
finish report_tns
--------------------------------------------------------------------------
tns max 0.00

==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 0.97

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: rst_n (input port clocked by clk)
Corner: slow
                                  0.65   slack (MET)


Startpoint: hit_index[1]$_DFF_PN0_
Corner: fast
                                 -0.12   slack (VIOLATED)

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
                                  5.32   slack (MET)
"""

REPORT_LOG = """read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def flow_tree(tmp_path, finish=FINISH, report_log=REPORT_LOG, route_log=ROUTE_LOG):
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for folder, name, text in ((reports, "6_finish.rpt", finish), (logs, "6_report.log", report_log),
                               (logs, "5_2_route.log", route_log)):
        if text is not None:
            (folder / name).write_text(text)
    return tmp_path


def test_known_report(tmp_path):
    figures = flow_report.figures(flow_tree(tmp_path))
    assert figures == {"setup_slack_ns": 0.97, "hold_slack_ns": -0.12, "route_violations": 0}


def test_garbled_report(tmp_path):
    garbled = FINISH.replace("worst slack max 0.97", "worst slack max n/a").replace("slack (", "slak (")
    figures = flow_report.figures(flow_tree(tmp_path, finish=garbled))
    assert isinstance(figures["setup_slack_ns"], flow_report.ReportError)
    assert isinstance(figures["hold_slack_ns"], flow_report.ReportError)
    assert figures["route_violations"] == 0


def test_missing_section(tmp_path):
    start = FINISH.index("==========================================================================\nfinish report_checks -path_delay min")
    end = FINISH.index("==========================================================================\nfinish report_checks -path_delay max")
    figures = flow_report.figures(flow_tree(tmp_path, finish=FINISH[:start] + FINISH[end:]))
    assert figures["setup_slack_ns"] == 0.97
    assert isinstance(figures["hold_slack_ns"], flow_report.ReportError)


def test_unfinished_routing(tmp_path):
    figures = flow_report.figures(flow_tree(tmp_path, route_log=ROUTE_LOG.splitlines()[0] + "\n"))
    assert isinstance(figures["route_violations"], flow_report.ReportError)


def test_one_corner_only(tmp_path):
    figures = flow_report.figures(flow_tree(tmp_path, report_log=REPORT_LOG.splitlines()[0] + "\n"))
    assert isinstance(figures["setup_slack_ns"], flow_report.ReportError)
    assert isinstance(figures["hold_slack_ns"], flow_report.ReportError)


def test_missing_file_fails_the_command(tmp_path, capsys, monkeypatch):
    root = flow_tree(tmp_path, route_log=None)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["flow_report.py", str(root)])
    assert flow_report.main() == 1
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 0.97" in printed
    assert "route_violations" not in printed
