from __future__ import annotations

from pathlib import Path

from . import UmberError
from . import charge, kit
from .charge import CapSetup, Probe
from .target import Target, build_dir, models, run_name

CHECK_PCT = 3.0
CHECK_FF = 0.05
STACKS = ("nand3_2", "o22ai_1")   # inputs inside a series stack


def within(written_ff: float, check_ff: float) -> bool:
    """3% of the check or 0.05 fF, the larger."""
    return abs(written_ff - check_ff) <= max(CHECK_PCT / 100 * abs(check_ff), CHECK_FF)


def floating_name(output: str, state: dict[str, int]) -> str:
    return output + "@" + ",".join(f"{p}={v}" for p, v in sorted(state.items()))


def written_floating(caps: dict[str, dict[str, float]], output: str) -> tuple[str, float] | None:
    """(probe, C) of a three-state output's written capacitance: the state whose mean of rise and
    fall is the larger. None for an output with no floating probes."""
    states = {n: (c["rise"] + c["fall"]) / 2 for n, c in caps.items() if n.startswith(output + "@")}
    if not states:
        return None
    best = max(sorted(states), key=lambda n: states[n])
    return best, states[best]


def miller(caps: dict[str, dict[str, float]], pin: str) -> dict[str, dict[str, float]]:
    """{'side' or 'clamp': {'rise': C, 'fall': C}}: the switching charge less the held charge, over
    the swing, for each held probe the pin has."""
    out = {}
    for kind in ("side", "clamp"):
        held = caps.get(f"{pin}:{kind}")
        if held is not None:
            out[kind] = {e: caps[pin][e] - held[e] for e in ("rise", "fall")}
    return out


# probes of a cell

def input_probes(ck, pin: str, vdd: float) -> list[Probe]:
    out_pin = next(iter(ck.outputs))
    ties = ck.pin_ties(pin)
    probes = [Probe(pin, pin, tuple(sorted(ties.items())))]
    if pin in ck.held:
        levels = ck.held_levels(pin)
        level = next(v for v in levels if v is not None) * vdd
        # a held state that leaves the output floating at one level of the pin (einvp_2 TE)
        # starts it at its driven level and limits how far it may move; a driven output's
        # feedthrough bumps are the cell's own and are not limited
        floats = None in levels
        probes.append(Probe(f"{pin}:side", pin, tuple(sorted(ck.held_state(pin).items())), "side",
                            start=level if floats else None, watch=level if floats else None))
    # the clamp holds the output's level before each edge, or, where it floats before the edge,
    # the level the edge drives it to
    before = [ck.level(out_pin, ties | {pin: v}) for v in (0, 1)]
    clamp = tuple((before[k] if before[k] is not None else before[1 - k]) * vdd for k in (0, 1))
    probes.append(Probe(f"{pin}:clamp", pin, tuple(sorted(ties.items())), "clamp", clamp=clamp))
    return probes


def floating_probes(ck) -> list[Probe]:
    """Each three-state output with its driver off, in every state of its data inputs."""
    probes = []
    for o, ts in ck.three_state.items():
        data = sorted(ck.outputs[o].inputs)
        off = {p: next(v for v in (0, 1) if ts(**{p: v})) for p in ts.inputs}
        for bits in range(2 ** len(data)):
            state = {p: (bits >> (len(data) - 1 - k)) & 1 for k, p in enumerate(data)}
            probes.append(Probe(floating_name(o, state), o, tuple(sorted((state | off).items())), "floating"))
    return probes


def cap_setup(t: Target, kind: str, slews: dict[str, float] | None = None) -> CapSetup:
    """Every probe of a cell. slews: each input edge's slew in library units (the chain's
    characteristic slews); without them, the index_1 value nearest 50 ps."""
    ck = t.kinds[kind]
    cell = kit.cell_name(t.library, kind)
    c = kit.corner(t.corner)
    out_pin = next(iter(ck.outputs))
    probes = [pr for p in ck.inputs for pr in input_probes(ck, p, c.vdd)] + floating_probes(ck)
    idx1 = t.grids[cell][(out_pin, ck.chain_pin, "combinational", "cell_rise")].index_1
    return CapSetup(cell=cell, inputs=ck.inputs, output=out_pin, ports=t.ports[cell], chain_pin=ck.chain_pin,
                    chain_ties=ck.chain_ties, netlist_file=str(t.netlists[cell]), netlist=t.netlist,
                    corner=t.corner, process=c.process, vdd=c.vdd, temp=c.temp, models=models(c.process),
                    probes=probes, slew=slews["rise"] if slews else charge.reference_slew(idx1),
                    slew_fall=slews["fall"] if slews else None)


# jobs

def jobs(targets: list[Target], slews: dict) -> tuple[list, list]:
    """The characteriser's charge run and the direct charge run of every cell: (jobs, keys)."""
    batch, keys = [], []
    for t in targets:
        for kind, cell, _ in t.each_cell():
            s = cap_setup(t, kind, slews[t.tag][cell])
            own = t.pin_headers(s.cell)
            batch.append((f"{t.tag} {s.cell} capacitance", charge.characterise, (s, t.hdr, f"{t.tag}.{s.cell}", own)))
            batch.append((f"{t.tag} {s.cell} direct charge run", charge.direct, (s, t.hdr, f"{t.tag}.{s.cell}", own)))
            keys.append((t.tag, s.cell))
    return batch, keys


def collect(targets: list[Target], keys: list, results: list) -> tuple[dict, dict]:
    """({tag: {cell: charges}}, the same of the direct runs) from the results of jobs()."""
    caps = {t.tag: {} for t in targets}
    direct = {t.tag: {} for t in targets}
    for n, (tag, cell) in enumerate(keys):
        caps[tag][cell] = results[2 * n]
        direct[tag][cell] = results[2 * n + 1]
    return caps, direct


def c_pins_of(t: Target, caps: dict) -> dict[tuple[str, str], float]:
    """{(cell, output): F} of every three-state output: the written (larger) state."""
    return {(cell, o): written_floating(caps[cell], o)[1] for _, cell, ck in t.each_cell() for o in ck.three_state}


# the gate

def read_written_caps(path: Path) -> dict[str, dict[str, dict[str, float]]]:
    """{cell: {pin: {'rise': C, 'fall': C}}} of every input, and {cell: {pin: {'capacitance': C}}}
    of every three-state output, in library units, read back with liberty-parser."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text())
    out = {}
    for c in lib.get_groups("cell"):
        cname = str(c.args[0]).strip('"')
        for p in c.get_groups("pin"):
            pname = str(p.args[0]).strip('"')
            direction = str(p.get("direction")).strip('"')
            if direction == "output" and p.get("three_state") is not None:
                v = p.get("capacitance")
                if v is None:
                    raise UmberError(f"{path}: {cname}/{pname} is three-state and lacks capacitance")
                out.setdefault(cname, {})[pname] = {"capacitance": float(v)}
                continue
            if direction != "input":
                continue
            r, f = p.get("rise_capacitance"), p.get("fall_capacitance")
            if r is None or f is None:
                raise UmberError(f"{path}: {cname}/{pname} lacks rise_capacitance or fall_capacitance")
            out.setdefault(cname, {})[pname] = {"rise": float(r), "fall": float(f)}
    return out


def capacitance_gate(t: Target, lib: Path, direct: dict, caps: dict | None = None) -> tuple[list[str], list[str]]:
    """Every capacitance against the direct charge run: an input's written rise and fall, a
    three-state output's written value against the larger state of its direct runs, and, given the
    characteriser's charges, each held and floating probe's rise and fall. (report lines, misses)"""
    written = read_written_caps(lib)
    unit_ff = t.hdr.cap_scale() / 1e-15
    lines, misses = [], []

    def judge(cell, pin, figure, w, d):
        ok = within(w, d)
        lines.append(f"| {cell} | {pin} | {figure} | {w:.4f} | {d:.4f} | {w - d:+.4f} | {'pass' if ok else 'MISS'} |")
        if not ok:
            misses.append(f"{t.tag} {cell}/{pin} {figure}: characterised {w:.4f} fF, direct run {d:.4f} fF")

    for cell, probes in direct.items():
        outputs = {n.split("@")[0] for n in probes if "@" in n}
        for pin, edges in probes.items():
            if "@" in pin or ":" in pin:
                if caps is None:
                    continue
                got = caps.get(cell, {}).get(pin)
                for edge, c_direct in edges.items():
                    if got is None:
                        misses.append(f"{t.tag} {cell}/{pin}: no characterised charge")
                        break
                    judge(cell, pin, f"{edge} charge over swing", got[edge] / 1e-15, c_direct / 1e-15)
                continue
            for edge, c_direct in edges.items():
                if cell not in written or pin not in written[cell]:
                    misses.append(f"{t.tag} {cell}/{pin}: not in the written Liberty")
                    continue
                judge(cell, pin, f"{edge}_capacitance", written[cell][pin][edge] * unit_ff, c_direct / 1e-15)
        for o in sorted(outputs):
            if cell not in written or o not in written[cell]:
                misses.append(f"{t.tag} {cell}/{o}: no capacitance in the written Liberty")
                continue
            state, c_direct = written_floating(probes, o)
            judge(cell, o, f"capacitance ({state.split('@')[1]}, the larger state)",
                  written[cell][o]["capacitance"] * unit_ff, c_direct / 1e-15)
    return lines, misses


def swap_case(t: Target, direct: dict) -> list[str]:
    """Pins where a planted fault could not be caught by the gate: rise and fall within the
    gate's bound of each other (a swapped edge), or a held charge within the bound of the
    switching charge on both edges (the held charge written as the pin's)."""
    out = []
    for cell, pins in direct.items():
        for pin, e in pins.items():
            if "@" in pin or ":" in pin:
                continue
            r, f = e["rise"] / 1e-15, e["fall"] / 1e-15
            if within(r, f) and within(f, r):
                out.append(f"{t.tag} {cell}/{pin}: rise {r:.4f} fF and fall {f:.4f} fF lie within the gate's "
                           "bound of each other, so a swapped edge would not be caught")
            for kind in ("side", "clamp"):
                h = pins.get(f"{pin}:{kind}")
                if h and all(within(h[x] / 1e-15, e[x] / 1e-15) for x in ("rise", "fall")):
                    out.append(f"{t.tag} {cell}/{pin}: the {kind}-held charge ({h['rise'] / 1e-15:.4f}, "
                               f"{h['fall'] / 1e-15:.4f} fF) lies within the gate's bound of the switching charge "
                               f"({r:.4f}, {f:.4f} fF), so writing it as the pin's would not be caught")
    return out


# the report

def miller_rows(mine: list[Target], caps: dict) -> tuple[list[str], list[str]]:
    """A row per pin and edge with each library's charges and Miller parts, and the stack inputs
    whose two Miller parts differ past the gate's bound."""
    rows, notes = [], []
    kinds = {k: ck for t in mine for k, ck in t.kinds.items()}
    for kind, ck in kinds.items():
        for pin in ck.inputs:
            for edge in ("rise", "fall"):
                row = f"| {kind} | {pin} | {edge} |"
                for t in mine:
                    if kind not in t.kinds:
                        row += " —" + " | —" * 4 + " |"
                        continue
                    c = caps[t.tag][kit.cell_name(t.library, kind)]
                    m = miller(c, pin)
                    held = [c.get(f"{pin}:{k}", {}).get(edge) for k in ("side", "clamp")]
                    parts = [m.get(k, {}).get(edge) for k in ("side", "clamp")]
                    row += " " + " | ".join("—" if x is None else f"{x / 1e-15:.3f}" for x in [c[pin][edge]] + held + parts) + " |"
                    if kind in STACKS and None not in parts and not within(parts[0] / 1e-15, parts[1] / 1e-15):
                        notes.append(f"{t.library} {kind} {pin} {edge}: side-held Miller part {parts[0] / 1e-15:.3f} fF, "
                                     f"clamp-held {parts[1] / 1e-15:.3f} fF")
                rows.append(row)
    return rows, notes


def miller_report(targets: list[Target], caps: dict) -> list[str]:
    """Per netlist, each pin and edge with hd beside hdll: the switching, side-held and
    clamp-held charges over the swing and the two Miller parts, in fF."""
    out = []
    for netlist in dict.fromkeys(t.label for t in targets):
        mine = [t for t in targets if t.label == netlist]
        libs = [t.library for t in mine]
        out += [f"\n## Miller parts, {netlist} netlists\n",
                "Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.\n",
                "| cell | pin | edge | " + " | ".join(f"{l} switching | {l} side-held | {l} clamp-held | {l} Miller (side) | {l} Miller (clamp)"
                                                   for l in libs) + " |",
                "|---|---|---|" + "---|" * 5 * len(libs)]
        rows, notes = miller_rows(mine, caps)
        out += rows
        if notes:
            out += ["", "Inside the series stacks of nand3_2 and o22ai_1 the two Miller parts differ: holding the output "
                    "with a side input also changes the channel charge of the device that input turns off, which the "
                    "clamp leaves as it is. Seen (difference past the gate's bound):", ""] + [f"- {n}" for n in notes]
    return out


def write_report(targets: list[Target], caps: dict, gate: dict[str, list[str]], swaps: list[str]) -> Path:
    """build/reports/capacitance.md. gate: {tag: the gate's report lines}."""
    lines = []
    for t in targets:
        lines += [f"\n## {t.tag}\n", "| cell | pin | figure | written fF | direct run fF | difference fF | gate |",
                  "|---|---|---|---|---|---|---|"] + gate[t.tag]
    diffs = [abs(float(l.split("|")[6])) for l in lines if l.startswith("| sky130")]
    rep = build_dir() / "reports" / "capacitance.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("# Pin capacitance: switching, side-held and clamp-held charges\n\n"
                   f"Made by {run_name()}. Each edge runs at the chain's characteristic slew of that edge, with a "
                   "fan-out-of-one load.\n"
                   + "\n".join(miller_report(targets, caps))
                   + "\n\n## Against the direct charge runs\n\n"
                   f"Gate: {CHECK_PCT}% or {CHECK_FF} fF, the larger. "
                   f"{len(diffs)} figures; the largest difference is {max(diffs):.4f} fF.\n" + "\n".join(lines)
                   + "\n\n## Planted faults that the gate cannot catch\n\n"
                   + ("\n".join(f"- {s}" for s in swaps) or "- none") + "\n")
    return rep
