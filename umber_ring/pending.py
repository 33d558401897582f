from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from . import ROOT

# checks and words that could cover an accuracy item (delay, slew, median, timed path, capacitance)
ACCURACY_CHECKS = {"arcs", "reference", "goals", "*"}
ACCURACY_WORDS = re.compile(r"delay|slew|transition|median|path|timing|capacitance|period|^caps?$", re.I)
PRESENT = re.compile(r"^(?:[A-Za-z0-9_]+/)?(?:tt|ff|ss)/present$")
# the one 'tool:' row an arcs item may have: signoff loads a three-state output with the bare index
DECK_LINE = re.compile(r"`alter cload_\S+ = [0-9.eE+-]+`")
FIGURES = re.compile(r"table -?[0-9.]+ ps, ngspice -?[0-9.]+ ps")


def configurations(root: Path = ROOT) -> set[str]:
    return {p.stem for p in (root / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml")}


def without_lib(root: Path = ROOT) -> set[str]:
    """Configurations none of whose [[corner]] entries sets a lib."""
    import tomllib
    out = set()
    for p in (root / "signoff").glob("*.toml"):
        if p.name.endswith(".limits.toml"):
            continue
        data = tomllib.loads(p.read_text())
        if not any(c.get("lib") for c in data.get("corner", [])):
            out.add(p.stem)
    return out


def three_state_cells(root: Path = ROOT) -> set[str]:
    """Full names, in both libraries, of the catalogue's cells with a three-state output."""
    from . import cells, kit
    return {kit.cell_name(l, k) for k, ck in cells.load(root / "cells.toml").items() if ck.three_state
            for l in kit.LIBRARIES}


def parse(text: str) -> list[tuple[int, str, str]]:
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        rows.append((n, parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return rows


def tool_arcs_problems(name: str, item: str | None, reason: str, configs: set[str], tristate: set[str]) -> list[str]:
    """What keeps an arcs row from being the admitted 'tool:' row: one configuration, one exact
    item of a three-state cell, the deck line quoted and signoff's figures given."""
    out = []
    if not reason.lower().startswith("tool:"):
        out.append("not a 'tool:' row")
    if name not in configs:
        out.append("not one configuration by name")
    if item is None or "*" in item or item.split("/")[0] not in tristate:
        out.append("not one item of a three-state cell")
    if not DECK_LINE.search(reason):
        out.append("no deck line quoted")
    if not FIGURES.search(reason):
        out.append("no table and ngspice figures")
    return out


def problems(text: str, configs: set[str], no_lib: set[str] = frozenset(),
             tristate: set[str] = frozenset()) -> list[str]:
    out = []
    for n, key, reason in parse(text):
        where = f"line {n}: {key}"
        if not reason:
            out.append(f"{where}: no reason")
        if reason.lower().startswith("tool:") and len(reason[5:].strip()) < 20:
            out.append(f"{where}: a 'tool:' row must say what was seen")
        parts = key.split(":")
        if len(parts) < 2 or len(parts) > 3 or not all(parts):
            out.append(f"{where}: key is not NAME:CHECK or NAME:CHECK:ITEM")
            continue
        name, check = parts[0], parts[1]
        item = parts[2] if len(parts) == 3 else None
        ours = any(re.fullmatch(name.replace("*", ".*"), c) for c in configs) or name in configs
        if item == "run" and name in no_lib and check in ("logic", "liberty", "arcs", "reference"):
            continue
        if check == "arcs" and reason.lower().startswith("tool:"):
            why = tool_arcs_problems(name, item, reason, configs, tristate)
            if why:
                out.append(f"{where}: check 'arcs' could cover an accuracy item, and the 'tool:' row is "
                           f"not of the admitted form: {'; '.join(why)}")
        elif check in ACCURACY_CHECKS:
            out.append(f"{where}: check '{check}' could cover an accuracy item")
        elif ours and check == "liberty":
            if item is None or "*" in item or not PRESENT.match(item):
                out.append(f"{where}: a liberty row may only name a cell's or corner's presence")
        elif not ours and any(ACCURACY_WORDS.search(w) for w in re.split(r"[:/_.\-]+", key)):
            out.append(f"{where}: a project row's key names an accuracy figure")
    return out


def standin_problems(text: str, standin: dict[str, dict | None]) -> list[str]:
    """Every admitted 'tool:' arcs row needs its item covered by the stand-in's last run of that
    configuration, both parts passing. standin: {configuration: results or None if not found}."""
    out = []
    for n, key, reason in parse(text):
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "arcs" or not reason.lower().startswith("tool:"):
            continue
        name, item = parts[0], parts[2]
        res = standin.get(name)
        if res is None:
            out.append(f"line {n}: {key}: no stand-in results of {name} (build/standin/{name}.json; make standin)")
            continue
        got = res.get("items", {}).get(item)
        if got is None:
            out.append(f"line {n}: {key}: the stand-in does not cover this item")
        elif not (got.get("part1", {}).get("ok") and got.get("part2") and all(p.get("ok") for p in got["part2"])):
            out.append(f"line {n}: {key}: the stand-in misses on this item")
    return out


def left_out_key(entry) -> str:
    """The row of signoff/pending that an entry of signoff/exclude.toml stands on."""
    from . import kit
    if entry.timing_type is None:
        library = entry.configuration.split("-")[0]
        return f"{entry.configuration}:liberty:{kit.cell_name(library, entry.kind)}/tt/present"
    return f"umber:left-out:{entry.configuration}.{entry.kind}.{entry.timing_type}"


def left_out_problems(text: str, entries: list) -> list[str]:
    """Every cell or timing type left out of a library stands on its row, which gives a reason."""
    rows = {key: reason for _, key, reason in parse(text)}
    return [f"{e.configuration} {e.kind} {e.timing_type or 'whole cell'}: left out (signoff/exclude.toml) "
            f"but no row {left_out_key(e)}" for e in entries if left_out_key(e) not in rows]


def read_standin(names: set[str], root: Path = ROOT) -> dict[str, dict | None]:
    out = {}
    for name in names:
        p = root / "build" / "standin" / f"{name}.json"
        try:
            out[name] = json.loads(p.read_text())
        except (OSError, ValueError):
            out[name] = None
    return out


def main(argv=None) -> int:
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        print(f"{path} not found", file=sys.stderr)
        return 1
    text = path.read_text()
    print(f"signoff/pending ({len(parse(text))} rows):")
    print(text.rstrip())
    from .target import left_out
    bad = problems(text, configurations(), without_lib(), three_state_cells())
    bad += left_out_problems(text, left_out())
    names = {key.split(":")[0] for _, key, reason in parse(text) if reason.lower().startswith("tool:")}
    bad += standin_problems(text, read_standin(names))
    from .flop_constraints import stale_problems
    bad += stale_problems({k: why for _, k, why in parse(text)})
    for b in bad:
        print(f"pending guard: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
