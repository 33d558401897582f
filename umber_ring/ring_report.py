from __future__ import annotations

import csv
import io
import json
from pathlib import Path

from .ring_period import AVERAGED, BOUND_PCT, PERIODS, SETTLE_PCT, RingError, compare, key, largest
from .ring_run import FINE_STEP, HISTORY_WAVES, SPAN, STEP


def periods_csv(rows: list[dict]) -> str:
    """The written cells' predicted periods: what the shuttle team sets beside its rings."""
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["library", "netlist", "corner", "cell", "N", "fan-out", "period_ns"])
    for r in sorted((r for r in rows if not r["excluded"]),
                    key=lambda r: (r["library"], r["netlist"], r["corner"], r["cell"], r["n"], r["fanout"])):
        w.writerow([r["library"], r["netlist"], r["corner"], r["cell"], r["n"], r["fanout"], f"{r['predicted_s'] * 1e9:.4f}"])
    return buf.getvalue()


def save(rows: list[dict], n: int, folder: Path, module: str = "umber_ring") -> Path:
    from .target import run_name
    p = Path(folder) / "rings" / f"n{n}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"run": run_name(module), "rows": rows}, indent=1))
    return p


def step_summary(res: list[dict], predictions: list[dict], history: list[dict] | None = None) -> list[dict]:
    """Per ring of the step check: its period at FINE_STEP and at STEP, the change, and N times
    its chain's tp against the ring at FINE_STEP."""
    pred = {key(p): p for p in predictions}
    by = {(r["name"], round(r["step_s"] * 1e15)): r for r in res}
    out = []
    for name in dict.fromkeys(r["name"] for r in res):
        try:
            fine, run = by[(name, round(FINE_STEP * 1e15))], by[(name, round(STEP * 1e15))]
        except KeyError:
            raise RingError(f"{name}: the step check needs its ring at {FINE_STEP * 1e12:g} and "
                            f"{STEP * 1e12:g} ps") from None
        p = pred.get(key(fine))
        if p is None:
            raise RingError(f"{name}: no prediction")
        chain = fine["n"] * p["tp_s"]
        h = next((x for x in history or [] if x["name"] == name), None)
        if history is not None and h is None:
            raise RingError(f"{name}: no history chain")
        hist = {} if h is None else {"history_gap_s": h["gap_s"], "tp_wave1_s": h["tp_s"][0],
                                     "tp_wave3_s": h["tp_s"][-1],
                                     "history_pct": 100 * (h["tp_s"][-1] / h["tp_s"][0] - 1)}
        out.append({**hist, "ring": name, "fine_step_s": FINE_STEP, "step_s": STEP, "fine_s": fine["period_s"],
                    "run_s": run["period_s"], "change_pct": 100 * (run["period_s"] / fine["period_s"] - 1),
                    "chain_s": chain, "chain_fine_pct": 100 * (chain / fine["period_s"] - 1),
                    "max_mb": max(fine["max_mb"], run["max_mb"])})
    if not out:
        raise RingError("no rings in the step check")
    return out


STEP_FIELDS = ("ring", "fine_step_s", "step_s", "fine_s", "run_s", "change_pct", "chain_s", "chain_fine_pct",
               "tp_wave1_s", "tp_wave3_s", "history_pct")


def read_step(path: Path) -> dict:
    """build/rings/step.json; a missing file, row or field fails."""
    try:
        d = json.loads(Path(path).read_text())
        d["run"]
        if not d["rows"]:
            raise RingError(f"{path}: no rows")
        for r in d["rows"]:
            for k in STEP_FIELDS:
                r[k]
    except (OSError, ValueError) as e:
        raise RingError(f"{path}: {e}; run python -m umber_ring.rings step") from None
    except (KeyError, TypeError) as e:
        raise RingError(f"{path}: no {e}") from None
    return d


def report(runs: dict[int, dict], step: dict | None) -> str:
    out = ["# Ring oscillators: predicted periods against closed rings", ""]
    for n, r in sorted(runs.items()):
        out.append(f"- N = {n}: {r['run']}")
    if step:
        out.append(f"- time step: {step['run']}")
    rows = [r for n in sorted(runs) for r in runs[n]["rows"]]
    if step:
        s0 = step["rows"][0]
        steps = (f"On {s0['ring']} a {s0['step_s'] * 1e12:g} ps step gives a period of {s0['run_s'] * 1e12:.2f} ps "
                 f"against {s0['fine_s'] * 1e12:.2f} ps at {s0['fine_step_s'] * 1e12:g} ps ({s0['change_pct']:+.2f}%); "
                 "the time step section below has the other rings of the check.")
    else:
        steps = "The step check (python -m umber_ring.rings step) was not run for this report."
    mem, worker = max(r["max_mb"] for r in rows), max(r["worker_mb"] for r in rows)
    out += ["", f"Every predicted period of a written cell within {BOUND_PCT:g}% of its closed ring is an accuracy gate: "
            "make lib fails on a miss at N = 11, and tests/test_reports.py holds every figure of this report to the "
            "bound. A cell left out of a library is predicted from its excluded build and listed, not gated. "
            "reports/periods.csv holds the written cells' predicted periods.", "",
            "The closed ring is the chain yosys maps for the timed paths with its ends joined (stage 1 stands in for "
            f"the chain's last load), in ngspice with the corner's model section and the very netlists characterised, "
            f"started by an initial condition (the chain's nodes alternately at the rails), at a {STEP * 1e12:g} ps "
            f"step, run for {SPAN:g} times {PERIODS + 1} times N times the chain's tp; its period is the mean of the "
            f"last {AVERAGED} of {PERIODS} periods of node r0's rising mid-rail crossings, and the means of their two "
            f"halves must agree within {SETTLE_PCT}%. {steps} The prediction is T = 2·N·t_stage, t_stage the mean "
            "of the rise and fall delays of the tied state's timing groups at the written tables' fixed point "
            "(build/predictions.json: the next stage's rise or fall capacitance times the fan-out as the load, C_Z "
            "added for einvp_2); the error is the prediction over the ring, less 1. The chain's tp times N (use case "
            "3's chains at a 0.5 ps step, a second simulation) and the shipped library's own prediction by the same "
            f"fixed point are set beside, for comparison only. The largest ngspice run took {mem:.0f} MB, and the "
            f"largest worker process that ran one {worker:.0f} MB besides (its own resident set, as the ring finished).", "",
            "| library | netlist | cell | N | fan-out | closed ring ns | predicted ns | error | N·tp ns | N·tp against ring | "
            "slews ps (rise / fall) | delays ps (rise / fall) | shipped ns | shipped error |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    order = lambda r: (r["library"], r["netlist"], r["excluded"], r["cell"], r["n"], r["fanout"])
    for r in sorted(rows, key=order):
        out.append(f"| {r['library']} | {r['netlist']} | {r['cell']}{' (left out)' if r['excluded'] else ''} | {r['n']} | "
                   f"{r['fanout']} | {r['period_s'] * 1e9:.4f} | {r['predicted_s'] * 1e9:.4f} | {r['error_pct']:+.2f}% | "
                   f"{r['chain_s'] * 1e9:.4f} | {r['chain_pct']:+.2f}% | {r['slew_rise_s'] * 1e12:.1f} / "
                   f"{r['slew_fall_s'] * 1e12:.1f} | {r['delay_rise_s'] * 1e12:.1f} / {r['delay_fall_s'] * 1e12:.1f} | "
                   f"{r['shipped_s'] * 1e9:.4f} | {r['shipped_pct']:+.2f}% |")
    out += ["", "## Largest per library and netlist", "",
            "| library | netlist | N | largest, written cells | largest, shipped library on the same rings | "
            "N·tp against the ring, range |", "|---|---|---|---|---|---|"]
    groups: dict = {}
    for r in rows:
        if not r["excluded"]:
            groups.setdefault((r["library"], r["netlist"], r["n"]), []).append(r)
    for (lib, net, n), rs in sorted(groups.items()):
        w, k = largest(rs), largest(rs, "shipped_pct")
        c = [r["chain_pct"] for r in rs]
        out.append(f"| {lib} | {net} | {n} | {w['error_pct']:+.2f}% ({w['cell']}, fan-out {w['fanout']}) | "
                   f"{k['shipped_pct']:+.2f}% ({k['cell']}, fan-out {k['fanout']}) | {min(c):+.2f}% to {max(c):+.2f}% |")
    if step:
        out += ["", "## Time step", "",
                f"The step check's rings at {FINE_STEP * 1e12:g} ps and at the {STEP * 1e12:g} ps of the runs above, and N "
                "times the chain's tp (0.5 ps step) against the ring at the finer step. The history chain is the same "
                f"open chain at the same step with {HISTORY_WAVES} head edges (rise, fall, rise) at the cell's "
                "characteristic slews, each half of N times the chain's tp after the last, so that its third wave meets stages that switched half a period "
                "earlier, as a ring's do; its tp is the mean over stages 5 to 7, and the third wave's is set against "
                "the first's, which meets the stages at their DC state as the chain's own edge does.", "",
                f"| ring | period at {FINE_STEP * 1e12:g} ps, ps | period at {STEP * 1e12:g} ps, ps | change | N·tp ps | "
                f"N·tp against the ring at {FINE_STEP * 1e12:g} ps | history chain tp ps, first wave | third wave | "
                "third against first |", "|---|---|---|---|---|---|---|---|---|"]
        for s in step["rows"]:
            out.append(f"| {s['ring']} | {s['fine_s'] * 1e12:.2f} | {s['run_s'] * 1e12:.2f} | {s['change_pct']:+.2f}% | "
                       f"{s['chain_s'] * 1e12:.2f} | {s['chain_fine_pct']:+.2f}% | {s['tp_wave1_s'] * 1e12:.2f} | "
                       f"{s['tp_wave3_s'] * 1e12:.2f} | {s['history_pct']:+.2f}% |")
    return "\n".join(out) + "\n"


def read_table(text: str) -> list[dict]:
    """The main table of reports/rings.md: each row's cell label, N, fan-out and error %."""
    from .path_report import table_rows
    out = []
    for cols in table_rows(text, 14, "reports/rings.md"):
        try:
            out.append({"library": cols[0], "netlist": cols[1], "cell": cols[2], "n": int(cols[3]),
                        "fanout": int(cols[4]), "predicted_ns": float(cols[6]), "error_pct": float(cols[7].rstrip("%"))})
        except ValueError:
            raise RingError(f"reports/rings.md: row not parsed: {' | '.join(cols)}") from None
    return out


def finish(res: list[dict], predictions: list[dict], n: int, folder: Path, module: str = "umber_ring") -> tuple[list[dict], Path]:
    """Rings compared, saved to build/rings/nN.json, and build/reports/rings.md of this length. The
    rings as run are saved there first, so that a failure after them keeps them (rings check reads
    either)."""
    save(res, n, folder, module)
    rows = compare(res, predictions)
    p = save(rows, n, folder, module)
    step = folder / "rings" / "step.json"
    text = report({n: json.loads(p.read_text())}, read_step(step) if step.is_file() else None)
    (folder / "reports").mkdir(parents=True, exist_ok=True)
    (folder / "reports" / "rings.md").write_text(text)
    return rows, p
