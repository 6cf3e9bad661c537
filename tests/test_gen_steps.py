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


def subckts(text):
    """Ports and element lines of every subcircuit in a netlist."""
    blocks = {}
    name = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            blocks[name] = ([port for port in fields[2:] if "=" not in port], [])
        elif fields[0].lower().startswith(".ends"):
            name = None
        elif name:
            blocks[name][1].append(fields)
    return blocks


def plate_devices(blocks, cell, nets=None, path=""):
    """Path of every transistor with a channel end on the cell's BP, and the net at its other end."""
    ports, elements = blocks[cell]
    nets = nets or {port: port for port in ports}
    found = {}
    for element in elements:
        model = next(field for field in reversed(element) if "=" not in field)
        inner = [nets.get(net, f"{path}{net}") for net in element[1:element.index(model)]]
        if model.startswith("sg13_lv_"):
            drain, source = inner[0], inner[2]
            if "BP" in (drain, source):
                found[f"{path}{element[0]}.n{model}".lower()] = source if drain == "BP" else drain
        elif model in blocks:
            found.update(plate_devices(blocks, model, dict(zip(blocks[model][0], inner)), f"{path}{element[0]}."))
    return found


def test_switch_records_cover_every_device_on_every_plate():
    blocks = subckts((ROOT / "circuits" / "bpdrv.spice").read_text())
    botaq = subckts((ROOT / "circuits" / "botaq.spice").read_text())
    drivers = {instance[0].lower(): next(field for field in reversed(instance) if "=" not in field)
               for instance in botaq["botaq_drivers"][1]}
    ports = {"ref": "VREF", "cm": "VCM", "aq": "VAQ", "gnd": "VSS"}
    currents = gen_steps.switch_currents()
    assert len(currents) == 86
    recorded = {}
    for name, devices in currents:
        plate, switch = name.split("_")[1:]
        for device in devices:
            driver, path = re.fullmatch(r"@n\.xdrv\.(xd\w+)\.(.+)\[ids\]", device).groups()
            assert driver == "xd" + plate[1:], name
            recorded[(driver, path)] = ports[switch]
    expected = {(driver, path): other for driver, cell in drivers.items()
                for path, other in plate_devices(blocks, cell).items()}
    print(f"{len(expected)} switch devices")
    assert recorded == expected


def test_edges_cover_every_move_and_reset_inside_the_run():
    _, _, rows, stop = gen_steps.schedule()
    edges = gen_steps.edges()
    assert len(edges) == 40
    assert [edge[1] for edge in edges[:10]] == [9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    for row, edge in zip(rows, [edge for edge in edges if edge[1]]):
        assert edge[2] == pytest.approx(row[4] + gen_steps.GUARD)
    for earlier, later in zip(edges, edges[1:]):
        assert earlier[3] < later[2]
    assert edges[-1][3] < stop


def test_deck_without_currents_keeps_the_plates():
    full = gen_steps.deck()
    plates = gen_steps.deck(currents=False)
    assert "[ids]" in full and "switches.raw" in full
    assert "[ids]" not in plates and "switches.raw" not in plates
    for line in ("wrdata steps.txt bit d9 decision p_before n_before p_after n_after",
                 "wrdata transitions.txt edge_bit edge_start edge_end"):
        assert line in plates
    tran = [line for line in full.splitlines() if line.startswith("tran ")]
    assert tran and tran == [line for line in plates.splitlines() if line.startswith("tran ")]
