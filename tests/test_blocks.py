"""Tests of the model's block-run measurements."""

import math

import numpy as np
import pytest

import blocks
import steps_post

VREF = 1.2

# A cap_cmim body shaped like the kit's, with a made-up draw of 2 %
KIT_TEXT = """.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""


def step_rows(gain_p, gain_n, extra=None):
    """Rows of steps_post.evaluate for arrays whose steps are the ideal ones times a gain per side."""
    rows = []
    for number, (d9, same) in enumerate([(1, True), (1, False), (0, True), (0, False)]):
        for bit in range(9, 0, -1):
            decision = d9 if bit == 9 or same else 1 - d9
            p_ideal, n_ideal = steps_post.ideal_steps(bit, d9, decision, VREF)
            p_step, n_step = p_ideal * gain_p, n_ideal * gain_n
            if extra and extra[0] == (bit, d9, decision):
                p_step += extra[1]
            rows.append((number, bit, d9, decision, p_step, n_step, p_ideal, n_ideal))
    return rows


def test_group_ratios_and_capacitances():
    print("group capacitances of arrays with alpha 0.98 and 0.96")
    ratios, parts = blocks.group_steps(step_rows(0.98, 0.96), VREF)
    assert ratios[("p", "m6")] == pytest.approx(0.98 * 32 / 128)
    assert ratios[("n", "l0")] == pytest.approx(0.96 / 128)
    assert parts[("p", "l")] == pytest.approx(0.98 * 64 / 128)
    caps = blocks.capacitances(ratios)
    assert caps["cap_p_m6"] == pytest.approx(32.0)
    assert caps["cap_n_l1"] == pytest.approx(1.0)
    assert caps["cpar_p"] == pytest.approx(128 / 0.98 - 128)
    assert caps["cpar_n"] == pytest.approx(128 / 0.96 - 128)


def test_one_group_off_moves_only_that_group():
    print("one M4 move on P made larger by 1 mV")
    # Bit 6 moves plate 4; with D9 = 1 and a differing decision P is high and moves M4 up by VCM
    rows = step_rows(1.0, 1.0, extra=((6, 1, 0), 1e-3))
    ratios, _ = blocks.group_steps(rows, VREF)
    assert ratios[("p", "m4")] == pytest.approx((8 / 128 * 0.6 + 0.5e-3) / 0.6)
    assert ratios[("p", "m3")] == pytest.approx(4 / 128)


def test_missing_group_fails():
    print("records without the D2 and D1 moves")
    rows = [row for row in step_rows(1.0, 1.0) if row[1] > 2]
    with pytest.raises(blocks.BlockError, match="no move"):
        blocks.group_steps(rows, VREF)


def test_implausible_alpha_fails():
    print("a side whose groups add up to more than its whole capacitance")
    ratios, _ = blocks.group_steps(step_rows(1.2, 1.0), VREF)
    with pytest.raises(blocks.BlockError, match="top-plate ratio"):
        blocks.capacitances(ratios)


def test_settle_residual_sign():
    print("a D9 step that is 1 mV short of its settled value")
    values = {"p_compare": 0.4505, "n_compare": 0.75, "p_settled": 0.45, "n_settled": 0.75}
    # The step goes down, and the comparison sees the plate 0.5 mV above its settled value
    residual = blocks.settle_residual(values, VREF, 0.98)
    assert residual == pytest.approx(0.5e-3 / (0.98 * 0.6))
    values["p_compare"] = 0.4495
    assert blocks.settle_residual(values, VREF, 0.98) == pytest.approx(-0.5e-3 / (0.98 * 0.6))
    with pytest.raises(blocks.BlockError, match="n_settled"):
        blocks.settle_residual({"p_compare": 0, "n_compare": 0, "p_settled": 0}, VREF, 0.98)


def test_sampler_and_droop_fits():
    print("a known cubic and a known droop")
    inputs = np.linspace(-1.2, 1.2, 9)
    held = 2e-3 + 0.99 * inputs - 0.01 * inputs ** 2 + 0.003 * inputs ** 3
    assert blocks.sampler_fit(inputs, held) == pytest.approx((2e-3, 0.99, -0.01, 0.003), abs=1e-12)
    start = held
    end = held + (1e-4 - 2e-4 * held) * blocks.DROOP_WINDOW / blocks.CONVERSION
    assert blocks.droop_fit(held, start, end) == pytest.approx((1e-4, -2e-4), abs=1e-12)


def test_levels_file(tmp_path):
    print("sampler records, then a failed measure and a short file")
    path = tmp_path / "levels.txt"
    rows = [f"{index} {x:.6f} {x:.6f} {x:.6f} {x:.6f}" for index, x in enumerate(np.linspace(-1, 1, 9))]
    path.write_text("\n".join(rows) + "\n")
    inputs, held, start, end = blocks.read_levels(path)
    assert len(inputs) == 9 and held[-1] == pytest.approx(1.0)
    path.write_text("\n".join(rows[:-1] + ["8 1e30 1 1 1"]) + "\n")
    with pytest.raises(blocks.BlockError, match="no measured voltage"):
        blocks.read_levels(path)
    path.write_text("\n".join(rows[:3]) + "\n")
    with pytest.raises(blocks.BlockError, match="five levels"):
        blocks.read_levels(path)


def test_noise_density_and_sigma(tmp_path):
    print("a flat 20 nV/rtHz spectrum integrated for 10 ns")
    path = tmp_path / "noise.txt"
    frequencies = np.logspace(4, 8, 81)
    path.write_text("\n".join(f"{f:.6e} {20e-9 * (1 + 1e4 / f):.6e}" for f in frequencies) + "\n")
    density = blocks.read_noise(path)
    assert density == pytest.approx(20e-9 * 1.01, rel=1e-3)
    assert blocks.noise_sigma(20e-9, 10e-9) == pytest.approx(20e-9 / math.sqrt(20e-9))
    path.write_text("\n".join(f"{f:.6e} {-1e-9:.6e}" for f in frequencies) + "\n")
    with pytest.raises(blocks.BlockError, match="not plausible"):
        blocks.read_noise(path)
    with pytest.raises(blocks.BlockError, match="positive"):
        blocks.noise_sigma(20e-9, 0)


def test_first_stage_from_the_netlist():
    print("tail and input pair taken from the comparator netlist")
    text = (blocks.CIRCUITS / "comparator.spice").read_text()
    lines = blocks.first_stage(text).splitlines()
    assert [line.split()[0] for line in lines] == ["XMT1", "XM1", "XM2"]
    assert lines[1].split()[1:6] == ["dip", "inp", "tail", "vdd", "sg13_lv_pmos"]
    with pytest.raises(blocks.BlockError, match="lacks"):
        blocks.first_stage(text.replace("XM2 ", "XMX "))


def test_unit_sigma_from_the_kit_and_the_unit_size():
    print("sigma of a 4 um by 4 um unit from a 2 % per square root um2 draw")
    sigma, area = blocks.unit_sigma(KIT_TEXT, 'UNIT = "w=4u l=4u"')
    assert area == pytest.approx(16.0)
    assert sigma == pytest.approx(0.02 / 4)
    sigma, _ = blocks.unit_sigma(KIT_TEXT, 'UNIT = "w=9u l=4u"')
    assert sigma == pytest.approx(0.02 / 6)
    with pytest.raises(blocks.BlockError, match="square root"):
        blocks.unit_sigma(KIT_TEXT.replace("sqrt(l*w*1e12)", "(l*w*1e12)"), 'UNIT = "w=4u l=4u"')
    with pytest.raises(blocks.BlockError, match="no cap_cmim"):
        blocks.unit_sigma("", 'UNIT = "w=4u l=4u"')


def test_deck_body(tmp_path):
    print("a deck's cell includes dropped and its ceiling set")
    path = tmp_path / "deck.sp"
    path.write_text("* title\n.include ../circuits/frontend.spice\n.include ../circuits/botaq.spice\n"
                    ".control\ntran 100n 10u\n.endc\n.end\n")
    body = blocks.deck_body(path, "20n", ("100n", "20n"))
    assert "frontend.spice" not in body
    assert str(blocks.CIRCUITS / "botaq.spice") in body
    assert "tran 20n 10u" in body and not body.rstrip().endswith(".end")
    with pytest.raises(blocks.BlockError, match="ceiling"):
        blocks.deck_body(path, "20n", ("200n", "20n"))
    path.write_text("* title\n.tran 5n 1u\n")
    with pytest.raises(blocks.BlockError, match=".end"):
        blocks.deck_body(path, "5n", ("5n",))
