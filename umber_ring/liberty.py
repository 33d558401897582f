from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from .header import Header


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
class InputPin:
    name: str
    rise_capacitance: float       # library capacitance units
    fall_capacitance: float
    max_transition: float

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


def _f(x: float) -> str:
    return f"{x:.7g}" if x != 0 else "0"


def _list(xs) -> str:
    return '"' + ", ".join(_f(x) for x in xs) + '"'


def template_name(t: TableData) -> str:
    return f"del_1_{len(t.index_1)}_{len(t.index_2)}" if t.index_1 else "scalar"


def _header_lines(h: Header, name: str, comment: str) -> list[str]:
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
    if h.driver_waveform is not None:
        idx, volts, vals = h.driver_waveform
        out += ['  lu_table_template ("driver_waveform_template") {',
                '    variable_1 : input_net_transition;', '    variable_2 : normalized_voltage;',
                f"    index_1 ({_list(range(1, len(idx) + 1))});", f"    index_2 ({_list(range(1, len(volts) + 1))});", "  }",
                '  normalized_driver_waveform ("driver_waveform_template") {',
                '    driver_waveform_name : "ramp";',
                f"    index_1 ({_list(idx)});", f"    index_2 ({_list(volts)});",
                "    values (" + ", \\\n      ".join(_list(r) for r in vals) + ");", "  }"]
    return out


def render(h: Header, name: str, comment: str, cells: list[Cell]) -> str:
    lines = _header_lines(h, name, comment)
    shapes = sorted({(len(t.index_1), len(t.index_2)) for c in cells for o in c.outputs
                     for g in o.timing for t in g.tables.values() if t.index_1})
    for n, m in shapes:
        lines += [f'  lu_table_template ("del_1_{n}_{m}") {{',
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_list(range(1, n + 1))});", f"    index_2 ({_list(range(1, m + 1))});", "  }"]
    supplies = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
    vnames = {n for n, _ in h.voltage_map}
    for c in cells:
        lines += [f'  cell ("{c.name}") {{', f"    area : {_f(c.area)};"]
        if h.driver_waveform is not None:
            lines += ['    driver_waveform_rise : "ramp";', '    driver_waveform_fall : "ramp";']
        for pg, kind in supplies:
            if pg not in vnames:
                raise ValueError(f"voltage_map has no {pg}")
            lines += [f'    pg_pin ("{pg}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pg}";', "    }"]
        for p in c.inputs:
            lines += [f'    pin ("{p.name}") {{', '      direction : "input";',
                      f"      capacitance : {_f(p.capacitance)};",
                      f"      rise_capacitance : {_f(p.rise_capacitance)};",
                      f"      fall_capacitance : {_f(p.fall_capacitance)};",
                      f"      max_transition : {_f(p.max_transition)};",
                      '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]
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
                    t = g.tables[tname]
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
