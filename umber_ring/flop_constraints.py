from __future__ import annotations

import ast
import hashlib
import json
import re
import sys
from pathlib import Path

from . import ROOT, UmberError

# what the committed constraint tables depend on: the modules the build imports (a test holds
# this list to the import graph of BUILD_MODULE), the catalogue, Magic's scripts, the exclusions
# and the kit's version file; a committed build whose digest of these differs is stale
BUILD_MODULE = "flop_constraints"
MODULES = ("__init__", "capacitance", "cells", "charge", "constraint", "driver", "extract", "flop", "flop_arcs",
           "flop_build", "flop_cap", "flop_constraints", "flop_deck", "flop_gate", "flop_liberty", "flop_path",
           "flop_path_map", "flop_path_sta", "flop_pulse", "flop_refine", "flop_report", "flop_scenarios",
           "flop_sweep", "header", "jobs", "kit", "liberty_groups", "logic", "ngspice", "nldm", "parasitics",
           "path_deck", "path_map", "path_report", "path_sta", "sweep", "target", "tristate")
FILES = ("cells.toml", "signoff/exclude.toml")
FOLDERS = ("magic",)
KIT_FILES = ("$PDK_ROOT/sky130A/.config/nodeinfo.json",)
COLUMNS = ("related_slew", "constrained_slew", "value_s", "cq_ref_s", "least")
GENERATOR = ("written by `make constraints` (python -m umber_ring.flop_constraints); make lib writes its "
             "constraint tables from this file")


class StaleError(UmberError):
    pass


def imports_of(module: str, root: Path = ROOT) -> set[str]:
    """The package's modules a module imports, itself and the closure of theirs (from . import x,
    from .x import y, import umber_ring.x), read from the source."""
    seen, todo = set(), [module]
    pkg = root / "umber_ring"
    while todo:
        m = todo.pop()
        if m in seen:
            continue
        path = pkg / f"{m}.py"
        if not path.is_file():
            raise StaleError(f"{path}: no such module")
        seen.add(m)
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    todo.append(node.module.split(".")[0])
                else:
                    todo += [a.name for a in node.names if (pkg / f"{a.name}.py").is_file()]
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith("umber_ring."):
                todo.append(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                todo += [a.name.split(".")[1] for a in node.names if a.name.startswith("umber_ring.")]
        if (pkg / "__init__.py").is_file():
            todo.append("__init__")
    return seen


def source_files(root: Path = ROOT) -> list[str]:
    out = [f"umber_ring/{m}.py" for m in MODULES] + list(FILES)
    for d in FOLDERS:
        out += sorted(str(p.relative_to(root)) for p in (root / d).rglob("*") if p.is_file())
    return sorted(out) + list(KIT_FILES)


def digest(root: Path = ROOT) -> dict[str, str]:
    """{file: sha256} of every source of the constraint tables; a missing one fails by name."""
    import os
    out = {}
    for f in source_files(root):
        path = Path(f.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))) if f.startswith("$") else root / f
        try:
            out[f] = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as e:
            raise StaleError(f"{f}: not read for the constraint tables' digest ({e})") from None
    return out


def committed_path(library: str, netlist: str, corner: str, excluded: bool = False, root: Path = ROOT) -> Path:
    return root / "libs" / library / netlist / ("excluded" if excluded else "") / f"constraints__{corner}.json"


def row_key(library: str, netlist: str, corner: str) -> str:
    return f"umber:stale:{library}-{netlist}.{corner}.constraints"


# the committed file

def pack(flops: dict) -> dict:
    """A target's flops' constraint tables as committed: each scenario's points as rows of COLUMNS."""
    out = {}
    for cell, f in sorted(flops.items()):
        recs = []
        for r in f["constraints"]:
            rec = {k: v for k, v in r.items() if k != "points"}
            rec["points"] = [[p.get(c) for c in COLUMNS] for p in r["points"]]
            recs.append(rec)
        out[cell] = {"constraints": recs, "constraint_tables": f["constraint_tables"]}
    return out


def unpack(cells: dict, where: str) -> dict:
    out = {}
    try:
        for cell, f in cells.items():
            recs = []
            for r in f["constraints"]:
                rec = {k: v for k, v in r.items() if k != "points"}
                rec["points"] = []
                for row in r["points"]:
                    if len(row) != len(COLUMNS):
                        raise ValueError(f"a point of {r['scenario']} has {len(row)} values, not {len(COLUMNS)}")
                    p = dict(zip(COLUMNS, row))
                    if not p["least"]:
                        del p["least"]
                    if p["cq_ref_s"] is None:
                        del p["cq_ref_s"]
                    rec["points"].append(p)
                recs.append(rec)
            out[cell] = {"constraints": recs, "constraint_tables": list(f["constraint_tables"])}
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise StaleError(f"{where}: not read ({e})") from None
    return out


def write(path: Path, run: str, flops: dict, root: Path = ROOT) -> Path:
    data = {"generated_by": GENERATOR, "run": run, "sources": digest(root), "flops": pack(flops)}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def read(path: Path) -> dict:
    """The committed file: its run, its sources' digest and its flops (points unpacked)."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError:
        raise StaleError(f"{path}: no committed constraint tables; run make constraints") from None
    except json.JSONDecodeError as e:
        raise StaleError(f"{path}: not read ({e})") from None
    src = data.get("sources") if isinstance(data, dict) else None
    if not isinstance(src, dict) or not src or not all(isinstance(v, str) and re.fullmatch(r"[0-9a-f]{64}", v)
                                                      for v in src.values()):
        raise StaleError(f"{path}: no digest of its sources, or a garbled one")
    if not isinstance(data.get("run"), str) or not isinstance(data.get("flops"), dict):
        raise StaleError(f"{path}: no run or no flops")
    return {"run": data["run"], "sources": src, "flops": unpack(data["flops"], str(path))}


def changed(recorded: dict[str, str], now: dict[str, str]) -> list[str]:
    """The sources whose digest differs, or that one side lacks."""
    return sorted(f for f in set(recorded) | set(now) if recorded.get(f) != now.get(f))


def stale_problems(rows: dict[str, str], root: Path = ROOT, now: dict[str, str] | None = None) -> list[str]:
    """Each committed constraint build against the tree: a stale one must stand on its row of
    signoff/pending (rows: {key: reason}), which names every changed file, and a fresh one must not."""
    now = digest(root) if now is None else now
    out = []
    for path in sorted((root / "libs").rglob("constraints__*.json")):
        rel = path.relative_to(root / "libs").parts
        library, netlist, corner = rel[0], rel[1], path.stem.split("__", 1)[1]
        key = row_key(library, netlist, corner)
        try:
            moved = changed(read(path)["sources"], now)
        except StaleError as e:
            out.append(str(e))
            continue
        why = rows.get(key)
        if moved and why is None:
            out.append(f"{path.relative_to(root)}: built from older sources ({', '.join(moved)}); run make constraints, "
                       f"or list {key} in signoff/pending naming them")
        elif moved:
            missing = [f for f in moved if f not in why]
            if missing:
                out.append(f"{key}: the row does not name {', '.join(missing)}")
        elif why is not None:
            out.append(f"{key}: the committed tables are built from the sources as they are, so the row must go")
    for key in sorted(rows):
        m = re.fullmatch(r"umber:stale:([a-z0-9]+)-([a-z]+)\.([a-z]+)\.constraints", key)
        if key.startswith("umber:stale:") and key.endswith(".constraints") and (
                m is None or not committed_path(m.group(1), m.group(2), m.group(3), root=root).is_file()):
            out.append(f"{key}: no committed constraint tables of that configuration and corner")
    return out


# make lib's use of them

def load_all(ws: list) -> dict[str, dict]:
    """{target tag: the committed file} of every flop's target; a missing or garbled file fails
    by name. A stale one is read as it is: its row in signoff/pending says so (stale_problems)."""
    out = {}
    for w in ws:
        path = committed_path(w.t.library, w.t.netlist, w.t.corner, w.t.excluded)
        data = read(path)
        if w.cell not in data["flops"]:
            raise StaleError(f"{path}: no constraint tables of {w.cell}; run make constraints")
        out[w.tag] = data | {"path": str(path.relative_to(ROOT))}
    return out


def apply(ws: list, flops: dict, committed: dict[str, dict]) -> None:
    """The committed tables into the build's flops, each point on the shipped grid with the
    shipped value beside it."""
    from .flop_deck import kit_value
    from .flop_scenarios import all_scenarios
    for w in ws:
        data = committed[w.tag]
        f = data["flops"][w.cell]
        # every scenario the catalogue makes, and a summary (with its gate point) of every table
        have = {r["scenario"] for r in f["constraints"]}
        tables = {(s["pin"], s["related_pin"], s["timing_type"], s["table"]) for s in f["constraint_tables"]}
        for sc in all_scenarios(w.fk):
            if sc.label() not in have:
                raise StaleError(f"{data['path']}: no {sc.label()} of {w.cell}; run make constraints")
            if (sc.pin, sc.related, sc.timing_type, sc.table) not in tables:
                raise StaleError(f"{data['path']}: no summary of {w.cell}'s {sc.pin} {sc.timing_type} {sc.table}; "
                                 "run make constraints")
        d = flops[w.tag][w.cell]
        ts = w.t.hdr.time_scale()
        for r in f["constraints"]:
            k = w.tables.get((r["pin"], r["related_pin"], r["timing_type"], r["table"]))
            if k is None:
                raise StaleError(f"{data['path']}: {r['scenario']} has no shipped table")
            rel, con = list(k.related), None if k.constrained is None else list(k.constrained)
            for p in r["points"]:
                on = p["related_slew"] in rel and (con is None or p["constrained_slew"] in con)
                p["kit_s"] = kit_value(k, p) * ts if on else None
        d["constraints"] = f["constraints"]
        d["constraint_tables"] = f["constraint_tables"]
        d["constraints_from"] = {"path": data["path"], "run": data["run"],
                                 "digest": hashlib.sha256(json.dumps(data["sources"], sort_keys=True).encode())
                                 .hexdigest()[:16]}


# the build

def build(libraries: list[str], netlists: list[str], workers: int, limit: int | None = None) -> list[Path]:
    """The flops' constraint tables of each configuration at tt: the shipped grid, refined, each
    table's gate point, written to libs/ with the digest of their sources."""
    from . import flop_build, flop_refine, jobs
    from .target import build_dir, checkout, make_targets, run_name
    checkout()
    targets = make_targets(libraries, netlists, ["tt"], kinds=[])
    ws = flop_build.works(targets)
    if not ws:
        raise UmberError("no flop in the configurations named")
    pool = jobs.Pool(workers, build_dir() / "run")
    batch, keys = flop_build.constraint_jobs(ws)
    flops = flop_build.collect(ws, keys, pool.run(batch))
    tables = flop_refine.tables_of(ws, flops)
    rounds = flop_refine.Refinement(tables, limit or flop_refine.MAX_BISECTIONS)
    while True:
        batch, keys = rounds.batch()
        if not batch:
            break
        rounds.take(keys, pool.run(batch))
        for t in tables:
            print(flop_refine.progress(t))
    listed = flop_refine.finish(tables, flops)
    for line in listed:
        print(f"not refined (excluded build): {line}")
    out = []
    for w in ws:
        path = committed_path(w.t.library, w.t.netlist, w.t.corner, w.t.excluded)
        out.append(write(path, run_name("umber_ring.flop_constraints"), {w.cell: flops[w.tag][w.cell]}))
        n = sum(t.bisections for t in tables if t.w is w)
        secs = pool.cpu_seconds(w.tag)
        print(f"{w.tag} {w.cell}: {len(flops[w.tag][w.cell]['constraints'])} scenarios, {n} bisections, "
              f"{secs:.0f} s of jobs; wrote {path.relative_to(ROOT)}")
    return out


def main(argv=None) -> int:
    """python -m umber_ring.flop_constraints [--library L] [--netlist N] [-j J]"""
    import argparse
    import os
    ap = argparse.ArgumentParser(prog="umber_ring.flop_constraints")
    ap.add_argument("--library", nargs="+", default=["hd", "hdll"])
    ap.add_argument("--netlist", nargs="+", default=["plain", "extracted"])
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    try:
        build(a.library, a.netlist, a.j)
    except (OSError, UmberError) as e:
        print(f"umber_ring.flop_constraints: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
