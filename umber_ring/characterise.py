from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, UmberError
from . import capacitance, cells, chains, header, jobs, kit, liberty, ngspice, nldm, tristate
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


def exclusions(path: Path | None = None) -> dict[str, dict[str, str]]:
    """{configuration: {cell kind: measured error}} of signoff/exclude.toml."""
    import tomllib
    path = path or ROOT / "signoff" / "exclude.toml"
    if not path.is_file():
        return {}
    try:
        rows = tomllib.loads(path.read_text()).get("exclude", [])
        return _by_config(rows)
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise UmberError(f"{path}: {e}") from None


def _by_config(rows: list[dict]) -> dict[str, dict[str, str]]:
    out: dict[str, dict[str, str]] = {}
    for r in rows:
        if not r["measured"].strip():
            raise KeyError("measured")
        out.setdefault(r["configuration"], {})[r["cell"]] = r["measured"]
    return out


def run_name() -> str:
    """The command and commit of this build, for its reports."""
    import subprocess
    import sys
    command = "python -m umber_ring " + " ".join(sys.argv[1:])
    try:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"`{command}`, outside a git checkout"
    return f"`{command}` at commit {sha}" + (" with uncommitted changes" if dirty else "")


def build_dir() -> Path:
    return ROOT / "build"


def lib_path(library: str, netlist: str, corner: str) -> Path:
    return build_dir() / "lib" / library / netlist / f"{library}__{corner}.lib"


def models(process: str) -> str:
    return str(kit.model_section(process, build_dir() / "models"))


def results_path(t: Target) -> Path:
    return build_dir() / "results" / t.library / t.netlist / f"{t.corner}.json"


NETLISTS = ("plain", "extracted")


def prepare(library: str, netlist: str, corner: str, kinds: dict[str, cells.CellKind],
            extract_again: bool = True) -> Target:
    """The target's header, grids and netlists: the kit's own (plain), or Magic's re-extraction
    of the kit's layout, checked by netgen against the kit's netlist (extracted). Without
    extract_again the extracted netlists of the last build are read as they are."""
    if netlist not in NETLISTS:
        raise UmberError(f"netlist '{netlist}' not known (known: {', '.join(NETLISTS)})")
    hdr = header.read_header(library, corner)
    t = Target(library, netlist, corner, hdr, kinds)
    names = [kit.cell_name(library, kind) for kind in kinds]
    if netlist == "extracted":
        from . import extract
        if extract_again:
            done = {}
            for mode in ("c", "rc"):
                mine = [kit.cell_name(library, k) for k, ck in kinds.items() if ck.extraction == mode]
                if mine:
                    done |= {e.cell: e.netlist for e in extract.extract(library, mine, build_dir(), mode=mode)}
        else:
            done = {cell: extract.netlist_path(library, cell, build_dir()) for cell in names}
            missing = [str(f) for f in done.values() if not f.is_file()]
            if missing:
                raise UmberError(f"extracted netlists not found: {missing}; run characterise first")
    else:
        src = kit.read_text(kit.netlist_source(library))
    for cell in names:
        if netlist == "extracted":
            f = done[cell]
            text = f.read_text()
        else:
            text = kit.cell_netlist(library, cell, src)
            f = build_dir() / "netlists" / library / netlist / f"{cell}.sp"
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(f"* {cell}: the kit's {netlist} netlist, written by umber-ring (kit.py)\n" + text)
        t.netlists[cell] = f
        t.ports[cell] = kit.subckt_ports(text)
        t.grids[cell] = header.cell_grids(hdr.text, cell)
    return t


# the DC truth table

PULL_OHMS = 10e6   # weak pull on a three-state output: a driver holds against it, a floating output follows it


def logic_misses(rows: list[tuple[dict, int]], volts: list[float], vdd: float) -> list[str]:
    """Vectors whose output lies more than 10% of the rail away from the function's value."""
    if len(rows) != len(volts):
        raise LogicCheckError(f"{len(rows)} vectors but {len(volts)} output voltages")
    bad = []
    for (env, want), v in zip(rows, volts):
        if abs(v - want * vdd) > 0.1 * vdd:
            bad.append(f"{env} -> {v:.3f} V, function gives {want}")
    return bad


def logic_rows(ck: cells.CellKind, out_pin: str) -> list[tuple[dict, int, int | None]]:
    """(inputs, expected level, weak pull's level or None). A vector that disables a three-state
    output is two rows, the output following a pull to each rail; a driven one has the pull at
    the rail it must hold against."""
    f = ck.outputs[out_pin]
    tristate_out = out_pin in ck.three_state
    rows = []
    for env, want in f.truth_table(ck.inputs):
        if not tristate_out:
            rows.append((env, want, None))
        elif ck.enabled(out_pin, env):
            rows.append((env, want, 1 - want))
        else:
            rows += [(dict(env, pull=0), 0, 0), (dict(env, pull=1), 1, 1)]
    return rows


def logic_job(folder: Path, t_cell: str, ck: cells.CellKind, t: Target) -> dict:
    c = kit.corner(t.corner)
    out_pin = next(iter(ck.outputs))
    f = ck.outputs[out_pin]
    nodes = {p: f"n_{p.lower()}" for p in ck.inputs}
    nodes[out_pin] = "out"
    ports = kit.connect(t.ports[t_cell], nodes)
    rows = logic_rows(ck, out_pin)
    sources = [f"V{p} n_{p.lower()} 0 0" for p in ck.inputs]
    if rows[0][2] is not None:
        sources += ["VPULL pull 0 0", f"RPULL out pull {PULL_OHMS:g}"]
    vec = []
    for k, (env, _, pull) in enumerate(rows):
        vec += [f"alter V{p} = {env[p] * c.vdd:g}" for p in ck.inputs]
        if pull is not None:
            vec.append(f"alter VPULL = {pull * c.vdd:g}")
        vec += ["op", "let vo = v(out)", f'echo "UR v{k} = $&vo"']
    text = ngspice.render("logic.sp", CELL=t_cell, NETLIST=t.netlist, CORNER=t.corner, PROCESS=c.process,
                          VDD=f"{c.vdd:g}", TEMP=f"{c.temp:g}", MODELS=models(c.process),
                          NETLIST_FILE=t.netlists[t_cell], SOURCES="\n".join(sources), PORTS=ports,
                          VECTORS="\n".join(vec))
    deck = Path(folder) / f"{t.tag}.{t_cell}.logic.sp"
    deck.write_text(text)
    vals = ngspice.run(deck, [f"v{k}" for k in range(len(rows))])
    bad = logic_misses([(env, want) for env, want, _ in rows], [vals[f"v{k}"] for k in range(len(rows))], c.vdd)
    if bad:
        three = f", three_state '{ck.three_state[out_pin].text}'" if out_pin in ck.three_state else ""
        raise LogicCheckError(f"{deck}: {t_cell} does not do '{f.text}'{three}: " + "; ".join(bad))
    return {"vectors": len(rows)}


# sweeps

@dataclass
class SweepState:
    sweep: nldm.Sweep
    state: SideState | cells.TristateArc
    tables: dict[str, nldm.Table]
    data: dict[tuple[float, float], dict[str, float]] = field(default_factory=dict)
    rounds: int = 0

    def needed(self) -> list[tuple[float, float]]:
        pts = set()
        for n, tb in self.tables.items():
            pts |= tb.required({k: v[n] for k, v in self.data.items()})
        return self.fill_known(pts - set(self.data))

    def fill_known(self, missing: set[tuple[float, float]]) -> list[tuple[float, float]]:
        """The points still to simulate. A disable sweep's held output makes the load
        irrelevant, so a slew simulated once fills every load of it."""
        if self.sweep.timing_type == "three_state_disable":
            known = {s: v for (s, _), v in self.data.items()}
            for p in [p for p in missing if p[0] in known]:
                self.data[p] = dict(known[p[0]])
            missing = {p for p in missing if p not in self.data}
        return sorted(missing)


LOAD_OFFSET = 0.5e-15   # F, the kit's own offset of a three-state output's first index_2 above C_Z


def adjust_loads(index_2: list[float], c_pin: float) -> tuple[list[float], list[tuple[float, float]]]:
    """index_2 (library units) with every value not above the output's own capacitance c_pin
    (library units) moved to c_pin + LOAD_OFFSET; the moves as (old, new). Values that move to the
    same place become one column, and the grid is kept in order."""
    if not c_pin:
        return list(index_2), []
    target = float(f"{c_pin + LOAD_OFFSET / 1e-12:.7g}")
    moved = [(x, target) for x in index_2 if x <= c_pin]
    out = sorted({x for x in index_2 if x > c_pin} | ({target} if moved else set()))
    return out, moved


def make_sweeps(t: Target, c_pins: dict[tuple[str, str], float] | None = None,
                timing_types: tuple[str, ...] | None = None) -> list[SweepState]:
    """Every sweep of the target, or those of the timing types given. c_pins: {(cell, output): F}
    of three-state outputs; a disable sweep, whose load does not matter, may go without."""
    c_pins = c_pins or {}
    c = kit.corner(t.corner)
    out = []
    for kind, ck in t.kinds.items():
        cell = kit.cell_name(t.library, kind)
        common = dict(cell=cell, ports=t.ports[cell], netlist_file=str(t.netlists[cell]), netlist=t.netlist,
                      corner=t.corner, process=c.process, vdd=c.vdd, temp=c.temp, models=models(c.process))
        arcs = [(o, pin, "combinational", st, nldm.TABLES) for o, pin, st in ck.arcs()]
        arcs += [(a.output, a.pin, a.timing_type, a, a.tables()) for a in ck.tristate_arcs()]
        for o, pin, ttype, st, names in arcs:
            if timing_types is not None and ttype not in timing_types:
                continue
            c_pin = c_pins.get((cell, o), 0.0)
            if o in ck.three_state and not c_pin and ttype != "three_state_disable":
                raise UmberError(f"{cell}/{o}: three-state output without its measured capacitance")
            tables = {}
            for tname in names:
                g = t.grids[cell].get((o, pin, ttype, tname))
                if g is None:
                    raise UmberError(f"{cell}: the shipped Liberty has no {ttype} {tname} grid for {pin} -> {o}")
                i2, _ = adjust_loads([float(x) for x in g.index_2], c_pin / t.hdr.cap_scale())
                tables[tname] = nldm.Table(tname, [float(x) for x in g.index_1], i2)
            first = next(iter(tables.values()))
            size = dict(c_max=max(first.index_2) * t.hdr.cap_scale(), t_max_slew=max(first.index_1), c_pin=c_pin)
            if ttype == "combinational":
                sw = nldm.Sweep(name=f"{t.tag}.{cell}.{pin}.{st.label()}", output=o, related=pin, sense=st.sense,
                                sides=dict(st.values), **common, **size)
            else:
                level = tristate.hold_level(c.vdd, st.out_high)
                sw = nldm.Sweep(name=f"{t.tag}.{cell}.{pin}.{st.label()}", output=o, related=pin,
                                sense="positive_unate" if st.pin_rising else "negative_unate", sides=dict(st.state),
                                timing_type=ttype, edges=((st.pin_rising, st.out_high),),
                                start=(0.0 if st.out_high else c.vdd) if ttype == "three_state_enable" else None,
                                hold=level if ttype == "three_state_disable" else None, **common, **size)
            out.append(SweepState(sw, st, tables))
    return out


def _sweep_job(folder, sw, hdr, points, round_no):
    return nldm.simulate(folder, sw, hdr, points, round_no)


def refine_all(states: list[tuple[Target, SweepState]], workers: int, seconds: dict | None = None) -> None:
    """Simulate what the tables need; refine; repeat while any table inserted a row or column."""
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
            s.needed()
            for tname, tb in s.tables.items():
                col = {k: v[tname] for k, v in s.data.items()}
                if tb.required(col) <= set(col):
                    tb.refine(col, s.sweep.name)


# capacitance

def cap_setup(t: Target, kind: str, slews: dict[str, float] | None = None) -> capacitance.CapSetup:
    """Every probe of a cell: each input's switching charge, its side-held charge where the
    catalogue names a held state, its clamp-held charge, and each three-state output with its
    driver off in every data state. slews: each input edge's slew (library units), the chain's
    characteristic slews; without them the index_1 value nearest 50 ps."""
    ck = t.kinds[kind]
    cell = kit.cell_name(t.library, kind)
    c = kit.corner(t.corner)
    out_pin = next(iter(ck.outputs))
    idx1 = t.grids[cell][(out_pin, ck.chain_pin, "combinational", "cell_rise")].index_1
    Probe = capacitance.Probe
    probes = []
    for p in ck.inputs:
        ties = ck.pin_ties(p)
        probes.append(Probe(p, p, tuple(sorted(ties.items()))))
        if p in ck.held:
            levels = ck.held_levels(p)
            level = next(v for v in levels if v is not None) * c.vdd
            # a held state that leaves the output floating at one level of the pin (einvp_2 TE)
            # starts it at its driven level and limits how far it may move; a driven output's
            # feedthrough bumps are the cell's own and are not limited
            floats = None in levels
            probes.append(Probe(f"{p}:side", p, tuple(sorted(ck.held_state(p).items())), "side",
                                start=level if floats else None, watch=level if floats else None))
        # the clamp holds the level the output has before each edge, or, where it floats before
        # the edge, the level the edge drives it to
        before = [ck.level(out_pin, ties | {p: v}) for v in (0, 1)]
        clamp = tuple((before[k] if before[k] is not None else before[1 - k]) * c.vdd for k in (0, 1))
        probes.append(Probe(f"{p}:clamp", p, tuple(sorted(ties.items())), "clamp", clamp=clamp))
    for o, ts in ck.three_state.items():
        data = sorted(ck.outputs[o].inputs)
        off = {p: next(v for v in (0, 1) if ts(**{p: v})) for p in ts.inputs}
        for bits in range(2 ** len(data)):
            state = {p: (bits >> (len(data) - 1 - k)) & 1 for k, p in enumerate(data)}
            probes.append(Probe(capacitance.floating_name(o, state), o, tuple(sorted((state | off).items())), "floating"))
    return capacitance.CapSetup(cell=cell, inputs=ck.inputs, output=out_pin, ports=t.ports[cell],
                                chain_pin=ck.chain_pin, chain_ties=ck.chain_ties, netlist_file=str(t.netlists[cell]),
                                netlist=t.netlist, corner=t.corner, process=c.process, vdd=c.vdd, temp=c.temp,
                                models=models(c.process), probes=probes,
                                slew=slews["rise"] if slews else capacitance.reference_slew(idx1),
                                slew_fall=slews["fall"] if slews else None)


def _cap_job(folder, setup, hdr, name):
    return capacitance.characterise(folder, setup, hdr, name)


def _capcheck_job(folder, setup, hdr, name):
    return capacitance.direct(folder, setup, hdr, name)


def c_pins_of(t: Target, caps: dict) -> dict[tuple[str, str], float]:
    """{(cell, output): F} of every three-state output: the written (larger) state."""
    out = {}
    for kind, ck in t.kinds.items():
        cell = kit.cell_name(t.library, kind)
        for o in ck.three_state:
            out[(cell, o)] = capacitance.written_floating(caps[cell], o)[1]
    return out


# operating points

def chain_slews(t: Target, res: dict) -> dict[str, dict[str, float]]:
    """{cell: {'rise': slew, 'fall': slew}} in library units: each cell's characteristic slews,
    from its fan-out-of-one chain, rounded as an index value is."""
    out = {}
    for kind in t.kinds:
        r = res[("chain", t.tag, kind, 1)]
        out[kit.cell_name(t.library, kind)] = {e: float(f"{v / t.hdr.time_scale():.7g}") for e, v in r["slew_s"].items()}
    return out


def operating_points(t: Target, slews: dict, caps: dict, c_pins: dict) -> dict[str, tuple[list[float], list[float]]]:
    """{cell: (index_1 values, index_2 values)} in library units: the characteristic slews of
    both edges, and the fan-out-of-one load of each edge as OpenSTA sums it (the chain pin's
    rise_capacitance or fall_capacitance, and a three-state output's own capacitance)."""
    out = {}
    for kind, ck in t.kinds.items():
        cell = kit.cell_name(t.library, kind)
        own = sum(v for (c, _), v in c_pins.items() if c == cell)
        loads = [float(f"{(caps[cell][ck.chain_pin][e] + own) / t.hdr.cap_scale():.7g}") for e in ("rise", "fall")]
        out[cell] = (sorted(set(slews[cell].values())), sorted(set(loads)))
    return out


MERGE_REL = 1e-8   # an operating point this close to an index value is that value; index values carry 7 digits


def merge_index(index: list[float], new: list[float]) -> list[float]:
    """index with the values of new that lie past MERGE_REL of every value it has."""
    extra = {x for x in new if all(abs(x - y) > MERGE_REL * abs(y) for y in index)}
    return sorted(set(index) | extra)


def insert_points(states: list[tuple[Target, SweepState]], points: dict[str, dict], workers: int,
                  seconds: dict | None = None) -> None:
    """After refinement, each cell's operating points join its tables' indices, and the grid
    points they add are simulated in one more deck per sweep."""
    todo = []
    for t, s in states:
        new1, new2 = points[t.tag][s.sweep.cell]
        for tb in s.tables.values():
            tb.index_1 = merge_index(tb.index_1, new1)
            tb.index_2 = merge_index(tb.index_2, new2)
        grid = {(a, b) for tb in s.tables.values() for a in tb.index_1 for b in tb.index_2}
        missing = s.fill_known(grid - set(s.data))
        if missing:
            todo.append((t, s, missing))
    batch = [(f"{s.sweep.name} operating points ({len(p)} points)", _sweep_job, (s.sweep, t.hdr, p, s.rounds + 1))
             for t, s, p in todo]
    for (t, s, p), r in zip(todo, jobs.run_jobs(batch, workers, build_dir() / "run", seconds=seconds)):
        s.data.update(r)
        s.rounds += 1


# the disable delay's second route

def route_sweeps(t: Target, states: list[SweepState]) -> list[tuple[SweepState, float, str, str]]:
    """(disable sweep, slew, enable gate, stack node) at one point per edge: the middle index_1."""
    out = []
    for s in states:
        if s.sweep.timing_type != "three_state_disable":
            continue
        kind = s.sweep.cell.split("__", 1)[1]
        data = sorted(t.kinds[kind].outputs[s.sweep.output].inputs)
        text = Path(s.sweep.netlist_file).read_text()
        gates = tristate.enable_gates(text, s.sweep.output, data)
        gate, stack = gates["VPWR" if s.state.out_high else "VGND"]
        i1 = next(iter(s.tables.values())).index_1
        out.append((s, i1[len(i1) // 2], gate, stack))
    return out


def _route_job(folder, sw, hdr, slew, gate, stack):
    return tristate.second_route(folder, sw, hdr, slew, gate, stack)


def route_rows(t: Target, routes: list, results: list) -> tuple[list[dict], list[str]]:
    """Each checked point with the table's value and both routes (ps); misses of the stack route,
    which gates the build. The gate route is reported beside it."""
    rows, misses = [], []
    for (s, slew, gate, stack), r in zip(routes, results):
        (tname,) = s.tables
        table_ps = s.data[(slew, s.tables[tname].index_2[0])][tname] * t.hdr.time_scale() / 1e-12
        row = {"cell": s.sweep.cell, "arc": s.state.label(), "table": tname, "slew": slew, "gate": gate,
               "stack": stack, "table_ps": table_ps, "stack_ps": r["stack_s"] / 1e-12,
               "gate_ps": r["gate_s"] / 1e-12, "current_ps": r["current_s"] / 1e-12, "i0_a": r["i0"],
               "stack_v": r["stack_v"], "gate_v": r["gate_v"]}
        row["stack_ok"] = tristate.route_agrees(table_ps, row["stack_ps"])
        row["gate_ok"] = tristate.route_agrees(table_ps, row["gate_ps"])
        rows.append(row)
        if not row["stack_ok"]:
            misses.append(f"{t.tag} {s.sweep.cell} {s.state.label()} {tname} at {slew:.7g} ns: table "
                          f"{table_ps:.2f} ps, stack-node route {row['stack_ps']:.2f} ps")
    return rows, misses


# results and Liberty

def save_results(t: Target, sweeps: list[SweepState], caps: dict, direct: dict, extra: dict | None = None) -> Path:
    p = results_path(t)
    p.parent.mkdir(parents=True, exist_ok=True)
    data = {"library": t.library, "netlist": t.netlist, "corner": t.corner,
            "sweeps": [{"cell": s.sweep.cell, "output": s.sweep.output, "related_pin": s.sweep.related,
                        "sense": s.sweep.sense, "side": dict(s.sweep.sides), "rounds": s.rounds,
                        "timing_type": s.sweep.timing_type, "c_pin_f": s.sweep.c_pin,
                        "tables": {n: {"index_1": tb.index_1, "index_2": tb.index_2,
                                       "insertions": tb.insertions,
                                       "values": tb.values({k: v[n] for k, v in s.data.items()}).tolist()}
                                   for n, tb in s.tables.items()}} for s in sweeps],
            "capacitance_f": caps, "capacitance_direct_f": direct, **(extra or {})}
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(p)
    return p


SCALAR_ZERO = liberty.TableData([], [], [[0.0]])


def cells_from_results(t: Target, data: dict) -> list[liberty.Cell]:
    """The writer's input from a results file: `characterise` writes the file and then the Liberty
    from it, and `liberty` rewrites the Liberty from it without simulating.
    max_transition is the greatest last index_1 and max_capacitance the least last index_2 of the
    cell's tables, less a three-state output's own capacitance."""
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
            merged: dict[str, liberty.TimingGroup] = {}
            for s in mine:
                if s["output"] != o:
                    continue
                tabs = {n: liberty.TableData(d["index_1"], d["index_2"], d["values"]) for n, d in s["tables"].items()}
                ttype = s.get("timing_type", "combinational")
                if ttype == "combinational":
                    st = SideState(s["related_pin"], tuple(sorted((k, int(v)) for k, v in s["side"].items())), s["sense"])
                    groups.append(liberty.TimingGroup(s["related_pin"], s["sense"], st.when(), st.sdf_cond(), tabs))
                    continue
                # one enable and one disable group, each table from the data state that sets its edge
                g = merged.get(ttype)
                if g is None:
                    g = merged[ttype] = liberty.TimingGroup(s["related_pin"], s["sense"], None, None, {}, ttype)
                    groups.append(g)
                clash = set(g.tables) & set(tabs)
                if clash:
                    raise UmberError(f"{results_path(t)}: {cell}/{o} {ttype} has {sorted(clash)} twice")
                g.tables.update(tabs)
            for g in groups:
                if g.timing_type == "three_state_disable":
                    g.tables.setdefault("rise_transition", SCALAR_ZERO)
                    g.tables.setdefault("fall_transition", SCALAR_ZERO)
                missing = set(nldm.TABLES) - set(g.tables)
                if missing:
                    raise UmberError(f"{results_path(t)}: {cell}/{o} {g.timing_type} lacks {sorted(missing)}")
            own = None
            if o in ck.three_state:
                own = capacitance.written_floating(caps, o)[1] / cap_unit
            c_max = min(g.tables[n].index_2[-1] for g in groups for n in nldm.TABLES if g.tables[n].index_2)
            outputs.append(liberty.OutputPin(o, f.text, c_max - (own or 0.0), i1, groups,
                                             three_state=ck.three_state[o].text if o in ck.three_state else None,
                                             capacitance=own))
        out.append(liberty.Cell(cell, kit.lef_area(t.library, cell), inputs, outputs))
    return out


def comment(t: Target, data: dict) -> str:
    source = ("the kit's own netlists" if t.netlist == "plain" else "netlists re-extracted from the kit's GDS by "
              "Magic with capacitance only, each matched to the kit's netlist by netgen")
    text = (f"Generated by umber-ring (python -m umber_ring characterise, make lib): {t.library} cells, "
            f"{source}, corner {t.hdr.operating_conditions_name}. "
            "Tables and capacitances from the project's own ngspice runs; header values and starting index "
            "grids read from the kit's shipped Liberty of the same library and corner.")
    if any(k.three_state for k in t.kinds.values()):
        text += (" A three-state output's capacitance is its charge over the swing with the driver off, the "
                 "larger of its data states; each table's load is index_2 less that capacitance. "
                 f"three_state_disable: the output is held by an ideal source {tristate.HOLD_SHARE:.0%} of the "
                 f"swing off its driven rail, and the delay runs from the enable pin's input threshold until "
                 f"the driver's current in that source has fallen to {tristate.CURRENT_SHARE:.0%} of its value "
                 "before the edge, so every column of a row is equal.")
    for cell, moves in sorted(data.get("moved_loads", {}).items()):
        text += (f" {cell}: index_2 " + ", ".join(f"{a:.7g} moved to {b:.7g}" for a, b in moves)
                 + " (not above the output's own capacitance).")
    return text


def write_liberty(t: Target, lib_cells: list[liberty.Cell], data: dict) -> Path:
    p = lib_path(t.library, t.netlist, t.corner)
    name = f"umber_{t.library}_{t.netlist}_{t.corner}"
    liberty.write(p, liberty.render(t.hdr, name, comment(t, data), lib_cells))
    return p


# the capacitance gate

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
    """Compare every capacitance with the direct charge run: an input's written rise and fall;
    a three-state output's written value with the larger state of its direct runs; and, given the
    characteriser's charges, each held and floating probe's rise and fall. Returns (report lines,
    misses)."""
    written = read_written_caps(lib)
    unit_ff = t.hdr.cap_scale() / 1e-15
    lines, misses = [], []

    def judge(cell, pin, figure, w, d):
        ok = capacitance.within(w, d)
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
            state, c_direct = capacitance.written_floating(probes, o)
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
            if capacitance.within(r, f) and capacitance.within(f, r):
                out.append(f"{t.tag} {cell}/{pin}: rise {r:.4f} fF and fall {f:.4f} fF lie within the gate's "
                           "bound of each other, so a swapped edge would not be caught")
            for kind in ("side", "clamp"):
                h = pins.get(f"{pin}:{kind}")
                if h and all(capacitance.within(h[x] / 1e-15, e[x] / 1e-15) for x in ("rise", "fall")):
                    out.append(f"{t.tag} {cell}/{pin}: the {kind}-held charge ({h['rise'] / 1e-15:.4f}, "
                               f"{h['fall'] / 1e-15:.4f} fF) lies within the gate's bound of the switching charge "
                               f"({r:.4f}, {f:.4f} fF), so writing it as the pin's would not be caught")
    return out


STACKS = ("nand3_2", "o22ai_1")   # inputs inside a series stack


def miller_report(targets: list[Target], caps: dict) -> list[str]:
    """Per netlist, each pin and edge with hd beside hdll: the switching, side-held and
    clamp-held charges over the swing and the two Miller parts, in fF."""
    out = []
    for netlist in dict.fromkeys(t.netlist for t in targets):
        mine = [t for t in targets if t.netlist == netlist]
        libs = [t.library for t in mine]
        out += [f"\n## Miller parts, {netlist} netlists\n",
                "Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.\n",
                "| cell | pin | edge | " + " | ".join(f"{l} switching | {l} side-held | {l} clamp-held | {l} Miller (side) | {l} Miller (clamp)"
                                                   for l in libs) + " |",
                "|---|---|---|" + "---|" * 5 * len(libs)]
        notes = []
        kinds = mine[0].kinds
        for kind, ck in kinds.items():
            for pin in ck.inputs:
                for edge in ("rise", "fall"):
                    row = f"| {kind} | {pin} | {edge} |"
                    for t in mine:
                        c = caps[t.tag][kit.cell_name(t.library, kind)]
                        m = capacitance.miller(c, pin)
                        held = [c.get(f"{pin}:{k}", {}).get(edge) for k in ("side", "clamp")]
                        parts = [m.get(k, {}).get(edge) for k in ("side", "clamp")]
                        row += " " + " | ".join("—" if x is None else f"{x / 1e-15:.3f}" for x in [c[pin][edge]] + held + parts) + " |"
                        if kind in STACKS and None not in parts and not capacitance.within(parts[0] / 1e-15, parts[1] / 1e-15):
                            notes.append(f"{t.library} {kind} {pin} {edge}: side-held Miller part {parts[0] / 1e-15:.3f} fF, "
                                         f"clamp-held {parts[1] / 1e-15:.3f} fF")
                    out.append(row)
        if notes:
            out += ["", "Inside the series stacks of nand3_2 and o22ai_1 the two Miller parts differ: holding the output "
                    "with a side input also changes the channel charge of the device that input turns off, which the "
                    "clamp leaves as it is. Seen (difference past the gate's bound):", ""] + [f"- {n}" for n in notes]
    return out


def kit_pin_capacitance(t: Target, cell: str, pin: str) -> float | None:
    """The shipped Liberty's capacitance of a pin (library units), for the report only."""
    from liberty.parser import parse_liberty
    lib = parse_liberty("library (x) {\n" + header.cell_slice(t.hdr.text, cell) + "\n}\n")
    for p in lib.get_groups("cell")[0].get_groups("pin"):
        if str(p.args[0]).strip('"') == pin and p.get("capacitance") is not None:
            return float(p.get("capacitance"))
    return None


def tristate_report(t: Target, data: dict) -> list[str]:
    unit_ff = t.hdr.cap_scale() / 1e-15
    out = [f"\n## {t.tag}\n"]
    caps, direct = data["capacitance_f"], data["capacitance_direct_f"]
    rows = []
    for kind, ck in t.kinds.items():
        cell = kit.cell_name(t.library, kind)
        for o in ck.three_state:
            chosen = capacitance.written_floating(caps[cell], o)[0]
            kit_c = kit_pin_capacitance(t, cell, o)
            for n in sorted(k for k in caps[cell] if k.startswith(o + "@")):
                c, d = caps[cell][n], direct[cell][n]
                rows.append(f"| {cell} | {n} | {c['rise'] / 1e-15:.4f} | {c['fall'] / 1e-15:.4f} | "
                            f"{(c['rise'] + c['fall']) / 2e-15:.4f} | {d['rise'] / 1e-15:.4f} | {d['fall'] / 1e-15:.4f} | "
                            f"{'written' if n == chosen else ''} | {kit_c * unit_ff if kit_c is not None else float('nan'):.4f} |")
    if rows:
        out += ["| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |",
                "|---|---|---|---|---|---|---|---|---|"] + rows
    else:
        out.append("No three-state output in this library.")
    for cell, moves in sorted(data.get("moved_loads", {}).items()):
        out.append(f"\n{cell}: index_2 " + ", ".join(f"{a:.7g} moved to {b:.7g}" for a, b in moves)
                   + " (not above the output's own capacitance; the kit's offset of 0.5 fF).")
    routes = data.get("disable_routes", [])
    if routes:
        out += ["", "| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | "
                "enable gate | stack node | stack route | gate route |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in routes:
            out.append(f"| {r['cell']} | {r['arc']} | {r['table']} | {r['slew']:.7g} | {r['table_ps']:.2f} | "
                       f"{r['stack_ps']:.2f} | {r['gate_ps']:.2f} | {r['gate']} | {r['stack']} | "
                       f"{'pass' if r['stack_ok'] else 'MISS'} | {'pass' if r['gate_ok'] else 'listed miss'} |")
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
    excluded = exclusions()
    targets = []
    for l in libraries:
        for n in netlists:
            left = excluded.get(f"{l}-{n}", {})
            for k, why in left.items():
                print(f"{l}-{n}: {k} left out of the library (signoff/exclude.toml): {why}")
            targets += [prepare(l, n, c, {k: ck for k, ck in catalogue.items() if k not in left}) for c in corners]
    for t in targets:
        print(f"{t.tag}: {len(t.netlists)} netlists in {t.netlists[next(iter(t.netlists))].parent.relative_to(ROOT)}")

    # the catalogue against the transistors
    ljobs = [(f"{t.tag} {kit.cell_name(t.library, k)} logic", logic_job, (kit.cell_name(t.library, k), ck, t))
             for t in targets for k, ck in t.kinds.items()]
    seconds: dict[str, float] = {}
    jobs.run_jobs(ljobs, workers, build_dir() / "run", seconds=seconds)

    # chains: their characteristic slews are the capacitance edges and the tables' operating points
    chain_batch, chain_keys = chains.chain_jobs(targets)
    chain_res = dict(zip(chain_keys, jobs.run_jobs(chain_batch, workers, build_dir() / "run", seconds=seconds)))
    slews = {t.tag: chain_slews(t, chain_res) for t in targets}

    # capacitance (characteriser and direct run) and the disable routes, which need no load
    cjobs, ckeys = [], []
    for t in targets:
        for k in t.kinds:
            s = cap_setup(t, k, slews[t.tag][kit.cell_name(t.library, k)])
            cjobs.append((f"{t.tag} {s.cell} capacitance", _cap_job, (s, t.hdr, f"{t.tag}.{s.cell}")))
            cjobs.append((f"{t.tag} {s.cell} direct charge run", _capcheck_job, (s, t.hdr, f"{t.tag}.{s.cell}")))
            ckeys.append((t.tag, s.cell))
    routes = {t.tag: route_sweeps(t, make_sweeps(t, timing_types=("three_state_disable",))) for t in targets}
    rjobs = [(f"{r[0].sweep.name} second route", _route_job, (r[0].sweep, t.hdr, r[1], r[2], r[3]))
             for t in targets for r in routes[t.tag]]
    cres = jobs.run_jobs(cjobs + rjobs, workers, build_dir() / "run", seconds=seconds)
    caps = {t.tag: {} for t in targets}
    direct = {t.tag: {} for t in targets}
    for n, (tag, cell) in enumerate(ckeys):
        caps[tag][cell] = cres[2 * n]
        direct[tag][cell] = cres[2 * n + 1]
    rres, k = {}, 2 * len(ckeys)
    for t in targets:
        rres[t.tag] = cres[k:k + len(routes[t.tag])]
        k += len(routes[t.tag])
    _, step_misses = chains.finish(targets, chain_res, caps, build_dir())

    # every table's load less the three-state outputs' own capacitance
    states, moved, points = [], {}, {}
    for t in targets:
        c_pins = c_pins_of(t, caps[t.tag])
        for (cell, o), c in c_pins.items():
            print(f"{t.tag} {cell}/{o}: written capacitance {c / 1e-15:.4f} fF")
        points[t.tag] = operating_points(t, slews[t.tag], caps[t.tag], c_pins)
        mine = make_sweeps(t, c_pins)
        for s in mine:
            if s.sweep.c_pin:
                g = t.grids[s.sweep.cell][(s.sweep.output, s.sweep.related, s.sweep.timing_type, next(iter(s.tables)))]
                _, mv = adjust_loads([float(x) for x in g.index_2], s.sweep.c_pin / t.hdr.cap_scale())
                if mv:
                    moved.setdefault(t.tag, {})[s.sweep.cell] = mv
        states += [(t, s) for s in mine]
    refine_all(states, workers, seconds)
    near = {}
    for t, s in states:
        for n, tb in s.tables.items():
            got = tb.near_misses({k: v[n] for k, v in s.data.items()})
            if got:
                near[(s.sweep.name, n)] = got
    insert_points(states, points, workers, seconds)

    # results, Liberty, the capacitance gate, the disable routes
    misses, swaps, report, treport = [], [], [], []
    for t in targets:
        mine = [s for tt, s in states if tt is t]
        route_by_name = {r[0].sweep.name: r for r in routes[t.tag]}
        checked = [(next(s for s in mine if s.sweep.name == name), *r[1:]) for name, r in route_by_name.items()]
        rows, rmiss = route_rows(t, checked, rres[t.tag])
        misses += rmiss
        extra = {"moved_loads": moved.get(t.tag, {}), "disable_routes": rows, "chain_slews": slews[t.tag],
                 "operating_points": points[t.tag]}
        saved = save_results(t, mine, caps[t.tag], direct[t.tag], extra)
        data = json.loads(saved.read_text())
        lib = write_liberty(t, cells_from_results(t, data), data)
        print(f"wrote {lib.relative_to(ROOT)}")
        lines, m = capacitance_gate(t, lib, direct[t.tag], caps[t.tag])
        report += [f"\n## {t.tag}\n", "| cell | pin | figure | written fF | direct run fF | difference fF | gate |",
                   "|---|---|---|---|---|---|---|"] + lines
        misses += m
        swaps += swap_case(t, direct[t.tag])
        treport += tristate_report(t, data)
        for s in mine:
            ins = {n: tb.insertions for n, tb in s.tables.items()}
            print(f"  {s.sweep.name}: {s.rounds} deck(s), insertions (index_1, index_2) {ins}")
            for n, tb in s.tables.items():
                if (s.sweep.name, n) in near:
                    sl, ld, e, v = max(near[(s.sweep.name, n)], key=lambda x: abs(x[2]) / nldm.half_bound(x[3]))
                    print(f"    {n}: {len(near[(s.sweep.name, n)])} centre(s) between half the bound and the bound; largest "
                          f"{e * 1000:+.2f} ps on {v * 1000:.2f} ps at {sl:.7g} ns, {ld:.7g} pF")
    rep = build_dir() / "reports" / "capacitance.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    diffs = [abs(float(l.split("|")[6])) for l in report if l.startswith("| sky130")]
    rep.write_text("# Pin capacitance: switching, side-held and clamp-held charges\n\n"
                   f"Made by {run_name()}. Each edge runs at the chain's characteristic slew of that edge, with a "
                   "fan-out-of-one load.\n"
                   + "\n".join(miller_report(targets, caps))
                   + "\n\n## Against the direct charge runs\n\n"
                   f"Gate: {capacitance.CHECK_PCT}% or {capacitance.CHECK_FF} fF, the larger. "
                   f"{len(diffs)} figures; the largest difference is {max(diffs):.4f} fF.\n" + "\n".join(report)
                   + "\n\n## Planted faults that the gate cannot catch\n\n"
                   + ("\n".join(f"- {s}" for s in swaps) or "- none") + "\n")
    trep = build_dir() / "reports" / "tristate.md"
    trep.write_text("# Three-state outputs: capacitance with the driver off, disable delay by two routes\n\n"
                    f"Made by {run_name()}.\n" + "\n".join(treport) + "\n")
    print(f"capacitance gate and disable routes: {len(misses)} miss(es); reports {rep.relative_to(ROOT)}, "
          f"{trep.relative_to(ROOT)}")
    for m in misses:
        print(f"  MISS {m}")
    for s in swaps:
        print(f"  listed: {s}")
    for t in targets:
        for r in [r for r in json.loads(results_path(t).read_text())["disable_routes"] if not r["gate_ok"]]:
            print(f"  listed: {t.tag} {r['cell']} {r['arc']}: the enable-gate route gives {r['gate_ps']:.2f} ps "
                  f"against the table's {r['table_ps']:.2f} ps")
    for t in targets:
        cpu = sum(v for k, v in seconds.items() if k.startswith(t.tag + " ") or k.startswith(t.tag + "."))
        print(f"build time of {t.tag}: {cpu:.0f} s of one worker (the sum of its jobs)")
    for m in step_misses:
        print(f"  MISS chain at half the step: {m}")
    print(f"characterise: {time.time() - start:.0f} s on {workers} worker(s)")
    return 1 if misses or step_misses else 0
