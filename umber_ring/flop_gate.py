from __future__ import annotations

import math

from . import header, nldm
from .flop_sweep import FlopBuildError
from .header import CONSTRAINED, RELATED

GATE_SHARE = 1 / 3       # the gate point lies this share into its interval
GATE_PCT = 5.0           # the gate's bound, as signoff's arc_error_pct and arc_error_ps
GATE_PS = 2.0


def third(a: float, b: float) -> float:
    return float(f"{a + (b - a) * GATE_SHARE:.7g}")


def gate_point(variables: tuple, related: list[float], constrained: list[float] | None) -> tuple[float, float | None]:
    """(related, constrained) of a table's gate point: a third into the first interval of index_1
    and into the last interval of index_2, index_1 and index_2 taken in the template's order."""
    if constrained is None:
        return third(related[0], related[1]), None
    if variables[0] == RELATED:
        return third(related[0], related[1]), third(constrained[-2], constrained[-1])
    if variables[0] == CONSTRAINED:
        return third(related[-2], related[-1]), third(constrained[0], constrained[1])
    raise FlopBuildError(f"template variables {list(variables)} are not built")


def within_gate(own: float, table: float) -> bool:
    """The table's value agrees with the bisection's within 5% of the bisection's or 2 ps."""
    return abs(table - own) <= max(abs(own) * GATE_PCT / 100, GATE_PS * 1e-12)




def written_value(k: "header.ConstraintTable", related: float, constrained: float | None) -> float:
    """A written table's value (library units) at a point, bilinear as OpenSTA takes it."""
    if k.constrained is None:
        return nldm.bilinear(k.related, [0.0, 1.0], [[v, v] for v in k.values], related, 0.0)
    if constrained is None:
        raise FlopBuildError("a two-axis table's gate point needs a constrained transition")
    return nldm.bilinear(k.related, k.constrained, k.values, related, constrained)


def gate_rows(tag: str, cell: str, text: str, summaries: list[dict], time_scale: float,
              where: str = "the written Liberty") -> tuple[list[dict], list[str]]:
    """Each constraint table's gate point: the larger of its scenarios' bisections there against
    the written table's bilinear value. A table with no gate run, one missing from the Liberty,
    or a value that is not a number is a miss, as is a value past 5% or 2 ps."""
    written = header.constraint_tables(text, cell, where)
    rows, misses = [], []
    for s in summaries:
        key = (s["pin"], s["related_pin"], s["timing_type"], s["table"])
        name = f"{tag} {cell} {s['pin']} {s['timing_type']} {s['table']}"
        g = s.get("gate")
        own = None if not g else g.get("value_s")
        if not isinstance(own, (int, float)) or not math.isfinite(own):
            misses.append(f"{name}: no gate run ({own!r})")
            continue
        k = written.get(key)
        if k is None:
            misses.append(f"{name}: not in {where}")
            continue
        table = written_value(k, g["related_slew"], g["constrained_slew"]) * time_scale
        ok = within_gate(own, table)
        rows.append({"tag": tag, "cell": cell, "pin": s["pin"], "timing_type": s["timing_type"], "table": s["table"],
                     "related_slew": g["related_slew"], "constrained_slew": g["constrained_slew"], "own_s": own,
                     "table_s": table, "scenario": g.get("scenario"), "ok": ok})
        if not ok:
            con = g["constrained_slew"]
            misses.append(f"{name} off-grid gate at {g['related_slew']:g}, {'-' if con is None else f'{con:g}'}: "
                          f"bisection {own * 1e12:.2f} ps, table {table * 1e12:.2f} ps "
                          f"({(table - own) * 1e12:+.2f} ps), past {GATE_PCT:g}% or {GATE_PS:g} ps")
    return rows, misses


def table_key(s: dict) -> str:
    return f"{s['pin']} {s['related_pin']} {s['timing_type']} {s['table']}"


def jobs(ws: list, flops: dict, kinds: list[str] | None = None, scenarios: list[str] | None = None) -> tuple[list, list]:
    """Every sensitising state of each constraint table (those with a scenario among the kinds
    and scenarios named, None: every one) bisected at the table's gate point, unseeded."""
    from . import flop_deck
    from .flop_deck import Point
    from .flop_scenarios import all_scenarios
    batch, keys = [], []
    for w in ws:
        fl = flops[w.tag][w.cell]
        by_label = {sc.label(): sc for sc in all_scenarios(w.fk)}
        labels: dict[str, list[str]] = {}
        for r in fl["constraints"]:
            labels.setdefault(table_key(r), []).append(r["scenario"])
        for s in fl.get("constraint_tables", []):
            mine = labels.get(table_key(s), [])
            if not any((not kinds or by_label[x].kind in kinds) and (not scenarios or x in scenarios) for x in mine):
                continue
            g = s.get("gate")
            if not g:
                raise FlopBuildError(f"{w.tag} {w.cell} {table_key(s)}: no gate point")
            pt = Point(g["related_slew"], g["related_slew"] if g["constrained_slew"] is None else g["constrained_slew"],
                       w.load)
            for x in mine:
                sc = by_label[x]
                batch.append((f"{w.tag} {w.cell} {x} gate", flop_deck.run,
                              (sc, [pt], w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs, w.t.corner, w.models, w.cq,
                               flop_deck.step_for(sc.kind), f"{w.tag}.gate")))
                keys.append((fl, table_key(s), x))
    return batch, keys


def take(keys: list, results: list) -> None:
    for (fl, key, label), rows in zip(keys, results):
        if len(rows) != 1:
            raise FlopBuildError(f"{key} {label}: {len(rows)} results for the gate point")
        fl.setdefault("gate_runs", {}).setdefault(key, {})[label] = rows[0]["value_s"]


def fresh(fl: dict) -> list[dict]:
    """The flop's tables, each gate holding the larger of this build's runs there (None where a
    table has none, which gate_rows fails)."""
    runs = fl.get("gate_runs", {})
    out = []
    for s in fl.get("constraint_tables", []):
        got = runs.get(table_key(s), {})
        g = dict(s.get("gate") or {})
        if got:
            label, v = max(got.items(), key=lambda kv: kv[1])
            g |= {"value_s": v, "scenario": label}
        else:
            g["value_s"] = None
        out.append(s | {"gate": g})
    return out
