from __future__ import annotations

import argparse
import sys

from . import UmberError
from .stack_deck import stack_jobs
from .stack_reduction import KIND
from .stack_report import finish
from .target import build_dir


def main(argv=None) -> int:
    """The stacks again on the last build's netlists and driver, report in build/reports/stacks.md."""
    import json
    from . import driver, jobs, target
    target.checkout()
    ap = argparse.ArgumentParser(prog="umber_ring.stacks")
    ap.add_argument("--library", nargs="+", default=["hd", "hdll"])
    ap.add_argument("--netlist", nargs="+", default=["plain", "extracted"])
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        kinds = target.catalogue([KIND])
        targets = [target.prepare(l, n, "tt", kinds, extract_again=False) for l in a.library for n in a.netlist]
        for t in targets:
            driver.restore(t, json.loads(target.results_path(t).read_text()))
        batch, keys = stack_jobs(targets)
        finish(keys, jobs.run_jobs(batch, a.j, build_dir() / "run"), build_dir(), "umber_ring.stacks")
    except UmberError as e:
        print(f"umber_ring.stacks: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
