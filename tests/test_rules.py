# Layout rule script tests
import math
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))

import rules_layouts as cases  # noqa: E402
from rules_layouts import METAL1, METAL2, METAL3, METAL4, NWELL, PSD, TOPMETAL2  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "rules.py")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_rules(gds, top="top", options=()):
    result = subprocess.run([sys.executable, SCRIPT, str(gds), top, *options], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert line.startswith("rules: "), line
    return result, figures


def measure(tmp_path, shapes, **options):
    result, figures = run_rules(cases.write(tmp_path / "case.gds", shapes, **options))
    assert result.returncode == 0, result.stderr
    return figures


# LU.b

@pytest.mark.parametrize("gap, distance, violations", [(17.9, 19.9, 0), (18.1, 20.1, 1)])
def test_lu_b_straight(tmp_path, gap, distance, violations):
    # The far end of a 2 um N+ strip lies gap + 2 um from a tie in a placed child cell
    figures = measure(tmp_path, cases.nplus(1 + gap, 0, 3 + gap, 1), sub_shapes=cases.tie(0, 0, 1, 1),
                      sub_offset=(0, 0))
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.005)
    assert figures["lu_b_violations"] == violations


@pytest.mark.parametrize("dx, dy, violations", [(13.0, 13.0, 0), (14.0, 14.0, 1), (15.0, 7.0, 0), (17.0, 8.0, 1)])
def test_lu_b_slant_is_euclidean(tmp_path, dx, dy, violations):
    # The far corner of a 1 um square lies (dx + 1, dy + 1) from the tie's near corner
    shapes = cases.tie(0, 0, 1, 1) + cases.nplus(1 + dx, 1 + dy, 2 + dx, 2 + dy)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(math.hypot(dx + 1, dy + 1), abs=0.005)
    assert figures["lu_b_violations"] == violations


@pytest.mark.parametrize("far_tie, distance, violations", [(40, 19.5, 0), (44, 21.5, 1)])
def test_lu_b_farthest_point_between_ties(tmp_path, far_tie, distance, violations):
    # The farthest point is the middle of a strip with a tie at each end, not a corner
    shapes = cases.tie(0, 0, 1, 1) + cases.tie(far_tie, 0, far_tie + 1, 1) + cases.nplus(1.5, 0, far_tie - 0.5, 1)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.005)
    assert figures["lu_b_violations"] == violations


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lu_b_worst_of_two(tmp_path, order):
    near = cases.nplus(-13, 0, -12, 1)
    far = cases.nplus(25, 0, 26, 1)
    shapes = cases.tie(0, 0, 1, 1) + (near + far if order == "near first" else far + near)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.005)
    assert figures["lu_b_violations"] == 1


def test_lu_b_one_area_far_at_both_ends(tmp_path):
    shapes = cases.tie(0, 0, 1, 1) + cases.nplus(-25, 2, 25, 3)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(math.hypot(25, 2), abs=0.005)
    assert figures["lu_b_violations"] == 1


def test_lu_b_well_layers(tmp_path):
    # A P+ area in NWell is no tie, and an N+ tap in NWell is not judged
    far_nplus = cases.nplus(30, 0, 31, 1)
    pplus_in_well = cases.tie(27, 0, 28, 1) + [(NWELL, (26, -1, 29, 2))]
    ntap_in_well = cases.nplus(80, 0, 81, 1) + [(NWELL, (79, -1, 82, 2))]
    figures = measure(tmp_path, cases.tie(0, 0, 1, 1) + far_nplus + pplus_in_well + ntap_in_well)
    assert figures["lu_b_max_um"] == pytest.approx(30.0, abs=0.005)
    assert figures["lu_b_violations"] == 1


def test_lu_b_butted_tie(tmp_path):
    # One Activ shape, half under pSD: the N+ half reaches 2 um from the tie half
    shapes = cases.nplus(0, 0, 4, 1) + [(PSD, (-0.2, -0.2, 2, 1.2))]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(2.0, abs=0.005)
    assert figures["lu_b_violations"] == 0


def test_lu_b_without_tie(tmp_path):
    result, figures = run_rules(cases.write(tmp_path / "case.gds", cases.nplus(0, 0, 1, 1) + cases.nplus(5, 0, 6, 1)))
    assert result.returncode == 0
    assert figures["lu_b_max_um"] == math.inf
    assert figures["lu_b_violations"] == 2


def test_no_active_area_is_said(tmp_path):
    result, figures = run_rules(cases.write(tmp_path / "case.gds", [(METAL2, (0, 0, 1, 1))]))
    assert result.returncode == 0
    assert "no active area" in result.stdout
    assert figures["lu_b_violations"] == 0


# Wide-metal spacing

def wide_line_with_neighbour(layer, width, length, gap, neighbour_width, run):
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, 1, width + gap + neighbour_width, 1 + run))]


@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_line(tmp_path, gap, violations):
    figures = measure(tmp_path, wide_line_with_neighbour(METAL2, 1.0, 10, gap, 0.2, 2.0))
    assert figures["metal2_wide_spacing_violations"] == violations
    assert figures["wide_spacing_violations"] == violations
    assert figures["metal2_wide_space_min_um"] == pytest.approx(gap, abs=1e-6)


def test_metal2_short_run_is_clean(tmp_path):
    figures = measure(tmp_path, wide_line_with_neighbour(METAL2, 1.0, 10, 0.23, 0.2, 0.9))
    assert figures["wide_spacing_violations"] == 0


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.4, 1)])
def test_metal2_width_threshold(tmp_path, width, violations):
    figures = measure(tmp_path, wide_line_with_neighbour(METAL2, width, 10, 0.23, 0.2, 2.0))
    assert figures["metal2_wide_spacing_violations"] == violations


def test_narrow_lines_are_not_wide_case(tmp_path):
    figures = measure(tmp_path, wide_line_with_neighbour(METAL2, 0.3, 10, 0.21, 0.3, 5.0))
    assert figures["wide_spacing_violations"] == 0
    assert "metal2_wide_space_min_um" not in figures


@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_own_rule(tmp_path, gap, violations):
    # 0.23 um passes on Metal1 but not on Metal2
    figures = measure(tmp_path, wide_line_with_neighbour(METAL1, 0.35, 10, gap, 0.2, 2.0))
    assert figures["metal1_wide_spacing_violations"] == violations
    assert figures["metal2_wide_spacing_violations"] == 0


@pytest.mark.parametrize("gap, run, violations", [(0.5, 15.0, 1), (0.65, 15.0, 0), (0.5, 8.0, 0)])
def test_ten_micron_rule(tmp_path, gap, run, violations):
    figures = measure(tmp_path, wide_line_with_neighbour(METAL3, 12.0, 20, gap, 0.5, run))
    assert figures["metal3_wide_spacing_violations"] == violations
    assert figures["metal3_wide_space_min_um"] == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("gap, run, violations", [(4.0, 60.0, 1), (5.5, 60.0, 0), (4.0, 40.0, 0)])
def test_topmetal2(tmp_path, gap, run, violations):
    figures = measure(tmp_path, wide_line_with_neighbour(TOPMETAL2, 6.0, 80, gap, 2.0, run))
    assert figures["topmetal2_wide_spacing_violations"] == violations
    assert figures["wide_spacing_violations"] == violations


def test_two_wide_lines_count_once(tmp_path):
    # Both edges of this gap belong to wide lines, a case that the kit's deck lets pass
    figures = measure(tmp_path, wide_line_with_neighbour(METAL2, 1.0, 10, 0.22, 1.0, 5.0))
    assert figures["metal2_wide_spacing_violations"] == 1
    assert figures["metal2_wide_space_min_um"] == pytest.approx(0.22, abs=1e-6)


def test_notch_in_one_shape(tmp_path):
    shapes = [(METAL2, (0, 0, 1, 10)), (METAL2, (0, 10, 2.2, 11)), (METAL2, (1.2, 0, 2.2, 10))]
    figures = measure(tmp_path, shapes)
    assert figures["metal2_wide_spacing_violations"] == 1
    assert figures["metal2_wide_space_min_um"] == pytest.approx(0.2, abs=1e-6)


def test_junctions_are_clean(tmp_path):
    # A wide line that narrows, a branch and a corner touching metal hold no gap
    shapes = [(METAL2, (0, 0, 1, 5)), (METAL2, (0.4, 5, 0.6, 12)), (METAL2, (1, 2, 3, 2.3)),
              (METAL2, (0, -3, 3, -1)), (METAL2, (2.5, -1, 3, 0.5))]
    figures = measure(tmp_path, shapes)
    assert figures["wide_spacing_violations"] == 0


@pytest.mark.parametrize("order", ["close left", "close right"])
def test_wide_worst_of_two_sides(tmp_path, order):
    left, right = (0.20, 0.23) if order == "close left" else (0.23, 0.20)
    shapes = [(METAL2, (0, 0, 1, 10)), (METAL2, (-left - 0.2, 1, -left, 4)), (METAL2, (1 + right, 5, 1.2 + right, 8))]
    figures = measure(tmp_path, shapes)
    assert figures["metal2_wide_spacing_violations"] == 2
    assert figures["metal2_wide_space_min_um"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("order", ["metal2 worse", "metal4 worse"])
def test_wide_layers_add_up(tmp_path, order):
    gap2, gap4 = (0.2, 0.23) if order == "metal2 worse" else (0.23, 0.2)
    shapes = (wide_line_with_neighbour(METAL2, 1.0, 10, gap2, 0.2, 2.0)
              + wide_line_with_neighbour(METAL4, 1.0, 10, gap4, 0.2, 2.0)
              + wide_line_with_neighbour(METAL1, 0.35, 10, 0.21, 0.2, 2.0))
    figures = measure(tmp_path, shapes)
    assert figures["metal2_wide_space_min_um"] == pytest.approx(gap2, abs=1e-6)
    assert figures["metal4_wide_space_min_um"] == pytest.approx(gap4, abs=1e-6)
    assert figures["wide_spacing_violations"] == 3


# Inputs that must fail

def expect_failure(gds, top="top", options=()):
    result, figures = run_rules(gds, top, options)
    assert result.returncode != 0
    assert "rules: error:" in result.stderr
    assert figures == {}


def test_missing_file(tmp_path):
    expect_failure(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    expect_failure(path)


def test_cut_file(tmp_path):
    path = cases.write(tmp_path / "whole.gds", cases.tie(0, 0, 1, 1) + cases.nplus(3, 0, 4, 1))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:120])
    expect_failure(cut)


def test_missing_top_cell(tmp_path):
    expect_failure(cases.write(tmp_path / "case.gds", cases.tie(0, 0, 1, 1)), top="frontend")


def test_no_expected_layer(tmp_path):
    expect_failure(cases.write(tmp_path / "case.gds", [((99, 0), (0, 0, 5, 5))]))


def test_active_without_nplus(tmp_path):
    expect_failure(cases.write(tmp_path / "case.gds", cases.tie(0, 0, 1, 1)))


# Netlist of the circuit under test

def test_netlist_names_top(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other A B\n.ends other\n.SUBCKT top VDD VSS\n.ends top\n")
    gds = cases.write(tmp_path / "case.gds", cases.tie(0, 0, 1, 1) + cases.nplus(3, 0, 4, 1))
    result, figures = run_rules(gds, options=["--netlist", str(netlist)])
    assert result.returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(3.0, abs=0.005)


@pytest.mark.parametrize("text", [".subckt other A B\n.ends other\n", "* .subckt top A\nXtop A top\n", None])
def test_netlist_without_top(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    gds = cases.write(tmp_path / "case.gds", cases.tie(0, 0, 1, 1) + cases.nplus(3, 0, 4, 1))
    expect_failure(gds, options=["--netlist", str(netlist)])
