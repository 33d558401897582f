from __future__ import annotations

from . import UmberError
from . import header, kit
from .header import CONSTRAINED, RELATED, Header
from .liberty_groups import (Cell, ConstraintData, ConstraintGroup, FFGroup, InputPin, OutputPin, TableData,
                             TimingGroup)
from .target import Target

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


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


# results to cells

def flop_constraint_groups(fl: dict, hdr: Header) -> dict[str, list[ConstraintGroup]]:
    """{pin: groups}: each shipped table's own grid and template order, at each point the larger
    value of the sensitising states measured."""
    from .flop_report import written
    tmpl = header.templates(hdr.text)
    by: dict[tuple, dict] = {}
    for r in fl["constraints"]:
        by.setdefault((r["pin"], r["related_pin"], r["timing_type"]), {})[r["table"]] = r
    larger = written(fl["constraints"])
    out: dict[str, list] = {}
    ts = hdr.time_scale()
    for (pin, rp, ttype), tabs in sorted(by.items()):
        g = ConstraintGroup(rp, ttype, {})
        for name, r in sorted(tabs.items()):
            variables = tmpl.get(r["template"])
            if variables is None:
                raise UmberError(f"{fl['kind']} {pin} {ttype} {name}: template {r['template']} not in the header")
            at = larger[(r["cell"], pin, ttype, name)]
            rel = sorted({p[0] for p in at})
            if variables == (RELATED,):
                g.tables[name] = ConstraintData(variables, rel, None, [at[(x, None)][0] / ts for x in rel])
                continue
            con = sorted({p[1] for p in at})
            vals = [[at[(x, y)][0] / ts for y in con] for x in rel]
            if variables[0] == CONSTRAINED:
                g.tables[name] = ConstraintData(variables, con, rel, [list(c) for c in zip(*vals)])
            else:
                g.tables[name] = ConstraintData(variables, rel, con, vals)
        out.setdefault(pin, []).append(g)
    return out


def flop_arc_tables(arc: dict) -> dict:
    """An arc run's delay and transition tables (library units), index_1 by index_2."""
    n1, n2 = len(arc["index_1"]), len(arc["index_2"])
    pts = arc["points"]
    delay, slew = arc["tables"]
    d = [[pts[i * n2 + j]["delay"] for j in range(n2)] for i in range(n1)]
    s = [[pts[i * n2 + j]["transition"] for j in range(n2)] for i in range(n1)]
    return {delay: TableData(arc["index_1"], arc["index_2"], d), slew: TableData(arc["index_1"], arc["index_2"], s)}


def flop_clear_tables(arcs: list[dict]) -> dict:
    """The clear arc as written: at each point the larger delay and the larger transition of the
    clock's two levels."""
    from .flop_report import clear_merged
    merged, _, ref = clear_merged(arcs)
    return {n: TableData(ref["index_1"], ref["index_2"], v) for n, v in merged.items()}


def flop_senses(text: str, cell: str, output: str) -> dict[tuple[str, str], dict[str, set[str]]]:
    """{(related_pin, timing_type): {timing_sense: tables}} of the shipped cell's output."""
    out: dict = {}
    for pin in header.parse_cell(text, cell).get_groups("pin"):
        if str(pin.args[0]).strip('"') != output:
            continue
        for t in pin.get_groups("timing"):
            rp, tt, sense = (str(t.get(k)).strip('"') for k in ("related_pin", "timing_type", "timing_sense"))
            names = {g.group_name for g in t.groups} & {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
            out.setdefault((rp, tt), {}).setdefault(sense, set()).update(names)
    return out


def flop_cells(t: Target, data: dict) -> list[Cell]:
    """The flops' Liberty cells from a results file's flops."""
    from . import flop
    out = []
    cap_unit = t.hdr.cap_scale()
    for cell, fl in sorted(data.get("flops", {}).items()):
        fk = flop.load_flops()[fl["kind"]]
        groups = flop_constraint_groups(fl, t.hdr)
        arcs = fl["arcs"]
        i1 = max(a["index_1"][-1] for a in arcs)
        inputs = []
        for p in fk.inputs:
            c = fl["charges"].get(p)
            if c is None:
                raise UmberError(f"{t.tag} {cell}/{p}: no charge run in the results")
            own = t.pin_headers(cell).get(p)
            inputs.append(InputPin(p, c["rise"] / cap_unit, c["fall"] / cap_unit, i1,
                                   own.driver_waveform_name if own is not None else None,
                                   clock=p == fk.clock, nextstate_type=fk.nextstate_type.get(p),
                                   constraints=groups.get(p, [])))
        outputs = []
        for o, state in fk.outputs.items():
            kit_senses = flop_senses(t.hdr.text, cell, o)
            timing = []
            edge = {a["tables"][0]: a for a in arcs if a["timing_type"] == "rising_edge"}
            tabs = {}
            for a in edge.values():
                tabs |= flop_arc_tables(a)
            for sense, names in sorted(kit_senses.get((fk.clock, "rising_edge"), {"non_unate": set(tabs)}).items()):
                mine = {n: tabs[n] for n in sorted(names) if n in tabs}
                if mine:
                    timing.append(TimingGroup(fk.clock, sense, None, None, mine, "rising_edge"))
            if fk.clear_pin:
                if not any(a["timing_type"] == "clear" for a in arcs):
                    raise UmberError(f"{t.tag} {cell}: no clear arc in the results")
                tabs = flop_clear_tables(arcs)
                kit_clear = sorted(kit_senses.get((fk.clear_pin[0], "clear"), {}))
                if len(kit_clear) != 1:
                    raise UmberError(f"{t.tag} {cell}: the shipped clear arcs have senses {kit_clear}, not one")
                timing.append(TimingGroup(fk.clear_pin[0], kit_clear[0], None, None, tabs, "clear"))
            c_max = min(a["index_2"][-1] for a in arcs)
            outputs.append(OutputPin(o, state, c_max, i1, timing))
        ff = FFGroup(fk.state, fk.clock if fk.clock_edge == "rising" else f"!{fk.clock}",
                     fk.next_state.text, fk.clear.text if fk.clear else None)
        out.append(Cell(cell, kit.lef_area(t.library, cell), inputs, outputs, ff=ff))
    return out


def flop_comment(t: Target, data: dict) -> str:
    if not data.get("flops"):
        return ""
    names = ", ".join(sorted(data["flops"]))
    from .constraint import DEGRADE
    return (f" {names}: setup and recovery are the least separation, input threshold to input threshold, at which Q "
            f"still takes the new value with its clock-to-Q at most {DEGRADE:.0%} longer than at a "
            "reference separation (both full ramps plus twice the slowest shipped clock-to-Q, doubled until the "
            "clock-to-Q moves by less than 0.1%); hold and removal the least separation after the clock at which Q "
            "keeps its value within the same bound with no excursion past 10% of the swing; a pulse width the "
            "narrowest pulse after which Q still takes or reaches its value within the bound, or the narrowest "
            "whose edges meet where that passes. At each point the larger of the sensitising states measured is "
            "written; the clear arc holds at each point the larger delay and the larger transition of the clock low and high, each at the data "
            "state that was slowest at one point (the middle slew, the largest load). The delay arcs are refined as "
            "the other cells' tables, and hold the timed path's operating points (the inv_8 chain's slews, inv_8's "
            "capacitance on Q). The flop's inputs "
            "were driven by the kit's straight ramp. The kit's test_cell group is not written." + refined_comment(data))


def refined_comment(data: dict) -> str:
    """The points each constraint table adds to the shipped grid."""
    parts = []
    for cell, f in sorted(data["flops"].items()):
        for t in f.get("constraint_tables", []):
            added = [f"{axis} {', '.join(f'{x:g}' for x in t[f'added_{k}'])}"
                     for k, axis in ((1, "related"), (2, "constrained")) if t[f"added_{k}"]]
            if added:
                parts.append(f"{t['pin']} {t['timing_type']} {t['table']}: {'; '.join(added)}")
    src = [f["constraints_from"] for f in data["flops"].values() if f.get("constraints_from")]
    made = "".join(f" The constraint tables are read from {c['path']}, made by {c['run']} (its sources' digest "
                   f"{c['digest']})." for c in src)
    if not parts:
        return made + " Every constraint table is on the shipped grid."
    return (" Constraint tables refined as the delay tables are, the transitions (ns) added to the shipped grid "
            "(related: the clock's or the pulse's own pin's; constrained: the data or clear pin's): "
            + "; ".join(parts) + "." + made)
