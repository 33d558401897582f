from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import UmberError
from . import charge, kit, ngspice
from .flop import INIT_SLEW, MARGIN, FlopKind, edge_points, pwl_lines
from .header import Header

# the charge decks of a flop's inputs (use case 2): the step of the other cells' charge runs
TMAX = charge.TMAX


class FlopCapError(UmberError):
    pass


@dataclass(frozen=True)
class Probe:
    """One input's two edges, away from its resting level and back, with Q stored first and the
    other inputs at levels. switching: the first edge moves Q (the Miller part's run)."""
    pin: str
    rest: int
    levels: tuple[tuple[str, int], ...]
    q: int                       # the level stored before the edges
    switching: bool = False

    def label(self) -> str:
        return f"{self.pin}{'@Q' if self.switching else ''}"


# why a pin's Miller part is not reported
NO_MILLER = "no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear"


def probes(fk: FlopKind) -> list[Probe]:
    """Every input with Q held, at the state the catalogue's first data pin passes with the
    others at 0; the clock's rising edge with Q switching (D is not Q) and the clear pin's
    assertion with Q = 1 for the Miller parts."""
    d = fk.data[0]
    side = {p: 0 for p in fk.data if p != d}
    cp = fk.clear_pin
    off = {cp[0]: 1 - cp[1]} if cp else {}
    out = []
    for p in fk.inputs:
        lv = {fk.clock: 0, d: 0} | side | off
        if fk.nextstate_type.get(p) == "scan_in":
            # the scan input passes with the scan enable at 1
            lv |= {q: 1 for q, kind in fk.nextstate_type.items() if kind == "scan_enable"}
        rest = lv.pop(p, 0)
        out.append(Probe(p, rest, tuple(sorted(lv.items())), 0))
    out.append(Probe(fk.clock, 0, tuple(sorted(({d: 1} | side | off).items())), 0, True))
    if cp:
        out.append(Probe(cp[0], 1 - cp[1], tuple(sorted(({fk.clock: 0, d: 1} | side).items())), 1, True))
    return out


def deck(fk: FlopKind, pr: Probe, slew: float, hdr: Header, cell: str, netlist_file: str, ports: list[str],
         corner: str, models: str, window_cq: float, mode: str) -> tuple[str, dict]:
    """mode 'sample' writes the pin's source current for Python's integration; 'integ' puts a
    0 V source in series with the pin and has ngspice integrate it. Returns the text and the
    times of the two edges (s)."""
    c = kit.corner(corner)
    vdd = c.vdd
    nodes = {p: f"n_{p.lower()}" for p in fk.inputs} | {o: "q" for o in fk.outputs}
    levels = dict(pr.levels)
    d = fk.data[0]
    fast = edge_points(hdr, INIT_SLEW)[-1][0]
    full = edge_points(hdr, slew)[-1][0]
    tp1, tp2 = MARGIN, MARGIN + fast + 2 * window_cq
    tret = tp2 + fast + MARGIN
    t1 = tret + fast + 2 * MARGIN
    t2 = t1 + full + 2 * window_cq + MARGIN
    stop = t2 + full + 2 * window_cq + MARGIN
    lines = [f"* {cell} {pr.label()} charge, {mode}", f'.lib "{models}" {c.process}', f'.include "{netlist_file}"',
             f".temp {c.temp:g}", ".option seed=1", "", f"VPWR vpwr 0 {vdd:g}", "VGND vgnd 0 0"]
    start = {p: levels.get(p, pr.rest if p == pr.pin else 0) for p in fk.inputs}
    start[d] = pr.q if pr.pin != d else pr.rest
    for p in fk.inputs:
        node = nodes[p]
        if p == pr.pin and mode == "integ":
            lines.append(f"VM n_m {node} 0")
            node = "n_m"
        lines.append(f"V{p.lower()} {node} 0 pwl(0 {start[p] * vdd:g} 1 {start[p] * vdd:g})")
    lines += [f"XDUT {kit.connect(ports, nodes)} {cell}", "CQ q 0 1f", "", ".control", "set num_threads=1",
              f"let tp1 = {tp1:.6e}", f"let tp2 = {tp2:.6e}", f"let tret = {tret:.6e}", f"let t1 = {t1:.6e}",
              f"let t2 = {t2:.6e}"]
    # the set-up clock pulse stores q with D at q, then D goes to its probe level on a fast edge
    clock = [("tp1", True, INIT_SLEW), ("tp2", False, INIT_SLEW)]
    if pr.pin == fk.clock:
        clock += [("t1", True, slew), ("t2", False, slew)]
    lines += pwl_lines(fk.clock, 0, clock, hdr, vdd, pr.label())
    if pr.pin != d and levels.get(d, start[d]) != start[d]:
        lines += pwl_lines(d, start[d], [("tret", levels[d] == 1, INIT_SLEW)], hdr, vdd, pr.label())
    if pr.pin != fk.clock:
        away = pr.rest == 0
        lines += pwl_lines(pr.pin, pr.rest, [("t1", away, slew), ("t2", not away, slew)], hdr, vdd, pr.label())
    lines += [f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
              f"meas tran qlo min v(q) from={t1:.6e} to={stop:.6e}", f"meas tran qhi max v(q) from={t1:.6e} to={stop:.6e}",
              f"meas tran q0 find v(q) at={t1:.6e}", f"meas tran q1 find v(q) at={t2:.6e}",
              'echo "UR qlo = $&qlo"', 'echo "UR qhi = $&qhi"', 'echo "UR q0 = $&q0"', 'echo "UR q1 = $&q1"']
    if mode == "integ":
        for k, (a, b) in enumerate(((t1, t1 + full), (t2, t2 + full))):
            lines += [f"meas tran e{k} integ i(vm) from={a:.6e} to={b:.6e}", f'echo "UR e{k} = $&e{k}"']
    else:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {{OUT}} i(v{pr.pin.lower()})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", {"t1": t1, "t2": t2, "full": full, "stop": stop}


def check_q(values: dict, pr: Probe, vdd: float, where: str) -> None:
    """Q held within 10% of the swing, or, switching, from its stored level to the other rail by
    the second edge."""
    lo, hi, q0, q1 = (values[k] for k in ("qlo", "qhi", "q0", "q1"))
    level = pr.q * vdd
    if not abs(q0 - level) < 0.1 * vdd:
        raise FlopCapError(f"{where}: Q is {q0:.3f} V before the first edge, not {level:g} V")
    if pr.switching:
        if not abs(q1 - (vdd - level)) < 0.1 * vdd:
            raise FlopCapError(f"{where}: Q is {q1:.3f} V at the second edge; the first should have moved it")
    elif not (hi - lo) < 0.1 * vdd:
        raise FlopCapError(f"{where}: Q moves {hi - lo:.3f} V while held")


def swing_charges(e0: float, e1: float, pr: Probe, vdd: float) -> dict[str, float]:
    """{rise, fall}: each edge's charge into the pin over the swing (F), from the two edges'
    integrals of the current into the pin."""
    first, second = e0 / vdd, -e1 / vdd
    return {"rise": first, "fall": second} if pr.rest == 0 else {"fall": -first, "rise": -second}


def run(folder: Path, fk: FlopKind, pr: Probe, slew: float, hdr: Header, cell: str, netlist_file: str,
        ports: list[str], corner: str, models: str, window_cq: float, mode: str, tag: str) -> dict[str, float]:
    """The probe's charge over swing at each edge (F), by mode: 'sample' (the characteriser's,
    integrated here) or 'integ' (the direct run, integrated by ngspice)."""
    vdd = kit.corner(corner).vdd
    text, at = deck(fk, pr, slew, hdr, cell, netlist_file, ports, corner, models, window_cq, mode)
    stem = Path(folder) / f"{tag}.{cell}.{pr.label().replace('@', '_')}.{mode}"
    where = f"{tag} {cell} {pr.label()} ({mode})"
    data = stem.with_suffix(".data")
    path = stem.with_suffix(".sp")
    path.write_text(text.replace("{OUT}", str(data)))
    names = ["qlo", "qhi", "q0", "q1"] + (["e0", "e1"] if mode == "integ" else [])
    values = ngspice.run(path, names)
    check_q(values, pr, vdd, where)
    if mode == "integ":
        # the 0 V source's current runs from the driver into the pin
        return swing_charges(values["e0"], values["e1"], pr, vdd)
    cols = charge.read_wrdata(data, [f"i(v{pr.pin.lower()})"])
    # a source's current runs into its positive node, out of the pin
    t, i = cols["time"], -cols[f"i(v{pr.pin.lower()})"]
    e = [charge.integrate(t, i, a, a + at["full"]) for a in (at["t1"], at["t2"])]
    return swing_charges(e[0], e[1], pr, vdd)
