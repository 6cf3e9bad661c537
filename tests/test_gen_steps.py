import pathlib
import re

import pytest

import gen_steps
import steps_post

ROOT = pathlib.Path(__file__).resolve().parents[1]

LEVELS = {"R": 1.0, "C": 0.5, "A": 0.25, "G": 0.0}


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise AssertionError(f"no subcircuit {name}")


def test_committed_deck_is_up_to_date():
    assert (ROOT / "benches" / "steps.sp").read_text() == gen_steps.deck()


def test_bench_ports_follow_the_driver_subcircuit():
    ports = subckt_ports((ROOT / "circuits" / "botaq.spice").read_text(), "botaq_drivers")
    expected = ["VREF", "VCM", "VAQ", "VDD", "VSS"] + gen_steps.plate_names() + gen_steps.select_names()
    print(f"{len(ports)} ports")
    assert ports == expected


def test_every_plate_stays_on_its_own_switches():
    states, _, _, _ = gen_steps.schedule()
    for _, levels in states:
        for plate, level in levels.items():
            assert level in gen_steps.switches(plate[1], int(plate[2])), plate


def test_generated_moves_give_the_switching_table_steps():
    states, _, rows, _ = gen_steps.schedule()
    levels_at = dict(states)
    weights = steps_post.WEIGHTS
    for number, bit, d9, decision, before, after in rows:
        moment = before + gen_steps.GUARD
        earlier = max(time for time in levels_at if time < moment)
        old, new = levels_at[earlier], levels_at[moment]
        step = {side: sum(weights[int(plate[2])] * (LEVELS[new[plate]] - LEVELS[old[plate]])
                          for plate in old if plate[0] == side) * 1.2 / 128 for side in "PN"}
        assert (step["P"], step["N"]) == pytest.approx(steps_post.ideal_steps(bit, d9, decision, 1.2), abs=1e-12), \
            (number, bit)


def test_records_sit_before_the_edges_of_the_frame():
    period = gen_steps.PERIOD
    _, smp, rows, stop = gen_steps.schedule()
    assert len(rows) == 36
    for number, bit, _, _, before, after in rows:
        start = smp[number][0]
        assert smp[number][1] - start == pytest.approx(5.5 * period)
        assert before + gen_steps.GUARD - start == pytest.approx((6.5 + 9 - bit) * period)
        assert after + gen_steps.GUARD - start == pytest.approx((7 + 9 - bit) * period)
    assert stop > rows[-1][5]


def test_all_four_dummies_reach_vaq():
    states, _, _, _ = gen_steps.schedule()
    reached = {plate for _, levels in states for plate, level in levels.items() if level == "A"}
    assert reached == {"PM0", "PL0", "NM0", "NL0"}
