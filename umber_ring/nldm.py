from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import UmberError
from . import capacitance, kit, tristate
from .logic import SideState
from .cells import TristateArc
from .sweep import Sweep, simulate
from .target import Target, models

ACCEPT_PCT = 5.0        # signoff arc_error_pct
ACCEPT_PS = 2.0         # signoff arc_error_ps
MAX_INSERT = 6          # per axis per table
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LOAD_OFFSET = 0.5e-15   # F, the kit's own offset of a three-state output's first index_2 above C_Z
MERGE_REL = 1e-8        # an operating point this close to an index value is that value (7 digits)


class RefineError(UmberError):
    pass


def mid(a: float, b: float) -> float:
    """Linear midpoint, rounded to 7 significant digits so that the written index is the simulated one."""
    return float(f"{(a + b) / 2:.7g}")


def _interval(axis: np.ndarray, x: float) -> int:
    """Index i of the interval [axis[i], axis[i+1]] used for x; outside the axis, the end interval
    (OpenSTA extrapolates linearly from the two end points)."""
    n = len(axis)
    if n < 2:
        raise ValueError("an axis needs two points")
    i = int(np.searchsorted(axis, x, side="right")) - 1
    return min(max(i, 0), n - 2)


def bilinear(index_1, index_2, values, x1: float, x2: float) -> float:
    """Bilinear interpolation (and linear extrapolation) of a table at (x1, x2), as OpenSTA's
    TableModel does for a two-axis table."""
    a1, a2, v = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if v.shape != (len(a1), len(a2)):
        raise ValueError(f"values {v.shape} do not fit index {len(a1)} x {len(a2)}")
    i, j = _interval(a1, x1), _interval(a2, x2)
    dx1 = (x1 - a1[i]) / (a1[i + 1] - a1[i])
    dx2 = (x2 - a2[j]) / (a2[j + 1] - a2[j])
    return float((1 - dx1) * (1 - dx2) * v[i, j] + dx1 * (1 - dx2) * v[i + 1, j]
                 + (1 - dx1) * dx2 * v[i, j + 1] + dx1 * dx2 * v[i + 1, j + 1])


def half_bound(value_ns: float) -> float:
    """Half the acceptance bound, in ns: 2.5% or 1 ps, the larger."""
    return max(abs(value_ns) * ACCEPT_PCT / 200.0, ACCEPT_PS / 2000.0)


@dataclass
class Table:
    name: str
    index_1: list[float]
    index_2: list[float]
    insertions: list[int] = field(default_factory=lambda: [0, 0])
    cap: int | None = None        # insertions per axis, MAX_INSERT where None

    def required(self, data: dict[tuple[float, float], float]) -> set[tuple[float, float]]:
        """The points refine() reads: every grid point and cell centre, and, once those are known,
        the edge midpoints of each cell whose centre errs past half the bound. Grid points and
        centres come first, so an edge midpoint is simulated only where an insertion may need it."""
        S, C = self.index_1, self.index_2
        pts = {(x, y) for x in S for y in C}
        pts |= {(mid(S[i], S[i + 1]), mid(C[j], C[j + 1])) for i in range(len(S) - 1) for j in range(len(C) - 1)}
        if not pts <= set(data):
            return pts
        for i, j, e, v in self.centre_errors(data):
            if abs(e) > half_bound(v):
                sm, cm = mid(S[i], S[i + 1]), mid(C[j], C[j + 1])
                pts |= {(sm, C[j]), (sm, C[j + 1]), (S[i], cm), (S[i + 1], cm)}
        return pts

    def values(self, data: dict[tuple[float, float], float]) -> np.ndarray:
        return np.array([[data[(s, c)] for c in self.index_2] for s in self.index_1])

    def centre_errors(self, data: dict[tuple[float, float], float]) -> list[tuple[int, int, float, float]]:
        """(i, j, error, value) at the centre of every grid cell: the simulated value less the
        bilinear value of the cell's four corners, in library time units."""
        S, C = self.index_1, self.index_2
        out = []
        for i in range(len(S) - 1):
            sm = mid(S[i], S[i + 1])
            for j in range(len(C) - 1):
                cm = mid(C[j], C[j + 1])
                corners = np.array([[data[(S[i], C[j])], data[(S[i], C[j + 1])]],
                                    [data[(S[i + 1], C[j])], data[(S[i + 1], C[j + 1])]]])
                v = data[(sm, cm)]
                out.append((i, j, v - bilinear([S[i], S[i + 1]], [C[j], C[j + 1]], corners, sm, cm), v))
        return out

    def _proposal(self, data, cells) -> tuple[set[float], set[float]]:
        """Midpoints to insert for the failing cells: on the axis whose edge midpoints err past half
        the bound, or on both where neither edge does (the error is in the twist)."""
        S, C = self.index_1, self.index_2
        s_new, c_new = set(), set()
        for i, j, _, _ in cells:
            sm, cm = mid(S[i], S[i + 1]), mid(C[j], C[j + 1])
            es = max(abs(data[(sm, C[j + k])] - (data[(S[i], C[j + k])] + data[(S[i + 1], C[j + k])]) / 2)
                     - half_bound(data[(sm, C[j + k])]) for k in (0, 1))
            ec = max(abs(data[(S[i + k], cm)] - (data[(S[i + k], C[j])] + data[(S[i + k], C[j + 1])]) / 2)
                     - half_bound(data[(S[i + k], cm)]) for k in (0, 1))
            if es > 0 or ec <= 0:
                s_new.add(sm)
            if ec > 0 or es <= 0:
                c_new.add(cm)
        return s_new, c_new

    def refine(self, data: dict[tuple[float, float], float], where: str) -> bool:
        """One refinement step. Cells whose centre errs past half the acceptance bound ask for
        their midpoint row or column. If that would take an axis past the cap (MAX_INSERT) of insertions, only
        the cells past the acceptance bound itself are served; if even those do not fit, or the
        cap is spent while a cell is still past the acceptance bound, RefineError names the table.
        Returns True if midpoints were inserted (the table then needs more points)."""
        cap = MAX_INSERT if self.cap is None else self.cap
        errs = self.centre_errors(data)
        half = [e for e in errs if abs(e[2]) > half_bound(e[3])]
        full = [e for e in errs if abs(e[2]) > 2 * half_bound(e[3])]
        if not half:
            return False
        for cells in (half, full):
            s_new, c_new = self._proposal(data, cells)
            if self.insertions[0] + len(s_new) <= cap and self.insertions[1] + len(c_new) <= cap:
                break
        else:
            worst = max(full, key=lambda e: abs(e[2]) / (2 * half_bound(e[3])))
            i, j, err, v = worst
            raise RefineError(
                f"{where} {self.name}: past {ACCEPT_PCT}% or {ACCEPT_PS} ps between points and the "
                f"insertions would exceed {cap} per axis (so far index_1 {self.insertions[0]}, "
                f"index_2 {self.insertions[1]}; {len(full)} cell(s) miss; worst at index_1 "
                f"{self.index_1[i]:.7g}..{self.index_1[i + 1]:.7g}, index_2 {self.index_2[j]:.7g}.."
                f"{self.index_2[j + 1]:.7g}: {err * 1000:+.2f} ps on {v * 1000:.2f} ps)")
        if not s_new and not c_new:
            return False
        self.insertions[0] += len(s_new)
        self.insertions[1] += len(c_new)
        self.index_1 = sorted(set(self.index_1) | s_new)
        self.index_2 = sorted(set(self.index_2) | c_new)
        return True

    def near_misses(self, data) -> list[tuple[float, float, float, float]]:
        """Centres still past half the bound (within the bound itself): (slew, load, error, value)."""
        return [(mid(self.index_1[i], self.index_1[i + 1]), mid(self.index_2[j], self.index_2[j + 1]), e, v)
                for i, j, e, v in self.centre_errors(data) if abs(e) > half_bound(v)]


# the sweeps of a target

@dataclass
class SweepState:
    sweep: Sweep
    state: SideState | TristateArc
    tables: dict[str, Table]
    data: dict[tuple[float, float], dict[str, float]] = field(default_factory=dict)
    rounds: int = 0
    missed: dict[str, str] = field(default_factory=dict)    # table -> why it did not refine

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

    def column(self, name: str) -> dict[tuple[float, float], float]:
        return {k: v[name] for k, v in self.data.items()}


def adjust_loads(index_2: list[float], c_pin: float) -> tuple[list[float], list[tuple[float, float]], list[float]]:
    """index_2 kept strictly increasing above the output's own capacitance c_pin (both in library
    units): the first value not above c_pin moves to c_pin + LOAD_OFFSET and the others not above
    it are dropped. Returns the grid, the move as [(old, new)] and the dropped values."""
    below = [x for x in index_2 if x <= c_pin]
    if not c_pin or not below:
        return list(index_2), [], []
    target = float(f"{c_pin + LOAD_OFFSET / 1e-12:.7g}")
    out = sorted({x for x in index_2 if x > c_pin} | {target})
    return out, [(below[0], target)], below[1:]


def arcs_of(ck) -> list[tuple]:
    """(output, pin, timing_type, state, table names) of every arc of a cell kind."""
    arcs = [(o, pin, "combinational", st, TABLES) for o, pin, st in ck.arcs()]
    return arcs + [(a.output, a.pin, a.timing_type, a, a.tables()) for a in ck.tristate_arcs()]


def make_sweeps(t: Target, c_pins: dict[tuple[str, str], float] | None = None,
                timing_types: tuple[str, ...] | None = None) -> list[SweepState]:
    """Every sweep of the target, or those of the timing types given. c_pins: {(cell, output): F}
    of the three-state outputs; a disable sweep, whose load does not matter, may go without."""
    c_pins = c_pins or {}
    c = kit.corner(t.corner)
    out = []
    for kind, cell, ck in t.each_cell():
        common = dict(cell=cell, ports=t.ports[cell], netlist_file=str(t.netlists[cell]), netlist=t.netlist,
                      corner=t.corner, process=c.process, vdd=c.vdd, temp=c.temp, models=models(c.process))
        for o, pin, ttype, st, names in arcs_of(ck):
            if timing_types is not None and ttype not in timing_types or ttype in t.skip.get(kind, ()):
                continue
            c_pin = c_pins.get((cell, o), 0.0)
            if o in ck.three_state and not c_pin and ttype != "three_state_disable":
                raise UmberError(f"{cell}/{o}: three-state output without its measured capacitance")
            tables = {}
            for tname in names:
                g = t.grids[cell].get((o, pin, ttype, tname))
                if g is None:
                    raise UmberError(f"{cell}: the shipped Liberty has no {ttype} {tname} grid for {pin} -> {o}")
                i2, _, _ = adjust_loads([float(x) for x in g.index_2], c_pin / t.hdr.cap_scale())
                tables[tname] = Table(tname, [float(x) for x in g.index_1], i2)
            first = next(iter(tables.values()))
            size = dict(c_max=max(first.index_2) * t.hdr.cap_scale(), t_max_slew=max(first.index_1), c_pin=c_pin)
            name = f"{t.tag}.{cell}.{pin}.{st.label()}"
            if ttype == "combinational":
                sw = Sweep(name=name, output=o, related=pin, sense=st.sense, sides=dict(st.values), **common, **size)
            else:
                sw = Sweep(name=name, output=o, related=pin, sense="positive_unate" if st.pin_rising else "negative_unate",
                           sides=dict(st.state), timing_type=ttype, edges=((st.pin_rising, st.out_high),),
                           start=(0.0 if st.out_high else c.vdd) if ttype == "three_state_enable" else None,
                           hold=tristate.hold_level(c.vdd, st.out_high) if ttype == "three_state_disable" else None,
                           **common, **size)
            out.append(SweepState(sw, st, tables))
    return out


def moved_loads(t: Target, states: list[SweepState]) -> tuple[dict, dict]:
    """({cell: [(old, new)]}, {cell: [dropped]}) of the index_2 values that a three-state output's
    own capacitance moved or dropped."""
    moved, dropped = {}, {}
    for s in states:
        sw = s.sweep
        if sw.c_pin:
            g = t.grids[sw.cell][(sw.output, sw.related, sw.timing_type, next(iter(s.tables)))]
            _, mv, dr = adjust_loads([float(x) for x in g.index_2], sw.c_pin / t.hdr.cap_scale())
            if mv:
                moved[sw.cell] = mv
            if dr:
                dropped[sw.cell] = dr
    return moved, dropped


def target_sweeps(targets: list[Target], slews: dict, caps: dict) -> tuple[list, dict]:
    """Every sweep of every target at its three-state outputs' written capacitance, and each
    target's extra results: moved loads, chain slews and operating points."""
    states, extra = [], {}
    for t in targets:
        c_pins = capacitance.c_pins_of(t, caps[t.tag])
        for (cell, o), c in c_pins.items():
            print(f"{t.tag} {cell}/{o}: written capacitance {c / 1e-15:.4f} fF")
        mine = make_sweeps(t, c_pins)
        moved, dropped = moved_loads(t, mine)
        extra[t.tag] = {"moved_loads": moved, "dropped_loads": dropped, "chain_slews": slews[t.tag],
                        "operating_points": operating_points(t, slews[t.tag], caps[t.tag], c_pins)}
        states += [(t, s) for s in mine]
    return states, extra


# simulation and refinement

def simulate_all(todo: list[tuple[Target, SweepState, list]], run: Callable, what: Callable,
                 extra: list | None = None) -> list:
    """Simulate the points of todo; extra jobs (the flops') run in the same pool, their results
    returned."""
    batch = [(f"{s.sweep.name} {what(s, p)}", simulate, (s.sweep, t.pin_header(s.sweep.cell, s.sweep.related), p, s.rounds + 1))
             for t, s, p in todo]
    res = run(batch + list(extra or []))
    for (t, s, p), r in zip(todo, res):
        s.data.update(r)
        s.rounds += 1
    return res[len(batch):]


def refine_all(states: list[tuple[Target, SweepState]], run: Callable, also=None) -> None:
    """Simulate what the tables need and refine; repeat while a table inserted a row or column.
    run: the pool's, a batch of jobs to their results. also: the flops' rounds (flop_sweep.Rounds),
    whose jobs run in the same batches."""
    while True:
        todo = [(t, s, s.needed()) for t, s in states]
        todo = [x for x in todo if x[2]]
        extra, keys = also.batch() if also is not None else ([], [])
        if not todo and not extra:
            return
        got = simulate_all(todo, run, lambda s, p: f"round {s.rounds + 1} ({len(p)} points)", extra)
        if extra:
            also.take(keys, got)
        for t, s in states:
            s.needed()
            for tname, tb in s.tables.items():
                col = s.column(tname)
                if tname in s.missed or not tb.required(col) <= set(col):
                    continue
                try:
                    tb.refine(col, s.sweep.name)
                except RefineError as e:
                    # an excluded build measures what is left out, so its misses are kept
                    if not t.excluded:
                        raise
                    s.missed[tname] = str(e)


def near_misses(states: list[tuple[Target, SweepState]]) -> dict[tuple[str, str], list]:
    """{(sweep, table): centres} of the centres between half the bound and the bound."""
    out = {}
    for _, s in states:
        for n, tb in s.tables.items():
            got = tb.near_misses(s.column(n))
            if got:
                out[(s.sweep.name, n)] = got
    return out


def summary(s: SweepState, near: dict) -> list[str]:
    ins = {n: tb.insertions for n, tb in s.tables.items()}
    out = [f"  {s.sweep.name}: {s.rounds} deck(s), insertions (index_1, index_2) {ins}"]
    for n in s.tables:
        if (s.sweep.name, n) in near:
            sl, ld, e, v = max(near[(s.sweep.name, n)], key=lambda x: abs(x[2]) / half_bound(x[3]))
            out.append(f"    {n}: {len(near[(s.sweep.name, n)])} centre(s) between half the bound and the bound; "
                       f"largest {e * 1000:+.2f} ps on {v * 1000:.2f} ps at {sl:.7g} ns, {ld:.7g} pF")
    return out


# operating points

def operating_points(t: Target, slews: dict, caps: dict, c_pins: dict) -> dict[str, tuple[list[float], list[float]]]:
    """{cell: (index_1 values, index_2 values)} in library units: the characteristic slews of
    both edges, and the fan-out-of-one load of each edge as OpenSTA sums it (the chain pin's
    rise_capacitance or fall_capacitance, and a three-state output's own capacitance)."""
    out = {}
    for _, cell, ck in t.each_cell():
        own = sum(v for (c, _), v in c_pins.items() if c == cell)
        loads = [float(f"{(caps[cell][ck.chain_pin][e] + own) / t.hdr.cap_scale():.7g}") for e in ("rise", "fall")]
        out[cell] = (sorted(set(slews[cell].values())), sorted(set(loads)))
    return out


def merge_index(index: list[float], new: list[float]) -> list[float]:
    """index with the values of new that lie past MERGE_REL of every value it has."""
    extra = {x for x in new if all(abs(x - y) > MERGE_REL * abs(y) for y in index)}
    return sorted(set(index) | extra)


def insert_points(states: list[tuple[Target, SweepState]], points: dict[str, dict], run: Callable,
                  extra: list | None = None) -> list:
    """Each cell's operating points join its tables' indices after refinement; the grid points
    they add are simulated in one more deck per sweep. extra: jobs run beside them, whose results
    are returned."""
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
    return simulate_all(todo, run, lambda s, p: f"operating points ({len(p)} points)", extra)
