from __future__ import annotations

from dataclasses import dataclass, field

from . import UmberError
from . import constraint, flop, flop_arcs, header, kit, nldm
from .flop import FlopKind
from .flop_deck import CQ
from .target import Target


class FlopBuildError(UmberError):
    pass


@dataclass
class FlopWork:
    """One flop of one target, as every deck of it needs it."""
    t: Target
    fk: FlopKind
    cell: str
    netlist: str
    ports: list[str]
    hdr: header.Header            # the kit's ramp, which the flop's inputs take
    tables: dict                  # shipped constraint tables
    grids: dict                   # shipped delay grids
    load: float                   # F on Q in the constraint decks: the least index_2
    cq: CQ
    slew: float                   # the charge runs' edge (library units)
    models: str

    @property
    def tag(self) -> str:
        return self.t.tag


def grid_of(w: FlopWork, arc) -> "header.ArcGrid":
    g = w.grids.get((next(iter(w.fk.outputs)), arc.related, arc.timing_type, arc.tables()[0]))
    if g is None:
        raise FlopBuildError(f"{w.tag} {w.cell}: the shipped Liberty has no {arc.timing_type} "
                             f"{arc.tables()[0]} from {arc.related}")
    return g


SETTLE_TRANSITIONS = 8     # Q's set-up level settles this many of its shipped transitions at the load


def settle_at(w: FlopWork, column: int) -> float:
    """The wait (s) before a delay arc's measured edge at a load column: SETTLE_TRANSITIONS times
    the slowest shipped rising_edge transition there. At hd's 183 fF, 3.4 ns after the set-up
    clock cut RESET_B to Q to 703 ps against 775 ps after 15.8 ns."""
    shipped = flop_arcs.kit_tables(w.t.hdr.text, w.cell, next(iter(w.fk.outputs)))
    worst = [row[column] for (rp, tt, name), t in shipped.items() if tt == "rising_edge" and "transition" in name
             for row in t["values"]]
    if not worst:
        raise FlopBuildError(f"{w.tag} {w.cell}: the shipped Liberty has no rising_edge transition")
    return SETTLE_TRANSITIONS * max(worst) * w.t.hdr.time_scale()


def settle_for(w: FlopWork, load: float) -> float:
    """settle_at() of the first shipped load column at or above a load (library units), the
    heaviest where the load is past them: a transition grows with its load."""
    g = grid_of(w, flop_arcs.arcs(w.fk)[0])
    cols = [float(x) for x in g.index_2]
    return settle_at(w, next((j for j, c in enumerate(cols) if c >= load * (1 - nldm.MERGE_REL)), len(cols) - 1))


def arc_job(w: FlopWork, arc, pts: list[tuple[float, float]], what: str) -> tuple:
    """One deck of a delay arc at points (slew, load) in library units."""
    items = [(s, c * w.t.hdr.cap_scale(), settle_for(w, c)) for s, c in pts]
    return (f"{w.tag} {w.cell} {arc.label()} {what} ({len(pts)} points)", flop_arcs.run,
            (w.fk, arc, items, w.hdr, w.cell, w.netlist, w.ports, w.t.corner, w.models, w.cq.slowest,
             constraint.STEP_MAX, w.tag))


@dataclass
class ArcSweep:
    """A delay arc of a flop, its delay and transition tables refined as the other cells' are
    (nldm.Table) on one grid, the union of both tables' insertions: one run, or the clear arc's
    runs at each clock level, whose written tables hold at each point their larger delay and their
    larger transition."""
    w: FlopWork
    arcs: list                    # flop_arcs.Arc
    tables: dict[str, nldm.Table]
    kit_index: tuple[list[float], list[float]]
    data: dict[str, dict[tuple[float, float], dict]] = field(default_factory=dict)
    missed: dict[str, str] = field(default_factory=dict)
    rounds: int = 0

    @property
    def name(self) -> str:
        a = self.arcs[0]
        return f"{self.w.tag} {self.w.cell} {a.timing_type}.{a.related}.{'rise' if a.q_rising else 'fall'}"

    def merged(self) -> dict[tuple[float, float], dict]:
        """The points every run has, each with the larger delay and the larger transition of the
        runs there (flop.slower)."""
        known = set.intersection(*(set(self.data.get(a.label(), {})) for a in self.arcs))
        rows = lambda p: [self.data[a.label()][p] for a in self.arcs]
        return {p: {k: max(r[k] for r in rows(p)) for k in ("delay", "transition")} for p in known}

    def columns(self) -> dict[str, dict[tuple[float, float], float]]:
        m = self.merged()
        return {n: {p: r["delay" if n.startswith("cell_") else "transition"] for p, r in m.items()}
                for n in self.tables}

    def needed(self) -> set[tuple[float, float]]:
        cols = self.columns()
        return {p for n, tb in self.tables.items() for p in tb.required(cols[n])}

    def jobs(self, what: str = "") -> list[tuple[tuple, tuple]]:
        """(job, key) of each run's points still to simulate."""
        pts, out = self.needed(), []
        for a in self.arcs:
            miss = sorted(pts - set(self.data.get(a.label(), {})))
            if miss:
                out.append((arc_job(self.w, a, miss, what or f"round {self.rounds + 1}"), (self, a, miss)))
        return out

    def take(self, arc, pts: list[tuple[float, float]], res: list[dict]) -> None:
        if len(res) != len(pts):
            raise FlopBuildError(f"{self.name}: {len(res)} results for {len(pts)} points")
        mine = self.data.setdefault(arc.label(), {})
        for p, r in zip(pts, res):
            mine[p] = {"delay": r["delay"], "transition": r["transition"], "load_f": r["load_f"]}

    def refine(self) -> bool:
        """One refinement step of both tables where their points are known; both then take the
        union of their indices. An excluded build keeps a table's miss, a written one fails."""
        cols, inserted = self.columns(), False
        for n, tb in self.tables.items():
            if n in self.missed or not tb.required(cols[n]) <= set(cols[n]):
                continue
            try:
                inserted |= tb.refine(cols[n], self.name)
            except nldm.RefineError as e:
                if not self.w.t.excluded:
                    raise
                self.missed[n] = str(e)
        self.unite()
        return inserted

    def unite(self) -> None:
        i1 = sorted({x for tb in self.tables.values() for x in tb.index_1})
        i2 = sorted({x for tb in self.tables.values() for x in tb.index_2})
        for tb in self.tables.values():
            tb.index_1, tb.index_2 = list(i1), list(i2)

    def grid(self) -> tuple[list[float], list[float]]:
        tb = next(iter(self.tables.values()))
        return list(tb.index_1), list(tb.index_2)

    def add_points(self, index_1: list[float], index_2: list[float]) -> list[tuple[tuple, tuple]]:
        """The operating points joined to the grid after refinement, and the (job, key) of the
        grid points they add."""
        for tb in self.tables.values():
            tb.index_1 = nldm.merge_index(tb.index_1, index_1)
            tb.index_2 = nldm.merge_index(tb.index_2, index_2)
        i1, i2 = self.grid()
        out = []
        for a in self.arcs:
            miss = sorted({(x, y) for x in i1 for y in i2} - set(self.data.get(a.label(), {})))
            if miss:
                out.append((arc_job(self.w, a, miss, "operating points"), (self, a, miss)))
        return out

    def results(self) -> list[dict]:
        """The runs as the results file holds them: the grid row by row, and the shipped value at
        each point of the shipped grid."""
        i1, i2 = self.grid()
        shipped = flop_arcs.kit_tables(self.w.t.hdr.text, self.w.cell, next(iter(self.w.fk.outputs)))
        k1, k2 = self.kit_index
        out = []
        for a in self.arcs:
            kd = shipped.get((a.related, a.timing_type, a.tables()[0]))
            ks = shipped.get((a.related, a.timing_type, a.tables()[1]))
            if kd is None or ks is None:
                raise FlopBuildError(f"{self.name}: the shipped Liberty lacks {a.timing_type} {a.tables()}")
            pts = []
            for x in i1:
                for y in i2:
                    r = self.data.get(a.label(), {}).get((x, y))
                    if r is None:
                        raise FlopBuildError(f"{self.name} {a.label()}: no run at {x:g}, {y:g}")
                    row = {"slew": x, "load_f": r["load_f"], "delay": r["delay"], "transition": r["transition"]}
                    if x in k1 and y in k2:
                        row["kit_delay"] = kd["values"][k1.index(x)][k2.index(y)]
                        row["kit_transition"] = ks["values"][k1.index(x)][k2.index(y)]
                    pts.append(row)
            out.append({"cell": self.w.cell, "arc": a.label(), "related": a.related, "timing_type": a.timing_type,
                        "tables": list(a.tables()), "clock_high": a.clock_high, "levels": dict(a.levels),
                        "index_1": i1, "index_2": i2, "kit_index_1": list(k1), "kit_index_2": list(k2),
                        "insertions": {n: list(tb.insertions) for n, tb in self.tables.items()},
                        "rounds": self.rounds, "missed": dict(self.missed), "points": pts})
        return out


def new_sweep(w: FlopWork, arcs_: list) -> ArcSweep:
    g = grid_of(w, arcs_[0])
    i1, i2 = [float(x) for x in g.index_1], [float(x) for x in g.index_2]
    return ArcSweep(w, arcs_, {n: nldm.Table(n, list(i1), list(i2)) for n in arcs_[0].tables()}, (i1, i2))


def edge_sweeps(ws: list[FlopWork]) -> list[ArcSweep]:
    """The clock's delay arcs, Q rising and falling."""
    return [new_sweep(w, [a]) for w in ws for a in flop_arcs.arcs(w.fk) if a.timing_type != "clear"]


def clear_sweeps(ws: list[FlopWork], flops: dict) -> list[ArcSweep]:
    """The clear arc, its runs at the slowest data state of each clock level the survey found."""
    out = []
    for w in ws:
        picked = flops[w.tag][w.cell].get("clear_slowest", [])
        if picked:
            out.append(new_sweep(w, [flop_arcs.Arc(a["related"], "clear", False, tuple(sorted(a["levels"].items())),
                                                   a["clock_high"]) for a in picked]))
    return out


class Rounds:
    """The flops' refinement rounds, run beside the other cells' (nldm.refine_all's also)."""

    def __init__(self, sweeps: list[ArcSweep]):
        self.sweeps = sweeps

    def batch(self) -> tuple[list, list]:
        pairs = [x for s in self.sweeps for x in s.jobs()]
        return [j for j, _ in pairs], [k for _, k in pairs]

    def take(self, keys: list, results: list) -> None:
        take(keys, results)
        for s in {id(k[0]): k[0] for k in keys}.values():
            s.rounds += 1
        for s in self.sweeps:
            s.refine()


def take(keys: list, results: list) -> None:
    for (s, a, pts), res in zip(keys, results):
        s.take(a, pts, res)


def flop_points(t: Target, slews: dict, caps: dict) -> dict[str, tuple[list[float], list[float]]]:
    """{flop cell: (index_1 values, index_2 values)} in library units, the operating points of
    rtl/'s register-to-register path: the inv_8 chain's characteristic slews (the clock's rising
    one is the path's), and inv_8's written rise and fall capacitance, Q's load in the path."""
    from .flop_path import STAGE
    out = {}
    stage = kit.cell_name(t.library, STAGE)
    for fk in flop.of_target(t).values():
        cell = kit.cell_name(t.library, fk.kind)
        owner = next((x for x in [t] + ([t.written] if t.excluded else [])
                      if stage in slews.get(x.tag, {}) and stage in caps.get(x.tag, {})), None)
        if owner is None:
            raise FlopBuildError(f"{t.tag} {cell}: no {STAGE} chain slew or capacitance for its operating points")
        pin = next(ck.chain_pin for _, c, ck in owner.each_cell() if c == stage)
        c_pin = caps[owner.tag][stage][pin]
        loads = [float(f"{c_pin[e] / t.hdr.cap_scale():.7g}") for e in ("rise", "fall")]
        out[cell] = (sorted(set(slews[owner.tag][stage].values())), sorted(set(loads)))
    return out


def has_flop(t: Target) -> bool:
    return bool(flop.of_target(t))


def operating_point_jobs(sweeps: list[ArcSweep], points: dict[str, dict]) -> tuple[list, list]:
    pairs = [x for s in sweeps for x in s.add_points(*points[s.w.tag][s.w.cell])]
    return [j for j, _ in pairs], [k for _, k in pairs]


def finish(sweeps: list[ArcSweep], flops: dict) -> list[str]:
    """Each sweep's runs into its flop's results; returns the tables that did not refine (an
    excluded build's, listed)."""
    listed = []
    for s in sweeps:
        d = flops[s.w.tag][s.w.cell]
        d.setdefault("arcs", []).extend(s.results())
        listed += list(s.missed.values())
    return listed
