from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, UmberError
from . import kit
from .parasitics import ExtractError, drop_port_couplings, elements, merge_resistors

SCRIPT = ROOT / "magic" / "extract.tcl"
MAGIC_SECONDS = 600
NETGEN_SECONDS = 120
MODES = ("c", "rc")
MATCH = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."


@dataclass
class Extracted:
    cell: str
    netlist: Path          # build/netlists/<library>/extracted/<cell>.sp
    devices: int           # X lines
    capacitors: int        # C lines
    resistors: int         # R lines, none unless mode rc
    magic_seconds: float   # this cell's extraction
    read_seconds: float    # GDS read, shared by the run
    netgen_seconds: float
    result: str            # netgen's final result line
    inner: list[str]       # ports Magic left as inner nodes


def tool(name: str) -> str:
    """The path of magic or netgen on PATH."""
    exe = shutil.which(name)
    if not exe:
        raise ExtractError(f"{name} is not on PATH: the re-extraction runs Magic 8.3 and netgen")
    return exe


def layout(library: str) -> Path:
    """The kit's GDS of the library."""
    prefix = kit.library_prefix(library)
    if library == "hd":
        path = kit.pdk_root() / f"sky130A/libs.ref/{prefix}/gds/{prefix}.gds"
    else:
        path = kit.pdk_root() / f"{prefix}/gds/{prefix}.gds"
    if not path.is_file():
        raise kit.KitError(f"GDS of {library} not found: {path}")
    return path


def magicrc() -> Path:
    path = kit.pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise kit.KitError(f"Magic startup file of sky130A not found: {path}")
    return path


def netgen_setup() -> Path:
    path = kit.pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    if not path.is_file():
        raise kit.KitError(f"netgen setup of sky130A not found: {path}")
    return path


def scratch(library: str, build: Path | None = None) -> Path:
    """The folder that holds Magic's and netgen's files for the library."""
    return (build or ROOT / "build") / "extract" / library


def netlist_path(library: str, cell: str, build: Path | None = None) -> Path:
    return (build or ROOT / "build") / "netlists" / library / "extracted" / f"{cell}.sp"


def _tail(text: str, count: int = 5) -> str:
    return "\n".join(text.splitlines()[-count:])


def run_magic(gds: Path, cells: list[str], folder: Path, mode: str = "c") -> tuple[float, dict[str, float]]:
    """Run magic/extract.tcl on cells of gds in folder. It leaves <cell>.ext and <cell>.spice
    there, and in mode rc also <cell>.res.ext and <cell>.rc.spice. Returns the seconds spent
    reading the GDS and the seconds of each cell."""
    if mode not in MODES:
        raise ExtractError(f"extraction mode {mode!r} not known: c or rc")
    gds = Path(gds).resolve()
    names = ", ".join(cells)
    if not gds.is_file():
        raise ExtractError(f"{gds}: layout not found, so {names} cannot be extracted")
    exe = tool("magic")
    startup = magicrc()
    folder.mkdir(parents=True, exist_ok=True)

    # Files of an earlier run are removed first, so they cannot pass for this run's.
    for cell in cells:
        for suffix in (".ext", ".spice", ".res.ext", ".rc.spice"):
            (folder / f"{cell}{suffix}").unlink(missing_ok=True)

    # run magic
    log = folder / "magic.log"
    env = dict(os.environ, UR_GDS=str(gds), UR_CELLS=" ".join(cells), UR_MODE=mode)
    command = [exe, "-dnull", "-noconsole", "-rcfile", str(startup), str(SCRIPT)]
    try:
        with open(log, "w") as f:
            proc = subprocess.run(command, cwd=folder, env=env, stdout=f, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=MAGIC_SECONDS)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{log}: magic did not finish within {MAGIC_SECONDS} s extracting {names}")
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise ExtractError(f"{log}: magic exited {proc.returncode} extracting {names}:\n{_tail(text)}")
    read, seconds = read_magic_log(text, log, gds, names)

    # netlists written
    for cell in cells:
        if cell not in seconds or not (folder / f"{cell}.spice").is_file():
            raise ExtractError(f"{log}: magic wrote no netlist of {cell}")
        if mode == "rc" and not (folder / f"{cell}.rc.spice").is_file():
            raise ExtractError(f"{log}: magic wrote no RC netlist of {cell}")
    return read, seconds


def _number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_magic_log(text: str, log: Path, gds: Path, names: str) -> tuple[float, dict[str, float]]:
    """The GDS read time and each cell's extraction time from the UR lines of Magic's log, in
    seconds. Fails on Magic's error lines, a cell missing from the GDS or a log cut short."""
    read = None
    seconds: dict[str, float] = {}
    missing: list[str] = []
    ended = False

    # UR lines
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["UR"]:
            continue
        if words[1:2] == ["failed"]:
            raise ExtractError(f"{log}: magic/extract.tcl failed extracting {names}: {' '.join(words[2:])}")
        if words[1:2] == ["read"] and len(words) == 3 and _number(words[2]):
            read = float(words[2]) / 1000
        elif words[1:2] == ["extracted"] and len(words) == 4 and _number(words[3]):
            seconds[words[2]] = float(words[3]) / 1000
        elif words[1:2] == ["missing"] and len(words) == 3:
            missing.append(words[2])
        elif words[1:] == ["end"]:
            ended = True
        else:
            raise ExtractError(f"{log}: line not parsed: {line.strip()}")

    # Magic reports a garbled stream only as "Error while reading cell ..." and carries on, so
    # any such line fails every cell of the run.
    errors = [line.strip() for line in text.splitlines()
              if not line.startswith("UR ") and re.search(r"\berror", line, re.I)]
    if any("while reading" in line for line in errors):
        raise ExtractError(f"{gds}: Magic could not read the layout, so {names} cannot be extracted "
                           f"(log {log}):\n" + "\n".join(errors[:5]))
    if errors:
        raise ExtractError(f"{log}: magic reported errors extracting {names}:\n" + "\n".join(errors[:5]))
    if missing:
        raise ExtractError(f"{gds}: no layout of {', '.join(missing)} in the GDS")
    if read is None or not ended:
        raise ExtractError(f"{log}: magic stopped before the end of extract.tcl ({names}):\n{_tail(text)}")
    return read, seconds


def reorder_ports(text: str, cell: str, ports: list[str], source: Path | str = "netlist") -> tuple[str, list[str]]:
    """The subckt cell of an ext2spice netlist with its ports in the order given, .ends naming the
    cell, and comments and blank lines dropped. Returns the text and the ports Magic left as inner
    nodes. A port found nowhere in the netlist, or one the order lacks, is an error."""
    try:
        lines = kit.extract_subckt(text, cell)
    except kit.KitError as e:
        raise ExtractError(f"{source}: {e}")
    found = lines[0].split()[2:]
    body = [line for line in lines[1:-1] if line.strip() and not line.lstrip().startswith("*")]

    # Magic makes a port only of a label on a pin shape. A pin labelled on plain metal comes out
    # as an inner node of the same name (Y of hdll o22ai_1), which is the same net, so it is made
    # a port here.
    nodes = {word for line in body if line[:1].lower() in "xcr" for word in line.split()[1:]}
    inner = [p for p in ports if p not in found and p in nodes]
    extra = [p for p in found if p not in ports]
    lost = [p for p in ports if p not in found and p not in nodes]
    if extra or lost or len(set(found)) != len(found):
        raise ExtractError(f"{source}: ports of {cell} are {' '.join(found)}, the kit has {' '.join(ports)}")
    lines = [f".subckt {cell} {' '.join(ports)}"] + body + [f".ends {cell}"]
    return "\n".join(lines) + "\n", inner


def compare(library: str, cell: str, netlist: Path, folder: Path, reference: str | None = None) -> str:
    """Compare the devices of an extracted netlist with the kit's netlist of the cell in netgen.
    Returns netgen's final result line. Fails unless the circuits match uniquely with no
    property errors."""
    exe = tool("netgen")
    setup = netgen_setup()
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ExtractError(f"{netlist}: extracted netlist of {cell} not found")
    folder.mkdir(parents=True, exist_ok=True)

    # netgen would count the C and R lines as devices the kit lacks, so they are removed and each
    # resistor network is merged back into its net. The kit side is the text the plain
    # characterisation runs. For hdll that is the CDL turned into X lines of sky130_fd_pr__ models,
    # because netgen takes CDL's M lines of nfet_01v8 for another device.
    text = merge_resistors(netlist.read_text())
    devices = folder / f"{cell}.devices.sp"
    devices.write_text("".join(line + "\n" for line in text.splitlines() if line[:1].lower() != "c"))
    kit_file = folder / f"{cell}.kit.sp"
    kit_file.write_text(kit.cell_netlist(library, cell) if reference is None else reference)
    report = folder / f"{cell}.netgen.out"
    report.unlink(missing_ok=True)

    # run netgen
    log = folder / f"{cell}.netgen.log"
    command = [exe, "-batch", "lvs", f"{devices.name} {cell}", f"{kit_file.name} {cell}", str(setup), report.name]
    try:
        with open(log, "w") as f:
            proc = subprocess.run(command, cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=NETGEN_SECONDS)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{log}: netgen did not finish within {NETGEN_SECONDS} s on {cell}")
    if proc.returncode != 0:
        raise ExtractError(f"{log}: netgen exited {proc.returncode} on {cell}:\n{_tail(log.read_text(errors='replace'))}")

    # netgen exits 0 whatever the result, even when it cannot read a file, so the report is
    # checked instead.
    if not report.is_file():
        raise ExtractError(f"{log}: netgen wrote no report for {cell}:\n{_tail(log.read_text(errors='replace'))}")
    out = report.read_text(errors="replace")
    results = [line.strip() for line in out.splitlines() if line.startswith("Final result:")]
    if len(results) != 1:
        raise ExtractError(f"{report}: {len(results)} final result lines for {cell}, one expected")
    if results[0] != MATCH or PROPERTY_ERRORS in out:
        detail = [line.strip() for line in out.splitlines()
                  if "MISMATCH" in line or "delta=" in line or line.startswith("Netlists")]
        raise ExtractError(f"{netlist}: {cell} does not match the kit's netlist ({report}): "
                           + " / ".join([results[0]] + detail[:6]))
    return results[0]


def extract(library: str, cells: list[str], build: Path | None = None, gds: Path | None = None,
            mode: str = "c") -> list[Extracted]:
    """Extract cells of the library from the kit's GDS (or gds) with Magic, capacitance only
    (mode c) or with resistance networks too (mode rc). Each netlist is written in the kit's port
    order to build/netlists/<library>/extracted/<cell>.sp, and only once netgen has matched its
    devices with the kit's netlist."""
    if mode not in MODES:
        raise ExtractError(f"extraction mode {mode!r} not known: c or rc")
    folder = scratch(library, build)
    for cell in cells:
        netlist_path(library, cell, build).unlink(missing_ok=True)
    read, seconds = run_magic(gds or layout(library), cells, folder, mode)

    # stage and compare each cell
    results, failures = [], []
    kit_text = kit.read_text(kit.netlist_source(library))
    for cell in cells:
        source = folder / (f"{cell}.rc.spice" if mode == "rc" else f"{cell}.spice")
        reference = kit.cell_netlist(library, cell, kit_text)
        ports = kit.subckt_ports(reference)
        start = time.monotonic()
        try:
            text, inner = reorder_ports(source.read_text(), cell, ports, source)
            if mode == "rc":
                if not elements(text, "r"):
                    raise ExtractError(f"{source}: no R lines in the RC extraction of {cell}")
                text, dropped = drop_port_couplings(text, ports)
                kind = (f"with resistance and capacitance (extresist; {dropped} couplings between ports "
                        "dropped, which extresist had already moved to the substrate)")
            else:
                kind = "(C only)"
            notes = [f"* {cell}: re-extracted from the kit's GDS by Magic {kind}, written by umber-ring (extract.py)"]
            notes += [f"* {p} made a port: the GDS labels it on a shape that is not a pin" for p in inner]
            staged = folder / (f"{cell}.rc.sp" if mode == "rc" else f"{cell}.sp")
            staged.write_text("\n".join(notes) + "\n" + text)
            result = compare(library, cell, staged, folder, reference)
        except ExtractError as e:
            failures.append(str(e))
            continue
        spent = time.monotonic() - start
        out = netlist_path(library, cell, build)
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(staged, out)
        results.append(Extracted(cell, out, len(elements(text, "x")), len(elements(text, "c")),
                                 len(elements(text, "r")), seconds[cell], read, spent, result, inner))
    if failures:
        raise ExtractError("\n".join(failures))
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="umber_ring.extract")
    parser.add_argument("--library", nargs="+", default=["hd", "hdll"])
    parser.add_argument("--cells", nargs="+", required=True, help="cell kinds (inv_8)")
    parser.add_argument("--mode", choices=MODES, default="c", help="c: capacitance only, rc: resistance too")
    args = parser.parse_args(argv)
    try:
        for library in args.library:
            start = time.monotonic()
            cells = [kit.cell_name(library, kind) for kind in args.cells]
            for r in extract(library, cells, mode=args.mode):
                print(f"{r.cell}  {r.devices} X  {r.capacitors} C  {r.resistors} R  magic {r.magic_seconds:.3f} s  "
                      f"netgen {r.netgen_seconds:.2f} s  {r.result}"
                      + (f"  ({' '.join(r.inner)} made a port)" if r.inner else "") + f"  -> {r.netlist}")
            print(f"{library}: {len(cells)} cells in {time.monotonic() - start:.1f} s "
                  f"(GDS read included, log {scratch(library) / 'magic.log'})")
    except UmberError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
