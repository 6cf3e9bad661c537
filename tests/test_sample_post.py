import os
import subprocess
import sys

import numpy as np
import pytest

import post_scripts
import sample_post
from post_scripts import figures

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "sample_post.py")

NETLIST = """* test cell
.subckt bootstrap VIN VOUT SMP VDD VSS
XMA VIN GATE MID VSS sg13_lv_nmos w=0.3u l=0.13u
XMB MID GATE
+ VOUT VSS sg13_lv_nmos w=0.3u l=0.13u
XC GATE VSS cap_cmim w=4u l=4u
XMP MID SMP VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ pull-up
.ends bootstrap
.subckt other A B
XMX A B A A sg13_lv_nmos w=1u l=1u
.ends other
"""

PORTS = {"vin": "inp", "vout": "topp", "smp": "smp", "vdd": "vdd", "vss": None}


def levels():
    """Held values on a line plus a bow orthogonal to it, so the deviation is known exactly."""
    inputs = np.linspace(-1.2, 1.2, sample_post.LEVELS)
    bow = 2e-3 * (inputs**2 - np.mean(inputs**2))
    held = 0.98 * inputs + 1e-3 + bow
    return inputs, held, float(np.max(np.abs(bow)))


def write_held(folder, inputs, held):
    rows = [f"{index} {x:.12g} {y:.12g}" for index, (x, y) in enumerate(zip(inputs, held))]
    (folder / "held.txt").write_text("\n".join(rows) + "\n")


def write_nodes(folder, waves, length=3):
    names = ["time"] + [f"v({name})" for name in waves]
    data = np.column_stack([np.arange(length) * 1e-9] + [np.broadcast_to(value, length) for value in waves.values()])
    with open(folder / "nodes.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def all_nodes():
    """Every net that the real bootstrap's devices touch, at 0 V."""
    with open(sample_post.NETLIST) as handle:
        ports, devices = sample_post.parse_devices(handle.read())
    waves = {net: 0.0 for net in ("inp", "inn", "topp", "topn", "smp", "vdd")}
    for instance in sample_post.INSTANCES:
        for _, *nodes in devices:
            for node in nodes:
                if node not in ports:
                    waves[f"{instance}.{node}"] = 0.0
    return waves


def run(folder, vdd="1.2"):
    return post_scripts.run("sample_post.py", folder, vdd)


def test_line_deviation_known_bow():
    inputs, held, bow = levels()
    print(f"bow {bow * 1e3:.3f} mV")
    assert sample_post.line_deviation_lsb(inputs, held, 1.2) == pytest.approx(bow / (2.4 / 1024), rel=1e-6)
    assert sample_post.line_deviation_lsb(inputs, held, 1.08) == pytest.approx(bow / (2.16 / 1024), rel=1e-6)


def test_parse_devices_reads_continuations_and_one_subckt():
    ports, devices = sample_post.parse_devices(NETLIST)
    assert ports == ["vin", "vout", "smp", "vdd", "vss"]
    assert devices == [("xma", "vin", "gate", "mid"), ("xmb", "mid", "gate", "vout"), ("xmp", "mid", "smp", "vdd")]
    with pytest.raises(ValueError):
        sample_post.parse_devices(NETLIST, "missing")


def test_device_stress_picks_worst_in_either_order():
    _, devices = sample_post.parse_devices(NETLIST)
    instances = {"xsw": PORTS}
    gate = np.array([0.0, 2.3, 0.0])
    base = {"smp": np.full(3, 1.2), "vdd": np.full(3, 1.2), "xsw.gate": gate}

    # XMA has the larger gate-source voltage, XMB the larger gate-drain one
    first = dict(base, inp=np.array([0.0, 1.0, 0.0]), topp=np.array([0.0, 1.2, 0.0]),
                 **{"xsw.mid": np.array([0.0, 0.9, 0.0])})
    worst = sample_post.device_stress(devices, first, instances)
    assert worst["vgs"] == (pytest.approx(1.4), "xsw.xma")
    assert worst["vgd"] == (pytest.approx(1.4), "xsw.xmb")

    # and the other way round
    second = dict(base, inp=np.array([0.0, 1.0, 0.0]), topp=np.array([0.0, 0.9, 0.0]),
                  **{"xsw.mid": np.array([0.0, 1.2, 0.0])})
    worst = sample_post.device_stress(devices, second, instances)
    assert worst["vgs"] == (pytest.approx(1.4), "xsw.xmb")
    assert worst["vgd"] == (pytest.approx(1.3), "xsw.xma")


def test_device_stress_takes_magnitude_of_negative_voltage():
    _, devices = sample_post.parse_devices(NETLIST)
    waves = {"inp": np.array([0.0, 1.3]), "topp": np.zeros(2), "smp": np.zeros(2), "vdd": np.full(2, 1.2),
             "xsw.gate": np.zeros(2), "xsw.mid": np.zeros(2)}
    worst = sample_post.device_stress(devices, waves, {"xsw": PORTS})
    assert worst["vds"] == (pytest.approx(1.3), "xsw.xma")
    assert worst["vgd"] == (pytest.approx(1.3), "xsw.xma")
    assert worst["vgs"] == (pytest.approx(1.2), "xsw.xmp")


def test_device_stress_fails_on_missing_node():
    _, devices = sample_post.parse_devices(NETLIST)
    waves = {"inp": np.zeros(2), "topp": np.zeros(2), "smp": np.zeros(2), "vdd": np.zeros(2), "xsw.gate": np.zeros(2)}
    with pytest.raises(ValueError):
        sample_post.device_stress(devices, waves, {"xsw": PORTS})


def run_levels(folder, waves):
    """Run the script on the bowed levels and the waveforms given; returns its figures and output."""
    inputs, held, bow = levels()
    write_held(folder, inputs, held)
    write_nodes(folder, waves)
    done = run(folder)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["line_dev_lsb"] == pytest.approx(bow / (2.4 / 1024), rel=1e-4)
    return values, done.stdout


def test_script_prints_known_figures(tmp_path):
    # Only the N input and the P clock buffer output move, at different times
    waves = all_nodes()
    waves["inn"] = np.array([0.0, 1.3, 0.0])
    waves["xfe.xswp.smpb"] = np.array([0.0, 0.0, 0.7])
    values, _ = run_levels(tmp_path, waves)
    assert values["vgs_max_v"] == pytest.approx(0.7, rel=1e-4)
    assert values["vgd_max_v"] == pytest.approx(1.3, rel=1e-4)
    assert values["vds_max_v"] == pytest.approx(1.3, rel=1e-4)


def flat_names(waves):
    """The same waveforms under the names of a run on the extracted front end."""
    return {name.replace("xfe.xswp.", "xfe.xswp_").replace("xfe.xswn.", "xfe.xswn_"): wave
            for name, wave in waves.items()}


def test_node_names_cover_schematic_and_extracted_runs():
    assert sample_post.node_names("xfe.xswp", "gate") == ["xfe.xswp.gate", "xfe.xswp_gate"]
    assert sample_post.node_names("xa.xb.xc", "n1") == ["xa.xb.xc.n1", "xa.xb_xc_n1"]
    assert sample_post.node_names("xsw", "mid") == ["xsw.mid"]


def test_script_reads_extracted_node_names(tmp_path):
    waves = all_nodes()
    waves["inn"] = np.array([0.0, 1.3, 0.0])
    waves["xfe.xswn.gate"] = np.array([0.0, 0.0, 2.1])
    values, output = run_levels(tmp_path, flat_names(waves))
    assert values["vgs_max_v"] == pytest.approx(2.1, rel=1e-4)
    assert values["vgd_max_v"] == pytest.approx(2.1, rel=1e-4)
    # MGD and MPG have GATE as a drain
    assert values["vds_max_v"] == pytest.approx(2.1, rel=1e-4)
    assert "largest vgs on xfe.xswn." in output


def test_script_fails_on_missing_extracted_node(tmp_path):
    inputs, held, _ = levels()
    write_held(tmp_path, inputs, held)
    waves = flat_names(all_nodes())
    del waves["xfe.xswp_mid"]
    write_nodes(tmp_path, waves)
    done = run(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "xfe.xswp_mid" in done.stderr
    assert "vgs_max_v" not in done.stdout


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "unmeasured", "reordered"])
def test_script_fails_on_bad_held_record(tmp_path, damage):
    inputs, held, _ = levels()
    write_held(tmp_path, inputs, held)
    write_nodes(tmp_path, all_nodes())
    lines = (tmp_path / "held.txt").read_text().splitlines()
    if damage == "missing":
        (tmp_path / "held.txt").unlink()
    elif damage == "short":
        (tmp_path / "held.txt").write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "garbled":
        lines[5] = "5 0.1 volts"
        (tmp_path / "held.txt").write_text("\n".join(lines) + "\n")
    elif damage == "unmeasured":
        lines[7] = "7 -0.9 1E+30"
        (tmp_path / "held.txt").write_text("\n".join(lines) + "\n")
    else:
        lines[3], lines[4] = lines[4], lines[3]
        (tmp_path / "held.txt").write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "line_dev_lsb" not in done.stdout


@pytest.mark.parametrize("damage", ["missing", "no_header", "missing_node", "nan"])
def test_script_fails_on_bad_node_record(tmp_path, damage):
    inputs, held, _ = levels()
    write_held(tmp_path, inputs, held)
    waves = all_nodes()
    if damage == "missing_node":
        del waves["xfe.xswp.gate"]
    write_nodes(tmp_path, waves)
    if damage == "missing":
        (tmp_path / "nodes.txt").unlink()
    elif damage == "no_header":
        text = (tmp_path / "nodes.txt").read_text().splitlines()
        (tmp_path / "nodes.txt").write_text("\n".join(text[1:]) + "\n")
    elif damage == "nan":
        text = (tmp_path / "nodes.txt").read_text().splitlines()
        text[2] = text[2].rsplit(" ", 1)[0] + " nan"
        (tmp_path / "nodes.txt").write_text("\n".join(text) + "\n")
    done = run(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "vgs_max_v" not in done.stdout


def test_script_needs_supply_voltage(tmp_path):
    inputs, held, _ = levels()
    write_held(tmp_path, inputs, held)
    write_nodes(tmp_path, all_nodes())
    assert run(tmp_path, vdd="").returncode != 0
    assert run(tmp_path, vdd="-1.2").returncode != 0


def test_sample_deck_names_on_a_flat_front_end():
    print("inner bootstrap nodes renamed only when the netlist holds no bootstrap subcircuit")
    import sample
    text = "save v(xfe.xswp.gate) v(xfe.xswn.bt) v(topp)\n"
    assert sample.flat_names(text, "* flat\n.subckt frontend a b\n.ends\n") == \
        "save v(xfe.xswp_gate) v(xfe.xswn_bt) v(topp)\n"
    assert sample.flat_names(text, ".subckt bootstrap VIN VOUT\n.ends\n") == text
