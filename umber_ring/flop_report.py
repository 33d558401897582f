from __future__ import annotations

import numpy as np

from . import UmberError
from .constraint import BRACKET_STEPS, DEGRADE, RESOLUTION, STEP_MAX


def written(rows: list[dict]) -> dict[tuple, dict]:
    """{(cell, pin, timing_type, table): {(related, constrained): (own s, kit s, state)}}: at each
    point the larger value over the sensitising states measured, the one a table would hold."""
    out: dict[tuple, dict] = {}
    for r in rows:
        key = (r["cell"], r["pin"], r["timing_type"], r["table"])
        state = ", ".join(f"{p}={v}" for p, v in sorted(r["levels"].items()))
        for p in r["points"]:
            at = (p["related_slew"], p["constrained_slew"])
            have = out.setdefault(key, {}).get(at)
            if have is None or p["value_s"] > have[0]:
                out[key][at] = (p["value_s"], p["kit_s"], state)
    return out


def error_pct(own: float, kit: float) -> float:
    return 100 * (own - kit) / abs(kit)


def report(runs: list[dict]) -> str:
    """The flops of a build against the kit's tables: runs are {configuration, run, flops} with
    the flops of a results file."""
    if not runs:
        raise UmberError("no configuration of the build has a flop")
    from .flop_deck import STEPS
    steps = ", ".join(f"{k} {v * 1e12:g} ps" for k, v in sorted(STEPS.items()))
    out = ["# Flip-flops against the kit's tables", ""]
    out += [f"- {r['configuration']}: {r['run']}" for r in runs]
    out += ["", "Each constraint is the least separation (input threshold to input threshold) at which the cell "
            f"still passes: Q takes its new value with its clock-to-Q at most {DEGRADE:.0%} longer than at the "
            "reference separation and is then within 10% of its rail (setup, recovery, pulse widths), or Q takes "
            "the captured value within the same bound and keeps it (hold), or keeps its level with no excursion "
            "past 10% of the swing (removal). The reference separation starts at both full ramps plus twice the "
            "slowest clock-to-Q of the shipped rising_edge tables and doubles until the clock-to-Q moves by less "
            "than 0.1%; removal, with no clock-to-Q, keeps the start. The bracket is narrowed in the deck's "
            f"control loop, at most {BRACKET_STEPS} steps to {RESOLUTION * 1e12:g} ps, at a {STEP_MAX * 1e12:g} ps "
            f"step ({steps}), the far end passing and the near end failing. Setup, recovery and the clock's pulse "
            "widths take Illinois steps on the clock-to-Q once both ends are captures, and halve the bracket "
            "before that; hold, removal and the clear pulse halve it throughout. A clock pulse of fast edges "
            "stores Q's first state, and the deck's first edge comes one window (the slowest shipped clock-to-Q "
            "at the deck's load) after it; recovery and removal hold the clear from the operating point on. A pulse width whose edges meet (the narrowest pulse "
            "the deck can draw) and still passes is written as that width, as the kit's own tables are at 0.5 and "
            "1.5 ns. The inputs take the kit's straight ramp, and Q the lightest load of the shipped rising_edge "
            "table. Where a pin has two sensitising states that move Q opposite ways (SCE with D = 0, SCD = 1 and "
            "with D = 1, SCD = 0), the larger value is written and compared. The kit's test_cell group is not "
            "written. Error = (own - kit) / |kit|.", ""]
    for r in runs:
        for cell, fl in sorted(r["flops"].items()):
            out += arcs_section({"configuration": f"{r['configuration']} {cell}", "arcs": fl["arcs"]})
            out += constraints_section(r["configuration"], fl["constraints"])
            out += refinement_section(r["configuration"], fl)
            out += second_section(r["configuration"], r.get("second", []))
            out += methods_section(r["configuration"], r.get("methods", []))
            out += charge_section(r["configuration"], cell, fl)
    return "\n".join(out)


def constraints_section(configuration: str, rows: list[dict]) -> list[str]:
    w = written(rows)
    out = [f"### {configuration} constraints", "", "| timing_type | table | points | median error | median absolute error |",
           "|---|---|---|---|---|"]
    by_type: dict[tuple, list[float]] = {}
    for (cell, pin, ttype, table), pts in sorted(w.items()):
        by_type.setdefault((ttype, table), []).extend(error_pct(o, k) for o, k, _ in pts.values() if k is not None)
    for (ttype, table), errs in sorted(by_type.items()):
        out.append(f"| {ttype} | {table} | {len(errs)} | {np.median(errs):+.1f}% | {np.median(np.abs(errs)):.1f}% |")
    out += ["", "At the shipped grid's points:", "",
            "| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |",
            "|---|---|---|---|---|---|---|---|---|"]
    for (cell, pin, ttype, table), pts in sorted(w.items()):
        for (rel, con), (own, kit, state) in sorted(pts.items(), key=lambda x: (x[0][0], x[0][1] or 0)):
            if kit is None:
                continue
            out.append(f"| {pin} | {ttype} | {table} | {rel:g} | {'-' if con is None else f'{con:g}'} | "
                       f"{own * 1e9:.4f} | {kit * 1e9:.4f} | {error_pct(own, kit):+.1f}% | {state} |")
    return out + [""]


def refinement_section(configuration: str, fl: dict) -> list[str]:
    """Each table's points added to the shipped grid, its largest centre error before and after,
    and its off-grid gate point, the bisection's value against the written table's."""
    tabs = fl.get("constraint_tables", [])
    if not tabs:
        return []
    gates = {(g["pin"], g["timing_type"], g["table"]): g for g in fl.get("gates", [])}
    ps = lambda v: "-" if v is None else f"{v * 1e12:+.2f}"
    axis = lambda xs: ", ".join(f"{x:g}" for x in xs) or "-"
    out = [f"### {configuration} constraint tables refined", "",
           "Each table refined by the delay tables' rule from its shipped grid, a pulse width below the slew where "
           "the drawable minimum takes over (inserted) and exact above it. Centre error: the larger scenario's run "
           "at a cell's centre less the bilinear value of its corners, the largest by size, on the shipped grid "
           "(a pulse width: the shipped line at the inserted slew) and on the written one. Gate: one point a table, "
           "a third into the first interval of index_1 and the last of index_2, never refined on; the bisection "
           "there against the written table, within 5% or 2 ps."]
    src = fl.get("constraints_from")
    if src:
        out[-1] += (f" The tables were read from {src['path']}, made by {src['run']} (sources' digest {src['digest']}); "
                    "the gate's bisections are this build's.")
    out += ["",
           "| pin | timing_type | table | related ns added | constrained ns added | centre error before ps | after ps | "
           "bisections | gate related ns | gate constrained ns | bisection ps | table ps | gate |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for t in sorted(tabs, key=lambda t: (t["pin"], t["timing_type"], t["table"])):
        g = gates.get((t["pin"], t["timing_type"], t["table"]))
        at = t.get("gate") or {}
        con = at.get("constrained_slew")
        gate = ("-", "-", "-", "-", "not run") if not at else (
            f"{at['related_slew']:g}", "-" if con is None else f"{con:g}",
            "-" if g is None else f"{g['own_s'] * 1e12:.2f}", "-" if g is None else f"{g['table_s'] * 1e12:.2f}",
            "not run" if g is None else ("pass" if g["ok"] else "MISS"))
        out.append(f"| {t['pin']} | {t['timing_type']} | {t['table']} | {axis(t['added_1'])} | {axis(t['added_2'])} | "
                   f"{ps(t['before_s'])} | {ps(t['after_s'])} | {t['bisections']} | " + " | ".join(gate) + " |")
    return out + [""]


def second_section(configuration: str, rows: list[dict]) -> list[str]:
    out = [f"### {configuration} second runs", "",
           "Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% "
           "short of it (mirrored for a negative value).", "",
           "| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |", "|---|---|---|---|---|---|---|"]
    yes = lambda v: "-" if v is None else ("yes" if v > 0.5 else "no")
    for r in sorted(rows, key=lambda r: r["scenario"]):
        con = r["constrained_slew"]
        out.append(f"| {r['scenario']} | {r['related_slew']:g} | {'-' if con is None else f'{con:g}'} | "
                   f"{r['value_s'] * 1e12:.2f} | {yes(r.get('at_ok'))} | {r['short_s'] * 1e12:.2f} | "
                   f"{yes(r.get('short_ok'))} |")
    return out + [""]


def methods_section(configuration: str, rows: list[dict]) -> list[str]:
    out = [f"### {configuration} methods compared", "",
           "One table a kind that takes secant steps (setup, recovery, the clock's pulse width), at its second "
           "point, found again by halving alone. The written value comes from the secant steps; the two must "
           "agree within 0.5 ps. Steps are those the bracket took after its ends were judged. Hold, removal and "
           "the clear's pulse halve either way.", "",
           "| table | related ns | constrained ns | written ps | halving ps | difference ps | steps | halving steps |",
           "|---|---|---|---|---|---|---|---|"]
    steps = lambda runs: "-" if not runs else f"{runs.get('steps', '-')}"
    for r in sorted(rows, key=lambda r: r["scenario"]):
        con = r["constrained_slew"]
        out.append(f"| {r['scenario']} | {r['related_slew']:g} | {'-' if con is None else f'{con:g}'} | "
                   f"{r['secant_s'] * 1e12:.2f} | {r['halving_s'] * 1e12:.2f} | "
                   f"{(r['secant_s'] - r['halving_s']) * 1e12:+.3f} | {steps(r.get('secant_runs'))} | "
                   f"{steps(r.get('halving_runs'))} |")
    return out + [""]


def charge_section(configuration: str, cell: str, fl: dict) -> list[str]:
    """Each input's written rise and fall capacitance, its direct run, and the Miller part where
    an edge of the pin can move Q."""
    from .flop_cap import NO_MILLER
    miller = {(p, e): c for p, e, c in miller_parts(fl)}
    out = [f"### {configuration} input capacitance", "",
           f"Charge over swing at a {fl['charge_slew']:g} ns edge (the kit's index_1 value nearest 50 ps), Q held. "
           "The Miller part is the charge with Q switching on that edge less the charge with Q held.", "",
           "| pin | rise fF | direct fF | fall fF | direct fF | Miller part |", "|---|---|---|---|---|---|"]
    for pin, c in sorted((p, c) for p, c in fl["charges"].items() if "@" not in p):
        d = fl["direct"][pin]
        parts = [f"{e} {v / 1e-15:+.4f} fF" for (p, e), v in miller.items() if p == pin]
        out.append(f"| {pin} | {c['rise'] / 1e-15:.4f} | {d['rise'] / 1e-15:.4f} | {c['fall'] / 1e-15:.4f} | "
                   f"{d['fall'] / 1e-15:.4f} | {', '.join(parts) or 'not applicable: ' + NO_MILLER} |")
    return out + [""]


def clear_merged(arcs: list[dict]) -> tuple[dict, list[list[str]], dict] | None:
    """The clear arc as written, from its runs with the clock low and high (flop.slower): its
    cell_fall and fall_transition grids, which clock level each point took, and one of the runs
    (for its grid and the shipped values); None where the cell has no clear arc."""
    from .flop import slower
    runs = {("clk_high" if a["clock_high"] else "clk_low"): a for a in arcs if a["timing_type"] == "clear"}
    if not runs:
        return None
    ref = next(iter(runs.values()))
    n1, n2 = len(ref["index_1"]), len(ref["index_2"])
    grid = lambda a, k: [[a["points"][i * n2 + j][k] for j in range(n2)] for i in range(n1)]
    merged, picks = slower({s: {"cell_fall": grid(a, "delay"), "fall_transition": grid(a, "transition")}
                            for s, a in runs.items()})
    return merged, picks, ref


def on_kit_grid(a: dict) -> list[bool]:
    """Which of an arc run's points (its grid row by row) lie on the shipped grid, the only
    points with a shipped value; a run without kit_index_* holds the shipped grid alone."""
    k1, k2 = a.get("kit_index_1", a["index_1"]), a.get("kit_index_2", a["index_2"])
    return [x in k1 and y in k2 for x in a["index_1"] for y in a["index_2"]]


def arc_pairs(arcs: list[dict]) -> dict[tuple, list[tuple[float, float]]]:
    """{(timing_type, related_pin, table): [(own, kit)]} of every written delay and transition on
    the shipped grid (a point there without its shipped value fails)."""
    def kit(pt, key):
        if key not in pt:
            raise UmberError(f"a point of the shipped grid at {pt.get('slew')} ns, {pt.get('load_f')} F has no {key}")
        return pt[key]
    tables: dict[tuple, list[tuple[float, float]]] = {}
    for a in arcs:
        if a["timing_type"] == "clear":
            continue
        delay, slew = a["tables"]
        for pt, on in zip(a["points"], on_kit_grid(a)):
            if on:
                tables.setdefault((a["timing_type"], a["related"], delay), []).append((pt["delay"], kit(pt, "kit_delay")))
                tables.setdefault((a["timing_type"], a["related"], slew), []).append(
                    (pt["transition"], kit(pt, "kit_transition")))
    clear = clear_merged(arcs)
    if clear:
        merged, _, ref = clear
        on = on_kit_grid(ref)
        for name, key in (("cell_fall", "kit_delay"), ("fall_transition", "kit_transition")):
            own = [v for row in merged[name] for v in row]
            tables[("clear", ref["related"], name)] = [(o, kit(p, key)) for o, p, k in zip(own, ref["points"], on) if k]
    return tables


def kit_median(arcs: list[dict], where: str = "the flop") -> tuple[float, int]:
    """(median absolute error %, entries) of the written delays and transitions against the kit's."""
    errs = []
    for (tt, _, name), pairs in sorted(arc_pairs(arcs).items()):
        if any(not k for _, k in pairs):
            raise UmberError(f"{where} {tt} {name}: a point with no shipped value to compare")
        errs += [error_pct(o, k) for o, k in pairs]
    if not errs:
        raise UmberError(f"{where}: no delay arc to compare with the kit")
    return float(np.median(np.abs(errs))), len(errs)


def miller_parts(f: dict) -> list[tuple[str, str, float]]:
    """(pin, edge, F) of each pin whose edge can move Q: the charge with Q switching less the
    charge with Q held, on the edge that moves it (the clock's rise, the clear pin's assertion)."""
    from .flop import load_flops
    fk = load_flops()[f["kind"]]
    out = []
    for probe, edges in sorted(f["charges"].items()):
        if "@" not in probe:
            continue
        pin = probe.split("@")[0]
        edge = "rise" if pin == fk.clock else ("rise" if fk.clear_pin and fk.clear_pin[1] == 1 else "fall")
        out.append((pin, edge, edges[edge] - f["charges"][pin][edge]))
    return out


def arcs_section(run: dict) -> list[str]:
    """Each delay and transition table of the delay arcs against the kit's: per table the median
    error, and the median absolute error of every entry (the cell's kit median). The clear arc is
    the slower of its two clock levels at each point."""
    arcs = run.get("arcs") or []
    out = [f"## {run['configuration']}", ""]
    if not arcs:
        return out + ["No delay arc was run.", ""]
    clear = clear_merged(arcs)
    if clear:
        _, picks, _ = clear
        lows = sum(1 for row in picks for x in row if x == "clk_low")
        states = {("high" if a["clock_high"] else "low"): ", ".join(f"{p}={v}" for p, v in sorted(a.get("levels", {}).items()))
                  for a in arcs if a["timing_type"] == "clear"}
        out += [f"The clear arc takes the clock low at {lows} of {sum(len(r) for r in picks)} points and high at the "
                "others (the larger delay at each point)"
                + (f"; the data pins at the slowest state of each level at one point ({'; '.join(f'clock {k}: {v}' for k, v in sorted(states.items()))})" if any(states.values()) else "")
                + ".", ""]
    out += ["| timing_type | related_pin | table | points | median error | median absolute error |", "|---|---|---|---|---|---|"]
    for (tt, rp, name), pairs in sorted(arc_pairs(arcs).items()):
        bad = [k for _, k in pairs if not k]
        if bad:
            raise UmberError(f"{run['configuration']} {tt} {name}: {len(bad)} point(s) with no shipped value to compare")
        errs = [error_pct(o, k) for o, k in pairs]
        out.append(f"| {tt} | {rp} | {name} | {len(errs)} | {np.median(errs):+.1f}% | {np.median(np.abs(errs)):.1f}% |")
    med, n = kit_median(arcs, run["configuration"])
    out += ["", f"Kit median of the delays and transitions: {med:.2f}% over {n} entries, the points of the shipped "
            "grid.", ""]
    seen = set()
    for a in arcs:
        if "kit_index_1" not in a or (a["timing_type"], a["tables"][0]) in seen:
            continue
        seen.add((a["timing_type"], a["tables"][0]))
        extra1 = [x for x in a["index_1"] if x not in a["kit_index_1"]]
        extra2 = [x for x in a["index_2"] if x not in a["kit_index_2"]]
        out.append(f"- {a['timing_type']} {'/'.join(a['tables'])}: {len(a['index_1'])} by {len(a['index_2'])} points "
                   f"after {a.get('rounds', 0)} round(s), the shipped {len(a['kit_index_1'])} by "
                   f"{len(a['kit_index_2'])} with index_1 {', '.join(f'{x:g}' for x in extra1) or 'none'} and "
                   f"index_2 {', '.join(f'{x:g}' for x in extra2) or 'none'} added (refinement and operating points)"
                   + (f"; did not refine: {'; '.join(a['missed'].values())}" if a.get("missed") else "") + ".")
    out += [""] if seen else []
    return out
