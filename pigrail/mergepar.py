"""Merge the parallel fingers of a flat extracted netlist into one instance with m.

Magic writes every drawn finger of a transistor and every MIM unit as its own instance, and
the whole-circuit benches then spend most of their time in 1,300 identical decap fingers. A
finger group with the same model, gate, bulk, width and length between the same two nets is
simulated exactly as one instance with m equal to its count, whose junction areas and
perimeters are the group's mean, so that their totals are kept.
"""

import argparse
import collections
import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"{text!r} is not a number")
    scale = SUFFIX[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def joined(lines):
    """The netlist's logical lines, continuations joined."""
    result = []
    for line in lines:
        if line.startswith("+"):
            if not result:
                raise MergeError("a continuation line opens the netlist")
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.rstrip("\n"))
    return result


def parameters(words, line):
    values = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"'{word}' is not a parameter in: {line}")
        name, value = word.split("=", 1)
        values[name.lower()] = number(value)
    return values


def device(line):
    """(kind, key, parameters) of an instance line, kind 'mos', 'mim' or None for any other element."""
    words = line.split()
    if words[0][0] not in "Xx":
        if words[0][0] in "CcRr" and len(words) >= 4:
            return None, None, None
        raise MergeError(f"unknown element: {line}")
    model = next((at for at, word in enumerate(words) if MOS.fullmatch(word) or MIM.fullmatch(word)), None)
    if model is None:
        raise MergeError(f"instance of no known device: {line}")
    nets, name, values = words[1:model], words[model], parameters(words[model + 1:], line)
    if "m" in values:
        raise MergeError(f"instance already multiplied: {line}")
    if MOS.fullmatch(name):
        if len(nets) != 4 or not all(key in values for key in ("w", "l", *JUNCTIONS)):
            raise MergeError(f"transistor needs four nets, w, l, ad, as, pd and ps: {line}")
        drain, gate, source, bulk = nets
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        return "mos", (name, drain, gate, source, bulk, values["w"], values["l"]), values
    if len(nets) != 2 or not all(key in values for key in ("w", "l")):
        raise MergeError(f"MIM needs two nets, w and l: {line}")
    return "mim", (name, *nets, values["w"], values["l"]), values


def merge(lines):
    """The netlist with each parallel group as one instance, in the order of the group's first finger."""
    body, groups, first = [], collections.OrderedDict(), {}
    inside = False
    for line in joined(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            body.append(line)
            continue
        if text.lower().startswith(".subckt"):
            inside = True
            body.append(line)
            continue
        if text.lower().startswith(".ends"):
            inside = False
            body.append(("groups",))
            body.append(line)
            continue
        if not inside:
            raise MergeError(f"line outside the subcircuit: {line}")
        kind, key, values = device(text)
        if kind is None:
            body.append(line)
            continue
        if key not in groups:
            groups[key] = []
            first[key] = text.split()[0]
        groups[key].append(values)
    if inside:
        raise MergeError("the subcircuit has no .ends")
    if not groups:
        raise MergeError("no transistor or MIM found")

    merged = []
    for key, fingers in groups.items():
        count = len(fingers)
        if key[0].startswith("sky130_fd_pr__cap"):
            name, top, bottom, width, length = key
            merged.append(f"{first[key]} {top} {bottom} {name} w={width:.6g} l={length:.6g} m={count}")
            continue
        name, drain, gate, source, bulk, width, length = key
        junctions = " ".join(f"{term}={sum(finger[term] for finger in fingers) / count:.6g}" for term in JUNCTIONS)
        merged.append(f"{first[key]} {drain} {gate} {source} {bulk} {name} w={width:.6g} l={length:.6g} {junctions} m={count}")
    return [text for line in body for text in (merged if line == ("groups",) else [line])], sum(map(len, groups.values())), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigrail.mergepar")
    parser.add_argument("netlist", type=pathlib.Path, help="flat extracted netlist of one subcircuit")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        lines, fingers, instances = merge(args.netlist.read_text().splitlines())
    except (OSError, MergeError) as error:
        print(f"mergepar: {error}", file=sys.stderr)
        return 1
    args.output.write_text(f"* generated by pigrail.mergepar from {args.netlist}, {fingers} fingers as {instances} instances\n"
                           + "\n".join(lines) + "\n")
    print(f"{fingers} fingers merged into {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
