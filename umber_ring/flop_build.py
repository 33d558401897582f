from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import UmberError
from . import charge, constraint, flop, flop_arcs, flop_cap, flop_deck, flop_liberty, header, kit, nldm
from .flop import FlopKind
from .flop_deck import CQ, Point, Scenario
from .flop_report import kit_median, miller_parts
from .target import Target, build_dir, write_same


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


def works(targets: list[Target], extract_again: bool = True) -> list[FlopWork]:
    """Every flop of the targets, its netlist written (plain) or extracted by Magic and matched by
    netgen (extracted; extract_again False reads the last build's file)."""
    from . import driver, extract
    from .target import models
    out = []
    for t in targets:
        for fk in flop.of_target(t).values():
            cell = kit.cell_name(t.library, fk.kind)
            if t.netlist == "plain":
                text = kit.cell_netlist(t.library, cell)
                path = build_dir() / "netlists" / t.library / "plain" / f"{cell}.sp"
                write_same(path, f"* {cell}: the kit's plain netlist, written by umber-ring (kit.py)\n" + text)
            elif extract_again:
                (done,) = extract.extract(t.library, [cell], build_dir(), mode="c")
                path, text = done.netlist, done.netlist.read_text()
            else:
                path = extract.netlist_path(t.library, cell, build_dir())
                if not path.is_file():
                    raise FlopBuildError(f"{t.tag} {cell}: no extracted netlist {path}; run characterise first")
                text = path.read_text()
            shipped = t.hdr.text
            tables = header.constraint_tables(shipped, cell, str(kit.liberty_path(t.library, t.corner)))
            constraint.criterion_matches(header.degrade_pct(tables, cell), f"{t.library} {cell}")
            grids = header.cell_grids(shipped, cell)
            rising = [g for (_, _, tt, _), g in grids.items() if tt == "rising_edge"]
            if not rising:
                raise FlopBuildError(f"{t.tag} {cell}: the shipped Liberty has no rising_edge table")
            load = min(float(g.index_2[0]) for g in rising) * t.hdr.cap_scale()
            ts = t.hdr.time_scale()
            cq = CQ(flop_deck.slowest_cq(shipped, cell, fk.clock, ts),
                    flop_deck.slowest_cq(shipped, cell, fk.clock, ts, lightest=True))
            # the ramp's index_1 is the written build's (the flop's own grids add none in sky130)
            base = t.written if t.excluded else t
            ramp = driver.with_ramp(t.hdr, driver.index_slews(SimpleNamespace(grids={**base.grids, cell: grids})))
            out.append(FlopWork(t, fk, cell, str(path), kit.subckt_ports(text), ramp, tables, grids, load, cq,
                                charge.reference_slew(rising[0].index_1), str(models(kit.corner(t.corner).process))))
    return out


def all_scenarios(fk: FlopKind) -> list[Scenario]:
    return flop_deck.scenarios(fk) + flop_deck.pulses(fk)


def jobs(ws: list[FlopWork], sweeps: list["ArcSweep"]) -> tuple[list, list]:
    """Every deck of every flop, the constraint sweeps first, then the clock's delay arcs' first
    round (grid points and cell centres): (jobs, keys)."""
    batch, keys = [], []
    step = constraint.STEP_MAX
    for w in ws:
        for sc in all_scenarios(w.fk):
            pts = flop_deck.kit_points(w.tables, sc, w.load)
            batch.append((f"{w.tag} {w.cell} {sc.label()}", flop_deck.run,
                          (sc, pts, w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs, w.t.corner, w.models, w.cq,
                           flop_deck.step_for(sc.kind), w.tag)))
            keys.append((w, "constraint", sc))
    for w in ws:
        batch.append((f"{w.tag} {w.cell} sequence", flop.function_job,
                      (w.fk, w.cell, w.netlist, w.ports, w.t.corner, w.models, w.tag)))
        keys.append((w, "function", None))
        for s in sweeps:
            if s.w is w:
                for job, key in s.jobs():
                    batch.append(job)
                    keys.append((w, "arc", key))
        # the clear arc is written at the slowest data state of each clock level, which a survey of
        # every state at one point picks (the middle slew, the largest load)
        states = flop_arcs.clear_states(w.fk)
        if states:
            g = grid_of(w, states[0])
            at = (float(g.index_1[len(g.index_1) // 2]), float(g.index_2[-1]) * w.t.hdr.cap_scale(),
                  settle_at(w, len(g.index_2) - 1))
            batch.append((f"{w.tag} {w.cell} clear survey", flop_arcs.run_items,
                          (w.fk, [(a, *at) for a in states], w.hdr, w.cell, w.netlist, w.ports, w.t.corner, w.models,
                           w.cq.slowest, step, w.tag, "clear_survey")))
            keys.append((w, "survey", states))
        for pr in flop_cap.probes(w.fk):
            for mode in ("sample", "integ"):
                batch.append((f"{w.tag} {w.cell} {pr.label()} charge {mode}", flop_cap.run,
                              (w.fk, pr, w.slew, w.hdr, w.cell, w.netlist, w.ports, w.t.corner, w.models, w.cq.window,
                               mode, w.tag)))
                keys.append((w, "charge", (pr, mode)))
    return batch, keys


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


def collect(ws: list[FlopWork], keys: list, results: list, into: dict | None = None) -> dict[str, dict]:
    """{target tag: {cell: the flop's results}}, as the results file holds them."""
    out: dict[str, dict] = {} if into is None else into
    for (w, kind, what), res in zip(keys, results):
        d = out.setdefault(w.tag, {}).setdefault(w.cell, {
            "kind": w.fk.kind, "netlist": str(Path(w.netlist).relative_to(build_dir().parent))
            if Path(w.netlist).is_relative_to(build_dir().parent) else w.netlist,
            "load_f": w.load, "charge_slew": w.slew, "constraints": [], "arcs": [], "charges": {}, "direct": {}})
        if kind == "constraint":
            sc = what
            k = w.tables[(sc.pin, sc.related, sc.timing_type, sc.table)]
            for r in res:
                r["kit_s"] = flop_deck.kit_value(k, r) * w.t.hdr.time_scale()
            d["constraints"].append({"cell": w.cell, "scenario": sc.label(), "kind": sc.kind, "pin": sc.pin,
                                     "related_pin": sc.related, "timing_type": sc.timing_type, "table": sc.table,
                                     "levels": dict(sc.levels), "template": k.template, "points": res})
        elif kind == "arc":
            sweep, arc, pts = what
            sweep.take(arc, pts, res)
        elif kind == "survey":
            d["clear_survey"] = [{"clock_high": a.clock_high, "levels": dict(a.levels), "slew": r["slew"],
                                  "load_f": r["load_f"], "delay": r["delay"]} for a, r in zip(what, res)]
            d["clear_slowest"] = [{"related": a.related, "clock_high": a.clock_high, "levels": dict(a.levels)}
                                  for _, a in sorted(flop_arcs.slowest_states(what, res).items())]
        elif kind == "charge":
            pr, mode = what
            d["charges" if mode == "sample" else "direct"][pr.label()] = res
        else:
            d["function_steps"] = res["steps"]
    return out


def median_bound(t: Target) -> float:
    """The kit median bound of the target's configuration (%), from its locked limits."""
    import tomllib
    from . import ROOT
    path = ROOT / "signoff" / f"{t.library}-{t.netlist}.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        return float(limits[f"reference_{t.netlist}_pct"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        raise FlopBuildError(f"{path}: no reference_{t.netlist}_pct ({e})") from None


def median_misses(t: Target, fl: dict, bound: float | None = None) -> list[str]:
    """Each flop whose delays and transitions miss the kit median bound, against the largest of
    the kit's `when` groups at each point, as signoff's reference check compares them."""
    bound = median_bound(t) if bound is None else bound
    out = []
    for cell, f in sorted(fl.items()):
        med, n = kit_median(f["arcs"], f"{t.tag} {cell}")
        if med > bound:
            out.append(f"{t.tag} {cell}: kit median of its delays and transitions {med:.2f}% over {n} entries, "
                       f"past {bound:g}%")
    return out


def summary(t: Target, fl: dict) -> list[str]:
    out = []
    for cell, f in sorted(fl.items()):
        med, n = kit_median(f["arcs"])
        miller = [f"{pin} {edge} {c / 1e-15:+.4f} fF" for pin, edge, c in miller_parts(f)]
        out.append(f"{t.tag} {cell}: sequence of {f.get('function_steps')} steps followed; {len(f['constraints'])} "
                   f"constraint tables; kit median of its delays and transitions {med:.2f}% over {n} entries; "
                   f"Miller part (Q switching less Q held): {', '.join(miller) or 'none'}")
    return out


# the second simulation of each constraint table (a CI gate)

SHORT = 0.3      # the value less this share of its size must not hold


def second_point(r: dict) -> dict:
    """The table's point that the second run takes: the middle of a two-axis grid, a pulse
    width's first point (the others are the narrowest its edges draw)."""
    pts = r["points"]
    return pts[0] if r["kind"] == "pulse" else pts[len(pts) // 2]


def second_jobs(ws: list[FlopWork], found: dict[str, dict]) -> tuple[list, list]:
    batch, keys = [], []
    for w in ws:
        by_label = {sc.label(): sc for sc in all_scenarios(w.fk)}
        for r in found[w.tag][w.cell]["constraints"]:
            sc = by_label[r["scenario"]]
            p = second_point(r)
            pt = Point(p["related_slew"], p["constrained_slew"] if p["constrained_slew"] is not None
                       else p["related_slew"], w.load)
            v = p["value_s"]
            for what, sep in (("at", v), ("short", v - SHORT * abs(v))):
                batch.append((f"{w.tag} {w.cell} {sc.label()} second {what}", flop_deck.direct,
                              (sc, pt, sep, p.get("cq_ref_s", 0.0), w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs,
                               w.t.corner, w.models, w.cq, flop_deck.step_for(sc.kind), f"{w.tag}.{what}", False)))
                keys.append((w.tag, w.cell, r["scenario"], what, p, sep))
    return batch, keys


def second_rows(keys: list, results: list) -> list[dict]:
    rows: dict[tuple, dict] = {}
    for (tag, cell, scenario, what, p, sep), res in zip(keys, results):
        row = rows.setdefault((tag, cell, scenario), {"tag": tag, "cell": cell, "scenario": scenario,
                                                      "related_slew": p["related_slew"],
                                                      "constrained_slew": p["constrained_slew"],
                                                      "value_s": p["value_s"]})
        row[f"{what}_s"] = sep
        row[f"{what}_ok"] = res.get("ok")
    return list(rows.values())


def second_misses(rows: list[dict]) -> list[str]:
    """A table whose value does not hold, or whose value 30% short of it still holds, or a run
    that printed no judgement."""
    out = []
    for r in rows:
        where = f"{r['tag']} {r['cell']} {r['scenario']} at {r['related_slew']:g}, {r['constrained_slew']}"
        for what in ("at", "short"):
            if r.get(f"{what}_ok") is None:
                out.append(f"{where}: the second run {what} the value printed no judgement")
        if r.get("at_ok") is not None and r["at_ok"] < 0.5:
            out.append(f"{where}: the cell fails at the written {r['value_s'] * 1e12:.2f} ps")
        if r.get("short_ok") is not None and r["short_ok"] > 0.5:
            out.append(f"{where}: the cell still passes {SHORT:.0%} short of the written value, at "
                       f"{r['short_s'] * 1e12:.2f} ps")
    return out


def capacitance_misses(t: Target, lib: Path, fl: dict) -> tuple[list[str], list[str]]:
    """Each flop input's written rise and fall against its direct charge run, and each Miller
    probe's characterised charge against its direct run, within the capacitance gate."""
    from .capacitance import read_written_caps, within
    written = read_written_caps(lib)
    unit_ff = t.hdr.cap_scale() / 1e-15
    lines, misses = [], []
    for cell, f in sorted(fl.items()):
        for probe, edges in sorted(f["direct"].items()):
            for edge, c_direct in sorted(edges.items()):
                d = c_direct / 1e-15
                if "@" in probe:
                    w = f["charges"].get(probe, {}).get(edge)
                    figure = f"{edge} charge over swing"
                    if w is None:
                        misses.append(f"{t.tag} {cell}/{probe}: no characterised charge")
                        continue
                    w /= 1e-15
                else:
                    got = written.get(cell, {}).get(probe)
                    if got is None:
                        misses.append(f"{t.tag} {cell}/{probe}: not in the written Liberty")
                        continue
                    w = got[edge] * unit_ff
                    figure = f"{edge}_capacitance"
                ok = within(w, d)
                lines.append(f"| {cell} | {probe} | {figure} | {w:.4f} | {d:.4f} | {w - d:+.4f} | {'pass' if ok else 'MISS'} |")
                if not ok:
                    misses.append(f"{t.tag} {cell}/{probe} {figure}: characterised {w:.4f} fF, direct run {d:.4f} fF")
    return lines, misses


def write_report(targets: list[Target], flops: dict, second: list[dict]) -> Path | None:
    """build/reports/flop-constraints.md from a build's flops."""
    from .flop_report import report
    from .target import run_name
    runs = [{"configuration": t.tag, "run": run_name(), "flops": flops[t.tag],
             "second": [r for r in second if r["tag"] == t.tag]} for t in targets if flops.get(t.tag)]
    if not runs:
        return None
    path = build_dir() / "reports" / "flop-constraints.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(runs))
    return path
