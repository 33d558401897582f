from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from . import UmberError
from . import kit, ngspice
from .header import Header
from .logic import Function, LogicError

PHASE_NS = 4.0           # one step of the function sequence: inputs, then the clock edge a quarter in
EDGE_NS = 0.1            # 0 to 100% of every input edge in that sequence
SAMPLE_SHARE = 0.98      # Q is read this far into a step, before the next step's first edge
STEP_PS = 5.0            # the sequence's transient step
MARGIN = 0.2e-9          # s between the set-up events of a constraint or arc run
INIT_SLEW = 0.01         # library time units, the edges of those runs' set-up clock pulse


class FlopError(UmberError):
    pass


@dataclass(frozen=True)
class FlopKind:
    kind: str
    inputs: list[str]
    clock: str
    clock_edge: str                      # rising or falling
    state: tuple[str, str]               # the ff group's names, IQ and IQ_N
    next_state: Function
    clear: Function | None
    outputs: dict[str, str]              # pin -> IQ or IQ_N
    nextstate_type: dict[str, str] = field(default_factory=dict)

    @property
    def data(self) -> list[str]:
        """next_state's inputs in catalogue order."""
        return [p for p in self.inputs if p in self.next_state.inputs]

    @property
    def clear_pin(self) -> tuple[str, int] | None:
        """(pin, level) at which clear holds the state at 0."""
        if self.clear is None:
            return None
        (pin,) = self.clear.inputs
        return pin, next(v for v in (0, 1) if self.clear(**{pin: v}) == 1)


def load_flops(path: Path | None = None) -> dict[str, FlopKind]:
    """The [flop.*] entries of the catalogue."""
    from .cells import read_catalogue
    path, data = read_catalogue(path)
    out = {}
    for kind, c in data.get("flop", {}).items():
        where = f"{path}: flop {kind}"
        try:
            inputs = list(c["inputs"])
            clock = c["clock"]
            state = tuple(c["state"])
            fk = FlopKind(kind, inputs, clock["pin"], clock.get("edge", "rising"), state,
                          Function(c["next_state"]), Function(c["clear"]) if "clear" in c else None,
                          dict(c["outputs"]), dict(c.get("nextstate_type", {})))
        except KeyError as e:
            raise FlopError(f"{where} lacks {e}") from None
        except (LogicError, TypeError, ValueError) as e:
            raise FlopError(f"{where}: {e}") from None
        _check(fk, where)
        out[kind] = fk
    return out


def of_target(t) -> dict[str, FlopKind]:
    """The catalogue's flops a target builds: those make_targets gave it, or without them every
    flop of a written target and none of an excluded build."""
    every = load_flops()
    chosen = getattr(t, "flops", None)
    if chosen is None:
        return {} if t.excluded else every
    return {k: fk for k, fk in every.items() if k in chosen}


def _check(fk: FlopKind, where: str) -> None:
    if len(fk.state) != 2:
        raise FlopError(f"{where}: state must name the stored node and its complement, not {list(fk.state)}")
    if fk.clock not in fk.inputs:
        raise FlopError(f"{where}: clock {fk.clock} is not an input")
    if fk.clock_edge != "rising":
        raise FlopError(f"{where}: clock edge {fk.clock_edge!r}: only rising is built")
    extra = set(fk.next_state.inputs) - set(fk.inputs)
    if extra or fk.clock in fk.next_state.inputs:
        raise FlopError(f"{where}: next_state uses {sorted(extra or {fk.clock})}, not data inputs")
    if fk.clear is not None:
        if len(fk.clear.inputs) != 1 or fk.clear.inputs[0] not in fk.inputs or fk.clear.inputs[0] in fk.data:
            raise FlopError(f"{where}: clear must be one input outside next_state, not '{fk.clear.text}'")
    for o, s in fk.outputs.items():
        if s not in fk.state:
            raise FlopError(f"{where}: output {o} = {s}, not one of {list(fk.state)}")
    if set(fk.nextstate_type) - set(fk.data):
        raise FlopError(f"{where}: nextstate_type names {sorted(set(fk.nextstate_type) - set(fk.data))}, not data inputs")


# the function sequence

@dataclass(frozen=True)
class Step:
    label: str
    levels: dict[str, int]     # every input but the clock, for the whole step
    clocked: bool              # a clock edge a quarter into the step
    state: int                 # IQ at the step's end


def sequence(fk: FlopKind) -> list[Step]:
    """Clear, every combination of next_state's inputs clocked in, then a clock edge while clear
    holds. IQ of each step follows from the catalogue: clear wins, else a clocked step takes
    next_state, else the state holds."""
    steps = []
    cp = fk.clear_pin
    off = {cp[0]: 1 - cp[1]} if cp else {}
    zero = {p: 0 for p in fk.data}
    state = None

    def add(label, levels, clocked):
        nonlocal state
        if cp and levels[cp[0]] == cp[1]:
            state = 0
        elif clocked:
            state = fk.next_state(**{p: levels[p] for p in fk.next_state.inputs})
        if state is None:
            raise FlopError(f"{fk.kind}: step {label} leaves the state unknown")
        steps.append(Step(label, dict(levels), clocked, state))

    if cp:
        add("clear", zero | {cp[0]: cp[1]}, False)
        add("clear released", zero | off, False)
    for bits in itertools.product((0, 1), repeat=len(fk.data)):
        env = dict(zip(fk.data, bits))
        add("clock " + " ".join(f"{p}={v}" for p, v in env.items()), env | off, True)
    if cp:
        ones = next((dict(zip(fk.data, b)) for b in itertools.product((0, 1), repeat=len(fk.data))
                     if fk.next_state(**dict(zip(fk.data, b))) == 1), None)
        if ones is None:
            raise FlopError(f"{fk.kind}: next_state '{fk.next_state.text}' is never 1")
        add("set to 1", ones | off, True)
        add("clear from 1", ones | {cp[0]: cp[1]}, False)
        add("clock while clear", ones | {cp[0]: cp[1]}, True)
        add("clear released again", ones | off, False)
    return steps


def pwl(values: list[int], vdd: float, clocked: list[bool] | None = None) -> str:
    """The PWL of one input over the steps: each level change at a step's start, or, with
    clocked, a pulse from a quarter to three quarters into each clocked step."""
    points = [(0.0, (0 if clocked else values[0]) * vdd)]
    for k in range(len(values)):
        t0 = k * PHASE_NS
        if clocked is not None:
            if clocked[k]:
                for start, v in ((t0 + PHASE_NS / 4, 1), (t0 + 3 * PHASE_NS / 4, 0)):
                    points += [(start, (1 - v) * vdd), (start + EDGE_NS, v * vdd)]
        elif k and values[k] != values[k - 1]:
            points += [(t0, values[k - 1] * vdd), (t0 + EDGE_NS, values[k] * vdd)]
    return " ".join(f"{a:.4g}n {b:.4g}" for a, b in points)


def sample_times(steps: list[Step]) -> list[float]:
    return [(k + SAMPLE_SHARE) * PHASE_NS for k in range(len(steps))]


def deck(fk: FlopKind, cell: str, netlist_file: str, ports: list[str], corner: str, models: str,
         steps: list[Step], label: str) -> str:
    c = kit.corner(corner)
    nodes = {p: f"n_{p.lower()}" for p in fk.inputs} | {o: f"out_{o.lower()}" for o in fk.outputs}
    lines = [f"* {cell} function sequence, {label}, corner {corner} ({c.process}, {c.vdd:g} V, {c.temp:g} C)",
             f'.lib "{models}" {c.process}', f'.include "{netlist_file}"', f".temp {c.temp:g}", ".option seed=1", "",
             f"VPWR vpwr 0 {c.vdd:g}", "VGND vgnd 0 0"]
    for p in fk.inputs:
        if p == fk.clock:
            w = pwl([0] * len(steps), c.vdd, [s.clocked for s in steps])
        else:
            w = pwl([s.levels[p] for s in steps], c.vdd)
        lines.append(f"V{p} {nodes[p]} 0 pwl({w})")
    lines.append(f"XDUT {kit.connect(ports, nodes)} {cell}")
    stop = len(steps) * PHASE_NS
    lines += ["", ".control", "set num_threads=1", f"tran {STEP_PS:g}p {stop:g}n 0 {STEP_PS:g}p"]
    for o in fk.outputs:
        for k, t in enumerate(sample_times(steps)):
            name = f"{o.lower()}_{k}"
            lines += [f"meas tran {name} find v({nodes[o]}) at={t:.4g}n", f'echo "UR {name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def misses(fk: FlopKind, steps: list[Step], volts: dict[str, list[float]], vdd: float) -> list[str]:
    """Each step at whose end an output lies more than 10% of the rail from its level."""
    bad = []
    for o, s in fk.outputs.items():
        got = volts.get(o)
        if got is None or len(got) != len(steps):
            raise FlopError(f"{fk.kind}: {o} read at {0 if got is None else len(got)} steps, not {len(steps)}")
        for k, (st, v) in enumerate(zip(steps, got)):
            want = st.state if s == fk.state[0] else 1 - st.state
            if abs(v - want * vdd) > 0.1 * vdd:
                bad.append(f"step {k} ({st.label}): {o} = {v:.3f} V, {want} expected")
    return bad


def function_job(folder: Path, fk: FlopKind, cell: str, netlist_file: str, ports: list[str], corner: str,
                 models: str, label: str) -> dict:
    steps = sequence(fk)
    path = Path(folder) / f"{label}.{cell}.sequence.sp"
    path.write_text(deck(fk, cell, netlist_file, ports, corner, models, steps, label))
    names = [f"{o.lower()}_{k}" for o in fk.outputs for k in range(len(steps))]
    vals = ngspice.run(path, names)
    volts = {o: [vals[f"{o.lower()}_{k}"] for k in range(len(steps))] for o in fk.outputs}
    bad = misses(fk, steps, volts, kit.corner(corner).vdd)
    if bad:
        raise FlopError(f"{path}: {cell} does not follow next_state '{fk.next_state.text}'"
                        + (f", clear '{fk.clear.text}'" if fk.clear else "") + ": " + "; ".join(bad))
    return {"steps": len(steps)}


def slower(states: dict[str, dict[str, list]]) -> tuple[dict[str, list], list[list[str]]]:
    """The clear arc to write from its runs with the clock at each level ({state: {cell_fall,
    fall_transition}}): at each point the larger delay and the larger transition, each the slower
    of its table (the two may come from different levels; taking the transition of the slower
    delay would jump where the slower level changes, which no refinement smooths), and which level
    gave the delay."""
    names = sorted(states)
    if len(names) < 2:
        raise FlopError(f"the clear arc needs the clock low and high, not {names}")
    import numpy as np
    delay = np.array([states[n]["cell_fall"] for n in names], float)
    slew = np.array([states[n]["fall_transition"] for n in names], float)
    if delay.shape != slew.shape:
        raise FlopError("cell_fall and fall_transition of the clear runs differ in shape")
    pick = np.argmax(delay, axis=0)
    return ({"cell_fall": delay.max(axis=0).tolist(), "fall_transition": slew.max(axis=0).tolist()},
            [[names[k] for k in row] for row in pick.tolist()])


# the edges of the constraint and arc decks

def edge_points(hdr: Header, slew: float) -> list[tuple[float, float]]:
    """(s from the edge's start, share of swing) of the input edge at a table slew."""
    ts = hdr.time_scale()
    return [(t * ts, v) for t, v in hdr.input_waveform(slew)]


def pwl_lines(pin: str, start_level: int, edges: list[tuple[str, bool, float]], hdr: Header, vdd: float,
              tag: str) -> list[str]:
    """Control lines that alter pin's PWL source: edges are (vector holding the edge's start in
    s, rising, slew), each to start after the previous one ends."""
    lines, points, level = [], [("0", f"{start_level * vdd:g}")], start_level
    for k, (at, rising, slew) in enumerate(edges):
        if rising == bool(level):
            raise FlopError(f"{tag}: {pin} edge {k} {'rises' if rising else 'falls'} from that level already")
        for j, (t, v) in enumerate(edge_points(hdr, slew)):
            name = f"{pin.lower()}_{k}_{j}"
            lines.append(f"let {name} = {at} + {t:.6e}")
            points.append((name, f"{(v if rising else 1 - v) * vdd:g}"))
        level = 1 - level
    # the times go in as a vector: $&name in an alter's list is six significant digits (10 fs at
    # 5 ns, 0.1 ps past 10 ns), which moved every edge of the decks up to a283717
    vec = f"pwl_{pin.lower()}"
    lines.append(f"let {vec} = vector({2 * len(points)})")
    for i, (t, v) in enumerate(points):
        lines += [f"let {vec}[{2 * i}] = {t}", f"let {vec}[{2 * i + 1}] = {v}"]
    lines.append(f"alter @v{pin.lower()}[pwl] = {vec}")
    return lines
