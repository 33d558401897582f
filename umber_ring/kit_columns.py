from __future__ import annotations

import argparse
import re
import sys

import numpy as np
from liberty.parser import parse_liberty

from . import ROOT, UmberError
from . import header, kit, nldm

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
OFFSET_PF = 0.0005    # the kit's own first index_2 above a three-state output's capacitance


def cell_tables(text: str, cell: str, where: str) -> tuple[dict[tuple, tuple], dict[str, float]]:
    """({(pin, related_pin, timing_type, table): (index_1, index_2, values)}, {three-state pin:
    capacitance}) of a cell in a Liberty text. hdll's three_state_enable_rise and the like count
    as three_state_enable; scalar tables are left out; a key met twice fails."""
    try:
        lib = parse_liberty("library (x) {\n" + header.cell_slice(text, cell) + "\n}\n")
    except Exception as e:
        raise UmberError(f"{where}: {cell} does not parse: {e}") from None
    out, caps = {}, {}
    for pin in lib.get_groups("cell")[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if pin.get("three_state") is not None:
            if pin.get("capacitance") is None:
                raise UmberError(f"{where}: {cell}/{name} is three-state and lacks capacitance")
            caps[name] = float(pin.get("capacitance"))
        for t in pin.get_groups("timing"):
            related = str(t.get("related_pin")).strip('"')
            ttype = re.sub(r"_(rise|fall)$", "", str(t.get("timing_type") or "combinational").strip('"'))
            for table in TABLES:
                for g in t.get_groups(table):
                    if g.args and str(g.args[0]).strip('"') == "scalar":
                        continue
                    key = (name, related, ttype, table)
                    if key in out:
                        raise UmberError(f"{where}: {cell} has {key} twice")
                    try:
                        out[key] = (np.asarray(g.get_array("index_1"), float).ravel(),
                                    np.asarray(g.get_array("index_2"), float).ravel(),
                                    np.asarray(g.get_array("values"), float))
                    except Exception:
                        raise UmberError(f"{where}: {cell} {key} lacks index_1, index_2 or values") from None
    if not out:
        raise UmberError(f"{where}: {cell} has no timing tables")
    return out, caps


def split_errors(own: dict, kit_tables: dict, limit: float) -> dict[tuple[str, str, str], list[float]]:
    """{(timing_type, table, 'below' or 'rest'): errors %}: each table of own at every grid point
    of the kit's table of the same key (bilinear, extrapolated past own's grid as OpenSTA does),
    against the kit's value; 'below' holds the kit's columns below limit (library units)."""
    out: dict[tuple[str, str, str], list[float]] = {}
    for key, (i1, i2, values) in sorted(own.items()):
        if key not in kit_tables:
            raise UmberError(f"the kit has no table {key}")
        k1, k2, kv = kit_tables[key]
        for a, s in enumerate(k1):
            for b, c in enumerate(k2):
                mine = nldm.bilinear(i1, i2, values, s, c)
                part = "below" if c < limit else "rest"
                out.setdefault((key[2], key[3], part), []).append(100.0 * (mine - kv[a, b]) / abs(kv[a, b]))
    return out


def rows(library: str, lib: str, kind: str) -> list[str]:
    cell = kit.cell_name(library, kind)
    try:
        text = (ROOT / lib).read_text()
    except OSError as e:
        raise UmberError(f"{lib}: {e}") from None
    own, caps = cell_tables(text, cell, lib)
    shipped, _ = cell_tables(kit.read_text(kit.liberty_path(library, "tt")), cell, "the kit's Liberty")
    if len(caps) != 1:
        raise UmberError(f"{lib}: {cell} has {len(caps)} three-state outputs, not one")
    c_z = next(iter(caps.values()))
    out = []
    for (ttype, table, part), e in sorted(split_errors(own, shipped, c_z + OFFSET_PF).items()):
        out.append(f"| {lib} | {ttype} | {table} | {part} | {len(e)} | {np.median(e):+.2f} | {np.median(np.abs(e)):.2f} |")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="umber_ring.kit_columns")
    ap.add_argument("--cell", default="einvp_2")
    ap.add_argument("libs", nargs="+", help="LIBRARY=FILE, a written or side-run Liberty each")
    a = ap.parse_args(argv)
    lines = ["| Liberty | timing_type | table | kit columns | entries | median signed % | median absolute % |",
             "|---|---|---|---|---|---|---|"]
    try:
        for item in a.libs:
            library, _, path = item.partition("=")
            if not path:
                raise UmberError(f"'{item}' is not LIBRARY=FILE")
            lines += rows(library, path, a.cell)
    except UmberError as e:
        print(f"kit_columns: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
