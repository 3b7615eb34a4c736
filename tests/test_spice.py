import pytest

from testbench import spice

TABLE = """gain0 = 0.000000000000e+00
in = 2.713691671456e+00
out = 1.950913771902e+00
vdd = 3.300000000000e+00
xdut.amp = 1.199931000000e+00
xdut.xchannel.xcsa.vcomp = 4.896000000000e-01
n.xdut.xchannel.xcsa.xmin.nsg13_hv_pmos#di = 3.300000000000e+00
vsupply#branch = -5.140000000000e-04
xstimulus.plate = 0.000000000000e+00
"""


def test_channel_nodes_are_kept():
    lines = spice.nodeset_lines(TABLE, spice.CHANNEL_NODES)
    assert lines == [
        ".nodeset v(in)=2.71369167146",
        ".nodeset v(out)=1.9509137719",
        ".nodeset v(xdut.amp)=1.199931",
        ".nodeset v(xdut.xchannel.xcsa.vcomp)=0.4896",
    ]


def test_other_prefixes_pick_other_nodes():
    lines = spice.nodeset_lines(TABLE, ("xstimulus", "vdd"))
    assert lines == [".nodeset v(vdd)=3.3", ".nodeset v(xstimulus.plate)=0"]


def test_order_of_the_table_is_kept():
    swapped = "xdut.b = 2\nxdut.a = 1\n"
    assert spice.nodeset_lines(swapped, ("xdut",)) == [".nodeset v(xdut.b)=2", ".nodeset v(xdut.a)=1"]


@pytest.mark.parametrize("table", [
    "xdut.amp 1.2\n",
    "xdut.amp = one\n",
    "xdut.amp = nan\n",
    "vdd = 3.3\n",
    "",
])
def test_damaged_table_is_refused(table):
    with pytest.raises(spice.SimulationError):
        spice.nodeset_lines(table, spice.CHANNEL_NODES)


def test_condition_names_temperature_and_supply():
    header = "* run\n.temp -40\n.param vdd=2.7\n.param vref=1.2\n"
    assert spice.condition(header) == "-40C_2.7V"


def test_condition_needs_both():
    with pytest.raises(spice.SimulationError):
        spice.condition("* run\n.param vdd=2.7\n")


class TesterCorner:
    def __init__(self, netlist):
        self.netlist = netlist


HEADER = "* tt temp=85\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n"


def test_tester_key_ignores_the_header_comment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csa in out\n.ends\n")
    corner = TesterCorner(netlist)
    other = HEADER.replace("* tt temp=85", "* tt")
    assert spice.tester_key(corner, HEADER, 2000) == spice.tester_key(corner, other, 2000)


@pytest.mark.parametrize("change", ["netlist", "seed", "charge"])
def test_tester_key_follows_each_input(tmp_path, change):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csa in out\n.ends\n")
    corner = TesterCorner(netlist)
    key = spice.tester_key(corner, HEADER, 2000)
    header, charge = HEADER, 2000
    if change == "netlist":
        netlist.write_text(".subckt csa in out vdd\n.ends\n")
    elif change == "seed":
        header = HEADER.replace("seed=1", "seed=2")
    else:
        charge = 4000
    assert spice.tester_key(corner, header, charge) != key
