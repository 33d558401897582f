from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class TableData:
    index_1: list[float]          # input_net_transition, library time units; empty for a scalar
    index_2: list[float]          # total_output_net_capacitance, library capacitance units
    values: list[list[float]]     # library time units


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str
    when: str | None
    sdf_cond: str | None
    tables: dict[str, TableData]  # cell_rise, rise_transition, cell_fall, fall_transition
    timing_type: str = "combinational"


@dataclass
class FFGroup:
    state: tuple[str, str]        # IQ, IQ_N
    clocked_on: str
    next_state: str
    clear: str | None = None


@dataclass
class ConstraintData:
    """A constraint table in the order of its variables (the kit's template order): index_1
    follows variables[0]; a pulse width has one variable and no index_2."""
    variables: tuple[str, ...]
    index_1: list[float]
    index_2: list[float] | None
    values: list                  # [index_1][index_2], or [index_1]


@dataclass
class ConstraintGroup:
    related_pin: str
    timing_type: str
    tables: dict[str, ConstraintData]   # rise_constraint, fall_constraint


@dataclass
class InputPin:
    name: str
    rise_capacitance: float       # library capacitance units
    fall_capacitance: float
    max_transition: float
    driver: str | None = None     # driver_waveform_name where not the library's own
    clock: bool = False
    nextstate_type: str | None = None
    constraints: list[ConstraintGroup] = field(default_factory=list)

    @property
    def capacitance(self) -> float:
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    max_transition: float
    timing: list[TimingGroup] = field(default_factory=list)
    three_state: str | None = None
    capacitance: float | None = None  # library units; a three-state output's own, driver off


@dataclass
class Cell:
    name: str
    area: float
    inputs: list[InputPin]
    outputs: list[OutputPin]
    ff: FFGroup | None = None
