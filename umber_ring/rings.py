from __future__ import annotations

import argparse
import json
import os
import sys

from . import ROOT, UmberError
from .ring_period import BOUND_PCT, compare, misses
from .ring_report import finish, periods_csv, read_step, report, step_summary
from .ring_run import FINE_STEP, LENGTHS, STEP, history_jobs, ring_jobs, step_jobs


def main(argv=None) -> int:
    """python -m umber_ring.rings [--n 31] [-j J]: the rings of the last build at one length;
    python -m umber_ring.rings step: the step check's rings at FINE_STEP and STEP (build/rings/step.json);
    python -m umber_ring.rings check [--library L] [--netlist N]: the 11-stage rings of the last
    build (of one configuration) against its predictions again;
    python -m umber_ring.rings report: reports/rings.md and reports/periods.csv from every length
    run so far and the step check."""
    from . import jobs, path_report, paths, target
    target.checkout()
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = target.build_dir()
    try:
        if argv[:1] == ["report"]:
            runs = path_report.runs_of("rings")
            (ROOT / "reports" / "rings.md").write_text(report(runs, read_step(folder / "rings" / "step.json")))
            (ROOT / "reports" / "periods.csv").write_text(periods_csv([r for x in runs.values() for r in x["rows"]]))
            print("wrote reports/rings.md and reports/periods.csv")
            return 0
        pred = json.loads((folder / "predictions.json").read_text())["rows"]
        if argv[:1] == ["check"]:
            a = target.configuration_args("umber_ring.rings check", argv[1:])
            n = LENGTHS[0]
            rows = target.of_configuration(json.loads((folder / "rings" / f"n{n}.json").read_text())["rows"],
                                           a.library, a.netlist, "rings")
            rows = compare(rows, pred)
            gated, _ = misses(rows)
            print("\n".join(f"ring check missed: {m}" for m in gated) or
                  f"ring check: the {len(rows)} rings at N = {n} of the last build against build/predictions.json, "
                  f"every written cell within {BOUND_PCT:g}%")
            return 1 if gated else 0
        targets, slews = paths.last_build()
        if argv[:1] == ["step"]:
            ap = argparse.ArgumentParser(prog="umber_ring.rings step")
            ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
            a = ap.parse_args(argv[1:])
            rings_, hist = jobs.Pool(a.j, folder / "run").run_together(step_jobs(targets, slews, pred),
                                                                        history_jobs(targets, slews, pred))
            rows = step_summary(rings_, pred, hist)
            (folder / "rings").mkdir(parents=True, exist_ok=True)
            (folder / "rings" / "step.json").write_text(json.dumps({"run": target.run_name("umber_ring.rings"),
                                                                    "rows": rows}, indent=1))
            for s in rows:
                print(f"{s['ring']}: {s['run_s'] * 1e12:.2f} ps at {STEP * 1e12:g} ps, {s['fine_s'] * 1e12:.2f} ps at "
                      f"{FINE_STEP * 1e12:g} ps ({s['change_pct']:+.2f}%); N·tp {s['chain_fine_pct']:+.2f}% against it; "
                      f"the history chain's third wave {s['history_pct']:+.2f}% against its first")
            print("build/rings/step.json")
            return 0
        ap = argparse.ArgumentParser(prog="umber_ring.rings")
        ap.add_argument("--n", type=int, choices=LENGTHS, default=LENGTHS[-1])
        ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
        a = ap.parse_args(argv)
        res = jobs.run_jobs(ring_jobs(targets, slews, pred, (a.n,)), a.j, folder / "run")
        rows, p = finish(res, pred, a.n, folder, "umber_ring.rings")
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.rings: {e}", file=sys.stderr)
        return 1
    gated, listed = misses(rows)
    print("\n".join([f"MISS {m}" for m in gated] + [f"listed: {m}" for m in listed]))
    print(f"rings at N = {a.n}: {len(rows)} rings, {len(gated)} miss(es); {p}")
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main())
