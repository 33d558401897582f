from __future__ import annotations

import argparse
import dataclasses
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import kit, ngspice
from .header import Header
from .parasitics import number
from .target import build_dir, models, run_name

KIND = "nand3_2"
OUTPUT = "Y"
RAIL = "VGND"
CASES = {"together": "A, B and C rising together", "alone": "A rising alone, B and C high"}
# as drawn; NMOS fingers merged; the reduction (fingers merged, the chain below the top
# device by eqn. 1); the same with the top device's fingers left as drawn
VARIANTS = ("full", "fingers", "reduced", "drawn")
TMAX = 0.5e-12          # s, the time step, the chains' own
T0 = 20e-12             # s, the input edge starts here
SETTLE = 1.5e-9         # s simulated past the input's end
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


# the waveform figures

def largest_difference(t: np.ndarray, a: np.ndarray, b: np.ndarray, start: float, end: float) -> tuple[float, float]:
    """The largest |a - b| over start <= t <= end, and its time."""
    sel = (t >= start) & (t <= end)
    if not sel.any():
        raise StackError(f"no sample between {start:.4e} and {end:.4e} s")
    diff = np.abs(a[sel] - b[sel])
    k = int(np.argmax(diff))
    return float(diff[k]), float(t[sel][k])


def last_crossing(t: np.ndarray, v: np.ndarray, level: float) -> float:
    """The last time v falls through level."""
    s = v - level
    idx = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    if not len(idx):
        raise StackError(f"the output never falls through {level:.4g} V")
    k = idx[-1]
    return float(t[k] + s[k] / (s[k] - s[k + 1]) * (t[k + 1] - t[k]))


def leaves_saturation(t: np.ndarray, vds: np.ndarray, vdsat: np.ndarray, after: float) -> float:
    """The first time after `after` at which the top device's |vds| falls to its vdsat (the end of
    region 2 of the reference, t2)."""
    s = np.abs(vds) - vdsat
    for k in range(1, len(t)):
        if t[k] > after and s[k - 1] > 0 >= s[k]:
            return float(t[k - 1] + s[k - 1] / (s[k - 1] - s[k]) * (t[k] - t[k - 1]))
    raise StackError("the top device never leaves saturation")


# decks

@dataclass
class Stack(ngspice.DeckContext):
    library: str
    cell: str
    ports: list[str]
    case: str
    slews: list[float]           # library units: index_1 of the shipped cell_fall
    reduced_file: str
    top: str                     # instance of one top finger in the full cell


def probe(st: Stack, what: str) -> str:
    model = "msky130_fd_pr__nfet_01v8"
    return f"@m.xfull.{st.top.lower()}.{model}[{what}]"


def deck(st: Stack, hdr: Header, stem: str) -> tuple[str, list[str]]:
    ins = {"A": "in", "B": "in", "C": "in"} if st.case == "together" else {"A": "in", "B": "hi", "C": "hi"}
    lines = []
    for v in VARIANTS:
        name = st.cell if v == "full" else f"{st.cell}__{v}"
        lines.append(f"X{v.upper()} {kit.connect(st.ports, {**ins, 'Y': f'y{v}'})} {name}")
        lines.append(f"XL{v.upper()} {kit.connect(st.ports, {'A': f'y{v}', 'B': 'hi', 'C': 'hi', 'Y': f'l{v}'})} {st.cell}")
    f = hdr.floats
    vin = f["input_threshold_pct_rise"] / 100 * st.vdd
    vout = f["output_threshold_pct_fall"] / 100 * st.vdd
    hi = f["slew_upper_threshold_pct_fall"] / 100 * st.vdd
    lo = f["slew_lower_threshold_pct_fall"] / 100 * st.vdd
    ts = hdr.time_scale()
    control, expect = [f"save all {probe(st, 'vds')} {probe(st, 'vdsat')}"], []
    for k, slew in enumerate(st.slews):
        wave = hdr.input_waveform(slew)
        pwl = " ".join(f"{t:.6e} {v * st.vdd:.6g}" for t, v in [(0.0, 0.0)] + [(T0 + t * ts, v) for t, v in wave])
        end = T0 + wave[-1][0] * ts
        control += [f"alter @vin[pwl] = [ {pwl} ]", f"tran {TMAX:.3e} {end + SETTLE:.4e} 0 {TMAX:.3e}"]
        for v in VARIANTS:
            control += [f"meas tran d_{v} trig v(in) val={vin:.6g} rise=1 targ v(y{v}) val={vout:.6g} fall=1",
                        f"meas tran t_{v} trig v(y{v}) val={hi:.6g} fall=1 targ v(y{v}) val={lo:.6g} fall=1",
                        f'echo "UR p{k}_d_{v} = $&d_{v}"', f'echo "UR p{k}_t_{v} = $&t_{v}"']
            expect += [f"p{k}_d_{v}", f"p{k}_t_{v}"]
        control += [f"wrdata {stem}.p{k}.txt v(in) " + " ".join(f"v(y{v})" for v in VARIANTS)
                    + f" {probe(st, 'vds')} {probe(st, 'vdsat')}", f'echo "UR p{k}_end = {end:.6e}"']
        expect.append(f"p{k}_end")
    text = ngspice.render("stack.sp", CELL=st.cell, CASE=CASES[st.case], NETLIST=st.netlist, CORNER=st.corner,
                          PROCESS=st.process, VDD=f"{st.vdd:g}", TEMP=f"{st.temp:g}", MODELS=st.models,
                          NETLIST_FILE=st.netlist_file, REDUCED_FILE=st.reduced_file, CELLS="\n".join(lines),
                          CONTROL="\n".join(control))
    return text, expect


def simulate(folder: Path, st: Stack, hdr: Header) -> list[dict]:
    """Per slew: each variant's fall delay and transition (s, the transition as the library
    writes it, over slew_derate_from_library), the reduced and finger-merged outputs' largest
    difference from the full one over the fall (share of VDD), t2 and the input's end."""
    stem = f"stack.{st.library}.{st.netlist}.{st.case}"
    text, expect = deck(st, hdr, stem)
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    vals = ngspice.run(path, expect)
    lo = hdr.floats["slew_lower_threshold_pct_fall"] / 100 * st.vdd
    rows = []
    for k, slew in enumerate(st.slews):
        names = ["v(in)"] + [f"v(y{v})" for v in VARIANTS] + [probe(st, "vds"), probe(st, "vdsat")]
        w = ngspice.read_wrdata(Path(folder) / f"{stem}.p{k}.txt", names)
        t = w["scale"]
        end = vals[f"p{k}_end"]
        row = {"slew": slew, "input_end_s": end - T0}
        for v in VARIANTS:
            row[f"delay_{v}_s"] = vals[f"p{k}_d_{v}"]
            row[f"transition_{v}_s"] = vals[f"p{k}_t_{v}"] / hdr.derate
        full = w["v(yfull)"]
        for v in VARIANTS[1:]:
            stop = max(last_crossing(t, full, lo), last_crossing(t, w[f"v(y{v})"], lo))
            diff, at = largest_difference(t, full, w[f"v(y{v})"], T0, stop)
            row[f"wave_{v}_pct"] = 100 * diff / st.vdd
            row[f"wave_{v}_at_s"] = at - T0
        row["t2_s"] = leaves_saturation(t, w[probe(st, "vds")], w[probe(st, "vdsat")], T0) - T0
        rows.append(row)
    return rows


def top_finger(netlist: str, red: Reduction) -> str:
    """One device of the full cell that merged into the top of the chain, its drain on the output
    where one is."""
    _, devs, _ = parse(netlist)
    top = red.chain[0]
    mine = [d for d in devs if d.nmos and d.g == top.g and {d.d, d.s} == {top.d, top.s}]
    mine.sort(key=lambda d: d.d != top.d)
    return mine[0].name


def stack_jobs(targets: list) -> tuple[list, list]:
    """One job per (library, netlist, case) whose build holds nand3_2; each target's reduced
    netlist is written beside its netlists."""
    batch, keys = [], []
    done = set()
    for t in targets:
        if KIND not in t.kinds or (t.library, t.netlist) in done:
            continue
        done.add((t.library, t.netlist))
        cell = kit.cell_name(t.library, KIND)
        text = t.netlists[cell].read_text()
        red = reduce(text, cell)
        rf = build_dir() / "stacks" / t.library / t.netlist / f"{cell}.reduced.sp"
        rf.parent.mkdir(parents=True, exist_ok=True)
        rf.write_text(f"* {cell}: NMOS fingers merged, and the chain reduced by eqn. 1, written by umber-ring "
                      f"(stacks.py) from {t.netlists[cell].name}\n" + red.text())
        grid = t.grids[cell][(OUTPUT, "A", "combinational", "cell_fall")]
        c = kit.corner(t.corner)
        for case in CASES:
            st = Stack(str(t.netlists[cell]), t.netlist, t.corner, c.process, t.hdr.vdd, c.temp, models(c.process),
                       t.library, cell, t.ports[cell], case, [float(x) for x in grid.index_1], str(rf),
                       top_finger(text, red))
            batch.append((f"{t.tag} {cell} stack {case}", simulate, (st, t.cell_header(cell))))
            keys.append((t.library, t.netlist, case, red))
    return batch, keys


# the report

def _pct(a: float, b: float) -> float:
    return 100 * (a / b - 1)


def largest(rows: list[dict], key) -> tuple[float, dict]:
    """The value of key(row) largest in size, with its row."""
    if not rows:
        raise StackError("no rows")
    best = max(rows, key=lambda r: abs(key(r)))
    return key(best), best


def chain_line(lib: str, net: str, red: Reduction) -> str:
    ch = " → ".join(f"{d.g} ({'+'.join(d.parts)}, {d.width:.4g} µm)" for d in red.chain)
    dropped = sum(number(l.split()[3]) for l in red.dropped if l[:1].lower() == "c") * 1e15
    tail = f"; {len(red.dropped)} capacitor(s) of {dropped:.3f} fF on the removed node dropped" if red.dropped else ""
    return (f"- {lib} {net}: Y → {ch} → VGND; the equivalent {red.equivalent.name} {red.equivalent.width:.4g} µm "
            f"on {red.equivalent.g}'s input{tail}.")


def report(results: list[tuple[tuple, list[dict]]], module: str = "umber_ring") -> str:
    out = ["# Stacks: nand3_2's series chain reduced to a transistor pair", "", f"Made by {run_name(module)}.", "",
           "A comparison, not a gate: no bound here fails the build.", "",
           "Modeling the operation of the transistor chain in CMOS gates, Section II, replaces the transistors of a "
           "discharging chain that work in the linear region by one of width 1/(1/W1 + ... + 1/Wn) (eqn. 1, read "
           "from the text around it, as the copy garbles the formula) and keeps the top transistor, the one at the "
           "output, which starts in saturation. Here the chain is read from each netlist: from Y through the NMOS "
           "devices to VGND, fingers on the same gate, body and pair of channel nodes merged (widths summed with "
           "their multipliers, junction areas and perimeters summed side by side), each node below Y reaching "
           "exactly one device further down and nothing else. The devices below the top one become one device "
           "of eqn. 1's width, l kept, on the input of the device next to the top one (the two cases drive B and "
           "C alike), its outer junctions those of the devices it replaces; elements on the removed node go with "
           "it. The PMOS side and everything else stay as they are.", ""]
    for (lib, net, case, red), _ in results:
        if case == "together":
            out.append(chain_line(lib, net, red))
    out += ["", "Each deck runs four copies of the cell side by side on one input source, each loaded by the A "
            "input of a full nand3_2 (B and C high): as drawn (full); with its NMOS fingers merged (fingers); "
            "reduced, the fingers merged first as the method asks (reduced); and reduced with the top device's "
            "fingers left as drawn (drawn). Two cases: "
            + "; ".join(f"{k}, {v}" for k, v in CASES.items()) + f". The input is the library's driver waveform at "
            f"each index_1 slew of nand3_2's cell_fall table; time step {TMAX * 1e12:g} ps. Delay: input at its "
            "input_threshold_pct_rise to output at output_threshold_pct_fall; transition: between the fall slew "
            "thresholds, over slew_derate_from_library, as the library writes it. Waveform error: the largest "
            "difference between a variant's output and the full cell's, as a share of VDD, from the input's "
            "start until both have fallen past the lower slew threshold. t2: where the full cell's top finger "
            "leaves saturation (|vds| down to ngspice's vdsat of that finger); the input is slow if t2 comes "
            "before the input's end (τ), fast otherwise (the rule of Section III). The netlists are the ones "
            "the build characterised: the kit's, and Magic's re-extraction, whose chain the build's netgen "
            "match ties to the kit's (the chain itself is read from the extracted netlist).", "",
            "The reference's own figures: an output-waveform error under 6% for chains of up to five "
            "transistors (Section II, Fig. 2), and in Table I delays of its analytical model of the pair within "
            "2.5% of SPICE of the full chain. Its process is not on this machine; the figures are set beside, "
            "not reproduced.", ""]
    out += summary(results) + [""] + prose(results) + [""]
    for (lib, net, case, _), rows in results:
        out += [f"## {lib} {net}, {CASES[case]}", "",
                "| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | "
                "reduced | wave reduced % | wave drawn % | wave fingers % |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            f = r["delay_full_s"]
            out.append(
                f"| {r['slew']:.4g} | {r['input_end_s'] * 1e12:.1f} | {r['t2_s'] * 1e12:.1f} | "
                f"{'slow' if r['t2_s'] < r['input_end_s'] else 'fast'} | {f * 1e12:.2f} | "
                + " | ".join(f"{_pct(r[f'delay_{v}_s'], f):+.1f}%" for v in ("reduced", "drawn", "fingers"))
                + f" | {r['transition_full_s'] * 1e12:.2f} | {_pct(r['transition_reduced_s'], r['transition_full_s']):+.1f}% | "
                + " | ".join(f"{r[f'wave_{v}_pct']:.2f}" for v in ("reduced", "drawn", "fingers")) + " |")
        out.append("")
    return "\n".join(out) + "\n"


def summary(results: list) -> list[str]:
    out = ["## Largest differences", "",
           "Per library, netlist and case, over the index slews: the delay difference from the full cell, and "
           "the waveform error, each at its slew (ns).", "",
           "| library | netlist | case | reduced delay | reduced wave | drawn delay | drawn wave | fingers delay |",
           "|---|---|---|---|---|---|---|---|"]
    for (lib, net, case, _), rows in results:
        cells = []
        for key in (lambda r: _pct(r["delay_reduced_s"], r["delay_full_s"]), lambda r: r["wave_reduced_pct"],
                    lambda r: _pct(r["delay_drawn_s"], r["delay_full_s"]), lambda r: r["wave_drawn_pct"],
                    lambda r: _pct(r["delay_fingers_s"], r["delay_full_s"])):
            v, r = largest(rows, key)
            cells.append(f"{v:+.1f}% at {r['slew']:.4g}" if len(cells) in (0, 2, 4) else f"{v:.2f}% at {r['slew']:.4g}")
        out.append(f"| {lib} | {net} | {case} | " + " | ".join(cells) + " |")
    return out


def _span(vals: list[float]) -> str:
    return f"{min(vals):+.1f}% to {max(vals):+.1f}%"


def _sense(vals: list[float]) -> str:
    size = sorted(abs(v) for v in vals)
    if max(vals) < 0:
        return f"fast by {size[0]:.1f}% to {size[-1]:.1f}% at every slew"
    if min(vals) > 0:
        return f"slow by {size[0]:.1f}% to {size[-1]:.1f}% at every slew"
    return f"{_span(vals)}, changing sign along the slews"


def divide(rows: list[dict]) -> str:
    """Where the input turns from fast to slow along the slews, by Section III's rule."""
    fast = [r["slew"] for r in rows if r["t2_s"] >= r["input_end_s"]]
    slow = [r["slew"] for r in rows if r["t2_s"] < r["input_end_s"]]
    if not slow:
        return "fast at every slew"
    if not fast:
        return "slow at every slew"
    if max(fast) < min(slow):
        return f"fast up to {max(fast):.4g} ns, slow from {min(slow):.4g} ns"
    return f"fast at {', '.join(f'{x:.4g}' for x in fast)} ns, slow at {', '.join(f'{x:.4g}' for x in slow)} ns (not one divide)"


def prose(results: list) -> list[str]:
    every = [r for _, rows in results for r in rows]
    tog = [r for (_, _, c, _), rows in results if c == "together" for r in rows]
    alone = [r for (_, _, c, _), rows in results if c == "alone" for r in rows]
    first, last = min(r["slew"] for r in every), max(r["slew"] for r in every)
    red = lambda r: _pct(r["delay_reduced_s"], r["delay_full_s"])
    drawn = lambda r: _pct(r["delay_drawn_s"], r["delay_full_s"])
    fing = lambda r: _pct(r["delay_fingers_s"], r["delay_full_s"])

    def at(rows, slew, key):
        return _span([key(r) for r in rows if r["slew"] == slew])

    def wave(rows, v):
        return f"{min(r[f'wave_{v}_pct'] for r in rows):.2f}% to {max(r[f'wave_{v}_pct'] for r in rows):.2f}%"

    out = ["## Where the reduction holds", "",
           f"Merging fingers is not neutral in this kit's model: one device of the summed width is "
           f"{_sense([fing(r) for r in every])} against the drawn fingers, as the model's threshold shift and "
           "source and drain resistance depend on each device's width. The reduction as the method states it "
           "(reduced) carries that error; with the top device's fingers left as drawn (drawn) what remains is "
           "eqn. 1's own.", "",
           f"Inputs rising together: the reduced cell is {_sense([red(r) for r in tog])}, the drawn one "
           f"{_sense([drawn(r) for r in tog])}. Waveform error: reduced {wave(tog, 'reduced')} of VDD, drawn "
           f"{wave(tog, 'drawn')}; at the fastest slew ({first:.4g} ns) the drawn cell's delay differs by "
           f"{at(tog, first, drawn)}, at the slowest ({last:.4g} ns) by {at(tog, last, drawn)}.", "",
           f"A rising alone, B and C on: the reduced cell is {_sense([red(r) for r in alone])}, the drawn one "
           f"{_sense([drawn(r) for r in alone])}; at the fastest slew the drawn cell's delay differs by "
           f"{at(alone, first, drawn)}, at the slowest by {at(alone, last, drawn)}. Waveform error: reduced "
           f"{wave(alone, 'reduced')}, drawn {wave(alone, 'drawn')}. Read from these figures, not shown by a "
           "further run: eqn. 1 holds where the devices it merges stay at small drain voltage, which a slow "
           "input gives; with a fast input the lower devices take the top device's whole current at once, and "
           "one device across their summed drop conducts less than the two in series.", "",
           "Fast and slow inputs by the rule of Section III (t2 against the input's end):", ""]
    out += [f"- {lib} {net}, {case}: {divide(rows)}." for (lib, net, case, _), rows in results]
    return out


def finish(keys: list, res: list, folder: Path, module: str = "umber_ring") -> Path | None:
    results = list(zip(keys, res))
    if not results:
        print(f"stacks: {KIND} not in this build's cells; not run")
        return None
    rep = folder / "reports" / "stacks.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(report(results, module))
    for (lib, net, case, _), rows in results:
        v, r = largest(rows, lambda r: _pct(r["delay_reduced_s"], r["delay_full_s"]))
        w, q = largest(rows, lambda r: r["wave_reduced_pct"])
        print(f"stacks {lib} {net} {case}: reduced delay {v:+.1f}% at {r['slew']:.4g}, waveform {w:.2f}% of VDD "
              f"at {q['slew']:.4g} (comparison only)")
    print(f"stacks: report {rep.relative_to(ROOT) if rep.is_relative_to(ROOT) else rep}")
    return rep


def main(argv=None) -> int:
    """The stacks again on the last build's netlists and driver, report in build/reports/stacks.md."""
    import json
    from . import driver, jobs, target
    target.checkout()
    ap = argparse.ArgumentParser(prog="umber_ring.stacks")
    ap.add_argument("--library", nargs="+", default=["hd", "hdll"])
    ap.add_argument("--netlist", nargs="+", default=["plain", "extracted"])
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        kinds = target.catalogue([KIND])
        targets = [target.prepare(l, n, "tt", kinds, extract_again=False) for l in a.library for n in a.netlist]
        for t in targets:
            driver.restore(t, json.loads(target.results_path(t).read_text()))
        batch, keys = stack_jobs(targets)
        finish(keys, jobs.run_jobs(batch, a.j, build_dir() / "run"), build_dir(), "umber_ring.stacks")
    except UmberError as e:
        print(f"umber_ring.stacks: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
