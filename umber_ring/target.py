from __future__ import annotations

import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, UmberError
from . import cells, header, kit

NETLISTS = ("plain", "extracted")


@dataclass
class Target:
    library: str
    netlist: str
    corner: str
    hdr: header.Header
    kinds: dict[str, cells.CellKind]
    netlists: dict[str, Path] = field(default_factory=dict)      # cell -> file
    ports: dict[str, list[str]] = field(default_factory=dict)
    grids: dict[str, dict] = field(default_factory=dict)

    @property
    def tag(self) -> str:
        return f"{self.library}-{self.netlist}-{self.corner}"

    def each_cell(self) -> list[tuple[str, str, cells.CellKind]]:
        return [(kind, kit.cell_name(self.library, kind), ck) for kind, ck in self.kinds.items()]


# paths of a build

def build_dir() -> Path:
    return ROOT / "build"


def lib_path(library: str, netlist: str, corner: str) -> Path:
    return build_dir() / "lib" / library / netlist / f"{library}__{corner}.lib"


def models(process: str) -> str:
    return str(kit.model_section(process, build_dir() / "models"))


def results_path(t: Target) -> Path:
    return build_dir() / "results" / t.library / t.netlist / f"{t.corner}.json"


def run_name(module: str = "umber_ring") -> str:
    """The command and commit of this build, as its reports name it."""
    command = f"python -m {module} " + " ".join(sys.argv[1:])
    try:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"`{command}`, outside a git checkout"
    return f"`{command}` at commit {sha}" + (" with uncommitted changes" if dirty else "")


# cells left out of a library

def exclusions(path: Path | None = None) -> dict[str, dict[str, str]]:
    """{configuration: {cell kind: measured error}} of signoff/exclude.toml."""
    path = path or ROOT / "signoff" / "exclude.toml"
    if not path.is_file():
        return {}
    try:
        rows = tomllib.loads(path.read_text()).get("exclude", [])
        return _by_config(rows)
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise UmberError(f"{path}: {e}") from None


def _by_config(rows: list[dict]) -> dict[str, dict[str, str]]:
    out: dict[str, dict[str, str]] = {}
    for r in rows:
        if not r["measured"].strip():
            raise KeyError("measured")
        out.setdefault(r["configuration"], {})[r["cell"]] = r["measured"]
    return out


def catalogue(kinds: list[str] | None = None) -> dict[str, cells.CellKind]:
    """cells.toml, or the kinds named; every chain tie must invert."""
    whole = cells.load()
    if kinds:
        unknown = set(kinds) - set(whole)
        if unknown:
            raise UmberError(f"cells not in cells.toml: {sorted(unknown)}")
        whole = {k: whole[k] for k in kinds}
    for k, ck in whole.items():
        if not cells.tie_inverts(ck):
            raise UmberError(f"cells.toml: the chain tie of {k} does not invert")
    return whole


def make_targets(libraries: list[str], netlists: list[str], corners: list[str],
                 kinds: list[str] | None = None) -> list[Target]:
    """Every (library, netlist, corner), each with the catalogue less the cells that
    signoff/exclude.toml leaves out of its configuration."""
    every = catalogue(kinds)
    excluded = exclusions()
    out = []
    for l in libraries:
        for n in netlists:
            left = excluded.get(f"{l}-{n}", {})
            for k, why in left.items():
                print(f"{l}-{n}: {k} left out of the library (signoff/exclude.toml): {why}")
            out += [prepare(l, n, c, {k: ck for k, ck in every.items() if k not in left}) for c in corners]
    for t in out:
        print(f"{t.tag}: {len(t.netlists)} netlists in {t.netlists[next(iter(t.netlists))].parent.relative_to(ROOT)}")
    return out


# header, grids and netlists

def extracted_netlists(library: str, kinds: dict[str, cells.CellKind], again: bool) -> dict[str, Path]:
    """{cell: file} of Magic's re-extraction, matched by netgen with the kit's netlist. Without
    again, the files of the last build are read as they are."""
    from . import extract
    if not again:
        done = {c: extract.netlist_path(library, c, build_dir()) for c in (kit.cell_name(library, k) for k in kinds)}
        missing = [str(f) for f in done.values() if not f.is_file()]
        if missing:
            raise UmberError(f"extracted netlists not found: {missing}; run characterise first")
        return done
    done = {}
    for mode in extract.MODES:
        mine = [kit.cell_name(library, k) for k, ck in kinds.items() if ck.extraction == mode]
        if mine:
            done |= {e.cell: e.netlist for e in extract.extract(library, mine, build_dir(), mode=mode)}
    return done


def prepare(library: str, netlist: str, corner: str, kinds: dict[str, cells.CellKind],
            extract_again: bool = True) -> Target:
    if netlist not in NETLISTS:
        raise UmberError(f"netlist '{netlist}' not known (known: {', '.join(NETLISTS)})")
    hdr = header.read_header(library, corner)
    t = Target(library, netlist, corner, hdr, kinds)
    names = [kit.cell_name(library, kind) for kind in kinds]
    if netlist == "extracted":
        done = extracted_netlists(library, kinds, extract_again)
    else:
        src = kit.read_text(kit.netlist_source(library))
    for cell in names:
        if netlist == "extracted":
            f = done[cell]
            text = f.read_text()
        else:
            text = kit.cell_netlist(library, cell, src)
            f = build_dir() / "netlists" / library / netlist / f"{cell}.sp"
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(f"* {cell}: the kit's {netlist} netlist, written by umber-ring (kit.py)\n" + text)
        t.netlists[cell] = f
        t.ports[cell] = kit.subckt_ports(text)
        t.grids[cell] = header.cell_grids(hdr.text, cell)
    return t
