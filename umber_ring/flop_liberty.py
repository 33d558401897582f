from __future__ import annotations

from dataclasses import dataclass

from . import UmberError
from .header import CONSTRAINED, RELATED

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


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


def _f(x: float) -> str:
    return f"{x:.7g}" if x != 0 else "0"


def _list(xs) -> str:
    return '"' + ", ".join(_f(x) for x in xs) + '"'


def template_name(t: ConstraintData) -> str:
    if t.variables == (RELATED,):
        return f"constraint_{len(t.index_1)}"
    if t.variables == (RELATED, CONSTRAINED):
        return f"vio_{len(t.index_1)}_{len(t.index_2)}"
    if t.variables == (CONSTRAINED, RELATED):
        return f"vio_constrained_first_{len(t.index_1)}_{len(t.index_2)}"
    raise UmberError(f"constraint variables {list(t.variables)} are not built")


def check(g: ConstraintGroup, where: str) -> None:
    if g.timing_type not in CONSTRAINT_TYPES:
        raise UmberError(f"{where}: timing_type {g.timing_type} is not a constraint")
    for name, t in g.tables.items():
        if name not in ("rise_constraint", "fall_constraint"):
            raise UmberError(f"{where}: {name} is not a constraint table")
        two = t.index_2 is not None
        if two != (len(t.variables) == 2):
            raise UmberError(f"{where} {name}: {len(t.variables)} variables with {'two' if two else 'one'} indices")
        rows = len(t.values) == len(t.index_1) and (not two or all(len(r) == len(t.index_2) for r in t.values))
        if not rows:
            raise UmberError(f"{where} {name}: values do not fill index_1{' by index_2' if two else ''}")


def template_lines(groups: list[ConstraintGroup]) -> list[str]:
    out, seen = [], set()
    for g in groups:
        for t in g.tables.values():
            name = template_name(t)
            if name in seen:
                continue
            seen.add(name)
            out += [f'  lu_table_template ("{name}") {{']
            out += [f"    variable_{k + 1} : {v};" for k, v in enumerate(t.variables)]
            out += [f"    index_1 ({_list(range(1, len(t.index_1) + 1))});"]
            if t.index_2 is not None:
                out += [f"    index_2 ({_list(range(1, len(t.index_2) + 1))});"]
            out.append("  }")
    return out


def ff_lines(ff: FFGroup) -> list[str]:
    out = [f'    ff ("{ff.state[0]}", "{ff.state[1]}") {{']
    if ff.clear:
        out.append(f'      clear : "{ff.clear}";')
    out += [f'      clocked_on : "{ff.clocked_on}";', f'      next_state : "{ff.next_state}";', "    }"]
    return out


def pin_lines(clock: bool, nextstate_type: str | None, groups: list[ConstraintGroup], where: str) -> list[str]:
    """An input's clock and nextstate_type attributes and its constraint groups."""
    out = ["      clock : true;"] if clock else []
    if nextstate_type:
        out.append(f"      nextstate_type : {nextstate_type};")
    for g in groups:
        check(g, where)
        out += ["      timing () {", f'        related_pin : "{g.related_pin}";', f"        timing_type : {g.timing_type};"]
        for name in ("rise_constraint", "fall_constraint"):
            t = g.tables.get(name)
            if t is None:
                continue
            out += [f'        {name} ("{template_name(t)}") {{', f"          index_1 ({_list(t.index_1)});"]
            if t.index_2 is None:
                out.append(f"          values ({_list(t.values)});")
            else:
                out += [f"          index_2 ({_list(t.index_2)});",
                        "          values (" + ", \\\n            ".join(_list(r) for r in t.values) + ");"]
            out.append("        }")
        out.append("      }")
    return out


def lookup(t: ConstraintData, related: float, constrained: float | None = None) -> float:
    """The table at a related and a constrained transition as OpenSTA takes it: bilinear inside
    the grid, linear from the end interval outside it, each axis by its variable."""
    from .nldm import bilinear
    if t.index_2 is None:
        return bilinear(t.index_1, [0.0, 1.0], [[v, v] for v in t.values], related, 0.0)
    if constrained is None:
        raise UmberError(f"a {template_name(t)} table needs the constrained pin's transition too")
    x1, x2 = (related, constrained) if t.variables[0] == RELATED else (constrained, related)
    return bilinear(t.index_1, t.index_2, t.values, x1, x2)
