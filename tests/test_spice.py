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


def decks(tmp_path, bench):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt csa in out\n.ends\n")
    return folder


def deck_in(folder):
    return f"* channel\n.include {folder}/cells.spice\n.control\nwrdata pulse.data v(out)\n.endc\n.end\n"


def test_deck_key_leaves_out_the_folder_and_the_cells_comment(tmp_path):
    trim_folder = decks(tmp_path, "trim")
    enc_folder = decks(tmp_path, "enc")
    assert (spice.deck_key(deck_in(trim_folder), trim_folder, "pulse")
            == spice.deck_key(deck_in(enc_folder), enc_folder, "pulse"))


@pytest.mark.parametrize("change", ["cells", "deck", "name"])
def test_deck_key_follows_each_input(tmp_path, change):
    folder = decks(tmp_path, "trim")
    deck, name = deck_in(folder), "pulse"
    key = spice.deck_key(deck, folder, name)
    if change == "cells":
        (folder / "cells.spice").write_text("* The cells of bench trim\n.subckt csa in out vdd\n.ends\n")
    elif change == "deck":
        deck = deck.replace("v(out)", "v(amp)")
    else:
        name = "tester"
    assert spice.deck_key(deck, folder, name) != key


def fake_ngspice(runs):
    def ngspice(path, log):
        runs.append(path)
        (path.parent / "pulse.data").write_text(f"from {path.parent}\n")
        log.write_text("Note: done\n")
        return 0
    return ngspice


def test_a_deck_runs_once_a_sign_off(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(runs))
    trim_folder = decks(tmp_path, "trim")
    enc_folder = decks(tmp_path, "enc")
    spice.run(deck_in(trim_folder), trim_folder, "pulse")
    spice.run(deck_in(enc_folder), enc_folder, "pulse")
    assert runs == [trim_folder / "pulse.sp"]
    assert (enc_folder / "pulse.data").read_text() == f"from {trim_folder}\n"
    assert (enc_folder / "pulse.log").read_text() == "Note: done\n"


def test_a_failed_deck_is_not_shared(tmp_path, monkeypatch):
    runs = []

    def failing(path, log):
        runs.append(path)
        log.write_text("Error: no such model\n")
        return 1

    monkeypatch.setattr(spice, "ngspice", failing)
    folder = decks(tmp_path, "trim")
    for _ in range(2):
        with pytest.raises(spice.SimulationError):
            spice.run(deck_in(folder), folder, "pulse")
    assert len(runs) == 2


def test_deck_key_leaves_out_the_header_comment(tmp_path):
    folder = decks(tmp_path, "loop")
    deck = deck_in(folder)
    assert (spice.deck_key("* tt\n" + deck, folder, "loop")
            == spice.deck_key("* tt temp=27\n" + deck, folder, "loop"))
