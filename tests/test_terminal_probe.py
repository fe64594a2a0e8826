"""Terminal-voltage probe lists of the block decks, and the AC coupling of every stage on the tank."""
import os
import re
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import terminal_probe  # noqa: E402

NETLIST = """** sch_path: cell.sch
.subckt cell vdd vss tank_p out
XM1 out gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1 m=1
XM2 out gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 m=1
XC1 tank_p gate sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XR1 gate bias vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
CW1 gate vss 1f m=1
.ends
"""
DECK = "* deck\nxdut supply 0 drive result cell\n.include terminal_probe.spice\n"


def lists(text):
    """Each probe list as a set of node sets, so that the order within a pair does not matter."""
    return {name: {frozenset(re.findall(r"v\(([^)]+)\)", term)) for term in words.split()}
            for name, words in re.findall(r"set probe_(\w+) = \( (.*) \)", text)}


def pair(*nodes):
    return frozenset(nodes)


def test_pairs_map_ports_and_internal_nodes():
    text, cell, count = terminal_probe.probe_deck(DECK, NETLIST)
    found = lists(text)
    assert cell == "cell" and count == 4
    # Vds, Vgs and Vgd of both transistors, the two source nodes joined to ground by the deck
    assert found["fet"] == {pair("result", "xdut.gate"), pair("result"), pair("xdut.gate"),
                            pair("result", "supply"), pair("supply", "xdut.gate")}
    # kit passives only; the wire load CW1 is no device
    assert found["passive"] == {pair("drive", "xdut.gate"), pair("xdut.bias", "xdut.gate")}
    assert text.splitlines()[1] == ".control" and text.splitlines()[-1] == ".endc"


def test_body_pairs_are_listed_apart():
    found = lists(terminal_probe.probe_deck(DECK, NETLIST)[0])
    # gate, drain and source against the body, vss being ground here
    assert found["body"] == {pair("xdut.gate"), pair("result"), pair("xdut.gate", "supply"), pair("result", "supply")}


@pytest.mark.parametrize("deck, message", [
    ("* no instance\n", "no xdut"),
    ("xdut supply 0 drive cell\n", "ports"),
    ("xdut supply 0 drive result other\n", "no .subckt"),
])
def test_bad_decks_are_refused(deck, message):
    with pytest.raises(ValueError, match=message):
        terminal_probe.probe_deck(deck, NETLIST)


def test_another_instance_can_be_named():
    deck = DECK.replace("xdut ", "xbuf ") + "* terminal probe on xbuf\n"
    found = lists(terminal_probe.probe_deck(deck, NETLIST)[0])
    assert pair("result", "xbuf.gate") in found["fet"]
    with pytest.raises(ValueError, match="no xdut"):
        terminal_probe.probe_deck(DECK.replace("xdut ", "xbuf "), NETLIST)


def test_written_only_for_decks_that_include_it(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    (build / "cell.spice").write_text(NETLIST)
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    path = terminal_probe.write_probe(str(deck), str(tmp_path), build=str(build))
    assert path and "probe_fet" in open(path).read()
    deck.write_text(DECK.replace(".include terminal_probe.spice\n", ""))
    assert terminal_probe.write_probe(str(deck), str(tmp_path), build=str(build)) is None


@pytest.mark.parametrize("cell", ["bbpd", "divider", "cmlbuf"])
def test_tank_is_reached_only_through_coupling_caps(cell):
    netlist = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
    assert os.path.exists(netlist), f"missing netlist {netlist}; run make netlists"
    ports, body = terminal_probe.subckt(open(netlist).read(), cell)
    assert "tank_p" in ports and "tank_n" in ports
    touching = [words for words in body if {"tank_p", "tank_n"} & set(words[1:])]
    assert len(touching) == 2
    for words in touching:
        assert any(word.startswith("sky130_fd_pr__cap_mim") for word in words), words[0]


PLANNED_SWING = ("0.41", "0.5", "0.56")
# the divider is driven from under the DCO's smallest amplitude to over its largest
DCO_SWING = ("0.1", "0.25", "0.56")


@pytest.mark.parametrize("deck, amplitudes", [("bbpd.sp", PLANNED_SWING), ("bbpd_offset.sp", PLANNED_SWING),
                                              ("divider.sp", DCO_SWING), ("cmlbuf.sp", PLANNED_SWING)])
def test_block_decks_probe_and_drive_at_the_centre_tap(deck, amplitudes):
    text = open(os.path.join(ROOT, "tb", "decks", deck)).read()
    assert ".include terminal_probe.spice" in text
    assert "vct" in text and "1.35" in text
    for amplitude in amplitudes:
        assert amplitude in text
    name = terminal_probe.probed_instance(text)
    cell = re.search(rf"^{name} .* (\w+)$", text, re.M | re.I).group(1)
    probe, _, _ = terminal_probe.probe_deck(text, open(os.path.join(ROOT, "build", "xschem", f"{cell}.spice")).read())
    assert lists(probe)["fet"]
