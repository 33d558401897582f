from __future__ import annotations

import json
import os
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import flop_liberty, kit, tristate
from .capacitance import written_floating
from .driver import RAMP_NAME
from .header import Header
from .liberty_groups import Cell, InputPin, OutputPin, TableData, TimingGroup
from .logic import SideState
from .nldm import TABLES
from .target import Target, lib_path, results_path


def _f(x: float) -> str:
    return f"{x:.7g}" if x != 0 else "0"


def _list(xs) -> str:
    return '"' + ", ".join(_f(x) for x in xs) + '"'


def template_name(t: TableData) -> str:
    return f"del_1_{len(t.index_1)}_{len(t.index_2)}" if t.index_1 else "scalar"


def _header_lines(h: Header, name: str, comment: str, extra: dict | None = None) -> list[str]:
    s, f = h.strings, h.floats
    out = [f'library ("{name}") {{',
           f'  comment : "{comment}";',
           '  technology ("cmos");',
           f'  delay_model : "{s["delay_model"]}";',
           f'  time_unit : "{s["time_unit"]}";',
           f'  voltage_unit : "{s["voltage_unit"]}";',
           f'  current_unit : "{s["current_unit"]}";',
           f'  pulling_resistance_unit : "{s["pulling_resistance_unit"]}";',
           f'  leakage_power_unit : "{s["leakage_power_unit"]}";',
           f'  capacitive_load_unit ({_f(h.capacitive_load_unit[0])}, "{h.capacitive_load_unit[1]}");']
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                "nom_process", "nom_voltage", "nom_temperature", "default_max_transition"):
        out.append(f"  {key} : {_f(f[key])};")
    oc = h.operating_conditions
    out.append(f'  operating_conditions ("{h.operating_conditions_name}") {{')
    out += [f"    voltage : {_f(oc['voltage'])};", f"    process : {_f(oc['process'])};",
            f"    temperature : {_f(oc['temperature'])};"]
    if "tree_type" in oc:
        out.append(f'    tree_type : "{oc["tree_type"]}";')
    out.append("  }")
    out.append(f'  default_operating_conditions : "{h.operating_conditions_name}";')
    for n, v in h.voltage_map:
        out.append(f'  voltage_map ("{n}", {_f(v)});')
    templates: dict[tuple[int, int], str] = {}
    for wname, (idx, volts, vals) in waveforms(h, extra).items():
        shape = (len(idx), len(volts))
        if shape not in templates:
            templates[shape] = "driver_waveform_template" + (f"_{shape[0]}_{shape[1]}" if templates else "")
            out += [f'  lu_table_template ("{templates[shape]}") {{',
                    '    variable_1 : input_net_transition;', '    variable_2 : normalized_voltage;',
                    f"    index_1 ({_list(range(1, len(idx) + 1))});", f"    index_2 ({_list(range(1, len(volts) + 1))});", "  }"]
        out += [f'  normalized_driver_waveform ("{templates[shape]}") {{',
                f'    driver_waveform_name : "{wname}";',
                f"    index_1 ({_list(idx)});", f"    index_2 ({_list(volts)});",
                "    values (" + ", \\\n      ".join(_list(r) for r in vals) + ");", "  }"]
    return out


def waveforms(h: Header, extra: dict | None = None) -> dict:
    """{driver_waveform_name: (index_1, index_2, values)}: the header's own first, then extra."""
    out = {h.driver_waveform_name: h.driver_waveform} if h.driver_waveform is not None else {}
    for wname, w in (extra or {}).items():
        if wname in out and not all(np.array_equal(a, b) for a, b in zip(out[wname], w)):
            raise UmberError(f"two driver waveforms named {wname} differ")
        out[wname] = w
    return out


def render(h: Header, name: str, comment: str, cells: list[Cell], extra: dict | None = None) -> str:
    """The library text. extra: driver waveforms beside the header's own, {name: table}, which an
    input's driver may name; a pin that names one the library lacks fails."""
    lines = _header_lines(h, name, comment, extra)
    known = waveforms(h, extra)
    for c in cells:
        for p in c.inputs:
            if p.driver is not None and p.driver not in known:
                raise UmberError(f"{c.name}/{p.name}: names driver waveform {p.driver}, which the library lacks "
                                 f"(it has {', '.join(known) or 'none'})")
    shapes = sorted({(len(t.index_1), len(t.index_2)) for c in cells for o in c.outputs
                     for g in o.timing for t in g.tables.values() if t.index_1})
    for n, m in shapes:
        lines += [f'  lu_table_template ("del_1_{n}_{m}") {{',
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_list(range(1, n + 1))});", f"    index_2 ({_list(range(1, m + 1))});", "  }"]
    lines += flop_liberty.template_lines([g for c in cells for p in c.inputs for g in p.constraints])
    supplies = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
    vnames = {n for n, _ in h.voltage_map}
    for c in cells:
        lines += [f'  cell ("{c.name}") {{', f"    area : {_f(c.area)};"]
        for pg, kind in supplies:
            if pg not in vnames:
                raise ValueError(f"voltage_map has no {pg}")
            lines += [f'    pg_pin ("{pg}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pg}";', "    }"]
        if c.ff is not None:
            lines += flop_liberty.ff_lines(c.ff)
        for p in c.inputs:
            lines += [f'    pin ("{p.name}") {{', '      direction : "input";',
                      f"      capacitance : {_f(p.capacitance)};",
                      f"      rise_capacitance : {_f(p.rise_capacitance)};",
                      f"      fall_capacitance : {_f(p.fall_capacitance)};",
                      f"      max_transition : {_f(p.max_transition)};",
                      '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
            wname = p.driver or (h.driver_waveform_name if h.driver_waveform is not None else None)
            if wname is not None:
                lines += [f'      driver_waveform_rise : "{wname}";',
                          f'      driver_waveform_fall : "{wname}";']
            lines += flop_liberty.pin_lines(p.clock, p.nextstate_type, p.constraints, f"{c.name}/{p.name}")
            lines.append("    }")
        for o in c.outputs:
            lines += [f'    pin ("{o.name}") {{', '      direction : "output";', f'      function : "{o.function}";']
            if o.three_state:
                lines += [f'      three_state : "{o.three_state}";', f"      capacitance : {_f(o.capacitance)};"]
            lines += [f"      max_capacitance : {_f(o.max_capacitance)};",
                      f"      max_transition : {_f(o.max_transition)};",
                      '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
            for g in o.timing:
                lines += ["      timing () {", f'        related_pin : "{g.related_pin}";',
                          f"        timing_sense : {g.timing_sense};", f"        timing_type : {g.timing_type};"]
                if g.when:
                    lines += [f'        when : "{g.when}";', f'        sdf_cond : "{g.sdf_cond}";']
                for tname in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    t = g.tables.get(tname)
                    if t is None and g.timing_type == "clear" and "rise" in tname:
                        # a clear arc has its falling tables alone
                        continue
                    if t is None and g.timing_type == "rising_edge" and g.timing_sense != "non_unate":
                        # a unate clock arc has the tables of its one edge
                        continue
                    if t is None:
                        raise UmberError(f"{c.name}/{o.name} {g.timing_type} from {g.related_pin} lacks {tname}")
                    if not t.index_1:
                        lines += [f'        {tname} ("scalar") {{', f"          values ({_list(t.values[0])});", "        }"]
                        continue
                    lines += [f'        {tname} ("{template_name(t)}") {{',
                              f"          index_1 ({_list(t.index_1)});", f"          index_2 ({_list(t.index_2)});",
                              "          values (" + ", \\\n            ".join(_list(r) for r in t.values) + ");",
                              "        }"]
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path: Path, text: str) -> None:
    """Write to a temporary file beside path and rename it into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()


# results to cells

def save_results(t: Target, sweeps: list, caps: dict, direct: dict, extra: dict | None = None) -> Path:
    p = results_path(t)
    p.parent.mkdir(parents=True, exist_ok=True)
    data = {"library": t.library, "netlist": t.netlist, "corner": t.corner,
            "sweeps": [{"cell": s.sweep.cell, "output": s.sweep.output, "related_pin": s.sweep.related,
                        "sense": s.sweep.sense, "side": dict(s.sweep.sides), "rounds": s.rounds,
                        "timing_type": s.sweep.timing_type, "c_pin_f": s.sweep.c_pin,
                        "tables": {n: {"index_1": tb.index_1, "index_2": tb.index_2,
                                       "insertions": tb.insertions,
                                       "values": tb.values(s.column(n)).tolist()}
                                   for n, tb in s.tables.items()}} for s in sweeps],
            "capacitance_f": caps, "capacitance_direct_f": direct,
            "missed": {s.sweep.name: s.missed for s in sweeps if s.missed}, **(extra or {})}
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(p)
    return p


SCALAR_ZERO = TableData([], [], [[0.0]])


def timing_groups(t: Target, cell: str, output: str, sweeps: list[dict]) -> list[TimingGroup]:
    """A group per combinational side state; one enable and one disable group, each table from
    the data state that sets its edge."""
    groups = []
    merged: dict[str, TimingGroup] = {}
    for s in sweeps:
        if s["output"] != output:
            continue
        tabs = {n: TableData(d["index_1"], d["index_2"], d["values"]) for n, d in s["tables"].items()}
        ttype = s.get("timing_type", "combinational")
        if ttype == "combinational":
            st = SideState(s["related_pin"], tuple(sorted((k, int(v)) for k, v in s["side"].items())), s["sense"])
            groups.append(TimingGroup(s["related_pin"], s["sense"], st.when(), st.sdf_cond(), tabs))
            continue
        g = merged.get(ttype)
        if g is None:
            g = merged[ttype] = TimingGroup(s["related_pin"], s["sense"], None, None, {}, ttype)
            groups.append(g)
        clash = set(g.tables) & set(tabs)
        if clash:
            raise UmberError(f"{results_path(t)}: {cell}/{output} {ttype} has {sorted(clash)} twice")
        g.tables.update(tabs)
    for g in groups:
        if g.timing_type == "three_state_disable":
            g.tables.setdefault("rise_transition", SCALAR_ZERO)
            g.tables.setdefault("fall_transition", SCALAR_ZERO)
        missing = set(TABLES) - set(g.tables)
        if missing:
            raise UmberError(f"{results_path(t)}: {cell}/{output} {g.timing_type} lacks {sorted(missing)}")
    return groups


def cells_from_results(t: Target, data: dict) -> list[Cell]:
    """The writer's input from a results file. max_transition is the greatest last index_1 and
    max_capacitance the least last index_2 of the cell's tables, less a three-state output's own
    capacitance."""
    cap_unit = t.hdr.cap_scale()
    out = []
    for _, cell, ck in t.each_cell():
        mine = [s for s in data["sweeps"] if s["cell"] == cell]
        if not mine:
            raise UmberError(f"{results_path(t)}: no sweeps of {cell}")
        i1 = max(d["index_1"][-1] for s in mine for d in s["tables"].values())
        caps = data["capacitance_f"][cell]
        own = t.pin_headers(cell)
        if set(own) - set(ck.inputs):
            raise UmberError(f"{results_path(t)}: {cell} has no input {sorted(set(own) - set(ck.inputs))} for its own driver")
        inputs = [InputPin(p, caps[p]["rise"] / cap_unit, caps[p]["fall"] / cap_unit, i1,
                           own[p].driver_waveform_name if p in own else None) for p in ck.inputs]
        outputs = []
        for o, f in ck.outputs.items():
            groups = timing_groups(t, cell, o, mine)
            own = written_floating(caps, o)[1] / cap_unit if o in ck.three_state else None
            c_max = min(g.tables[n].index_2[-1] for g in groups for n in TABLES if g.tables[n].index_2)
            outputs.append(OutputPin(o, f.text, c_max - (own or 0.0), i1, groups,
                                     three_state=ck.three_state[o].text if o in ck.three_state else None,
                                     capacitance=own))
        out.append(Cell(cell, kit.lef_area(t.library, cell), inputs, outputs))
    return out + flop_liberty.flop_cells(t, data)


def comment(t: Target, data: dict) -> str:
    rc = sorted(kit.cell_name(t.library, k) for k, ck in t.kinds.items() if ck.extraction == "rc")
    source = ("the kit's own netlists" if t.netlist == "plain" else "netlists re-extracted from the kit's GDS by "
              "Magic with capacitance only" + (f" ({', '.join(rc)} with resistance too)" if rc else "")
              + ", each matched to the kit's netlist by netgen")
    text = (f"Generated by umber-ring (python -m umber_ring characterise, make lib): {t.library} cells, "
            f"{source}, corner {t.hdr.operating_conditions_name}. "
            "Tables and capacitances from the project's own ngspice runs; header values and starting index "
            "grids read from the kit's shipped Liberty of the same library and corner.")
    d = data.get("driver", {})
    ramped = sorted({f"{c}/{p}" for x in [t] + ([t.written] if t.excluded else []) for c, p in x.pin_hdr})
    if d.get("driver") == "chain":
        text += (f" Every {'other ' if ramped else ''}input was driven by {d['name']}, the "
                 "normalized_driver_waveform below: the median, level "
                 f"by level, of the rising edges and the mirrored falling edges of stages 5 and 6 of the fan-out-of-one "
                 f"chains of {', '.join(d['cells'])}, each normalised to its own slew thresholds; its slew "
                 "thresholds are index_1 times slew_derate_from_library apart, and a falling input is its mirror.")
        if ramped:
            text += (f" {', '.join(ramped)} {'was' if len(ramped) == 1 else 'were'} driven by {RAMP_NAME}, the kit's "
                     "straight ramp written out, its slew thresholds also index_1 times slew_derate_from_library "
                     "apart, as the catalogue's kit_driver gives it in this configuration.")
    else:
        text += f" Every input was driven by the kit's own driver ({d.get('name', 'ramp')})."
    if any(k.three_state for k in t.kinds.values()):
        text += (" A three-state output's capacitance is its charge over the swing with the driver off, the "
                 "larger of its data states; each table's load is index_2 less that capacitance. "
                 f"three_state_disable: the output is held by an ideal source {tristate.HOLD_SHARE:.0%} of the "
                 f"swing off its driven rail, and the delay runs from the enable pin's input threshold until "
                 f"the current in that source crosses {tristate.CURRENT_SHARE:.0%} of its value before the edge "
                 "for the last time, so every column of a row is equal.")
    for cell, moves in sorted(data.get("moved_loads", {}).items()):
        text += f" {cell}: index_2 {tristate.load_moves(moves, data.get('dropped_loads', {}).get(cell, []))} (not above the output's own capacitance)."
    for kind, types in sorted(t.skip.items()):
        text += f" {kit.cell_name(t.library, kind)}: {', '.join(sorted(types))} left out (signoff/exclude.toml)."
    text += flop_liberty.flop_comment(t, data)
    if t.excluded:
        text += (" Not a written library: the cells that signoff/exclude.toml leaves out, built whole for their "
                 "measured error beside the written cells, and never copied to libs/.")
        for name, tables in sorted(data.get("missed", {}).items()):
            text += f" {name}: " + "; ".join(f"{n} did not refine ({why})" for n, why in sorted(tables.items())) + "."
    return text


def library_cells(t: Target, data: dict) -> list[Cell]:
    """The cells of a target's Liberty: its own, and for an excluded build the written build's
    other cells too, so that it is judged as a whole library."""
    cells = cells_from_results(t, data)
    if not t.excluded:
        return cells
    written = json.loads(results_path(t.written).read_text())
    mine = {c.name for c in cells}
    return [c for c in cells_from_results(t.written, written) if c.name not in mine] + cells


def write_liberty(t: Target, cells: list[Cell], data: dict) -> Path:
    p = lib_path(t.library, t.netlist, t.corner, t.excluded)
    owners = [t] + ([t.written] if t.excluded else [])
    extra = {h.driver_waveform_name: h.driver_waveform for x in owners for h in x.pin_hdr.values()}
    write(p, render(t.hdr, f"umber_{t.library}_{t.netlist}_{t.corner}", comment(t, data), cells, extra))
    return p


def write_target(t: Target, sweeps: list, caps: dict, direct: dict, extra: dict) -> tuple[dict, Path]:
    """The results file, then the Liberty from it, as `liberty` rewrites it without simulating. An
    excluded build's Liberty holds its own cells whole and the written build's other cells, so
    that it is judged as a whole library."""
    data = json.loads(save_results(t, sweeps, caps, direct, extra).read_text())
    lib = write_liberty(t, library_cells(t, data), data)
    print(f"wrote {lib.relative_to(ROOT)}")
    return data, lib
