from __future__ import annotations

import json
import sys

from . import UmberError
from . import flop_build, flop_deck, flop_gate, flop_scenarios, flop_second, jobs
from .flop_deck import Point
from .target import build_dir, lib_path, make_targets, results_path

AGREE = 0.5e-12     # s, a table's value found again at its second point agrees within this


def jobs_of(ws: list, kinds: list[str] | None, scenarios: list[str] | None = None) -> tuple[list, list]:
    """Each written constraint table of the kinds and scenarios named (None: every one), its
    bisection again at its second point with the code as it stands."""
    batch, keys = [], []
    for w in ws:
        data = json.loads(results_path(w.t).read_text())
        fl = data.get("flops", {}).get(w.cell)
        if not fl or not fl.get("constraints"):
            raise UmberError(f"{results_path(w.t)}: no constraint tables of {w.cell}")
        by_label = {sc.label(): sc for sc in flop_scenarios.all_scenarios(w.fk)}
        for r in fl["constraints"]:
            if (kinds and r["kind"] not in kinds) or (scenarios and r["scenario"] not in scenarios):
                continue
            sc = by_label.get(r["scenario"])
            if sc is None:
                raise UmberError(f"{results_path(w.t)}: {w.cell} has a table of {r['scenario']}, which the catalogue "
                                 "does not make")
            p = flop_second.second_point(r)
            pt = Point(p["related_slew"], p["related_slew"] if p["constrained_slew"] is None else p["constrained_slew"],
                       w.load)
            batch.append((f"{w.tag} {w.cell} {sc.label()} found again", flop_deck.run,
                          (sc, [pt], w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs, w.t.corner, w.models, w.cq,
                           flop_deck.step_for(sc.kind), f"{w.tag}.again")))
            keys.append((w, sc, pt, p))
    if not batch:
        raise UmberError(f"no constraint table of {kinds or 'any kind'}{f' among {scenarios}' if scenarios else ''} "
                         "in the last build")
    return batch, keys


def main(argv=None) -> int:
    """python -m umber_ring.flop_check [--library L] [--netlist N] [--kind K] [--scenario S] [-j J]: each written
    constraint table found again at its second point, and the cell judged at that value and 30%
    short of it; a value that moves past 0.5 ps, fails, or still passes short is a miss. Each
    table is also bisected again at its off-grid gate point, every sensitising state, and the
    larger must agree with the written Liberty's table within 5% or 2 ps."""
    import argparse
    import os
    ap = argparse.ArgumentParser(prog="umber_ring.flop_check")
    ap.add_argument("--library", nargs="+", default=["hd", "hdll"])
    ap.add_argument("--netlist", nargs="+", default=["plain", "extracted"])
    ap.add_argument("--kind", nargs="+", default=None, choices=flop_deck.KINDS)
    ap.add_argument("--scenario", nargs="+", default=None)
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    try:
        # a flop left out of its library is found again in its excluded build
        targets = make_targets(a.library, a.netlist, ["tt"], extract=False)
        ws = flop_build.works(targets, extract_again=False)
        batch, keys = jobs_of(ws, a.kind, a.scenario)
        found = jobs.run_jobs(batch, a.j, build_dir() / "run")
        again = {}
        misses = []
        for (w, sc, pt, p), res in zip(keys, found):
            (r,) = res
            if abs(r["value_s"] - p["value_s"]) > AGREE:
                misses.append(f"{w.tag} {w.cell} {sc.label()} at {pt.related_slew:g}, {p['constrained_slew']}: found "
                              f"{r['value_s'] * 1e12:.2f} ps again, written {p['value_s'] * 1e12:.2f} ps")
            row = {"scenario": sc.label(), "kind": sc.kind, "points": [r | {"constrained_slew": p["constrained_slew"]}]}
            again.setdefault(w.tag, {}).setdefault(w.cell, {"constraints": []})["constraints"].append(row)
        sbatch, skeys = flop_second.second_jobs(ws, again)
        rows = flop_second.second_rows(skeys, jobs.run_jobs(sbatch, a.j, build_dir() / "run"))
        misses += flop_second.second_misses(rows)
        flops = {w.tag: json.loads(results_path(w.t).read_text()).get("flops", {}) for w in ws}
        for w in ws:
            # the build's own gate runs stay out: only the tables selected are judged, on runs made here
            flops[w.tag][w.cell].pop("gate_runs", None)
        gbatch, gkeys = flop_gate.jobs(ws, flops, a.kind, a.scenario)
        flop_gate.take(gkeys, jobs.run_jobs(gbatch, a.j, build_dir() / "run"))
        grows = []
        for w in ws:
            fl = flops[w.tag][w.cell]
            lib = lib_path(w.t.library, w.t.netlist, w.t.corner, w.t.excluded)
            tried = [s for s in flop_gate.fresh(fl) if flop_gate.table_key(s) in fl.get("gate_runs", {})]
            got, m = flop_gate.gate_rows(w.tag, w.cell, lib.read_text(), tried, w.t.hdr.time_scale(), str(lib))
            grows += got
            misses += m
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.flop_check: {e}", file=sys.stderr)
        return 2
    for r in rows:
        print(f"{r['tag']} {r['cell']} {r['scenario']}: {r['value_s'] * 1e12:.2f} ps holds: "
              f"{'yes' if r.get('at_ok', 0) > 0.5 else 'no'}; {r['short_s'] * 1e12:.2f} ps holds: "
              f"{'yes' if r.get('short_ok', 0) > 0.5 else 'no'}")
    for g in grows:
        con = g["constrained_slew"]
        print(f"{g['tag']} {g['cell']} {g['pin']} {g['timing_type']} {g['table']} gate at {g['related_slew']:g}, "
              f"{'-' if con is None else f'{con:g}'}: bisection {g['own_s'] * 1e12:.2f} ps, table "
              f"{g['table_s'] * 1e12:.2f} ps")
    if misses:
        print("flop check missed:\n" + "\n".join(f"  {m}" for m in misses))
        return 1
    print(f"flop check: {len(rows)} tables found again and judged at their value and 30% short of it; "
          f"{len(grows)} gate points within {flop_gate.GATE_PCT:g}% or {flop_gate.GATE_PS:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
