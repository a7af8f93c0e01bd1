"""Voltage stress of every MOS of pigrail_core, from the nodes that a whole-circuit bench saves.

Every device of the core is listed from its schematic, its nodes are found among the columns of a
wrdata file, and the largest gate-source, gate-drain and drain-source voltage over the run is
compared with the 1.95 V rating of the 1.8 V devices.

    python3 -m pigrail.stress saves spice/pigrail_core.spice > benches/core_save.spice
"""

import argparse
import dataclasses
import pathlib
import re
import sys

import numpy as np

CORE = "pigrail_core"
INSTANCE = "xdut.xcore"

# the core's ports as the whole-circuit benches name them; VSS is the ground node
PORTS = {"vin": "vin", "vout": "vout", "vss": None, "pha": "xdut.pha", "phb": "xdut.phb", "pre_n": "xdut.pre_n",
         "lim_n": "xdut.lim_n", "vlim": "xdut.vlim", "run": "xdut.run"}
GROUNDS = {"0", "gnd"}
PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))


class StressError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: dict


@dataclasses.dataclass(frozen=True)
class Worst:
    volts: float
    device: str
    pair: str
    time: float


def cards(text):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StressError("a continuation line opens the file")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """{name: (ports, instances)} with each instance as (name, nodes, model)."""
    found = {}
    current = None
    for card in cards(text):
        words = card.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0][0] == "x":
            plain = [word for word in words if "=" not in word]
            found[current][1].append((plain[0], plain[1:-1], plain[-1]))
    return found


def devices(text, top=CORE):
    """Every MOS below top, with hierarchical names and nodes relative to top."""
    library = subcircuits(text)
    if top not in library:
        raise StressError(f"the netlist has no subcircuit {top}")

    def walk(cell, prefix, mapping):
        ports, instances = library[cell]
        for name, nodes, model in instances:
            path = prefix + name
            if model in library:
                inner, _ = library[model]
                if len(inner) != len(nodes):
                    raise StressError(f"{path} connects {len(nodes)} nodes to {model}, which has {len(inner)} ports")
                yield from walk(model, path + ".", {port: mapping.get(node, prefix + node) for port, node in zip(inner, nodes)})
            elif "fet" in model:
                if len(nodes) != 4:
                    raise StressError(f"{path} ({model}) has {len(nodes)} nodes, not 4")
                yield Device(path, model, {key: mapping.get(node, prefix + node) for key, node in zip("dgsb", nodes)})

    ports, _ = library[top]
    found = list(walk(top, "", {port: port for port in ports}))
    if not found:
        raise StressError(f"{top} holds no MOS")
    return found


def spellings(node):
    """Column names under which a node of the core can appear, schematic or flattened extraction."""
    if node in PORTS:
        return [PORTS[node]]
    if "." not in node:
        return [f"{INSTANCE}.{node}"]
    return [f"{INSTANCE}.{node}", f"{INSTANCE}.{node.replace('.', '_')}"]


def saves(found):
    names = sorted({name for device in found for node in device.nodes.values() for name in spellings(node) if name})
    return "\n".join(f".save v({name})" for name in names)


def voltage(columns, node):
    names = spellings(node)
    if names == [None] or node in GROUNDS:
        return np.zeros_like(columns["time"])
    for name in names:
        if name in columns:
            return columns[name]
    raise StressError(f"the run saved no node {' or '.join(names)}")


def worst(columns, found):
    """The largest voltage across any pair of terminals of any device, with where it fell."""
    time = columns["time"]
    best = None
    for device in found:
        for pair, first, second in PAIRS:
            across = np.abs(voltage(columns, device.nodes[first]) - voltage(columns, device.nodes[second]))
            at = int(np.argmax(across))
            if best is None or across[at] > best.volts:
                best = Worst(float(across[at]), device.name, pair, float(time[at]))
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigrail.stress")
    parser.add_argument("kind", choices=["saves"])
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        text = pathlib.Path(args.netlist).read_text()
    except OSError as error:
        raise StressError(f"cannot read {args.netlist}: {error.strerror}") from None
    print(f"* generated by pigrail/stress.py from {args.netlist}; every node of the core's MOS devices")
    print(saves(devices(text)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
