from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import constraint, kit, ngspice
from .constraint import DEGRADE
from .flop import INIT_SLEW, edge_points, pwl_lines
from .flop_scenarios import FlopDeckError, Scenario
from .header import Header
from .sweep import threshold_time

MARGIN = 50e-12          # s between the set-up events of a constraint run
ABSTOL = ".option abstol=1e-10"
SETTLE = 2.0             # Q must be within 10% of its rail this many bounded clock-to-Q delays after the clock
KINDS = ("setup", "hold", "recovery", "removal", "pulse")
# each kind's largest step, at most constraint.STEP_MAX: halving 5 ps moved hd sdfrtp_1's D setup at
# the fastest edges by 0.55 ps, halving 4 ps by 0.18 ps (tests/test_flop_deck.py holds each kind to 0.5 ps)
SEED_ONE = 256e-12        # s, half the width of a bracket seeded by one neighbour's value
SEED_SUM = 64e-12         # s, half the width of one seeded by v(i, 0) + v(0, j) - v(0, 0)
SEED_TABLE = 32e-12       # s, half the width of one seeded by a refined table between its known points
STEPS = {"setup": 4e-12}
METHODS = ("secant", "halving")
# the first edge after the set-up pulse comes no sooner than this many windows (CQ.window) after
# it: 60 ps after it, hdll extracted's D falling setup at the fastest edges came out 13 ps longer
# than after 0.5 to 5 ns, and within 0.02 ps of those after 0.5 ns
WAIT = 1.0


def step_for(kind: str) -> float:
    return STEPS.get(kind, constraint.STEP_MAX)


@dataclass(frozen=True)
class CQ:
    """The shipped cell's clock-to-Q that sizes a deck: slowest, of all its rising_edge tables,
    starts the reference separation; window, the slowest at the deck's load, sizes the set-up
    pulse and the wait for Q where no clock-to-Q has been measured yet."""
    slowest: float     # s
    window: float      # s


@dataclass(frozen=True)
class Point:
    related_slew: float           # library time units
    constrained_slew: float
    load: float                   # F on Q


def start(sc: Scenario, hdr: Header, cq: CQ) -> tuple[list[str], list]:
    """The lines that store q_from by tret, and the clock's edges they take: a clock pulse of
    fast edges, a window wide, with tret WAIT windows and a margin after its falling edge.
    Recovery and removal hold the clear from the operating point on, so they start at once."""
    if not sc.init_clock:
        return [f"let tret = {MARGIN:.6e}"], []
    # the pulse is the shipped window, never a measured clock-to-Q: a clear pulse's measure is its
    # clear delay, shorter than the clock's least pulse
    fast = edge_points(hdr, INIT_SLEW)[-1][0]
    apply = [f"let tp1 = {MARGIN:.6e}", f"let tp2 = tp1 + {fast + cq.window:.6e}",
             f"let tret = tp2 + {fast + MARGIN + WAIT * cq.window:.6e}"]
    return apply, [("tp1", True, INIT_SLEW), ("tp2", False, INIT_SLEW)]


def blocks(sc: Scenario, pt: Point, hdr: Header, vdd: float, cq: CQ, step: float,
           tag: str) -> dict[str, list[str]]:
    """The apply, run, judge and measure blocks of one scenario at one point, for
    constraint.reference_control and constraint.bisect_control."""
    if sc.kind == "pulse":
        return pulse_blocks(sc, pt, hdr, vdd, cq, step, tag)
    f = hdr.floats
    up = sc.q_to == 1
    vth_out = f[f"output_threshold_pct_{'rise' if up else 'fall'}"] / 100 * vdd
    s_rel, s_con = pt.related_slew, pt.constrained_slew
    th_rel = threshold_time(hdr, s_rel, f["input_threshold_pct_rise"] / 100)
    # a falling edge is the rising waveform mirrored, so it crosses its threshold where the rising one
    # crosses the rest of the swing
    th_con = threshold_time(hdr, s_con, f["input_threshold_pct_rise"] / 100 if sc.rising
                            else 1 - f["input_threshold_pct_fall"] / 100)
    # hold and removal: the level to capture (hold, on a fast edge) leads the clock by the clock's
    # full ramp and twice the slowest clock-to-Q at the deck's load
    capture = start_of(Point(s_rel, INIT_SLEW, pt.load), hdr, cq.window)

    # q_from is stored by tret, then the pins of `first` go to their levels; before the
    # clock-to-Q is measured the slowest shipped one sizes the window
    first = dict(sc.first)
    # the clock and the constrained edge each start after tret, whichever comes first
    lead = max(th_rel, th_con)
    stored, clock = start(sc, hdr, cq)
    apply = ["let fresh = mref lt 1e-15", f"let cqw = {2 * cq.window:.6e} * fresh + 2 * mref"] + stored
    apply += [f"let tb = tret + {lead + MARGIN:.6e}"]
    if sc.kind in ("setup", "recovery"):
        apply += ["let tset = tb + (sep + abs(sep)) / 2", f"let tcon = tset - sep - {th_con:.6e}"]
    elif sc.kind in ("hold", "removal"):
        apply += [f"let tset = tb + {capture:.6e} + (abs(sep) - sep) / 2", f"let tcon = tset + sep - {th_con:.6e}"]
    else:
        raise FlopDeckError(f"{tag}: {sc.kind} is not built")
    # the run ends a window after the clock, or after the constrained edge where it comes later
    full_con = edge_points(hdr, s_con)[-1][0]
    late = f"(sep + abs(sep)) / 2 + {full_con - th_con:.6e} + " if sc.kind in ("hold", "removal") else ""
    apply += [f"let trel = tset - {th_rel:.6e}", f"let tstop = tset + {late}{MARGIN:.6e} + 1.5 * cqw"]
    # the reference's clock-to-Q is over before a hold or removal edge after the clock, so its runs stop there
    short = [f"let tstop = tset + {MARGIN:.6e} + 1.5 * cqw"] if late else []

    apply += pwl_lines(sc.clock, 0, clock + [("trel", True, s_rel)], hdr, vdd, tag)
    con = [("tcon", sc.rising, s_con)]
    if sc.kind == "hold":
        # the level to capture arrives on a fast edge a capture lead before the clock
        con.insert(0, ("tret", not sc.rising, INIT_SLEW))
    apply += pwl_lines(sc.pin, first[sc.pin], con, hdr, vdd, tag)

    judge, measure = judge_lines(sc, vdd, vth_out)
    return {"apply": apply, "run": run_lines(step), "judge": judge, "measure": measure, "short": short,
            "capture": capture_lines(sc, vdd, vth_out, measure)}


def run_lines(step: float) -> list[str]:
    # ngspice's last step can run out at the stop ("timestep too small") where the largest step
    # equals the print step, so the stop is a whole number of steps and the largest a shade below it;
    # at 0.998 of the step one transient of hdll plain's hold decks stopped as the clock's edge began
    # (and the bisection went on with a stale judgement), at 0.98 every deck of hdll ran through
    return [f"let tstop = ceil(tstop / {step:.6e}) * {step:.6e}", f"tran {step:.6e} $&tstop 0 {0.98 * step:.6e}"]


def judge_lines(sc: Scenario, vdd: float, vth_out: float) -> tuple[list[str], list[str]]:
    """The judge (ok) and the measure (m, from tset) of a run: Q past its output threshold by
    1.1 times the reference's clock-to-Q and within 10% of its rail from twice that to the stop,
    or, where it keeps its level, within 10% of that rail from tset on."""
    up = sc.q_to == 1
    rail = f"qlo > {0.9 * vdd:g}" if up else f"qhi < {0.1 * vdd:g}"
    if sc.q_from == sc.q_to:
        judge = ["meas tran qlo min v(q) from=$&tset to=$&tstop", "meas tran qhi max v(q) from=$&tset to=$&tstop"]
        cond = rail
    else:
        judge = [f"let tj = tset + {1 + DEGRADE:g} * mref", f"let tw = tset + {SETTLE * (1 + DEGRADE):g} * mref",
                 "meas tran qj find v(q) at=$&tj", "meas tran qlo min v(q) from=$&tw to=$&tstop",
                 "meas tran qhi max v(q) from=$&tw to=$&tstop"]
        cond = (f"qj > {vth_out:g} & " if up else f"qj < {vth_out:g} & ") + rail
    judge += [f"if {cond}", "let ok = 1", "else", "let ok = 0", "end"]
    # the crossing's time less tset: a trigger at=$&tset would take tset to six significant digits
    measure = [f"meas tran tq when v(q)={vth_out:g} td=$&tset {'rise' if up else 'fall'}=1", "let m = tq - tset"]
    return judge, measure


def capture_lines(sc: Scenario, vdd: float, vth_out: float, measure: list[str]) -> list[str]:
    """The measure where Q gets past its output threshold before the stop, since a measure that
    finds no crossing fails the deck; elsewhere m stays as it was set."""
    up = sc.q_to == 1
    return [f"meas tran qext {'max' if up else 'min'} v(q) from=$&tset to=$&tstop",
            f"if qext {'>' if up else '<'} {vth_out:g}"] + measure + ["end"]


def least_width(hdr: Header, slew: float, high: bool) -> float:
    """The narrowest pulse, threshold to threshold, whose second edge starts where the first ends."""
    f = hdr.floats
    full = edge_points(hdr, slew)[-1][0]
    th_r = threshold_time(hdr, slew, f["input_threshold_pct_rise"] / 100)
    th_f = threshold_time(hdr, slew, 1 - f["input_threshold_pct_fall"] / 100)
    return full - th_r + th_f if high else full - th_f + th_r


def pulse_blocks(sc: Scenario, pt: Point, hdr: Header, vdd: float, cq: CQ, step: float,
                 tag: str) -> dict[str, list[str]]:
    """A pulse of width sep (threshold to threshold) at the pin; tset is the clock's rising
    threshold (the pulse's first edge of a high clock pulse, its second of a low one) or the clear
    pin's first threshold."""
    f = hdr.floats
    s = pt.related_slew
    up = sc.q_to == 1
    vth_out = f[f"output_threshold_pct_{'rise' if up else 'fall'}"] / 100 * vdd
    th_r = threshold_time(hdr, s, f["input_threshold_pct_rise"] / 100)
    th_f = threshold_time(hdr, s, 1 - f["input_threshold_pct_fall"] / 100)
    full = edge_points(hdr, s)[-1][0]
    fast = edge_points(hdr, INIT_SLEW)[-1][0]
    capture = start_of(Point(s, INIT_SLEW, pt.load), hdr, cq.window)
    first = dict(sc.first)
    d = next(iter(first))
    stored, clock = start(sc, hdr, cq)
    apply = ["let fresh = mref lt 1e-15", f"let cqw = {2 * cq.window:.6e} * fresh + 2 * mref"] + stored
    (th_a, th_b) = (th_r, th_f) if sc.rising else (th_f, th_r)
    if sc.pin == sc.clock and sc.rising:
        # D = 1 arrives on a fast edge a capture lead before the pulse
        apply += [f"let tset = tret + {capture:.6e}", f"let ta = tset - {th_r:.6e}", f"let tz = tset + sep - {th_f:.6e}"]
        clock += [("ta", True, s), ("tz", False, s)]
        apply += pwl_lines(d, 0, [("tret", True, INIT_SLEW)], hdr, vdd, tag)
    elif sc.pin == sc.clock:
        # the clock goes high on a fast edge, D = 1 arrives while it is high, then the low pulse
        apply += [f"let tup = tret", f"let td = tup + {fast + MARGIN:.6e}", f"let ta = td + {fast + MARGIN:.6e}",
                  f"let tset = ta + {th_f:.6e} + sep", f"let tz = tset - {th_r:.6e}"]
        clock += [("tup", True, INIT_SLEW), ("ta", False, s), ("tz", True, s)]
        apply += pwl_lines(d, 0, [("td", True, INIT_SLEW)], hdr, vdd, tag)
    elif sc.clock_high:
        # the clock goes high on a fast edge and stores the state again before the clear pulse
        clock.append(("tret", True, INIT_SLEW))
        apply += [f"let tset = tret + {fast + MARGIN + th_a + cq.window:.6e}", f"let ta = tset - {th_a:.6e}",
                  f"let tz = tset + sep - {th_b:.6e}"]
        apply += pwl_lines(sc.pin, int(not sc.rising), [("ta", sc.rising, s), ("tz", not sc.rising, s)], hdr, vdd, tag)
    else:
        apply += [f"let tset = tret + {th_a + MARGIN:.6e}", f"let ta = tset - {th_a:.6e}",
                  f"let tz = tset + sep - {th_b:.6e}"]
        apply += pwl_lines(sc.pin, int(not sc.rising), [("ta", sc.rising, s), ("tz", not sc.rising, s)], hdr, vdd, tag)
    apply += pwl_lines(sc.clock, 0, clock, hdr, vdd, tag)
    # the run ends a window after the pulse's end or the clock's rising threshold, the later
    apply += [f"let tend = tz + {full + MARGIN:.6e}", f"let tstop = tset + {MARGIN:.6e} + 1.5 * cqw",
              "if tend + 1.5 * cqw > tstop", "let tstop = tend + 1.5 * cqw", "end"]
    judge, measure = judge_lines(sc, vdd, vth_out)
    return {"apply": apply, "run": run_lines(step), "judge": judge, "measure": measure, "short": [],
            "capture": capture_lines(sc, vdd, vth_out, measure)}


def start_of(pt: Point, hdr: Header, slowest_cq: float) -> float:
    f = hdr.floats
    return constraint.start_separation(pt.related_slew * hdr.time_scale(), pt.constrained_slew * hdr.time_scale(),
                                       slowest_cq, hdr.derate, f["slew_lower_threshold_pct_rise"] / 100,
                                       f["slew_upper_threshold_pct_rise"] / 100)


def seeds(points: list[Point]) -> list[tuple[str, float] | None]:
    """Each point's seed and half-width (constraint.bisect_control), from the values found at the
    points before it in the deck: with i the related and j the constrained slew's place on its
    axis, v(i, 0) + v(0, j) - v(0, 0) where all three came first, else the value at (i-1, j) or
    (i, j-1); the first point has none. A table is near additive in its two slews, so the sum
    takes the narrower bracket."""
    rel = sorted({p.related_slew for p in points})
    con = sorted({p.constrained_slew for p in points})
    done: dict[tuple[int, int], int] = {}
    out: list[tuple[str, float] | None] = []
    for k, p in enumerate(points):
        i, j = rel.index(p.related_slew), con.index(p.constrained_slew)
        if i and j and all(x in done for x in ((i, 0), (0, j), (0, 0))):
            out.append((f"found_{done[(i, 0)]} + found_{done[(0, j)]} - found_{done[(0, 0)]}", SEED_SUM))
        elif (i - 1, j) in done or (i, j - 1) in done:
            out.append((f"found_{done.get((i - 1, j), done.get((i, j - 1)))}", SEED_ONE))
        else:
            out.append(None)
        done[(i, j)] = k
    return out


def deck(sc: Scenario, points: list[Point], hdr: Header, cell: str, netlist_file: str, ports: list[str],
         inputs: list[str], corner: str, models: str, cq: CQ, step: float, tag: str, method: str = "secant",
         seed_values: list[float | None] | None = None) -> str:
    """One deck a scenario: each point's reference search, then its bracket narrowed, the models
    loaded once. secant: the Illinois steps of constraint.bisect_control where they apply (setup,
    recovery, the clock's pulses); halving: halving alone. seed_values (s, one a point or None):
    seeds taken from outside the deck, a refined table's value between its known points, each
    bracketed SEED_TABLE either side, in place of the seeds from the deck's own earlier points."""
    if method not in METHODS:
        raise FlopDeckError(f"{tag}: no constraint method {method!r} (known: {', '.join(METHODS)})")
    c = kit.corner(corner)
    nodes = {p: f"n_{p.lower()}" for p in inputs} | {"Q": "q"}
    levels = dict(sc.levels)
    lines = [f"* {cell} {sc.timing_type} {sc.table} of {sc.pin} against {sc.clock}, {dict(sc.levels)}, {tag}",
             f'.lib "{models}" {c.process}', f'.include "{netlist_file}"', f".temp {c.temp:g}", ".option seed=1",
             # the trapezoidal rule stops at some slow clock edges here ("timestep too small"), gear does not;
             # gear at the default abstol of 1 pA stopped on hdll plain's hold of D rising at 0.01 and 1.5 ns
             # (a quiet input's branch current as the clock's edge began), which 100 pA let through
             ".option method=gear", ABSTOL, "", f"VPWR vpwr 0 {c.vdd:g}", "VGND vgnd 0 0"]
    for p in inputs:
        v = dict(sc.first).get(p, levels.get(p, 0)) * c.vdd
        lines.append(f"V{p.lower()} {nodes[p]} 0 pwl(0 {v:g} 1 {v:g})")
    lines += [f"XDUT {kit.connect(ports, nodes)} {cell}", "CQ q 0 1f", "", ".control", "set num_threads=1"]
    # a pulse width's bracket starts at the narrowest pulse drawn, which a seed would pass by
    seeded = seeds(points) if sc.kind != "pulse" else [None] * len(points)
    if seed_values is not None and sc.kind != "pulse":
        if len(seed_values) != len(points):
            raise FlopDeckError(f"{tag}: {len(seed_values)} seeds for {len(points)} points")
        seeded = [None if v is None else (f"{v:.6e}", SEED_TABLE) for v in seed_values]
    for k, pt in enumerate(points):
        b = blocks(sc, pt, hdr, c.vdd, cq, step, tag)
        lines += [f"alter cq = {pt.load:.6e}"]
        if sc.q_from == sc.q_to:
            # Q keeps its level, so there is no clock-to-Q to settle: the bracket is the start separation
            lines += [f"let ref = {start_of(pt, hdr, cq.slowest):.6e}", "let mref = 0"]
        else:
            # where the reference's runs are whole, the last one is the bracket's far end too
            whole = not b["short"]
            lines += constraint.reference_control(start_of(pt, hdr, cq.slowest), b["apply"] + b["short"], b["run"],
                                                  b["measure"], suffix=f"_{k}", judge=b["judge"] if whole else None)
        # a pulse narrower than its edges' meeting is not drawn: the bracket's near end is that width;
        # the others' near end is the start separation on the other side of the edge
        near = (least_width(hdr, pt.related_slew, sc.rising) + constraint.RESOLUTION if sc.kind == "pulse"
                else -start_of(pt, hdr, cq.slowest))
        seed, width = seeded[k] or (None, 0.0)
        far_judged = sc.q_from != sc.q_to and whole
        by_secant = {}
        if method == "secant" and sc.secant:
            by_secant = {"measure": b["capture"], "limit": f"{1 + DEGRADE:g} * mref",
                         "far_measure": "mref" if far_judged else None}
        lines += constraint.bisect_control("ref", near, b["apply"], b["run"], b["judge"], suffix=f"_{k}",
                                           far_judged=far_judged, seed=seed, width=width, **by_secant)
        lines += [f"let found_{k} = hi"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct(folder: Path, sc: Scenario, pt: Point, sep: float, mref: float, hdr: Header, cell: str,
           netlist_file: str, ports: list[str], inputs: list[str], corner: str, models: str, cq: CQ,
           step: float, tag: str, with_cq: bool = True) -> dict[str, float]:
    """One run at a given separation, the second simulation of a found value: ok (the judge at
    that separation) and, with_cq where Q moves, its clock-to-Q m (which fails where Q never
    crosses its threshold)."""
    c = kit.corner(corner)
    b = blocks(sc, pt, hdr, c.vdd, cq, step, tag)
    text = deck(sc, [], hdr, cell, netlist_file, ports, inputs, corner, models, cq, step, tag)
    head = text[:text.index(".endc")]
    moves = with_cq and sc.q_from != sc.q_to
    lines = [f"alter cq = {pt.load:.6e}", f"let mref = {mref:.9e}", f"let sep = {sep:.9e}", "let ok = 0"]
    lines += b["apply"] + b["run"] + b["judge"] + ['echo "UR ok = $&ok"']
    if moves:
        lines += [l.replace("let m = ", "let mq = ") for l in b["measure"]] + ['echo "UR m = $&mq"']
    path = Path(folder) / f"{tag}.{cell}.{sc.label()}.direct.sp"
    path.write_text(head + "\n".join(lines) + "\n.endc\n.end\n")
    return ngspice.run(path, ["ok"] + (["m"] if moves else []))


def read(values: dict[str, float], sc: Scenario, points: list[Point], tag: str) -> list[dict]:
    out = []
    for k, pt in enumerate(points):
        where = f"{tag} {sc.label()} at {pt.related_slew:g}, {pt.constrained_slew:g}"
        row = {"point": k, "related_slew": pt.related_slew,
               "constrained_slew": None if sc.kind == "pulse" else pt.constrained_slew}
        if sc.q_from != sc.q_to:
            row["ref_s"], row["cq_ref_s"] = constraint.read_reference(values, where, f"_{k}")
        if sc.kind == "pulse" and values.get(f"far_ok_{k}", 0) > 0.5 and values.get(f"near_ok_{k}", 0) > 0.5:
            # the narrowest pulse its edges draw passes: that width is the constraint
            row["value_s"], row["least"] = constraint.exact_value(values, f"lo_{k}"), True
        else:
            row["value_s"] = constraint.read_bisection(values, where, suffix=f"_{k}")
        # the runs the search took: doublings of the reference after its first run, steps (secant
        # ones among them), seeded ends judged, ends of the whole bracket judged
        row["runs"] = {x: int(values[f"{x}_{k}"]) for x in ("doublings", "steps", "secant", "narrow", "wide")
                       if f"{x}_{k}" in values}
        out.append(row)
    return out


def run(folder: Path, sc: Scenario, points: list[Point], hdr: Header, cell: str, netlist_file: str,
        ports: list[str], inputs: list[str], corner: str, models: str, cq: CQ, step: float,
        tag: str, method: str = "secant", seed_values: list[float | None] | None = None) -> list[dict]:
    path = Path(folder) / f"{tag}.{cell}.{sc.label()}.sp"
    path.write_text(deck(sc, points, hdr, cell, netlist_file, ports, inputs, corner, models, cq, step, tag, method,
                         seed_values))
    return read(ngspice.run(path), sc, points, tag)


def slowest_cq(text: str, cell: str, clock: str, time_scale: float, lightest: bool = False) -> float:
    """The largest clock-to-output delay of the shipped cell's rising_edge tables (s); lightest:
    of their first load column (index_2) only."""
    from .header import parse_cell
    worst = []
    for pin in parse_cell(text, cell).get_groups("pin"):
        for t in pin.get_groups("timing"):
            if str(t.get("timing_type")).strip('"') != "rising_edge" or str(t.get("related_pin")).strip('"') != clock:
                continue
            for name in ("cell_rise", "cell_fall"):
                for g in t.get_groups(name):
                    v = np.atleast_2d(np.array(g.get_array("values"), float))
                    worst.append(float(np.max(v[:, 0] if lightest else v)))
    if not worst:
        raise FlopDeckError(f"{cell}: the shipped Liberty has no rising_edge table from {clock}")
    return max(worst) * time_scale



def kit_points(tables: dict, sc: Scenario, load: float) -> list[Point]:
    """The shipped table's grid of a scenario, (related, constrained) in its template's order read."""
    t = tables.get((sc.pin, sc.related, sc.timing_type, sc.table))
    if t is None:
        raise FlopDeckError(f"the shipped Liberty has no {sc.timing_type} {sc.table} of {sc.pin}")
    if t.constrained is None:
        return [Point(float(r), float(r), load) for r in t.related]
    return [Point(float(r), float(c), load) for r in t.related for c in t.constrained]


def kit_value(k, row: dict) -> float:
    """The shipped table's entry at a row's grid point (library units)."""
    i = list(k.related).index(row["related_slew"])
    if k.constrained is None:
        return float(k.values[i])
    return float(k.values[i, list(k.constrained).index(row["constrained_slew"])])
