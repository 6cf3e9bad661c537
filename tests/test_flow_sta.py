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
1 second:D 0.001
*RES
1 first:Q second:D 1.0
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


# Power script on the pair, with 1 pF on the net between the flops

POWER_PARASITICS = PARASITICS.replace("*D_NET middle 0.001", "*D_NET middle 1.0").replace(
    "*CAP\n1 second:D 0.001\n", "*CAP\n1 second:D 1.0\n")

# Each net's pins share one code, port names first, then the pins of each flop
NETS = {"clk": "!", "d": '"', "rst_n": "#", "q": "$"}
PINS = {"first": {"CLK": "!", "D": '"', "RESET_B": "#", "Q": "%"},
        "second": {"CLK": "!", "D": "%", "RESET_B": "#", "Q": "$"}}


def activity(clock_half_ns, middle_toggles):
    """VCD of 100 ns with the clock and the middle net toggling as given."""
    lines = ["$timescale 1ns $end", "$scope module tb $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in NETS.items()]
    for instance, pins in PINS.items():
        lines.append(f"$scope module {instance} $end")
        lines += [f"$var wire 1 {code} {pin} $end" for pin, code in pins.items()]
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end",
              "#0", "$dumpvars", "0!", '0"', "1#", "0$", "0%", "$end"]
    clock = data = middle = 0
    for time in range(1, 101):
        changes = []
        if time % clock_half_ns == 0 and time < 100:
            clock ^= 1
            changes.append(f"{clock}!")
        if time % 10 == 2 and time // 10 < middle_toggles:
            data ^= 1
            changes.append(f'{data}"')
        if time % 10 == 6 and time // 10 < middle_toggles:
            middle ^= 1
            changes.append(f"{middle}%")
        if changes or time == 100:
            lines.append(f"#{time}")
            lines += changes
    return "\n".join(lines) + "\n"


def power(design, name, vcd, scope="tb/dut"):
    (design / f"{name}.vcd").write_text(vcd)
    (design / "power.spef").write_text(POWER_PARASITICS)
    (design / "power.sdc").write_text(CLOCK)
    log = design / f"{name}.log"
    environment = dict(os.environ, BOTAQ_LIBERTY=str(PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
                       BOTAQ_ODB=str(design / "pair.odb"), BOTAQ_SPEF=str(design / "power.spef"),
                       BOTAQ_SDC=str(design / "power.sdc"), BOTAQ_VCD=str(design / f"{name}.vcd"),
                       BOTAQ_SCOPE=scope)
    result = openroad(ROOT / "flow" / "power.tcl", log, environment)
    assert result.returncode == 0, log.read_text()
    text = log.read_text()
    print(text)
    return text


def test_power_switching_of_loaded_net(design):
    # Eight toggles of 1 pF in 100 ns at 1.32 V give 0.5 C V^2 f = 69.7 uW
    text = power(design, "toggles", activity(5, 8))
    assert reports.activity_annotation(text, "fast") == 12
    figures = reports.power(text, "fast")
    assert figures["switching"] == pytest.approx(0.5 * 1.0e-12 * 1.32 ** 2 * 8e7 * 1e6, rel=0.01)
    assert figures["total"] > figures["switching"]


def test_power_follows_toggle_count(design):
    # Half the toggles give half the switching power
    fewer = reports.power(power(design, "fewer", activity(5, 4)), "fast")
    more = reports.power(power(design, "more", activity(5, 8)), "fast")
    assert more["switching"] == pytest.approx(2 * fewer["switching"], rel=0.01)


def test_power_wrong_scope_fails(design):
    text = power(design, "scope", activity(5, 8), scope="tb/elsewhere")
    with pytest.raises(reports.ReportError):
        reports.activity_annotation(text, "fast")


def test_power_clock_at_other_period_fails(design):
    # A 20 ns clock in the VCD against the 10 ns of the constraints
    text = power(design, "slow_clock", activity(10, 8))
    with pytest.raises(reports.ReportError):
        reports.activity_annotation(text, "fast")
