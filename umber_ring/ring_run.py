from __future__ import annotations

import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, ngspice
from .ring_period import PERIODS, RingError, check_settled, key, period

LENGTHS = (11, 31)       # stages; make lib runs the first, make rings31 the second
STEP = 10e-12            # s, the ring's time step (python -m umber_ring.rings step checks it against 1 ps)
FINE_STEP = 1e-12        # s, the step it is checked against
SPAN = 1.06              # the transient runs PERIODS + 1 times N times the chain's tp, times this
# (library, netlist, excluded, cell, fan-out) of the step check's rings, N = 11: inv_8 the fastest,
# and the three whose rings ran faster than N times their chains' tp while the plan was written
STEP_RINGS = tuple(("hd", "plain", False, k, 1) for k in ("inv_8", "o22ai_1", "mux2i_1", "xor2_1"))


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
    mapped: str              # yosys's mapped chain (path_map.map_chain)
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
    """The chain mapped as the timed paths map it (path_map.map_chain), then closed and run."""
    from . import path_map
    mapped, _ = path_map.map_chain(Path(folder), pj)
    r.mapped = str(mapped)
    return run_ring(folder, r)


def devices(netlist: str) -> int:
    """Device lines (X or M) of a cell's netlist."""
    return sum(1 for line in netlist.splitlines() if line[:1].lower() in ("x", "m"))


def cost(r: Ring, netlist: str) -> float:
    """A ring's work, as devices times time points, to start the largest first."""
    return r.n * r.fanout * devices(netlist) * tstop(r) / r.step


def ring_jobs(targets: list, slews: dict, predictions: list[dict], lengths: tuple[int, ...]) -> list:
    """Every ring of every target at each length and fan-out, as the paths take their cells, the
    largest first. The run's length comes from N times the chain's tp."""
    from . import paths
    pred = {key(p): p for p in predictions}
    out = []
    for name, _, (pj, _v_in, _v_out, temp) in paths.path_jobs(targets, slews, lengths):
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
        hdr = t.pin_header(ch.cell, t.kinds[kind].chain_pin)
        out.append((f"{ch.name} history", run_history,
                    (name, ch, hdr, LENGTHS[0] * p["tp_s"] / 2, slews[t.tag][ch.cell])))
    return out
