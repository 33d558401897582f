from __future__ import annotations

from . import UmberError
from . import flop_deck
from .flop_deck import Point
from .flop_scenarios import all_scenarios
from .flop_sweep import FlopWork


SHORT = 0.3      # the value less this share of its size must not hold


def second_point(r: dict) -> dict:
    """The table's point that the second run takes, on the shipped grid: the middle of a two-axis
    grid, a pulse width's first point (the others are the narrowest its edges draw). A refined
    table names its shipped index (kit_index_1, kit_index_2); a table without it is the shipped
    grid alone."""
    pts = r["points"]
    if "kit_index_1" not in r:
        return pts[0] if r["kind"] == "pulse" else pts[len(pts) // 2]
    k1, k2 = r["kit_index_1"], r["kit_index_2"]
    at = (k1[0], None) if k2 is None else (k1[len(k1) // 2], k2[len(k2) // 2])
    for p in pts:
        if (p["related_slew"], p["constrained_slew"]) == at:
            return p
    raise UmberError(f"{r['scenario']}: no run at the shipped point {at}")


def second_jobs(ws: list[FlopWork], found: dict[str, dict]) -> tuple[list, list]:
    batch, keys = [], []
    for w in ws:
        by_label = {sc.label(): sc for sc in all_scenarios(w.fk)}
        for r in found[w.tag][w.cell]["constraints"]:
            sc = by_label[r["scenario"]]
            p = second_point(r)
            pt = Point(p["related_slew"], p["constrained_slew"] if p["constrained_slew"] is not None
                       else p["related_slew"], w.load)
            v = p["value_s"]
            for what, sep in (("at", v), ("short", v - SHORT * abs(v))):
                batch.append((f"{w.tag} {w.cell} {sc.label()} second {what}", flop_deck.direct,
                              (sc, pt, sep, p.get("cq_ref_s", 0.0), w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs,
                               w.t.corner, w.models, w.cq, flop_deck.step_for(sc.kind), f"{w.tag}.{what}", False)))
                keys.append((w.tag, w.cell, r["scenario"], what, p, sep))
    return batch, keys


def second_rows(keys: list, results: list) -> list[dict]:
    rows: dict[tuple, dict] = {}
    for (tag, cell, scenario, what, p, sep), res in zip(keys, results):
        row = rows.setdefault((tag, cell, scenario), {"tag": tag, "cell": cell, "scenario": scenario,
                                                      "related_slew": p["related_slew"],
                                                      "constrained_slew": p["constrained_slew"],
                                                      "value_s": p["value_s"]})
        row[f"{what}_s"] = sep
        row[f"{what}_ok"] = res.get("ok")
    return list(rows.values())


def second_misses(rows: list[dict]) -> list[str]:
    """A table whose value does not hold, or whose value 30% short of it still holds, or a run
    that printed no judgement."""
    out = []
    for r in rows:
        where = f"{r['tag']} {r['cell']} {r['scenario']} at {r['related_slew']:g}, {r['constrained_slew']}"
        for what in ("at", "short"):
            if r.get(f"{what}_ok") is None:
                out.append(f"{where}: the second run {what} the value printed no judgement")
        if r.get("at_ok") is not None and r["at_ok"] < 0.5:
            out.append(f"{where}: the cell fails at the written {r['value_s'] * 1e12:.2f} ps")
        if r.get("short_ok") is not None and r["short_ok"] > 0.5:
            out.append(f"{where}: the cell still passes {SHORT:.0%} short of the written value, at "
                       f"{r['short_s'] * 1e12:.2f} ps")
    return out


# the secant steps against halving
AGREE = 0.5e-12     # s


def compared(fk) -> list:
    """One scenario a constraint kind that takes secant steps, the first of its kind. Hold,
    removal and the clear's pulse halve with either method, so their decks are the same."""
    out = {}
    for sc in all_scenarios(fk):
        if sc.kind not in out and sc.secant:
            out[sc.kind] = sc
    return list(out.values())


def method_jobs(ws: list[FlopWork], found: dict[str, dict]) -> tuple[list, list]:
    """Each compared scenario at its table's second point, found again by halving alone, to set
    beside the written value the secant steps found."""
    batch, keys = [], []
    for w in ws:
        tables = {r["scenario"]: r for r in found[w.tag][w.cell]["constraints"]}
        for sc in compared(w.fk):
            r = tables.get(sc.label())
            if r is None:
                raise flop_deck.FlopDeckError(f"{w.tag} {w.cell}: no table of {sc.label()} to compare")
            p = second_point(r)
            pt = Point(p["related_slew"], p["constrained_slew"] if p["constrained_slew"] is not None
                       else p["related_slew"], w.load)
            batch.append((f"{w.tag} {w.cell} {sc.label()} by halving", flop_deck.run,
                          (sc, [pt], w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs, w.t.corner, w.models, w.cq,
                           flop_deck.step_for(sc.kind), f"{w.tag}.halving", "halving")))
            keys.append((w.tag, w.cell, sc, p))
    return batch, keys


def method_rows(keys: list, results: list) -> list[dict]:
    rows = []
    for (tag, cell, sc, p), res in zip(keys, results):
        (h,) = res
        rows.append({"tag": tag, "cell": cell, "scenario": sc.label(), "kind": sc.kind,
                     "related_slew": p["related_slew"], "constrained_slew": p["constrained_slew"],
                     "secant_s": p["value_s"], "halving_s": h["value_s"], "secant_runs": p.get("runs"),
                     "halving_runs": h.get("runs")})
    return rows


def method_misses(rows: list[dict], bound: float = AGREE) -> list[str]:
    """A compared point whose two values part by more than the bound, or lack a value."""
    out = []
    for r in rows:
        where = f"{r.get('tag')} {r.get('cell')} {r.get('scenario')} at {r.get('related_slew')}, {r.get('constrained_slew')}"
        a, b = r.get("secant_s"), r.get("halving_s")
        if not all(isinstance(x, (int, float)) and abs(x) < 1 for x in (a, b)):
            out.append(f"{where}: no value of both methods to compare ({a!r}, {b!r})")
        elif abs(a - b) > bound:
            out.append(f"{where}: the secant steps found {a * 1e12:.3f} ps, halving {b * 1e12:.3f} ps, "
                       f"{abs(a - b) * 1e12:.3f} ps apart, past {bound * 1e12:g} ps")
    if not rows:
        out.append("no constraint compared by both methods")
    return out
