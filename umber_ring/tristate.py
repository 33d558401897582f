from __future__ import annotations

from pathlib import Path

import numpy as np

from . import UmberError
from . import kit, ngspice
from .header import Header
from .nldm import Sweep, T0, TMAX_MAX, TMAX_MIN, edge_pwl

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
    """Job body: the disable delay at one slew by two node routes. A DC sweep of the enable pin
    gives, for a node, the voltage at which the held output's current has fallen to 10% of its
    enabled value; the transient's node crosses that voltage at the disable time. The nodes are
    the enable device's gate and the stack node between it and the output's device. Returns the
    figures in s, V and A."""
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
    out = {"slew": slew, "i0": i0, "current_s": first_crossing(t, tr["i(vhold)"], CURRENT_SHARE * i0, T0) - t_in}
    for key, vec in probes.items():
        v10, i0_dc = gate_at_share(dc["i(vhold)"], dc[vec])
        out[f"{key}_v"] = v10
        out[f"{key}_s"] = first_crossing(t, tr[vec], v10, T0) - t_in
    out["i0_dc"] = i0_dc
    return out


def route_agrees(table: float, route: float) -> bool:
    """Within ROUTE_PCT of the route's figure or ROUTE_PS, the larger (both in ps)."""
    return abs(table - route) <= max(ROUTE_PCT / 100 * abs(route), ROUTE_PS)
