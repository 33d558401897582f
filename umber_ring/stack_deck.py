from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, ngspice
from .header import Header
from .stack_reduction import KIND, OUTPUT, Reduction, StackError, parse, reduce
from .target import build_dir, models

CASES = {"together": "A, B and C rising together", "alone": "A rising alone, B and C high"}
# as drawn; NMOS fingers merged; the reduction (fingers merged, the chain below the top
# device by eqn. 1); the same with the top device's fingers left as drawn
VARIANTS = ("full", "fingers", "reduced", "drawn")
TMAX = 0.5e-12          # s, the time step, the chains' own
T0 = 20e-12             # s, the input edge starts here
SETTLE = 1.5e-9         # s simulated past the input's end


# the waveform figures

def largest_difference(t: np.ndarray, a: np.ndarray, b: np.ndarray, start: float, end: float) -> tuple[float, float]:
    """The largest |a - b| over start <= t <= end, and its time."""
    sel = (t >= start) & (t <= end)
    if not sel.any():
        raise StackError(f"no sample between {start:.4e} and {end:.4e} s")
    diff = np.abs(a[sel] - b[sel])
    k = int(np.argmax(diff))
    return float(diff[k]), float(t[sel][k])


def last_crossing(t: np.ndarray, v: np.ndarray, level: float) -> float:
    """The last time v falls through level."""
    s = v - level
    idx = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    if not len(idx):
        raise StackError(f"the output never falls through {level:.4g} V")
    k = idx[-1]
    return float(t[k] + s[k] / (s[k] - s[k + 1]) * (t[k + 1] - t[k]))


def leaves_saturation(t: np.ndarray, vds: np.ndarray, vdsat: np.ndarray, after: float) -> float:
    """The first time after `after` at which the top device's |vds| falls to its vdsat (the end of
    region 2 of the reference, t2)."""
    s = np.abs(vds) - vdsat
    for k in range(1, len(t)):
        if t[k] > after and s[k - 1] > 0 >= s[k]:
            return float(t[k - 1] + s[k - 1] / (s[k - 1] - s[k]) * (t[k] - t[k - 1]))
    raise StackError("the top device never leaves saturation")


# decks

@dataclass
class Stack(ngspice.DeckContext):
    library: str
    cell: str
    ports: list[str]
    case: str
    slews: list[float]           # library units: index_1 of the shipped cell_fall
    reduced_file: str
    top: str                     # instance of one top finger in the full cell


def probe(st: Stack, what: str) -> str:
    model = "msky130_fd_pr__nfet_01v8"
    return f"@m.xfull.{st.top.lower()}.{model}[{what}]"


def deck(st: Stack, hdr: Header, stem: str) -> tuple[str, list[str]]:
    ins = {"A": "in", "B": "in", "C": "in"} if st.case == "together" else {"A": "in", "B": "hi", "C": "hi"}
    lines = []
    for v in VARIANTS:
        name = st.cell if v == "full" else f"{st.cell}__{v}"
        lines.append(f"X{v.upper()} {kit.connect(st.ports, {**ins, 'Y': f'y{v}'})} {name}")
        lines.append(f"XL{v.upper()} {kit.connect(st.ports, {'A': f'y{v}', 'B': 'hi', 'C': 'hi', 'Y': f'l{v}'})} {st.cell}")
    f = hdr.floats
    vin = f["input_threshold_pct_rise"] / 100 * st.vdd
    vout = f["output_threshold_pct_fall"] / 100 * st.vdd
    hi = f["slew_upper_threshold_pct_fall"] / 100 * st.vdd
    lo = f["slew_lower_threshold_pct_fall"] / 100 * st.vdd
    ts = hdr.time_scale()
    control, expect = [f"save all {probe(st, 'vds')} {probe(st, 'vdsat')}"], []
    for k, slew in enumerate(st.slews):
        wave = hdr.input_waveform(slew)
        pwl = " ".join(f"{t:.6e} {v * st.vdd:.6g}" for t, v in [(0.0, 0.0)] + [(T0 + t * ts, v) for t, v in wave])
        end = T0 + wave[-1][0] * ts
        control += [f"alter @vin[pwl] = [ {pwl} ]", f"tran {TMAX:.3e} {end + SETTLE:.4e} 0 {TMAX:.3e}"]
        for v in VARIANTS:
            control += [f"meas tran d_{v} trig v(in) val={vin:.6g} rise=1 targ v(y{v}) val={vout:.6g} fall=1",
                        f"meas tran t_{v} trig v(y{v}) val={hi:.6g} fall=1 targ v(y{v}) val={lo:.6g} fall=1",
                        f'echo "UR p{k}_d_{v} = $&d_{v}"', f'echo "UR p{k}_t_{v} = $&t_{v}"']
            expect += [f"p{k}_d_{v}", f"p{k}_t_{v}"]
        control += [f"wrdata {stem}.p{k}.txt v(in) " + " ".join(f"v(y{v})" for v in VARIANTS)
                    + f" {probe(st, 'vds')} {probe(st, 'vdsat')}", f'echo "UR p{k}_end = {end:.6e}"']
        expect.append(f"p{k}_end")
    text = ngspice.render("stack.sp", CELL=st.cell, CASE=CASES[st.case], NETLIST=st.netlist, CORNER=st.corner,
                          PROCESS=st.process, VDD=f"{st.vdd:g}", TEMP=f"{st.temp:g}", MODELS=st.models,
                          NETLIST_FILE=st.netlist_file, REDUCED_FILE=st.reduced_file, CELLS="\n".join(lines),
                          CONTROL="\n".join(control))
    return text, expect


def simulate(folder: Path, st: Stack, hdr: Header) -> list[dict]:
    """Per slew: each variant's fall delay and transition (s, the transition as the library
    writes it, over slew_derate_from_library), the reduced and finger-merged outputs' largest
    difference from the full one over the fall (share of VDD), t2 and the input's end."""
    stem = f"stack.{st.library}.{st.netlist}.{st.case}"
    text, expect = deck(st, hdr, stem)
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    vals = ngspice.run(path, expect)
    lo = hdr.floats["slew_lower_threshold_pct_fall"] / 100 * st.vdd
    rows = []
    for k, slew in enumerate(st.slews):
        names = ["v(in)"] + [f"v(y{v})" for v in VARIANTS] + [probe(st, "vds"), probe(st, "vdsat")]
        w = ngspice.read_wrdata(Path(folder) / f"{stem}.p{k}.txt", names)
        t = w["scale"]
        end = vals[f"p{k}_end"]
        row = {"slew": slew, "input_end_s": end - T0}
        for v in VARIANTS:
            row[f"delay_{v}_s"] = vals[f"p{k}_d_{v}"]
            row[f"transition_{v}_s"] = vals[f"p{k}_t_{v}"] / hdr.derate
        full = w["v(yfull)"]
        for v in VARIANTS[1:]:
            stop = max(last_crossing(t, full, lo), last_crossing(t, w[f"v(y{v})"], lo))
            diff, at = largest_difference(t, full, w[f"v(y{v})"], T0, stop)
            row[f"wave_{v}_pct"] = 100 * diff / st.vdd
            row[f"wave_{v}_at_s"] = at - T0
        row["t2_s"] = leaves_saturation(t, w[probe(st, "vds")], w[probe(st, "vdsat")], T0) - T0
        rows.append(row)
    return rows


def top_finger(netlist: str, red: Reduction) -> str:
    """One device of the full cell that merged into the top of the chain, its drain on the output
    where one is."""
    _, devs, _ = parse(netlist)
    top = red.chain[0]
    mine = [d for d in devs if d.nmos and d.g == top.g and {d.d, d.s} == {top.d, top.s}]
    mine.sort(key=lambda d: d.d != top.d)
    return mine[0].name


def stack_jobs(targets: list) -> tuple[list, list]:
    """One job per (library, netlist, case) whose build holds nand3_2; each target's reduced
    netlist is written beside its netlists."""
    batch, keys = [], []
    done = set()
    for t in targets:
        if KIND not in t.kinds or (t.library, t.netlist) in done:
            continue
        done.add((t.library, t.netlist))
        cell = kit.cell_name(t.library, KIND)
        text = t.netlists[cell].read_text()
        red = reduce(text, cell)
        rf = build_dir() / "stacks" / t.library / t.netlist / f"{cell}.reduced.sp"
        rf.parent.mkdir(parents=True, exist_ok=True)
        rf.write_text(f"* {cell}: NMOS fingers merged, and the chain reduced by eqn. 1, written by umber-ring "
                      f"(stacks.py) from {t.netlists[cell].name}\n" + red.text())
        grid = t.grids[cell][(OUTPUT, "A", "combinational", "cell_fall")]
        c = kit.corner(t.corner)
        for case in CASES:
            st = Stack(str(t.netlists[cell]), t.netlist, t.corner, c.process, t.hdr.vdd, c.temp, models(c.process),
                       t.library, cell, t.ports[cell], case, [float(x) for x in grid.index_1], str(rf),
                       top_finger(text, red))
            batch.append((f"{t.tag} {cell} stack {case}", simulate, (st, t.pin_header(cell, "A"))))
            keys.append((t.library, t.netlist, case, red))
    return batch, keys
