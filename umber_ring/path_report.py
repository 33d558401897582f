from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .path_deck import R_LEAST, STEP
from .path_map import PathError
from .path_sta import EDGES

LENGTHS = (11, 31)       # stages; make lib runs the first, make paths31 the second
BOUND_PCT = 10.0         # an STA path delay against its path deck (use case 4)


def miss_line(r: dict, edge: str, sta: float, spice: float, err: float) -> str:
    return (f"{r['library']}-{r['netlist']} {r['cell']} N={r['n']} fan-out {r['fanout']} {edge} input: "
            f"STA {sta * 1e12:.2f} ps, path deck {spice * 1e12:.2f} ps, {err:+.2f}%")


def misses(rows: list[dict], bound: float = BOUND_PCT) -> tuple[list[str], list[str]]:
    """(gated, listed): every path past the bound, a written cell's gated, a left-out cell's listed."""
    gated, listed = [], []
    for r in rows:
        for edge, e in r["edges"].items():
            if abs(e["error_pct"]) > bound:
                line = miss_line(r, edge, e["sta_s"], e["spice_s"], e["error_pct"])
                (listed if r["excluded"] else gated).append(line + (" (left out)" if r["excluded"] else ""))
    return gated, listed


def check(rows: list[dict], libraries: list[str] | None = None, netlists: list[str] | None = None,
          bound: float = BOUND_PCT) -> tuple[list[str], tuple]:
    """The path check: each saved path of the libraries and netlists named (None: every one), both
    input edges, its STA figure against its deck's figure of the same edge, the error worked out
    again. Returns (gated misses, the largest (error %, name, edge)); a left-out cell's path is not
    gated. No path, an edge with no deck figure or a row not read fails by name."""
    from .target import of_configuration
    mine = of_configuration(rows, libraries, netlists, "paths")
    gated, items = [], []
    for r in mine:
        name = r.get("name", "a path with no name")
        try:
            edges = r["edges"]
            for edge in EDGES:
                e = edges.get(edge)
                if e is None or not e.get("spice_s"):
                    raise PathError(f"{name}: no path deck figure of the {edge} input")
                sta, spice = float(e["sta_s"]), float(e["spice_s"])
                err = 100 * (sta / spice - 1)
                items.append((err, name, edge))
                if abs(err) > bound and not r["excluded"]:
                    gated.append(miss_line(r, edge, sta, spice, err))
        except (KeyError, TypeError, ValueError, AttributeError) as e:
            raise PathError(f"{name}: not read ({type(e).__name__} {e})") from None
    return gated, largest_edge(items)


def save(rows: list[dict], n: int, folder: Path, module: str = "umber_ring") -> Path:
    from .target import run_name
    p = Path(folder) / "paths" / f"n{n}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"run": run_name(module), "rows": rows}, indent=1))
    return p


# the report

def largest_edge(items: list[tuple]) -> tuple:
    """The (error %, ...) item of the largest error in size."""
    if not items:
        raise PathError("no paths")
    return max(items, key=lambda x: abs(x[0]))


def report(runs: dict[int, dict], predictions: list[dict]) -> str:
    """reports/paths.md from build/paths/nN.json of each length and build/predictions.json."""
    out = ["# Timed paths: OpenSTA against the path decks", ""]
    for n, r in sorted(runs.items()):
        out.append(f"- N = {n}: {r['run']}")
    out += ["", f"Every STA path delay of a written cell within {BOUND_PCT:g}% of its path deck is an accuracy gate: "
            "make lib fails on a miss at N = 11, and tests/test_reports.py holds every figure of this report to "
            "the bound. A cell left out of a library is timed against its excluded build and listed, not gated.", "",
            "rtl/chain.v holds a stage module per cell kind and a chain per kind (N stages, the last load, and "
            "with fan-out 3 two more stage inputs on every chain node); yosys/map.ys maps it with the written "
            "library, each stage straight onto its cell, with no abc. sta/ring.tcl times it from `in` to `out` "
            "(stage N's output net) with the side inputs set by set_case_analysis and the input's transition at "
            "the cell's characteristic slews, and writes the path deck with write_path_spice (`-simulator "
            "ngspice`, the corner's model section, the very netlists characterised, each device behind a "
            "parameter-free wrapper). The project runs that deck with its .print dropped, the corner's "
            f"temperature set, its 0.1 mOhm wires raised to {R_LEAST * 1e3:g} mOhm (below it ngspice's operating "
            f"point fails or needs source stepping here), a {STEP * 1e12:g} ps step, the run ended at the input's last "
            "PWL point where that lies within five steps of the stop, and its own measure from the input's threshold "
            "to `out`'s. The deck drives the first stage with the library's driver waveform at the input's "
            "transition; the other stages see their driver's own edge. Both input edges are timed. The shipped library's STA delay of the same path is "
            "set beside, for comparison only.", "",
            "| library | netlist | cell | N | fan-out | area µm² | input | STA ps | path deck ps | error | shipped STA ps | shipped error |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = [r for n in sorted(runs) for r in runs[n]["rows"]]
    key = lambda r: (r["library"], r["netlist"], r["excluded"], r["cell"], r["n"], r["fanout"])
    for r in sorted(rows, key=key):
        label = r["cell"] + (" (left out)" if r["excluded"] else "")
        for edge, e in r["edges"].items():
            out.append(f"| {r['library']} | {r['netlist']} | {label} | {r['n']} | {r['fanout']} | {r['area']:.2f} | {edge} | "
                       f"{e['sta_s'] * 1e12:.2f} | {e['spice_s'] * 1e12:.2f} | {e['error_pct']:+.2f}% | "
                       f"{e['shipped_s'] * 1e12:.2f} | {e['shipped_error_pct']:+.2f}% |")
    rss = max(r["worker_children_max_mb"] for r in rows)
    out += ["", f"The largest resident set a worker's children reached (ngspice, sta or yosys) was {rss:.0f} MB; "
            "a child's figure carries the worker's own resident set at its start, so this bounds both from above.",
            "", "## Largest per library and netlist", "",
            "| library | netlist | N | largest, written cells | largest, shipped library on the same paths |", "|---|---|---|---|---|"]
    groups: dict = {}
    for r in rows:
        if not r["excluded"]:
            groups.setdefault((r["library"], r["netlist"], r["n"]), []).append(r)
    for (lib, net, n), rs in sorted(groups.items()):
        mine = [(e["error_pct"], r["cell"], r["fanout"], edge) for r in rs for edge, e in r["edges"].items()]
        kit_ = [(e["shipped_error_pct"], r["cell"], r["fanout"], edge) for r in rs for edge, e in r["edges"].items()]
        w, k = largest_edge(mine), largest_edge(kit_)
        out.append(f"| {lib} | {net} | {n} | {w[0]:+.2f}% ({w[1]}, fan-out {w[2]}, {w[3]}) | "
                   f"{k[0]:+.2f}% ({k[1]}, fan-out {k[2]}, {k[3]}) |")
    out += ["", "## Stages 5 to 8 as report_dcalc sees them", "",
            f"At N = {min(runs)}: the output slews (rise / fall, the mean over stages 5 to 8) of report_dcalc's arcs "
            "in the timing group whose delays the path takes, and of the path as report_checks gives it, beside "
            "the chain's own slews; report_dcalc's loads beside the load the written capacitances give (the "
            "next stage's rise or fall capacitance times the fan-out, C_Z added for einvp_2; "
            "build/predictions.json). Where a cell has several timing groups of the pin, the path takes the "
            "tied group's delays but a slew at least as large, as OpenSTA merges the slews of every group at a "
            "pin (o22ai_1, mux2i_1).", "",
            "| library | netlist | cell | fan-out | dcalc slews ps | path slews ps | chain's slews ps | dcalc loads fF | written loads fF |",
            "|---|---|---|---|---|---|---|---|---|"]
    pred = {(p["library"], p["netlist"], p["excluded"], p["cell"], p["fanout"]): p for p in predictions}
    for r in sorted((r for r in rows if r["n"] == min(runs)), key=key):
        p = pred.get((r["library"], r["netlist"], r["excluded"], r["cell"], r["fanout"]))
        if p is None:
            raise PathError(f"no prediction of {r['name']} in build/predictions.json")
        mid = [d for d in r["dcalc"] if d["stage"] in ("s5", "s6", "s7", "s8")]
        sl = {e: np.mean([d["slew"] for d in mid if d["out_edge"] == e]) for e in EDGES}
        ld = {e: np.mean([d["load"] for d in mid if d["out_edge"] == e]) for e in EDGES}
        ps = {e: np.mean([pin[3] for c in r["pins"].values() for pin in c["pins"] if pin[1] == e
                          and any(pin[0] == f"s[{k}].st/{pin[0].split('/')[-1]}" for k in (5, 6, 7, 8))
                          and pin[2] is not None]) for e in EDGES}
        ts = p["pair_s"] / p["pair"]
        out.append(f"| {r['library']} | {r['netlist']} | {r['cell']}{' (left out)' if r['excluded'] else ''} | "
                   f"{r['fanout']} | {sl['rise'] * ts * 1e12:.1f} / {sl['fall'] * ts * 1e12:.1f} | "
                   f"{ps['rise'] * ts * 1e12:.1f} / {ps['fall'] * ts * 1e12:.1f} | "
                   f"{p['chain_slew_rise_s'] * 1e12:.1f} / {p['chain_slew_fall_s'] * 1e12:.1f} | "
                   f"{ld['rise'] * 1e3:.3f} / {ld['fall'] * 1e3:.3f} | {p['load_rise'] * 1e3:.3f} / {p['load_fall'] * 1e3:.3f} |")
    return "\n".join(out) + "\n"


def table_rows(text: str, width: int, where: str) -> list[list[str]]:
    """The cells of every row of a report's table that has width columns, its heading and
    ruler left out; none fails."""
    rows = [[c.strip() for c in line.strip().strip("|").split("|")] for line in text.splitlines()]
    rows = [r for r in rows if len(r) == width and r[0] not in ("library", "---")]
    if not rows:
        raise PathError(f"{where}: no rows")
    return rows


def read_table(text: str) -> list[dict]:
    """The main table of reports/paths.md: each row's cell label, N, fan-out, edge and error %."""
    out = []
    for cols in table_rows(text, 12, "reports/paths.md"):
        try:
            out.append({"library": cols[0], "netlist": cols[1], "cell": cols[2], "n": int(cols[3]),
                        "fanout": int(cols[4]), "edge": cols[6], "error_pct": float(cols[9].rstrip("%"))})
        except ValueError:
            raise PathError(f"reports/paths.md: row not parsed: {' | '.join(cols)}") from None
    return out


def runs_of(kind: str) -> dict[int, dict]:
    """{N: build/KIND/nN.json} of every length run so far; none fails."""
    from . import target
    runs = {}
    for n in LENGTHS:
        p = target.build_dir() / kind / f"n{n}.json"
        if p.is_file():
            runs[n] = json.loads(p.read_text())
    if not runs:
        raise PathError(f"no build/{kind}/nN.json; run make lib first")
    return runs
