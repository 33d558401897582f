from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import UmberError
from . import kit, ngspice
from .header import Header

T_EDGE = 50e-12   # s, the input edge starts here in each run
TAIL = 2e-12      # s simulated past the window
TMAX = 0.5e-12    # s, the time step of both decks
HOLD_SHARE = 0.1  # a held output may move this share of the swing within a window


class CapError(UmberError):
    pass


@dataclass(frozen=True)
class Probe:
    """One charge measured: a driven pin with the other pins at fixed levels, and what the output
    does. kind: switching (the output switches), side (a side input holds it), clamp (an ideal
    source holds it at the level it has before each edge) or floating (a three-state output
    driven with its driver off)."""
    name: str
    pin: str
    ties: tuple[tuple[str, int], ...]
    kind: str = "switching"
    clamp: tuple[float, float] | None = None   # V, the clamp in the rising and the falling run
    start: float | None = None                  # V, the output's initial condition
    watch: float | None = None                  # V, the level a held output must stay near

    @property
    def tag(self) -> str:
        return re.sub(r"[^a-z0-9]+", "_", self.name.lower()).strip("_")


@dataclass
class CapSetup(ngspice.DeckContext):
    cell: str
    inputs: list[str]
    output: str
    ports: list[str]
    chain_pin: str
    chain_ties: dict[str, int]
    slew: float                       # library units, the rising edge's
    probes: list[Probe] = field(default_factory=list)
    slew_fall: float | None = None    # the falling edge's, where it differs

    def edge_slew(self, rising: bool) -> float:
        return self.slew if rising or self.slew_fall is None else self.slew_fall


def reference_slew(index_1) -> float:
    """The index_1 value nearest 50 ps (0.05 in ns): the reference edge until chains give the
    characteristic slew."""
    idx = np.asarray(index_1, float)
    return float(idx[np.argmin(np.abs(idx - 0.05))])


def window(hdr: Header, slew: float) -> tuple[float, float]:
    """(start, end) in s of the input's own edge in each run."""
    return T_EDGE, T_EDGE + hdr.input_waveform(slew)[-1][0] * hdr.time_scale()


def edge_pwl(hdr: Header, slew: float, rising: bool, vdd: float) -> str:
    pts = [(0.0, 0.0)] + [(T_EDGE + t * hdr.time_scale(), v) for t, v in hdr.input_waveform(slew)]
    return " ".join(f"{t:.6e} {(v if rising else 1 - v) * vdd:.6g}" for t, v in pts)


def probe_header(hdr: Header, pins: dict[str, Header] | None, pr: Probe) -> Header:
    """The header a probe's driver takes: its pin's own where it has one."""
    return (pins or {}).get(pr.pin, hdr)


def probe_lines(setup: CapSetup, hdr: Header, pr: Probe, mode: str) -> tuple[list[str], list[str], dict]:
    """The probe's copy of the cell with its driver, load and clamp; its initial conditions; and
    its alter lines in the rising and the falling run."""
    q = pr.tag
    ties = dict(pr.ties)
    copies = [f"* {pr.name}: {pr.kind}, other pins {ties or 'none'}", f"VIN_{q} drv_{q} 0 PWL(0 0 1n 0)"]
    node = f"drv_{q}"
    if mode == "integ":
        copies.append(f"VSENSE_{q} drv_{q} pin_{q} 0")
        node = f"pin_{q}"
    dut = {pr.pin: node}
    if pr.pin != setup.output:
        dut[setup.output] = f"out_{q}"
    dut.update({s: ("hi" if v else "lo") for s, v in ties.items()})
    copies.append(f"XDUT_{q} {kit.connect(setup.ports, dut)} {setup.cell}")
    if pr.pin != setup.output:
        # fan-out of one: the same cell's chain pin, its other pins at the chain's ties
        load = {setup.chain_pin: f"out_{q}", setup.output: f"nc_{q}"}
        load.update({s: ("hi" if v else "lo") for s, v in setup.chain_ties.items()})
        copies.append(f"XLOAD_{q} {kit.connect(setup.ports, load)} {setup.cell}")
    if pr.clamp is not None:
        copies.append(f"VCLAMP_{q} out_{q} 0 {pr.clamp[0]:g}")
    copies.append("")
    ics = [f".ic v(out_{q})={pr.start:g}"] if pr.start is not None else []
    runs = {}
    for rising in (True, False):
        runs[rising] = [f"alter @vin_{q}[pwl] = [ {edge_pwl(hdr, setup.edge_slew(rising), rising, setup.vdd)} ]"]
        if pr.clamp is not None:
            runs[rising].append(f"alter vclamp_{q} = {pr.clamp[0 if rising else 1]:g}")
    return copies, ics, runs


def measures(setup: CapSetup, e: str, hdr: Header, pins: dict[str, Header] | None = None) -> tuple[list[str], list[str]]:
    """The integ mode's measures of one edge run, each probe over its own input's edge, and their names."""
    lines, names = [], []
    for pr in setup.probes:
        t0, t1 = window(probe_header(hdr, pins, pr), setup.edge_slew(e == "r"))
        m = f"q_{pr.tag}_{e}"
        lines += [f"meas tran {m} integ i(vsense_{pr.tag}) from={t0:.6e} to={t1:.6e}", f'echo "UR {m} = ${"&"}{m}"']
        names.append(m)
        if pr.watch is not None:
            for f in ("max", "min"):
                m = f"v_{pr.tag}_{e}_{f}"
                lines += [f"meas tran {m} {f} v(out_{pr.tag}) from={t0:.6e} to={t1:.6e}", f'echo "UR {m} = ${"&"}{m}"']
                names.append(m)
    return lines, names


def deck(setup: CapSetup, hdr: Header, mode: str, stem: str = "cap",
         pins: dict[str, Header] | None = None) -> tuple[str, list[str]]:
    """mode 'sample' writes the driving sources' currents (and held outputs) for Python's
    integration, a file per edge; 'integ' puts a 0 V source in series with each pin and measures
    INTEG over the same window. The rising edges run from a DC start with every driven pin low,
    then the falling edges from one with every driven pin high."""
    if mode not in ("sample", "integ"):
        raise CapError(f"unknown mode {mode}")
    copies, ics, expect = [], [], []
    runs = {True: [], False: []}
    for pr in setup.probes:
        c, i, r = probe_lines(setup, probe_header(hdr, pins, pr), pr, mode)
        copies += c
        ics += i
        for rising in (True, False):
            runs[rising] += r[rising]

    after = []
    for rising in (True, False):
        e = "r" if rising else "f"
        t1 = max(window(probe_header(hdr, pins, pr), setup.edge_slew(rising))[1] for pr in setup.probes)
        after += runs[rising] + [f"tran {TMAX:.3e} {t1 + TAIL:.4e} 0 {TMAX:.3e}"]
        if mode == "sample":
            vectors = [f"i(vin_{pr.tag})" for pr in setup.probes]
            vectors += [f"v(out_{pr.tag})" for pr in setup.probes if pr.watch is not None]
            after += [f"wrdata {stem}.{e}.txt " + " ".join(vectors), f'echo "UR written_{e} = 1"']
            expect.append(f"written_{e}")
            continue
        lines, names = measures(setup, e, hdr, pins)
        after += lines
        expect += names
    # 0.5 ps: after each breakpoint of the PWL, ngspice's first step is tmax/10 and the sample at
    # the breakpoint still carries the previous segment's current, so the trapezoids (and INTEG)
    # read low by about tmax/20 over the window: 0.03% at 0.5 ps (tests/test_sim.py)
    text = ngspice.render("cap.sp", CELL=setup.cell, NETLIST=setup.netlist, CORNER=setup.corner,
                          PROCESS=setup.process, VDD=f"{setup.vdd:g}", TEMP=f"{setup.temp:g}",
                          MODELS=setup.models, NETLIST_FILE=setup.netlist_file,
                          SLEW=" and ".join(dict.fromkeys(f"{setup.edge_slew(r):.7g}" for r in (True, False))),
                          MODE=("the driving sources' currents are written for integration" if mode == "sample"
                                else "a 0 V source in series with each pin; ngspice integrates its current"),
                          COPIES="\n".join(copies), ICS="\n".join(ics) or "* (none)", AFTER="\n".join(after))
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
    try:
        out = ngspice.read_wrdata(path, names)
    except ngspice.SimError as e:
        raise CapError(str(e)) from None
    out["time"] = out.pop("scale")
    return out


def held_misses(setup: CapSetup, levels: dict[tuple[str, str], tuple[float, float]]) -> list[str]:
    """Held probes whose output left its level by more than HOLD_SHARE of the swing within a
    window. levels: {(probe, 'rise' or 'fall'): (least, greatest) V}."""
    out = []
    for pr in setup.probes:
        if pr.watch is None:
            continue
        for edge in ("rise", "fall"):
            lo, hi = levels[(pr.name, edge)]
            worst = max(abs(lo - pr.watch), abs(hi - pr.watch))
            if worst > HOLD_SHARE * setup.vdd:
                out.append(f"{setup.cell} {pr.name} {edge}: the output moved {worst:.3f} V from {pr.watch:g} V, "
                           f"past {HOLD_SHARE:.0%} of the swing, so it is not held")
    return out


def charges_from_samples(setup: CapSetup, hdr: Header, data: dict[str, dict[str, np.ndarray]],
                         source: str = "samples", pins: dict[str, Header] | None = None) -> dict[str, dict[str, float]]:
    """{probe: {'rise': C, 'fall': C}} in F: the charge the driver delivers over each edge's
    window, over the swing. data: {'rise': vectors, 'fall': vectors}. An input's switching charge
    must be positive; a held output must stay held; a floating output's is judged by the
    capacitance gate against its direct run."""
    out, levels = {}, {}
    for pr in setup.probes:
        c = {}
        for edge, sign in (("rise", -1.0), ("fall", 1.0)):
            t0, t1 = window(probe_header(hdr, pins, pr), setup.edge_slew(edge == "rise"))
            d = data[edge]
            # ngspice's source current flows into the + terminal: a driver that charges the pin reads negative
            c[edge] = sign * integrate(d["time"], d[f"i(vin_{pr.tag})"], t0, t1) / setup.vdd
            if pr.watch is not None:
                inside = (d["time"] >= t0) & (d["time"] <= t1)
                v = d[f"v(out_{pr.tag})"][inside]
                levels[(pr.name, edge)] = (float(v.min()), float(v.max()))
        out[pr.name] = c
        if pr.kind == "switching":
            for e, x in c.items():
                if not x > 0:
                    raise CapError(f"{source}: {setup.cell}/{pr.pin} {e}: switching charge {x:.3e} F is not positive")
    bad = held_misses(setup, levels)
    if bad:
        raise CapError(f"{source}: " + "; ".join(bad))
    return out


def characterise(folder: Path, setup: CapSetup, hdr: Header, name: str,
                 pins: dict[str, Header] | None = None) -> dict[str, dict[str, float]]:
    """The characteriser's run: sampled currents, integrated here. pins: inputs driven by their own
    header rather than hdr."""
    stem = f"{name}.cap"
    text, expect = deck(setup, hdr, "sample", stem, pins)
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    ngspice.run(path, expect)
    names = [f"i(vin_{pr.tag})" for pr in setup.probes] + [f"v(out_{pr.tag})" for pr in setup.probes if pr.watch is not None]
    try:
        data = {edge: read_wrdata(Path(folder) / f"{stem}.{e}.txt", names) for edge, e in (("rise", "r"), ("fall", "f"))}
    except CapError as e:
        raise CapError(f"{path}: {e}") from None
    return charges_from_samples(setup, hdr, data, str(path), pins)


def direct(folder: Path, setup: CapSetup, hdr: Header, name: str,
           pins: dict[str, Header] | None = None) -> dict[str, dict[str, float]]:
    """The direct charge run: a 0 V source in series, integrated by ngspice."""
    text, expect = deck(setup, hdr, "integ", pins=pins)
    path = Path(folder) / f"{name}.capcheck.sp"
    path.write_text(text)
    vals = ngspice.run(path, expect)
    levels = {(pr.name, edge): (vals[f"v_{pr.tag}_{e}_min"], vals[f"v_{pr.tag}_{e}_max"])
              for pr in setup.probes if pr.watch is not None for edge, e in (("rise", "r"), ("fall", "f"))}
    bad = held_misses(setup, levels)
    if bad:
        raise CapError(f"{path}: " + "; ".join(bad))
    # i(vsense) flows from the driver into the pin: positive while the pin is charged
    return {pr.name: {"rise": vals[f"q_{pr.tag}_r"] / setup.vdd, "fall": -vals[f"q_{pr.tag}_f"] / setup.vdd}
            for pr in setup.probes}
