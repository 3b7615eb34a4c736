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
