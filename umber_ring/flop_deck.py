from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import UmberError
from . import constraint, kit, ngspice
from .constraint import DEGRADE
from .flop import INIT_SLEW, MARGIN, FlopKind, edge_points, pwl_lines
from .header import Header
from .sweep import threshold_time

SETTLE = 2.0             # Q must be within 10% of its rail this many bounded clock-to-Q delays after the clock
KINDS = ("setup", "hold", "recovery", "removal")


class FlopDeckError(UmberError):
    pass


@dataclass(frozen=True)
class Scenario:
    """One constraint of a flop at one sensitising state: the constrained pin's edge placed sep
    from the clock's edge (input threshold to input threshold; larger sep is easier), the other
    pins at their levels, and Q from q_from to q_to where the cell passes (equal for removal, where
    Q must keep its level)."""
    kind: str
    pin: str
    rising: bool
    clock: str
    levels: tuple[tuple[str, int], ...]    # every input but the clock and pin, through the run
    first: tuple[tuple[str, int], ...]     # levels while the set-up clock pulse stores q_from
    q_from: int
    q_to: int
    init_clock: bool = True

    @property
    def table(self) -> str:
        return "rise_constraint" if self.rising else "fall_constraint"

    @property
    def timing_type(self) -> str:
        return f"{self.kind}_rising"

    def label(self) -> str:
        side = "_".join(f"{p}-{v}" for p, v in self.levels if p != self.clock)
        return f"{self.kind}.{self.pin}.{'rise' if self.rising else 'fall'}.{side}"


def scenarios(fk: FlopKind) -> list[Scenario]:
    """Setup and hold of every next_state input, each edge, at one sensitising state for each way
    Q can go (the first in binary count); recovery and removal of the clear pin with a 1 to
    capture."""
    cp = fk.clear_pin
    off = {cp[0]: 1 - cp[1]} if cp else {}
    out = []
    for p in fk.data:
        rest = [q for q in fk.data if q != p]
        for rising in (True, False):
            new, old = int(rising), int(not rising)
            seen = set()
            for bits in itertools.product((0, 1), repeat=len(rest)):
                side = dict(zip(rest, bits))
                q_old, q_new = (fk.next_state(**side, **{p: v}) for v in (old, new))
                if q_old == q_new or q_new in seen:
                    continue
                seen.add(q_new)
                levels = tuple(sorted((side | off).items()))
                # setup: the old level is stored first, the new one must be captured
                out.append(Scenario("setup", p, rising, fk.clock, levels, ((p, old),), q_old, q_new))
                # hold: the new level is stored first, the old one captured, then taken away
                out.append(Scenario("hold", p, rising, fk.clock, levels, ((p, new),), q_new, q_old))
    if cp:
        ones = next((dict(zip(fk.data, b)) for b in itertools.product((0, 1), repeat=len(fk.data))
                     if fk.next_state(**dict(zip(fk.data, b))) == 1), None)
        if ones is None:
            raise FlopDeckError(f"{fk.kind}: next_state is never 1, so recovery has nothing to capture")
        rising = cp[1] == 0
        levels = tuple(sorted(ones.items()))
        first = ((cp[0], cp[1]),)
        out.append(Scenario("recovery", cp[0], rising, fk.clock, levels, first, 0, 1, init_clock=False))
        out.append(Scenario("removal", cp[0], rising, fk.clock, levels, first, 0, 0, init_clock=False))
    return out


@dataclass(frozen=True)
class Point:
    related_slew: float           # library time units
    constrained_slew: float
    load: float                   # F on Q


def blocks(sc: Scenario, pt: Point, hdr: Header, vdd: float, slowest_cq: float, step: float,
           tag: str) -> dict[str, list[str]]:
    """The apply, run, judge and measure blocks of one scenario at one point, for
    constraint.reference_control and constraint.bisect_control."""
    f = hdr.floats
    up = sc.q_to == 1
    vth_out = f[f"output_threshold_pct_{'rise' if up else 'fall'}"] / 100 * vdd
    s_rel, s_con = pt.related_slew, pt.constrained_slew
    full = max(edge_points(hdr, s_rel)[-1][0], edge_points(hdr, s_con)[-1][0])
    th_rel = threshold_time(hdr, s_rel, f["input_threshold_pct_rise"] / 100)
    # a falling edge is the rising waveform mirrored, so it crosses its threshold where the rising one
    # crosses the rest of the swing
    th_con = threshold_time(hdr, s_con, f["input_threshold_pct_rise"] / 100 if sc.rising
                            else 1 - f["input_threshold_pct_fall"] / 100)
    start = start_of(pt, hdr, slowest_cq)

    # set-up: a clock pulse of fast edges stores q_from, then the pins of `first` go to their
    # levels; before the clock-to-Q is measured the corner's slowest times the pulse and the window
    fast = edge_points(hdr, INIT_SLEW)[-1][0]
    first = dict(sc.first)
    apply = ["let fresh = mref lt 1e-15", f"let cqw = {slowest_cq:.6e} * fresh + 2 * mref",
             f"let tp1 = {MARGIN:.6e}", f"let tp2 = tp1 + {fast:.6e} + cqw", f"let tret = tp2 + {fast + MARGIN:.6e}",
             f"let tb = tret + {2 * full + MARGIN:.6e}"]
    if sc.kind in ("setup", "recovery"):
        apply += ["let tset = tb + (sep + abs(sep)) / 2", f"let tcon = tset - sep - {th_con:.6e}"]
    elif sc.kind in ("hold", "removal"):
        apply += [f"let tset = tb + {start:.6e} + (abs(sep) - sep) / 2", f"let tcon = tset + sep - {th_con:.6e}"]
    else:
        raise FlopDeckError(f"{tag}: {sc.kind} is not built")
    # the run ends a window after the later of the clock and the constrained edge
    late = "(sep + abs(sep)) / 2 + " if sc.kind in ("hold", "removal") else ""
    apply += [f"let trel = tset - {th_rel:.6e}", f"let tstop = tset + {late}{full + MARGIN:.6e} + 1.5 * cqw"]

    clock = ([("tp1", True, INIT_SLEW), ("tp2", False, INIT_SLEW)] if sc.init_clock else []) + [("trel", True, s_rel)]
    apply += pwl_lines(sc.clock, 0, clock, hdr, vdd, tag)
    con = [("tcon", sc.rising, s_con)]
    if sc.kind == "hold":
        # the level to capture arrives a start separation before the clock
        con.insert(0, ("tret", not sc.rising, s_con))
    apply += pwl_lines(sc.pin, first[sc.pin], con, hdr, vdd, tag)
    # ngspice's last step can run out at the stop ("timestep too small") where the largest step
    # equals the print step, so the stop is a whole number of steps and the largest a shade below it
    run = [f"let tstop = ceil(tstop / {step:.6e}) * {step:.6e}", f"tran {step:.6e} $&tstop 0 {0.998 * step:.6e}"]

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
    measure = [f"meas tran m trig at=$&tset targ v(q) val={vth_out:g} td=$&tset {'rise' if up else 'fall'}=1"]
    return {"apply": apply, "run": run, "judge": judge, "measure": measure}


def start_of(pt: Point, hdr: Header, slowest_cq: float) -> float:
    f = hdr.floats
    return constraint.start_separation(pt.related_slew * hdr.time_scale(), pt.constrained_slew * hdr.time_scale(),
                                       slowest_cq, hdr.derate, f["slew_lower_threshold_pct_rise"] / 100,
                                       f["slew_upper_threshold_pct_rise"] / 100)


def deck(sc: Scenario, points: list[Point], hdr: Header, cell: str, netlist_file: str, ports: list[str],
         inputs: list[str], corner: str, models: str, slowest_cq: float, step: float, tag: str) -> str:
    """One deck a scenario: each point's reference search, then its bisection, the models loaded once."""
    c = kit.corner(corner)
    nodes = {p: f"n_{p.lower()}" for p in inputs} | {"Q": "q"}
    levels = dict(sc.levels)
    lines = [f"* {cell} {sc.timing_type} {sc.table} of {sc.pin} against {sc.clock}, {dict(sc.levels)}, {tag}",
             f'.lib "{models}" {c.process}', f'.include "{netlist_file}"', f".temp {c.temp:g}", ".option seed=1",
             # the trapezoidal rule stops at some slow clock edges here ("timestep too small"), gear does not
             ".option method=gear", "", f"VPWR vpwr 0 {c.vdd:g}", "VGND vgnd 0 0"]
    for p in inputs:
        v = dict(sc.first).get(p, levels.get(p, 0)) * c.vdd
        lines.append(f"V{p.lower()} {nodes[p]} 0 pwl(0 {v:g} 1 {v:g})")
    lines += [f"XDUT {kit.connect(ports, nodes)} {cell}", "CQ q 0 1f", "", ".control", "set num_threads=1"]
    for k, pt in enumerate(points):
        b = blocks(sc, pt, hdr, c.vdd, slowest_cq, step, tag)
        lines += [f"alter cq = {pt.load:.6e}"]
        if sc.q_from == sc.q_to:
            # Q keeps its level, so there is no clock-to-Q to settle: the bracket is the start separation
            lines += [f"let ref = {start_of(pt, hdr, slowest_cq):.6e}", "let mref = 0"]
        else:
            lines += constraint.reference_control(start_of(pt, hdr, slowest_cq), b["apply"], b["run"], b["measure"],
                                                  suffix=f"_{k}")
        lines += constraint.bisect_control("ref", "-ref", b["apply"], b["run"], b["judge"], suffix=f"_{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct(folder: Path, sc: Scenario, pt: Point, sep: float, mref: float, hdr: Header, cell: str,
           netlist_file: str, ports: list[str], inputs: list[str], corner: str, models: str, slowest_cq: float,
           step: float, tag: str, with_cq: bool = True) -> dict[str, float]:
    """One run at a given separation, the second simulation of a found value: ok (the judge at
    that separation) and, with_cq where Q moves, its clock-to-Q m (which fails where Q never
    crosses its threshold)."""
    c = kit.corner(corner)
    b = blocks(sc, pt, hdr, c.vdd, slowest_cq, step, tag)
    text = deck(sc, [], hdr, cell, netlist_file, ports, inputs, corner, models, slowest_cq, step, tag)
    head = text[:text.index(".endc")]
    moves = with_cq and sc.q_from != sc.q_to
    lines = [f"alter cq = {pt.load:.6e}", f"let mref = {mref:.6e}", f"let sep = {sep:.6e}", "let ok = 0"]
    lines += b["apply"] + b["run"] + b["judge"] + ['echo "UR ok = $&ok"']
    if moves:
        lines += [l.replace("meas tran m ", "meas tran mq ") for l in b["measure"]] + ['echo "UR m = $&mq"']
    path = Path(folder) / f"{tag}.{cell}.{sc.label()}.direct.sp"
    path.write_text(head + "\n".join(lines) + "\n.endc\n.end\n")
    return ngspice.run(path, ["ok"] + (["m"] if moves else []))


def read(values: dict[str, float], sc: Scenario, points: list[Point], tag: str) -> list[dict]:
    out = []
    for k, pt in enumerate(points):
        where = f"{tag} {sc.label()} at {pt.related_slew:g}, {pt.constrained_slew:g}"
        row = {"point": k, "related_slew": pt.related_slew, "constrained_slew": pt.constrained_slew}
        if sc.q_from != sc.q_to:
            row["ref_s"], row["cq_ref_s"] = constraint.read_reference(values, where, f"_{k}")
        row["value_s"] = constraint.read_bisection(values, where, suffix=f"_{k}")
        out.append(row)
    return out


def run(folder: Path, sc: Scenario, points: list[Point], hdr: Header, cell: str, netlist_file: str,
        ports: list[str], inputs: list[str], corner: str, models: str, slowest_cq: float, step: float,
        tag: str) -> list[dict]:
    path = Path(folder) / f"{tag}.{cell}.{sc.label()}.sp"
    path.write_text(deck(sc, points, hdr, cell, netlist_file, ports, inputs, corner, models, slowest_cq, step, tag))
    return read(ngspice.run(path), sc, points, tag)


def slowest_cq(text: str, cell: str, clock: str, time_scale: float) -> float:
    """The largest clock-to-output delay of the shipped cell's rising_edge tables (s)."""
    from .header import parse_cell
    worst = []
    for pin in parse_cell(text, cell).get_groups("pin"):
        for t in pin.get_groups("timing"):
            if str(t.get("timing_type")).strip('"') != "rising_edge" or str(t.get("related_pin")).strip('"') != clock:
                continue
            for name in ("cell_rise", "cell_fall"):
                for g in t.get_groups(name):
                    worst.append(float(np.max(np.array(g.get_array("values"), float))))
    if not worst:
        raise FlopDeckError(f"{cell}: the shipped Liberty has no rising_edge table from {clock}")
    return max(worst) * time_scale


# a configuration's constraints against the kit's (python -m umber_ring.flop_deck)

def kit_points(tables: dict, sc: Scenario, load: float) -> list[Point]:
    """The shipped table's grid of a scenario, (related, constrained) in its template's order read."""
    t = tables.get((sc.pin, sc.clock, sc.timing_type, sc.table))
    if t is None:
        raise FlopDeckError(f"the shipped Liberty has no {sc.timing_type} {sc.table} of {sc.pin}")
    return [Point(float(r), float(c), load) for r in t.related for c in t.constrained]


def prepare(library: str, netlist: str, corner: str, fk: FlopKind, folder: Path) -> dict:
    from . import extract, header
    cell = kit.cell_name(library, fk.kind)
    if netlist == "plain":
        text = kit.cell_netlist(library, cell)
        path = folder / "netlists" / library / "plain" / f"{cell}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    else:
        (done,) = extract.extract(library, [cell], folder, mode="c")
        path, text = done.netlist, done.netlist.read_text()
    shipped = kit.read_text(kit.liberty_path(library, corner))
    hdr = header.read_header(library, corner)
    tables = header.constraint_tables(shipped, cell, str(kit.liberty_path(library, corner)))
    constraint.criterion_matches(header.degrade_pct(tables, cell), f"{library} {cell}")
    grids = header.cell_grids(shipped, cell)
    load = min(float(g.index_2[0]) for (_, rp, tt, _), g in grids.items() if tt == "rising_edge") * hdr.cap_scale()
    return {"cell": cell, "library": library, "netlist": str(path), "ports": kit.subckt_ports(text), "hdr": hdr, "tables": tables,
            "load": load, "slowest_cq": slowest_cq(shipped, cell, fk.clock, hdr.time_scale())}


def main(argv=None) -> int:
    """python -m umber_ring.flop_deck --library L --netlist N [-j J]: every constraint of the
    catalogue's flops at the shipped grid points, on the kit's own driver, into
    build/flop/constraints.L.N.tt.json; python -m umber_ring.flop_deck report: the comparison
    with the kit's tables (reports/flop-constraints.md) from every such file."""
    import argparse
    import json
    import os
    import sys
    from . import ROOT, flop, flop_arcs, jobs, target
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = target.build_dir() / "flop"
    if argv[:1] == ["report"]:
        from .flop_report import report
        try:
            text = report(sorted(folder.glob("constraints.*.json")))
        except (OSError, ValueError, UmberError) as e:
            print(f"umber_ring.flop_deck: {e}", file=sys.stderr)
            return 1
        (ROOT / "reports" / "flop-constraints.md").write_text(text)
        print("wrote reports/flop-constraints.md")
        return 0
    ap = argparse.ArgumentParser(prog="umber_ring.flop_deck")
    ap.add_argument("--library", required=True)
    ap.add_argument("--netlist", choices=("plain", "extracted"), required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    tag = f"{a.library}-{a.netlist}-{a.corner}"
    try:
        rows, arc_rows = [], []
        for fk in flop.load_flops().values():
            p = prepare(a.library, a.netlist, a.corner, fk, folder)
            models = target.models(kit.corner(a.corner).process)
            # the catalogue's own check first
            flop.function_job(folder, fk, p["cell"], p["netlist"], p["ports"], a.corner, models, tag)
            batch = []
            for sc in scenarios(fk):
                pts = kit_points(p["tables"], sc, p["load"])
                batch.append((f"{tag} {p['cell']} {sc.label()}", run,
                              (sc, pts, p["hdr"], p["cell"], p["netlist"], p["ports"], fk.inputs, a.corner, models,
                               p["slowest_cq"], constraint.STEP_MAX, tag)))
            results = jobs.run_jobs(batch, a.j, target.build_dir() / "run")
            for sc, res in zip(scenarios(fk), results):
                k = p["tables"][(sc.pin, sc.clock, sc.timing_type, sc.table)]
                for r in res:
                    r["kit_s"] = float(k.values[list(k.related).index(r["related_slew"]),
                                                list(k.constrained).index(r["constrained_slew"])]) * p["hdr"].time_scale()
                rows.append({"cell": p["cell"], "scenario": sc.label(), "kind": sc.kind, "pin": sc.pin,
                             "timing_type": sc.timing_type, "table": sc.table, "levels": dict(sc.levels),
                             "load_f": p["load"], "points": res})
            arc_rows += flop_arcs.arc_runs(fk, p, models, a.corner, a.j, tag)
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.flop_deck: {e}", file=sys.stderr)
        return 1
    out = folder / f"constraints.{a.library}.{a.netlist}.{a.corner}.json"
    out.write_text(json.dumps({"run": target.run_name("umber_ring.flop_deck"), "configuration": tag, "rows": rows,
                               "arcs": arc_rows}, indent=1))
    print(f"{len(rows)} constraint tables of {tag}: {out}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
