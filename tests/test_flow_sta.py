# Corner timing script tests
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"

# Two reset flops in a row, first from input d, second to output q
NETLIST = """\
module pair (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire middle;
  sg13g2_dfrbpq_1 first (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(middle));
  sg13g2_dfrbpq_1 second (.CLK(clk), .D(middle), .RESET_B(rst_n), .Q(q));
endmodule
"""

PARASITICS = """\
*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET middle 0.001
*CONN
*I first:Q O
*I second:D I
*CAP
1 middle 0.001
*END
"""

CLOCK = """\
create_clock -name clk -period 10 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
"""


def openroad(script, log, environment=None):
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    (folder / "pair.v").write_text(NETLIST)
    (folder / "pair.spef").write_text(PARASITICS)
    (folder / "build.tcl").write_text(
        f"read_lef {PLATFORM}/lef/sg13g2_tech.lef\n"
        f"read_lef {PLATFORM}/lef/sg13g2_stdcell.lef\n"
        f"read_liberty {PLATFORM}/lib/sg13g2_stdcell_typ_1p20V_25C.lib\n"
        f"read_verilog {folder}/pair.v\nlink_design pair\nwrite_db {folder}/pair.odb\n")
    result = openroad(folder / "build.tcl", folder / "build.log")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def timing(design, name, constraints):
    sdc = design / f"{name}.sdc"
    sdc.write_text(CLOCK + constraints)
    log = design / f"{name}.log"
    environment = dict(os.environ, BOTAQ_LIBERTY=str(PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
                       BOTAQ_ODB=str(design / "pair.odb"), BOTAQ_SPEF=str(design / "pair.spef"),
                       BOTAQ_SDC=str(sdc))
    result = openroad(ROOT / "flow" / "sta.tcl", log, environment)
    assert result.returncode == 0, log.read_text()
    text = log.read_text()
    print("\n".join(line for line in text.splitlines() if line.startswith("sta: ")))
    return text


def figure(text, name):
    return float(next(value for key, value in reports.TIMING_FIGURE.findall(text) if key == name))


def test_constrained_pair_reports_setup_against_output_delay(design):
    text = timing(design, "base", "set_input_delay -clock clk 1.0 [get_ports {d rst_n}]\n"
                                  "set_output_delay -clock clk 2.0 [get_ports q]\n")
    setup = figure(text, "setup_slack_ns")
    hold = figure(text, "hold_slack_ns")

    # Setup is the period less the output delay and one clock-to-Q
    assert 7.5 < setup < 8.0
    assert 0 < hold < 1.0
    assert figure(text, "async_pins") == 2
    assert figure(text, "recovery_checked") == 2
    assert figure(text, "removal_checked") == 2
    assert reports.corner_timing(text, "fast") == pytest.approx(hold, abs=1e-4)


def test_late_output_gives_negative_setup_as_worst(design):
    text = timing(design, "late", "set_input_delay -clock clk 1.0 [get_ports {d rst_n}]\n"
                                  "set_output_delay -clock clk 11.0 [get_ports q]\n")
    setup = figure(text, "setup_slack_ns")
    assert -1.5 < setup < -1.0
    assert reports.corner_timing(text, "fast") == pytest.approx(setup, abs=1e-4)


def test_early_input_gives_negative_hold_as_worst(design):
    text = timing(design, "early", "set_input_delay -clock clk -max 1.0 [get_ports {d rst_n}]\n"
                                   "set_input_delay -clock clk -min 1.0 [get_ports rst_n]\n"
                                   "set_input_delay -clock clk -min -1.0 [get_ports d]\n"
                                   "set_output_delay -clock clk 2.0 [get_ports q]\n")
    hold = figure(text, "hold_slack_ns")
    assert -1.2 < hold < -0.9
    assert reports.corner_timing(text, "fast") == pytest.approx(hold, abs=1e-4)


def test_false_path_reset_fails(design):
    text = timing(design, "untimed", "set_input_delay -clock clk 1.0 [get_ports {d rst_n}]\n"
                                     "set_output_delay -clock clk 2.0 [get_ports q]\n"
                                     "set_false_path -from [get_ports rst_n]\n")
    assert figure(text, "setup_clean") == 1
    assert figure(text, "recovery_checked") == 0
    assert figure(text, "removal_checked") == 0
    with pytest.raises(reports.ReportError):
        reports.corner_timing(text, "fast")


def test_unconstrained_output_fails(design):
    text = timing(design, "open", "set_input_delay -clock clk 1.0 [get_ports {d rst_n}]\n")
    assert figure(text, "setup_clean") == 0
    with pytest.raises(reports.ReportError):
        reports.corner_timing(text, "fast")
