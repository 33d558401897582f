from __future__ import annotations

import argparse
import csv
import functools
import io
import json
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import kit, ngspice

LENGTHS = (11, 31)       # stages; make lib runs the first, make rings31 the second
PERIODS = 20             # periods simulated; the period is the mean of the last AVERAGED
AVERAGED = 10
SETTLE_PCT = 0.5         # the means of the two halves of the averaged periods agree within this
STEP = 10e-12            # s, the ring's time step (python -m umber_ring.rings step checks it against 1 ps)
FINE_STEP = 1e-12        # s, the step it is checked against
BOUND_PCT = 10.0         # a predicted period against its closed ring (use case 4)
SPAN = 1.06              # the transient runs PERIODS + 1 times N times the chain's tp, times this
# (library, netlist, excluded, cell, fan-out) of the step check's rings, N = 11: inv_8 the fastest,
# and the three whose rings ran faster than N times their chains' tp while the plan was written
STEP_RINGS = tuple(("hd", "plain", False, k, 1) for k in ("inv_8", "o22ai_1", "mux2i_1", "xor2_1"))


class RingError(UmberError):
    pass


@dataclass
class Ring:
    name: str
    library: str
    netlist: str
    corner: str
    excluded: bool
    kind: str
    cell: str
    n: int
    fanout: int
    mapped: str              # yosys's mapped chain (paths.map_chain)
    ports: list[str]         # the cell's subckt port order
    netlist_file: str
    models: str
    process: str
    vdd: float
    temp: float
    ties: dict[str, int]
    expected_s: float        # N times the chain's tp (use case 3, no model), which sets the run's length
    step: float = STEP


_INST = re.compile(r"^\s*(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\);", re.M | re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)")


def instances(verilog: str) -> list[tuple[str, str, dict[str, str]]]:
    """(cell type, instance, {pin: net}) of a flat mapped netlist."""
    out = []
    for m in _INST.finditer(verilog):
        t = m.group(1)
        if t in ("module", "input", "output", "wire", "assign", "inout", "reg"):
            continue
        out.append((t, m.group(2).lstrip("\\").strip(), {p: n.strip() for p, n in _CONN.findall(m.group(3))}))
    if not out:
        raise RingError("the mapped netlist holds no instance")
    return out


def node(net: str) -> str:
    """A SPICE node for a Verilog net: n[3] -> n3; the chain's ends in and out are node n0."""
    net = net.lstrip("\\").strip()
    if net in ("in", "out"):
        return "r0"
    return "r_" + re.sub(r"[^\w]", "_", net).strip("_")


def ring_lines(r: Ring, verilog: str) -> tuple[list[str], list[str]]:
    """X lines of the closed ring and the chain's nodes in order from the joined one. in and out
    are joined, so that stage N drives stage 1, which takes the place of the chain's last load
    (stage N + 1, left out here: kept, it would load stage N twice)."""
    lines, chain = [], {}
    sides = {p.lower(): ("hi" if v else "lo") for p, v in r.ties.items()}
    for typ, inst, conns in instances(verilog):
        if typ != r.cell:
            raise RingError(f"{r.name}: the mapped netlist holds {typ} {inst}, not only {r.cell}")
        nodes = {}
        for pin in r.ports:
            if pin in kit.SUPPLY_NODES:
                continue
            net = conns.get(pin)
            if net is None:
                raise RingError(f"{r.name}: {inst} has no connection on {pin}")
            nodes[pin] = sides.get(net.lower(), node(net))
        m = re.fullmatch(r"s\[(\d+)\]\.st", inst)
        if m:
            chain[int(m.group(1))] = inst
            if int(m.group(1)) == r.n + 1:
                continue
        name = re.sub(r"[^\w]", "_", inst)
        lines.append(f"X{name} {kit.connect(r.ports, nodes)} {r.cell}")
    if sorted(chain) != list(range(1, r.n + 2)):
        raise RingError(f"{r.name}: the chain's stages are {sorted(chain)}, not 1 to {r.n + 1}")
    order = ["r0"] + [node(f"n[{k}]") for k in range(1, r.n)]
    return lines, order


def crossing_lines(node_: str, level: float, count: int) -> tuple[list[str], list[str]]:
    """Control lines printing the first count rising crossings of node_ through level."""
    lines, names = [], []
    for k in range(1, count + 1):
        lines += [f"meas tran c{k} when v({node_})={level:g} rise={k}", f'echo "UR c{k} = $&c{k}"']
        names.append(f"c{k}")
    return lines, names


def check_settled(name: str, settle: float) -> None:
    if settle > SETTLE_PCT:
        raise RingError(f"{name}: the period has not settled within {PERIODS} periods: the last {AVERAGED} "
                        f"periods' halves differ by {settle:.3f}%, past {SETTLE_PCT}%")


def tstop(r: Ring) -> float:
    return SPAN * (PERIODS + 1) * r.expected_s


def deck(r: Ring, verilog: str, stem: str) -> tuple[str, list[str]]:
    """The closed ring started by an initial condition (nodes alternately at the rails, r0 high
    with its driver's input high, so that r0 falls first and rises about half a period in), run
    for SPAN times PERIODS + 1 times N times the chain's tp with ngspice's KLU solver; each of the
    first PERIODS + 1 rising crossings of node r0 at mid-rail printed. (Started low, r0 is above
    mid-rail at the first time point, since the other nodes of the cells start at 0 V and share
    their charge, so its first counted rise comes a whole period in.)"""
    lines, order = ring_lines(r, verilog)
    ic = " ".join(f"v({n})={(r.vdd if k % 2 == 0 else 0.0):g}" for k, n in enumerate(order))
    count = PERIODS + 1
    control = ["set num_threads=1", "option noinit klu", f"save v({order[0]})",
               f"tran {r.step:.3e} {tstop(r):.4e} 0 {r.step:.3e} uic"]
    lines_, expect = crossing_lines(order[0], r.vdd / 2, count)
    control += lines_
    text = "\n".join([f"* umber-ring closed ring: {r.n} stages of {r.cell}, fan-out {r.fanout}, {r.netlist} netlist",
                      f'.lib "{r.models}" {r.process}', f'.include "{r.netlist_file}"', f".temp {r.temp:g}",
                      ".option seed=1", f"VPWR vpwr 0 {r.vdd:g}", "VGND vgnd 0 0", f"VHI hi 0 {r.vdd:g}", "VLO lo 0 0",
                      *lines, f".ic {ic}", ".control", *control, ".endc", ".end", ""])
    return text, expect


def period(crossings: list[float]) -> tuple[float, float]:
    """(period, settling %): the mean of the last AVERAGED periods between successive rising
    crossings, and how far the means of their two halves differ. Fewer than PERIODS + 1 crossings
    fail."""
    t = np.asarray(crossings, float)
    if len(t) < PERIODS + 1:
        raise RingError(f"{len(t)} rising crossings, not {PERIODS + 1}")
    if np.any(np.diff(t) <= 0):
        raise RingError("the crossings are not in time order")
    p = np.diff(t[-(AVERAGED + 1):])
    half = AVERAGED // 2
    a, b = p[:half].mean(), p[half:].mean()
    return float(p.mean()), float(100 * abs(b - a) / p.mean())


def run_ring(folder: Path, r: Ring) -> dict:
    """The closed ring's period; a ring that never oscillates, or whose period has not settled
    within PERIODS, fails by name."""
    verilog = Path(r.mapped).read_text()
    text, expect = deck(r, verilog, r.name)
    path = Path(folder) / f"{r.name}.ring.sp"
    path.write_text(text)
    usage: dict = {}
    try:
        vals = ngspice.run(path, expect, usage)
    except ngspice.SimError as e:
        if "c1" in str(e) or "out of interval" in str(e) or "failed" in str(e):
            raise RingError(f"{r.name}: the ring did not give {PERIODS + 1} rising crossings within {SPAN:g} times "
                            f"{PERIODS + 1} times N times its chain's tp (it never oscillates, or its period exceeds N times "
                            f"the chain's tp by about {100 * (SPAN * (PERIODS + 1) / (PERIODS + 0.5) - 1):.0f}% or more): {e}") from None
        raise
    p, settle = period([vals[k] for k in expect])
    check_settled(r.name, settle)
    return {"name": r.name, "library": r.library, "netlist": r.netlist, "corner": r.corner, "excluded": r.excluded,
            "cell": r.kind,
            "n": r.n, "fanout": r.fanout, "period_s": p, "settle_pct": settle, "step_s": r.step,
            "max_mb": usage["max_mb"], "worker_mb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024}


def ring_job(folder: Path, pj, r: Ring) -> dict:
    """The chain mapped as the timed paths map it (paths.map_chain), then closed and run."""
    from . import paths
    mapped, _ = paths.map_chain(Path(folder), pj)
    r.mapped = str(mapped)
    return run_ring(folder, r)


def devices(netlist: str) -> int:
    """Device lines (X or M) of a cell's netlist."""
    return sum(1 for line in netlist.splitlines() if line[:1].lower() in ("x", "m"))


def cost(r: Ring, netlist: str) -> float:
    """A ring's work, as devices times time points, to start the largest first."""
    return r.n * r.fanout * devices(netlist) * tstop(r) / r.step


def key(r: dict) -> tuple:
    return (r["library"], r["netlist"], r["corner"], r["excluded"], r["cell"], r["fanout"])


def ring_jobs(targets: list, slews: dict, predictions: list[dict], lengths: tuple[int, ...]) -> list:
    """Every ring of every target at each length and fan-out, as the paths take their cells, the
    largest first. The run's length comes from N times the chain's tp."""
    from . import paths
    pred = {key(p): p for p in predictions}
    out = []
    for name, _, (pj, _v_in, _v_out, temp, _worst) in paths.path_jobs(targets, slews, lengths):
        p = pred.get((pj.library, pj.netlist, pj.corner, pj.excluded, pj.kind, pj.fanout))
        if p is None:
            raise RingError(f"no prediction of {pj.name}")
        net = Path(pj.netlist_files[pj.cell]).read_text()
        r = Ring(pj.name, pj.library, pj.netlist, pj.corner, pj.excluded, pj.kind, pj.cell, pj.n, pj.fanout, "",
                 kit.subckt_ports(net), pj.netlist_files[pj.cell], pj.models, pj.process, pj.vdd, temp,
                 dict(pj.ties), pj.n * p["tp_s"])
        out.append((cost(r, net), (name.replace(" path", " ring"), ring_job, (pj, r))))
    return largest_first(out)


def largest_first(costed: list[tuple[float, object]]) -> list:
    """The jobs of (cost, job) pairs, the costliest first."""
    return [job for _, job in sorted(costed, key=lambda x: -x[0])]


@functools.lru_cache(maxsize=None)
def _shipped_pair(library: str, corner: str, kind: str, fanout: int) -> float:
    from . import cells, header, predict
    ck = cells.load()[kind]
    text = kit.read_text(kit.liberty_path(library, corner))
    where = f"the shipped {library} {corner} Liberty"
    st = predict.tied_stage(text, kit.cell_name(library, kind), ck, where)
    return predict.fixed_point(st, fanout)["pair"] * header.parse_header(text, where).time_scale()


def shipped_prediction(library: str, corner: str, kind: str, n: int, fanout: int) -> float:
    """The period the shipped tables and capacitances predict, by the same fixed point (s)."""
    return n * _shipped_pair(library, corner, kind, fanout)


def compare(rings: list[dict], predictions: list[dict], shipped=shipped_prediction) -> list[dict]:
    """Each ring with its prediction T = N times the fixed point's pair delay (twice t_stage), the
    error (prediction over ring, less 1: positive where the prediction is long), the fixed point's
    slews and delays, the chain's tp times N and the shipped library's prediction."""
    pred = {key(p): p for p in predictions}
    out = []
    for r in rings:
        p = pred.get(key(r))
        if p is None:
            raise RingError(f"{r['name']}: no prediction")
        t = r["n"] * p["pair_s"]
        ts = p["pair_s"] / p["pair"]
        s = shipped(r["library"], r["corner"], r["cell"], r["n"], r["fanout"])
        out.append({**r, "predicted_s": t, "error_pct": 100 * (t / r["period_s"] - 1),
                    "chain_s": r["n"] * p["tp_s"], "chain_pct": 100 * (r["n"] * p["tp_s"] / r["period_s"] - 1),
                    "slew_rise_s": p["slew_rise"] * ts, "slew_fall_s": p["slew_fall"] * ts,
                    "delay_rise_s": p["delay_rise"] * ts, "delay_fall_s": p["delay_fall"] * ts,
                    "shipped_s": s, "shipped_pct": 100 * (s / r["period_s"] - 1)})
    return out


def largest(rows: list[dict], key: str = "error_pct") -> dict:
    if not rows:
        raise RingError("no rings")
    return max(rows, key=lambda r: abs(r[key]))


def misses(rows: list[dict], bound: float = BOUND_PCT) -> tuple[list[str], list[str]]:
    """(gated, listed): every ring past the bound, by cell, library, netlist, N and fan-out."""
    gated, listed = [], []
    for r in rows:
        if abs(r["error_pct"]) > bound:
            line = (f"{r['cell']} {r['library']} {r['netlist']} N={r['n']} fan-out {r['fanout']}: predicted "
                    f"{r['predicted_s'] * 1e9:.4f} ns, closed ring {r['period_s'] * 1e9:.4f} ns, {r['error_pct']:+.2f}%")
            (listed if r["excluded"] else gated).append(line + (" (left out)" if r["excluded"] else ""))
    return gated, listed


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


def step_jobs(targets: list, slews: dict, predictions: list[dict]) -> list:
    """The step check's rings (STEP_RINGS at N = 11), each at FINE_STEP and at STEP."""
    want = {k: None for k in STEP_RINGS}
    for name, fn, (pj, r) in ring_jobs(targets, slews, predictions, (LENGTHS[0],)):
        k = (r.library, r.netlist, r.excluded, r.kind, r.fanout)
        if k in want:
            want[k] = [(f"{name} at {s * 1e12:g} ps", fn, (pj, Ring(**{**r.__dict__, "step": s})))
                       for s in (FINE_STEP, STEP)]
    missing = [k for k, v in want.items() if v is None]
    if missing:
        raise RingError(f"no ring of {missing[0]} in the last build")
    return [j for v in want.values() for j in v]


HISTORY_WAVES = 3        # head edges of the history chain, each GAP after the last
HISTORY_TP = (5, 6, 7)   # its tp: like edges of nodes k - 1 and k + 1


def history_deck(ch, hdr, gap: float, slews: dict[str, float]) -> tuple[str, list[str]]:
    """The open chain of use case 3 (chains.render) driven by HISTORY_WAVES head edges, rise, fall,
    rise, each gap after the last and at the cell's characteristic slew of its edge (slews, library
    units), so that the last wave meets stages that switched gap earlier, as a ring's do, where the
    chain's own edge meets them at their DC state. Each wave's crossing of nodes 4 to 8 at mid-rail
    printed."""
    from . import chains
    ts = hdr.time_scale()
    waves = {e: hdr.input_waveform(slews[e]) for e in ("rise", "fall")}
    pts = [(0.0, 0.0)] + [(chains.T_EDGE + w * gap + x * ts, v if w % 2 == 0 else 1 - v)
                          for w in range(HISTORY_WAVES) for x, v in waves["rise" if w % 2 == 0 else "fall"]]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise RingError(f"{ch.name}: the history chain's gap of {gap * 1e12:.1f} ps is shorter than its head's edge")
    pwl = " ".join(f"{x:.6e} {v * ch.vdd:.6g}" for x, v in pts)
    stop = chains.T_EDGE + HISTORY_WAVES * gap + max(w[-1][0] for w in waves.values()) * ts
    control, expect = [f"alter @vin[pwl] = [ {pwl} ]", f"tran {ch.tmax:.3e} {stop:.4e} 0 {ch.tmax:.3e}"], []
    for j in range(min(HISTORY_TP) - 1, max(HISTORY_TP) + 2):
        seen = {"rise": 0, "fall": 0}
        for w in range(HISTORY_WAVES):
            e = "rise" if (j % 2 == 0) == (w % 2 == 0) else "fall"
            seen[e] += 1
            control += [f"meas tran h{j}_{w} when v({chains.node(j)})={ch.vdd / 2:g} {e}={seen[e]}",
                        f'echo "UR h{j}_{w} = $&h{j}_{w}"']
            expect.append(f"h{j}_{w}")
    return chains.render(ch, control), expect


def history_tp(vals: dict[str, float]) -> list[float]:
    """Each wave's tp, the mean over HISTORY_TP of the time between like edges of nodes k - 1 and
    k + 1."""
    return [float(np.mean([vals[f"h{k + 1}_{w}"] - vals[f"h{k - 1}_{w}"] for k in HISTORY_TP]))
            for w in range(HISTORY_WAVES)]


def run_history(folder: Path, name: str, ch, hdr, gap: float, slews: dict[str, float]) -> dict:
    text, expect = history_deck(ch, hdr, gap, slews)
    path = Path(folder) / f"{ch.name}.history.sp"
    path.write_text(text)
    return {"name": name, "gap_s": gap, "tp_s": history_tp(ngspice.run(path, expect))}


def history_jobs(targets: list, slews: dict, predictions: list[dict]) -> list:
    """The history chain of each step-check ring, its gap half of N times the chain's tp, its head
    at the cell's characteristic slews."""
    from . import chains
    pred = {key(p): p for p in predictions}
    out = []
    for lib, net, excluded, kind, fo in STEP_RINGS:
        t = next((x for x in targets if (x.library, x.netlist, x.excluded) == (lib, net, excluded)), None)
        p = pred.get((lib, net, t.corner if t else None, excluded, kind, fo))
        if t is None or p is None:
            raise RingError(f"no chain of {lib} {net} {kind} at fan-out {fo} in the last build")
        ch = chains.chain_of(t, kind, fo)
        name = f"{lib}-{net}{'-excluded' if excluded else ''}.{kind}.n{LENGTHS[0]}.fo{fo}"
        out.append((f"{ch.name} history", run_history,
                    (name, ch, t.cell_header(ch.cell), LENGTHS[0] * p["tp_s"] / 2, slews[t.tag][ch.cell])))
    return out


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
    from .paths import table_rows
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


def main(argv=None) -> int:
    """python -m umber_ring.rings [--n 31] [-j J]: the rings of the last build at one length;
    python -m umber_ring.rings step: the step check's rings at FINE_STEP and STEP (build/rings/step.json);
    python -m umber_ring.rings check: the 11-stage rings of the last build against its predictions again;
    python -m umber_ring.rings report: reports/rings.md and reports/periods.csv from every length
    run so far and the step check."""
    from . import jobs, paths, target
    target.checkout()
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = target.build_dir()
    try:
        if argv[:1] == ["report"]:
            runs = paths.runs_of("rings")
            (ROOT / "reports" / "rings.md").write_text(report(runs, read_step(folder / "rings" / "step.json")))
            (ROOT / "reports" / "periods.csv").write_text(periods_csv([r for x in runs.values() for r in x["rows"]]))
            print("wrote reports/rings.md and reports/periods.csv")
            return 0
        pred = json.loads((folder / "predictions.json").read_text())["rows"]
        if argv[:1] == ["check"]:
            n = LENGTHS[0]
            rows = compare(json.loads((folder / "rings" / f"n{n}.json").read_text())["rows"], pred)
            gated, _ = misses(rows)
            print("\n".join(f"ring check missed: {m}" for m in gated) or
                  f"ring check: the {len(rows)} rings at N = {n} of the last build against build/predictions.json, "
                  f"every written cell within {BOUND_PCT:g}%")
            return 1 if gated else 0
        targets, slews = paths.last_build()
        if argv[:1] == ["step"]:
            ap = argparse.ArgumentParser(prog="umber_ring.rings step")
            ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
            a = ap.parse_args(argv[1:])
            rings_, hist = jobs.Pool(a.j, folder / "run").run_together(step_jobs(targets, slews, pred),
                                                                        history_jobs(targets, slews, pred))
            rows = step_summary(rings_, pred, hist)
            (folder / "rings").mkdir(parents=True, exist_ok=True)
            (folder / "rings" / "step.json").write_text(json.dumps({"run": target.run_name("umber_ring.rings"),
                                                                    "rows": rows}, indent=1))
            for s in rows:
                print(f"{s['ring']}: {s['run_s'] * 1e12:.2f} ps at {STEP * 1e12:g} ps, {s['fine_s'] * 1e12:.2f} ps at "
                      f"{FINE_STEP * 1e12:g} ps ({s['change_pct']:+.2f}%); N·tp {s['chain_fine_pct']:+.2f}% against it; "
                      f"the history chain's third wave {s['history_pct']:+.2f}% against its first")
            print("build/rings/step.json")
            return 0
        ap = argparse.ArgumentParser(prog="umber_ring.rings")
        ap.add_argument("--n", type=int, choices=LENGTHS, default=LENGTHS[-1])
        ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
        a = ap.parse_args(argv)
        res = jobs.run_jobs(ring_jobs(targets, slews, pred, (a.n,)), a.j, folder / "run")
        rows, p = finish(res, pred, a.n, folder, "umber_ring.rings")
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.rings: {e}", file=sys.stderr)
        return 1
    gated, listed = misses(rows)
    print("\n".join([f"MISS {m}" for m in gated] + [f"listed: {m}" for m in listed]))
    print(f"rings at N = {a.n}: {len(rows)} rings, {len(gated)} miss(es); {p}")
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main())
