from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import UmberError
from . import kit, ngspice
from .header import Header

CHECK_PCT = 3.0
CHECK_FF = 0.05
T_RISE = 50e-12   # s
GAP = 2e-9        # s between the rising and the falling edge
TAIL = 1e-9       # s after the falling edge
TMAX = 0.5e-12    # s, the time step of both decks (see deck())


class CapError(UmberError):
    pass


@dataclass
class CapSetup(ngspice.DeckContext):
    cell: str
    inputs: list[str]
    output: str
    ports: list[str]
    ties: dict[str, dict[str, int]]   # pin -> side inputs while it is measured
    chain_pin: str
    chain_ties: dict[str, int]
    slew: float                       # library units
    # three-state output probes, driven with the driver off: name -> every input's level
    floating: dict[str, dict[str, int]] = field(default_factory=dict)

    def probes(self) -> list[tuple[str, str, dict[str, int], str]]:
        """(name, driven pin, levels of the other pins, node tag) of every charge measured."""
        out = [(p, p, self.ties[p], p.lower()) for p in self.inputs]
        out += [(n, self.output, ties, tag(n)) for n, ties in self.floating.items()]
        return out


def tag(name: str) -> str:
    """A node-name fragment for a probe name such as Z@A=0."""
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def floating_name(output: str, state: dict[str, int]) -> str:
    return output + "@" + ",".join(f"{p}={v}" for p, v in sorted(state.items()))


def reference_slew(index_1) -> float:
    """The index_1 value nearest 50 ps (0.05 in ns): the reference edge until chains give the
    characteristic slew."""
    idx = np.asarray(index_1, float)
    return float(idx[np.argmin(np.abs(idx - 0.05))])


def windows(hdr: Header, slew: float) -> tuple[float, float, float]:
    """(rising start, falling start, edge span) in s."""
    span = hdr.input_waveform(slew)[-1][0] * hdr.time_scale()
    return T_RISE, T_RISE + span + GAP, span


def deck(setup: CapSetup, hdr: Header, mode: str, data_file: str = "cap_currents.txt") -> tuple[str, list[str]]:
    """mode 'sample': write the driving currents for Python's integration; 'integ': a 0 V source
    in series with each pin and .measure INTEG over the same windows."""
    t_r, t_f, span = windows(hdr, setup.slew)
    wave = hdr.input_waveform(setup.slew)
    ts = hdr.time_scale()
    copies, after, expect, currents = [], [], [], []
    for name, p, ties, q in setup.probes():
        pts = [(0.0, 0.0)] + [(t_r + t * ts, v * setup.vdd) for t, v in wave] \
              + [(t_f + t * ts, (1 - v) * setup.vdd) for t, v in wave]
        pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
        copies.append(f"* {name}: other pins {ties or 'none'}")
        copies.append(f"VIN_{q} drv_{q} 0 PWL({pwl})")
        node = f"drv_{q}"
        if mode == "integ":
            copies.append(f"VSENSE_{q} drv_{q} pin_{q} 0")
            node = f"pin_{q}"
        dut = {p: node}
        if p != setup.output:
            dut[setup.output] = f"out_{q}"
        dut.update({s: ("hi" if v else "lo") for s, v in ties.items()})
        copies.append(f"XDUT_{q} {kit.connect(setup.ports, dut)} {setup.cell}")
        if p != setup.output:
            # fan-out of one: the same cell's chain pin, its other pins at the chain's ties
            load = {setup.chain_pin: f"out_{q}", setup.output: f"nc_{q}"}
            load.update({s: ("hi" if v else "lo") for s, v in setup.chain_ties.items()})
            copies.append(f"XLOAD_{q} {kit.connect(setup.ports, load)} {setup.cell}")
        copies.append("")
        if mode == "integ":
            for edge, t in (("r", t_r), ("f", t_f)):
                m = f"q_{q}_{edge}"
                after.append(f"meas tran {m} integ i(vsense_{q}) from={t:.6e} to={t + span:.6e}")
                after.append(f'echo "UR {m} = ${"&"}{m}"')
                expect.append(m)
        else:
            currents.append(f"i(vin_{q})")
    if mode == "sample":
        after = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                 f"wrdata {data_file} " + " ".join(currents), 'echo "UR written = 1"']
        expect = ["written"]
    elif mode != "integ":
        raise CapError(f"unknown mode {mode}")
    # 0.5 ps: after each breakpoint of the PWL, ngspice's first step is tmax/10 and the sample at
    # the breakpoint still carries the previous segment's current, so the trapezoids (and INTEG)
    # read low by about tmax/20 over the span: 0.1% at span/50, 0.03% at 0.5 ps (tests/test_sim.py)
    tmax = TMAX
    text = ngspice.render("cap.sp", CELL=setup.cell, NETLIST=setup.netlist, CORNER=setup.corner,
                          PROCESS=setup.process, VDD=f"{setup.vdd:g}", TEMP=f"{setup.temp:g}",
                          MODELS=setup.models, NETLIST_FILE=setup.netlist_file, SLEW=f"{setup.slew:.7g}",
                          MODE=("the driving sources' currents are written for integration" if mode == "sample"
                                else "a 0 V source in series with each pin; ngspice integrates its current"),
                          COPIES="\n".join(copies), TMAX=f"{tmax:.3e}", TSTOP=f"{t_f + span + TAIL:.4e}",
                          AFTER="\n".join(after))
    return text, expect


def integrate(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoidal integral of samples i(t) over [t0, t1], the ends interpolated."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.ndim != 1 or len(t) != len(i) or len(t) < 2:
        raise CapError("current samples are empty or unequal in length")
    if t0 < t[0] or t1 > t[-1] or not t1 > t0:
        raise CapError(f"window {t0:.4e}..{t1:.4e} s lies outside the samples {t[0]:.4e}..{t[-1]:.4e} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    return float(np.sum((tt[1:] - tt[:-1]) * (ii[1:] + ii[:-1]) / 2))


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    lines = Path(path).read_text().split("\n")
    head = lines[0].split()
    if not head or head[0] != "time":
        raise CapError(f"{path}: first line is not a header of vector names")
    cols = [h.lower() for h in head]
    try:
        arr = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()])
    except ValueError as e:
        raise CapError(f"{path}: a line does not parse: {e}") from None
    if arr.ndim != 2 or arr.shape[1] != len(cols):
        raise CapError(f"{path}: rows do not have {len(cols)} columns")
    out = {"time": arr[:, 0]}
    for n in names:
        if n.lower() not in cols:
            raise CapError(f"{path}: vector {n} not written")
        out[n] = arr[:, cols.index(n.lower())]
    return out


def charges_from_samples(setup: CapSetup, hdr: Header, data: dict[str, np.ndarray]) -> dict[str, dict[str, float]]:
    """{probe: {'rise': C, 'fall': C}} in F: the charge the driver delivers over each edge's
    window, over the swing. An input's charge must be positive; a floating output's is judged by
    the capacitance gate against its direct run."""
    t_r, t_f, span = windows(hdr, setup.slew)
    out = {}
    for name, p, _, q in setup.probes():
        i = data[f"i(vin_{q})"]
        # ngspice's source current flows into the + terminal: a driver that charges the pin reads negative
        q_r = -integrate(data["time"], i, t_r, t_r + span)
        q_f = integrate(data["time"], i, t_f, t_f + span)
        out[name] = {"rise": q_r / setup.vdd, "fall": q_f / setup.vdd}
        if p == setup.output:
            continue
        for e, c in out[name].items():
            if not c > 0:
                raise CapError(f"{setup.cell}/{p} {e}: switching charge {c:.3e} F is not positive")
    return out


def characterise(folder: Path, setup: CapSetup, hdr: Header, name: str) -> dict[str, dict[str, float]]:
    """Job body: the characteriser's run (sampled currents, Python integration)."""
    data_file = f"{name}.cap.txt"
    text, expect = deck(setup, hdr, "sample", data_file)
    path = Path(folder) / f"{name}.cap.sp"
    path.write_text(text)
    ngspice.run(path, expect)
    names = [f"i(vin_{q})" for _, _, _, q in setup.probes()]
    return charges_from_samples(setup, hdr, read_wrdata(Path(folder) / data_file, names))


def direct(folder: Path, setup: CapSetup, hdr: Header, name: str) -> dict[str, dict[str, float]]:
    """Job body: the direct charge run (0 V source in series, .measure INTEG)."""
    text, expect = deck(setup, hdr, "integ")
    path = Path(folder) / f"{name}.capcheck.sp"
    path.write_text(text)
    vals = ngspice.run(path, expect)
    # i(vsense) flows from the driver into the pin: positive while the pin is charged
    return {n: {"rise": vals[f"q_{q}_r"] / setup.vdd, "fall": -vals[f"q_{q}_f"] / setup.vdd}
            for n, _, _, q in setup.probes()}


def written_floating(caps: dict[str, dict[str, float]], output: str) -> tuple[str, float] | None:
    """(probe, C) of a three-state output's written capacitance: the state whose mean of rise and
    fall is the larger. None for an output with no floating probes."""
    states = {n: (c["rise"] + c["fall"]) / 2 for n, c in caps.items() if n.startswith(output + "@")}
    if not states:
        return None
    best = max(sorted(states), key=lambda n: states[n])
    return best, states[best]


def within(written_ff: float, check_ff: float) -> bool:
    """3% of the check or 0.05 fF, the larger."""
    return abs(written_ff - check_ff) <= max(CHECK_PCT / 100 * abs(check_ff), CHECK_FF)
