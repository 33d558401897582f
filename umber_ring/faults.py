from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, UmberError

SKY130 = ("hd-plain", "hdll-plain", "hd-extracted", "hdll-extracted")


@dataclass(frozen=True)
class Fault:
    patch: str                      # tests/faults/NAME.patch
    configurations: tuple[str, ...]
    check: str                      # signoff's check (fails = ...) or the make target of command = ...


# the one list: every planted fault, each configuration that lists it, and the check that must
# fail; a configuration of signoff/ that is not here fails the test of this list
FAULTS = (
    Fault("swap_cap_edges", SKY130, "capcheck"),
    Fault("held_charge", SKY130, "capcheck"),
    Fault("einvp_te_high", SKY130, "capcheck"),
    Fault("ring_stage_rise", SKY130, "ringcheck"),
    Fault("path_edge_swap", SKY130, "pathcheck"),
    Fault("swapped_sense", SKY130, "arcs"),
    Fault("pin_driver_name", ("hd-extracted", "hdll-extracted"), "arcs"),
    Fault("bisect_sides", SKY130, "flopcheck"),
    Fault("kit_grid_constraints", SKY130, "flopcheck"),
)


def expected(configuration: str, faults=FAULTS) -> dict[str, str]:
    """{patch name: check} of one configuration."""
    return {f.patch: f.check for f in faults if configuration in f.configurations}


def listed(path: Path) -> dict[str, str]:
    """{patch name: check} of a configuration file's [[fault]] entries. An entry's own command
    and build must name the configuration's library and netlist (LIBS= and NETS=) where they
    name either; an entry with neither fails or command, or a patch listed twice, fails."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise UmberError(f"{path}: not read ({e})") from None
    lib, _, net = path.stem.partition("-")
    out = {}
    for e in entries:
        patch = e.get("patch")
        if not patch:
            raise UmberError(f"{path}: a [[fault]] without a patch")
        name = Path(patch).stem
        if name in out:
            raise UmberError(f"{path}: {name} listed twice")
        if "fails" in e:
            out[name] = e["fails"]
        elif "command" in e:
            m = re.match(r"make (\S+)", e["command"])
            if not m:
                raise UmberError(f"{path}: {name}: command {e['command']!r} is not a make target")
            out[name] = m.group(1)
        else:
            raise UmberError(f"{path}: {name} names neither fails nor command")
        for key in ("build", "command"):
            words = e.get(key, "").split()
            for var, want in (("LIBS", lib), ("NETS", net)):
                got = [w.split("=", 1)[1] for w in words if w.startswith(f"{var}=")]
                if got and got != [want]:
                    raise UmberError(f"{path}: {name}: {key} sets {var}={got[0]}, not this configuration's {want}")
    return out


def is_configuration(path: Path) -> bool:
    """A signoff configuration: a NAME.toml that includes its limits (not NAME.limits.toml, not
    exclude.toml)."""
    if path.name.endswith(".limits.toml"):
        return False
    try:
        return "include" in tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError):
        return True      # read again, and failed by name, by listed()


def problems(folder: Path, faults=FAULTS, patches: Path | None = None) -> list[str]:
    """What parts the configurations of folder from the list:
    a configuration the list does not know, a fault missing or one too many, a check other than
    the listed one, a patch file that does not exist."""
    folder = Path(folder)
    patches = Path(patches) if patches else ROOT / "tests" / "faults"
    out = []
    for f in faults:
        if not (patches / f"{f.patch}.patch").is_file():
            out.append(f"{f.patch}: no {patches / (f.patch + '.patch')}")
    known = {c for f in faults for c in f.configurations}
    configs = sorted(p for p in folder.glob("*.toml") if is_configuration(p))
    if not configs:
        out.append(f"{folder}: no configuration")
    for p in configs:
        if p.stem not in known:
            out.append(f"{p.stem}: a configuration that the fixed list of faults does not name")
            continue
        try:
            got = listed(p)
        except UmberError as e:
            out.append(str(e))
            continue
        want = expected(p.stem, faults)
        for name in sorted(set(want) - set(got)):
            out.append(f"{p.stem}: {name} ({want[name]}) is not listed")
        for name in sorted(set(got) - set(want)):
            out.append(f"{p.stem}: {name} is listed but not in the fixed list")
        for name in sorted(set(got) & set(want)):
            if got[name] != want[name]:
                out.append(f"{p.stem}: {name} is caught by {got[name]}, not {want[name]}")
        for name in got:
            if not (patches / f"{name}.patch").is_file():
                out.append(f"{p.stem}: {name} names a patch that does not exist")
    return out

