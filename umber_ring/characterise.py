"""The main job: for each library, netlist and corner, check the catalogue against the
transistors, sweep every arc, refine the grids, measure input capacitance, write the Liberty,
and check the written capacitances against the direct charge run.
"""

from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, UmberError
from . import capacitance, cells, header, jobs, kit, liberty, ngspice, nldm
from .logic import SideState


class LogicCheckError(UmberError):
    pass


@dataclass
class Target:
    library: str
    netlist: str
    corner: str
    hdr: header.Header
    kinds: dict[str, cells.CellKind]
    netlists: dict[str, Path] = field(default_factory=dict)      # cell -> file
    ports: dict[str, list[str]] = field(default_factory=dict)
    grids: dict[str, dict] = field(default_factory=dict)

    @property
    def tag(self) -> str:
        return f"{self.library}-{self.netlist}-{self.corner}"


def build_dir() -> Path:
    return ROOT / "build"


def lib_path(library: str, netlist: str, corner: str) -> Path:
    return build_dir() / "lib" / library / netlist / f"{library}__{corner}.lib"


def results_path(t: Target) -> Path:
    return build_dir() / "results" / t.library / t.netlist / f"{t.corner}.json"


def prepare(library: str, netlist: str, corner: str, kinds: dict[str, cells.CellKind]) -> Target:
    if netlist != "plain":
        raise UmberError(f"netlist '{netlist}': only the plain netlist is built so far (see signoff/pending)")
    hdr = header.read_header(library, corner)
    t = Target(library, netlist, corner, hdr, kinds)
    src = kit.read_text(kit.netlist_source(library))
    for kind in kinds:
        cell = kit.cell_name(library, kind)
        text = kit.cell_netlist(library, cell, src)
        f = build_dir() / "netlists" / library / netlist / f"{cell}.sp"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(f"* {cell}: the kit's {netlist} netlist, written by umber-ring (kit.py)\n" + text)
        t.netlists[cell] = f
        t.ports[cell] = kit.subckt_ports(text)
        t.grids[cell] = header.cell_grids(hdr.text, cell)
    return t


# ---------------------------------------------------------------- the DC truth table

def logic_misses(rows: list[tuple[dict, int]], volts: list[float], vdd: float) -> list[str]:
    """Vectors whose output lies more than 10% of the rail away from the function's value."""
    if len(rows) != len(volts):
        raise LogicCheckError(f"{len(rows)} vectors but {len(volts)} output voltages")
    bad = []
    for (env, want), v in zip(rows, volts):
        if abs(v - want * vdd) > 0.1 * vdd:
            bad.append(f"{env} -> {v:.3f} V, function gives {want}")
    return bad


def logic_job(folder: Path, t_cell: str, ck: cells.CellKind, t: Target) -> dict:
    c = kit.corner(t.corner)
    out_pin = next(iter(ck.outputs))
    f = ck.outputs[out_pin]
    nodes = {p: f"n_{p.lower()}" for p in ck.inputs}
    nodes[out_pin] = "out"
    ports = kit.connect(t.ports[t_cell], nodes)
    sources = "\n".join(f"V{p} n_{p.lower()} 0 0" for p in ck.inputs)
    rows = f.truth_table(ck.inputs)
    vec = []
    for k, (env, _) in enumerate(rows):
        vec += [f"alter V{p} = {v * c.vdd:g}" for p, v in env.items()]
        vec += ["op", "let vo = v(out)", f'echo "UR v{k} = $&vo"']
    text = ngspice.render("logic.sp", CELL=t_cell, NETLIST=t.netlist, CORNER=t.corner, PROCESS=c.process,
                          VDD=f"{c.vdd:g}", TEMP=f"{c.temp:g}", MODELS=kit.model_lib(),
                          NETLIST_FILE=t.netlists[t_cell], SOURCES=sources, PORTS=ports, VECTORS="\n".join(vec))
    deck = Path(folder) / f"{t.tag}.{t_cell}.logic.sp"
    deck.write_text(text)
    vals = ngspice.run(deck, [f"v{k}" for k in range(len(rows))])
    bad = logic_misses(rows, [vals[f"v{k}"] for k in range(len(rows))], c.vdd)
    if bad:
        raise LogicCheckError(f"{deck}: {t_cell} does not do '{f.text}': " + "; ".join(bad))
    return {"vectors": len(rows)}


# ---------------------------------------------------------------- sweeps

@dataclass
class SweepState:
    sweep: nldm.Sweep
    state: SideState
    tables: dict[str, nldm.Table]
    data: dict[tuple[float, float], dict[str, float]] = field(default_factory=dict)
    rounds: int = 0

    def needed(self) -> list[tuple[float, float]]:
        pts = set()
        for tb in self.tables.values():
            pts |= tb.lattice()
        return sorted(pts - set(self.data))


def make_sweeps(t: Target) -> list[SweepState]:
    c = kit.corner(t.corner)
    out = []
    for kind, ck in t.kinds.items():
        cell = kit.cell_name(t.library, kind)
        for o, pin, st in ck.arcs():
            tables = {}
            for tname in nldm.TABLES:
                g = t.grids[cell].get((o, pin, tname))
                if g is None:
                    raise UmberError(f"{cell}: the shipped Liberty has no {tname} grid for {pin} -> {o}")
                tables[tname] = nldm.Table(tname, [float(x) for x in g.index_1], [float(x) for x in g.index_2])
            i2 = tables["cell_rise"].index_2
            sw = nldm.Sweep(name=f"{t.tag}.{cell}.{pin}.{st.label()}", cell=cell, output=o, related=pin,
                            sense=st.sense, sides=dict(st.values), ports=t.ports[cell],
                            netlist_file=str(t.netlists[cell]), netlist=t.netlist, corner=t.corner,
                            process=c.process, vdd=c.vdd, temp=c.temp, models=str(kit.model_lib()),
                            c_max=max(i2) * t.hdr.cap_scale(), t_max_slew=max(tables["cell_rise"].index_1))
            out.append(SweepState(sw, st, tables))
    return out


def _sweep_job(folder, sw, hdr, points, round_no):
    return nldm.simulate(folder, sw, hdr, points, round_no)


def refine_all(states: list[tuple[Target, SweepState]], workers: int, seconds: dict | None = None) -> None:
    """Simulate the lattices; refine; repeat while any table inserted a row or column."""
    while True:
        todo = [(t, s, s.needed()) for t, s in states]
        todo = [x for x in todo if x[2]]
        if not todo:
            return
        batch = [(f"{s.sweep.name} round {s.rounds + 1} ({len(p)} points)", _sweep_job,
                  (s.sweep, t.hdr, p, s.rounds + 1)) for t, s, p in todo]
        res = jobs.run_jobs(batch, workers, build_dir() / "run", seconds=seconds)
        for (t, s, p), r in zip(todo, res):
            s.data.update(r)
            s.rounds += 1
        for t, s in states:
            for tname, tb in s.tables.items():
                col = {k: v[tname] for k, v in s.data.items()}
                if all(pt in col for pt in tb.lattice()):
                    tb.refine(col, s.sweep.name)


# ---------------------------------------------------------------- capacitance

def cap_setup(t: Target, kind: str) -> capacitance.CapSetup:
    ck = t.kinds[kind]
    cell = kit.cell_name(t.library, kind)
    c = kit.corner(t.corner)
    out_pin = next(iter(ck.outputs))
    idx1 = t.grids[cell][(out_pin, ck.chain_pin, "cell_rise")].index_1
    return capacitance.CapSetup(cell=cell, inputs=ck.inputs, output=out_pin, ports=t.ports[cell],
                                ties={p: ck.pin_ties(p) for p in ck.inputs}, chain_pin=ck.chain_pin,
                                chain_ties=ck.chain_ties, netlist_file=str(t.netlists[cell]), netlist=t.netlist,
                                corner=t.corner, process=c.process, vdd=c.vdd, temp=c.temp,
                                models=str(kit.model_lib()), slew=capacitance.reference_slew(idx1))


def _cap_job(folder, setup, hdr, name):
    return capacitance.characterise(folder, setup, hdr, name)


def _capcheck_job(folder, setup, hdr, name):
    return capacitance.direct(folder, setup, hdr, name)


# ---------------------------------------------------------------- results and Liberty

def save_results(t: Target, sweeps: list[SweepState], caps: dict, direct: dict) -> Path:
    p = results_path(t)
    p.parent.mkdir(parents=True, exist_ok=True)
    data = {"library": t.library, "netlist": t.netlist, "corner": t.corner,
            "sweeps": [{"cell": s.sweep.cell, "output": s.sweep.output, "related_pin": s.sweep.related,
                        "sense": s.state.sense, "side": dict(s.state.values), "rounds": s.rounds,
                        "tables": {n: {"index_1": tb.index_1, "index_2": tb.index_2,
                                       "insertions": tb.insertions,
                                       "values": tb.values({k: v[n] for k, v in s.data.items()}).tolist()}
                                   for n, tb in s.tables.items()}} for s in sweeps],
            "capacitance_f": caps, "capacitance_direct_f": direct}
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(p)
    return p


def cells_from_results(t: Target, data: dict) -> list[liberty.Cell]:
    """The writer's input from a results file: `characterise` writes the file and then the Liberty
    from it, and `liberty` rewrites the Liberty from it without simulating.
    max_transition is the greatest last index_1 and max_capacitance the least last index_2 of the
    cell's tables."""
    cap_unit = t.hdr.cap_scale()
    out = []
    for kind, ck in t.kinds.items():
        cell = kit.cell_name(t.library, kind)
        mine = [s for s in data["sweeps"] if s["cell"] == cell]
        if not mine:
            raise UmberError(f"{results_path(t)}: no sweeps of {cell}")
        i1 = max(d["index_1"][-1] for s in mine for d in s["tables"].values())
        caps = data["capacitance_f"][cell]
        inputs = [liberty.InputPin(p, caps[p]["rise"] / cap_unit, caps[p]["fall"] / cap_unit, i1) for p in ck.inputs]
        outputs = []
        for o, f in ck.outputs.items():
            groups = []
            for s in mine:
                if s["output"] != o:
                    continue
                st = SideState(s["related_pin"], tuple(sorted((k, int(v)) for k, v in s["side"].items())), s["sense"])
                tabs = {n: liberty.TableData(d["index_1"], d["index_2"], d["values"]) for n, d in s["tables"].items()}
                groups.append(liberty.TimingGroup(s["related_pin"], s["sense"], st.when(), st.sdf_cond(), tabs))
            c_max = min(g.tables[n].index_2[-1] for g in groups for n in nldm.TABLES)
            outputs.append(liberty.OutputPin(o, f.text, c_max, i1, groups))
        out.append(liberty.Cell(cell, kit.lef_area(t.library, cell), inputs, outputs))
    return out


def comment(t: Target) -> str:
    return (f"Generated by umber-ring (python -m umber_ring characterise, make lib): {t.library} cells, "
            f"{t.netlist} netlist, corner {t.hdr.operating_conditions_name}. "
            "Tables and capacitances from the project's own ngspice runs; header values and starting index "
            "grids read from the kit's shipped Liberty of the same library and corner.")


def write_liberty(t: Target, lib_cells: list[liberty.Cell]) -> Path:
    p = lib_path(t.library, t.netlist, t.corner)
    name = f"umber_{t.library}_{t.netlist}_{t.corner}"
    liberty.write(p, liberty.render(t.hdr, name, comment(t), lib_cells))
    return p


# ---------------------------------------------------------------- the capacitance gate

def read_written_caps(path: Path) -> dict[str, dict[str, dict[str, float]]]:
    """{cell: {pin: {'rise': C, 'fall': C}}} in library units, read back with liberty-parser."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text())
    out = {}
    for c in lib.get_groups("cell"):
        cname = str(c.args[0]).strip('"')
        for p in c.get_groups("pin"):
            if str(p.get("direction")).strip('"') != "input":
                continue
            r, f = p.get("rise_capacitance"), p.get("fall_capacitance")
            if r is None or f is None:
                raise UmberError(f"{path}: {cname}/{p.args[0]} lacks rise_capacitance or fall_capacitance")
            out.setdefault(cname, {})[str(p.args[0]).strip('"')] = {"rise": float(r), "fall": float(f)}
    return out


def capacitance_gate(t: Target, lib: Path, direct: dict) -> tuple[list[str], list[str]]:
    """Compare every written rise/fall capacitance with the direct charge run.
    Returns (report lines, misses)."""
    written = read_written_caps(lib)
    unit_ff = t.hdr.cap_scale() / 1e-15
    lines, misses = [], []
    for cell, pins in direct.items():
        for pin, edges in pins.items():
            for edge, c_direct in edges.items():
                if cell not in written or pin not in written[cell]:
                    misses.append(f"{t.tag} {cell}/{pin}: not in the written Liberty")
                    continue
                w = written[cell][pin][edge] * unit_ff
                d = c_direct / 1e-15
                ok = capacitance.within(w, d)
                lines.append(f"| {cell} | {pin} | {edge}_capacitance | {w:.4f} | {d:.4f} | {w - d:+.4f} | {'pass' if ok else 'MISS'} |")
                if not ok:
                    misses.append(f"{t.tag} {cell}/{pin} {edge}_capacitance: written {w:.4f} fF, direct run {d:.4f} fF")
    return lines, misses


def swap_case(t: Target, direct: dict) -> list[str]:
    """The swapped-edge case: the gate catches a rise/fall swap only where the two differ by more
    than the gate's bound; a pin where they don't is listed."""
    out = []
    for cell, pins in direct.items():
        for pin, e in pins.items():
            r, f = e["rise"] / 1e-15, e["fall"] / 1e-15
            if capacitance.within(r, f) and capacitance.within(f, r):
                out.append(f"{t.tag} {cell}/{pin}: rise {r:.4f} fF and fall {f:.4f} fF lie within the gate's "
                           "bound of each other, so a swapped edge would not be caught")
    return out


def run(libraries: list[str], netlists: list[str], corners: list[str], workers: int,
        kinds: list[str] | None = None) -> int:
    start = time.time()
    catalogue = cells.load()
    if kinds:
        unknown = set(kinds) - set(catalogue)
        if unknown:
            raise UmberError(f"cells not in cells.toml: {sorted(unknown)}")
        catalogue = {k: catalogue[k] for k in kinds}
    for k, ck in catalogue.items():
        if not cells.tie_inverts(ck):
            raise UmberError(f"cells.toml: the chain tie of {k} does not invert")
    targets = [prepare(l, n, c, catalogue) for l in libraries for n in netlists for c in corners]
    # 1. the catalogue against the transistors
    ljobs = [(f"{t.tag} {kit.cell_name(t.library, k)} logic", logic_job, (kit.cell_name(t.library, k), ck, t))
             for t in targets for k, ck in t.kinds.items()]
    seconds: dict[str, float] = {}
    jobs.run_jobs(ljobs, workers, build_dir() / "run", seconds=seconds)
    # 2. capacitance (characteriser and direct run) and the sweeps
    cjobs, ckeys = [], []
    for t in targets:
        for k in t.kinds:
            s = cap_setup(t, k)
            cjobs.append((f"{t.tag} {s.cell} capacitance", _cap_job, (s, t.hdr, f"{t.tag}.{s.cell}")))
            cjobs.append((f"{t.tag} {s.cell} direct charge run", _capcheck_job, (s, t.hdr, f"{t.tag}.{s.cell}")))
            ckeys.append((t.tag, s.cell))
    cres = jobs.run_jobs(cjobs, workers, build_dir() / "run", seconds=seconds)
    caps = {tag: {} for tag in {t.tag for t in targets}}
    direct = {tag: {} for tag in caps}
    for n, (tag, cell) in enumerate(ckeys):
        caps[tag][cell] = cres[2 * n]
        direct[tag][cell] = cres[2 * n + 1]
    states = [(t, s) for t in targets for s in make_sweeps(t)]
    refine_all(states, workers, seconds)
    # 3. results, Liberty, the capacitance gate
    misses, swaps, report = [], [], []
    for t in targets:
        mine = [s for tt, s in states if tt is t]
        saved = save_results(t, mine, caps[t.tag], direct[t.tag])
        lib = write_liberty(t, cells_from_results(t, json.loads(saved.read_text())))
        print(f"wrote {lib.relative_to(ROOT)}")
        lines, m = capacitance_gate(t, lib, direct[t.tag])
        report += [f"\n## {t.tag}\n", "| cell | pin | figure | written fF | direct run fF | difference fF | gate |",
                   "|---|---|---|---|---|---|---|"] + lines
        misses += m
        swaps += swap_case(t, direct[t.tag])
        for s in mine:
            ins = {n: tb.insertions for n, tb in s.tables.items()}
            print(f"  {s.sweep.name}: {s.rounds} deck(s), insertions (index_1, index_2) {ins}")
            for n, tb in s.tables.items():
                near = tb.near_misses({k: v[n] for k, v in s.data.items()})
                if near:
                    sl, ld, e, v = max(near, key=lambda x: abs(x[2]) / nldm.half_bound(x[3]))
                    print(f"    {n}: {len(near)} centre(s) between half the bound and the bound; largest "
                          f"{e * 1000:+.2f} ps on {v * 1000:.2f} ps at {sl:.7g} ns, {ld:.7g} pF")
    rep = build_dir() / "reports" / "capacitance.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("# Input capacitance against the direct charge run\n\n"
                   f"Gate: {capacitance.CHECK_PCT}% or {capacitance.CHECK_FF} fF, the larger.\n" + "\n".join(report)
                   + "\n\n## Swapped-edge case\n\n" + ("\n".join(f"- {s}" for s in swaps) or "- every pin's rise and fall differ past the bound") + "\n")
    print(f"capacitance gate: {len(misses)} miss(es); report {rep.relative_to(ROOT)}")
    for m in misses:
        print(f"  MISS {m}")
    for s in swaps:
        print(f"  listed: {s}")
    for t in targets:
        cpu = sum(v for k, v in seconds.items() if k.startswith(t.tag + " ") or k.startswith(t.tag + "."))
        print(f"build time of {t.tag}: {cpu:.0f} s of one worker (the sum of its jobs)")
    print(f"characterise: {time.time() - start:.0f} s on {workers} worker(s)")
    return 1 if misses else 0
