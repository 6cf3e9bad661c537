import numpy as np
import pytest

import stress

CELLS = """
* two levels
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN Y A FOOT VSS sg13_lv_nmos w={2*wf} l=1u $ long
XMF FOOT A VSS VSS sg13_lv_nmos w=0.15u
+ l=0.13u
XC FOOT VSS cap_cmim w=2u l=2u
.ends inv
.subckt pair IN OUT VDD VSS
XA IN MID VDD VSS inv
XB MID OUT VDD VSS inv
.ends
"""
TOP = "Xdut in out vdd 0 pair"


def write_binary_raw(path, names, columns):
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array(columns, dtype="<f8").T.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def devices():
    return stress.flatten(stress.subcircuits([CELLS]), TOP)


def test_flatten_names_nodes_as_ngspice():
    found = {path: terminals for path, _, terminals in devices()}
    assert sorted(found) == ["xdut.xa.xmf", "xdut.xa.xmn", "xdut.xa.xmp",
                             "xdut.xb.xmf", "xdut.xb.xmn", "xdut.xb.xmp"]
    assert found["xdut.xa.xmn"] == {"d": "xdut.mid", "g": "in", "s": "xdut.xa.foot", "b": "0"}
    assert found["xdut.xb.xmp"] == {"d": "out", "g": "xdut.mid", "s": "vdd", "b": "vdd"}
    assert stress.nodes(devices()) == ["in", "out", "vdd", "xdut.mid", "xdut.xa.foot", "xdut.xb.foot"]


def test_port_count_mismatch_fails():
    with pytest.raises(stress.StressError):
        stress.flatten(stress.subcircuits([CELLS]), "Xdut in out vdd pair")


def test_unclosed_subcircuit_fails():
    with pytest.raises(stress.StressError):
        stress.subcircuits([".subckt inv A Y\nXM Y A 0 0 sg13_lv_nmos\n"])


def record(tmp_path, foot_a, mid):
    time = np.linspace(0, 1e-6, 5)
    columns = {"time": time, "v(in)": [0, 1.2, 0, 0, 0], "v(out)": [0, 0, 1.2, 1.2, 0],
               "v(vdd)": [1.2] * 5, "v(xdut.mid)": mid, "v(xdut.xa.foot)": foot_a,
               "v(xdut.xb.foot)": [0] * 5}
    path = tmp_path / "stress.raw"
    write_binary_raw(path, list(columns), [list(values) for values in columns.values()])
    return stress.read_binary_raw(path)


def test_known_stress_either_sign(tmp_path):
    # FOOT of the first stage dips to -0.4 V while MID is at 1.2 V: 1.6 V across its long NMOS
    names, values = record(tmp_path, [0, 0, -0.4, 0, 0], [1.2, 0, 1.2, 1.2, 1.2])
    results = stress.device_stress(devices(), names, values)
    top = stress.worst(results, "vds")
    assert top[0] == "xdut.xa.xmn"
    assert top[3]["vds"] == pytest.approx(1.6)
    assert stress.worst(results, "vgs", "xdut.xb")[3]["vgs"] == pytest.approx(1.2)
    assert stress.over(results, 1.5) == 1

    # The same swing with drain and source the other way round is as large
    names, values = record(tmp_path, [0, 0, 1.2, 0, 0], [1.2, 0, -0.4, 1.2, 1.2])
    found = {result[0]: result[3] for result in stress.device_stress(devices(), names, values)}
    assert found["xdut.xa.xmn"]["vds"] == pytest.approx(1.6)
    assert found["xdut.xa.xmf"]["vds"] == pytest.approx(1.2)


def test_window_leaves_out_earlier_points(tmp_path):
    names, values = record(tmp_path, [0, 0, -0.4, 0, 0], [1.2, 0, 1.2, 1.2, 1.2])
    late = stress.device_stress(devices(), names, values, start=0.6e-6)
    assert stress.worst(late, "vds", "xdut.xa")[3]["vds"] == pytest.approx(1.2)


def test_missing_node_fails(tmp_path):
    names, values = record(tmp_path, [0] * 5, [0] * 5)
    keep = [index for index, name in enumerate(names) if name != "v(xdut.mid)"]
    with pytest.raises(stress.StressError):
        stress.device_stress(devices(), [names[index] for index in keep], values[:, keep])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(stress.StressError):
        stress.read_binary_raw(path)
    path.write_text("Title: x\nFlags: real\nValues:\n")
    with pytest.raises(stress.StressError):
        stress.read_binary_raw(path)
