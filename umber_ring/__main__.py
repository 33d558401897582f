from __future__ import annotations

import argparse
import json
import os
import sys

from . import UmberError
from . import driver


def parse(argv) -> argparse.Namespace:
    ap = argparse.ArgumentParser(prog="umber_ring")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("characterise", "liberty", "capcheck", "capacitance"):
        p = sub.add_parser(name)
        p.add_argument("--library", nargs="+", default=["hd", "hdll"])
        p.add_argument("--netlist", nargs="+", default=["plain"])
        p.add_argument("--corner", nargs="+", default=["tt"])
        p.add_argument("--cells", nargs="+", default=None, help="cell kinds of cells.toml (default: all)")
        if name != "characterise":
            p.add_argument("--excluded", action="store_true",
                           help="the excluded build (what signoff/exclude.toml leaves out), not the written one")
        if name in ("characterise", "capacitance"):
            p.add_argument("-j", type=int, default=os.cpu_count() or 1, help="workers")
        if name == "characterise":
            p.add_argument("--every-part", action="store_true", help="leave nothing out (a side run)")
            p.add_argument("--extraction", choices=("c", "rc"), default=None,
                           help="extract every cell so (default: as cells.toml says)")
            p.add_argument("--driver", choices=driver.DRIVERS, default=driver.WRITTEN,
                           help=f"the input edge of every deck and the written driver (default: {driver.WRITTEN})")
    return ap.parse_args(argv)


def recharge(t, data: dict, kinds: dict, workers: int) -> None:
    """The characteriser's charge runs again for the cells named; the direct runs stay as built."""
    from . import capacitance, charge, jobs, kit, target
    tc = target.prepare(t.library, t.netlist, t.corner, kinds, extract_again=False)
    tc.hdr, tc.pin_hdr = t.hdr, t.pin_hdr
    setups = [capacitance.cap_setup(tc, k, data["chain_slews"][kit.cell_name(t.library, k)]) for k in kinds]
    res = jobs.run_jobs([(f"{tc.tag} {s.cell} capacitance", charge.characterise, (s, tc.hdr, f"{tc.tag}.{s.cell}",
                                                                                   tc.pin_headers(s.cell)))
                         for s in setups], workers, target.build_dir() / "run")
    for s, r in zip(setups, res):
        data["capacitance_f"][s.cell] = r
    target.results_path(t).write_text(json.dumps(data, indent=1, sort_keys=True))


def from_results(a: argparse.Namespace) -> list[str]:
    """liberty, capacitance and capcheck: each target's results file of the last build, rewritten
    or checked; with --excluded, the excluded build beside it. Returns the capacitance check's
    misses."""
    from . import capacitance, cells, header, liberty, target
    whole = cells.load()
    excluded = target.exclusions()
    arcs = target.left_arcs()
    misses = []
    for l in a.library:
        for n in a.netlist:
            left, part = excluded.get(f"{l}-{n}", {}), arcs.get(f"{l}-{n}", {})
            every = {k: ck for k, ck in whole.items() if k not in left}
            out = {k: ck for k, ck in whole.items() if k in left or k in part}
            if a.excluded and not out:
                raise UmberError(f"{l}-{n}: signoff/exclude.toml leaves nothing out, so there is no excluded build")
            mine = out if a.excluded else every
            named = {k: mine[k] for k in a.cells if k in mine} if a.cells else dict(mine)
            for c in a.corner:
                hdr = header.read_header(l, c)
                t = target.Target(l, n, c, hdr, every)
                t.skip = {k: set(v) for k, v in part.items() if k in every}
                if a.excluded:
                    driver.restore(t, load_results(t))
                    t = target.Target(l, n, c, hdr, out, written=t)
                data = load_results(t)
                driver.restore(t, data)
                if a.cmd == "capacitance" and named:
                    recharge(t, data, named, a.j)
                if a.cmd in ("liberty", "capacitance"):
                    print(f"wrote {liberty.write_liberty(t, liberty.library_cells(t, data), data)}")
                    continue
                lib = target.lib_path(l, n, c, t.excluded)
                if not lib.is_file():
                    raise UmberError(f"{lib} not found")
                misses += capacitance.capacitance_gate(t, lib, data["capacitance_direct_f"], data["capacitance_f"])[1]
    return misses


def load_results(t) -> dict:
    from . import target
    rp = target.results_path(t)
    if not rp.is_file():
        raise UmberError(f"{rp} not found: run characterise first")
    return json.loads(rp.read_text())


def main(argv=None) -> int:
    a = parse(argv)
    from . import characterise
    try:
        if a.cmd == "characterise":
            return characterise.run(a.library, a.netlist, a.corner, a.j, a.cells, a.every_part, a.extraction, a.driver)
        misses = from_results(a)
    except UmberError as e:
        print(f"umber_ring: {e}", file=sys.stderr)
        return 1
    if a.cmd != "capcheck":
        return 0
    for m in misses:
        print(f"MISS {m}")
    print(f"capacitance check missed {len(misses)}" if misses else "capacitance check: every value within the bound")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
