"""Merge the fingers of an extracted netlist into one device per bit, and join resistor strings on request."""

import argparse
import re
import sys
from collections import Counter, OrderedDict
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def parameters(words, line):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        match = VALUE.match(value)
        if not match:
            raise NetlistError(f"parameter {word!r} is not a number in: {line}")
        values[name.lower()] = float(match[1]) * SCALE.get((match[2] or "").lower(), 1)
    return values


def number(value):
    return f"{value:.6g}"


def merge(text):
    """The netlist with every group of parallel fingers as one device of nf fingers, and its device counts."""
    out = []
    groups = OrderedDict()
    places = []
    fingers = 0
    inside = False
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            inside = True
        if not inside or not words or not words[0].upper().startswith("X") or len(words) < 6:
            out.append(line)
            continue
        model = words[5]
        if not TRANSISTOR.match(model):
            out.append(line)
            continue

        # Group fingers by gate, bulk, the unordered pair of channel ends, model, length and finger width
        drain, gate, source, bulk = words[1:5]
        values = parameters(words[6:], line)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"transistor without w or l: {line}")
        if values.get("nf", 1) != 1:
            raise NetlistError(f"transistor already has fingers: {line}")
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": words[0], "ends": (drain, gate, source, bulk), "count": 0,
                           **{name: 0.0 for name in GEOMETRY}}
            places.append(len(out))
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in GEOMETRY:
            group[name] += values.get(name, 0.0)
        fingers += 1

    if inside is False:
        raise NetlistError("no .subckt in the netlist")
    if fingers == 0:
        raise NetlistError("no transistors in the netlist")

    # Write each group where its first finger stood
    for place in places:
        key = out[place]
        group = groups[key]
        model, _, _, _, length, width = key
        count = group["count"]
        geometry = " ".join(f"{name}={number(group[name])}" for name in GEOMETRY)
        out[place] = (f"{group['name']} {' '.join(group['ends'])} {model} {geometry} "
                      f"w={number(width * count)} l={number(length)} nf={count}")
    return "\n".join(out) + "\n", fingers, len(groups)


def join_strings(text):
    """The netlist with every series string of like resistor segments as one device of their summed length.

    A string's inner nodes touch two segments and nothing else but capacitors. Each capacitor on an inner
    node is shared equally between the string's two ends, so every net keeps its capacitance.
    """
    lines = text.splitlines()
    ports = set()
    segments = {}
    touched = Counter()
    for index, line in enumerate(lines):
        words = line.split()
        if line.lower().startswith(".subckt"):
            ports.update(words[2:])
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if RESISTOR.match(word)), None)
        if model and len(words) > 4 and words[4] == model:
            values = parameters(words[5:], line)
            if "l" not in values:
                raise NetlistError(f"resistor without l: {line}")
            rest = tuple(sorted((name, value) for name, value in values.items() if name != "l"))
            segments[index] = {"ends": words[1:3], "body": words[3], "kind": (model, words[3], rest),
                               "l": values["l"]}
            touched.update(words[1:3])
        else:
            touched.update(word for word in words[1:] if "=" not in word)
    if not segments:
        return text, 0, 0

    # Find the inner nodes, shared by two like segments and no other device
    ends = {}
    for index, segment in segments.items():
        for node in segment["ends"]:
            ends.setdefault(node, []).append(index)
    inner = {node for node, users in ends.items()
             if len(users) == 2 and touched[node] == 2 and node not in ports
             and segments[users[0]]["kind"] == segments[users[1]]["kind"] and users[0] != users[1]}

    # Walk each string from an outer end
    string_of = {}
    strings = []
    for index, segment in segments.items():
        if index in string_of or all(node in inner for node in segment["ends"]):
            continue
        start = next(node for node in segment["ends"] if node not in inner)
        node, current, members, nodes = start, index, [], []
        while True:
            members.append(current)
            string_of[current] = len(strings)
            near, far = segments[current]["ends"]
            node = far if near == node else near
            if node not in inner:
                break
            nodes.append(node)
            current = next(user for user in ends[node] if user != current)
        strings.append({"members": members, "ends": (start, node), "inner": nodes})
    unplaced = set(segments) - set(string_of)
    if unplaced:
        raise NetlistError(f"a ring of resistor segments with no outer end: {lines[min(unplaced)]}")

    # Share the inner nodes' capacitors between the string's ends
    outer = {}
    for string in strings:
        for node in string["inner"]:
            outer[node] = string["ends"]
    shared = {}
    out = []
    joined = 0
    for index, line in enumerate(lines):
        words = line.split()
        if index in segments:
            string = strings[string_of[index]]
            if index != string["members"][0]:
                continue
            first = lines[index].split()
            length = sum(segments[member]["l"] for member in string["members"])
            keep = [word for word in first[5:] if not word.lower().startswith("l=")]
            out.append(" ".join([first[0], *string["ends"], first[3], first[4], *keep, f"l={number(length)}"]))
            joined += len(string["members"])
            continue
        if words and words[0].upper().startswith("C") and len(words) >= 4 and (words[1] in outer or words[2] in outer):
            match = VALUE.match(words[3])
            if not match:
                raise NetlistError(f"capacitor value is not a number in: {line}")
            value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1)
            sides = [[(node, 0.5) for node in outer[word]] if word in outer else [(word, 1.0)] for word in words[1:3]]
            for one, share_one in sides[0]:
                for two, share_two in sides[1]:
                    if one != two:
                        pair = tuple(sorted((one, two)))
                        shared[pair] = shared.get(pair, 0.0) + value * share_one * share_two
            continue
        out.append(line)

    # Write the shared capacitors before the end of the subcircuit
    close = next(index for index in range(len(out) - 1, -1, -1) if out[index].lower().startswith(".ends"))
    added = [f"Cs{number_index} {one} {two} {value:.6g}" for number_index, ((one, two), value) in enumerate(shared.items())]
    out[close:close] = added
    return "\n".join(out) + "\n", joined, len(strings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--join-strings", action="store_true",
                        help="join each resistor string into one device, which keeps one pair of contact heads, "
                             "so use it only where a string's exact value matters little")
    args = parser.parse_args(argv)
    try:
        if not args.source.exists():
            raise NetlistError(f"{args.source} does not exist")
        text, fingers, devices = merge(args.source.read_text())
        segments = strings = 0
        if args.join_strings:
            text, segments, strings = join_strings(text)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    joined = " and resistor strings joined" if args.join_strings else ""
    header = f"* generated by scripts/merge_fingers.py from {args.source}, fingers of one bit merged{joined}\n"
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(header + text)
    print(f"Merged {fingers} fingers into {devices} devices in {args.target}")
    if segments:
        print(f"Joined {segments} resistor segments into {strings} strings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
