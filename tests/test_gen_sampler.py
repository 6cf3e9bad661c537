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


def test_drivers_move_the_plates():
    print("the top level's drivers hold the plates, their selects follow each level")
    deck = gen_sampler.deck()
    lines = deck.splitlines()
    assert any(line.startswith("XDRV ") for line in lines)
    assert not any(line.startswith("Vb") for line in lines)

    # In reset the GND select of an M plate and the REF select of an L plate are high
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert sources["Vpm6g"].split(" 0 ", 1)[1].startswith("pwl( 0 {vdd} ")
    assert sources["Vpm6r"].split(" 0 ", 1)[1].startswith("pwl( 0 0 ")
    assert sources["Vpl6r"].split(" 0 ", 1)[1].startswith("pwl( 0 {vdd} ")

    # Every select moves with the boundary's edges, a rise of 0.14 ns and a fall of 0.114 ns
    text = " ".join(line.lstrip("+") for line in lines[lines.index(sources["Vpm6g"]):][:3])
    assert "21.312500u {vdd} 21.312614u 0 " in text
    assert "49.437500u 0 49.437640u {vdd} " in text
