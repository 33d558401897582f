from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import UmberError
from . import header, kit
from .chains import FANOUTS, MEASURED
from .logic import SideState
from .nldm import bilinear

MAX_ROUNDS = 200        # the fixed point's iterations, by count
TOL = 1e-9              # relative change of both slews that ends them
BOUND_PCT = 10.0        # a chain's predicted stage-pair delay against its tp (use case 4)
DIRECT_PCT = 2.0        # a predicted stage delay against a direct run at its operating point
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class PredictError(UmberError):
    pass


@dataclass
class Stage:
    """The tied state's tables of a chain's cell, read from a written Liberty, and its loads'
    parts in library units."""
    cell: str
    tables: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]]
    c_rise: float        # the chain pin's rise_capacitance
    c_fall: float
    c_z: float = 0.0     # a three-state output's own capacitance, in the net's total

    def at(self, name: str, slew: float, load: float) -> float:
        return bilinear(*self.tables[name], slew, load)


def _s(v) -> str:
    return str(v).strip().strip('"')


def tied_stage(text: str, cell: str, ck, where: str) -> Stage:
    """The timing group of the chain pin under the chain's ties (its `when`, or the pin's only
    group, or where no group has a `when` the pin's only negative_unate one), the pin's rise and
    fall capacitance and a three-state output's own capacitance."""
    try:
        lib = parse_liberty("library (x) {\n" + header.cell_slice(text, cell) + "\n}\n")
    except Exception as e:
        raise PredictError(f"{where}: {cell} does not parse: {e}") from None
    c = lib.get_groups("cell")[0]
    pins = {_s(p.args[0]): p for p in c.get_groups("pin")}
    output = next(iter(ck.outputs))
    for name in (ck.chain_pin, output):
        if name not in pins:
            raise PredictError(f"{where}: {cell} has no pin {name}")
    pin = pins[ck.chain_pin]
    try:
        c_rise, c_fall = float(pin.get("rise_capacitance")), float(pin.get("fall_capacitance"))
    except (TypeError, ValueError):
        raise PredictError(f"{where}: {cell}/{ck.chain_pin} lacks rise_capacitance or fall_capacitance") from None
    c_z = 0.0
    if output in ck.three_state:
        if pins[output].get("capacitance") is None:
            raise PredictError(f"{where}: {cell}/{output} is three-state and lacks capacitance")
        c_z = float(pins[output].get("capacitance"))
    when = SideState(ck.chain_pin, tuple(sorted(ck.chain_ties.items())), "negative_unate").when()
    groups = [t for t in pins[output].get_groups("timing") if _s(t.get("related_pin")) == ck.chain_pin
              and re.sub(r"_(rise|fall)$", "", _s(t.get("timing_type") or "combinational")) == "combinational"]
    mine = [g for g in groups if (_s(g.get("when")) if g.get("when") is not None else None) == when]
    plain = [g for g in groups if g.get("when") is None]
    if not mine and len(plain) == 1 and len(groups) == 1:
        mine = plain
    elif not mine and plain:
        # no `when` at all (the shipped xor2_1): the group of the chain's sense, which inverts
        mine = [g for g in plain if _s(g.get("timing_sense")) == "negative_unate"]
    if len(mine) != 1:
        raise PredictError(f"{where}: {cell} has {len(mine)} timing groups of {ck.chain_pin} under {when}, not one")
    tables = {}
    for name in TABLES:
        g = mine[0].get_groups(name)
        if len(g) != 1:
            raise PredictError(f"{where}: {cell} {ck.chain_pin} {when}: {len(g)} {name} tables")
        try:
            tables[name] = (np.asarray(g[0].get_array("index_1"), float).ravel(),
                            np.asarray(g[0].get_array("index_2"), float).ravel(),
                            np.asarray(g[0].get_array("values"), float))
        except Exception:
            raise PredictError(f"{where}: {cell} {name} lacks index_1, index_2 or values") from None
    return Stage(cell, tables, c_rise, c_fall, c_z)


def fixed_point(st: Stage, fanout: int, rounds: int = MAX_ROUNDS) -> dict[str, float]:
    """A chain of identical inverting stages at its fixed point: the rising output's slew from
    rise_transition at the falling input's slew and the rising load (the next stages' rise
    capacitance, C_Z added), and the other way round, until both slews change by less than TOL
    within `rounds` iterations. Library units."""
    load_r, load_f = fanout * st.c_rise + st.c_z, fanout * st.c_fall + st.c_z
    i1 = st.tables["rise_transition"][0]
    s_r = s_f = float(i1[len(i1) // 2])
    for n in range(1, rounds + 1):
        new_r = st.at("rise_transition", s_f, load_r)
        new_f = st.at("fall_transition", s_r, load_f)
        if not (new_r > 0 and new_f > 0):
            raise PredictError(f"{st.cell} fan-out {fanout}: a slew of {new_r:.4g}, {new_f:.4g} on the way to the fixed point")
        done = abs(new_r - s_r) <= TOL * new_r and abs(new_f - s_f) <= TOL * new_f
        s_r, s_f = new_r, new_f
        if done:
            d_r, d_f = st.at("cell_rise", s_f, load_r), st.at("cell_fall", s_r, load_f)
            return {"slew_rise": s_r, "slew_fall": s_f, "load_rise": load_r, "load_fall": load_f,
                    "delay_rise": d_r, "delay_fall": d_f, "pair": d_r + d_f, "rounds": n}
    raise PredictError(f"{st.cell} fan-out {fanout}: the slews did not settle within {rounds} rounds "
                       f"(last {s_r:.6g}, {s_f:.6g})")


def chain_tp(res: dict) -> float:
    """The chain's tp in s: the mean over the measured stages of both head edges."""
    tps = [res["runs"][run][str(k)]["tp"] for run in ("rise", "fall") for k in MEASURED]
    return float(np.mean(tps))


def predictions(t, chain_res: dict, lib: Path) -> list[dict]:
    """Every cell and fan-out of a target: its written tables' fixed point against its chain."""
    text = Path(lib).read_text()
    ts = t.hdr.time_scale()
    out = []
    for kind, cell, ck in t.each_cell():
        st = tied_stage(text, cell, ck, str(lib))
        for fo in FANOUTS:
            r = chain_res[("chain", t.tag, kind, fo)]
            fp = fixed_point(st, fo)
            tp = chain_tp(r)
            out.append({"library": t.library, "netlist": t.netlist, "corner": t.corner, "excluded": t.excluded,
                        "cell": kind, "fanout": fo, **fp, "pair_s": fp["pair"] * ts, "tp_s": tp,
                        "error_pct": 100 * (fp["pair"] * ts / tp - 1),
                        "chain_slew_rise_s": r["slew_s"]["rise"], "chain_slew_fall_s": r["slew_s"]["fall"]})
    return out


def largest(rows: list[dict], key: str = "error_pct") -> dict:
    """The row whose key is largest in size."""
    if not rows:
        raise PredictError("no predictions")
    return max(rows, key=lambda r: abs(r[key]))


def misses(rows: list[dict], bound: float = BOUND_PCT) -> list[str]:
    return [f"{r['library']}-{r['netlist']}{' (left out)' if r['excluded'] else ''} {r['cell']} fan-out {r['fanout']}: "
            f"predicted pair {r['pair_s'] * 1e12:.2f} ps against the chain's tp {r['tp_s'] * 1e12:.2f} ps, "
            f"{r['error_pct']:+.2f}%" for r in rows if abs(r["error_pct"]) > bound]


def direct_job(t, caps: dict, row: dict):
    """One ngspice deck of the tied state's sweep at the fixed point's two operating points (the
    falling input's slew with the rising load, and the other way round): (name, fn, args)."""
    from . import capacitance, nldm
    from .sweep import simulate
    ck = t.kinds[row["cell"]]
    cell = kit.cell_name(t.library, row["cell"])
    states = nldm.make_sweeps(t, capacitance.c_pins_of(t, caps))
    sw = next(s.sweep for s in states if s.sweep.cell == cell and s.sweep.related == ck.chain_pin
              and s.sweep.timing_type == "combinational" and s.sweep.sides == dict(ck.chain_ties))
    return f"{sw.name} fixed point fo{row['fanout']}", simulate, (sw, t.pin_header(cell, ck.chain_pin), operating_points(row), 99)


def operating_points(row: dict) -> list[tuple[float, float]]:
    """The rising output's point (falling input's slew, rising load) and the falling output's,
    rounded as an index value is."""
    r7 = lambda x: float(f"{x:.7g}")
    return [(r7(row["slew_fall"]), r7(row["load_rise"])), (r7(row["slew_rise"]), r7(row["load_fall"]))]


def direct_misses(row: dict, got: dict, bound: float = DIRECT_PCT) -> tuple[list[dict], list[str]]:
    """The predicted rise and fall delays against the direct run's, within bound %."""
    p_r, p_f = operating_points(row)
    missing = [p for p in (p_r, p_f) if p not in got]
    if missing:
        raise PredictError(f"the direct run has no figures at {missing}")
    checks = [("cell_rise", row["delay_rise"], got[p_r]["cell_rise"], p_r),
              ("cell_fall", row["delay_fall"], got[p_f]["cell_fall"], p_f)]
    out, bad = [], []
    for name, table, direct, p in checks:
        pct = 100 * (table / direct - 1)
        out.append({"table": name, "slew": p[0], "load": p[1], "predicted": table, "direct": direct, "error_pct": pct})
        if abs(pct) > bound:
            bad.append(f"{row['library']}-{row['netlist']} {row['cell']} fan-out {row['fanout']} {name} at "
                       f"{p[0]:.5g}, {p[1]:.5g}: table {table:.5g}, direct run {direct:.5g}, {pct:+.2f}% past {bound:g}%")
    return out, bad


def run_all(targets: list, chain_res: dict, caps: dict, run, folder: Path) -> tuple[list[dict], list[str]]:
    """Predictions of every target from its written Liberty, and one direct check per written
    target (the fan-out-of-one row of its largest error); folder/predictions.json holds both."""
    from .target import lib_path
    rows, checks, bad = [], [], []
    batch, keys = [], []
    for t in targets:
        mine = predictions(t, chain_res, lib_path(t.library, t.netlist, t.corner, t.excluded))
        rows += mine
        if not t.excluded:
            row = largest([r for r in mine if r["fanout"] == 1])
            batch.append(direct_job(t, caps[t.tag], row))
            keys.append(row)
    for row, got in zip(keys, run(batch)):
        out, b = direct_misses(row, got)
        checks.append({"row": row, "checks": out})
        bad += b
    p = Path(folder) / "predictions.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"rows": rows, "direct": checks}, indent=1))
    return rows, bad
