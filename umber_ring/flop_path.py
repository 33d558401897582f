from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from . import UmberError
from . import flop, header, kit, ngspice
from .flop_liberty import lookup
from .flop_path_map import FLOP, PERIOD_S, STAGE, STAGES, FlopPathJob, map_design, ties
from .flop_path_sta import delay_at, flop_tables, launch_deck, parse_report, run_sta
from .path_map import PathError
from .path_report import BOUND_PCT
from .path_sta import EDGES

BOUND_PS = 0.1          # an STA figure against the written table's bilinear value
FIGURES = ("clk_q_sta_s", "clk_q_table_s", "setup_sta_s", "setup_table_s", "sta_s", "spice_s", "slack_s")


def flop_path_jobs(targets: list) -> list[tuple[str, callable, tuple]]:
    """One flop path job per target that builds the flop: the written one, or the excluded build
    where signoff/exclude.toml leaves the flop out, whose library holds the written build's
    cells beside it. The clock's transition is the inv_8 chain's characteristic rising slew,
    read from the written build's results file, which the build writes with its Liberty."""
    from .target import build_dir, lib_path, models, results_path
    fk = flop.load_flops()[FLOP]
    out = []
    for t in targets:
        if FLOP not in flop.of_target(t):
            continue
        base = t.written if t.excluded else t
        c = kit.corner(t.corner)
        f = t.hdr.floats
        if f["input_threshold_pct_fall"] != f["input_threshold_pct_rise"] or \
                f["output_threshold_pct_fall"] != f["output_threshold_pct_rise"]:
            raise PathError(f"{t.tag}: rise and fall thresholds differ; the flop path's measure takes one of each")
        flop_cell, stage = kit.cell_name(t.library, FLOP), kit.cell_name(t.library, STAGE)
        if stage not in base.netlists:
            raise PathError(f"{t.tag}: {STAGE} is not in the written library")
        files = {flop_cell: build_dir() / "netlists" / t.library / t.netlist / f"{flop_cell}.sp",
                 stage: base.netlists[stage]}
        missing = [str(p) for p in files.values() if not Path(p).is_file()]
        if missing:
            raise PathError(f"{t.tag}: netlists not found: {missing}")
        res = results_path(base)
        try:
            slew = float(json.loads(res.read_text())["chain_slews"][stage]["rise"])
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise PathError(f"{res}: no chain slew of {stage} ({type(e).__name__} {e})") from None
        job = FlopPathJob(t.library, t.netlist, t.corner, str(lib_path(t.library, t.netlist, t.corner, t.excluded)),
                          {k: str(v) for k, v in files.items()}, models(c.process), c.process, c.vdd, c.temp, slew,
                          f["input_threshold_pct_rise"] / 100 * c.vdd, f["output_threshold_pct_rise"] / 100 * c.vdd,
                          t.hdr.time_scale(), t.hdr.cap_scale(), list(fk.inputs), list(fk.outputs), ties(fk),
                          t.excluded)
        out.append((f"{t.tag} {job.name} flop path", run_flop_path, (job,)))
    return out


# a flop path, whole

def run_flop_path(folder: Path, job: FlopPathJob) -> dict:
    """The design mapped and timed with the written library; per edge of Q, the clock-to-Q delay
    and the setup STA reports against the written tables at the path's own slews and load, and
    the launch path against its deck in ngspice. Times in s, slews in s, loads in F."""
    folder = Path(folder)
    mapped, area = map_design(folder, job)
    tables = flop_tables(Path(job.lib).read_text(), job.flop, job.lib)
    figures = parse_report(run_sta(folder, job, mapped, tables.least_load), job.name)
    ports = kit.subckt_ports(Path(job.netlist_files[job.flop]).read_text())
    ts, cs = job.time_scale, job.cap_scale
    edges = {}
    for edge, f in figures.items():
        at = f"{job.name} Q {edge}"
        try:
            cq = delay_at(tables.delay[f"cell_{edge}"], f["clk_slew"], f["q_load"])
            setup = lookup(tables.setup[f"{f['d_edge']}_constraint"], f["capture_clk_slew"], f["d_slew"])
        except (ValueError, UmberError) as e:
            raise PathError(f"{at}: the written table not read: {e}") from None
        src = folder / f"{job.name}.path.{edge}_1.sp"
        if not src.is_file():
            raise PathError(f"{at}: write_path_spice wrote no deck")
        deck = folder / f"{job.name}.{edge}.sp"
        deck.write_text(launch_deck(src.read_text(), job, edge == "rise", ports, str(src)))
        spice = ngspice.run(deck, ["clk_q", "path"])
        sta = f["arrival"] * ts
        edges[edge] = {"clk_q_sta_s": f["clk_q"] * ts, "clk_q_table_s": cq * ts, "clk_q_spice_s": spice["clk_q"],
                       "setup_sta_s": f["setup"] * ts, "setup_table_s": setup * ts,
                       "sta_s": sta, "spice_s": spice["path"], "error_pct": 100 * (sta / spice["path"] - 1),
                       "slack_s": f["slack"] * ts, "clk_slew_s": f["clk_slew"] * ts, "q_load_f": f["q_load"] * cs,
                       "d_edge": f["d_edge"], "d_slew_s": f["d_slew"] * ts, "capture_clk_slew_s": f["capture_clk_slew"] * ts}
    return {"name": job.name, "library": job.library, "netlist": job.netlist, "corner": job.corner,
            "excluded": job.excluded, "stages": STAGES,
            "area": area, "period_s": PERIOD_S, "clock_slew_s": job.clock_slew * ts,
            "capture_load_f": tables.least_load * cs, "edges": edges}


# the gate

def misses(rows: list[dict], bound_ps: float = BOUND_PS, bound_pct: float = BOUND_PCT) -> list[str]:
    """Each figure past its bound, worked out again from the row: the clock-to-Q delay and the
    setup against the tables, the launch path against its deck, and the slack. A row without a
    figure, or with one that is no number, misses by name."""
    out = []
    for r in rows:
        name = r.get("name", "a flop path with no name") if isinstance(r, dict) else "a flop path not read"
        edges = r.get("edges") if isinstance(r, dict) else None
        for edge in EDGES:
            e = edges.get(edge) if isinstance(edges, dict) else None
            at = f"{name} Q {edge}"
            if not isinstance(e, dict):
                out.append(f"{at}: no figures")
                continue
            v, missing, garbled = {}, [], []
            for k in FIGURES:
                if k not in e:
                    missing.append(k)
                    continue
                try:
                    v[k] = float(e[k])
                except (TypeError, ValueError):
                    v[k] = math.nan
                if not math.isfinite(v[k]):
                    garbled.append(k)
            if missing or garbled:
                out.append(f"{at}: " + "; ".join((["no figure " + ", ".join(missing)] if missing else []) +
                                                 (["no number in " + ", ".join(garbled)] if garbled else [])))
                continue
            for what, sta, table in (("clock-to-Q", "clk_q_sta_s", "clk_q_table_s"), ("setup", "setup_sta_s", "setup_table_s")):
                diff = (v[sta] - v[table]) * 1e12
                if abs(diff) > bound_ps:
                    out.append(f"{at}: {what} STA {v[sta] * 1e12:.3f} ps, table {v[table] * 1e12:.3f} ps, {diff:+.3f} ps "
                               f"(bound {bound_ps:g} ps)")
            if v["spice_s"] <= 0:
                out.append(f"{at}: launch path deck figure {v['spice_s'] * 1e12:.2f} ps is not positive")
            else:
                err = 100 * (v["sta_s"] / v["spice_s"] - 1)
                if abs(err) > bound_pct:
                    out.append(f"{at}: launch path STA {v['sta_s'] * 1e12:.2f} ps, deck {v['spice_s'] * 1e12:.2f} ps, "
                               f"{err:+.2f}% (bound {bound_pct:g}%)")
            if v["slack_s"] <= 0:
                out.append(f"{at}: slack {v['slack_s'] * 1e12:.2f} ps, not positive")
    return out


# the report

def report_lines(rows: list[dict]) -> list[str]:
    """A report's section on the flop path of each written library, both edges of Q."""
    out = ["## Flop path", "",
           f"rtl/flop_pipe.v places sdfrtp_1 as the launch flop, {STAGES} stages of inv_8 and sdfrtp_1 as the capture "
           "flop on one clock, the capture flop's D being the last stage's only load. It is mapped with the written "
           "library as a chain is, with no abc. sta/flop_path.tcl times it with SCE and SCD tied low and RESET_B high "
           f"by case analysis, a {PERIOD_S * 1e9:g} ns propagated clock at the inv_8 chain's rising slew, and the "
           "capture flop's Q loaded by the least load of its clock-to-Q tables. Both edges of Q are timed.", "",
           "Each configuration is gated on three figures:", "",
           f"- the clock-to-Q delay and the setup of the report against the written tables' bilinear values at the "
           f"path's own slews and load, within {BOUND_PS:g} ps,",
           f"- the launch path (the clock to the capture flop's D) against its write_path_spice deck, within "
           f"{BOUND_PCT:g}%,",
           "- a positive slack.", "",
           "The deck is timed on the clock's second edge. Its launch flop's D is moved between the first two edges, "
           "so the first edge sets Q, and the capture flop is placed as the last load. The deck's clock-to-Q is "
           "listed, not gated.", "",
           "| library | netlist | Q | clock slew ps | Q load fF | clock-to-Q ps | table ps | deck ps | D slew ps "
           "| setup ps | table ps | launch path ps | deck ps | error | slack ps |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    columns = [("clk_slew_s", 1e12, ".2f"), ("q_load_f", 1e15, ".3f"), ("clk_q_sta_s", 1e12, ".2f"),
               ("clk_q_table_s", 1e12, ".2f"), ("clk_q_spice_s", 1e12, ".2f"), ("d_slew_s", 1e12, ".2f"),
               ("setup_sta_s", 1e12, ".2f"), ("setup_table_s", 1e12, ".2f"), ("sta_s", 1e12, ".2f"),
               ("spice_s", 1e12, ".2f"), ("error_pct", 1, "+.2f"), ("slack_s", 1e12, ".1f")]
    for r in sorted(rows, key=lambda r: (str(r.get("library")), str(r.get("netlist")))):
        for edge in EDGES:
            e = (r.get("edges") or {}).get(edge) or {}
            cells = []
            for k, scale, form in columns:
                try:
                    cells.append(format(float(e[k]) * scale, form) + ("%" if k == "error_pct" else ""))
                except (KeyError, TypeError, ValueError):
                    cells.append("none")
            net = f"{r.get('netlist')}{', flop left out' if r.get('excluded') else ''}"
            out.append(f"| {r.get('library')} | {net} | {edge} | " + " | ".join(cells) + " |")
    return out


# the command

def last_build(libraries: list[str], netlists: list[str], corner: str = "tt") -> list:
    """The last build's written targets, their netlists as the build left them: nothing is
    written outside build/flop_path."""
    from .target import Target, build_dir, catalogue, exclusions
    kinds, left = catalogue([STAGE]), exclusions()
    out = []
    for l in libraries:
        for n in netlists:
            if STAGE in left.get(f"{l}-{n}", {}):
                raise PathError(f"{l}-{n}: {STAGE} is left out of the written library (signoff/exclude.toml)")
            hdr = header.read_header(l, corner)
            t = Target(l, n, corner, hdr, kinds)
            cell = kit.cell_name(l, STAGE)
            t.netlists[cell] = build_dir() / "netlists" / l / n / f"{cell}.sp"
            out.append(t)
            if FLOP in left.get(f"{l}-{n}", {}):
                t.flops = frozenset()
                out.append(Target(l, n, corner, hdr, {}, written=t, flops=frozenset({FLOP})))
    return out


def split_misses(rows: list[dict]) -> tuple[list[str], list[str]]:
    """(gated, listed): the misses of the written libraries' paths, and those of a path on an
    excluded build, which are the left-out flop's measured errors."""
    gated, listed = [], []
    for r in rows:
        (listed if isinstance(r, dict) and r.get("excluded") else gated).extend(misses([r]))
    return gated, listed


def main(argv=None) -> int:
    """python -m umber_ring.flop_path [--library L ...] [--netlist N ...] [-j J]: the flop path of
    each configuration of the last build, its rows in build/flop_path/rows.json."""
    from . import jobs, target
    ap = argparse.ArgumentParser(prog="umber_ring.flop_path")
    ap.add_argument("--library", nargs="+", default=list(kit.LIBRARIES))
    ap.add_argument("--netlist", nargs="+", default=list(target.NETLISTS))
    ap.add_argument("-j", type=int, default=1)
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    target.checkout()
    folder = target.build_dir() / "flop_path"
    try:
        rows = jobs.run_jobs(flop_path_jobs(last_build(a.library, a.netlist)), a.j, folder)
        p = folder / "rows.json"
        p.write_text(json.dumps({"run": target.run_name("umber_ring.flop_path"), "rows": rows}, indent=1))
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.flop_path: {e}", file=sys.stderr)
        return 1
    gated, listed = split_misses(rows)
    print("\n".join(report_lines(rows) + [""] + [f"MISS {m}" for m in gated] +
                    [f"listed (left out): {m}" for m in listed]))
    print(f"flop paths: {len(rows)} configuration(s), {len(gated)} miss(es); {p}")
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main())
