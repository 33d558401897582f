from __future__ import annotations

import argparse
import csv
import io
import json
import os
import re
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
STEP = 5e-12             # s, the ring's time step: on hd inv_8 (N = 11, fan-out 1) 5 ps gives +0.23% against 1 ps, 10 ps +0.89%
BOUND_PCT = 10.0         # a predicted period against its closed ring (use case 4)
SPAN = 1.3               # the transient runs PERIODS + 1 predicted periods times this


class RingError(UmberError):
    pass


@dataclass
class Ring:
    name: str
    library: str
    netlist: str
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
    predicted_s: float       # the period the written tables predict, which sets the run's length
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


def deck(r: Ring, verilog: str, stem: str) -> tuple[str, list[str]]:
    """The closed ring started by an initial condition (nodes alternately at the rails, which an
    odd count can't hold), run for SPAN times PERIODS + 1 predicted periods; each of the first
    PERIODS + 1 rising crossings of node r0 at mid-rail printed."""
    lines, order = ring_lines(r, verilog)
    ic = " ".join(f"v({n})={(r.vdd if k % 2 == 0 else 0.0):g}" for k, n in enumerate(order))
    count = PERIODS + 1
    tstop = SPAN * count * r.predicted_s
    control = ["set num_threads=1", "option noinit", f"save v({order[0]})",
               f"tran {r.step:.3e} {tstop:.4e} 0 {r.step:.3e} uic"]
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
    try:
        vals = ngspice.run(path, expect)
    except ngspice.SimError as e:
        if "c1" in str(e) or "out of interval" in str(e) or "failed" in str(e):
            raise RingError(f"{r.name}: the ring did not give {PERIODS + 1} rising crossings within "
                            f"{SPAN:g} times their predicted time (it never oscillates, or runs far slower): {e}") from None
        raise
    p, settle = period([vals[k] for k in expect])
    check_settled(r.name, settle)
    return {"name": r.name, "library": r.library, "netlist": r.netlist, "excluded": r.excluded, "cell": r.kind,
            "n": r.n, "fanout": r.fanout, "period_s": p, "settle_pct": settle, "step_s": r.step}


def ring_job(folder: Path, pj, r: Ring) -> dict:
    """The chain mapped as the timed paths map it (paths.map_chain), then closed and run."""
    from . import paths
    mapped, _ = paths.map_chain(Path(folder), pj)
    r.mapped = str(mapped)
    return run_ring(folder, r)


def ring_jobs(targets: list, slews: dict, predictions: list[dict], lengths: tuple[int, ...]) -> list:
    """Every ring of every target at each length and fan-out, as the paths take their cells."""
    from . import paths
    pred = {(p["library"], p["netlist"], p["excluded"], p["cell"], p["fanout"]): p for p in predictions}
    out = []
    for name, _, (pj, *_rest) in paths.path_jobs(targets, slews, lengths):
        p = pred.get((pj.library, pj.netlist, pj.excluded, pj.kind, pj.fanout))
        if p is None:
            raise RingError(f"no prediction of {pj.name}")
        c = kit.corner("tt")
        r = Ring(pj.name, pj.library, pj.netlist, pj.excluded, pj.kind, pj.cell, pj.n, pj.fanout, "",
                 kit.subckt_ports(Path(pj.netlist_files[pj.cell]).read_text()), pj.netlist_files[pj.cell], pj.models,
                 pj.process, pj.vdd, c.temp, dict(pj.ties), pj.n * p["pair_s"])
        out.append((name.replace(" path", " ring"), ring_job, (pj, r)))
    return out


def shipped_prediction(library: str, kind: str, n: int, fanout: int) -> float:
    """The period the shipped tables and capacitances predict, by the same fixed point (s)."""
    from . import cells, predict
    ck = cells.load()[kind]
    text = kit.read_text(kit.liberty_path(library, "tt"))
    st = predict.tied_stage(text, kit.cell_name(library, kind), ck, f"the shipped {library} Liberty")
    return n * predict.fixed_point(st, fanout)["pair"] * 1e-9


def compare(rings: list[dict], predictions: list[dict]) -> list[dict]:
    """Each ring with its prediction, error, the fixed point's slews and delays, the chain's tp
    times N and the shipped library's prediction."""
    pred = {(p["library"], p["netlist"], p["excluded"], p["cell"], p["fanout"]): p for p in predictions}
    out = []
    for r in rings:
        p = pred[(r["library"], r["netlist"], r["excluded"], r["cell"], r["fanout"])]
        t = r["n"] * p["pair_s"]
        ts = p["pair_s"] / p["pair"]
        shipped = shipped_prediction(r["library"], r["cell"], r["n"], r["fanout"])
        out.append({**r, "predicted_s": t, "error_pct": 100 * (t / r["period_s"] - 1),
                    "chain_s": r["n"] * p["tp_s"], "chain_pct": 100 * (r["n"] * p["tp_s"] / r["period_s"] - 1),
                    "slew_rise_s": p["slew_rise"] * ts, "slew_fall_s": p["slew_fall"] * ts,
                    "delay_rise_s": p["delay_rise"] * ts, "delay_fall_s": p["delay_fall"] * ts,
                    "shipped_s": shipped, "shipped_pct": 100 * (shipped / r["period_s"] - 1)})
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
                    key=lambda r: (r["library"], r["netlist"], r["cell"], r["n"], r["fanout"])):
        w.writerow([r["library"], r["netlist"], "tt", r["cell"], r["n"], r["fanout"], f"{r['predicted_s'] * 1e9:.4f}"])
    return buf.getvalue()


def save(rows: list[dict], n: int, folder: Path, module: str = "umber_ring") -> Path:
    from .target import run_name
    p = Path(folder) / "rings" / f"n{n}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"run": run_name(module), "rows": rows}, indent=1))
    return p


def report(runs: dict[int, dict]) -> str:
    out = ["# Ring oscillators: predicted periods against closed rings", ""]
    for n, r in sorted(runs.items()):
        out.append(f"- N = {n}: {r['run']}")
    rows = [r for n in sorted(runs) for r in runs[n]["rows"]]
    out += ["", f"Every predicted period of a written cell within {BOUND_PCT:g}% of its closed ring is an accuracy gate: "
            "make lib fails on a miss at N = 11, and tests/test_reports.py holds every figure of this report to the "
            "bound. A cell left out of a library is predicted from its excluded build and listed, not gated. "
            "reports/periods.csv holds the written cells' predicted periods.", "",
            "The closed ring is the chain yosys maps for the timed paths with its ends joined (stage 1 stands in for "
            f"the chain's last load), in ngspice with the corner's model section and the very netlists characterised, "
            f"started by an initial condition (the chain's nodes alternately at the rails), at a {STEP * 1e12:g} ps "
            f"step; its period is the mean of the last {AVERAGED} of {PERIODS} periods of node r0's rising mid-rail "
            f"crossings, and the means of their two halves must agree within {SETTLE_PCT}%. On hd plain inv_8 "
            "(N = 11, fan-out 1) a 5 ps step gives a period 0.23% longer than 1 ps, and 10 ps 0.89% longer (seen "
            "while this was built). The prediction is T = 2·N·t_stage, t_stage the mean of the rise and fall "
            "delays of the tied state's timing groups at the written tables' fixed point (build/predictions.json: "
            "the next stage's rise or fall capacitance times the fan-out as the load, C_Z added for einvp_2). The "
            "chain's tp times N (use case 3's chains, a second simulation) and the shipped library's own prediction "
            "by the same fixed point are set beside, for comparison only.", "",
            "| library | netlist | cell | N | fan-out | closed ring ns | predicted ns | error | N·tp ns | N·tp against ring | "
            "slews ps (rise / fall) | delays ps (rise / fall) | shipped ns | shipped error |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    key = lambda r: (r["library"], r["netlist"], r["excluded"], r["cell"], r["n"], r["fanout"])
    for r in sorted(rows, key=key):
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
    return "\n".join(out) + "\n"


def read_table(text: str) -> list[dict]:
    """The main table of reports/rings.md: each row's cell label, N, fan-out and error %."""
    from .paths import table_rows
    out = []
    for cols in table_rows(text, 14, "reports/rings.md"):
        try:
            out.append({"library": cols[0], "netlist": cols[1], "cell": cols[2], "n": int(cols[3]),
                        "fanout": int(cols[4]), "error_pct": float(cols[7].rstrip("%"))})
        except ValueError:
            raise RingError(f"reports/rings.md: row not parsed: {' | '.join(cols)}") from None
    return out


def main(argv=None) -> int:
    """python -m umber_ring.rings [--n 31] [-j J]: the rings of the last build at one length;
    python -m umber_ring.rings report: reports/rings.md and reports/periods.csv from every length
    run so far."""
    from . import jobs, paths, target
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["report"]:
            runs = paths.runs_of("rings")
            (ROOT / "reports" / "rings.md").write_text(report(runs))
            (ROOT / "reports" / "periods.csv").write_text(periods_csv([r for x in runs.values() for r in x["rows"]]))
            print("wrote reports/rings.md and reports/periods.csv")
            return 0
        ap = argparse.ArgumentParser(prog="umber_ring.rings")
        ap.add_argument("--n", type=int, choices=LENGTHS, default=LENGTHS[-1])
        ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
        a = ap.parse_args(argv)
        targets, slews = paths.last_build()
        pred = json.loads((target.build_dir() / "predictions.json").read_text())["rows"]
        res = jobs.run_jobs(ring_jobs(targets, slews, pred, (a.n,)), a.j, target.build_dir() / "run")
        rows = compare(res, pred)
        p = save(rows, a.n, target.build_dir(), "umber_ring.rings")
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.rings: {e}", file=sys.stderr)
        return 1
    gated, listed = misses(rows)
    print("\n".join([f"MISS {m}" for m in gated] + [f"listed: {m}" for m in listed]))
    print(f"rings at N = {a.n}: {len(rows)} rings, {len(gated)} miss(es); {p}")
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main())
