import json
import shutil
from pathlib import Path

import pytest

from measure import flow_report

CASES = Path(__file__).parent / "cases" / "flow"


def make_run(root, slow="corner_slow.rpt", fast="corner_fast.rpt"):
    logs, reports, results = (root / kind / flow_report.RUN for kind in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "cpu.txt", root / "cpu.txt")
    for corner, case in (("slow", slow), ("fast", fast)):
        body = (CASES / case).read_text().split("\n", 1)[1]
        (reports / f"6_corner_{corner}.rpt").write_text(f"corner {corner}\n{body}")
    return root


def test_clean_run(tmp_path):
    result = flow_report.figures(make_run(tmp_path))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(8.2156)
    assert result["hold_slack_ns"] == pytest.approx(0.1237)
    assert result["setup_slack_fast_ns"] == pytest.approx(9.3071)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3681)
    assert result["area_um2"] == pytest.approx(13118.1)
    assert result["cells"] == 332
    assert result["cpu_s"] == pytest.approx(114.91)


@pytest.mark.parametrize("order", [("corner_violated.rpt", "corner_fast.rpt"),
                                   ("corner_fast.rpt", "corner_violated.rpt")])
def test_worst_corner_in_either_order(tmp_path, order):
    result = flow_report.figures(make_run(tmp_path, *order))
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)
    assert result["electrical_violations"] == 3
    assert result["constraint_warnings"] == 1
    assert result["violations"] == 4


def test_routing_and_antenna_violations_count(tmp_path):
    root = make_run(tmp_path)
    path = root / "logs" / flow_report.RUN / "5_2_route.json"
    metrics = json.loads(path.read_text())
    metrics["detailedroute__route__drc_errors"] = 5
    metrics["detailedroute__antenna__violating__nets"] = 2
    path.write_text(json.dumps(metrics))
    assert flow_report.figures(root)["violations"] == 7


def test_cut_report_fails(tmp_path):
    root = make_run(tmp_path)
    path = root / "reports" / flow_report.RUN / "6_corner_fast.rpt"
    path.write_text(path.read_text().split("\nhold\n")[0])
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(root)


def test_report_without_paths_fails():
    text = "corner slow\n\nsetup\nNo paths found.\n\nhold\n 0.1 slack (MET)\n\nelectrical\n\nconstraints\n\nend\n"
    with pytest.raises(flow_report.ReportError):
        flow_report.read_corner(text, "slow")


def test_wrong_corner_fails():
    text = (CASES / "corner_slow.rpt").read_text()
    with pytest.raises(flow_report.ReportError):
        flow_report.read_corner(text, "fast")


def test_missing_metric_fails(tmp_path):
    root = make_run(tmp_path)
    (root / "logs" / flow_report.RUN / "6_report.json").write_text("{}")
    assert flow_report.main([str(root)]) == 1


def test_missing_derate_fails(tmp_path):
    root = make_run(tmp_path)
    (root / "results" / flow_report.RUN / "6_final.sdc").write_text("current_design lonvet_sar\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(root)


def test_failed_run_prints_nothing(tmp_path, capsys):
    root = make_run(tmp_path)
    (root / "cpu.txt").write_text("Command exited with non-zero status 2\n80.10 9.20\n")
    assert flow_report.main([str(root)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_run_fails(tmp_path):
    assert flow_report.main([str(tmp_path / "absent")]) == 1
