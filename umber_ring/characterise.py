from __future__ import annotations

import json
import time

from . import ROOT
from . import (capacitance, chain_report, chains, driver, flop_build, flop_constraints, flop_gate, flop_path, flop_second,
               flop_sweep, jobs, liberty, nldm)
from . import path_report, paths
from . import predict
from . import ring_period, ring_report, ring_run, tristate, truth
from .target import Target, build_dir, checkout, make_targets, run_name


def run(libraries: list[str], netlists: list[str], corners: list[str], workers: int,
        kinds: list[str] | None = None, every_part: bool = False, extraction: str | None = None,
        drive: str = driver.WRITTEN) -> int:
    start = time.time()
    checkout()
    targets = make_targets(libraries, netlists, corners, kinds, every_part, extraction)
    pool = jobs.Pool(workers, build_dir() / "run")

    # the flops' sweeps, the longest jobs, first; the catalogue against the transistors; chains, whose
    # characteristic slews are the charge runs' edges and the tables' operating points
    works = flop_build.works(targets)
    # the constraint tables, refined off the shipped grid, come from their committed build (make
    # constraints), which a digest of their sources guards
    committed = flop_constraints.load_all(works)
    sweeps = flop_sweep.edge_sweeps(works)
    flop_batch, flop_keys = flop_build.jobs(works, sweeps, constraints=False)
    batch, keys = chains.chain_jobs(targets)
    flop_res, _, chain_list = pool.run_together(flop_batch, truth.jobs(targets), batch)
    flops = flop_build.collect(works, flop_keys, flop_res)
    flop_constraints.apply(works, flops, committed)
    for s in sweeps:
        s.rounds += 1
        s.refine()
    # the clear arc's runs at the slowest data state of each clock level, and the clock's next round
    sweeps += flop_sweep.clear_sweeps(works, flops)
    rounds = flop_sweep.Rounds(sweeps)
    chain_res = dict(zip(keys, chain_list))
    chain_res |= {k: chain_res[w] for k, w in chains.shared(targets).items()}
    slews = {t.tag: chains.chain_slews(t, chain_res) for t in targets}
    # every deck from here on drives its input with the build's driver
    drivers = driver.apply(targets, chain_res, drive)

    # charges and the disable routes, which need no load
    cap_batch, cap_keys = capacitance.jobs(targets, slews)
    routes = {t.tag: tristate.route_sweeps(t, nldm.make_sweeps(t, timing_types=("three_state_disable",)))
              for t in targets}
    # with them, each flop constraint table's second simulation at one shipped point, one point of
    # each kind with secant steps found again by halving, and every table's off-grid gate point
    second_batch, second_keys = flop_second.second_jobs(works, flops)
    method_batch, method_keys = flop_second.method_jobs(works, flops)
    gate_batch, gate_keys = flop_gate.jobs(works, flops)
    round_batch, round_keys = rounds.batch()
    cap_res, route_res, second_res, method_res, gate_res, round_res = pool.run_together(
        cap_batch, tristate.route_jobs(targets, routes), second_batch, method_batch, gate_batch, round_batch)
    second = flop_second.second_rows(second_keys, second_res)
    methods = flop_second.method_rows(method_keys, method_res)
    flop_gate.take(gate_keys, gate_res)
    rounds.take(round_keys, round_res)
    caps, direct = capacitance.collect(targets, cap_keys, cap_res)
    route_res = tristate.split_results(targets, routes, route_res)
    _, step_misses = chain_report.finish(targets, chain_res, caps, build_dir())

    # tables at index_2 less the three-state outputs' own capacitance
    states, extra = nldm.target_sweeps(targets, slews, caps)
    # the flops' delay arcs refined beside them, and each joined by its operating points
    nldm.refine_all(states, pool.run, also=rounds)
    near = nldm.near_misses(states)
    op_batch, op_keys = flop_sweep.operating_point_jobs(sweeps, {t.tag: flop_sweep.flop_points(t, slews, caps)
                                                                 for t in targets if flop_sweep.has_flop(t)})
    flop_sweep.take(op_keys, nldm.insert_points(states, {tag: e["operating_points"] for tag, e in extra.items()},
                                                pool.run, op_batch))
    flop_listed = flop_sweep.finish(sweeps, flops)

    # results, Liberty and the gates
    misses, swaps, gate, treport, listed = [], [], {}, [], flop_listed
    for t in targets:
        mine = [s for tt, s in states if tt is t]
        # an excluded build's misses are its measured errors: listed, not failed on
        gated = listed if t.excluded else misses
        rows, m = tristate.checked_rows(t, mine, routes[t.tag], route_res[t.tag])
        gated += m
        listed += tristate.listed_misses(t.tag, rows)
        listed += [why for s in mine for why in s.missed.values()]
        fl = flops.get(t.tag, {})
        data, lib = liberty.write_target(t, mine, caps[t.tag], direct[t.tag],
                                         extra[t.tag] | {"disable_routes": rows, "driver": drivers[t.tag], "flops": fl,
                                                         "flop_second": [r for r in second if r["tag"] == t.tag],
                                                         "flop_methods": [r for r in methods if r["tag"] == t.tag]})
        lines, m = capacitance.capacitance_gate(t, lib, direct[t.tag], caps[t.tag])
        flop_lines, flop_m = flop_build.capacitance_misses(t, lib, fl)
        gate[t.tag] = lines + flop_lines
        gated += m + flop_m
        gated += flop_second.second_misses([r for r in second if r["tag"] == t.tag])
        if fl:
            gated += flop_second.method_misses([r for r in methods if r["tag"] == t.tag])
        gated += flop_build.median_misses(t, fl)
        for cell, f in sorted(fl.items()):
            f["gates"], m = flop_gate.gate_rows(t.tag, cell, lib.read_text(), flop_gate.fresh(f), t.hdr.time_scale(),
                                                str(lib))
            gated += m
        for line in flop_build.summary(t, fl):
            print(line)
        swaps += capacitance.swap_case(t, direct[t.tag])
        treport += tristate.tristate_report(t, data)
        for s in mine:
            print("\n".join(nldm.summary(s, near)))
    rep = capacitance.write_report(targets, caps, gate, swaps)
    flop_build.write_report(targets, flops, second, methods)
    trep = tristate.write_report(treport)

    # the written tables' fixed point against every chain (reported, not gated), and one direct run
    rows, at_point = predict.run_all(targets, chain_res, caps, pool.run, build_dir())
    misses += at_point
    print(f"chains predicted by the written tables on the {drive} driver (reported; the rings gate the periods):")
    print("\n".join(f"  past {predict.BOUND_PCT:g}%: {m}" for m in predict.misses(rows)) or "  every chain within the bound")

    # the chains mapped by yosys and closed into rings, and timed by OpenSTA with the path STA
    # reports run as its deck: a written cell's miss fails (python -m umber_ring.paths runs both
    # input edges, python -m umber_ring.rings --n 31 the longer rings)
    n = path_report.LENGTHS[0]
    # with them, the flops' register-to-register path against its tables and its deck
    ring_res, path_rows, flop_rows = pool.run_together(ring_run.ring_jobs(targets, slews, rows, (n,)),
                                                       paths.path_jobs(targets, slews, (n,)),
                                                       flop_path.flop_path_jobs(targets))
    saved = path_report.save(path_rows, n, build_dir())
    (build_dir() / "flop_path").mkdir(parents=True, exist_ok=True)
    (build_dir() / "flop_path" / "rows.json").write_text(json.dumps({"run": run_name(), "rows": flop_rows}, indent=1))
    (build_dir() / "reports" / "paths.md").write_text(path_report.report({n: json.loads(saved.read_text())}, rows))
    (build_dir() / "reports" / "flop-path.md").write_text(
        f"# The flop's timed path\n\nMade by {run_name()}.\n\n" + "\n".join(flop_path.report_lines(flop_rows)) + "\n")
    gated, listed_paths = path_report.misses(path_rows)
    flop_misses, flop_listed = flop_path.split_misses(flop_rows)
    misses += gated + flop_misses
    listed += flop_listed
    listed += listed_paths
    print(f"paths at N = {n}: {len(path_rows)} chains, {len(gated)} miss(es); flop paths: {len(flop_rows)}, "
          f"{len(flop_misses)} miss(es); reports build/reports/paths.md, build/reports/flop-path.md")
    ring_rows, _ = ring_report.finish(ring_res, rows, n, build_dir())
    gated, listed_rings = ring_period.misses(ring_rows)
    misses += gated
    listed += listed_rings
    print(f"rings at N = {n}: {len(ring_rows)} rings, {len(gated)} miss(es); report build/reports/rings.md")

    print(f"capacitance gate, disable routes, the direct runs at the fixed point, the paths and the rings: "
          f"{len(misses)} miss(es); reports {rep.relative_to(ROOT)}, {trep.relative_to(ROOT)}")
    print("\n".join([f"  MISS {m}" for m in misses] + [f"  listed: {s}" for s in swaps + listed]))
    for t in targets:
        print(f"build time of {t.tag}: {pool.cpu_seconds(t.tag):.0f} s of one worker (the sum of its jobs)")
    for m in step_misses:
        print(f"  MISS chain at half the step: {m}")
    secs = time.time() - start
    (build_dir() / "build.json").write_text(json.dumps({"run": run_name(), "driver": drive, "seconds": round(secs),
                                                        "workers": workers}, indent=1))
    print(f"characterise: {secs:.0f} s on {workers} worker(s)")
    return 1 if misses or step_misses else 0
