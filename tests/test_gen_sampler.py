"""Tests of the sampler deck's schedule."""

import gen_sampler


def test_codes_of_the_levels():
    print("ideal codes at the rails and at mid-scale")
    assert gen_sampler.code(-1.0) == 0
    assert gen_sampler.code(1.0) == 1023
    assert gen_sampler.code(0.0) == 512
    assert gen_sampler.code(-0.25) == 384


def test_final_state_of_the_lowest_level():
    print("plates after the conversion of -FS")
    levels = gen_sampler.final_state(-1.0)
    assert all(levels[f"PM{plate}"] == "R" for plate in range(7))
    assert all(levels[f"PL{plate}"] == "R" for plate in range(7))
    assert all(levels[f"NL{plate}"] == "G" for plate in range(1, 7))
    assert levels["NL0"] == "A"
    assert all(levels[f"NM{plate}"] == "G" for plate in range(7))


def test_final_state_of_the_highest_level():
    print("plates after the conversion of +FS, the mirror of -FS")
    levels = gen_sampler.final_state(1.0)
    assert all(levels[f"NM{plate}"] == "R" for plate in range(7))
    assert all(levels[f"PL{plate}"] == "G" for plate in range(1, 7))
    assert levels["PL0"] == "A"


def test_schedule_order():
    print("every level sampled, held, set and recorded in order")
    states, smp, inputs, records, stop = gen_sampler.schedule()
    assert len(smp) == len(records) == len(gen_sampler.LEVELS)
    for (rise, fall), (_, held, start, end) in zip(smp, records):
        assert rise < fall < held < start < end
    assert [level for _, level in inputs] == gen_sampler.LEVELS
    assert all(change > end for (change, _), (_, _, _, end) in zip(inputs[1:], records))
    assert stop > records[-1][3]
    deck = gen_sampler.deck()
    assert deck.count("levels.txt") == len(gen_sampler.LEVELS)


def test_plates_follow_their_levels_without_drivers():
    deck = gen_sampler.deck()
    assert "botaq_drivers" not in deck
    lines = deck.splitlines()
    # Every one of the 28 bottom plates has its own source and resistor
    for side in "pn":
        for part in "ml":
            for plate in range(7):
                net = f"b{side}{part}{plate}"
                assert f"R{net} {net}_src {net} {gen_sampler.PLATE_OHMS}" in lines
    # In reset an M plate sits at VSS and an L plate at VREF
    first = {line.split()[0]: line for line in lines if line.startswith("Vb")}
    assert " 0 pwl( 0 0 " in first["Vbpm6"]
    assert " 0 pwl( 0 {vdd} " in first["Vbpl6"]


def test_plate_sources_reach_every_reference():
    states = [(0.0, {"PM0": "G"}), (1e-6, {"PM0": "A"}), (2e-6, {"PM0": "C"}), (3e-6, {"PM0": "R"})]
    text = "\n".join(gen_sampler.plate_sources(states))
    assert "0 0 1.000000u 0 1.002000u {vdd/4}" in text
    assert "2.000000u {vdd/4} 2.002000u {vdd/2}" in text
    assert "3.000000u {vdd/2} 3.002000u {vdd}" in text
    assert gen_sampler.plate_sources([(0.0, {"NL3": "R"})]) == ["Vbnl3 bnl3_src 0 {vdd}", "Rbnl3 bnl3_src bnl3 500"]
