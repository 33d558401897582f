from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import UmberError
from . import kit, ngspice
from .flop import INIT_SLEW, MARGIN, FlopKind, edge_points, pwl_lines
from .header import Header
from .sweep import threshold_time


class FlopArcError(UmberError):
    pass


@dataclass(frozen=True)
class Arc:
    """A delay arc of a flop: the clock's rising edge or the clear pin's assertion, Q's edge, and
    the clock's level while clear is asserted."""
    related: str
    timing_type: str          # rising_edge or clear
    q_rising: bool
    levels: tuple[tuple[str, int], ...]    # the data pins
    clock_high: bool = False

    def label(self) -> str:
        clk = (".clk_high" if self.clock_high else ".clk_low") if self.timing_type == "clear" else ""
        state = "." + "_".join(f"{p}-{v}" for p, v in self.levels) if len(self.levels) > 2 else ""
        return f"{self.timing_type}.{self.related}.{'rise' if self.q_rising else 'fall'}{clk}{state}"

    def tables(self) -> tuple[str, str]:
        edge = "rise" if self.q_rising else "fall"
        return f"cell_{edge}", f"{edge}_transition"


def arcs(fk: FlopKind) -> list[Arc]:
    """CLK to Q both ways, D capturing through next_state's first state that passes it; clear
    to Q falling from a stored 1 with the clock low and high."""
    side = {p: 0 for p in fk.data if p != fk.data[0]}
    d = fk.data[0]
    if fk.next_state(**side, **{d: 1}) != 1 or fk.next_state(**side, **{d: 0}) != 0:
        raise FlopArcError(f"{fk.kind}: {d} does not pass to the state with {side}")
    out = [Arc(fk.clock, "rising_edge", up, tuple(sorted(side.items()))) for up in (True, False)]
    if fk.clear_pin:
        out += [Arc(fk.clear_pin[0], "clear", False, tuple(sorted(side.items())), high) for high in (False, True)]
    return out


def point_lines(fk: FlopKind, arc: Arc, slew: float, load: float, hdr: Header, vdd: float, slowest_cq: float,
                step: float, name: str, settle: float = 0.0) -> list[str]:
    """One transient: a set-up clock pulse of fast edges stores Q's first level, then the arc's
    edge at slew; the delay from its input threshold to Q's output threshold, and the time Q takes
    between its slew thresholds."""
    f = hdr.floats
    fast = edge_points(hdr, INIT_SLEW)[-1][0]
    full = edge_points(hdr, slew)[-1][0]
    d = fk.data[0]
    q0 = 1 if arc.timing_type == "clear" else int(not arc.q_rising)
    t1, t2 = MARGIN, MARGIN + fast + slowest_cq
    # Q settles to its rail before the measured edge: a heavy load's tail runs for several transitions
    tev = t2 + fast + 2 * MARGIN + max(slowest_cq, settle)
    lines = [f"alter cq = {load:.6e}", f"let tp1 = {t1:.6e}", f"let tp2 = {t2:.6e}",
             f"let td = {t2 + fast + MARGIN:.6e}", f"let tev = {tev:.6e}"]
    if arc.timing_type == "rising_edge":
        # D holds Q's first level for the set-up pulse, then the level the measured edge captures
        clock = [("tp1", True, INIT_SLEW), ("tp2", False, INIT_SLEW), ("tev", True, slew)]
        lines += pwl_lines(fk.clock, 0, clock, hdr, vdd, name)
        lines += pwl_lines(d, q0, [("td", not bool(q0), INIT_SLEW)], hdr, vdd, name)
        rising_in, share = True, f["input_threshold_pct_rise"] / 100
    else:
        cp, active = fk.clear_pin
        clock = [("tp1", True, INIT_SLEW)] + ([] if arc.clock_high else [("tp2", False, INIT_SLEW)])
        lines += pwl_lines(fk.clock, 0, clock, hdr, vdd, name)
        lines += pwl_lines(cp, 1 - active, [("tev", active == 1, slew)], hdr, vdd, name)
        # the data pins store a 1 (D = 1, the others 0), then take the arc's state on fast edges,
        # which Q, already stored, does not follow
        for p in fk.data:
            first, then = int(p == d), dict(arc.levels).get(p, int(p == d))
            if then == first:
                lines.append(f"alter @v{p.lower()}[pwl] = [ 0 {first * vdd:g} 1 {first * vdd:g} ]")
            else:
                lines += pwl_lines(p, first, [("td", then == 1, INIT_SLEW)], hdr, vdd, name)
        rising_in = active == 1
        share = f["input_threshold_pct_rise" if rising_in else "input_threshold_pct_fall"] / 100
    t50 = tev + threshold_time(hdr, slew, share if rising_in else 1 - share)
    stop = tev + full + 3 * slowest_cq + MARGIN
    edge = "rise" if arc.q_rising else "fall"
    lo = f[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    hi = f[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    vth_out = f[f"output_threshold_pct_{edge}"] / 100 * vdd
    first, last = (lo, hi) if arc.q_rising else (hi, lo)
    lines += [f"tran {step:.6e} {stop:.6e} 0 {0.998 * step:.6e}",
              f"meas tran {name}_d trig at={t50:.6e} targ v(q) val={vth_out:g} td={t50:.6e} {edge}=1",
              f"meas tran {name}_a when v(q)={first:g} td={t50 - full:.6e} {edge}=1",
              f"meas tran {name}_b when v(q)={last:g} td={t50 - full:.6e} {edge}=1",
              f"let {name}_t = {name}_b - {name}_a",
              f'echo "UR {name}_d = $&{name}_d"', f'echo "UR {name}_t = $&{name}_t"', "destroy all"]
    return lines


def deck(fk: FlopKind, items: list[tuple], hdr: Header, cell: str, netlist_file: str,
         ports: list[str], corner: str, models: str, slowest_cq: float, step: float, tag: str) -> str:
    """items: (arc, slew, load in F[, settle in s]); every item one transient, the models loaded once."""
    c = kit.corner(corner)
    nodes = {p: f"n_{p.lower()}" for p in fk.inputs} | {o: "q" for o in fk.outputs}
    arc = items[0][0]
    levels = dict(arc.levels)
    if fk.clear_pin:
        levels[fk.clear_pin[0]] = 1 - fk.clear_pin[1]
    lines = [f"* {cell} {arc.timing_type} from {arc.related}, Q {'rising' if arc.q_rising else 'falling'}, {tag}",
             f'.lib "{models}" {c.process}', f'.include "{netlist_file}"', f".temp {c.temp:g}", ".option seed=1",
             ".option method=gear", "", f"VPWR vpwr 0 {c.vdd:g}", "VGND vgnd 0 0"]
    for p in fk.inputs:
        v = levels.get(p, 0) * c.vdd
        lines.append(f"V{p.lower()} {nodes[p]} 0 pwl(0 {v:g} 1 {v:g})")
    lines += [f"XDUT {kit.connect(ports, nodes)} {cell}", "CQ q 0 1f", "", ".control", "set num_threads=1"]
    for k, (a, slew, load, *settle) in enumerate(items):
        lines += point_lines(fk, a, slew, load, hdr, c.vdd, slowest_cq, step, f"p{k}", *settle)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_items(folder: Path, fk: FlopKind, items: list[tuple], hdr: Header, cell: str,
              netlist_file: str, ports: list[str], corner: str, models: str, slowest_cq: float, step: float,
              tag: str, stem: str) -> list[dict]:
    path = Path(folder) / f"{tag}.{cell}.{stem}.sp"
    path.write_text(deck(fk, items, hdr, cell, netlist_file, ports, corner, models, slowest_cq, step, tag))
    vals = ngspice.run(path, [f"p{k}_{x}" for k in range(len(items)) for x in "dt"])
    ts = hdr.time_scale()
    return [{"slew": s, "load_f": c, "delay": vals[f"p{k}_d"] / ts, "transition": vals[f"p{k}_t"] / ts / hdr.derate}
            for k, (_, s, c, *_) in enumerate(items)]


def run(folder: Path, fk: FlopKind, arc: Arc, points: list[tuple], hdr: Header, cell: str,
        netlist_file: str, ports: list[str], corner: str, models: str, slowest_cq: float, step: float,
        tag: str) -> list[dict]:
    """points: (slew, load in F[, settle in s]). [{slew, load, delay, transition}] in library time
    units; a table's transition times slew_derate_from_library is the time between the slew
    thresholds, as for the other cells."""
    return run_items(folder, fk, [(arc, *p) for p in points], hdr, cell, netlist_file, ports, corner, models,
                     slowest_cq, step, tag, arc.label())


def clear_states(fk: FlopKind) -> list[Arc]:
    """The clear arc at every state of the data pins, the clock low and high."""
    import itertools
    cp = fk.clear_pin
    if cp is None:
        return []
    return [Arc(cp[0], "clear", False, tuple(sorted(zip(fk.data, bits))), high)
            for high in (False, True) for bits in itertools.product((0, 1), repeat=len(fk.data))]


def slowest_states(arcs_: list[Arc], res: list[dict]) -> dict[bool, Arc]:
    """{clock high: the arc of the largest delay} of a survey at one point."""
    out: dict[bool, tuple[float, Arc]] = {}
    for a, r in zip(arcs_, res):
        have = out.get(a.clock_high)
        if have is None or r["delay"] > have[0]:
            out[a.clock_high] = (r["delay"], a)
    return {k: v[1] for k, v in out.items()}


def kit_tables(text: str, cell: str, output: str) -> dict[tuple[str, str, str], dict]:
    """{(related_pin, timing_type, table): {index_1, index_2, values}} of the shipped cell's
    output, in library units. Where the kit writes a group a data state (hdll's `when`), each
    point is the largest over the states, the value a group without `when` stands for."""
    import numpy as np
    from .header import parse_cell
    out = {}
    for pin in parse_cell(text, cell).get_groups("pin"):
        if str(pin.args[0]).strip('"') != output:
            continue
        for t in pin.get_groups("timing"):
            rp, tt = (str(t.get(k)).strip('"') for k in ("related_pin", "timing_type"))
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for g in t.get_groups(name):
                    new = {"index_1": np.array(g.get_array("index_1")).ravel().tolist(),
                           "index_2": np.array(g.get_array("index_2")).ravel().tolist(),
                           "values": np.array(g.get_array("values")).tolist()}
                    have = out.get((rp, tt, name))
                    if have is not None:
                        if have["index_1"] != new["index_1"] or have["index_2"] != new["index_2"]:
                            raise FlopArcError(f"{cell}/{output}: the {tt} {name} groups from {rp} differ in "
                                               "their indices")
                        new["values"] = np.maximum(have["values"], new["values"]).tolist()
                    out[(rp, tt, name)] = new
    if not out:
        raise FlopArcError(f"{cell}/{output}: no timing tables in the shipped Liberty")
    return out


def arc_runs(fk: FlopKind, p: dict, models: str, corner: str, workers: int, tag: str) -> list[dict]:
    """Each delay arc at the shipped grid of its tables, beside the shipped values."""
    from . import constraint, jobs, target
    output = next(iter(fk.outputs))
    shipped = kit_tables(kit.read_text(kit.liberty_path(p["library"], corner)),
                                   p["cell"], output)
    batch, keys = [], []
    for arc in arcs(fk):
        delay, slew = arc.tables()
        k = shipped.get((arc.related, arc.timing_type, delay))
        if k is None:
            raise FlopArcError(f"the shipped Liberty has no {arc.timing_type} {delay} of {output} from {arc.related}")
        pts = [(s, c * p["hdr"].cap_scale()) for s in k["index_1"] for c in k["index_2"]]
        batch.append((f"{tag} {p['cell']} {arc.label()}", run,
                      (fk, arc, pts, p["hdr"], p["cell"], p["netlist"], p["ports"], corner, models, p["slowest_cq"],
                       constraint.STEP_MAX, tag)))
        ks = shipped.get((arc.related, arc.timing_type, slew))
        if ks is None:
            raise FlopArcError(f"the shipped Liberty has no {arc.timing_type} {slew} of {output} from {arc.related}")
        keys.append((arc, k, ks))
    out = []
    for (arc, kd, ks), res in zip(keys, jobs.run_jobs(batch, workers, target.build_dir() / "run")):
        n2 = len(kd["index_2"])
        for j, r in enumerate(res):
            r["kit_delay"] = kd["values"][j // n2][j % n2]
            r["kit_transition"] = ks["values"][j // n2][j % n2]
        out.append({"cell": p["cell"], "arc": arc.label(), "related": arc.related, "timing_type": arc.timing_type,
                    "tables": list(arc.tables()), "clock_high": arc.clock_high, "points": res})
    return out
