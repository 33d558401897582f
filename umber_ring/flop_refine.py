from __future__ import annotations

from dataclasses import dataclass, field

from . import flop_deck, flop_pulse, nldm
from .constraint import RESOLUTION
from .flop_deck import Point
from .flop_scenarios import Scenario, all_scenarios
from .flop_sweep import FlopBuildError, FlopWork
from .flop_gate import gate_point

# constraint bisections of one configuration's flops, the shipped grid, refinement, the drawable
# minimum's search and the gate points together; a build that would pass it stops by name
MAX_BISECTIONS = 2000


@dataclass
class ConstraintTable:
    """One written constraint table of a flop: every sensitising state's scenario run at each of
    its points, the larger written. Two-axis tables refine by nldm.Table's rule; a pulse width's
    one axis first finds the slew where the drawable minimum takes over, inserts it, and refines
    below it only. The gate point is run by every scenario and never refined on."""
    w: FlopWork
    key: tuple                   # (pin, related_pin, timing_type, table)
    scenarios: list[Scenario]
    variables: tuple             # the template's, read
    kit: tuple                   # (related, constrained or None), the shipped index, library units
    table: nldm.Table | None = None                  # two-axis: index_1 related, index_2 constrained
    pulse_index: list[float] = field(default_factory=list)
    data: dict = field(default_factory=dict)         # {scenario label: {(related, constrained): row}}
    known: tuple | None = None   # the last grid whose every point is known, for seeds
    gate: tuple | None = None
    gates: dict = field(default_factory=dict)        # {scenario label: row}
    crossover: dict | None = None
    inserted: int = 0            # a pulse width's refinement insertions
    missed: str | None = None
    before: float | None = None  # s, the largest centre error of the shipped grid
    after: float | None = None   # s, of the written grid
    bisections: int = 0
    rounds: int = 0
    done: bool = False

    @property
    def name(self) -> str:
        pin, rp, ttype, table = self.key
        return f"{self.w.tag} {self.w.cell} {pin} {ttype} {table} from {rp}"

    @property
    def pulse(self) -> bool:
        return self.kit[1] is None

    def grid(self) -> list[tuple[float, float | None]]:
        if self.pulse:
            return [(x, None) for x in self.pulse_index]
        return [(x, y) for x in self.table.index_1 for y in self.table.index_2]

    def merged(self) -> dict:
        """{point: (value s, least)} where every scenario has run: the larger value, and whether
        every scenario's run was the narrowest pulse drawn."""
        runs = [self.data.get(sc.label(), {}) for sc in self.scenarios]
        pts = set.intersection(*(set(r) for r in runs))
        return {p: (max(r[p]["value_s"] for r in runs), all(r[p].get("least", False) for r in runs)) for p in pts}

    def values(self) -> dict:
        """{point: the larger value} in library time units, as nldm.Table's bound takes them."""
        ts = self.w.t.hdr.time_scale()
        return {p: v / ts for p, (v, _) in self.merged().items()}

    def least(self, slew: float) -> float:
        """s, the narrowest pulse the deck draws at a slew, as its bracket's near end takes it."""
        sc = self.scenarios[0]
        return flop_deck.least_width(self.w.hdr, slew, sc.rising) + RESOLUTION

    # points to run

    def required(self) -> set:
        if self.done or self.missed:
            return set()
        if not self.pulse:
            return self.table.required(self.values())
        pts = set(self.grid())
        if self.crossover is not None and not self.crossover["done"]:
            pts.add((self.crossover["trial"], None))
        if self.crossover is None or self.crossover["done"]:
            idx = self.refined_axis()
            pts |= {(nldm.mid(a, b), None) for a, b in zip(idx, idx[1:])}
        return pts

    def refined_axis(self) -> list[float]:
        """A pulse width's index values that refinement works on: those up to the slew where the
        drawable minimum takes over; every one where it never does."""
        top = self.crossover["hi"] if self.crossover else None
        if top is None and self.kit_least():
            return []
        return [x for x in self.pulse_index if top is None or x <= top]

    def kit_least(self) -> bool:
        m = self.merged()
        return all(m[(x, None)][1] for x in self.kit[0])

    def seed(self, sc: Scenario, p: tuple) -> float | None:
        """A scenario's value at a new point, bilinear on the last grid it knows whole."""
        if self.pulse or self.known is None:
            return None
        i1, i2 = self.known
        mine = self.data.get(sc.label(), {})
        try:
            v = [[mine[(x, y)]["value_s"] for y in i2] for x in i1]
        except KeyError:
            return None
        return nldm.bilinear(i1, i2, v, p[0], p[1])

    def jobs(self) -> list[tuple[tuple, tuple]]:
        """(job, key) of each scenario's points still to run, and of the gate point."""
        out = []
        want = self.required()
        for sc in self.scenarios:
            miss = sorted(want - set(self.data.get(sc.label(), {})), key=lambda p: (p[0], p[1] or 0.0))
            if miss:
                out.append((self.job(sc, miss, f"refinement round {self.rounds + 1}", [self.seed(sc, p) for p in miss]),
                            (self, "point", sc, miss)))
        if self.gate is not None:
            for sc in self.scenarios:
                if sc.label() not in self.gates:
                    out.append((self.job(sc, [self.gate], "gate", None), (self, "gate", sc, [self.gate])))
        return out

    def job(self, sc: Scenario, pts: list, what: str, seeds: list | None) -> tuple:
        w = self.w
        points = [Point(x, x if y is None else y, w.load) for x, y in pts]
        return (f"{w.tag} {w.cell} {sc.label()} {what} ({len(pts)} points)", flop_deck.run,
                (sc, points, w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs, w.t.corner, w.models, w.cq,
                 flop_deck.step_for(sc.kind), f"{w.tag}.{what.replace(' ', '')}", "secant",
                 None if seeds is None or all(s is None for s in seeds) else seeds))

    def take(self, kind: str, sc: Scenario, pts: list, rows: list[dict]) -> None:
        if len(rows) != len(pts):
            raise FlopBuildError(f"{self.name} {sc.label()}: {len(rows)} results for {len(pts)} points")
        self.bisections += len(pts)
        if kind == "gate":
            self.gates[sc.label()] = rows[0]
            return
        mine = self.data.setdefault(sc.label(), {})
        for p, r in zip(pts, rows):
            mine[p] = r

    # refinement

    def step(self) -> None:
        """One refinement step where the points it reads are known."""
        if self.done or self.missed:
            return
        if self.pulse:
            return flop_pulse.step(self)
        vals = self.values()
        if not self.table.required(vals) <= set(vals):
            return
        ts = self.w.t.hdr.time_scale()
        self.known = (list(self.table.index_1), list(self.table.index_2))
        errs = self.table.centre_errors(vals)
        worst = max((e for _, _, e, _ in errs), key=abs) * ts if errs else 0.0
        if self.before is None:
            self.before = worst
        try:
            inserted = self.table.refine(vals, self.name)
        except nldm.RefineError as e:
            if not self.w.t.excluded:
                raise
            self.missed = str(e)
            return
        if not inserted:
            self.after = worst
            self.done = True

    # results

    def records(self) -> list[dict]:
        """Each scenario's run at every point of the written grid, as the results file holds a
        constraint table (flop_build.collect's form)."""
        pin, rp, ttype, table = self.key
        k1, k2 = self.kit
        grid = self.grid()
        out = []
        for sc in self.scenarios:
            mine = self.data.get(sc.label(), {})
            pts = []
            for p in grid:
                r = mine.get(p)
                if r is None:
                    raise FlopBuildError(f"{self.name} {sc.label()}: no run at {p[0]:g}, {p[1]}")
                pts.append(dict(r) | {"kit_s": self.kit_value(p)})
            out.append({"cell": self.w.cell, "scenario": sc.label(), "kind": sc.kind, "pin": pin, "related_pin": rp,
                        "timing_type": ttype, "table": table, "levels": dict(sc.levels),
                        "template": self.w.tables[self.key].template, "points": pts,
                        "kit_index_1": list(k1), "kit_index_2": None if k2 is None else list(k2)})
        return out

    def kit_value(self, p: tuple) -> float | None:
        k = self.w.tables[self.key]
        x, y = p
        if x not in list(k.related) or (y is not None and y not in list(k.constrained)):
            return None
        return flop_deck.kit_value(k, {"related_slew": x, "constrained_slew": y}) * self.w.t.hdr.time_scale()

    def summary(self) -> dict:
        pin, rp, ttype, table = self.key
        k1, k2 = self.kit
        if self.pulse:
            i1, i2 = self.pulse_index, None
        else:
            i1, i2 = self.table.index_1, self.table.index_2
        gate = None
        if self.gate is not None and len(self.gates) == len(self.scenarios):
            label, row = max(self.gates.items(), key=lambda kv: kv[1]["value_s"])
            gate = {"related_slew": self.gate[0], "constrained_slew": self.gate[1], "value_s": row["value_s"],
                    "scenario": label, "runs": row.get("runs", {})}
        return {"pin": pin, "related_pin": rp, "timing_type": ttype, "table": table,
                "kit_index_1": list(k1), "kit_index_2": None if k2 is None else list(k2),
                "index_1": list(i1), "index_2": None if i2 is None else list(i2),
                "added_1": [x for x in i1 if x not in k1], "added_2": [] if i2 is None else [y for y in i2 if y not in k2],
                "crossover": None if self.crossover is None else {k: v for k, v in self.crossover.items() if k != "trial"},
                "before_s": self.before, "after_s": self.after, "gate": gate, "missed": self.missed,
                "bisections": self.bisections, "rounds": self.rounds}


def tables_of(ws: list[FlopWork], flops: dict) -> list[ConstraintTable]:
    """The constraint tables of every flop, their shipped grid's runs taken from the first batch
    (flop_build.collect)."""
    from .header import templates
    out = []
    for w in ws:
        tmpl = templates(w.t.hdr.text)
        rows = {r["scenario"]: r for r in flops[w.tag][w.cell]["constraints"]}
        by: dict[tuple, list[Scenario]] = {}
        for sc in all_scenarios(w.fk):
            by.setdefault((sc.pin, sc.related, sc.timing_type, sc.table), []).append(sc)
        for key, scs in by.items():
            k = w.tables[key]
            variables = tmpl.get(k.template)
            if variables is None:
                raise FlopBuildError(f"{w.tag} {w.cell} {key}: template {k.template} not in the header")
            kit = ([float(x) for x in k.related], None if k.constrained is None else [float(y) for y in k.constrained])
            t = ConstraintTable(w, key, scs, variables, kit)
            if kit[1] is None:
                t.pulse_index = list(kit[0])
            else:
                t.table = nldm.Table(" ".join(key[2:]), list(kit[0]), list(kit[1]), cap=flop_pulse.INSERT)
                t.known = (list(kit[0]), list(kit[1]))
                t.gate = gate_point(variables, kit[0], kit[1])
            for sc in scs:
                r = rows.get(sc.label())
                if r is None:
                    raise FlopBuildError(f"{w.tag} {w.cell}: no shipped-grid run of {sc.label()}")
                t.take("point", sc, [(p["related_slew"], p["constrained_slew"]) for p in r["points"]], r["points"])
            t.step()
            out.append(t)
    return out


class Refinement:
    """The constraint tables' rounds, run beside the other tables' (nldm.refine_all's also)."""

    def __init__(self, tables: list[ConstraintTable], limit: int = MAX_BISECTIONS):
        self.tables = tables
        self.limit = limit

    def batch(self) -> tuple[list, list]:
        pairs = [x for t in self.tables for x in t.jobs()]
        count(self.tables, pairs, self.limit)
        return [j for j, _ in pairs], [k for _, k in pairs]

    def take(self, keys: list, results: list) -> None:
        for (t, kind, sc, pts), rows in zip(keys, results):
            t.take(kind, sc, pts, rows)
        for t in {id(k[0]): k[0] for k in keys}.values():
            t.rounds += 1
            t.step()


def count(tables: list[ConstraintTable], pairs: list, limit: int = MAX_BISECTIONS) -> None:
    """Stops a configuration whose bisections, those run and those about to, would pass the limit."""
    by: dict[str, int] = {}
    for t in tables:
        by[t.w.tag] = by.get(t.w.tag, 0) + t.bisections
    for _, (t, _, _, pts) in pairs:
        by[t.w.tag] += len(pts)
    for tag, n in sorted(by.items()):
        if n > limit:
            raise FlopBuildError(f"{tag}: {n} constraint bisections would pass the limit of {limit} a configuration")


def finish(tables: list[ConstraintTable], flops: dict) -> list[str]:
    """Each table's runs into its flop's results, in place of the shipped grid's; returns the
    tables that did not refine (an excluded build's, listed)."""
    listed = []
    seen = set()
    for t in tables:
        d = flops[t.w.tag][t.w.cell]
        if id(d) not in seen:
            seen.add(id(d))
            d["constraints"], d["constraint_tables"] = [], []
        if t.missed:
            listed.append(t.missed)
        elif not t.done:
            raise FlopBuildError(f"{t.name}: refinement did not end")
        d["constraints"] += t.records()
        d["constraint_tables"].append(t.summary())
    return listed


def progress(t: ConstraintTable) -> str:
    """One line of a table's state after a round."""
    i1 = t.pulse_index if t.pulse else t.table.index_1
    i2 = [] if t.pulse else t.table.index_2
    state = "missed" if t.missed else ("done" if t.done else "refining")
    return f"{t.name}: {len(i1)} x {len(i2) or 1}, {t.bisections} bisections, {state}"
