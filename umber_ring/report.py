from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import UmberError


def arcs_rows(report: dict, source: str, only: str | None = None) -> list[tuple[str, str, float, float, str]]:
    """(cell, worst item, error ps, error %, status) per cell: the item whose error is the largest
    share of the bound (5% or 2 ps), among the arcs items that carry table_ps and ngspice_ps, or
    among those of one status. An item opened by a pending row reads 'open: ' and its reason's
    first word."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise UmberError(f"{source}: no arcs check in the report")
    worst: dict[str, tuple] = {}
    n = 0
    for it in checks["arcs"].get("items", []):
        if "table_ps" not in it:
            continue
        sims = it.get("ngspice_ps")
        if not sims:
            raise UmberError(f"{source}: item {it.get('name')} has table_ps but no ngspice_ps")
        n += 1
        status = it.get("status", "?")
        if only is not None and status != only:
            continue
        if it.get("pending"):
            status = "open: " + it["pending"].split()[0]
        t = float(it["table_ps"])
        # signoff may give several ngspice figures (side states): the table is judged against the slowest
        s = max(float(x) for x in sims)
        err = t - s
        pct = 100 * err / abs(s) if s else float("inf")
        cell = it["name"].split("/")[0]
        share = abs(err) / max(0.05 * abs(s), 2.0)   # of the bound, 5% or 2 ps
        if cell not in worst or share > worst[cell][5]:
            worst[cell] = (cell, it["name"], err, pct, status, share)
    if n == 0:
        raise UmberError(f"{source}: no arcs item carries table_ps")
    return [w[:5] for w in sorted(worst.values())]


def standin_rows(result: dict, source: str) -> list[tuple[str, str, float, float]]:
    """(part, item, error ps, error %) of the largest error of each part of a stand-in run: part 1
    the own deck less signoff's nearer figure, part 2 the table less the direct run."""
    items = result.get("items")
    if not items:
        raise UmberError(f"{source}: no items")
    best: dict[str, tuple] = {}
    for name, r in items.items():
        try:
            cands = [("part 1", r["part1"]["own_bare_ps"], r["part1"]["ref_ps"])]
            cands += [("part 2", p["table_ps"], p["direct_ps"]) for p in r["part2"]]
        except (KeyError, TypeError):
            raise UmberError(f"{source}: item {name} lacks its parts") from None
        for part, got, ref in cands:
            share = abs(got - ref) / max(0.05 * abs(ref), 2.0)
            if part not in best or share > best[part][4]:
                best[part] = (part, name, got - ref, 100 * (got - ref) / abs(ref), share)
    return [b[:4] for b in sorted(best.values())]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="umber_ring.report")
    ap.add_argument("--commit", required=True)
    ap.add_argument("--command", default="make lib && signoff run signoff/NAME.toml")
    ap.add_argument("--standin", nargs="*", default=[], help="build/standin/NAME.json of the same run")
    ap.add_argument("reports", nargs="+")
    a = ap.parse_args(argv)
    out = ["# Release-1 build so far: arcs and kit median as signoff printed them", "",
           f"Made by `{a.command}` at commit {a.commit}, read from each configuration's "
           "build/signoff/NAME/report.json by `python -m umber_ring.report`.", "",
           "| configuration | cell | largest arcs error | item | signoff status | largest among items signoff passed |",
           "|---|---|---|---|---|---|"]
    medians = []
    try:
        for path in a.reports:
            rep = json.loads(Path(path).read_text())
            name = rep.get("name", Path(path).parent.name)
            passed = {c: (item, err, pct) for c, item, err, pct, _ in arcs_rows(rep, path, only="pass")}
            for cell, item, err, pct, status in arcs_rows(rep, path):
                p = passed.get(cell)
                ptext = f"{p[1]:+.2f} ps ({p[2]:+.2f}%), {p[0].split('/', 1)[1]}" if p else "none passed"
                out.append(f"| {name} | {cell} | {err:+.2f} ps ({pct:+.2f}%) | {item.split('/', 1)[1]} | {status} | {ptext} |")
            figs = rep.get("figures") or {}
            med = {k: v for k, v in figs.items() if k.startswith("kit_median_error")}
            if not med:
                raise UmberError(f"{path}: no kit_median_error figure")
            medians += [(name, k, v) for k, v in sorted(med.items())]
            medians.append((name, "verdict", rep.get("verdict")))
        stand = []
        for path in a.standin:
            res = json.loads(Path(path).read_text())
            stand += [(res.get("configuration", path), *row) for row in standin_rows(res, path)]
    except (OSError, ValueError, UmberError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    out += ["", "| configuration | figure | value |", "|---|---|---|"]
    for name, k, v in medians:
        out.append(f"| {name} | {k} | {v:.2f} |" if isinstance(v, float) else f"| {name} | {k} | {v} |")
    if stand:
        out += ["", "| configuration | stand-in part | largest error | item |", "|---|---|---|---|"]
        out += [f"| {n} | {part} | {err:+.2f} ps ({pct:+.2f}%) | {item.split('/', 1)[1]} |" for n, part, item, err, pct in stand]
    out += ["", "The arcs error is the table value less ngspice's at the points signoff chose (one on the "
            "grid and one between points per table); the bound is 5% or 2 ps. The kit median is the "
            "median error of every delay and slew entry against the kit's own table of the same "
            "corner; the plain bound is 25%. Stand-in part 1 is the project's deck at signoff's own load "
            "less signoff's ngspice figure; part 2 is the table less the project's direct run at index − C_Z "
            "off the grid; both are bound by 5% or 2 ps."]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
