from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np
from liberty.parser import parse_liberty

from . import UmberError
from . import kit


class HeaderError(UmberError):
    pass


SIMPLE_STRINGS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                  "leakage_power_unit", "default_operating_conditions", "delay_model")
SIMPLE_FLOATS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
                 "default_max_transition")


@dataclass
class Header:
    library_name: str
    strings: dict[str, str]
    floats: dict[str, float]
    capacitive_load_unit: tuple[float, str]
    operating_conditions: dict[str, float | str]
    operating_conditions_name: str
    voltage_map: list[tuple[str, float]]
    driver_waveform: tuple[np.ndarray, np.ndarray, np.ndarray] | None = None  # index_1 (slew), index_2 (v), values (t)
    driver_waveform_name: str = "ramp"
    text: str = field(default="", repr=False)

    def __getitem__(self, key):
        if key in self.floats:
            return self.floats[key]
        return self.strings[key]

    @property
    def derate(self) -> float:
        return self.floats["slew_derate_from_library"]

    @property
    def vdd(self) -> float:
        return float(self.operating_conditions["voltage"])

    def time_scale(self) -> float:
        """Seconds per Liberty time unit."""
        return _unit(self.strings["time_unit"], "s")

    def cap_scale(self) -> float:
        """Farads per Liberty capacitance unit."""
        value, unit = self.capacitive_load_unit
        return value * _unit("1" + unit.lower(), "f")

    def input_waveform(self, slew: float) -> list[tuple[float, float]]:
        """(time, share of swing) of the input edge for a table slew (Liberty time unit).

        hd, or a build on the chain-shaped driver: its normalized_driver_waveform, interpolated
        linearly between index_1 rows. hdll (none): a straight ramp whose slew-threshold time is slew * slew_derate_from_library.
        """
        if self.driver_waveform is not None:
            idx, volts, times = self.driver_waveform
            if slew < idx[0] or slew > idx[-1]:
                raise HeaderError(f"slew {slew} outside normalized_driver_waveform index_1 {idx[0]}..{idx[-1]}")
            t = np.array([np.interp(slew, idx, times[:, j]) for j in range(len(volts))])
            return list(zip(t.tolist(), volts.tolist()))
        lo = self.floats["slew_lower_threshold_pct_rise"] / 100.0
        hi = self.floats["slew_upper_threshold_pct_rise"] / 100.0
        full = slew * self.derate / (hi - lo)
        return [(0.0, 0.0), (full, 1.0)]


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(r'"?\s*(\d+(?:\.\d*)?|\.\d+)\s*([fpnumk]?)' + base + r'\w*\s*"?', text.strip().lower())
    if not m:
        raise HeaderError(f"unit '{text}' not understood")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def header_slice(text: str) -> str:
    i = text.find("\n    cell (")
    if i < 0:
        i = re.search(r"\n\s*cell\s*\(", text).start() if re.search(r"\n\s*cell\s*\(", text) else -1
    if i < 0:
        raise HeaderError("no cell group found: cannot cut the header")
    return text[:i] + "\n}\n"


def _str(v) -> str:
    s = str(v)
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse_header(text: str, where: str = "Liberty") -> Header:
    try:
        lib = parse_liberty(header_slice(text))
    except HeaderError:
        raise
    except Exception as e:  # the parser's own errors carry no file name
        raise HeaderError(f"{where}: header does not parse: {e}") from e
    strings, floats = _simple_attributes(lib, where)
    load_unit = _load_unit(lib, where)
    conditions_name = strings["default_operating_conditions"]
    conditions = _operating_conditions(lib, conditions_name, where)
    voltages = _voltage_map(lib, where)
    _check_thresholds(floats, where)
    wave = _driver_waveform(lib, where)
    return Header(library_name=_str(lib.args[0]), strings=strings, floats=floats,
                  capacitive_load_unit=load_unit, operating_conditions=conditions,
                  operating_conditions_name=conditions_name, voltage_map=voltages,
                  driver_waveform=wave, text=text)


def _simple_attributes(lib, where: str) -> tuple[dict[str, str], dict[str, float]]:
    strings, floats = {}, {}
    for key in SIMPLE_STRINGS:
        v = lib.get(key)
        if v is None:
            raise HeaderError(f"{where}: attribute {key} is missing")
        strings[key] = _str(v)
    for key in SIMPLE_FLOATS:
        v = lib.get(key)
        if v is None:
            raise HeaderError(f"{where}: attribute {key} is missing")
        try:
            floats[key] = float(v)
        except (TypeError, ValueError):
            raise HeaderError(f"{where}: attribute {key} is garbled: '{v}'") from None
    for key, base in (("time_unit", "s"), ("voltage_unit", "v")):
        try:
            _unit(strings[key], base)
        except HeaderError:
            raise HeaderError(f"{where}: attribute {key} is garbled: '{strings[key]}'") from None
    return strings, floats


def _load_unit(lib, where: str) -> tuple[float, str]:
    clu = lib.get_attributes("capacitive_load_unit")
    if not clu:
        raise HeaderError(f"{where}: attribute capacitive_load_unit is missing")
    try:
        value = (float(clu[0][0]), _str(clu[0][1]))
        _unit("1" + value[1].lower(), "f")
    except Exception:
        raise HeaderError(f"{where}: attribute capacitive_load_unit is garbled: {clu[0]}") from None
    return value


def _operating_conditions(lib, name: str, where: str) -> dict[str, float | str]:
    groups = [g for g in lib.get_groups("operating_conditions") if g.args and _str(g.args[0]) == name]
    if not groups:
        raise HeaderError(f"{where}: operating_conditions ({name}) is missing")
    oc = {}
    for key in ("voltage", "process", "temperature"):
        v = groups[0].get(key)
        if v is None:
            raise HeaderError(f"{where}: operating_conditions attribute {key} is missing")
        try:
            oc[key] = float(v)
        except (TypeError, ValueError):
            raise HeaderError(f"{where}: operating_conditions attribute {key} is garbled: '{v}'") from None
    tree = groups[0].get("tree_type")
    if tree is not None:
        oc["tree_type"] = _str(tree)
    return oc


def _voltage_map(lib, where: str) -> list[tuple[str, float]]:
    try:
        voltages = [(_str(a[0]), float(a[1])) for a in lib.get_attributes("voltage_map")]
    except (IndexError, TypeError, ValueError):
        raise HeaderError(f"{where}: attribute voltage_map is garbled: {lib.get_attributes('voltage_map')}") from None
    if not voltages:
        raise HeaderError(f"{where}: attribute voltage_map is missing")
    return voltages


def _check_thresholds(floats: dict[str, float], where: str) -> None:
    for pct in ("input_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"):
        if not 0 < floats[pct] < 100:
            raise HeaderError(f"{where}: attribute {pct} is garbled: {floats[pct]}")
    if not 0 < floats["slew_derate_from_library"] <= 1:
        raise HeaderError(f"{where}: attribute slew_derate_from_library is garbled: {floats['slew_derate_from_library']}")


def _driver_waveform(lib, where: str) -> tuple[np.ndarray, np.ndarray, np.ndarray] | None:
    """The last normalized_driver_waveform group, or None where the header has none (hdll)."""
    wave = None
    for g in lib.get_groups("normalized_driver_waveform"):
        try:
            idx = np.array(g.get_array("index_1")).ravel()
            volts = np.array(g.get_array("index_2")).ravel()
            vals = np.array(g.get_array("values"))
        except Exception as e:
            raise HeaderError(f"{where}: normalized_driver_waveform is garbled: {e}") from None
        if vals.shape != (len(idx), len(volts)):
            raise HeaderError(f"{where}: normalized_driver_waveform values are {vals.shape}, not {len(idx)}x{len(volts)}")
        wave = (idx, volts, vals)
    return wave


def read_header(library: str, corner_name: str) -> Header:
    path = kit.liberty_path(library, corner_name)
    text = kit.read_text(path)
    h = parse_header(text, where=str(path))
    c = kit.corner(corner_name)
    if abs(h.vdd - c.vdd) > 1e-6 or abs(h.operating_conditions["temperature"] - c.temp) > 1e-6:
        raise HeaderError(f"{path}: operating_conditions {h.operating_conditions} do not match corner {c}")
    return h


def cell_slice(text: str, cell: str) -> str:
    """The text of one cell group (brace-matched), for liberty-parser."""
    m = re.search(r'\n(\s*)cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise HeaderError(f"cell {cell} not found in the shipped Liberty")
    depth, i = 0, m.end() - 1
    while i < len(text):
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return text[m.start() + 1:i + 1]
        i += 1
    raise HeaderError(f"cell {cell}: unbalanced braces")


def parse_cell(text: str, cell: str, where: str = "the shipped Liberty"):
    """One cell group of a Liberty text, parsed by liberty-parser."""
    try:
        lib = parse_liberty("library (x) {\n" + cell_slice(text, cell) + "\n}\n")
    except HeaderError:
        raise
    except Exception as e:
        raise HeaderError(f"{where}: cell {cell} does not parse: {e}") from e
    return lib.get_groups("cell")[0]


@dataclass
class ArcGrid:
    """index_1 (input_net_transition) and index_2 (total_output_net_capacitance) of one table."""
    index_1: np.ndarray
    index_2: np.ndarray


def cell_grids(text: str, cell: str) -> dict[tuple[str, str, str, str], ArcGrid]:
    """{(output pin, related_pin, timing_type, table name): grid} from the shipped cell's timing
    groups. hdll's three_state_enable_rise and the like count as three_state_enable. Groups that
    share a key (one per side state) must have the same grid. Scalar tables (the kit's
    three_state_disable transitions) are left out."""
    c = parse_cell(text, cell)
    out: dict[tuple[str, str, str, str], ArcGrid] = {}
    for pin in c.get_groups("pin"):
        pname = _str(pin.args[0])
        for t in pin.get_groups("timing"):
            rp = t.get("related_pin")
            if rp is None:
                raise HeaderError(f"{cell}/{pname}: a timing group has no related_pin")
            rp = _str(rp)
            ttype = re.sub(r"_(rise|fall)$", "", _str(t.get("timing_type") or "combinational"))
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for g in t.get_groups(table):
                    if g.args and _str(g.args[0]) == "scalar":
                        continue
                    try:
                        i1 = np.array(g.get_array("index_1")).ravel()
                        i2 = np.array(g.get_array("index_2")).ravel()
                    except Exception:
                        raise HeaderError(f"{cell}/{pname} related_pin {rp}: {table} has no index_1 or index_2") from None
                    key = (pname, rp, ttype, table)
                    if key in out and (not np.allclose(out[key].index_1, i1) or not np.allclose(out[key].index_2, i2)):
                        raise HeaderError(f"{cell}/{pname} related_pin {rp} {ttype}: {table} grids differ between side states")
                    out[key] = ArcGrid(i1, i2)
    if not out:
        raise HeaderError(f"cell {cell} has no timing tables in the shipped Liberty")
    return out


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
RELATED, CONSTRAINED = "related_pin_transition", "constrained_pin_transition"


@dataclass
class ConstraintTable:
    """A shipped constraint table turned to (related pin's transition, constrained pin's
    transition) whatever its template's order; a pulse width has no constrained axis."""
    related: np.ndarray
    constrained: np.ndarray | None
    values: np.ndarray                  # [related][constrained], or [related]
    template: str
    degrade_pct: float | None           # the group's violation_delay_degrade_pct


def templates(text: str, where: str = "Liberty") -> dict[str, tuple[str, ...]]:
    """{name: (variable_1, variable_2, ...)} of every lu_table_template in the header."""
    try:
        lib = parse_liberty(header_slice(text))
    except HeaderError:
        raise
    except Exception as e:
        raise HeaderError(f"{where}: header does not parse: {e}") from e
    out = {}
    for g in lib.get_groups("lu_table_template"):
        names = []
        for k in (1, 2, 3):
            v = g.get(f"variable_{k}")
            if v is not None:
                names.append(_str(v))
        out[_str(g.args[0])] = tuple(names)
    return out


def constraint_tables(text: str, cell: str, where: str = "Liberty") -> dict[tuple[str, str, str, str], ConstraintTable]:
    """{(pin, related_pin, timing_type, table): table} of a shipped cell's setup, hold, recovery,
    removal and pulse-width tables, each axis placed by its template's variables."""
    tmpl = templates(text, where)
    out = {}
    for pin in parse_cell(text, cell, where).get_groups("pin"):
        pname = _str(pin.args[0])
        for t in pin.get_groups("timing"):
            ttype = _str(t.get("timing_type") or "combinational")
            rp = t.get("related_pin")
            pct = t.get("violation_delay_degrade_pct")
            for table in CONSTRAINT_TABLES:
                for g in t.get_groups(table):
                    at = f"{where}: {cell}/{pname} {ttype} {table}"
                    if rp is None:
                        raise HeaderError(f"{at} has no related_pin")
                    name = _str(g.args[0]) if g.args else ""
                    if name not in tmpl:
                        raise HeaderError(f"{at}: template {name!r} is not in the header")
                    out[(pname, _str(rp), ttype, table)] = _oriented(g, tmpl[name], name, at,
                                                                    None if pct is None else float(_str(pct)))
    return out


def _oriented(g, variables: tuple[str, ...], name: str, at: str, pct: float | None) -> ConstraintTable:
    try:
        values = np.array(g.get_array("values"), float)
        index = [np.array(g.get_array(f"index_{k + 1}"), float).ravel() for k in range(len(variables))]
    except Exception:
        raise HeaderError(f"{at}: index or values not read") from None
    if variables == (RELATED,):
        return ConstraintTable(index[0], None, values.ravel(), name, pct)
    if sorted(variables) != sorted((RELATED, CONSTRAINED)):
        raise HeaderError(f"{at}: template {name} has variables {list(variables)}, not {RELATED} and {CONSTRAINED}")
    if values.shape != (len(index[0]), len(index[1])):
        raise HeaderError(f"{at}: values are {values.shape}, not {len(index[0])} by {len(index[1])}")
    if variables[0] == CONSTRAINED:
        return ConstraintTable(index[1], index[0], values.T, name, pct)
    return ConstraintTable(index[0], index[1], values, name, pct)


def degrade_pct(tables: dict[tuple[str, str, str, str], ConstraintTable], cell: str, required: bool = True) -> float | None:
    """The one violation_delay_degrade_pct of a cell's constraint groups. A group without it fails
    by name where the kit writes it; two values fail."""
    seen = {}
    for key, t in tables.items():
        if t.degrade_pct is None:
            if required:
                raise HeaderError(f"{cell}/{key[0]} {key[2]} {key[3]}: no violation_delay_degrade_pct")
            continue
        seen[key] = t.degrade_pct
    values = set(seen.values())
    if len(values) > 1:
        raise HeaderError(f"{cell}: violation_delay_degrade_pct differs between groups: {sorted(values)}")
    return values.pop() if values else None
