import pytest

from arbeon.spice import SpiceError
from arbeon.start import (analog_levels, hbt_paths, nodesets, off_lines, output_holds, start_levels,
                          start_network, subcircuits)

NETLIST = """\
.subckt core c b vss
X57 c b vss vss npn13g2 nx=1
XQ2_0 c b vss vss npn13G2
xr c b rppd w=1u l=2u
.ends
.subckt arbeon_fe vdd vss
xcore a b vss core ; the core
xm1 a b vss vss sg13_hv_nmos w=1u l=1u
.ends arbeon_fe
"""


def test_subcircuits_list_each_instance_with_its_cell():
    cells = subcircuits(NETLIST)
    assert cells["core"] == [("x57", "npn13g2"), ("xq2_0", "npn13g2"), ("xr", "rppd")]
    assert cells["arbeon_fe"][0] == ("xcore", "core")


def test_hbt_paths_follow_the_hierarchy_down_to_each_npn13g2():
    assert hbt_paths(NETLIST) == ["xfe.xcore.x57", "xfe.xcore.xq2_0"]


def test_hbt_paths_fail_without_the_top_cell():
    with pytest.raises(SpiceError):
        hbt_paths(NETLIST.replace("arbeon_fe", "other"))


def test_off_lines_alter_the_device_inside_each_instance():
    lines = off_lines(["xfe.xcore.x57", "xfe.xcore.x58"]).splitlines()
    assert lines == ["alter @q.xfe.xcore.x57.qnpn13g2[off] = 1", "alter @q.xfe.xcore.x58.qnpn13g2[off] = 1"]
    with pytest.raises(SpiceError):
        off_lines([])


def test_nodesets_leave_out_the_hbt_internals_and_the_start_network():
    state = {"vb": 0.6168, "xfe.xcore.x57.t": 0.01, "xfe.xcore.x570.s1": 0.0, "start_3": 1.2, "xfe.vd": 0.51}
    lines = nodesets(state, ["xfe.xcore.x57"]).splitlines()
    assert lines == [".nodeset v(vb)=0.6168", ".nodeset v(xfe.vd)=0.51", ".nodeset v(xfe.xcore.x570.s1)=0"]
    with pytest.raises(SpiceError):
        nodesets({"start_1": 1.0}, [])


def test_output_holds_tie_each_output_to_its_level():
    lines = output_holds((1, 0)).splitlines()
    assert lines == ["rhold_c35 xfe.c35 vdd r=1k", "rhold_c75 xfe.c75 0 r=1k"]
    assert "temper < 26.9950 ? 1k : 1e15" in output_holds((0, 0), 26.995)


def test_start_levels_follow_vbe_with_temperature():
    cold, hot = start_levels(-30.0), start_levels(105.0)
    assert float(cold["vb"]) == pytest.approx(0.617 + 57 * 1.6e-3, abs=1e-4)
    assert float(hot["xfe.vs"]) == pytest.approx(0.617 - 78 * 1.6e-3, abs=1e-4)
    assert cold["xfe.pbias"] == "vdd-1.05"


def test_start_network_drives_each_node_until_the_release():
    lines = start_network({"xfe.vd": "0.513"}, ramp=0.5e-6, release=2e-6, edge=0.1e-6).splitlines()
    assert "pwl(0 1 2e-06 1 2.1e-06 0)" in lines[1]
    assert lines[2].split()[:3] == ["sstart_0", "xfe.vd", "start_0"]
    assert lines[3] == "vstart_0 start_0 0 pwl(0 0 5e-07 {0.513})"


def test_analog_levels_leave_rails_hbts_and_outputs_free():
    state = {"vb": 0.6, "vdd": 3.3, "xfe.xqd.n9": 3.29, "m0": 1.2, "xfe.c35": 1.0, "xfe.xcore.x1.t": 0.2,
             "xfe.vd": 0.51, "xfe.xup.inb": 1e-9}
    assert analog_levels(state, (0.0, 3.3, 1.2), ["xfe.xcore.x1"]) == {"vb": "0.6", "xfe.vd": "0.51"}
