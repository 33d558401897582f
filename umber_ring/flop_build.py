from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

from . import charge, constraint, flop, flop_arcs, flop_cap, flop_deck, header, kit
from .flop_deck import CQ
from .flop_report import kit_median, miller_parts
from .flop_scenarios import all_scenarios
from .flop_sweep import FlopBuildError, FlopWork, grid_of, settle_at
from .target import Target, build_dir, write_same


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


def constraint_jobs(ws: list[FlopWork]) -> tuple[list, list]:
    """Each constraint scenario's deck at its shipped grid: (jobs, keys)."""
    batch, keys = [], []
    for w in ws:
        for sc in all_scenarios(w.fk):
            pts = flop_deck.kit_points(w.tables, sc, w.load)
            batch.append((f"{w.tag} {w.cell} {sc.label()}", flop_deck.run,
                          (sc, pts, w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs, w.t.corner, w.models, w.cq,
                           flop_deck.step_for(sc.kind), w.tag)))
            keys.append((w, "constraint", sc))
    return batch, keys


def jobs(ws: list[FlopWork], sweeps: list["ArcSweep"], constraints: bool = True) -> tuple[list, list]:
    """Every deck of every flop, the constraint sweeps first (constraints False: none, where the
    tables are read from their committed build), then the clock's delay arcs' first round (grid
    points and cell centres): (jobs, keys)."""
    batch, keys = constraint_jobs(ws) if constraints else ([], [])
    step = constraint.STEP_MAX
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


def write_report(targets: list[Target], flops: dict, second: list[dict], methods: list[dict]) -> Path | None:
    """build/reports/flop-constraints.md from a build's flops."""
    from .flop_report import report
    from .target import run_name
    runs = [{"configuration": t.tag, "run": run_name(), "flops": flops[t.tag],
             "second": [r for r in second if r["tag"] == t.tag], "methods": [r for r in methods if r["tag"] == t.tag]}
            for t in targets if flops.get(t.tag)]
    if not runs:
        return None
    path = build_dir() / "reports" / "flop-constraints.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(runs))
    return path
