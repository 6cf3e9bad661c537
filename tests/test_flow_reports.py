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


# Power report

def power_log(**rows):
    """The typical power log with whole rows replaced, or removed where None."""
    lines = []
    for line in case("power_typical.log").splitlines():
        name = line.split(" ", 1)[0]
        if name in rows:
            if rows[name] is None:
                continue
            line = rows[name]
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_power_known_answer():
    figures = reports.power(case("power_typical.log"), "typical")
    assert figures["internal"] == pytest.approx(4.0924, rel=1e-6)
    assert figures["switching"] == pytest.approx(1.0715, rel=1e-6)
    assert figures["leakage"] == pytest.approx(0.17736, rel=1e-6)
    assert figures["total"] == pytest.approx(5.3413, rel=1e-6)


@pytest.mark.parametrize("unit", ["(mW)", "(uW)", "(W)", "()"])
def test_power_other_unit_fails(unit):
    # The same digits in milliwatts would be read 1000 times too low
    text = case("power_typical.log").replace("(Watts)", unit)
    with pytest.raises(ReportError):
        reports.power(text, "typical")


def test_power_scaled_report_reads_scaled():
    text = case("power_typical.log").replace("e-06", "e-03").replace("e-07", "e-04").replace("e-08", "e-05")
    figures = reports.power(text, "typical")
    assert figures["total"] == pytest.approx(5341.3, rel=1e-6)
    assert figures["leakage"] == pytest.approx(177.36, rel=1e-6)


@pytest.mark.parametrize("rows", [
    {"Total": None},
    {"Clock": None},
    {"Pad": None},
    {"Total": "Total                4.0924e-06 1.0715e-06 1.7736e-07 6.3413e-06 100.0%"},
    {"Total": "Total                5.0924e-06 1.0715e-06 1.7736e-07 6.3413e-06 100.0%"},
    {"Sequential": "Sequential           2.1983e-06 2.3079e-08 5.9798e-08 2.2812e-07  42.7%"},
    {"Clock": "Clock                1.8262e-06 8.4842e-07 5.8237e-08 2.7328e-O6  51.2%"},
    {"Total": "Total                4.0924e-06 1.0715e-06 nan 5.3413e-06 100.0%"},
])
def test_power_garbled_rows_fail(rows):
    with pytest.raises(ReportError):
        reports.power(power_log(**rows), "typical")


def test_power_zero_leakage_fails():
    text = power_log(Sequential="Sequential           2.1983e-06 2.3079e-08 0.0000e+00 2.2214e-06  42.7%",
                     Combinational="Combinational        6.7850e-08 2.0005e-07 0.0000e+00 2.6790e-07   6.1%",
                     Clock="Clock                1.8262e-06 8.4842e-07 0.0000e+00 2.6746e-06  51.2%",
                     Total="Total                4.0924e-06 1.0715e-06 0.0000e+00 5.1639e-06 100.0%")
    with pytest.raises(ReportError):
        reports.power(text, "typical")


def test_power_repeated_row_fails():
    text = case("power_typical.log").replace(
        "power: end", "Total                4.0924e-06 1.0715e-06 1.7736e-07 5.3413e-06 100.0%\npower: end")
    with pytest.raises(ReportError):
        reports.power(text, "typical")


@pytest.mark.parametrize("text", [
    "",
    "power: begin\npower: end\n",
    case("power_typical.log").replace("power: end\n", ""),
    case("power_typical.log") + case("power_typical.log").split("Unannotated pins:\n", 1)[1],
    case("power_typical.log").split("power: begin", 1)[0],
])
def test_power_missing_report_fails(text):
    with pytest.raises(ReportError):
        reports.power(text, "typical")


# Activity annotation

def test_activity_annotation_known_answer():
    assert reports.activity_annotation(case("power_typical.log"), "typical") == 2530


@pytest.mark.parametrize("change", [
    ("unannotated     0", "unannotated     3"),
    ("vcd          2530", "vcd          2529"),
    ("vcd          2530\n", ""),
    ("unannotated     0\n", ""),
    ("Annotated 2530 pin activities.", "Annotated 0 pin activities."),
    ("Annotated 2530 pin activities.\n", ""),
    ("Unannotated pins:", "[WARNING STA-1452] clock clk vcd period 6.25 differs from SDC clock period 3.12\n"
                          "Unannotated pins:"),
])
def test_activity_annotation_bad_log_fails(change):
    text = case("power_typical.log").replace(*change)
    assert text != case("power_typical.log")
    with pytest.raises(ReportError):
        reports.activity_annotation(text, "typical")


def test_activity_annotation_wrong_scope_fails():
    text = ("Annotated 0 pin activities.\nunannotated    12\nUnannotated pins:\n clk\n d\n")
    with pytest.raises(ReportError):
        reports.activity_annotation(text, "typical")


# VCD span

VCD = """\
$timescale
\t{scale}
$end
$scope module tb $end
$var wire 1 ! clk $end
$upscope $end
$enddefinitions $end
#{first}
$dumpvars
0!
$end
#{middle}
1!
#{last}
"""


@pytest.mark.parametrize("scale, seconds", [("1ps", 4e-4), ("1ns", 4e-1), ("10ps", 4e-3), ("1 fs", 4e-7)])
def test_vcd_span_known_answer(scale, seconds):
    text = VCD.format(scale=scale, first=69531250, middle=70312500, last=469531250)
    assert reports.vcd_span(text) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("text", [
    VCD.format(scale="1ps", first=10, middle=20, last=30).replace("$timescale\n\t1ps\n$end\n", ""),
    VCD.format(scale="1xs", first=10, middle=20, last=30),
    VCD.format(scale="1ps", first=10, middle=20, last=30).replace("$enddefinitions $end\n", ""),
    VCD.format(scale="1ps", first=10, middle=30, last=20),
    VCD.format(scale="1ps", first=10, middle=20, last="3x"),
    VCD.format(scale="1ps", first=10, middle=20, last=30).replace("#20\n", "").replace("#30\n", ""),
    "",
])
def test_vcd_span_garbled_fails(text):
    with pytest.raises(ReportError):
        reports.vcd_span(text)
