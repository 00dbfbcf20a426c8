#!/usr/bin/env python3

import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import flow_figures  # noqa: E402

READER = Path(__file__).parent / "flow_figures.py"


def path(corner, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: hit[2] (input port clocked by clk)
Endpoint: hit_q[2]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: {corner}

-----------------------------------------------------------------------------
                                 20.00   data required time
                                 {slack:.2f}   slack ({state})

"""


def finish_report(setup_paths, hold_paths):
    rule = "=" * 74
    line = "-" * 74
    return (f"\n{rule}\nfinish report_worst_slack\n{line}\nworst slack max 17.23\n"
            f"\n{rule}\nfinish report_checks -path_delay min\n{line}\n{hold_paths}"
            f"\n{rule}\nfinish report_checks -path_delay max\n{line}\n{setup_paths}"
            f"\n{rule}\nfinish report_checks -unconstrained\n{line}\n{path('slow', -9.0)}"
            f"\n{rule}\nfinish report_checks -path_delay max reg to reg\n{line}\n{path('slow', -8.0)}")


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def write_run(folder, report, log):
    reports = Path(folder) / "reports" / flow_figures.STAGE_DIR
    logs = Path(folder) / "logs" / flow_figures.STAGE_DIR
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report is not None:
        (reports / "6_finish.rpt").write_text(report)
    if log is not None:
        (logs / "5_2_route.log").write_text(log)


def run_reader(report, log):
    with tempfile.TemporaryDirectory() as folder:
        write_run(folder, report, log)
        return subprocess.run([sys.executable, str(READER), folder], capture_output=True, text=True)


def raises(function, *arguments):
    try:
        function(*arguments)
    except flow_figures.ReportError:
        return True
    return False


def test_known_answer():
    result = run_reader(finish_report(path("slow", 17.23), path("slow", 4.30)), ROUTE_LOG)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 17.23",
        "hold_slack_ns = 4.3",
        "route_violations = 0",
    ], result.stdout


def test_worst_of_unequal_slacks():
    for first, second in (("slow", "fast"), ("fast", "slow")):
        assert flow_figures.worst_slack(path(first, 2.5) + path(second, -0.75)) == -0.75
        assert flow_figures.worst_slack(path(first, -0.75) + path(second, 2.5)) == -0.75
    report = finish_report(path("fast", 3.0) + path("slow", 1.25), path("slow", 0.5) + path("fast", 0.25))
    values = flow_figures.figures_from_text(report, ROUTE_LOG)
    assert values["setup_slack_ns"] == 1.25
    assert values["hold_slack_ns"] == 0.25


def test_missing_reports_fail():
    for report, log in ((None, ROUTE_LOG), (finish_report(path("slow", 1.0), path("slow", 1.0)), None)):
        result = run_reader(report, log)
        assert result.returncode != 0
        assert "=" not in result.stdout


def test_garbled_reports_fail():
    good = path("slow", 1.0)
    assert raises(flow_figures.worst_slack, good.replace("1.00   slack", "1.0x   slack"))
    assert raises(flow_figures.worst_slack, good.replace("Corner: slow", "Corner: tt"))
    assert raises(flow_figures.worst_slack, good.replace("Corner: slow\n", ""))
    assert raises(flow_figures.worst_slack, "No paths found.\n")
    assert raises(flow_figures.section, finish_report(good, good), "report_checks -path_delay mid")
    assert raises(flow_figures.route_violations, "[INFO DRT-0199]   Number of violations = many.\n")
    result = run_reader(finish_report(good, "garbage\n"), ROUTE_LOG)
    assert result.returncode != 0
    assert "=" not in result.stdout


if __name__ == "__main__":
    tests = [(name, test) for name, test in sorted(globals().items()) if name.startswith("test_")]
    for name, test in tests:
        test()
        print(f"{name} passed")
