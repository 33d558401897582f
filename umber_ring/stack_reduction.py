from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field

from . import UmberError
from .parasitics import number

KIND = "nand3_2"
OUTPUT = "Y"
RAIL = "VGND"
SUMMED = ("ad", "as", "pd", "ps")       # junction areas and perimeters add up over fingers
SIDED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "sa": "sb", "sb": "sa"}


class StackError(UmberError):
    pass


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict[str, str] = field(default_factory=dict)
    parts: tuple[str, ...] = ()       # the netlist's devices merged into this one

    @property
    def nmos(self) -> bool:
        return "nfet" in self.model

    def value(self, key: str, default: float | None = None) -> float:
        if key not in self.params:
            if default is None:
                raise StackError(f"device {self.name} has no {key}")
            return default
        return number(self.params[key], f"{self.name} {key}")

    @property
    def width(self) -> float:
        """The drawn width times every multiplier, in the netlist's own unit."""
        return self.value("w") * self.value("m", 1.0) * self.value("mult", 1.0)

    def flipped(self) -> Device:
        """Drain and source swapped, with the parameters of each side."""
        p = {SIDED.get(k, k): v for k, v in self.params.items()}
        return dataclasses.replace(self, d=self.s, s=self.d, params=p)

    def line(self) -> str:
        return " ".join([self.name, self.d, self.g, self.s, self.b, self.model]
                        + [f"{k}={v}" for k, v in self.params.items()])


def parse(netlist: str) -> tuple[str, list[Device], list[str]]:
    """The .subckt line, the four-terminal X lines of sky130_fd_pr__ devices and every other
    element line of a cell's netlist."""
    head, devs, rest = None, [], []
    for line in netlist.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = tok[0].lower()
        if low == ".subckt":
            head = line
        elif low == ".ends":
            continue
        elif low.startswith("x") and len(tok) >= 6 and tok[5].startswith("sky130_fd_pr__"):
            params = {}
            for p in tok[6:]:
                k, eq, v = p.partition("=")
                if not eq or not v:
                    raise StackError(f"device parameter without a value: '{p}' in: {line}")
                params[k.lower()] = v
            devs.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], params))
        else:
            rest.append(line)
    if head is None:
        raise StackError("netlist has no .subckt line")
    return head, devs, rest


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def merge_fingers(devs: list[Device]) -> list[Device]:
    """NMOS devices on the same gate, body and pair of channel terminals, of one model and with
    the same other parameters, merged into one: widths summed with their multipliers, junction
    areas and perimeters summed side by side. Every other device as it is."""
    groups: dict[tuple, list[Device]] = {}
    order: list = []
    for d in devs:
        if not d.nmos:
            order.append(d)
            continue
        other = tuple(sorted((k, v) for k, v in d.params.items()
                             if k not in ("w", "m", "mult") + SUMMED and k not in ("sa", "sb")))
        sides = tuple(sorted((d.params.get("sa"), d.params.get("sb")), key=str))
        key = (d.model, d.g, d.b, frozenset((d.d, d.s)), other, sides)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(d)
    out = []
    for item in order:
        if isinstance(item, Device):
            out.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        same = [f if f.d == first.d else f.flipped() for f in fingers]
        params = {k: v for k, v in first.params.items() if k not in ("m", "mult")}
        params["w"] = _fmt(sum(f.width for f in same))
        for k in SUMMED:
            if k in first.params:
                params[k] = _fmt(sum(f.value(k, 0.0) for f in same))
        name = first.name if len(same) == 1 else "_".join([first.name] + [f.name[1:] for f in same[1:]])
        out.append(dataclasses.replace(first, name=name, params=params, parts=tuple(f.name for f in same)))
    return out


def eqn1(widths: list[float]) -> float:
    """Modeling the operation of the transistor chain in CMOS gates, Section II, eqn. 1: the
    width of one transistor for n in series in the linear region, 1 / (1/W1 + ... + 1/Wn)."""
    if not widths or any(not w > 0 for w in widths):
        raise StackError(f"eqn. 1 needs positive widths, not {widths}")
    return 1.0 / sum(1.0 / w for w in widths)


def chain(devs: list[Device], output: str = OUTPUT, rail: str = RAIL) -> list[Device]:
    """The NMOS series chain from output to rail, fingers merged, each device turned so that its
    drain faces the output. A node with no way on, a branch, a loop, or an inner node that reaches
    anything but its two chain devices fails by name."""
    nmos = [d for d in devs if d.nmos]
    out: list[Device] = []
    node, seen = output, {output}
    while node != rail:
        used = {d.name for d in out}
        nxt = [d for d in nmos if node in (d.d, d.s) and d.name not in used]
        if node != output:
            others = [d.name for d in devs if d.name not in used and d not in nxt and node in (d.d, d.g, d.s)]
            if len(nxt) != 1 or others:
                raise StackError(f"chain node {node} reaches {len(nxt)} device(s) below it"
                                 + (f" and also {', '.join(others)}" if others else "") + ": not a series chain")
        elif len(nxt) != 1:
            raise StackError(f"output {output} reaches {len(nxt)} NMOS device(s) after the fingers are merged "
                             f"({', '.join(d.name for d in nxt) or 'none'}): the chain can't be ordered from it")
        d = nxt[0] if nxt[0].d == node else nxt[0].flipped()
        if d.s in seen:
            raise StackError(f"chain loops back to {d.s} at {d.name}")
        out.append(d)
        node = d.s
        seen.add(node)
    if len(out) < 2:
        raise StackError(f"the chain from {output} to {rail} has {len(out)} device(s); eqn. 1 needs two or more")
    return out


def _same(devs: list[Device], key: str) -> str | None:
    vals = {d.params.get(key) for d in devs}
    if len(vals) > 1:
        raise StackError(f"{key} differs along the merged devices {', '.join(d.name for d in devs)}: {sorted(map(str, vals))}")
    return vals.pop()


@dataclass
class Reduction:
    chain: list[Device]        # from the output, fingers merged
    equivalent: Device
    fingers_text: str          # the cell with its NMOS fingers merged
    reduced_text: str          # and the devices below the top one replaced by eqn. 1
    drawn_text: str            # the same reduction, the top device's fingers as drawn
    dropped: list[str]         # element lines on the removed nodes

    def text(self) -> str:
        return self.fingers_text + self.reduced_text + self.drawn_text


def reduce(netlist: str, cell: str, output: str = OUTPUT, rail: str = RAIL) -> Reduction:
    """The cell's NMOS chain reduced to the top device and one of eqn. 1's width (l kept), the
    PMOS side and every other element as they are. Elements on the chain's removed inner nodes
    go with the devices, as the transistor pair of the reference keeps no node but the one
    between its two devices."""
    head, devs, rest = parse(netlist)
    merged = merge_fingers(devs)
    ch = chain(merged, output, rail)
    below = ch[1:]
    for key in ("l", "model", "b"):
        vals = {(d.params.get(key) if key == "l" else getattr(d, key)) for d in below}
        if len(vals) != 1:
            raise StackError(f"the devices below the top one differ in {key}: {sorted(map(str, vals))}")
    params = {"w": _fmt(eqn1([d.width for d in below])), "l": below[0].params["l"]}
    for k in ("nf", "sd"):
        v = _same(below, k)
        if v is not None:
            params[k] = v
    # the outer diffusions stay: the top side of the first device, the rail side of the last
    for k, src in (("ad", below[0]), ("pd", below[0]), ("sa", below[0]), ("as", below[-1]), ("ps", below[-1]),
                   ("sb", below[-1])):
        if k in src.params:
            params[k] = src.params[k]
    eq = Device("XEQ", ch[0].s, below[0].g, rail, below[0].b, below[0].model, params)
    gone = {d.s for d in below[:-1]}
    chain_names = {d.name for d in ch}
    ports = head.split()[2:]

    def element_nodes(line: str) -> list[str]:
        tok = line.split()
        return tok[1:3] if tok[0][:1].lower() in "crl" else tok[1:-1]

    kept_rest = [l for l in rest if not gone & set(element_nodes(l))]
    dropped = [l for l in rest if gone & set(element_nodes(l))]
    if gone & set(ports):
        raise StackError(f"a removed chain node is a port: {sorted(gone & set(ports))}")

    def text(name: str, devices: list[Device], others: list[str]) -> str:
        return "\n".join([f".subckt {name} " + " ".join(ports)] + [d.line() for d in devices] + others
                         + [f".ends {name}"]) + "\n"

    fingers = text(f"{cell}__fingers", merged, rest)
    top = ch[0]
    reduced_devs = [d for d in merged if d.name not in chain_names] + [top, eq]
    below_parts = {p for d in below for p in d.parts}
    drawn_devs = [d for d in devs if d.name not in below_parts] + [eq]
    return Reduction(ch, eq, fingers, text(f"{cell}__reduced", reduced_devs, kept_rest),
                     text(f"{cell}__drawn", drawn_devs, kept_rest), dropped)
