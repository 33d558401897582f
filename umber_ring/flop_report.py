from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import UmberError
from .constraint import DEGRADE, HALVINGS, RESOLUTION, STEP_MAX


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


def report(files: list[Path]) -> str:
    if not files:
        raise UmberError("no build/flop/constraints.*.json; run python -m umber_ring.flop_deck first")
    runs = [json.loads(Path(f).read_text()) for f in files]
    out = ["# Flip-flop arcs and constraints against the kit's tables", "",
           "Made by `python -m umber_ring.flop_deck --library L --netlist N` and `python -m umber_ring.flop_deck "
           "report`:", ""]
    out += [f"- {r['configuration']}: {r['run']}" for r in runs]
    out += ["", "Each constraint is the least separation (input threshold to input threshold) at which the cell "
            f"still passes: Q takes its new value with its clock-to-Q at most {DEGRADE:.0%} longer than at the "
            "reference separation and is then within 10% of its rail (setup, recovery), or Q keeps the captured "
            "value or its level with no excursion past 10% of the swing (hold, removal). The reference separation "
            "starts at both full ramps plus twice the slowest clock-to-Q of the shipped rising_edge tables and "
            "doubles until the clock-to-Q moves by less than 0.1%; removal, with no clock-to-Q, keeps the start. "
            f"Bisection runs in the deck's control loop, at most {HALVINGS} halvings to {RESOLUTION * 1e12:g} ps, "
            f"at a {STEP_MAX * 1e12:g} ps step, the far end passing and the near end failing. The inputs take the "
            "kit's own driver (hd's normalized_driver_waveform, hdll's straight ramp), and Q the lightest load of "
            "the shipped rising_edge table. Where a pin has two sensitising states that move Q opposite ways "
            "(SCE with D = 0, SCD = 1 and with D = 1, SCD = 0), the larger value is compared. These tables are "
            "not written to any library yet, and the kit's test_cell group will not be. Error = (own − kit) / "
            "|kit|.", ""]
    for r in runs:
        out += arcs_section(r)
        w = written(r["rows"])
        out += [f"### {r['configuration']} constraints", "", "| timing_type | table | points | median error | median absolute error |",
                "|---|---|---|---|---|"]
        by_type: dict[tuple, list[float]] = {}
        for (cell, pin, ttype, table), pts in sorted(w.items()):
            by_type.setdefault((ttype, table), []).extend(error_pct(o, k) for o, k, _ in pts.values())
        for (ttype, table), errs in sorted(by_type.items()):
            out.append(f"| {ttype} | {table} | {len(errs)} | {np.median(errs):+.1f}% | {np.median(np.abs(errs)):.1f}% |")
        out += ["", "| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |",
                "|---|---|---|---|---|---|---|---|---|"]
        for (cell, pin, ttype, table), pts in sorted(w.items()):
            for (rel, con), (own, kit, state) in sorted(pts.items()):
                out.append(f"| {pin} | {ttype} | {table} | {rel:g} | {con:g} | {own * 1e9:.4f} | {kit * 1e9:.4f} | "
                           f"{error_pct(own, kit):+.1f}% | {state} |")
        out.append("")
    return "\n".join(out)


def arcs_section(run: dict) -> list[str]:
    """Each delay and transition table of the delay arcs against the kit's: per table the median
    error, and the median absolute error of every entry (the cell's kit median). The clear arc is
    the slower of its two clock levels at each point."""
    from .flop import slower
    arcs = run.get("arcs") or []
    out = [f"## {run['configuration']}", ""]
    if not arcs:
        return out + ["No delay arc was run.", ""]
    tables: dict[tuple, list[tuple[float, float]]] = {}
    clear: dict[str, dict] = {}
    for a in arcs:
        delay, slew = a["tables"]
        if a["timing_type"] == "clear":
            clear["clk_high" if a["clock_high"] else "clk_low"] = a
            continue
        for pt in a["points"]:
            tables.setdefault((a["timing_type"], a["related"], delay), []).append((pt["delay"], pt["kit_delay"]))
            tables.setdefault((a["timing_type"], a["related"], slew), []).append((pt["transition"], pt["kit_transition"]))
    if clear:
        pts = {k: a["points"] for k, a in clear.items()}
        merged, picks = slower({k: {"cell_fall": [[p["delay"] for p in v]], "fall_transition": [[p["transition"] for p in v]]}
                                for k, v in pts.items()})
        ref = next(iter(clear.values()))
        tables[("clear", ref["related"], "cell_fall")] = list(zip(merged["cell_fall"][0], [p["kit_delay"] for p in ref["points"]]))
        tables[("clear", ref["related"], "fall_transition")] = list(zip(merged["fall_transition"][0],
                                                                      [p["kit_transition"] for p in ref["points"]]))
        lows = sum(1 for x in picks[0] if x == "clk_low")
        out += [f"The clear arc takes the clock low at {lows} of {len(picks[0])} points and high at the others "
                "(the larger delay at each point).", ""]
    out += ["| timing_type | related_pin | table | points | median error | median absolute error |", "|---|---|---|---|---|---|"]
    every = []
    for (tt, rp, name), pairs in sorted(tables.items()):
        bad = [k for _, k in pairs if not k]
        if bad:
            raise UmberError(f"{run['configuration']} {tt} {name}: {len(bad)} point(s) with no shipped value to compare")
        errs = [error_pct(o, k) for o, k in pairs]
        every += errs
        out.append(f"| {tt} | {rp} | {name} | {len(errs)} | {np.median(errs):+.1f}% | {np.median(np.abs(errs)):.1f}% |")
    out += ["", f"Kit median of the delays and transitions: {np.median(np.abs(every)):.2f}% over {len(every)} entries.", ""]
    return out
