from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import UmberError
from . import kit, ngspice
from .header import Header

ACCEPT_PCT = 5.0        # signoff arc_error_pct
ACCEPT_PS = 2.0         # signoff arc_error_ps
MAX_INSERT = 6          # per axis per table
T0 = 20e-12             # s, start of the input edge
HOLD = 1e-9             # s a three_state_enable output is pulled to its starting rail before the edge
PULL_S = 1e-3           # S, that pull
TMAX_MIN, TMAX_MAX = 0.5e-12, 5e-12   # s, bounds of the per-point time step
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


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
        their midpoint row or column. If that would take an axis past MAX_INSERT insertions, only
        the cells past the acceptance bound itself are served; if even those do not fit, or the
        cap is spent while a cell is still past the acceptance bound, RefineError names the table.
        Returns True if midpoints were inserted (the table then needs more points)."""
        errs = self.centre_errors(data)
        half = [e for e in errs if abs(e[2]) > half_bound(e[3])]
        full = [e for e in errs if abs(e[2]) > 2 * half_bound(e[3])]
        if not half:
            return False
        for cells in (half, full):
            s_new, c_new = self._proposal(data, cells)
            if (self.insertions[0] + len(s_new) <= MAX_INSERT and self.insertions[1] + len(c_new) <= MAX_INSERT):
                break
        else:
            worst = max(full, key=lambda e: abs(e[2]) / (2 * half_bound(e[3])))
            i, j, err, v = worst
            raise RefineError(
                f"{where} {self.name}: past {ACCEPT_PCT}% or {ACCEPT_PS} ps between points and the "
                f"insertions would exceed {MAX_INSERT} per axis (so far index_1 {self.insertions[0]}, "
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


@dataclass
class Sweep(ngspice.DeckContext):
    """One (cell, related_pin, side state, netlist, corner), each point one transient per edge."""
    name: str
    cell: str
    output: str
    related: str
    sense: str                 # positive_unate or negative_unate
    sides: dict[str, int]
    ports: list[str]           # the subckt's port order
    c_max: float               # F, the last load of the shipped grid (sets the stop time)
    t_max_slew: float          # library time units, the last slew of the shipped grid
    timing_type: str = "combinational"
    # (related pin rising, output rising); for three_state_disable the output's level before
    edges: tuple[tuple[bool, bool], ...] = ()
    c_pin: float = 0.0         # F, the output's own pin capacitance, already in each index_2 value
    start: float | None = None # V, the output's initial condition (three_state_enable)
    hold: float | None = None  # V, the ideal source that holds the output (three_state_disable)

    def __post_init__(self):
        if not self.edges:
            pos = self.sense == "positive_unate"
            self.edges = ((True, pos), (False, not pos))

    def table_names(self, out_rising: bool) -> tuple[str, ...]:
        if self.timing_type == "three_state_disable":
            return ("cell_fall",) if out_rising else ("cell_rise",)
        edge = "rise" if out_rising else "fall"
        return (f"cell_{edge}", f"{edge}_transition")

    def tables(self) -> tuple[str, ...]:
        return tuple(n for _, o in self.edges for n in self.table_names(o))


def edge_start(sw: Sweep) -> float:
    """The input edge's start in s: after the pull of a three_state_enable output."""
    return T0 + (HOLD if sw.start is not None else 0.0)


def edge_pwl(hdr: Header, slew: float, rising: bool, vdd: float, t0: float = T0) -> tuple[str, float]:
    """PWL text of the input edge starting at t0, and the edge's full duration in s."""
    wave = hdr.input_waveform(slew)
    ts = hdr.time_scale()
    pts = [(0.0, 0.0 if rising else vdd)]
    for t, v in wave:
        pts.append((t0 + t * ts, (v if rising else 1 - v) * vdd))
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
    return text, wave[-1][0] * ts


def threshold_time(hdr: Header, slew: float, share: float) -> float:
    """The time in s from the start of the driver waveform to its crossing share of the swing."""
    wave = hdr.input_waveform(slew)
    t = np.array([p[0] for p in wave]) * hdr.time_scale()
    v = np.array([p[1] for p in wave])
    return float(np.interp(share, v, t))


def deck_load(sw: Sweep, hdr: Header, load: float) -> float:
    """The capacitor on the output, in F: the index value less the output's own pin capacitance,
    which OpenSTA counts in the net's total."""
    c = load * hdr.cap_scale() - sw.c_pin
    if not c > 0:
        raise UmberError(f"{sw.name}: index_2 {load:.7g} is not above the output's own {sw.c_pin:.4e} F")
    return c


def point_block(sw: Sweep, hdr: Header, name: str, slew: float, load: float, rising: bool, out_rising: bool) -> str:
    """The control lines of one transient: load and slew in library units."""
    t0 = edge_start(sw)
    pwl, full = edge_pwl(hdr, slew, rising, sw.vdd, t0)
    tmax = min(max(full / 50, TMAX_MIN), TMAX_MAX)
    f = hdr.floats
    in_th = f["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100 * sw.vdd
    if sw.timing_type == "three_state_disable":
        return ngspice.render("point_disable.sp", NAME=name, SLEW=f"{slew:.7g}", EDGE="rising" if rising else "falling",
                              HOLD=f"{sw.hold:.6g}", PWL=pwl, TMAX=f"{tmax:.3e}",
                              TSTOP=f"{T0 + full + 1e-9 + 2 * sw.t_max_slew * hdr.time_scale():.4e}",
                              T_PRE=f"{T0:.6e}", VIN_TH=f"{in_th:.6g}", IN_DIR="rise" if rising else "fall")
    c = deck_load(sw, hdr, load)
    # a generous bound: the transient stops as soon as the output is past its far threshold
    settle = 1e-9 + 10.0 * sw.t_max_slew * hdr.time_scale() * (c / sw.c_max)
    tstop = t0 + full + settle
    out_th = f["output_threshold_pct_rise" if out_rising else "output_threshold_pct_fall"] / 100 * sw.vdd
    edge = "rise" if out_rising else "fall"
    lo = f[f"slew_lower_threshold_pct_{edge}"] / 100 * sw.vdd
    hi = f[f"slew_upper_threshold_pct_{edge}"] / 100 * sw.vdd
    subs = dict(NAME=name, SLEW=f"{slew:.7g}", LOAD=f"{c:.6e}", EDGE="rising" if rising else "falling",
                PWL=pwl, TMAX=f"{tmax:.3e}", TSTOP=f"{tstop:.4e}", VIN_TH=f"{in_th:.6g}",
                IN_DIR="rise" if rising else "fall", VOUT_TH=f"{out_th:.6g}", OUT_DIR=edge,
                VT_FROM=f"{(lo if out_rising else hi):.6g}", VT_TO=f"{(hi if out_rising else lo):.6g}",
                STOP_CMP=">" if out_rising else "<", IN_PAST=f"{t0 + threshold_time(hdr, slew, in_th / sw.vdd) + tmax:.6e}",
                STOP_V=f"{(hi + 0.1 * sw.vdd if out_rising else lo - 0.1 * sw.vdd):.6g}")
    return ngspice.render("point.sp", **subs)


def output_lines(sw: Sweep) -> str:
    if sw.timing_type == "three_state_disable":
        return f"* the output held by an ideal source; its current is the driver's\nVHOLD out 0 {sw.hold:.6g}"
    lines = "CLOAD out 0 1f"
    if sw.start is not None:
        # From the DC state with the driver off, a pull takes the output to the rail it leaves
        # and lets go as the edge starts. A DC start at that rail would settle the driver's stack
        # node instead (1.41 V against 1.18 V in hd einvp_2), 3 ps slower at a 1.2 ns edge.
        lines += (f"\nVPULLG pullg 0 PWL(0 0 10p {PULL_S:g} {HOLD:.4e} {PULL_S:g} {HOLD + 10e-12:.4e} 0)"
                  f"\nBPULL out 0 i=v(pullg)*(v(out)-{sw.start:.6g})")
    return lines


def sweep_deck(sw: Sweep, hdr: Header, points: list[tuple[float, float]]) -> tuple[str, list[str]]:
    """Deck text and expected figure names for points [(slew, load)] in library units."""
    blocks, expect = [], []
    for k, (s, c) in enumerate(points):
        for rising, out_rising in sw.edges:
            name = f"p{k}{'r' if rising else 'f'}"
            blocks.append(point_block(sw, hdr, name, s, c, rising, out_rising))
            expect += [f"{name}_d"] if sw.timing_type == "three_state_disable" else [f"{name}_d", f"{name}_t"]
    nodes = {sw.related: "in", sw.output: "out", **{p: f"s_{p.lower()}" for p in sw.sides}}
    ports = kit.connect(sw.ports, nodes)
    sides = "\n".join(f"V{p} s_{p.lower()} 0 {v * sw.vdd:g}" for p, v in sorted(sw.sides.items())) or "* (none)"
    state = ", ".join(f"{p}={v}" for p, v in sorted(sw.sides.items())) or "none"
    text = ngspice.render("arc.sp", CELL=sw.cell, RELATED=sw.related, OUTPUT=sw.output, STATE=state,
                          TIMING_TYPE=sw.timing_type, NETLIST=sw.netlist, CORNER=sw.corner, PROCESS=sw.process,
                          VDD=f"{sw.vdd:g}", TEMP=f"{sw.temp:g}", MODELS=sw.models, NETLIST_FILE=sw.netlist_file,
                          SIDES=sides, PORTS=ports, OUTPUT_LINES=output_lines(sw), POINTS="\n".join(blocks))
    return text, expect


def simulate(folder: Path, sw: Sweep, hdr: Header, points: list[tuple[float, float]], round_no: int):
    """Job body: write and run one deck; return {(slew, load): {table: ns}}. A disable sweep's
    figures do not depend on the load, so each slew is simulated once."""
    sims = sorted({(s, points[0][1]) for s, _ in points}) if sw.timing_type == "three_state_disable" else points
    text, expect = sweep_deck(sw, hdr, sims)
    deck = Path(folder) / f"{sw.name}.r{round_no}.sp"
    deck.write_text(text)
    vals = ngspice.run(deck, expect)
    ts = hdr.time_scale()
    got: dict[tuple[float, float], dict[str, float]] = {}
    for k, p in enumerate(sims):
        row = {}
        for rising, out_rising in sw.edges:
            name = f"p{k}{'r' if rising else 'f'}"
            delay, *slew = sw.table_names(out_rising)
            row[delay] = vals[f"{name}_d"] / ts
            if slew:
                row[slew[0]] = vals[f"{name}_t"] / ts / hdr.derate
        got[p] = row
    if sw.timing_type == "three_state_disable":
        by_slew = {s: row for (s, _), row in got.items()}
        return {p: dict(by_slew[p[0]]) for p in points}
    return got
