from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, UmberError
from .logic import Function, SideState


class CatalogueError(UmberError):
    pass


@dataclass(frozen=True)
class TristateArc:
    """TE to Z of a three-state output: timing_type three_state_enable or three_state_disable, with
    the data inputs at one state. `out_high` is the level Z is driven to (enable) or leaves
    (disable)."""
    output: str
    pin: str
    timing_type: str
    state: tuple[tuple[str, int], ...]
    out_high: bool
    pin_rising: bool

    def label(self) -> str:
        side = "_".join(f"{n}-{v}" for n, v in self.state) or "none"
        return f"{self.timing_type.removeprefix('three_state_')}_{side}"

    def tables(self) -> tuple[str, ...]:
        # Liberty names a disable table by the level Z leaves: cell_rise is 0 to Z, cell_fall 1 to Z
        if self.timing_type == "three_state_disable":
            return ("cell_fall",) if self.out_high else ("cell_rise",)
        edge = "rise" if self.out_high else "fall"
        return (f"cell_{edge}", f"{edge}_transition")


@dataclass
class CellKind:
    kind: str
    inputs: list[str]
    outputs: dict[str, Function]
    chain_pin: str
    chain_ties: dict[str, int]
    three_state: dict[str, Function] = field(default_factory=dict)
    held: dict[str, dict[str, int]] = field(default_factory=dict)   # pin -> side inputs that hold the output
    extraction: str = "c"      # Magic's extraction of the layout: c (capacitance only) or rc
    kit_driver: dict[str, tuple[str, ...]] = field(default_factory=dict)   # configuration -> pins on the kit's ramp

    def enabled(self, output: str, env: dict[str, int]) -> bool:
        ts = self.three_state.get(output)
        return ts is None or ts(**{p: env[p] for p in ts.inputs}) == 0

    def level(self, output: str, env: dict[str, int]) -> int | None:
        """The output's value, None where a three-state output is disabled."""
        return self.outputs[output](**env) if self.enabled(output, env) else None

    def held_state(self, pin: str) -> dict[str, int]:
        """The side inputs while pin's held charge is measured: its switching ties with the
        catalogue's held inputs at their controlling values."""
        return self.pin_ties(pin) | self.held[pin]

    def held_levels(self, pin: str) -> tuple[int | None, int | None]:
        o = next(iter(self.outputs))
        st = self.held_state(pin)
        return self.level(o, st | {pin: 0}), self.level(o, st | {pin: 1})

    def arcs(self) -> list[tuple[str, str, SideState]]:
        """(output, related_pin, side state) of every sensitising state, in a fixed order. A
        three-state output's states are those that enable it."""
        out = []
        for o, f in self.outputs.items():
            for p in self.inputs:
                for s in f.side_states(p, self.inputs):
                    if self.enabled(o, dict(s.values)):
                        out.append((o, p, s))
        return out

    def tristate_arcs(self) -> list[TristateArc]:
        """Enable and disable arcs of every three-state output: for each pin of its three_state
        function and each state of the data inputs that gives Z a level."""
        out = []
        for o, ts in self.three_state.items():
            f = self.outputs[o]
            data = sorted(f.inputs)
            for p in ts.inputs:
                rest = [q for q in ts.inputs if q != p]
                if rest:
                    raise CatalogueError(f"{self.kind}/{o}: three_state with more than one pin is not built")
                rising_enables = ts(**{p: 1}) == 0
                for bits in _count(len(data)):
                    state = tuple(zip(data, bits))
                    high = f(**dict(state)) == 1
                    out.append(TristateArc(o, p, "three_state_enable", state, high, rising_enables))
                    out.append(TristateArc(o, p, "three_state_disable", state, high, not rising_enables))
        out.sort(key=lambda a: (a.output, a.pin, a.timing_type != "three_state_enable", a.state))
        return out

    def pin_ties(self, pin: str) -> dict[str, int]:
        """Side inputs for measuring pin's capacitance: the chain's ties for the chain pin; for
        another pin, the first sensitising state of that pin (the output switches). An enable pin
        switches the output between its floating and driven states with the data inputs at 0."""
        if pin == self.chain_pin:
            return dict(self.chain_ties)
        o, f = next(iter(self.outputs.items()))
        states = [s for s in f.side_states(pin, self.inputs) if self.enabled(o, dict(s.values))]
        if states:
            return dict(states[0].values)
        if pin in self.three_state.get(o, Function("0")).inputs:
            return {q: 0 for q in self.inputs if q != pin}
        raise CatalogueError(f"{self.kind}/{pin} never changes an output")


def _count(n: int):
    for k in range(2 ** n):
        yield tuple((k >> (n - 1 - i)) & 1 for i in range(n))


def read_catalogue(path: Path | None = None) -> tuple[Path, dict]:
    """cells.toml (or path) as TOML; a missing or garbled file fails by name."""
    path = Path(path or ROOT / "cells.toml")
    try:
        return path, tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CatalogueError(f"{path}: {e}") from e


def load(path: Path | None = None) -> dict[str, CellKind]:
    path, data = read_catalogue(path)
    cells = {}
    for kind, c in data.get("cell", {}).items():
        try:
            inputs = list(c["inputs"])
            outputs = {o: Function(f) for o, f in c["outputs"].items()}
            three_state = {o: Function(f) for o, f in c.get("three_state", {}).items()}
            held = {p: dict(v) for p, v in c.get("held", {}).items()}
            chain = c["chain"]
            ck = CellKind(kind, inputs, outputs, chain["pin"], dict(chain["ties"]), three_state, held,
                          c.get("extraction", "c"), _kit_driver(c.get("kit_driver", {}), inputs, f"{path}: {kind}"))
        except KeyError as e:
            raise CatalogueError(f"{path}: cell {kind} lacks {e}") from None
        for o, f in list(outputs.items()) + list(three_state.items()):
            extra = set(f.inputs) - set(inputs)
            if extra:
                raise CatalogueError(f"{path}: {kind}/{o} function uses {sorted(extra)}, not inputs")
        if set(three_state) - set(outputs):
            raise CatalogueError(f"{path}: {kind} three_state names {sorted(set(three_state) - set(outputs))}, not outputs")
        if ck.chain_pin not in inputs or set(ck.chain_ties) != set(inputs) - {ck.chain_pin}:
            raise CatalogueError(f"{path}: {kind} chain must name one input and tie all the others")
        if ck.extraction not in ("c", "rc"):
            raise CatalogueError(f"{path}: {kind} extraction must be c or rc, not {ck.extraction!r}")
        for o in three_state:
            if not ck.enabled(o, ck.chain_ties | {ck.chain_pin: 0}):
                raise CatalogueError(f"{path}: {kind} chain ties leave {o} disabled")
        for p, sides in held.items():
            if p not in inputs or not set(sides) <= set(inputs) - {p} or not sides:
                raise CatalogueError(f"{path}: {kind} held state of {p} must name other inputs")
            levels = [v for v in ck.held_levels(p) if v is not None]
            if not levels or len(set(levels)) != 1:
                raise CatalogueError(f"{path}: {kind} held state {sides} of {p} does not hold the output static")
        cells[kind] = ck
    if not cells:
        raise CatalogueError(f"{path}: no [cell.*] entries")
    return cells


def _kit_driver(given, inputs: list[str], where: str) -> dict[str, tuple[str, ...]]:
    """{configuration: pins} of a catalogue entry's kit_driver, each configuration LIBRARY-NETLIST
    and each pin one of its inputs."""
    if not isinstance(given, dict):
        raise CatalogueError(f"{where} kit_driver must map configurations to pins, not {given!r}")
    out = {}
    for config, pins in given.items():
        library, _, netlist = config.partition("-")
        if library not in ("hd", "hdll") or netlist not in ("plain", "extracted"):
            raise CatalogueError(f"{where} kit_driver names {config!r}, not a configuration (hd or hdll, plain or extracted)")
        if not isinstance(pins, list) or not pins or not set(pins) <= set(inputs):
            raise CatalogueError(f"{where} kit_driver of {config} must list inputs of the cell, not {pins!r}")
        out[config] = tuple(pins)
    return out


def tie_inverts(ck: CellKind) -> bool:
    """The chain stage inverts: with the ties, output = !pin."""
    o, f = next(iter(ck.outputs.items()))
    return all(f(**{q: v for q, v in (ck.chain_ties | {ck.chain_pin: v}).items() if q in f.inputs}) == 1 - v
               and ck.enabled(o, ck.chain_ties | {ck.chain_pin: v}) for v in (0, 1))
