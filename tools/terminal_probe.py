#!/usr/bin/env python3
"""Terminal pairs of the devices of a deck's xdut, as ngspice control lists for the largest terminal voltage."""
import argparse
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim|cap_vpp|res_)\w*")


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def subckt(text, cell):
    """Ports and device lines of one .subckt in a netlist."""
    ports, body, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and not words[0].startswith("*"):
            body.append(words)
    if ports is None:
        raise ValueError(f"no .subckt {cell}")
    return ports, body


def device_nodes(body):
    """(name, kind, nodes) of every kit transistor and kit passive."""
    found = []
    for words in body:
        if words[0][0] not in "xX":
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        if FET.fullmatch(model):
            found.append((words[0], "fet", nodes[:4]))
        elif PASSIVE.fullmatch(model):
            found.append((words[0], "passive", nodes[:2]))
    return found


def terminal_pairs(devices, kind):
    """Node pairs of every device of one kind: for transistors drain, gate and source among
    themselves (kind fet) or against the body (kind body), for passives their two terminals."""
    chosen = {"fet": ((0, 2), (1, 2), (1, 0)), "body": ((1, 3), (0, 3), (2, 3)), "passive": ((0, 1),)}[kind]
    pairs = set()
    for _, device_kind, nodes in devices:
        if device_kind != ("passive" if kind == "passive" else "fet"):
            continue
        for first, second in chosen:
            if nodes[first] != nodes[second]:
                pairs.add(tuple(sorted((nodes[first], nodes[second]))))
    return sorted(pairs)


def node_name(node, ports, outer, instance):
    if node in ports:
        return outer[ports.index(node)]
    if node == "0":
        return "0"
    return f"{instance}.{node}"


def probed_instance(deck_text):
    """The instance a deck probes: xdut, or the one named in a '* terminal probe on NAME' line."""
    named = re.search(r"^\*\s*terminal probe on (\w+)", deck_text, re.M | re.I)
    return named.group(1).lower() if named else "xdut"


def probe_deck(deck_text, netlist_text):
    """Control lists probe_fet (Vds, Vgs, Vgd), probe_body (against the body) and probe_passive of the probed instance."""
    name = probed_instance(deck_text)
    instance = None
    for line in joined_lines(deck_text):
        words = line.split()
        if words and words[0].lower() == name:
            instance = words
            break
    if instance is None:
        raise ValueError(f"the deck has no {name} instance")
    cell = instance[-1]
    ports, body = subckt(netlist_text, cell)
    outer = instance[1:-1]
    if len(outer) != len(ports):
        raise ValueError(f"xdut has {len(outer)} nodes, {cell} has {len(ports)} ports")
    devices = device_nodes(body)
    if not any(kind == "fet" for _, kind, _ in devices):
        raise ValueError(f"no transistor in {cell}")

    # A control list rather than B sources: a B source on every node pair slowed the runs about twofold.
    lines = [f"* terminal voltages of the devices of {name} ({cell}), for vecmax(abs(...)) after each run", ".control"]
    for kind in ("fet", "body", "passive"):
        terms = [f"v({node_name(a, ports, outer, name)})-v({node_name(b, ports, outer, name)})"
                 for a, b in terminal_pairs(devices, kind)]
        terms = [term.replace("-v(0)", "").replace("v(0)-", "-") for term in terms] or ["0"]
        lines.append(f"set probe_{kind} = ( {' '.join(terms)} )")
    lines.append(".endc")
    return "\n".join(lines) + "\n", cell, len(devices)


def write_probe(deck_path, folder, build=os.path.join(ROOT, "build", "xschem")):
    """terminal_probe.spice beside a deck that includes it; returns its path or None."""
    text = open(deck_path).read()
    if not re.search(r"^\.include\s+terminal_probe\.spice", text, re.M | re.I):
        return None
    name = probed_instance(text)
    cell = next((line.split()[-1] for line in joined_lines(text) if line.split()[:1] and line.split()[0].lower() == name),
                None)
    if cell is None:
        raise ValueError(f"{deck_path} has no {name} instance")
    netlist = os.path.join(build, f"{cell}.spice")
    probe, _, _ = probe_deck(text, open(netlist).read())
    path = os.path.join(folder, "terminal_probe.spice")
    with open(path, "w") as handle:
        handle.write(probe)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("folder")
    args = parser.parse_args()
    path = write_probe(args.deck, args.folder)
    if path is None:
        print(f"{args.deck} does not include terminal_probe.spice", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
