from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import ROOT, UmberError

EDGES = [-50, -40, -30, -20, -10, 0, 10, 20, 30, 40, 50]   # % of the kit's value
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


def read_arcs(path: Path) -> list[tuple[str, str, str, str, float]]:
    """(cell kind, arc, timing_type, table, error %) of every entry of signoff's reference csv."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise UmberError(f"{path}: {e}") from None
    if not rows:
        raise UmberError(f"{path}: no rows")
    missing = [c for c in COLUMNS if c not in rows[0]]
    if missing:
        raise UmberError(f"{path}: columns {missing} missing")
    out = []
    for n, r in enumerate(rows, 2):
        try:
            own, kit = float(r["own_ps"]), float(r["kit_ps"])
        except (TypeError, ValueError):
            raise UmberError(f"{path}: line {n} does not parse: {r}") from None
        if kit == 0:
            raise UmberError(f"{path}: line {n}: the kit's value is zero, so no relative error")
        out.append((r["cell"].split("__", 1)[-1], r["arc"] or "", r["timing_type"], r["table"],
                    100.0 * (own - kit) / abs(kit)))
    return out


def read_errors(path: Path) -> list[tuple[str, str, str, float]]:
    """(cell kind, timing_type, table, error %) of every entry of signoff's reference csv."""
    return [(k, tt, tb, e) for k, _, tt, tb, e in read_arcs(path)]


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read_reference(path: Path) -> dict[str, list[float]]:
    """{cell kind: [error % of every delay and transition entry]} from signoff's reference csv: a
    cell's kit median is over its delays and transitions, and a flop's constraint tables are
    compared in reports/flop-constraints.md instead."""
    out: dict[str, list[float]] = {}
    for kind, _, table, e in read_errors(path):
        if table in DELAY_TABLES:
            out.setdefault(kind, []).append(e)
    return out


def table_medians(errors: list[tuple[str, str, str, float]], kind: str) -> list[tuple[str, str, int, float, float]]:
    """(timing_type, table, entries, median signed %, median absolute %) of one cell, per table
    and, as ('all', 'all'), over all its entries."""
    groups: dict[tuple[str, str], list[float]] = {}
    for k, ttype, table, e in errors:
        if k == kind:
            groups.setdefault((ttype, table), []).append(e)
            groups.setdefault(("all", "all"), []).append(e)
    if not groups:
        raise UmberError(f"no entry of {kind} against the kit")
    return [(tt, tb, len(v), float(np.median(v)), float(np.median(np.abs(v)))) for (tt, tb), v in sorted(groups.items())]


def counts(errors: list[float], edges=EDGES) -> list[int]:
    """Counts below edges[0], in each [edges[i], edges[i+1]), and at or above edges[-1]."""
    e = np.asarray(errors, float)
    inner = [int(np.sum((e >= lo) & (e < hi))) for lo, hi in zip(edges, edges[1:])]
    return [int(np.sum(e < edges[0]))] + inner + [int(np.sum(e >= edges[-1]))]


def bin_labels(edges=EDGES) -> list[str]:
    return ([f"below {edges[0]}%"] + [f"{lo}% to {hi}%" for lo, hi in zip(edges, edges[1:])]
            + [f"{edges[-1]}% and above"])


def markdown(data: dict[str, dict[str, list[float]]]) -> list[str]:
    libs = list(data)
    kinds = sorted({k for d in data.values() for k in d})
    out = []
    for kind in kinds:
        out += [f"### {kind}", "", "| error against the kit | " + " | ".join(libs) + " |",
                "|---|" + "---|" * len(libs)]
        cols = [counts(data[l].get(kind, [])) for l in libs]
        for i, lab in enumerate(bin_labels()):
            out.append(f"| {lab} | " + " | ".join(str(c[i]) for c in cols) + " |")
        meds = [f"{np.median(data[l][kind]):+.1f}%" if data[l].get(kind) else "not built" for l in libs]
        mags = [f"{np.median(np.abs(data[l][kind])):.1f}%" if data[l].get(kind) else "not built" for l in libs]
        n = [str(len(data[l].get(kind, []))) for l in libs]
        out += [f"| entries | " + " | ".join(n) + " |", f"| median signed error | " + " | ".join(meds) + " |",
                f"| median absolute error | " + " | ".join(mags) + " |", ""]
    return out


def plot(data: dict[str, dict[str, list[float]]], folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for kind in sorted({k for d in data.values() for k in d}):
        fig, axes = plt.subplots(1, len(data), figsize=(5 * len(data), 3.2), sharey=True)
        for ax, (lib, d) in zip(np.atleast_1d(axes), data.items()):
            e = np.clip(d.get(kind, []), EDGES[0] - 5, EDGES[-1] + 5)
            ax.hist(e, bins=[EDGES[0] - 10] + EDGES + [EDGES[-1] + 10], edgecolor="black")
            ax.set_title(f"{lib} {kind}")
            ax.set_xlabel("table entry error against the kit (%)")
        np.atleast_1d(axes)[0].set_ylabel("entries")
        fig.tight_layout()
        p = folder / f"hist_{kind}.png"
        fig.savefig(p, dpi=90)
        plt.close(fig)
        paths.append(p)
    return paths


BOUNDS = {"plain": 25.0, "extracted": 10.0}   # % the kit median of a netlist variant


def cell_medians(data: dict[str, list[float]]) -> dict[str, float]:
    """{cell kind: median of the absolute error, %}."""
    return {k: float(np.median(np.abs(v))) for k, v in sorted(data.items()) if len(v)}


def config_of(name: str) -> str:
    """The configuration a signoff run's name belongs to: hd-plain of hd-plain-ramp."""
    parts = name.split("-")
    if len(parts) < 2:
        raise UmberError(f"{name}: not a configuration's name (LIBRARY-NETLIST)")
    return "-".join(parts[:2])


def median_misses(name: str, medians: dict[str, float]) -> list[str]:
    """Cells whose own median lies past their configuration's bound."""
    variant = config_of(name).split("-", 1)[1]
    if variant not in BOUNDS:
        raise UmberError(f"{name}: no kit median bound for netlist {variant}")
    return [f"{name} {k}: median {m:.2f}% past {BOUNDS[variant]:g}%" for k, m in medians.items() if m > BOUNDS[variant]]


def unmeasured(name: str, medians: dict[str, float], left: dict | None = None) -> list[str]:
    """Cells of the configuration's library (the catalogue, flops included, less the cells
    signoff/exclude.toml leaves out, or left) with no entry in its reference csv."""
    from . import cells
    from .flop import load_flops
    from .target import exclusions
    left = exclusions().get(config_of(name), {}) if left is None else left
    return [f"{name} {k}: no entry against the kit, so no median" for k in list(cells.load()) + list(load_flops())
            if k not in left and k not in medians]


def check(argv=None) -> int:
    """python -m umber_ring.histograms check [--folder F] NAME...: each cell's own kit median of
    each configuration's last signoff run under F against the configuration's bound."""
    ap = argparse.ArgumentParser(prog="umber_ring.histograms check")
    ap.add_argument("--folder", default="build/signoff")
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv or [])
    if not a.names:
        print("histograms: check needs one or more configurations", file=sys.stderr)
        return 1
    misses = []
    try:
        for name in a.names:
            med = cell_medians(read_reference(ROOT / a.folder / name / "models" / "reference.tt.csv"))
            print(f"{name}: " + ", ".join(f"{k} {m:.2f}%" for k, m in med.items()))
            misses += median_misses(name, med) + unmeasured(name, med)
    except UmberError as e:
        print(f"histograms: {e}", file=sys.stderr)
        return 1
    for m in misses:
        print(f"MISS {m}")
    return 1 if misses else 0


def tables(argv=None) -> int:
    """python -m umber_ring.histograms tables [--folder F] --cell KIND NAME...: one cell's kit
    median per timing_type and table in each configuration's last signoff run under F."""
    ap = argparse.ArgumentParser(prog="umber_ring.histograms tables")
    ap.add_argument("--folder", default="build/signoff")
    ap.add_argument("--cell", required=True)
    ap.add_argument("names", nargs="+")
    a = ap.parse_args(argv)
    lines = ["| configuration | timing_type | table | entries | median signed % | median absolute % |",
             "|---|---|---|---|---|---|"]
    try:
        for name in a.names:
            errors = read_errors(ROOT / a.folder / name / "models" / "reference.tt.csv")
            lines += [f"| {name} | {tt} | {tb} | {n} | {s:+.2f} | {m:.2f} |" for tt, tb, n, s, m in table_medians(errors, a.cell)]
    except UmberError as e:
        print(f"histograms: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def compare_rows(cells: list[str], columns: list[str], by_arc: bool = False) -> list[str]:
    """One Markdown table of each CONFIG:KIND of cells against the kit, per timing_type and table
    (and arc), a column per LABEL=FOLDER with FOLDER/CONFIG/models/reference.tt.csv: the median
    absolute error with the median signed one in parentheses. A missing csv or a cell with no entry
    in one fails; a table that one column lacks is written as absent."""
    runs = []
    for c in columns:
        label, _, folder = c.partition("=")
        if not label or not folder:
            raise UmberError(f"'{c}' is not LABEL=FOLDER")
        runs.append((label, Path(folder)))
    head = ["configuration", "cell"] + (["arc"] if by_arc else []) + ["timing_type", "table"] + [l for l, _ in runs]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for spec in cells:
        config, _, kind = spec.partition(":")
        if not kind:
            raise UmberError(f"'{spec}' is not CONFIG:KIND")
        per_run = []
        for _, folder in runs:
            rows = read_arcs(folder / config / "models" / "reference.tt.csv")
            if by_arc:
                rows = [(k, "", f"{a} {tt}", tb, e) for k, a, tt, tb, e in rows]
            per_run.append({(tt, tb): (n, sg, ab) for tt, tb, n, sg, ab in
                            table_medians([(k, tt, tb, e) for k, _, tt, tb, e in rows], kind)})
        keys = sorted(set().union(*per_run), key=lambda k: (k == ("all", "all"), k))
        for key in keys:
            where = (key[0].split(" ", 1) if " " in key[0] else [key[0], key[0]]) if by_arc else [key[0]]
            cols = [f"{m[key][2]:.2f} ({m[key][1]:+.2f}), {m[key][0]}" if key in m else "absent" for m in per_run]
            lines.append("| " + " | ".join([config, kind, *where, key[1], *cols]) + " |")
    return lines


def compare(argv=None) -> int:
    """python -m umber_ring.histograms compare [--by-arc] --cell CONFIG:KIND [--cell ...] LABEL=FOLDER..."""
    ap = argparse.ArgumentParser(prog="umber_ring.histograms compare")
    ap.add_argument("--cell", action="append", required=True, help="CONFIG:KIND, once per cell")
    ap.add_argument("--by-arc", action="store_true")
    ap.add_argument("columns", nargs="+")
    a = ap.parse_args(argv)
    try:
        lines = compare_rows(a.cell, a.columns, a.by_arc)
    except UmberError as e:
        print(f"histograms: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        return compare(argv[1:])
    if argv[:1] == ["check"]:
        return check(argv[1:])
    if argv[:1] == ["tables"]:
        return tables(argv[1:])
    ap = argparse.ArgumentParser(prog="umber_ring.histograms")
    ap.add_argument("--commit", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--command", default="make lib && signoff run signoff/hd-plain.toml and signoff/hdll-plain.toml")
    ap.add_argument("runs", nargs="+", help="COLUMN=build/signoff/NAME, a column each")
    a = ap.parse_args(argv)
    try:
        data = {}
        for r in a.runs:
            lib, _, folder = r.partition("=")
            if not folder:
                raise UmberError(f"'{r}' is not COLUMN=FOLDER")
            data[lib] = read_reference(Path(folder) / "models" / f"reference.{a.corner}.csv")
        pngs = plot(data, ROOT / "build" / "reports")
    except UmberError as e:
        print(f"histograms: {e}", file=sys.stderr)
        return 1
    out = ["# Table entries against the kit's tables, per cell", "",
           f"Made by `{a.command}` at commit {a.commit}; read from signoff's models/reference.{a.corner}.csv "
           f"of each run by `python -m umber_ring.histograms`. Error = (own - kit) / |kit| of every "
           "cell_rise, cell_fall, rise_transition and fall_transition entry signoff compared. "
           "Pictures: " + ", ".join(str(p.relative_to(ROOT)) for p in pngs) + " (not committed).", ""]
    print("\n".join(out + markdown(data)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
