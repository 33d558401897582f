from __future__ import annotations

import argparse
import json
import os
import sys

from . import UmberError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="umber_ring")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("characterise", "liberty", "capcheck", "capacitance"):
        p = sub.add_parser(name)
        p.add_argument("--library", nargs="+", default=["hd", "hdll"])
        p.add_argument("--netlist", nargs="+", default=["plain"])
        p.add_argument("--corner", nargs="+", default=["tt"])
        p.add_argument("--cells", nargs="+", default=None, help="cell kinds of cells.toml (default: all)")
        if name in ("characterise", "capacitance"):
            p.add_argument("-j", type=int, default=os.cpu_count() or 1, help="workers")
    a = ap.parse_args(argv)
    from . import characterise as ch, cells, jobs, kit
    try:
        if a.cmd == "characterise":
            return ch.run(a.library, a.netlist, a.corner, a.j, a.cells)
        whole = cells.load()
        excluded = ch.exclusions()
        misses = []
        for l in a.library:
            for n in a.netlist:
                every = {k: ck for k, ck in whole.items() if k not in excluded.get(f"{l}-{n}", {})}
                catalogue = {k: every[k] for k in a.cells if k in every} if a.cells else dict(every)
                for c in a.corner:
                    t = ch.Target(l, n, c, ch.header.read_header(l, c), every)
                    rp = ch.results_path(t)
                    if not rp.is_file():
                        raise UmberError(f"{rp} not found: run characterise first")
                    data = json.loads(rp.read_text())
                    if a.cmd == "capacitance" and catalogue:
                        # the characteriser's charge runs again for the cells named; the direct runs stay
                        tc = ch.prepare(l, n, c, catalogue, extract_again=False)
                        setups = [ch.cap_setup(tc, k, data["chain_slews"][ch.kit.cell_name(l, k)]) for k in catalogue]
                        res = jobs.run_jobs([(f"{tc.tag} {s.cell} capacitance", ch._cap_job, (s, tc.hdr, f"{tc.tag}.{s.cell}"))
                                             for s in setups], a.j, ch.build_dir() / "run")
                        for s, r in zip(setups, res):
                            data["capacitance_f"][s.cell] = r
                        rp.write_text(json.dumps(data, indent=1, sort_keys=True))
                    if a.cmd in ("liberty", "capacitance"):
                        print(f"wrote {ch.write_liberty(t, ch.cells_from_results(t, data), data)}")
                    else:
                        lib = ch.lib_path(l, n, c)
                        if not lib.is_file():
                            raise UmberError(f"{lib} not found")
                        _, m = ch.capacitance_gate(t, lib, data["capacitance_direct_f"], data["capacitance_f"])
                        misses += m
        if a.cmd == "capcheck":
            for m in misses:
                print(f"MISS {m}")
            print(f"capacitance check missed {len(misses)}" if misses else "capacitance check: every value within the bound")
            return 1 if misses else 0
        return 0
    except UmberError as e:
        print(f"umber_ring: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
