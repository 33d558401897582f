"""Short reports from signoff's report.json: per cell and library, the largest arcs error that
signoff printed, and the kit median. The project writes no comparison of its own with the kit's
tables; it reads signoff's figures.

    python -m umber_ring.report --commit REV build/signoff/hd-plain/report.json ... > reports/FILE.md
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import UmberError


def arcs_rows(report: dict, source: str) -> list[tuple[str, str, float, float, str]]:
    """(cell, worst item, error ps, error %, status) per cell: the item whose error is the largest
    share of the bound (5% or 2 ps), among the arcs items that carry table_ps and ngspice_ps."""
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
        t = float(it["table_ps"])
        # signoff may give several ngspice figures (side states): the table is judged against the slowest
        s = max(float(x) for x in sims)
        err = t - s
        pct = 100 * err / abs(s) if s else float("inf")
        cell = it["name"].split("/")[0]
        share = abs(err) / max(0.05 * abs(s), 2.0)   # of the bound, 5% or 2 ps
        if cell not in worst or share > worst[cell][5]:
            worst[cell] = (cell, it["name"], err, pct, it.get("status", "?"), share)
    if n == 0:
        raise UmberError(f"{source}: no arcs item carries table_ps")
    return [w[:5] for w in sorted(worst.values())]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="umber_ring.report")
    ap.add_argument("--commit", required=True)
    ap.add_argument("--command", default="make lib && signoff run signoff/NAME.toml")
    ap.add_argument("reports", nargs="+")
    a = ap.parse_args(argv)
    out = ["# Release-1 build so far: arcs and kit median as signoff printed them", "",
           f"Made by `{a.command}` at commit {a.commit}, read from each configuration's "
           "build/signoff/NAME/report.json by `python -m umber_ring.report`.", "",
           "| configuration | cell | largest arcs error | item | signoff status |", "|---|---|---|---|---|"]
    medians = []
    try:
        for path in a.reports:
            rep = json.loads(Path(path).read_text())
            name = rep.get("name", Path(path).parent.name)
            for cell, item, err, pct, status in arcs_rows(rep, path):
                out.append(f"| {name} | {cell} | {err:+.2f} ps ({pct:+.2f}%) | {item.split('/', 1)[1]} | {status} |")
            figs = rep.get("figures") or {}
            med = {k: v for k, v in figs.items() if k.startswith("kit_median_error")}
            if not med:
                raise UmberError(f"{path}: no kit_median_error figure")
            medians += [(name, k, v) for k, v in sorted(med.items())]
            out_verdict = rep.get("verdict")
            medians.append((name, "verdict", out_verdict))
    except (OSError, ValueError, UmberError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    out += ["", "| configuration | figure | value |", "|---|---|---|"]
    for name, k, v in medians:
        out.append(f"| {name} | {k} | {v:.2f} |" if isinstance(v, float) else f"| {name} | {k} | {v} |")
    out += ["", "The arcs error is the table value less ngspice's at the points signoff chose (one on the "
            "grid and one between points per table); the bound is 5% or 2 ps. The kit median is the "
            "median error of every delay and slew entry against the kit's own table of the same "
            "corner; the plain bound is 25%."]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
