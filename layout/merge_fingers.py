"""Merges the parallel fingers of an extracted subcircuit into one multi-finger device each.

Magic writes every finger as its own device, and 400 fingers of M1 slow every whole-circuit transient several
times over. Fingers with the same nets, model, width and length become one device with w and nf summed, and
their junction areas and perimeters added. Fingers with drain, gate and source on one net (dummies) carry no
current and are dropped. Resistors and capacitors are kept as they are.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def parse_parameters(text, line):
    values = dict(PARAMETER.findall(text))
    for name in ("w", "l"):
        if name not in values:
            raise NetlistError(f"no {name} on: {line}")
    return {name: spice_number(value, line) for name, value in values.items()}


def spice_number(text, line):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"unreadable number {text} on: {line}")
    value, suffix = found.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def merge(text):
    """The netlist with its parallel fingers merged; raises NetlistError on a line it cannot read."""
    if ".subckt" not in text or ".ends" not in text:
        raise NetlistError("no subcircuit in the netlist")
    kept, groups, order = [], {}, []
    for line in text.splitlines():
        if not line.startswith("X") or "fet_" not in line:
            kept.append(line)
            continue
        found = MOS.match(line)
        if not found:
            raise NetlistError(f"unreadable device: {line}")
        _, drain, gate, source, body, model, rest = found.groups()
        values = parse_parameters(rest, line)
        if drain == gate == source:
            continue

        # drain and source swap from finger to finger where fingers share a diffusion
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (drain, gate, source, body, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"nf": 0, **{name: 0.0 for name in SUMMED}}
            order.append(key)
        group = groups[key]
        group["nf"] += int(values.get("nf", 1))
        for name in SUMMED:
            group[name] += values.get(name, 0.0)

    devices = []
    for index, key in enumerate(order):
        drain, gate, source, body, model, width, length = key
        group = groups[key]
        sums = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        devices.append(f"XM{index} {drain} {gate} {source} {body} {model} "
                       f"w={width * group['nf']:.6g} l={length:.6g} nf={group['nf']} {sums}")
    ends = max(index for index, line in enumerate(kept) if line.startswith(".ends"))
    return "\n".join(kept[:ends] + devices + kept[ends:]) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        with open(argv[1]) as source:
            merged = merge(source.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"error: {error}")
    with open(argv[2], "w") as target:
        target.write(merged)


if __name__ == "__main__":
    main(sys.argv)
