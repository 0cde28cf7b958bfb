"""The stability deck's probed top must wire the leaf cells exactly as cells/humshunt.spice does."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt(path, name):
    text = Path(path).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    assert match, f"no subcircuit {name} in {path}"
    ports = match.group(1).split()
    lines = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return ports, lines


def merged_instances(ports, lines):
    """Instances with every probe taken out and the nets it split joined again."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    instances = []
    for words in lines:
        kind = words[0][0].lower()
        if kind == "v" and words[0].lower().startswith("vprobe"):
            parent[find(words[2])] = find(words[1])
        elif kind == "i" and words[0].lower().startswith("iprobe"):
            continue
        elif kind == "x":
            instances.append(words)
        else:
            raise AssertionError(f"unexpected element {words[0]}")
    members = {}
    for net in list(parent) + [net for words in instances for net in words[1:-1]] + ports:
        members.setdefault(find(net), set()).add(net)
    # a joined net takes its port name if it has one, else the first of its names
    name = {root: next((p for p in ports if p in nets), min(nets)) for root, nets in members.items()}
    return sorted((words[-1], tuple(name[find(net)] for net in words[1:-1])) for words in instances), [name[find(p)] for p in ports]


def test_probed_top_wires_the_cells_as_the_top_does():
    top = merged_instances(*subckt(ROOT / "cells" / "humshunt.spice", "humshunt"))
    probed = merged_instances(*subckt(ROOT / "benches" / "stability.sp", "humshunt_probed"))
    assert probed[1] == top[1]
    assert probed[0] == top[0]


def test_every_loop_has_its_probe():
    ports, lines = subckt(ROOT / "benches" / "stability.sp", "humshunt_probed")
    probes = {words[0].lower() for words in lines}
    for wire in ("d1", "gs", "fb", "lift", "pull"):
        assert f"vprobe_{wire}" in probes and f"iprobe_{wire}" in probes
