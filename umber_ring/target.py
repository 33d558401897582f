from __future__ import annotations

import dataclasses
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, UmberError
from . import cells, header, kit

NETLISTS = ("plain", "extracted")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")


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
    skip: dict[str, set[str]] = field(default_factory=dict)      # kind -> timing types left out
    written: Target | None = None      # an excluded build's written twin
    pin_hdr: dict[tuple[str, str], header.Header] = field(default_factory=dict)   # (cell, pin) -> its own driver's header
    flops: frozenset[str] | None = None    # the flop kinds it builds; None: every flop, or none if excluded

    @property
    def excluded(self) -> bool:
        return self.written is not None

    @property
    def tag(self) -> str:
        return f"{self.library}-{self.netlist}-{self.corner}" + ("-excluded" if self.excluded else "")

    @property
    def label(self) -> str:
        return self.netlist + (", left out" if self.excluded else "")

    def pin_header(self, cell: str, pin: str) -> header.Header:
        """The header a deck drives a cell's input by: the build's, unless the catalogue gives the
        pin the kit's ramp in this configuration."""
        return self.pin_hdr.get((cell, pin), self.hdr)

    def pin_headers(self, cell: str) -> dict[str, header.Header]:
        """{pin: header} of a cell's inputs that take their own driver."""
        return {p: h for (c, p), h in self.pin_hdr.items() if c == cell}

    def each_cell(self) -> list[tuple[str, str, cells.CellKind]]:
        return [(kind, kit.cell_name(self.library, kind), ck) for kind, ck in self.kinds.items()]


# paths of a build

def configuration_args(prog: str, argv: list[str]):
    """--library and --netlist of a check that reads the last build (None: every one)."""
    import argparse
    ap = argparse.ArgumentParser(prog=prog)
    ap.add_argument("--library", nargs="+", default=None)
    ap.add_argument("--netlist", nargs="+", default=None)
    return ap.parse_args(argv)


def of_configuration(rows: list[dict], libraries: list[str] | None, netlists: list[str] | None,
                     what: str) -> list[dict]:
    """The rows of the libraries and netlists named (None: every one); none fails."""
    out = [r for r in rows if (libraries is None or r.get("library") in libraries)
           and (netlists is None or r.get("netlist") in netlists)]
    if not out:
        raise UmberError(f"no {what} of {libraries or 'any library'} on {netlists or 'any netlist'} in the last build")
    return out


def build_dir() -> Path:
    # a side run that must not touch the written build names its own folder under the project
    return ROOT / (os.environ.get("UMBER_BUILD") or "build")


def lib_path(library: str, netlist: str, corner: str, excluded: bool = False) -> Path:
    return build_dir() / "lib" / library / netlist / ("excluded" if excluded else "") / f"{library}__{corner}.lib"


def models(process: str) -> str:
    return str(kit.model_section(process, build_dir() / "models"))


def results_path(t: Target) -> Path:
    return build_dir() / "results" / t.library / t.netlist / ("excluded" if t.excluded else "") / f"{t.corner}.json"


_CHECKOUT: list[str] = []     # the checkout as this process first saw it


def checkout() -> str:
    """The commit checked out when this process first asked (a run names the code it started with,
    not a commit checked out while it ran)."""
    if not _CHECKOUT:
        try:
            sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
            dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                   capture_output=True, text=True, check=True).stdout.strip()
            _CHECKOUT.append(f"at commit {sha}" + (" with uncommitted changes" if dirty else ""))
        except (OSError, subprocess.CalledProcessError):
            _CHECKOUT.append(", outside a git checkout")
    return _CHECKOUT[0]


def run_name(module: str = "umber_ring") -> str:
    """The command and commit of this build, as its reports name it."""
    command = f"python -m {module} " + " ".join(sys.argv[1:])
    where = checkout()
    return f"`{command}`" + ("" if where.startswith(",") else " ") + where


# cells and arcs left out of a library

@dataclass(frozen=True)
class LeftOut:
    configuration: str
    kind: str
    timing_type: str | None      # None: the whole cell
    measured: str


def left_out(path: Path | None = None) -> list[LeftOut]:
    """The entries of signoff/exclude.toml: a cell, or one timing type of a cell, left out of a
    configuration's library, each with its measured error."""
    path = path or ROOT / "signoff" / "exclude.toml"
    if not path.is_file():
        return []
    try:
        rows = tomllib.loads(path.read_text()).get("exclude", [])
        out = []
        for r in rows:
            if not r["measured"].strip():
                raise KeyError("measured")
            ttype = r.get("timing_type")
            if ttype is not None and ttype not in TIMING_TYPES:
                raise ValueError(f"timing_type {ttype!r} is not one of {', '.join(TIMING_TYPES)}")
            out.append(LeftOut(r["configuration"], r["cell"], ttype, r["measured"]))
        return out
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise UmberError(f"{path}: {e}") from None


def exclusions(path: Path | None = None) -> dict[str, dict[str, str]]:
    """{configuration: {cell kind: measured error}} of the cells left out whole."""
    out: dict[str, dict[str, str]] = {}
    for e in left_out(path):
        if e.timing_type is None:
            out.setdefault(e.configuration, {})[e.kind] = e.measured
    return out


def left_arcs(path: Path | None = None) -> dict[str, dict[str, set[str]]]:
    """{configuration: {cell kind: timing types left out}} of the cells that stay in."""
    out: dict[str, dict[str, set[str]]] = {}
    for e in left_out(path):
        if e.timing_type is not None:
            out.setdefault(e.configuration, {}).setdefault(e.kind, set()).add(e.timing_type)
    return out


def catalogue(kinds: list[str] | None = None, extraction: str | None = None) -> dict[str, cells.CellKind]:
    """cells.toml, or the kinds named (an empty list: none), each extracted as its entry says or
    as extraction says; every chain tie must invert."""
    whole = cells.load()
    if extraction is not None:
        if extraction not in ("c", "rc"):
            raise UmberError(f"extraction must be c or rc, not {extraction!r}")
        whole = {k: dataclasses.replace(ck, extraction=extraction) for k, ck in whole.items()}
    if kinds is not None:
        unknown = set(kinds) - set(whole)
        if unknown:
            raise UmberError(f"cells not in cells.toml: {sorted(unknown)}")
        whole = {k: whole[k] for k in kinds}
    for k, ck in whole.items():
        if not cells.tie_inverts(ck):
            raise UmberError(f"cells.toml: the chain tie of {k} does not invert")
    return whole


def make_targets(libraries: list[str], netlists: list[str], corners: list[str], kinds: list[str] | None = None,
                 every_part: bool = False, extraction: str | None = None, extract: bool = True) -> list[Target]:
    """Every (library, netlist, corner) with the catalogue less what signoff/exclude.toml leaves
    out of its configuration, and beside it the excluded build of what is left out, the cells
    whole. every_part: nothing is left out (a side run). extract: False reads the last build's
    extracted netlists as they are."""
    from .flop import load_flops
    every = catalogue(kinds, extraction)
    flop_kinds = frozenset(load_flops())
    cells_out = {} if every_part else exclusions()
    arcs_out = {} if every_part else left_arcs()
    out = []
    for l in libraries:
        for n in netlists:
            left = {k: w for k, w in cells_out.get(f"{l}-{n}", {}).items() if k in every}
            arcs = {k: a for k, a in arcs_out.get(f"{l}-{n}", {}).items() if k in every and k not in left}
            for k, why in left.items():
                print(f"{l}-{n}: {k} left out of the library (signoff/exclude.toml): {why}")
            for k, a in arcs.items():
                print(f"{l}-{n}: {k} {', '.join(sorted(a))} left out of the library (signoff/exclude.toml)")
            flops_out = frozenset(k for k in cells_out.get(f"{l}-{n}", {}) if k in flop_kinds)
            for k in sorted(flops_out):
                print(f"{l}-{n}: {k} left out of the library (signoff/exclude.toml): {cells_out[f'{l}-{n}'][k]}")
            mine = {k: ck for k, ck in every.items() if k not in left}
            for c in corners:
                t = prepare(l, n, c, mine, extract_again=extract)
                t.skip = {k: set(a) for k, a in arcs.items()}
                t.flops = flop_kinds - flops_out
                out.append(t)
                measured = {k: every[k] for k in every if k in left or k in arcs}
                if measured or flops_out:
                    x = prepare(l, n, c, measured, extract_again=extract and bool(set(left) & set(measured)))
                    x.written, x.flops = t, flops_out
                    out.append(x)
    for t in out:
        what = [f"{len(t.netlists)} netlists"] + ([f"{len(t.flops)} flop(s)"] if t.flops else [])
        if t.netlists:
            folder = t.netlists[next(iter(t.netlists))].parent
            what[0] += f" in {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}"
        print(f"{t.tag}: {', '.join(what)}")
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


def write_same(path: Path, text: str) -> None:
    """Write a netlist unless the file holds that text already: a test beside the build rewrites
    the files the build's decks are reading."""
    if path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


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
            write_same(f, f"* {cell}: the kit's {netlist} netlist, written by umber-ring (kit.py)\n" + text)
        t.netlists[cell] = f
        t.ports[cell] = kit.subckt_ports(text)
        t.grids[cell] = header.cell_grids(hdr.text, cell)
    return t
