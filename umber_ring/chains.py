from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import UmberError
from . import kit, ngspice
from .capacitance import miller
from .charge import CapError, read_wrdata
from .driver import DriverError, chain_edges
from .header import Header
from .target import models

STAGES = 11
MEASURED = (5, 6, 7, 8)
FANOUTS = (1, 3)
# s, the chain's time step: against 0.5 ps, hd plain inv_8's and nand3_2's fan-out-of-one chains
# move tp, tg and the characteristic slews by at most 0.11% at 1 ps, and inv_8's falling slew by
# 0.47% at 2 ps
TMAX = 1e-12
T_EDGE = 100e-12        # s, the head's edge starts here in each run
RAIL_OFFSET = 1e-3      # V: a node leaves its rail where it last crosses the rail this far into the swing
CONVERGE_PCT = 0.5      # pair delays of stages 5 and 7 agree within this
STEP_PCT, STEP_PS = 0.5, 0.1   # the chain at half the step agrees within this, or STEP_PS, the larger
NORMAL_TIMES = np.round(np.arange(-3.0, 3.0001, 0.25), 6)   # the characteristic edge, in 20-80% slews


class ChainError(UmberError):
    pass


@dataclass
class Chain(ngspice.DeckContext):
    name: str
    cell: str
    output: str
    pin: str
    ties: dict[str, int]
    ports: list[str]
    fanout: int
    slew: float                      # library units, the head's edge
    tmax: float = TMAX


def node(k: int) -> str:
    return f"n{k}"


def stage_line(ch: Chain, name: str, inp: str, out: str) -> str:
    nodes = {ch.pin: inp, ch.output: out, **{p: ("hi" if v else "lo") for p, v in ch.ties.items()}}
    return f"{name} {kit.connect(ch.ports, nodes)} {ch.cell}"


def render(ch: Chain, control: list[str]) -> str:
    """The chain's deck with these control lines: eleven stages n0 -> n11, a twelfth as the last
    load, and with fan-out 3 two more inputs on every stage output."""
    stages = []
    for k in range(1, STAGES + 2):
        out = node(k) if k <= STAGES else "nload"
        stages.append(stage_line(ch, f"XS{k}", node(k - 1), out))
        if k <= STAGES:
            stages += [stage_line(ch, f"XF{k}_{j}", node(k), f"nf{k}_{j}") for j in range(1, ch.fanout)]
    return ngspice.render("chain.sp", CELL=ch.cell, PIN=ch.pin, OUTPUT=ch.output, FANOUT=str(ch.fanout),
                          TIES=", ".join(f"{p}={v}" for p, v in sorted(ch.ties.items())) or "none",
                          NETLIST=ch.netlist, CORNER=ch.corner, PROCESS=ch.process, VDD=f"{ch.vdd:g}",
                          TEMP=f"{ch.temp:g}", MODELS=ch.models, NETLIST_FILE=ch.netlist_file,
                          SLEW=f"{ch.slew:.7g}", STAGES="\n".join(stages), CONTROL="\n".join(control))


def deck(ch: Chain, hdr: Header, stem: str) -> tuple[str, list[str]]:
    """The chain (render): a DC point at each input level first, then one transient per head edge,
    each from a DC start, ending once stage 10 has crossed mid-rail."""
    wave = hdr.input_waveform(ch.slew)
    ts = hdr.time_scale()
    control, expect = [], []
    for level in (0, 1):
        control += [f"alter @vin[pwl] = [ 0 {level * ch.vdd:g} 1n {level * ch.vdd:g} ]", "op"]
        for k in range(1, STAGES + 1):
            control.append(f'echo "UR dc{level}_{k} = $&v({node(k)})"')
            expect.append(f"dc{level}_{k}")
    span = wave[-1][0] * ts
    for rising in (True, False):
        pts = [(0.0, 0.0)] + [(T_EDGE + t * ts, v) for t, v in wave]
        pwl = " ".join(f"{t:.6e} {(v if rising else 1 - v) * ch.vdd:.6g}" for t, v in pts)
        # stage 10's output moves like the head
        cmp = ">" if rising else "<"
        e = "r" if rising else "f"
        control += [f"alter @vin[pwl] = [ {pwl} ]",
                    f"stop when v({node(10)}) {cmp} {ch.vdd / 2:g} when time > {T_EDGE + span:.6e}",
                    f"tran {ch.tmax:.3e} {T_EDGE + span + 20e-9:.4e} 0 {ch.tmax:.3e}",
                    f"wrdata {stem}.{e}.txt " + " ".join(f"v({node(k)})" for k in range(STAGES + 1)),
                    f'echo "UR written_{e} = 1"', "delete all"]
        expect.append(f"written_{e}")
    return render(ch, control), expect


def odd_inversions(dc: dict[int, dict[int, float]], vdd: float) -> list[str]:
    """Stages whose DC output is not the inverse of its input within 10% of the rail, at each head
    level; none means eleven inversions, an odd count."""
    bad = []
    for level, volts in dc.items():
        want = 1 - level
        for k in range(1, STAGES + 1):
            if abs(volts[k] - want * vdd) > 0.1 * vdd:
                bad.append(f"head at {level}: stage {k} at {volts[k]:.3f} V, not {want * vdd:g} V")
            want = 1 - want
    return bad


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = -np.inf) -> float:
    """The first time after `after` at which v crosses level going up (rising) or down; linear
    between samples."""
    s = np.sign(v - level) if rising else np.sign(level - v)
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        if s[k - 1] < 0 <= s[k]:
            a = (level - v[k - 1]) / (v[k] - v[k - 1])
            return float(t[k - 1] + a * (t[k] - t[k - 1]))
    raise ChainError(f"the waveform never crosses {level:.4g} V going {'up' if rising else 'down'} after {after:.4e} s")


def leave(t: np.ndarray, v: np.ndarray, rising: bool, vdd: float, after: float = -np.inf) -> float:
    """Where a node leaves its rail for an edge: the last crossing of the rail offset by
    RAIL_OFFSET into the swing before the edge's mid-rail crossing. A node that overshoots its
    rail first still has one point, and so does one that does not."""
    mid = crossing(t, v, vdd / 2, rising, after)
    level = RAIL_OFFSET if rising else vdd - RAIL_OFFSET
    keep = t <= mid
    tt, vv = t[keep], v[keep]
    s = np.sign(vv - level) if rising else np.sign(level - vv)
    for k in range(len(tt) - 1, 0, -1):
        if s[k - 1] < 0 <= s[k]:
            a = (level - vv[k - 1]) / (vv[k] - vv[k - 1])
            return float(tt[k - 1] + a * (tt[k] - tt[k - 1]))
    raise ChainError(f"the waveform does not leave its rail before {mid:.4e} s")


def peak(t: np.ndarray, v: np.ndarray, t0: float, t1: float, above: bool) -> tuple[float, float]:
    """(value, time) of the greatest (above) or least sample in [t0, t1]."""
    keep = (t >= t0) & (t <= t1)
    if not keep.any():
        raise ChainError(f"no samples between {t0:.4e} and {t1:.4e} s")
    k = int(np.argmax(v[keep]) if above else np.argmin(v[keep]))
    return float(v[keep][k]), float(t[keep][k])


def measure(t: np.ndarray, volts: dict[int, np.ndarray], head_rising: bool, vdd: float,
            derate: float, lower: float = 0.2, upper: float = 0.8) -> dict[int, dict[str, float]]:
    """Per stage k in MEASURED, in s and V: td (input leaving its rail to output leaving its
    rail: tdf where the output falls, tdr where it rises), the overshoot above VDD or undershoot
    below 0 with its time, the pair's tg = td(k) + td(k + 1) and tp = mid(k + 1) - mid(k - 1), the
    output's slew between the thresholds over the derate, and its mid-rail time."""
    def rises(k):   # node k moves like the head for even k
        return head_rising == (k % 2 == 0)

    mid, lv, td = {}, {}, {}
    for k in range(MEASURED[0] - 1, MEASURED[-1] + 2):
        mid[k] = crossing(t, volts[k], vdd / 2, rises(k))
        lv[k] = leave(t, volts[k], rises(k), vdd)
    for k in range(MEASURED[0], MEASURED[-1] + 2):
        td[k] = lv[k] - lv[k - 1]
    out = {}
    for k in MEASURED:
        up = rises(k)
        value, when = peak(t, volts[k], lv[k - 1], mid[k], above=not up)
        t_lo = crossing(t, volts[k], (lower if up else upper) * vdd, up, lv[k - 1])
        t_hi = crossing(t, volts[k], (upper if up else lower) * vdd, up, t_lo)
        # the overshoot above VDD of a falling output, the undershoot below 0 of a rising one
        out[k] = {"rising": float(up), "td": td[k], "tg": td[k] + td[k + 1], "tp": mid[k + 1] - mid[k - 1],
                  "peak_v": value - vdd if not up else -value, "peak_t": when, "mid": mid[k],
                  "slew": (t_hi - t_lo) / derate}
    return out


def converged(stages: dict[int, dict[str, float]]) -> tuple[bool, float]:
    """(agrees, difference %): the pair delays of stages 5 and 7."""
    a, b = stages[5]["tp"], stages[7]["tp"]
    pct = 100 * abs(a - b) / abs(a)
    return pct <= CONVERGE_PCT, pct


def step_agrees(coarse: dict, fine: dict) -> list[str]:
    """Figures of the chain at half the step that differ past STEP_PCT or STEP_PS."""
    bad = []
    for run in coarse:
        for k, f in coarse[run].items():
            for key in ("td", "tp", "tg"):
                a, b = f[key], fine[run][k][key]
                if abs(a - b) > max(STEP_PCT / 100 * abs(b), STEP_PS * 1e-12):
                    bad.append(f"{run} stage {k} {key}: {a * 1e12:.3f} ps, at half the step {b * 1e12:.3f} ps")
    return bad


def normalised(t: np.ndarray, v: np.ndarray, mid: float, slew_s: float, vdd: float) -> list[float]:
    """The edge between the rails, sampled at NORMAL_TIMES slews from its mid-rail time."""
    return np.interp(mid + NORMAL_TIMES * slew_s, t, v / vdd).tolist()


def fit(tp: list[float], tg: list[float]) -> dict[str, float]:
    """Least squares tg = slope * tp + intercept, with its residuals."""
    from scipy import stats
    x, y = np.asarray(tp, float), np.asarray(tg, float)
    if len(x) < 3 or len(x) != len(y):
        raise ChainError(f"the fit needs three or more (tp, tg) points, not {len(x)}")
    r = stats.linregress(x, y)
    res = y - (r.slope * x + r.intercept)
    return {"slope": float(r.slope), "intercept": float(r.intercept), "r": float(r.rvalue),
            "largest_residual": float(res[np.argmax(np.abs(res))]), "points": len(x)}


def eqn10(vdd: float, c_m: float, c_out: float, c_l: float) -> float:
    """The capacitive divider's overshoot (Initial delays due to capacitive feedthrough in CMOS
    inverter chains, eqn. 10, read from its text): VDD C_M / (C_M + C_out + C_L)."""
    total = c_m + c_out + c_l
    if not total > 0:
        raise ChainError(f"no capacitance: C_M {c_m:.3e}, C_out {c_out:.3e}, C_L {c_l:.3e} F")
    return vdd * c_m / total


def read_runs(folder: Path, stem: str) -> dict[str, tuple[np.ndarray, dict[int, np.ndarray]]]:
    """{'rise' or 'fall': (time, {k: v(n_k)})} from the chain's wrdata files."""
    out = {}
    for run, e in (("rise", "r"), ("fall", "f")):
        names = [f"v({node(k)})" for k in range(STAGES + 1)]
        try:
            d = read_wrdata(Path(folder) / f"{stem}.{e}.txt", names)
        except CapError as err:
            raise ChainError(str(err)) from None
        out[run] = (d["time"], {k: d[f"v({node(k)})"] for k in range(STAGES + 1)})
    return out


def run_chain(folder: Path, ch: Chain, hdr: Header) -> dict:
    """The chain's DC check, each measured stage's figures of both head edges, the convergence
    check and the characteristic edge."""
    stem = f"{ch.name}.chain"
    text, expect = deck(ch, hdr, stem)
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    vals = ngspice.run(path, expect)
    dc = {level: {k: vals[f"dc{level}_{k}"] for k in range(1, STAGES + 1)} for level in (0, 1)}
    bad = odd_inversions(dc, ch.vdd)
    if bad:
        raise ChainError(f"{path}: the open chain does not invert at every stage, so its count is not odd: " + "; ".join(bad))
    runs = read_runs(path.parent, stem)
    result = {"name": ch.name, "cell": ch.cell, "fanout": ch.fanout, "slew": ch.slew, "tmax": ch.tmax, "runs": {}, "edges": {},
              "driver_edges": {"rise": [], "fall": [], "clipped": {"below_start": 0.0, "past_end": 0.0}}}
    for run, (t, volts) in runs.items():
        try:
            d = chain_edges(t, volts, lambda k: (run == "rise") == (k % 2 == 0), ch.vdd, hdr, f"{path}: head {run}")
        except DriverError as e:
            raise ChainError(str(e)) from None
        for e in ("rise", "fall"):
            result["driver_edges"][e] += d[e]
        for key, v in d["clipped"].items():
            result["driver_edges"]["clipped"][key] = max(result["driver_edges"]["clipped"][key], v)
        try:
            stages = measure(t, volts, run == "rise", ch.vdd, hdr.derate)
        except ChainError as e:
            raise ChainError(f"{path}: head {run}: {e}") from None
        ok, pct = converged(stages)
        if not ok:
            raise ChainError(f"{path}: head {run}: pair delays of stages 5 and 7 differ by {pct:.3f}%, past "
                             f"{CONVERGE_PCT}%, so the chain has not converged")
        result["runs"][run] = {str(k): v for k, v in stages.items()}
        result["runs"][run]["converged_pct"] = pct
        for k in MEASURED:
            edge = "rise" if stages[k]["rising"] else "fall"
            result["edges"].setdefault(edge, []).append(
                normalised(t, volts[k], stages[k]["mid"], stages[k]["slew"] * hdr.derate, ch.vdd))
    result["edges"] = {e: np.mean(v, axis=0).tolist() for e, v in result["edges"].items()}
    slews = {e: [s["slew"] for r in result["runs"].values() for k, s in r.items() if k != "converged_pct"
                 and (s["rising"] == 1.0) == (e == "rise")] for e in ("rise", "fall")}
    result["slew_s"] = {e: float(np.mean(v)) for e, v in slews.items()}
    return result


def ac_deck(ch: Chain, pin_level: int, out_level: float, frequency: float = 1e8) -> str:
    """The stage's own output-node capacitance: an AC source on the output at its DC level, the
    inputs static; C = Im(I) / (2 pi f V)."""
    nodes = {ch.pin: "in", ch.output: "out", **{p: ("hi" if v else "lo") for p, v in ch.ties.items()}}
    return "\n".join([
        f"* umber-ring output-node capacitance of {ch.cell}, {ch.pin} at {pin_level}, {ch.netlist} netlist",
        f'.lib "{ch.models}" {ch.process}', f'.include "{ch.netlist_file}"', f".temp {ch.temp:g}",
        f"VPWR vpwr 0 {ch.vdd:g}", "VGND vgnd 0 0", f"VHI hi 0 {ch.vdd:g}", "VLO lo 0 0",
        f"VIN in 0 {pin_level * ch.vdd:g}", f"VOUT out 0 DC {out_level:g} AC 1",
        f"XDUT {kit.connect(ch.ports, nodes)} {ch.cell}",
        ".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
        f"let c = -imag(i(vout)) / (2 * pi * {frequency:g})", 'echo "UR c_out = $&c"', ".endc", ".end", ""])


def output_capacitance(folder: Path, ch: Chain) -> dict[str, float]:
    """{'fall': C, 'rise': C} in F: the output node's capacitance before a falling output edge
    (output high, input low) and before a rising one."""
    out = {}
    for edge, pin_level, level in (("fall", 0, ch.vdd), ("rise", 1, 0.0)):
        path = Path(folder) / f"{ch.name}.cout.{edge}.sp"
        path.write_text(ac_deck(ch, pin_level, level))
        c = ngspice.run(path, ["c_out"])["c_out"]
        if not c > 0:
            raise ChainError(f"{path}: output-node capacitance {c:.3e} F is not positive")
        out[edge] = c
    return out


def chain_of(t, kind: str, fanout: int, tmax: float = TMAX) -> Chain:
    """The chain of a target's cell kind, its head at the middle index_1 of the chain pin's table."""
    ck = t.kinds[kind]
    cell = kit.cell_name(t.library, kind)
    c = kit.corner(t.corner)
    o = next(iter(ck.outputs))
    i1 = [float(x) for x in t.grids[cell][(o, ck.chain_pin, "combinational", "cell_rise")].index_1]
    step = "" if tmax == TMAX else f".step{tmax * 1e12:g}ps"
    return Chain(name=f"{t.tag}.{cell}.fo{fanout}{step}", cell=cell, output=o, pin=ck.chain_pin, ties=dict(ck.chain_ties),
                 ports=t.ports[cell], fanout=fanout, slew=i1[len(i1) // 2], tmax=tmax,
                 netlist_file=str(t.netlists[cell]), netlist=t.netlist, corner=t.corner, process=c.process,
                 vdd=c.vdd, temp=c.temp, models=models(c.process))


def eqn10_rows(t, kind: str, result: dict, caps: dict, c_out: dict) -> list[dict]:
    """Per measured edge of a chain: ngspice's overshoot (falling output) or undershoot (rising)
    beside eqn. 10's, with C_M the chain pin's clamp-held Miller part of the input's edge, C_out
    the output node's own capacitance before the edge and C_L the next stages' clamp-held input
    capacitance of the output's edge."""
    ck = t.kinds[kind]
    cell = kit.cell_name(t.library, kind)
    c = caps[cell]
    pin = ck.chain_pin
    m = miller(c, pin)["clamp"]
    vdd = kit.corner(t.corner).vdd
    out = []
    for out_edge, in_edge in (("fall", "rise"), ("rise", "fall")):
        seen = [s["peak_v"] for r in result["runs"].values() for k, s in r.items()
                if k != "converged_pct" and (s["rising"] == 1.0) == (out_edge == "rise")]
        if not seen:
            raise ChainError(f"{result['name']}: no measured stage with a {out_edge}-edge output")
        c_l = result["fanout"] * c[f"{pin}:clamp"][out_edge]
        predicted = eqn10(vdd, m[in_edge], c_out[out_edge], c_l)
        out.append({"edge": out_edge, "ngspice_v": float(np.mean(seen)), "eqn10_v": predicted, "c_m": m[in_edge],
                    "c_out": c_out[out_edge], "c_l": c_l})
    return out


def shared(targets: list) -> dict[tuple, tuple]:
    """{key of an excluded build: key of its written twin} for the chains of a cell whose written
    build keeps it (one timing type left out): the same cell, netlist and deck, run once."""
    out = {}
    for t in targets:
        if t.excluded:
            for kind in t.kinds:
                if kind in t.written.kinds:
                    for fo in FANOUTS:
                        out[("chain", t.tag, kind, fo)] = ("chain", t.written.tag, kind, fo)
                    out[("cout", t.tag, kind, 1)] = ("cout", t.written.tag, kind, 1)
    return out


def chain_jobs(targets: list) -> tuple[list, list]:
    """Every chain of every target (fan-outs 1 and 3), the output capacitance of each cell, and
    the first chain again at half the step: (jobs, keys). The chains of shared() are left to the
    written build's."""
    batch, keys = [], []
    for t in targets:
        for kind in t.kinds:
            if t.excluded and kind in t.written.kinds:
                continue
            for fo in FANOUTS:
                c = chain_of(t, kind, fo)
                batch.append((f"{c.name} chain", run_chain, (c, t.hdr)))
                keys.append(("chain", t.tag, kind, fo))
            c = chain_of(t, kind, 1)
            batch.append((f"{c.name} output capacitance", output_capacitance, (c,)))
            keys.append(("cout", t.tag, kind, 1))
    t, kind = targets[0], next(iter(targets[0].kinds))
    half = chain_of(t, kind, 1, TMAX / 2)
    batch.append((f"{half.name} chain", run_chain, (half, t.hdr)))
    keys.append(("half", t.tag, kind, 1))
    return batch, keys


def step_check(res: dict) -> tuple[str, list[str]]:
    """The half-step chain against the same chain at the full step."""
    (key,) = [k for k in res if k[0] == "half"]
    runs = lambda r: {n: {int(k): v for k, v in st.items() if k != "converged_pct"} for n, st in r["runs"].items()}
    return res[key]["name"], step_agrees(runs(res[("chain", *key[1:])]), runs(res[key]))


def chain_slews(t, res: dict) -> dict[str, dict[str, float]]:
    """{cell: {'rise': slew, 'fall': slew}} in library units: each cell's characteristic slews,
    from its fan-out-of-one chain, rounded as an index value is."""
    out = {}
    for kind in t.kinds:
        r = res[("chain", t.tag, kind, 1)]
        out[kit.cell_name(t.library, kind)] = {e: float(f"{v / t.hdr.time_scale():.7g}") for e, v in r["slew_s"].items()}
    return out

