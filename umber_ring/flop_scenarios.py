from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import UmberError
from .flop import FlopKind


class FlopDeckError(UmberError):
    pass


@dataclass(frozen=True)
class Scenario:
    """One constraint of a flop at one sensitising state: the constrained pin's edge placed sep
    from the clock's edge (input threshold to input threshold; larger sep is easier), the other
    pins at their levels, and Q from q_from to q_to where the cell passes (equal for removal, where
    Q must keep its level)."""
    kind: str
    pin: str
    rising: bool
    clock: str
    levels: tuple[tuple[str, int], ...]    # every input but the clock and pin, through the run
    first: tuple[tuple[str, int], ...]     # levels while the set-up clock pulse stores q_from
    q_from: int
    q_to: int
    init_clock: bool = True
    clock_high: bool = False     # a clear pulse with the clock high

    @property
    def secant(self) -> bool:
        """Q moves, so its clock-to-Q is continuous in the separation between two captures."""
        return self.kind in ("setup", "recovery") or (self.kind == "pulse" and self.pin == self.clock)

    @property
    def table(self) -> str:
        return "rise_constraint" if self.rising else "fall_constraint"

    @property
    def timing_type(self) -> str:
        return "min_pulse_width" if self.kind == "pulse" else f"{self.kind}_rising"

    @property
    def related(self) -> str:
        """The constraint's related_pin: a pulse's own pin, else the clock."""
        return self.pin if self.kind == "pulse" else self.clock

    def label(self) -> str:
        side = "_".join([f"{self.clock}-1"] * self.clock_high + [f"{p}-{v}" for p, v in self.levels if p != self.clock])
        return f"{self.kind}.{self.pin}.{'rise' if self.rising else 'fall'}.{side}"


def pulses(fk: FlopKind) -> list[Scenario]:
    """min_pulse_width of the clock, high (rise_constraint) and low (fall_constraint), capturing a
    1 through the first data pin with the others at 0, and of the clear pin at its active level,
    clearing a stored 1 (a high pulse: rising; a low one: falling)."""
    d = fk.data[0]
    side = {p: 0 for p in fk.data if p != d}
    if fk.next_state(**side, **{d: 1}) != 1:
        raise FlopDeckError(f"{fk.kind}: {d} does not pass to the state with {side}")
    cp = fk.clear_pin
    off = {cp[0]: 1 - cp[1]} if cp else {}
    levels = tuple(sorted((side | off).items()))
    out = [Scenario("pulse", fk.clock, high, fk.clock, levels, ((d, 0),), 0, 1) for high in (True, False)]
    if cp:
        out.append(Scenario("pulse", cp[0], cp[1] == 1, fk.clock, tuple(sorted((side | {d: 1}).items())),
                            ((d, 1),), 1, 0))
        # with the clock high, through the scan input at 1 (where the clear pulse takes longest in
        # sky130's sdfrtp_1), D at either level
        scan = [p for p, kind in fk.nextstate_type.items() if kind == "scan_in"]
        enable = [p for p, kind in fk.nextstate_type.items() if kind == "scan_enable"]
        if scan and enable:
            for v in (0, 1):
                lv = {p: 0 for p in fk.data} | {d: v, scan[0]: 1, enable[0]: 1}
                if fk.next_state(**lv) != 1:
                    raise FlopDeckError(f"{fk.kind}: the scan input does not pass with {lv}")
                out.append(Scenario("pulse", cp[0], cp[1] == 1, fk.clock, tuple(sorted(lv.items())),
                                    ((scan[0], 1),), 1, 0, clock_high=True))
    return out


def scenarios(fk: FlopKind) -> list[Scenario]:
    """Setup and hold of every next_state input, each edge, at one sensitising state for each way
    Q can go (the first in binary count); recovery and removal of the clear pin with a 1 to
    capture."""
    cp = fk.clear_pin
    off = {cp[0]: 1 - cp[1]} if cp else {}
    out = []
    for p in fk.data:
        rest = [q for q in fk.data if q != p]
        for rising in (True, False):
            new, old = int(rising), int(not rising)
            seen = set()
            for bits in itertools.product((0, 1), repeat=len(rest)):
                side = dict(zip(rest, bits))
                q_old, q_new = (fk.next_state(**side, **{p: v}) for v in (old, new))
                if q_old == q_new or q_new in seen:
                    continue
                seen.add(q_new)
                levels = tuple(sorted((side | off).items()))
                # setup: the old level is stored first, the new one must be captured
                out.append(Scenario("setup", p, rising, fk.clock, levels, ((p, old),), q_old, q_new))
                # hold: the new level is stored first, the old one captured, then taken away
                out.append(Scenario("hold", p, rising, fk.clock, levels, ((p, new),), q_new, q_old))
    if cp:
        ones = next((dict(zip(fk.data, b)) for b in itertools.product((0, 1), repeat=len(fk.data))
                     if fk.next_state(**dict(zip(fk.data, b))) == 1), None)
        if ones is None:
            raise FlopDeckError(f"{fk.kind}: next_state is never 1, so recovery has nothing to capture")
        rising = cp[1] == 0
        levels = tuple(sorted(ones.items()))
        first = ((cp[0], cp[1]),)
        out.append(Scenario("recovery", cp[0], rising, fk.clock, levels, first, 0, 1, init_clock=False))
        out.append(Scenario("removal", cp[0], rising, fk.clock, levels, first, 0, 0, init_clock=False))
    return out


def all_scenarios(fk: FlopKind) -> list[Scenario]:
    return scenarios(fk) + pulses(fk)
