from __future__ import annotations

import re

from . import UmberError


class ExtractError(UmberError):
    """Magic or netgen failed on a cell, or its extracted netlist differs from the kit's."""


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt]?)$", re.I)
SUBSTRATE = "VNB"


def elements(text: str, letter: str) -> list[list[str]]:
    """The element lines of one kind (x, c, r), split into words."""
    return [line.split() for line in text.splitlines() if line[:1].lower() == letter]


def number(value: str, what: str = "value") -> float:
    """A SPICE number with its scale suffix (0.57481f, 650000u, 2.2meg)."""
    m = VALUE.match(value)
    if not m:
        raise ExtractError(f"{what} not understood: {value}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def capacitance(value: str) -> float:
    """A C line's value (0.57481f, 0) in farads."""
    return number(value, "capacitor value")


def resistance(value: str) -> float:
    """An R line's value (287.022, 1.2k) in ohms."""
    return number(value, "resistor value")


def node_capacitance(text: str, node: str) -> float:
    """Total of the C lines with one end on node, in farads."""
    total = 0.0
    for words in elements(text, "c"):
        if len(words) != 4:
            raise ExtractError(f"C line not understood: {' '.join(words)}")
        if node in words[1:3]:
            total += capacitance(words[3])
    return total


def net_resistors(text: str, net: str) -> list[float]:
    """The R lines of a net in ohms. The net's nodes are its name and the names Magic derives
    from it (Z.t0, Z.n1)."""
    values = []
    for words in elements(text, "r"):
        if len(words) != 4:
            raise ExtractError(f"R line not understood: {' '.join(words)}")
        if any(node == net or node.startswith(net + ".") for node in words[1:3]):
            values.append(resistance(words[3]))
    return values


def merge_resistors(text: str) -> str:
    """The netlist with its R lines removed and the nodes each resistor network joined made one
    node. The node takes the port's name, or else the first name in sorted order. R lines that
    join two ports are an error."""
    resistors = elements(text, "r")
    if not resistors:
        return text
    lines = text.splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ExtractError(f"{len(heads)} .subckt lines, one expected")
    ports = heads[0][2:]

    # group the nodes
    parent: dict[str, str] = {}

    def root(node: str) -> str:
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for words in resistors:
        if len(words) != 4:
            raise ExtractError(f"R line not understood: {' '.join(words)}")
        parent[root(words[1])] = root(words[2])
    groups: dict[str, list[str]] = {}
    for node in parent:
        groups.setdefault(root(node), []).append(node)

    # name each group
    name: dict[str, str] = {}
    for members in groups.values():
        held = [p for p in ports if p in members]
        if len(held) > 1:
            raise ExtractError(f"R lines join ports {' and '.join(held)}")
        for node in members:
            name[node] = held[0] if held else min(members)

    # rewrite the X lines
    out = []
    for line in lines:
        if line[:1].lower() == "r":
            continue
        words = line.split()
        if line[:1].lower() == "x":
            line = " ".join(words[:1] + [name.get(w, w) for w in words[1:]])
        out.append(line)
    return "\n".join(out) + "\n"


def drop_port_couplings(text: str, ports: list[str]) -> tuple[str, int]:
    """An extresist netlist without its couplings between two ports, and the number dropped.
    The substrate's own C lines stay.

    extresist already moves every coupling of a net it splits onto that net's nodes as
    capacitance to the substrate, but ext2spice still writes the couplings between nets that
    keep a port's name, so each of those would be counted twice."""
    keep, dropped = [], 0
    for line in text.splitlines():
        words = line.split()
        if line[:1].lower() == "c" and len(words) == 4:
            a, b = (w.split(".")[0] for w in words[1:3])
            if a in ports and b in ports and SUBSTRATE not in (a, b):
                dropped += 1
                continue
        keep.append(line)
    return "\n".join(keep) + "\n", dropped


def port_capacitance(text: str, ports: list[str]) -> dict[str, float]:
    """Total capacitance of each port net in farads. The nodes of an extresist split (Z.t1)
    count as the net."""
    out = {p: 0.0 for p in ports}
    for words in elements(text, "c"):
        if len(words) != 4:
            raise ExtractError(f"C line not understood: {' '.join(words)}")
        for n in {w.split(".")[0] for w in words[1:3]}:
            if n in out:
                out[n] += capacitance(words[3])
    return out
