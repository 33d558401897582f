from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import driver, histograms, predict, target
from .report import arcs_rows

CONFIGS = ("hd-plain", "hdll-plain", "hd-extracted", "hdll-extracted")


def read_build(folder: Path) -> dict:
    """What a build left: its run, predictions, direct checks and each target's driver."""
    try:
        build = json.loads((folder / "build.json").read_text())
        pred = json.loads((folder / "predictions.json").read_text())
    except (OSError, ValueError) as e:
        raise UmberError(f"{folder}: {e}; run characterise there first") from None
    shapes = {}
    for c in CONFIGS:
        lib, net = c.split("-")
        p = folder / "results" / lib / net / "tt.json"
        try:
            shapes[c] = json.loads(p.read_text())["driver"]
        except (OSError, ValueError, KeyError) as e:
            raise UmberError(f"{p}: no driver recorded ({e})") from None
    return {"build": build, "rows": pred["rows"], "direct": pred["direct"], "shapes": shapes}


def read_signoff(folder: Path, name: str) -> dict:
    """A configuration's signoff run: verdict, arcs failures by cell, each cell's kit median and
    how its arcs items name the waveform they drove."""
    p = folder / name / "report.json"
    try:
        rep = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise UmberError(f"{p}: {e}") from None
    verdict = rep.get("verdict")
    if not verdict:
        raise UmberError(f"{p}: no verdict")
    failed = sorted({cell for cell, _, _, _, status in arcs_rows(rep, str(p)) if status == "fail"})
    medians = histograms.cell_medians(histograms.read_reference(folder / name / "models" / "reference.tt.csv"))
    waves = sorted({w for it in rep["checks"]["arcs"].get("items", []) for w in waveform_words(it)})
    return {"verdict": verdict, "arcs_failed": failed, "medians": medians, "waveform": waves}


def waveform_words(item: dict) -> list[str]:
    """The phrases of an arcs item that name the input waveform it drove."""
    out = []
    for v in item.values():
        if isinstance(v, str):
            low = v.lower()
            for phrase in ("the library's driver waveform", "a straight ramp", "driver waveform", "ramp"):
                if phrase in low:
                    out.append(phrase)
                    break
    return out


def figures(rows: list[dict], signoff: dict[str, dict], bound: float = predict.BOUND_PCT) -> dict:
    """A driver's figures for the choice: the (configuration, cell) pairs that miss a chain, the
    arcs or their own kit median, and the largest chain error of the written cells."""
    misses = set()
    for r in rows:
        if not r["excluded"] and abs(r["error_pct"]) > bound:
            misses.add(f"{r['library']}-{r['netlist']} {r['cell']}")
    for name, s in signoff.items():
        config = histograms.config_of(name)
        misses |= {f"{config} {c.split('__', 1)[-1]}" for c in s["arcs_failed"]}
        bound = histograms.BOUNDS[config.split("-")[1]]
        misses |= {f"{config} {k}" for k, m in s["medians"].items() if m > bound}
    written = [r for r in rows if not r["excluded"]]
    return {"misses": sorted(misses), "largest_chain_pct": predict.largest(written)["error_pct"]}


def shape_lines(builds: dict) -> list[str]:
    chain = builds["chain"]["shapes"]
    out = ["## The chain-shaped driver", "",
           "One shape per library and netlist: the edges of stages 5 and 6 of the fan-out-of-one chain of every "
           "catalogue cell, those left out of the library included (the stages whose edges reach the far rail before a chain's run ends), each normalised to its "
           f"own slew thresholds about its 50% crossing, 0 and 1 taken where it crosses {driver.END:.0%} and "
           f"{1 - driver.END:.0%} of the swing; per cell the mean of its rising edges and of its mirrored "
           "falling edges; the shape, the median of these twelve level by level, so that no one cell's edge "
           "sets it and each level stays ordered in time. One shape serves both edges, the falling input its "
           "mirror; the median of the rising edges alone and of the falling edges alone are set beside as the "
           "measure of that fold. A dip below the starting rail before an edge (the feedthrough of the stage's "
           "own input) is clipped at the rail.", "",
           "| level | " + " | ".join(CONFIGS) + " |", "|---|" + "---|" * len(CONFIGS)]
    for j, level in enumerate(driver.LEVELS):
        out.append(f"| {level:g} | " + " | ".join(f"{chain[c]['shape'][j]:.3f}" for c in CONFIGS) + " |")
    out += ["", "Times in units of the slew-threshold time (index_1 × slew_derate_from_library in the written "
            "table), from where the edge leaves its rail.", "",
            "| configuration | 0 to 1 (slews) | rise-only against fall-only, largest | dip clipped (share of swing) |",
            "|---|---|---|---|"]
    for c in CONFIGS:
        s = chain[c]
        out.append(f"| {c} | {s['shape'][-1]:.3f} | {s['rise_fall_largest']:.3f} slews at level "
                   f"{driver.LEVELS[int(np.argmax(np.abs(np.subtract(s['rise_only'], s['fall_only']))))]:g} | "
                   f"{s['clipped']['below_start']:.3f} |")
    return out + [""]


def chain_lines(builds: dict) -> list[str]:
    key = lambda r: (r["library"], r["netlist"], r["excluded"], r["cell"], r["fanout"])
    by = {d: {key(r): r for r in b["rows"]} for d, b in builds.items()}
    out = ["## Chains against the tables' fixed point", "",
           "Per chain, the stage-pair delay that the written tables predict at their fixed point (the tied "
           "state's timing groups, the next stage's rise or fall capacitance times the fan-out as the load, "
           "C_Z added for einvp_2) against the chain's tp (the mean over stages 5 to 8 and both head edges), "
           "and the fixed point's slews (rise / fall) beside the chain's own.", "",
           "| library | netlist | cell | fan-out | tp ps | ramp ps | ramp error | chain ps | chain error | "
           "chain's slews ps | ramp slews ps | chain-driver slews ps |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in sorted(by["chain"], key=lambda k: (CONFIGS.index(f"{k[0]}-{k[1]}"), k[2], k[3], k[4])):
        c, r = by["chain"][k], by["ramp"].get(k)
        if r is None:
            raise UmberError(f"the ramp build has no prediction of {k}")
        label = c["cell"] + (" (left out)" if c["excluded"] else "")
        out.append(f"| {c['library']} | {c['netlist']} | {label} | {c['fanout']} | {c['tp_s'] * 1e12:.2f} | "
                   f"{r['pair_s'] * 1e12:.2f} | {r['error_pct']:+.2f}% | {c['pair_s'] * 1e12:.2f} | {c['error_pct']:+.2f}% | "
                   f"{c['chain_slew_rise_s'] * 1e12:.1f} / {c['chain_slew_fall_s'] * 1e12:.1f} | "
                   f"{r['slew_rise'] * 1e3:.1f} / {r['slew_fall'] * 1e3:.1f} | {c['slew_rise'] * 1e3:.1f} / {c['slew_fall'] * 1e3:.1f} |")
    out += ["", "| library | netlist | largest under ramp | largest under chain |", "|---|---|---|---|"]
    for cfg in CONFIGS:
        lib, net = cfg.split("-")
        cells = []
        for d in ("ramp", "chain"):
            mine = [r for r in builds[d]["rows"] if r["library"] == lib and r["netlist"] == net and not r["excluded"]]
            w = predict.largest(mine)
            cells.append(f"{w['error_pct']:+.2f}% ({w['cell']}, fan-out {w['fanout']})")
        out.append(f"| {lib} | {net} | " + " | ".join(cells) + " |")
    return out + [""]


def direct_lines(builds: dict) -> list[str]:
    out = ["## A predicted stage delay against a direct run", "",
           f"Per written build and driver, the fan-out-of-one chain of its largest error: the tied state's deck "
           f"run once at the fixed point's slew and lumped load, on that build's driver, against the table "
           f"(bound {predict.DIRECT_PCT:g}%, a miss fails make lib).", "",
           "| driver | library | netlist | cell | table | slew ns | load pF | table ns | direct ns | error |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for d, b in builds.items():
        for c in b["direct"]:
            r = c["row"]
            for x in c["checks"]:
                out.append(f"| {d} | {r['library']} | {r['netlist']} | {r['cell']} | {x['table']} | {x['slew']:.5g} | "
                           f"{x['load']:.5g} | {x['predicted']:.5g} | {x['direct']:.5g} | {x['error_pct']:+.3f}% |")
    return out + [""]


def signoff_lines(signoff: dict[str, dict[str, dict]]) -> list[str]:
    out = ["## signoff", "",
           "| configuration | driver | verdict | arcs items failed (not pending) | the waveform its arcs items name |",
           "|---|---|---|---|---|"]
    for c in CONFIGS:
        for d in driver.DRIVERS:
            s = next(v for k, v in signoff[d].items() if histograms.config_of(k) == c)
            out.append(f"| {c} | {d} | {s['verdict']} | {', '.join(x.split('__', 1)[-1] for x in s['arcs_failed']) or 'none'} | "
                       f"{'; '.join(s['waveform']) or 'none named'} |")
    out += ["", "Each cell's own kit median (its delays and slews against the kit's tables; bound 25% plain, "
            "10% extracted):", "", "| configuration | cell | ramp | chain |", "|---|---|---|---|"]
    for c in CONFIGS:
        meds = {d: next(v for k, v in signoff[d].items() if histograms.config_of(k) == c)["medians"] for d in driver.DRIVERS}
        for cell in sorted(set(meds["ramp"]) | set(meds["chain"])):
            out.append(f"| {c} | {cell} | " + " | ".join(f"{meds[d][cell]:.2f}%" if cell in meds[d] else "not measured"
                                                        for d in driver.DRIVERS) + " |")
    return out + [""]


def report(builds: dict, signoff: dict, written: str) -> str:
    figs = {d: figures(builds[d]["rows"], signoff[d]) for d in driver.DRIVERS}
    best, why = driver.choose(figs)
    runs = [f"- {d}: {b['build']['run']}, {b['build']['seconds']} s on {b['build']['workers']} workers" +
            (" (make lib, the written driver)" if d == written else " (make driver-other)") for d, b in builds.items()]
    out = ["# The driver waveform: ramp against the chain's own edge", "",
           "Made by `python -m umber_ring.driver_report` from these builds and their signoff runs:", ""] + runs + [
           "", "## The choice", "",
           f"Written: {written}. By the rule (every chain within {predict.BOUND_PCT:g}%, signoff's arcs and every "
           f"cell's own median; else fewer cells left out, then the smaller largest chain error) the figures "
           f"choose {best}: {why}.", ""]
    for d in driver.DRIVERS:
        f = figs[d]
        out.append(f"- {d}: largest chain error {f['largest_chain_pct']:+.2f}%; misses: "
                   + (", ".join(f["misses"]) or "none"))
    out.append("")
    outside = [r for r in builds[written]["rows"] if abs(r["error_pct"]) > predict.BOUND_PCT]
    out += [("No chain, written or left out, lies outside the bound under the written driver's library-wide "
             "shape, so no cell was built on its own chain's edge in a side run." if not outside else
             "Outside the bound under the written driver's library-wide shape: " +
             "; ".join(f"{r['library']}-{r['netlist']} {r['cell']} fan-out {r['fanout']} {r['error_pct']:+.2f}%"
                       for r in outside) + "."), ""]
    left = target.left_out()
    if left:
        out += ["Left out of the written libraries (signoff/exclude.toml), each with its measured error; the figures "
                "above count only the cells each library holds:", ""]
        out += [f"- {e.configuration} {e.kind}{' ' + e.timing_type if e.timing_type else ''}: {e.measured}" for e in left]
        out.append("")
    if best != written:
        out += [f"The figures choose {best}, but make lib writes {written}: umber_ring/driver.py's WRITTEN "
                "must change before this report stands.", ""]
    return "\n".join(out + shape_lines(builds) + chain_lines(builds) + signoff_lines(signoff) + direct_lines(builds)) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="umber_ring.driver_report")
    ap.add_argument("--written", default="build", help="the written driver's build folder")
    ap.add_argument("--other", default=None, help="the other driver's build folder (default WRITTEN/driver/OTHER)")
    ap.add_argument("--out", default=None, help="write here instead of printing")
    a = ap.parse_args(argv)
    other = next(d for d in driver.DRIVERS if d != driver.WRITTEN)
    folders = {driver.WRITTEN: ROOT / a.written, other: ROOT / (a.other or f"{a.written}/driver/{other}")}
    try:
        builds = {d: read_build(f) for d, f in folders.items()}
        for d, b in builds.items():
            if b["build"]["driver"] != d:
                raise UmberError(f"{folders[d]} was built on the {b['build']['driver']} driver, not {d}")
        signoff = {driver.WRITTEN: {c: read_signoff(folders[driver.WRITTEN] / "signoff", c) for c in CONFIGS},
                   other: {f"{c}-{other}": read_signoff(folders[other] / "signoff", f"{c}-{other}") for c in CONFIGS}}
        text = report({d: builds[d] for d in driver.DRIVERS}, signoff, driver.WRITTEN)
    except UmberError as e:
        print(f"driver_report: {e}", file=sys.stderr)
        return 1
    if a.out:
        Path(a.out).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
