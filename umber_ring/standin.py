from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from . import ROOT, UmberError
from . import capacitance, cells, driver, jobs, kit, nldm, target
from .sweep import Sweep, simulate

ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<rel>[^-/]+)-(?P<out>[^@~/]+)"
                  r"(?:@(?P<when>\([^/]*\))|~(?P<sense>pos|neg))?/(?P<edge>rise|fall)(?P<between>/between)?$")
POINT = re.compile(r"at slew (?P<slew>[0-9.eE+-]+) ps .*?, load (?P<load>[0-9.eE+-]+) fF")


class StandinError(UmberError):
    pass


def within(own: float, ref: float) -> bool:
    """5% of the reference or 2 ps, the larger (both in ps)."""
    return abs(own - ref) <= max(nldm.ACCEPT_PCT / 100 * abs(ref), nldm.ACCEPT_PS)


def within_span(own: float, span: list[float]) -> tuple[bool, float]:
    """(agrees, the nearer end): own against the nearer end of signoff's [least, greatest]."""
    lo, hi = min(span), max(span)
    ref = lo if own < lo else hi if own > hi else own
    return within(own, ref), ref


def parse_item(item: dict) -> dict:
    m = ITEM.match(item.get("name", ""))
    if not m:
        raise StandinError(f"arcs item name not understood: {item.get('name')}")
    p = POINT.search(item.get("text", ""))
    if not p:
        raise StandinError(f"{item['name']}: no slew and load in its text: {item.get('text')}")
    if "ngspice_ps" not in item or not item["ngspice_ps"]:
        raise StandinError(f"{item['name']}: no ngspice_ps")
    d = m.groupdict()
    d.update(slew=float(p["slew"]) / 1000, load=float(p["load"]) / 1000, ngspice_ps=[float(x) for x in item["ngspice_ps"]],
             table_ps=float(item["table_ps"]), status=item.get("status"), name=item["name"])
    return d


def table_name(kind: str, edge: str) -> str:
    return f"cell_{edge}" if kind == "delay" else f"{edge}_transition"


def match_sweep(states: list, it: dict):
    """The sweep whose table signoff's item judges."""
    tname = table_name(it["kind"], it["edge"])
    found = []
    for s in states:
        sw = s.sweep
        if (sw.cell, sw.related, sw.output) != (it["cell"], it["rel"], it["out"]) or tname not in s.tables:
            continue
        if it["when"] is not None:
            if sw.timing_type != "combinational" or s.state.when() != it["when"]:
                continue
        elif it["sense"] is not None:
            if sw.sense[:3] != it["sense"] or sw.timing_type == "three_state_disable":
                continue
        found.append(s)
    if len(found) != 1:
        raise StandinError(f"{it['name']}: {len(found)} sweeps match, not one")
    return found[0], tname


def offgrid_points(index_1: list[float], index_2: list[float], slew: float, load: float) -> list[tuple[float, float]]:
    """One and two thirds into the grid cell around (slew, load), on both axes, in the last cell
    past the end."""
    def cell(axis, x):
        i = max(0, min(len(axis) - 2, sum(1 for a in axis if a <= x) - 1))
        return axis[i], axis[i + 1]
    (s0, s1), (c0, c1) = cell(index_1, slew), cell(index_2, load)
    return [(float(f"{s0 + k * (s1 - s0) / 3:.7g}"), float(f"{c0 + k * (c1 - c0) / 3:.7g}")) for k in (1, 2)]


def read_items(name: str) -> tuple[list[dict], dict]:
    """signoff's arcs items of the configuration's three-state cells, with table_ps, and those
    cells' kinds."""
    rep_path = ROOT / "build" / "signoff" / name / "report.json"
    if not rep_path.is_file():
        raise StandinError(f"{rep_path} not found: run signoff first")
    rep = json.loads(rep_path.read_text())
    arcs = rep.get("checks", {}).get("arcs")
    if not arcs or "items" not in arcs:
        raise StandinError(f"{rep_path}: no arcs check")
    library = name.partition("-")[0]
    catalogue = cells.load()
    tristate_cells = {kit.cell_name(library, k): k for k, ck in catalogue.items() if ck.three_state}
    items = [parse_item(i) for i in arcs["items"] if i["name"].split("/")[0] in tristate_cells and "table_ps" in i]
    if not items and any(i["name"].split("/")[0] in tristate_cells for i in arcs["items"]):
        raise StandinError(f"{rep_path}: a three-state cell is in the library, but no arcs item of it carries table_ps")
    if len({i["corner"] for i in items}) > 1:
        raise StandinError(f"{rep_path}: items at several corners {sorted({i['corner'] for i in items})}")
    return items, {tristate_cells[c]: catalogue[tristate_cells[c]] for c in {i["cell"] for i in items}}


def simulate_plan(t, plan: list, workers: int) -> dict:
    """Part 1 at the bare index, part 2 at index - C_Z: one deck per sweep and part."""
    by_key: dict = {}
    for it, s, tname, tab, off in plan:
        by_key.setdefault((s.sweep.name, "bare"), (s, set()))[1].add((it["slew"], it["load"]))
        by_key.setdefault((s.sweep.name, "own"), (s, set()))[1].update(off)
    batch, keys = [], []
    for (sname, part), (s, pts) in sorted(by_key.items()):
        sw = s.sweep if part == "own" else Sweep(**{**s.sweep.__dict__, "c_pin": 0.0, "name": s.sweep.name + ".bare"})
        sw = Sweep(**{**sw.__dict__, "name": sw.name + ".standin"})
        batch.append((f"{sw.name} ({len(pts)} points)", simulate, (sw, t.pin_header(sw.cell, sw.related), sorted(pts), 1)))
        keys.append((sname, part))
    return dict(zip(keys, jobs.run_jobs(batch, workers, target.build_dir() / "run")))


def judge(name: str, plan: list, res: dict, ps: float) -> tuple[dict, list[str]]:
    out, misses = {}, []
    for it, s, tname, tab, off in plan:
        own1 = res[(s.sweep.name, "bare")][(it["slew"], it["load"])][tname] * ps
        ok1, ref = within_span(own1, it["ngspice_ps"])
        part2 = []
        for p in off:
            direct = res[(s.sweep.name, "own")][p][tname] * ps
            table = nldm.bilinear(tab["index_1"], tab["index_2"], tab["values"], *p) * ps
            part2.append({"slew_ns": p[0], "load_pf": p[1], "direct_ps": direct, "table_ps": table,
                          "ok": within(table, direct)})
        out[it["name"]] = {"sweep": s.sweep.name, "table": tname, "slew_ns": it["slew"], "load_pf": it["load"],
                           "signoff_status": it["status"], "signoff_table_ps": it["table_ps"],
                           "signoff_ngspice_ps": it["ngspice_ps"], "part1": {"own_bare_ps": own1, "ref_ps": ref, "ok": ok1},
                           "part2": part2, "ok": ok1 and all(p["ok"] for p in part2)}
        if not ok1:
            misses.append(f"{name} {it['name']}: part 1, the project's deck at the bare index gives {own1:.2f} ps, "
                          f"signoff's ngspice {it['ngspice_ps'][0]:.2f}..{it['ngspice_ps'][-1]:.2f} ps")
        for p in part2:
            if not p["ok"]:
                misses.append(f"{name} {it['name']}: part 2 at {p['slew_ns']:.7g} ns, {p['load_pf']:.7g} pF: table "
                              f"{p['table_ps']:.2f} ps, direct run {p['direct_ps']:.2f} ps")
    return out, misses


def run(name: str, workers: int) -> tuple[dict, list[str]]:
    items, kinds = read_items(name)
    if not items:
        return {"configuration": name, "c_pin_f": {}, "items": {}}, []
    library, _, netlist = name.partition("-")
    t = target.prepare(library, netlist, items[0]["corner"], kinds, extract_again=False)
    # the written library's arcs only: signoff names an arc by its sense alone where one is left out
    t.skip = {k: set(v) for k, v in target.left_arcs().get(name, {}).items() if k in kinds}
    data = json.loads(target.results_path(t).read_text())
    driver.restore(t, data)
    c_pins = capacitance.c_pins_of(t, data["capacitance_f"])
    states = nldm.make_sweeps(t, c_pins)
    written = {(s["cell"], s["related_pin"], s["timing_type"], tuple(sorted(s["side"].items()))): s for s in data["sweeps"]}
    plan = []
    for it in items:
        s, tname = match_sweep(states, it)
        tab = written[(s.sweep.cell, s.sweep.related, s.sweep.timing_type, tuple(sorted(s.sweep.sides.items())))]["tables"][tname]
        plan.append((it, s, tname, tab, offgrid_points(tab["index_1"], tab["index_2"], it["slew"], it["load"])))
    res = simulate_plan(t, plan, workers)
    out, misses = judge(name, plan, res, t.hdr.time_scale() / 1e-12)
    return {"configuration": name, "c_pin_f": {f"{c}/{o}": v for (c, o), v in c_pins.items()}, "items": out}, misses


def deck_line(name: str, cell: str, corner: str, load_pf: float) -> str:
    """The line of signoff's arcs deck that sets the output's load for a point, read back from
    build/signoff/NAME/models/CELL/CORNER/arcs*.sp."""
    folder = ROOT / "build" / "signoff" / name / "models" / cell / corner
    found = set()
    for deck in sorted(folder.glob("arcs*.sp")):
        for line in deck.read_text().splitlines():
            m = re.match(r"^alter (cload_\S+) = (\S+)$", line.strip())
            if m and abs(float(m.group(2)) / 1e-12 - load_pf) <= 1e-3 * load_pf:
                found.add(line.strip())
    if len(found) != 1:
        raise StandinError(f"{folder}: {len(found)} deck lines load {load_pf * 1000:.4g} fF, not one")
    return found.pop()


def tool_rows(name: str) -> list[str]:
    """Rows for signoff/pending: every failing arcs item of a three-state cell, with the deck line
    and the figures signoff printed, and this command's own figures."""
    rep = json.loads((ROOT / "build" / "signoff" / name / "report.json").read_text())
    res = json.loads((target.build_dir() / "standin" / f"{name}.json").read_text())
    out = []
    for item in rep["checks"]["arcs"]["items"]:
        r = res["items"].get(item["name"])
        if r is None or item.get("status") != "fail":
            continue
        it = parse_item(item)
        cell = it["cell"]
        c_z = next(v for k, v in res["c_pin_f"].items() if k.startswith(cell + "/"))
        s = it["ngspice_ps"]
        out.append(f"{name}:arcs:{item['name']}  tool: signoff's arcs deck loads {it['out']} with the bare index "
                   f"(`{deck_line(name, cell, it['corner'], it['load'])}`), but index_2 is the net's total, "
                   f"{it['out']}'s own {c_z / 1e-15:.2f} fF included; table {it['table_ps']:.2f} ps, ngspice "
                   f"{s[0]:.2f} ps at {it['slew'] * 1000:.4g} ps, {it['load'] * 1000:.4g} fF. Stand-in (make standin): "
                   f"own deck at the bare index {r['part1']['own_bare_ps']:.2f} ps; off the grid at index - C_Z "
                   + ", ".join(f"table {p['table_ps']:.2f} against {p['direct_ps']:.2f} ps" for p in r["part2"]))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="umber_ring.standin")
    ap.add_argument("configurations", nargs="+")
    ap.add_argument("-j", type=int, default=None)
    ap.add_argument("--rows", action="store_true", help="print the 'tool:' rows of the last run instead")
    a = ap.parse_args(argv)
    import os
    workers = a.j or os.cpu_count() or 1
    if a.rows:
        try:
            for name in a.configurations:
                print("\n".join(tool_rows(name)))
        except (OSError, UmberError) as e:
            print(f"standin: {e}", file=sys.stderr)
            return 1
        return 0
    rc = 0
    for name in a.configurations:
        try:
            result, misses = run(name, workers)
        except UmberError as e:
            print(f"standin: {e}", file=sys.stderr)
            return 1
        path = target.build_dir() / "standin" / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1, sort_keys=True))
        print(f"== stand-in of {name}: {len(result['items'])} arcs items of three-state cells ({path.relative_to(ROOT)})"
              + ("; no three-state cell in its library, so nothing stands in" if not result["items"] else ""))
        print("| item | signoff | part 1: own at bare index ps | signoff ngspice ps | part 2: table / direct ps at two off-grid points |")
        print("|---|---|---|---|---|")
        for n, r in result["items"].items():
            p2 = "; ".join(f"{p['table_ps']:.2f} / {p['direct_ps']:.2f}{'' if p['ok'] else ' MISS'}" for p in r["part2"])
            s = r["signoff_ngspice_ps"]
            print(f"| {n} | {r['signoff_status']} | {r['part1']['own_bare_ps']:.2f}{'' if r['part1']['ok'] else ' MISS'} | "
                  f"{s[0]:.2f}..{s[-1]:.2f} | {p2} |")
        for m in misses:
            print(f"MISS {m}")
        rc |= 1 if misses else 0
    return rc


if __name__ == "__main__":
    sys.exit(main())
