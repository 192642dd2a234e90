import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "flow.py"
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, route="route_clean.log", drc=None, final="finish_slow_worse.rpt"):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text(case(drc) if drc else "")
    shutil.copy(CASES / final, reports / "6_finish.rpt")
    return tmp_path


def read(work):
    return subprocess.run([sys.executable, str(SCRIPT), "--read", str(work)],
                          capture_output=True, text=True)


# ROUTING
def test_clean_route_counts_the_last_iteration():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_violating_route_counts_the_last_iteration():
    assert flow.route_violations(case("route_violating.log"), case("drc_violating.rpt")) == 3


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("route_clean.log"), case("drc_violating.rpt"))
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("route_violating.log"), "")


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# TIMING
def test_slow_corner_worse():
    text = case("finish_slow_worse.rpt")
    assert flow.worst_slack(text, "max") == 12.71
    assert flow.worst_slack(text, "min") == 0.12


def test_fast_corner_worse():
    text = case("finish_fast_worse.rpt")
    assert flow.worst_slack(text, "max") == 9.46
    assert flow.worst_slack(text, "min") == -0.07


def test_violated_slack_rounded_to_zero_stays_negative():
    text = case("finish_fast_worse.rpt").replace("-0.07   slack (VIOLATED)", "-0.00   slack (VIOLATED)")
    assert flow.worst_slack(text, "min") < 0


@pytest.mark.parametrize("old, new", [
    ("0.12   slack (MET)", "0.1x   slack (MET)"),        # slack not a number
    ("0.12   slack (MET)", "0.12   slack"),              # slack line cut
    ("0.12   slack (MET)", "-0.12   slack (MET)"),       # sign against verdict
    ("Corner: slow\n", ""),                              # corner missing
    ("Corner: slow\n", "Corner: typ\n"),                 # corner outside slow and fast
])
def test_garbled_hold_path_fails(old, new):
    text = case("finish_slow_worse.rpt")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text.replace(old, new, 1), "min")


def test_missing_section_or_no_path_fails():
    text = case("finish_slow_worse.rpt")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text.replace("report_checks -path_delay min\n", "report_checks\n"), "min")
    start = text.index("finish report_checks -path_delay max\n")
    end = text.index("finish report_checks -unconstrained")
    emptied = text[:start] + "finish report_checks -path_delay max\n" + "-" * 74 + \
        "\nNo paths found.\n\n" + "=" * 74 + "\n" + text[end:]
    with pytest.raises(flow.ReportError):
        flow.worst_slack(emptied, "max")


# WHOLE BENCH ON A FINISHED RUN
def test_bench_prints_three_figures(tmp_path):
    result = read(work_folder(tmp_path, final="finish_fast_worse.rpt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 9.46", "hold_slack_ns = -0.07"]


def test_bench_counts_violations(tmp_path):
    result = read(work_folder(tmp_path, route="route_violating.log", drc="drc_violating.rpt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "route_violations = 3"


@pytest.mark.parametrize("missing", ["logs/ihp-sg13g2/eldra_correction/base/5_2_route.log",
                                     "reports/ihp-sg13g2/eldra_correction/base/5_route_drc.rpt",
                                     "reports/ihp-sg13g2/eldra_correction/base/6_finish.rpt"])
def test_bench_with_a_missing_report_fails_and_prints_no_figure(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    result = read(work)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_with_a_garbled_report_fails_and_prints_no_figure(tmp_path):
    work = work_folder(tmp_path)
    final = work / "reports/ihp-sg13g2/eldra_correction/base/6_finish.rpt"
    final.write_text(final.read_text().replace("12.71   slack (MET)", "12.71   slack (M"))
    result = read(work)
    assert result.returncode != 0
    assert " = " not in result.stdout
