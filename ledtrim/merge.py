"""Parallel fingers of an extracted netlist merged into multi-finger devices"""

import argparse
import collections
import re
import sys

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?$", re.I)
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    """A number of the netlist, with at most a SPICE scale letter (Magic writes long perimeters as 1.18754k)."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text}")
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def parse_device(line):
    """Name, nodes, model and parameters of a four-terminal MOS instance line."""
    words = line.split()
    if len(words) < 7 or "=" in "".join(words[1:6]):
        raise MergeError(f"not a MOS instance: {line}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    return words[0], words[1:5], words[5], parameters


def group_key(nodes, model, parameters):
    """Fingers merge when they share nets, model, length and finger width; drain and source may be swapped."""
    drain, gate, source, body = nodes
    ends = tuple(sorted((drain, source)))
    return (model, gate, body, ends, parameters["l"], parameters["w"])


def merge(text):
    """The netlist with every group of parallel fingers written as one device of summed width."""
    lines = text.replace("\n+", " ").split("\n")
    groups = collections.OrderedDict()
    kept = []
    for line in lines:
        if line[:1] in "Xx" and "fet" in line:
            _, nodes, model, parameters = parse_device(line)
            key = group_key(nodes, model, parameters)
            if key not in groups:
                kept.append(key)
            groups.setdefault(key, []).append((nodes, parameters))
        else:
            kept.append(line)
    if not groups:
        raise MergeError("no MOS devices found")
    out, index = [], 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        nodes, first = fingers[0]
        total = {key: sum(parameters.get(key, 0.0) for _, parameters in fingers) for key in AREAS}
        width = first["w"] * len(fingers)
        words = [f"XM{index}", *nodes, item[0], f"w={width:.6g}", f"l={first['l']:.6g}", f"nf={len(fingers)}"]
        words += [f"{key}={total[key]:.6g}" for key in AREAS if any(key in parameters for _, parameters in fingers)]
        out.append(" ".join(words))
        index += 1
    return "\n".join(out), sum(len(f) for f in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description="merge parallel fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            text, before, after = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        sys.exit(1)
    with open(arguments.target, "w") as handle:
        handle.write(text + "\n")
    print(f"{arguments.target}: {before} fingers merged into {after} devices")


if __name__ == "__main__":
    main()
