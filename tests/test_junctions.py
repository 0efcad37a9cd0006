"""Junction probe tests."""

import pytest

from deltacharge import junctions

NETLIST = """* two levels
.subckt gate a b mid
xn a g mid mid sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xp mid g a mid sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.6 ps=9.6
xdummy a g a mid sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=5 ps=5
xother b g mid mid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends gate
.subckt core in out
xgate in out node gate
xcap in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends core
"""


def test_devices_found_through_the_hierarchy():
    devices = junctions.devices_on(junctions.read_subcircuits(NETLIST), "core", "in", "xcore")
    assert [(path, polarity, terminals) for path, polarity, terminals, _ in devices] == [
        ("xcore.xgate.xn", "n", ["d"]),
        ("xcore.xgate.xp", "p", ["s"]),
        ("xcore.xgate.xdummy", "p", ["d", "s"]),
    ]


def test_script_signs():
    devices = junctions.devices_on(junctions.read_subcircuits(NETLIST), "core", "in", "xcore")
    lines = junctions.probe_script(devices).splitlines()
    assert lines[0] == "*ng_script"
    assert lines[1] == "let junction_n = @m.xcore.xgate.xn.msky130_fd_pr__nfet_01v8_lvt[ibd]"
    assert lines[2] == ("let junction_p = -(@m.xcore.xgate.xp.msky130_fd_pr__pfet_01v8[ibs] + "
                        "@m.xcore.xgate.xdummy.msky130_fd_pr__pfet_01v8[ibd] + "
                        "@m.xcore.xgate.xdummy.msky130_fd_pr__pfet_01v8[ibs])")


def test_net_without_devices_fails(tmp_path):
    subcircuits = junctions.read_subcircuits(NETLIST)
    with pytest.raises(ValueError, match="no MOSFET"):
        junctions.probe_script(junctions.devices_on(subcircuits, "gate", "g", "xgate"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    out = tmp_path / "probes.ngs"
    assert junctions.main([str(netlist), "--cell", "gate", "--net", "g", "--prefix", "xgate", "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        junctions.devices_on(junctions.read_subcircuits(NETLIST), "nocell", "in", "x")
    out = tmp_path / "probes.ngs"
    assert junctions.main([str(tmp_path / "none.spice"), "--cell", "core", "--net", "in", "--prefix", "xcore",
                           "--out", str(out)]) == 1


def test_wrong_terminal_count_fails():
    text = NETLIST.replace("xother b g mid mid", "xother b g mid")
    with pytest.raises(ValueError, match="expected d g s b"):
        junctions.devices_on(junctions.read_subcircuits(text), "gate", "b", "x")
