"""The cell catalogue (cells.toml): pins, functions, chain ties."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, UmberError
from .logic import Function, SideState


class CatalogueError(UmberError):
    pass


@dataclass
class CellKind:
    kind: str
    inputs: list[str]
    outputs: dict[str, Function]
    chain_pin: str
    chain_ties: dict[str, int]

    def arcs(self) -> list[tuple[str, str, SideState]]:
        """(output, related_pin, side state) of every sensitising state, in a fixed order."""
        out = []
        for o, f in self.outputs.items():
            for p in self.inputs:
                for s in f.side_states(p, self.inputs):
                    out.append((o, p, s))
        return out

    def pin_ties(self, pin: str) -> dict[str, int]:
        """Side inputs for measuring pin's capacitance: the chain's ties for the chain pin; for
        another pin, the first sensitising state of that pin (the output switches)."""
        if pin == self.chain_pin:
            return dict(self.chain_ties)
        f = next(iter(self.outputs.values()))
        states = f.side_states(pin, self.inputs)
        return dict(states[0].values)


def load(path: Path | None = None) -> dict[str, CellKind]:
    path = path or ROOT / "cells.toml"
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CatalogueError(f"{path}: {e}") from e
    cells = {}
    for kind, c in data.get("cell", {}).items():
        try:
            inputs = list(c["inputs"])
            outputs = {o: Function(f) for o, f in c["outputs"].items()}
            chain = c["chain"]
            ck = CellKind(kind, inputs, outputs, chain["pin"], dict(chain["ties"]))
        except KeyError as e:
            raise CatalogueError(f"{path}: cell {kind} lacks {e}") from None
        for o, f in outputs.items():
            extra = set(f.inputs) - set(inputs)
            if extra:
                raise CatalogueError(f"{path}: {kind}/{o} function uses {sorted(extra)}, not inputs")
        if ck.chain_pin not in inputs or set(ck.chain_ties) != set(inputs) - {ck.chain_pin}:
            raise CatalogueError(f"{path}: {kind} chain must name one input and tie all the others")
        cells[kind] = ck
    if not cells:
        raise CatalogueError(f"{path}: no [cell.*] entries")
    return cells


def tie_inverts(ck: CellKind) -> bool:
    """The chain stage inverts: with the ties, output = !pin (review R4)."""
    f = next(iter(ck.outputs.values()))
    return all(f(**ck.chain_ties, **{ck.chain_pin: v}) == 1 - v for v in (0, 1))
