# Device limits on a hand-made netlist

import numpy as np
import pytest

from model import limits
from model.limits import LimitError

NETLIST = """limits test
.subckt cell a b c d vcc gnd
* follow, amplify and sink
xq1 vcc a e gnd npn13G2 Nx=1      $ follower
xq2 c b e gnd npn13G2 Nx={units}
+ m=2
xm1 d c e gnd sg13_lv_nmos w=1u l=0.13u
xr1 e gnd gnd rppd w=1u l=2u
.ends
vcc vcc 0 2.5
x1 in1 in2 out1 out2 vcc gnd cell
.control
* a deck's own checks are not devices
let x = 1
.endc
.end
"""

TIMES = [0.0, 1e-9, 2e-9, 3e-9]


def record(**changes):
    """Node voltages over four points; each change replaces one node's row."""
    nodes = {
        "vcc": [2.5, 2.5, 2.5, 2.5],
        "in1": [1.7, 1.9, 1.7, 1.7],
        "x1.e": [0.9, 1.0, 0.9, 0.9],
        "in2": [1.7, 1.7, 2.0, 1.7],
        "out1": [2.0, 2.0, 1.8, 2.0],
        "out2": [1.2, 1.2, 1.2, 1.3],
    }
    nodes.update(changes)
    return nodes


def write_table(path, nodes, names=None):
    names = names or list(nodes)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for index, time in enumerate(TIMES):
            handle.write(" ".join(f"{value:.9e}" for value in [time] + [nodes[name][index] for name in names]) + "\n")
    return path


def write_raw(path, nodes):
    names = ["time"] + list(nodes)
    header = [f"Title: limits test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(TIMES)}", "Variables:"]
    header += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.array([[time] + [nodes[name][index] for name in nodes] for index, time in enumerate(TIMES)])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes())
    return path


def worst_of(tmp_path, nodes, start=None):
    devices = limits.devices(NETLIST)
    return limits.worst(devices, limits.read_table(write_table(tmp_path / "record.txt", nodes)), start)


def test_flattening_names_and_connects_devices():
    print("limits: two npn13G2 and one sg13_lv_nmos come out with ngspice's names and top-level nodes")
    devices = limits.devices(NETLIST)
    assert [device.name for device in devices] == ["x1.xq1", "x1.xq2", "x1.xm1"]
    assert devices[0].nodes == ("vcc", "in1", "x1.e")
    assert devices[1].nodes == ("out1", "in2", "x1.e")
    assert devices[2].nodes == ("out2", "out1", "x1.e", "0")
    assert [device.kind for device in devices] == ["npn13G2", "npn13G2", "sg13_lv_nmos"]


def test_known_worst_values(tmp_path):
    print("limits: V_CE, forward V_BC and the four MOSFET voltages of a known record")
    results = worst_of(tmp_path, record())
    vce = results[("npn13G2", "vce")]
    assert vce.device == "x1.xq1" and vce.value == pytest.approx(1.6) and vce.time == pytest.approx(0.0)
    vbc = results[("npn13G2", "vbc")]
    assert vbc.device == "x1.xq2" and vbc.value == pytest.approx(0.2) and vbc.time == pytest.approx(2e-9)
    assert results[("sg13_lv_nmos", "vds")].value == pytest.approx(0.4)
    assert results[("sg13_lv_nmos", "vds")].time == pytest.approx(3e-9)
    assert results[("sg13_lv_nmos", "vgs")].value == pytest.approx(1.1)
    assert results[("sg13_lv_nmos", "vgd")].value == pytest.approx(0.8)
    assert results[("sg13_lv_nmos", "vdb")].value == pytest.approx(1.3)


def test_worst_device_in_both_orders(tmp_path):
    print("limits: the device with the larger V_CE wins whichever of the two it is")
    first = worst_of(tmp_path, record(out1=[2.0, 2.0, 1.8, 2.3]))[("npn13G2", "vce")]
    assert first.device == "x1.xq1" and first.value == pytest.approx(1.6)
    second = worst_of(tmp_path, record(out1=[2.0, 2.0, 1.8, 2.7]))[("npn13G2", "vce")]
    assert second.device == "x1.xq2" and second.value == pytest.approx(1.8) and second.time == pytest.approx(3e-9)


def test_forward_bias_sign(tmp_path):
    print("limits: a collector above its base is reverse bias and never the worst forward V_BC")
    results = worst_of(tmp_path, record(in2=[1.7, 1.7, 1.7, 1.7], out1=[2.0, 2.0, 1.5, 2.0]))
    vbc = results[("npn13G2", "vbc")]
    assert vbc.device == "x1.xq2" and vbc.value == pytest.approx(0.2) and vbc.time == pytest.approx(2e-9)
    results = worst_of(tmp_path, record(in1=[1.7, 2.8, 1.7, 1.7]))
    assert results[("npn13G2", "vbc")].device == "x1.xq1"
    assert results[("npn13G2", "vbc")].value == pytest.approx(0.3)


def test_start_time_drops_the_early_peak(tmp_path):
    print("limits: a start time leaves out the peak before it")
    nodes = record(**{"x1.e": [0.1, 1.0, 0.9, 0.9]})
    assert worst_of(tmp_path, nodes)[("npn13G2", "vce")].value == pytest.approx(2.4)
    late = worst_of(tmp_path, nodes, start=0.5e-9)[("npn13G2", "vce")]
    assert late.value == pytest.approx(1.6) and late.time == pytest.approx(2e-9)


def test_raw_file_gives_the_same_answer(tmp_path):
    print("limits: a binary raw file gives the table's answer")
    nodes = record(out1=[2.0, 2.0, 1.8, 2.7])
    result = limits.worst(limits.devices(NETLIST), limits.read_raw(write_raw(tmp_path / "record.raw", nodes)))
    assert result[("npn13G2", "vce")].device == "x1.xq2"
    assert result[("npn13G2", "vce")].value == pytest.approx(1.8)


def test_missing_node_fails(tmp_path):
    print("limits: a device whose node is not in the record fails")
    nodes = record()
    names = [name for name in nodes if name != "x1.e"]
    table = limits.read_table(write_table(tmp_path / "record.txt", nodes, names))
    with pytest.raises(LimitError, match="x1.e"):
        limits.worst(limits.devices(NETLIST), table)


@pytest.mark.parametrize("damage", ["word", "short row", "no header", "nan"])
def test_garbled_table_fails(tmp_path, damage):
    print(f"limits: a table with a {damage} fails")
    path = write_table(tmp_path / "record.txt", record())
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[2] = lines[2].replace(lines[2].split()[3], "1.2.3")
    elif damage == "short row":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif damage == "no header":
        lines = lines[1:]
    else:
        lines[2] = lines[2].replace(lines[2].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LimitError):
        limits.read_table(path)


def test_truncated_raw_fails(tmp_path):
    print("limits: a raw file cut short fails")
    path = write_raw(tmp_path / "record.raw", record())
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(LimitError, match="bytes"):
        limits.read_raw(path)


def test_undefined_cell_and_wrong_ports_fail():
    print("limits: an undefined subcircuit or a port count that does not match fails")
    with pytest.raises(LimitError, match="sg13g2_inv_1"):
        limits.devices("title\nx1 a y vdd 0 sg13g2_inv_1\n")
    with pytest.raises(LimitError, match="ports"):
        limits.devices(NETLIST.replace("vcc gnd cell", "gnd cell"))


def test_standard_cell_from_library():
    print("limits: a standard cell's transistors come from the library text")
    library = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n" \
              "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n.ends\n"
    devices = limits.devices("title\nx1 out in vddl 0 sg13g2_inv_1\n", libraries=[library])
    assert [(device.name, device.kind, device.nodes) for device in devices] == [
        ("x1.xn0", "sg13_lv_nmos", ("out", "in", "0", "0")),
        ("x1.xp0", "sg13_lv_pmos", ("out", "in", "vddl", "vddl"))]


def test_range_warnings_are_found():
    print("limits: VBIC's range lines are picked out of a log")
    log = "Note: gmin stepping\nInstance: q.x1.xq1.qnpn13g2 Model: x Time: 0 |Vce|=1.65 has exceeded Vce_max=1.6\n"
    assert limits.range_warnings(log) == ["Instance: q.x1.xq1.qnpn13g2 Model: x Time: 0 |Vce|=1.65 has exceeded Vce_max=1.6"]
    assert limits.range_warnings("Note: gmin stepping\n") == []


def test_runner_header_follows_the_corner():
    print("limits runner: the ff header takes the kit's fast and best-case sections, the supplies and the temperature")
    from benches import limits as runner
    header = runner.corner_header("ff")
    assert "cornerMOSlv.lib mos_ff" in header and "cornerHBT.lib hbt_bcs" in header and "cornerRES.lib res_bcs" in header
    assert ".param vdd=2.625" in header and ".param vddl=1.26" in header and ".temp 0" in header
    assert "cornerRES.lib res_typ" in runner.corner_header("tt")
    with pytest.raises(SystemExit):
        runner.corner_header("fs_cold")


def test_runner_holds_inner_nodes_of_dynamic_cells():
    print("limits runner: the deserialiser's inner nodes get initial conditions, its ports and other cells do not")
    from benches import limits as runner
    library = ".subckt cmos_deser d q vddl gnd\nxm1 x d vddl vddl sg13_lv_pmos w=1u l=0.13u\n" \
              "xm2 q x gnd gnd sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    devices = limits.devices("title\nxdes in out vddl 0 cmos_deser\n" + NETLIST.split("\n", 1)[1], libraries=[library])
    state = runner.dynamic_state(devices)
    assert state == ".ic v(xdes.x)=0"
    saved = runner.saved_nodes(devices)
    assert "v(xdes.x)" in saved and "v(x1.e)" in saved and "v(0)" not in saved


def test_runner_splits_the_control_block_into_cases():
    print("limits runner: each write of a raw file ends a case that keeps every earlier parameter change")
    from benches import limits as runner
    deck = "title\nr1 a 0 1k\n.control\n* zero\ntran 2p 1n\nwrite zero.raw\nalterparam boost=7\nreset\n" \
           "tran 2p 1n\nwrite full.raw\nalterparam cal=1\nreset\ntran 2p 1n\nwrite cal.raw\n.endc\n.end\n"
    found = runner.cases("test", deck)
    assert [case[0] for case in found] == ["zero", "full", "cal"]
    assert found[0][1] == [] and found[2][1] == ["alterparam boost=7", "alterparam cal=1"]
    assert all(case[2] == "tran 2p 1n" for case in found)
    with pytest.raises(SystemExit):
        runner.cases("test", deck.replace("reset\ntran", "let x = 1\ntran", 1))
    with pytest.raises(SystemExit):
        runner.cases("test", "title\n.control\ntran 2p 1n\n.endc\n")
