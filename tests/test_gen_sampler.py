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
