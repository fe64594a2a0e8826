"""The pulse generator's port list on every instance, and the rules of its output stage."""
import glob
import os
import re

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
NETLIST = os.path.join(ROOT, "build", "xschem", "pulsegen.spice")


def netlist_devices():
    assert os.path.exists(NETLIST), f"missing netlist {NETLIST}; run make netlists"
    text = re.sub(r"\n\+", " ", open(NETLIST).read())
    ports = re.search(r"^\.subckt pulsegen (.*)$", text, re.M).group(1).split()
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            devices[words[0][1:]] = dict(zip("DGSB", words[1:5]), model=words[5])
    return ports, devices


def instance_lines():
    """Every line that places a pulsegen, from the decks, the benches and the levels above."""
    paths = (glob.glob(os.path.join(ROOT, "tb", "decks", "*.sp")) + glob.glob(os.path.join(ROOT, "spice", "*.spice"))
             + glob.glob(os.path.join(ROOT, "tb", "ilcmbench", "*.py")))
    found = []
    for path in paths:
        text = open(path).read()
        # a Python instance may continue on the next string literal
        text = re.sub(r'"\s*\n\s*f?"', "", text)
        for line in text.splitlines():
            if re.search(r"^\s*(\+ )?f?\"?x\S* .*\bpulsegen\b", line, re.I) and "subckt" not in line:
                found.append((os.path.relpath(path, ROOT), line))
    return found


def test_port_list():
    ports, _ = netlist_devices()
    assert ports == ["vdd", "vss", "ref_d", "pw0", "pw1", "pw2", "pw3", "blank", "inj_en", "clk_half", "inj_n", "vwell"]


def test_behavioural_model_has_the_same_ports():
    text = open(os.path.join(ROOT, "tb", "behavioural", "pulsegen.spice")).read()
    model = re.search(r"^\.subckt pulsegen (.*)$", text, re.M).group(1).split()
    ports, _ = netlist_devices()
    assert model == ports


@pytest.mark.parametrize("where, line", instance_lines())
def test_every_instance_wires_the_well(where, line):
    # the benches pass the four width lines as one placeholder
    text = re.sub(r"\{pw[^}]*\}", "pw0 pw1 pw2 pw3", line)
    text = re.sub(r"\{[^}]*\}", "n", text)
    words = re.sub(r"[{}\"]|\\n|^\s*\+?\s*f?", " ", text).split()
    start = next(index for index, word in enumerate(words) if word.lower().startswith("x"))
    nodes = words[start + 1:words.index("pulsegen")]
    assert len(nodes) == 12, f"{where}: {len(nodes)} nodes in {line.strip()}"
    assert nodes[11] not in ("vdd", "0", "vss", nodes[10]), f"{where}: vwell is not a net of its own in {line.strip()}"


def test_top_wires_vwell_to_the_core_well():
    text = open(os.path.join(ROOT, "spice", "ilcm.spice")).read()
    line = next(line for line in text.splitlines() if line.startswith("xpulsegen "))
    assert line.split()[-2] == "inj_well"


def test_pull_ups_sit_in_the_well():
    # a pfet on inj_n whose n-well were on vdd would forward-bias while inj_n sits at vwell above vdd
    _, devices = netlist_devices()
    pfets = {name: pins for name, pins in devices.items() if "pfet" in pins["model"]}
    on_output = [name for name, pins in pfets.items() if "inj_n" in (pins["D"], pins["S"])]
    assert on_output
    for name in on_output:
        assert pfets[name]["B"] == "vwell", name


def test_vdd_reaches_inj_n_only_through_the_switched_stack():
    # inj_n may sit at vdd only while the delay chain holds the stack's top device open
    _, devices = netlist_devices()
    for name, pins in devices.items():
        if "inj_n" in (pins["D"], pins["S"]):
            assert "vdd" not in (pins["D"], pins["S"]), name
    stack = [pins for pins in devices.values() if "pull_mid" in (pins["D"], pins["S"]) and "vdd" in (pins["D"], pins["S"])]
    assert len(stack) == 1 and stack[0]["G"] == "hold_off"
