"""The guard on signoff/pending, the one list of unmet figures.

A row is `KEY  reason`. KEY is NAME:CHECK or NAME:CHECK:ITEM (signoff's form). No accuracy item
may stand on the list (a delay, slew, median, timed path or capacitance bound): such a miss fails
CI instead. The guard rejects every key that could cover one:
- a key with no CHECK, or CHECK '*';
- signoff's accuracy checks: arcs (delays, slews, capacitance), reference (kit medians), goals;
- a liberty key whose item has a wildcard, or is anything but a cell's or corner's presence
  (CELL/CORNER/present, CORNER/present);
- a project row (NAME not a signoff configuration) whose key names delay, slew, transition,
  median, path, timing, capacitance, period, or has a word cap or caps.
The one exception is the item `run` (no wildcard) of a configuration that gives no corner a lib:
signoff can then judge nothing, and the row stands for the whole netlist variant not built yet.
Every row needs a reason; a 'tool:' reason must say what was seen (more than the prefix).
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

from . import ROOT

ACCURACY_CHECKS = {"arcs", "reference", "goals", "*"}
ACCURACY_WORDS = re.compile(r"delay|slew|transition|median|path|timing|capacitance|period|^caps?$", re.I)
PRESENT = re.compile(r"^(?:[A-Za-z0-9_]+/)?(?:tt|ff|ss)/present$")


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


def parse(text: str) -> list[tuple[int, str, str]]:
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        rows.append((n, parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return rows


def problems(text: str, configs: set[str], no_lib: set[str] = frozenset()) -> list[str]:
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
        if check in ACCURACY_CHECKS:
            out.append(f"{where}: check '{check}' could cover an accuracy item")
        elif ours and check == "liberty":
            if item is None or "*" in item or not PRESENT.match(item):
                out.append(f"{where}: a liberty row may only name a cell's or corner's presence")
        elif not ours and any(ACCURACY_WORDS.search(w) for w in re.split(r"[:/_.\-]+", key)):
            out.append(f"{where}: a project row's key names an accuracy figure")
    return out


def main(argv=None) -> int:
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        print(f"{path} not found", file=sys.stderr)
        return 1
    text = path.read_text()
    print(f"signoff/pending ({len(parse(text))} rows):")
    print(text.rstrip())
    bad = problems(text, configurations(), without_lib())
    for b in bad:
        print(f"pending guard: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
