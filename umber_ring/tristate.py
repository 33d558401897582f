from __future__ import annotations

from pathlib import Path

import numpy as np

from . import UmberError
from . import header, kit, ngspice
from .capacitance import written_floating
from .header import Header
from .sweep import Sweep, T0, TMAX_MAX, TMAX_MIN, edge_pwl
from .target import Target, build_dir, run_name

HOLD_SHARE = 0.1      # the output is held this share of the swing off its driven rail
CURRENT_SHARE = 0.1   # the disable delay ends when the driver's current falls to this share
MIN_CURRENT = 1e-6    # A: a held output that draws less has no driver to turn off
ROUTE_PCT = 25.0      # the second route agrees within this, or ROUTE_PS, the larger
ROUTE_PS = 2.0
DC_STEP = 1e-3        # V, the enable pin's DC sweep


class TristateError(UmberError):
    pass


def hold_level(vdd: float, out_high: bool) -> float:
    return (1 - HOLD_SHARE) * vdd if out_high else HOLD_SHARE * vdd


def devices(netlist: str) -> list[tuple[str, str, str, str]]:
    """(drain, gate, source, model) of every MOS device of a subckt (X lines of sky130_fd_pr fets)."""
    out = []
    for line in netlist.splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "xXmM" and "fet" in tok[5]:
            out.append((tok[1], tok[2], tok[3], tok[5]))
    return out


def base(name: str) -> str:
    """A net's name without the .tN that Magic's extresist gives each node of a split net."""
    return name.split(".")[0]


def enable_gates(netlist: str, output: str, data_pins: list[str]) -> dict[str, tuple[str, str]]:
    """{'VPWR': (gate, stack node), 'VGND': ...}: in each half of the output's stack, the gate of
    the rail-side device, the one a data pin's device does not gate, and the node between it and
    the output's device. A port is named as it is; an internal node as it is in the netlist (one
    node of its net where resistance splits it)."""
    devs = devices(netlist)
    if not devs:
        raise TristateError("the netlist has no MOS devices")
    out = {}
    for rail in ("VPWR", "VGND"):
        found = {}
        for d, g, s, _ in devs:
            if rail not in (base(d), base(s)) or base(g) in data_pins:
                continue
            inner = s if base(d) == rail else d
            if base(inner) == output:
                continue
            if any(base(g2) in data_pins and base(inner) in (base(d2), base(s2)) and output in (base(d2), base(s2))
                   for d2, g2, s2, _ in devs):
                found.setdefault((base(g), base(inner)), (g, inner))
        if len(found) != 1:
            raise TristateError(f"{rail} half of {output}: {len(found)} enable devices found ({sorted(found)}), not one")
        out[rail] = next(iter(found.values()))
    return out


def probe_node(gate: str, ports: list[str], nodes: dict[str, str]) -> str:
    """The deck's vector name of a gate node: a port through the node it is connected to, an
    internal node by its hierarchical name."""
    if gate in ports:
        if gate not in nodes:
            raise TristateError(f"gate {gate} is a port with no node in the deck")
        return f"v({nodes[gate]})"
    return f"v(xdut.{gate.lower()})"


def read_columns(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """ngspice wrdata with wr_singlescale and wr_vecnames: the scale and the named vectors."""
    try:
        return ngspice.read_wrdata(path, names, scale=None)
    except ngspice.SimError as e:
        raise TristateError(str(e)) from None


def gate_at_share(current: np.ndarray, gate: np.ndarray, share: float = CURRENT_SHARE) -> tuple[float, float]:
    """(gate voltage, starting current) where the current, taken in sweep order from the enabled
    end, first falls to share of its starting value; linear between the two samples around it."""
    i0 = float(current[0])
    if abs(i0) < MIN_CURRENT:
        raise TristateError(f"the held output draws {i0:.3e} A with the driver on, less than {MIN_CURRENT:g} A")
    target = share * abs(i0)
    mag = np.abs(current)
    below = np.nonzero(mag <= target)[0]
    if len(below) == 0:
        raise TristateError(f"the current never falls to {share:.0%} of {i0:.3e} A over the sweep")
    k = int(below[0])
    a = (mag[k - 1] - target) / (mag[k - 1] - mag[k])
    return float(gate[k - 1] + a * (gate[k] - gate[k - 1])), i0


def first_crossing(t: np.ndarray, v: np.ndarray, level: float, after: float) -> float:
    """The first time after `after` at which v reaches level, in whichever direction v must move
    from its value there; linear between samples."""
    keep = t >= after
    t, v = t[keep], v[keep]
    if len(t) < 2:
        raise TristateError(f"no samples after {after:.4e} s")
    side = np.sign(v - level)
    start = side[0]
    if start == 0:
        return float(t[0])
    hit = np.nonzero(side != start)[0]
    if len(hit) == 0:
        raise TristateError(f"the waveform never reaches {level:.4g} after {after:.4e} s")
    k = int(hit[0])
    a = (v[k - 1] - level) / (v[k - 1] - v[k])
    return float(t[k - 1] + a * (t[k] - t[k - 1]))


def last_crossing(t: np.ndarray, v: np.ndarray, level: float, after: float) -> float:
    """The last time after `after` at which v crosses level, in either direction; linear between
    samples. The disable delay ends here, as the deck's `cross=last` measure does."""
    keep = t >= after
    t, v = t[keep], v[keep]
    side = np.sign(v - level)
    hit = np.nonzero(side[1:] != side[:-1])[0]
    if len(hit) == 0:
        raise TristateError(f"the waveform never crosses {level:.4g} after {after:.4e} s")
    k = int(hit[-1]) + 1
    a = (v[k - 1] - level) / (v[k - 1] - v[k])
    return float(t[k - 1] + a * (t[k] - t[k - 1]))


def route_deck(sw: Sweep, hdr: Header, slew: float, probe: str, dc_file: str, tran_file: str) -> str:
    rising, _ = sw.edges[0]
    pwl, full = edge_pwl(hdr, slew, rising, sw.vdd)
    tmax = min(max(full / 50, TMAX_MIN), TMAX_MAX)
    start, end = (0.0, sw.vdd) if rising else (sw.vdd, 0.0)
    nodes = {sw.related: "in", sw.output: "out", **{p: f"s_{p.lower()}" for p in sw.sides}}
    sides = "\n".join(f"V{p} s_{p.lower()} 0 {v * sw.vdd:g}" for p, v in sorted(sw.sides.items())) or "* (none)"
    return ngspice.render("route.sp", CELL=sw.cell, RELATED=sw.related, OUTPUT=sw.output, NETLIST=sw.netlist,
                          CORNER=sw.corner, PROCESS=sw.process, VDD=f"{sw.vdd:g}", TEMP=f"{sw.temp:g}",
                          MODELS=sw.models, NETLIST_FILE=sw.netlist_file, SIDES=sides,
                          PORTS=kit.connect(sw.ports, nodes), HOLD=f"{sw.hold:.6g}", PWL=pwl, SLEW=f"{slew:.7g}",
                          DC_FROM=f"{start:g}", DC_TO=f"{end:g}", DC_STEP=f"{DC_STEP if end > start else -DC_STEP:g}",
                          PROBE=probe, DC_FILE=dc_file, TRAN_FILE=tran_file, TMAX=f"{tmax:.3e}",
                          TSTOP=f"{T0 + full + 1e-9 + 2 * sw.t_max_slew * hdr.time_scale():.4e}")


def second_route(folder: Path, sw: Sweep, hdr: Header, slew: float, gate: str, stack: str) -> dict[str, float]:
    """The disable delay at one slew by two node routes, in s, V and A. A DC sweep of the enable
    pin gives the node voltage at which the held output's current has fallen to 10% of its
    enabled value, and the transient's node crosses that voltage at the disable time. The nodes
    are the enable device's gate and the stack node between it and the output's device."""
    nodes = {sw.related: "in", sw.output: "out", **{p: f"s_{p.lower()}" for p in sw.sides}}
    probes = {"gate": probe_node(gate, sw.ports, nodes), "stack": probe_node(stack, sw.ports, nodes)}
    stem = f"{sw.name}.route"
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text(route_deck(sw, hdr, slew, " ".join(dict.fromkeys(probes.values())), f"{stem}.dc.txt", f"{stem}.tran.txt"))
    ngspice.run(deck, ["written"])
    dc = read_columns(Path(folder) / f"{stem}.dc.txt", ["i(vhold)", *probes.values()])
    tr = read_columns(Path(folder) / f"{stem}.tran.txt", ["v(in)", "i(vhold)", *probes.values()])
    rising, _ = sw.edges[0]
    th = hdr.floats["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100 * sw.vdd
    t = tr["scale"]
    t_in = first_crossing(t, tr["v(in)"], th, T0)
    i0 = float(np.interp(T0, t, tr["i(vhold)"]))
    out = {"slew": slew, "i0": i0, "current_s": last_crossing(t, tr["i(vhold)"], CURRENT_SHARE * i0, T0) - t_in}
    for key, vec in probes.items():
        v10, i0_dc = gate_at_share(dc["i(vhold)"], dc[vec])
        out[f"{key}_v"] = v10
        out[f"{key}_s"] = first_crossing(t, tr[vec], v10, T0) - t_in
    out["i0_dc"] = i0_dc
    return out


def route_agrees(table: float, route: float) -> bool:
    """Within ROUTE_PCT of the route's figure or ROUTE_PS, the larger (both in ps)."""
    return abs(table - route) <= max(ROUTE_PCT / 100 * abs(route), ROUTE_PS)


# the second route at one point per edge

def route_sweeps(t: Target, states: list) -> list[tuple]:
    """(disable sweep, slew, enable gate, stack node) at the middle index_1 of each disable sweep."""
    out = []
    for s in states:
        if s.sweep.timing_type != "three_state_disable":
            continue
        kind = s.sweep.cell.split("__", 1)[1]
        data = sorted(t.kinds[kind].outputs[s.sweep.output].inputs)
        text = Path(s.sweep.netlist_file).read_text()
        gate, stack = enable_gates(text, s.sweep.output, data)["VPWR" if s.state.out_high else "VGND"]
        i1 = next(iter(s.tables.values())).index_1
        out.append((s, i1[len(i1) // 2], gate, stack))
    return out


def route_jobs(targets: list[Target], routes: dict) -> list:
    return [(f"{r[0].sweep.name} second route", second_route, (r[0].sweep, t.pin_header(r[0].sweep.cell, r[0].sweep.related), *r[1:]))
            for t in targets for r in routes[t.tag]]


def split_results(targets: list[Target], routes: dict, results: list) -> dict[str, list]:
    out, k = {}, 0
    for t in targets:
        out[t.tag] = results[k:k + len(routes[t.tag])]
        k += len(routes[t.tag])
    return out


def route_rows(t: Target, routes: list, results: list) -> tuple[list[dict], list[str]]:
    """Each checked point with the table's value and both routes (ps), and the misses of the
    stack-node route, which gates the build. The gate route is reported beside it."""
    rows, misses = [], []
    for (s, slew, gate, stack), r in zip(routes, results):
        (tname,) = s.tables
        table_ps = s.data[(slew, s.tables[tname].index_2[0])][tname] * t.hdr.time_scale() / 1e-12
        row = {"cell": s.sweep.cell, "arc": s.state.label(), "table": tname, "slew": slew, "gate": gate,
               "stack": stack, "table_ps": table_ps, "stack_ps": r["stack_s"] / 1e-12,
               "gate_ps": r["gate_s"] / 1e-12, "current_ps": r["current_s"] / 1e-12, "i0_a": r["i0"],
               "stack_v": r["stack_v"], "gate_v": r["gate_v"]}
        row["stack_ok"] = route_agrees(table_ps, row["stack_ps"])
        row["gate_ok"] = route_agrees(table_ps, row["gate_ps"])
        rows.append(row)
        if not row["stack_ok"]:
            misses.append(f"{t.tag} {s.sweep.cell} {s.state.label()} {tname} at {slew:.7g} ns: table "
                          f"{table_ps:.2f} ps, stack-node route {row['stack_ps']:.2f} ps")
    return rows, misses


def checked_rows(t: Target, states: list, routes: list, results: list) -> tuple[list[dict], list[str]]:
    """route_rows() on the refined sweeps: the route jobs ran on copies made before refinement."""
    by_name = {s.sweep.name: s for s in states}
    return route_rows(t, [(by_name[r[0].sweep.name], *r[1:]) for r in routes], results)


def listed_misses(tag: str, rows: list[dict]) -> list[str]:
    return [f"{tag} {r['cell']} {r['arc']}: the enable-gate route gives {r['gate_ps']:.2f} ps against the "
            f"table's {r['table_ps']:.2f} ps" for r in rows if not r["gate_ok"]]


# the report

def load_moves(moves: list, dropped: list) -> str:
    """'2.937 moved to 4.43; 3.709 dropped' of index_2 values not above a three-state output's own
    capacitance."""
    text = ", ".join(f"{a:.7g} moved to {b:.7g}" for a, b in moves)
    return text + ("; " + ", ".join(f"{x:.7g}" for x in dropped) + " dropped" if dropped else "")


def kit_pin_capacitance(t: Target, cell: str, pin: str) -> float | None:
    """The shipped Liberty's capacitance of a pin in library units, for the report only."""
    from liberty.parser import parse_liberty
    lib = parse_liberty("library (x) {\n" + header.cell_slice(t.hdr.text, cell) + "\n}\n")
    for p in lib.get_groups("cell")[0].get_groups("pin"):
        if str(p.args[0]).strip('"') == pin and p.get("capacitance") is not None:
            return float(p.get("capacitance"))
    return None


def capacitance_rows(t: Target, caps: dict, direct: dict) -> list[str]:
    unit_ff = t.hdr.cap_scale() / 1e-15
    rows = []
    for _, cell, ck in t.each_cell():
        for o in ck.three_state:
            chosen = written_floating(caps[cell], o)[0]
            kit_c = kit_pin_capacitance(t, cell, o)
            for n in sorted(k for k in caps[cell] if k.startswith(o + "@")):
                c, d = caps[cell][n], direct[cell][n]
                rows.append(f"| {cell} | {n} | {c['rise'] / 1e-15:.4f} | {c['fall'] / 1e-15:.4f} | "
                            f"{(c['rise'] + c['fall']) / 2e-15:.4f} | {d['rise'] / 1e-15:.4f} | {d['fall'] / 1e-15:.4f} | "
                            f"{'written' if n == chosen else ''} | {kit_c * unit_ff if kit_c is not None else float('nan'):.4f} |")
    return rows


def tristate_report(t: Target, data: dict) -> list[str]:
    out = [f"\n## {t.tag}\n"]
    rows = capacitance_rows(t, data["capacitance_f"], data["capacitance_direct_f"])
    if rows:
        out += ["| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |",
                "|---|---|---|---|---|---|---|---|---|"] + rows
    else:
        out.append("No three-state output in this library.")
    for cell, moves in sorted(data.get("moved_loads", {}).items()):
        dropped = data.get("dropped_loads", {}).get(cell, [])
        out.append(f"\n{cell}: index_2 {load_moves(moves, dropped)} (not above the output's own capacitance; "
                   "the kit's offset of 0.5 fF).")
    routes = data.get("disable_routes", [])
    if routes:
        out += ["", "| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | "
                "enable gate | stack node | stack route | gate route |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in routes:
            out.append(f"| {r['cell']} | {r['arc']} | {r['table']} | {r['slew']:.7g} | {r['table_ps']:.2f} | "
                       f"{r['stack_ps']:.2f} | {r['gate_ps']:.2f} | {r['gate']} | {r['stack']} | "
                       f"{'pass' if r['stack_ok'] else 'MISS'} | {'pass' if r['gate_ok'] else 'listed miss'} |")
    return out


def write_report(lines: list[str]) -> Path:
    rep = build_dir() / "reports" / "tristate.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("# Three-state outputs: capacitance with the driver off, disable delay by two routes\n\n"
                   f"Made by {run_name()}.\n" + "\n".join(lines) + "\n")
    return rep

