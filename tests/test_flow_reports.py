# Flow report parsing tests
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Final report

def test_final_counts_known_answer():
    counts = reports.final_counts(case("finish.rpt"))
    assert counts == {"setup": 2, "hold": 1, "slew": 3, "capacitance": 0, "fanout": 4}


@pytest.mark.parametrize("label", list(reports.FINAL_COUNTS.values()))
def test_final_counts_missing_line_fails(label):
    text = "\n".join(line for line in case("finish.rpt").splitlines() if not line.startswith(label + " "))
    with pytest.raises(ReportError):
        reports.final_counts(text)


@pytest.mark.parametrize("bad", ["hold violation count x", "hold violation count -1", "hold violation count "])
def test_final_counts_garbled_count_fails(bad):
    text = case("finish.rpt").replace("hold violation count 1", bad)
    with pytest.raises(ReportError):
        reports.final_counts(text)


def test_final_counts_repeated_line_fails():
    with pytest.raises(ReportError):
        reports.final_counts(case("finish.rpt") + "\nsetup violation count 0\n")


def test_final_counts_empty_report_fails():
    with pytest.raises(ReportError):
        reports.final_counts("")


# Routing and antenna violations

def test_route_violations_known_answer():
    assert reports.route_violations(case("route.log"), case("route_drc.rpt")) == 3


def test_route_violations_clean_run_reads_empty_report():
    log = case("route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert reports.route_violations(log, "") == 0


def test_route_violations_disagreement_fails():
    one_marker = "\n".join(case("route_drc.rpt").splitlines()[:3]) + "\n"
    with pytest.raises(ReportError):
        reports.route_violations(case("route.log"), one_marker)
    with pytest.raises(ReportError):
        reports.route_violations(case("route.log"), "")


def test_route_violations_garbled_report_fails():
    log = case("route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    with pytest.raises(ReportError):
        reports.route_violations(log, "bbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n")


def test_route_violations_log_without_count_fails():
    log = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        reports.route_violations(log, case("route_drc.rpt"))


def test_antenna_violations_takes_last_check():
    assert reports.antenna_violations(case("route.log")) == 5


def test_antenna_violations_missing_check_fails():
    with pytest.raises(ReportError):
        reports.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


# Cell count and area

def test_cells_and_area_known_answer():
    assert reports.cell_count(case("final.log")) == 2110 - 1240
    assert reports.design_area(case("final.log")) == 11957.0


def test_cells_and_area_missing_fail():
    with pytest.raises(ReportError):
        reports.cell_count("Design area 11957 um^2 52% utilization.\n")
    with pytest.raises(ReportError):
        reports.design_area(case("final.log").replace("Design area", "Area"))


# Corner timing

def timing_log(**changes):
    text = case("sta_fast.log")
    for name, value in changes.items():
        lines = [line for line in text.splitlines() if not line.startswith(f"sta: {name} =")]
        if value is not None:
            lines.append(f"sta: {name} = {value}")
        text = "\n".join(lines) + "\n"
    return text


def test_corner_timing_known_answer():
    assert reports.corner_timing(timing_log(), "fast") == pytest.approx(0.1743)


@pytest.mark.parametrize("setup, hold, expected", [
    ("0.0500", "3.0000", 0.05),
    ("3.0000", "0.0500", 0.05),
    ("-0.2000", "0.3000", -0.2),
    ("0.3000", "-0.2000", -0.2),
])
def test_corner_timing_picks_worse_of_setup_and_hold(setup, hold, expected):
    assert reports.corner_timing(timing_log(setup_slack_ns=setup, hold_slack_ns=hold), "slow") == pytest.approx(expected)


@pytest.mark.parametrize("changes", [
    {"hold_slack_ns": None},
    {"setup_slack_ns": None},
    {"async_pins": None},
    {"hold_slack_ns": "INF"},
    {"setup_slack_ns": "nan"},
    {"setup_slack_ns": ""},
    {"recovery_checked": "112"},
    {"removal_checked": "0"},
    {"async_pins": "0", "recovery_checked": "0", "removal_checked": "0"},
    {"setup_clean": "0"},
])
def test_corner_timing_bad_log_fails(changes):
    with pytest.raises(ReportError):
        reports.corner_timing(timing_log(**changes), "fast")


def test_corner_timing_repeated_figure_fails():
    with pytest.raises(ReportError):
        reports.corner_timing(timing_log() + "sta: hold_slack_ns = 5.0\n", "fast")


def test_worst_in_both_orders():
    assert reports.worst(0.3, -0.1) == -0.1
    assert reports.worst(-0.1, 0.3) == -0.1
    with pytest.raises(ReportError):
        reports.worst()
    with pytest.raises(ReportError):
        reports.worst(0.3, float("nan"))


# Flow script against a stand-in flow

STAND_IN = """\
print-%:
\t@echo "$*: {results}/$*"

%:
\t@echo "$(MAKECMDGOALS) $(DESIGN_CONFIG) $(NUM_CORES)" >> {calls}
\t@test "{fail}" != "$@"
"""


def run_flow(tmp_path, fail=""):
    home = tmp_path / "orfs"
    home.mkdir()
    calls = tmp_path / "calls.txt"
    (home / "Makefile").write_text(STAND_IN.format(results=tmp_path / "missing", calls=calls, fail=fail))
    environment = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True,
                            env=environment)
    print(result.stdout, result.stderr)
    return result, calls.read_text().splitlines() if calls.exists() else []


def test_flow_step_failure_fails_without_figures(tmp_path):
    result, calls = run_flow(tmp_path, fail="place")
    assert result.returncode != 0
    assert "place failed" in result.stderr
    assert " = " not in result.stdout
    assert [call.split()[0] for call in calls] == ["synth", "floorplan", "place"]


def test_flow_missing_reports_fail_without_figures(tmp_path):
    result, calls = run_flow(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert " = " not in result.stdout
    assert [call.split()[0] for call in calls] == list(("synth", "floorplan", "place", "cts", "route", "finish"))
    for call in calls:
        _, config, cores = call.split()
        assert config == str(ROOT / "flow" / "config.mk")
        assert cores == "1"
