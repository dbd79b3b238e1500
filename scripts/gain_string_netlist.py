#!/usr/bin/env python3
"""Extracted gain string as simulated: head_scale on the cell and on every rppd, shorted dummies left out."""

import argparse
import pathlib
import re
import sys
from collections import Counter, defaultdict

from gen_gain_string import BASE, R1_L, R1_UNITS, R1_W, TAPS, UNIT_L, UNIT_W

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
HEAD = "rzspec='35e-6*head_scale'"
# Sizes match when within 1 nm
TOLERANCE = 1e-9
# String units between the nodes that carry its capacitance below tap 0
LUMP = 64


def si(text):
    """A SPICE number with its scale suffix, in base units."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"'{text}' is not a number")
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


UNITS = {
    "string": (si(UNIT_W), si(UNIT_L)),
    "r1": (si(R1_W), si(R1_L)),
}
EXPECTED = {"string": BASE + TAPS - 1, "r1": R1_UNITS}


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            found[key.lower()] = value
    return found


def unit_kind(name, width, length):
    for kind, (unit_width, unit_length) in UNITS.items():
        if abs(width - unit_width) <= TOLERANCE and abs(length - unit_length) <= TOLERANCE:
            return kind
    raise ValueError(f"rppd {name} is {width * 1e6:.4g} x {length * 1e6:.4g} um, no unit of the string or R1")


def read(text, source):
    """Ports, the lines to keep, the rppd units by kind with their two ends, and the dummies left out."""
    lines = logical_lines(text)
    heads = [line for line in lines if line.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise ValueError(f"{source} holds {len(heads)} subcircuits, not 1")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ValueError(f"{source} has no .ends")
    ports = [word for word in heads[0].split()[2:] if "=" not in word]
    kept, units, dummies = [], defaultdict(list), []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and "rppd" in (word.lower() for word in words):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 4 or positional[-1].lower() != "rppd":
                raise ValueError(f"rppd {words[0]} has {len(positional) - 1} nodes, not 3")
            first, second, _body = positional[:3]
            if first == second:
                dummies.append((words[0], first, second))
                continue
            values = parameters(words)
            if "w" not in values or "l" not in values:
                raise ValueError(f"rppd {words[0]} gives no w or l")
            if "rzspec" in values:
                raise ValueError(f"rppd {words[0]} already sets rzspec")
            kind = unit_kind(words[0], si(values["w"]), si(values["l"]))
            units[kind].append((words[0], first, second))
            line = f"{line} {HEAD}"
        elif line.lower().startswith(".subckt "):
            if "head_scale" in line.lower():
                raise ValueError(f"{source} already sets head_scale")
            line = f"{line} head_scale=1"
        kept.append(line)
    return ports, kept, units, dummies


def element_nets(line):
    """Element name and its two nets for a C or R line, or None for any other line."""
    words = line.split()
    if len(words) < 4 or words[0][0] not in "cCrR":
        return None
    return words[0], words[1], words[2]


def merge_bodies(ports, lines, resistors):
    """Lines with every floating net merged into a head of the resistor that it is the body of.

    Magic gives each resistor body a net of its own that touches nothing but capacitors, and signoff ties
    each such net to ground through 1e15 ohm. Those near-floating nets slow every operating point about
    seventy times, so each body net joins one end of its own resistor (the resistor whose ends it couples
    to, most strongly, with vss left out of the sum), a dummy's body joins vss, its tie resistor is dropped,
    and a capacitor that then ends on one net is dropped. Returns the lines, the number of nets merged, and the capacitance
    dropped in farads.
    """
    device_nets = set(ports) | {"0"}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            device_nets.update(word for word in words[1:-1] if "=" not in word)
    device_nets.update(net for _name, first, second in resistors for net in (first, second))
    coupling = defaultdict(lambda: defaultdict(float))
    for line in lines:
        found = element_nets(line)
        if found and found[0][0] in "cC":
            _name, first, second = found
            value = si(line.split()[3])
            coupling[first][second] += value
            coupling[second][first] += value
    floating = {net for net in coupling if net not in device_nets}
    by_net = defaultdict(list)
    for _name, first, second in resistors:
        by_net[first].append((first, second))
        by_net[second].append((first, second))
    target = {}
    for net in sorted(floating):
        near = coupling[net]
        owners = {tuple(end for end in ends if end != "vss") for other in near if other != "vss"
                  for ends in by_net.get(other, [])}
        owners = [ends for ends in owners if ends and all(end in near for end in ends)]
        if not owners:
            target[net] = "vss"
            continue
        ends = max(owners, key=lambda ends: (sum(near[end] for end in ends), ends))
        target[net] = max(ends, key=lambda end: (near[end], end))
    kept, dropped = [], 0.0
    for line in lines:
        found = element_nets(line)
        if found:
            name, first, second = found
            if name[0] in "rR" and (first in floating or second in floating):
                if {first, second} - floating not in ({"0"}, {"vss"}):
                    raise ValueError(f"resistor {name} joins a body net to a device net")
                continue
            first, second = target.get(first, first), target.get(second, second)
            words = line.split()
            if first == second:
                dropped += si(words[3])
                continue
            line = " ".join([words[0], first, second, *words[3:]])
        kept.append(line)
    return kept, len(floating), dropped


def lump_string_capacitance(lines, nodes):
    """Lines with the string's capacitance lumped to vss at its taps and every LUMP units below them.

    nodes lists the string's nets from vss upwards. Every string node moves in proportion to its height,
    so a capacitor between two string nodes carries almost no current, but the couplings between rows
    of the serpentine join nodes far apart along the string and slowed the macro's transients by half.
    Such a capacitor therefore goes to vss at both of its ends, which overstates the load a little. Each
    tap keeps its own capacitance, and below tap 0 each node's moves to the nearest node a multiple of
    LUMP units above vss, whose 48 kohm sections settle in about a nanosecond. A coupling to any other
    net moves its string end the same way. Returns the lines and the number of capacitors lumped.
    """
    height = {net: index for index, net in enumerate(nodes) if index > 0}

    def carrier(net):
        level = height[net]
        if level < BASE:
            level = min(BASE, max(LUMP, round(level / LUMP) * LUMP))
        return nodes[level]

    lumped, coupled, kept, count = defaultdict(float), defaultdict(float), [], 0
    for line in lines:
        found = element_nets(line)
        if found and found[0][0] in "cC":
            _name, first, second = found
            value = si(line.split()[3])
            ends = [net for net in (first, second) if net in height]
            if ends and all(net in height or net == "vss" for net in (first, second)):
                for net in ends:
                    lumped[carrier(net)] += value
                count += 1
                continue
            if ends:
                other = second if first in height else first
                coupled[(carrier(ends[0]), other)] += value
                count += 1
                continue
        kept.append(line)
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise ValueError("the netlist has no .ends")
    added = [f"Cstring{index} {net} vss {value:.5g}" for index, (net, value) in enumerate(sorted(lumped.items()))]
    added += [f"Cstringx{index} {net} {other} {value:.5g}"
              for index, ((net, other), value) in enumerate(sorted(coupled.items()))]
    return kept[:ends[-1]] + added + kept[ends[-1]:], count


def check_counts(units):
    found = {kind: len(units.get(kind, [])) for kind in EXPECTED}
    if found != EXPECTED:
        raise ValueError(f"found {found['string']} string and {found['r1']} R1 units, "
                         f"the cell has {EXPECTED['string']} and {EXPECTED['r1']}")


def chain(units, start):
    """Nodes of a simple chain of two-terminal units from start, or an error at a branch or a loop."""
    links = defaultdict(list)
    for name, first, second in units:
        links[first].append((name, second))
        links[second].append((name, first))
    if len(links[start]) != 1:
        raise ValueError(f"{start} meets {len(links[start])} units, not 1")
    nodes, used, node = [start], set(), start
    while True:
        onward = [(name, other) for name, other in links[node] if name not in used]
        if not onward:
            break
        if len(onward) > 1:
            raise ValueError(f"the chain branches at {node}")
        name, node = onward[0]
        if node in nodes:
            raise ValueError(f"the chain closes a loop at {node}")
        used.add(name)
        nodes.append(node)
    if len(used) != len(units):
        raise ValueError(f"{len(units) - len(used)} units are not in the chain from {start}")
    return nodes


def check_topology(ports, units):
    """R1 runs from vb to vq2 and the string from vss to t63, with tap k exactly BASE + k units above vss."""
    r1 = chain(units["r1"], "vb")
    if r1[-1] != "vq2" or any(node in ports for node in r1[1:-1]):
        raise ValueError(f"R1 runs {' - '.join(r1)}, not from vb to vq2 through inner nodes")
    string = chain(units["string"], "vss")
    for height, node in enumerate(string):
        wanted = f"t{height - BASE}" if height >= BASE else None
        if height == 0:
            continue
        if wanted and node != wanted:
            raise ValueError(f"{node} sits {height} units above vss, where {wanted} belongs")
        if not wanted and node in ports:
            raise ValueError(f"port {node} sits {height} units above vss, below t0")
    inner = {node for _name, first, second in units["string"] for node in (first, second)} - set(ports)
    shared = inner & {node for _name, first, second in units["r1"] for node in (first, second)}
    if shared:
        raise ValueError(f"R1 and the string share {', '.join(sorted(shared))}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()

    # read the extraction
    if not args.netlist.is_file():
        sys.exit(f"{args.netlist} is missing; run signoff extract first")
    try:
        ports, kept, units, dummies = read(args.netlist.read_text(), args.netlist)
        check_counts(units)
        check_topology(ports, units)
        resistors = [unit for found in units.values() for unit in found] + dummies
        kept, merged, dropped = merge_bodies(ports, kept, resistors)
        kept, lumped = lump_string_capacitance(kept, chain(units["string"], "vss"))
    except ValueError as error:
        sys.exit(f"{args.netlist}: {error}")

    # write the netlist that the macro simulates
    header = [f"* Generated by scripts/gain_string_netlist.py from {args.netlist}, do not edit",
              f"* Left out: {len(dummies)} rppd dummies with both ends on one net.",
              f"* {merged} resistor-body nets joined to a head of their own resistor, {dropped * 1e15:.1f} fF between",
              "* them dropped.",
              f"* {lumped} capacitors of the string lumped to vss at its taps and every {LUMP} units below them.",
              "* Magic's netlist carries no parameter, so head_scale goes on the cell and rzspec on every rppd,",
              "* which the macro's head_spread row scales."]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header + kept) + "\n")
    counts = Counter({kind: len(found) for kind, found in units.items()})
    print(f"{args.output}: {counts['string']} string and {counts['r1']} R1 units, {len(dummies)} dummies left out, "
          f"{merged} body nets merged")


if __name__ == "__main__":
    main()
