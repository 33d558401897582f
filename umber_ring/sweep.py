from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import UmberError
from . import kit, ngspice
from .header import Header

T0 = 20e-12             # s, start of the input edge
HOLD = 1e-9             # s a three_state_enable output is pulled to its starting rail before the edge
PULL_S = 1e-3           # S, that pull
TMAX_MIN, TMAX_MAX = 0.5e-12, 5e-12   # s, bounds of the per-point time step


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
    """{(slew, load): {table: ns}} of one deck. A disable sweep's figures do not depend on the
    load, so each slew is simulated once."""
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
