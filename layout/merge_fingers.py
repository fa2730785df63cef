"""Merge the parallel fingers of Magic's flat vco netlist into one device each."""

import argparse
import re
import sys
from pathlib import Path

JUNCTION = ("ad", "pd", "as", "ps")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(ValueError):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(text)


def text_of(value):
    return f"{value:.9g}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    tokens = line.split()
    words = [token for token in tokens[1:] if "=" not in token]
    pairs = [token for token in tokens[1:] if "=" in token]
    if tokens[1:len(words) + 1] != words:
        raise NetlistError(f"{tokens[0]}: a parameter comes before a node")
    if len(words) < 3:
        raise NetlistError(f"{tokens[0]}: too few nodes")
    parameters = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not key or not value:
            raise NetlistError(f"{tokens[0]}: '{pair}' is garbled")
        parameters[key.lower()] = value
    return {"name": tokens[0], "nodes": words[:-1], "model": words[-1], "parameters": parameters}


def is_transistor(device):
    return "fet" in device["model"] and len(device["nodes"]) == 4


def finger(device):
    name = device["name"]
    parameters = device["parameters"]
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise NetlistError(f"{name}: no {key}")
    for key in parameters:
        if key not in ("w", "l") + JUNCTION:
            raise NetlistError(f"{name}: {key} is not expected on a single finger")
    drain, gate, source, bulk = device["nodes"]
    if drain == source:
        return None
    values = {key: number(parameters[key], name) for key in ("w", "l") + JUNCTION}
    return {
        "key": (device["model"], gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"]),
        "nodes": device["nodes"],
        "w": values["w"],
        "l": parameters["l"],
        # junction area and perimeter by the node they sit on
        "junction": {drain: (values["ad"], values["pd"]), source: (values["as"], values["ps"])},
    }


def merged_line(name, model, nodes, fingers):
    drain, gate, source, bulk = nodes
    count = len(fingers)
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for each in fingers:
        for node, (node_area, node_perimeter) in each["junction"].items():
            area[node] += node_area
            perimeter[node] += node_perimeter
    words = [name, drain, gate, source, bulk, model,
             f"ad={text_of(area[drain] / count)}", f"pd={text_of(perimeter[drain] / count)}",
             f"as={text_of(area[source] / count)}", f"ps={text_of(perimeter[source] / count)}",
             f"w={text_of(fingers[0]['w'])}", f"l={fingers[0]['l']}"]
    # One finger's width times m, never the summed width with nf: ngspice picks the
    # kit's size bin from the whole width, so nf moves a device into another bin. mult
    # carries the whole area into the kit's mismatch term.
    if count > 1:
        words.append(f"m={count} mult={count}")
    return " ".join(words)


def merge(text):
    lines = logical_lines(text)
    openings = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closings = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(openings) != 1 or len(closings) != 1 or closings[0] < openings[0]:
        raise NetlistError("the netlist must hold exactly one .subckt and its .ends")

    groups = {}
    order = []
    for index in range(openings[0] + 1, closings[0]):
        line = lines[index]
        if not line or line.startswith("*"):
            order.append(("line", line))
            continue
        if line[0] in "Xx":
            device = parse_device(line)
            if is_transistor(device):
                each = finger(device)
                if each is None:
                    order.append(("line", line))
                elif each["key"] in groups:
                    groups[each["key"]]["fingers"].append(each)
                else:
                    groups[each["key"]] = {"name": device["name"], "model": device["model"],
                                           "nodes": each["nodes"], "fingers": [each]}
                    order.append(("group", each["key"]))
                continue
        elif line[0] not in "CcRr":
            raise NetlistError(f"unexpected line: {line}")
        order.append(("line", line))

    out = lines[:openings[0]] + [lines[openings[0]]]
    for kind, item in order:
        if kind == "line":
            out.append(item)
        else:
            group = groups[item]
            out.append(merged_line(group["name"], group["model"], group["nodes"], group["fingers"]))
    out += lines[closings[0]:]
    fingers = sum(len(group["fingers"]) for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(arguments.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
