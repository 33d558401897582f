from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from . import UmberError
from . import kit
from .path_deck import run_path
from .path_map import PathError, PathJob
from .path_report import BOUND_PCT, LENGTHS, check, misses, report, runs_of, save

FANOUTS = (1, 3)


def path_jobs(targets: list, slews: dict, lengths: tuple[int, ...]) -> list[tuple[str, callable, tuple]]:
    """Every chain of every target at each length and fan-out: a written cell against its written
    library, a cell left out whole against its excluded build; each with both input edges' decks."""
    from .target import lib_path, models
    out = []
    for t in targets:
        c = kit.corner(t.corner)
        f = t.hdr.floats
        v_in = f["input_threshold_pct_rise"] / 100 * c.vdd
        v_out = f["output_threshold_pct_rise"] / 100 * c.vdd
        if f["input_threshold_pct_fall"] != f["input_threshold_pct_rise"] or \
                f["output_threshold_pct_fall"] != f["output_threshold_pct_rise"]:
            raise PathError(f"{t.tag}: rise and fall thresholds differ; the path measure takes one of each")
        for kind, cell, ck in t.each_cell():
            if t.excluded and kind in t.written.kinds:
                continue
            for n in lengths:
                for fo in FANOUTS:
                    job = PathJob(t.library, t.netlist, t.excluded, kind, cell, n, fo,
                                  str(lib_path(t.library, t.netlist, t.corner, t.excluded)),
                                  str(kit.liberty_path(t.library, t.corner)), {cell: str(t.netlists[cell])},
                                  models(c.process), c.process, t.corner, dict(ck.chain_ties), slews[t.tag][cell], c.vdd,
                                  ck.chain_pin, next(iter(ck.outputs)), t.hdr.time_scale())
                    out.append((f"{t.tag} {job.name} path", run_path, (job, v_in, v_out, c.temp)))
    return out


def last_build() -> tuple[list, dict]:
    """The last build's targets, each on its build's driver, and their chains' slews."""
    from . import target
    from .driver import restore
    targets = target.make_targets(["hd", "hdll"], ["plain", "extracted"], ["tt"], extract=False)
    slews = {}
    for t in targets:
        data = json.loads(target.results_path(t).read_text())
        restore(t, data)
        slews[t.tag] = data["chain_slews"]
    return targets, slews


def main(argv=None) -> int:
    """python -m umber_ring.paths [--n 31] [-j J]: the paths of the last build at one length;
    python -m umber_ring.paths report [--out F]: the report of every length run so far;
    python -m umber_ring.paths check [--library L] [--netlist N]: the 11-stage paths of the last
    build (of one configuration) against their decks again, without simulating."""
    from . import jobs, target
    target.checkout()
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["check"]:
        a = target.configuration_args("umber_ring.paths check", argv[1:])
        n = LENGTHS[0]
        p = target.build_dir() / "paths" / f"n{n}.json"
        try:
            try:
                rows = json.loads(p.read_text())["rows"]
            except (OSError, ValueError, KeyError, TypeError) as e:
                raise PathError(f"{p}: not read ({type(e).__name__} {e})") from None
            gated, big = check(rows, a.library, a.netlist)
        except UmberError as e:
            print(f"umber_ring.paths: {e}", file=sys.stderr)
            return 1
        print("\n".join(f"path check missed: {m}" for m in gated) or
              f"path check: the paths at N = {n} of the last build against their decks, both input edges, every "
              f"written cell within {BOUND_PCT:g}%; largest {big[0]:+.2f}% ({big[1]}, {big[2]} input)")
        return 1 if gated else 0
    if argv[:1] == ["report"]:
        ap = argparse.ArgumentParser(prog="umber_ring.paths report")
        ap.add_argument("--out", default=None)
        a = ap.parse_args(argv[1:])
        try:
            pred = json.loads((target.build_dir() / "predictions.json").read_text())["rows"]
            text = report(runs_of("paths"), pred)
        except (OSError, ValueError, UmberError) as e:
            print(f"umber_ring.paths: {e}", file=sys.stderr)
            return 1
        if a.out:
            Path(a.out).write_text(text)
        else:
            print(text, end="")
        return 0
    ap = argparse.ArgumentParser(prog="umber_ring.paths")
    ap.add_argument("--n", type=int, choices=LENGTHS, default=LENGTHS[-1])
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    try:
        targets, slews = last_build()
        rows = jobs.run_jobs(path_jobs(targets, slews, (a.n,)), a.j, target.build_dir() / "run")
        p = save(rows, a.n, target.build_dir(), "umber_ring.paths")
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.paths: {e}", file=sys.stderr)
        return 1
    gated, listed = misses(rows)
    print("\n".join([f"MISS {m}" for m in gated] + [f"listed: {m}" for m in listed]))
    print(f"paths at N = {a.n}: {len(rows)} chains, {len(gated)} miss(es); {p}")
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main())
