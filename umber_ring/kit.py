from __future__ import annotations

import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import UmberError


class KitError(UmberError):
    """A kit file or setting is missing: the message names it."""


@dataclass(frozen=True)
class Corner:
    name: str        # short name: tt, ff, ss
    lib_corner: str  # the shipped Liberty's corner: tt_025C_1v80
    process: str     # section of sky130.lib.spice
    vdd: float       # V
    temp: float      # degrees C


CORNERS = {
    "tt": Corner("tt", "tt_025C_1v80", "tt", 1.8, 25.0),
    "ff": Corner("ff", "ff_100C_1v95", "ff", 1.95, 100.0),
    "ss": Corner("ss", "ss_n40C_1v44", "ss", 1.44, -40.0),
}

LIBRARIES = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def library_prefix(library: str) -> str:
    if library not in LIBRARIES:
        raise KitError(f"unknown library '{library}' (known: {', '.join(LIBRARIES)})")
    return LIBRARIES[library]


def cell_name(library: str, kind: str) -> str:
    return f"{library_prefix(library)}__{kind}"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("$PDK_ROOT is not set: it must name the folder that holds sky130A")
    return Path(root)


def _must_exist(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def model_lib() -> Path:
    return _must_exist(pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice", "model library")


def model_section_text(process: str, text: str, folder: Path) -> str:
    """The lines of `.lib process` ... `.endl process` of the model library, each .include made
    absolute against the library's folder."""
    lines, inside = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok[:2] == [".lib", process] and len(tok) == 2:
            inside = True
        if inside:
            if tok[:1] == [".include"]:
                name = line.split(None, 1)[1].strip().strip('"')
                line = f'.include "{name if name.startswith("/") else folder / name}"'
            lines.append(line)
            if tok[:1] == [".endl"]:
                return "\n".join(lines) + "\n"
    raise KitError(f"section {process} of the model library {'has no .endl' if inside else 'not found'}")


def model_section(process: str, out_dir: Path) -> Path:
    """A file holding only the corner's section of the model library, the same includes in the
    same order. ngspice reads every section's includes when a deck names one section of the
    whole file, which costs about 9 s a deck here; the section alone loads in under a second
    and gives the same figures (tests/test_sim.py)."""
    lib = model_lib()
    text = model_section_text(process, lib.read_text(), lib.parent)
    out = Path(out_dir) / f"sky130_{process}.lib.spice"
    if out.is_file() and out.read_text() == text:
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + f".tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, out)
    return out


def liberty_path(library: str, corner_name: str) -> Path:
    c = corner(corner_name)
    prefix = library_prefix(library)
    if library == "hd":
        p = pdk_root() / f"sky130A/libs.ref/{prefix}/lib/{prefix}__{c.lib_corner}.lib"
    else:
        p = pdk_root() / f"{prefix}/nldm/{prefix}__{c.lib_corner}.lib.gz"
    return _must_exist(p, f"shipped Liberty of {library} at {c.lib_corner}")


def read_text(path: Path) -> str:
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


def lef_path(library: str) -> Path:
    prefix = library_prefix(library)
    if library == "hd":
        p = pdk_root() / f"sky130A/libs.ref/{prefix}/lef/{prefix}.lef"
    else:
        p = pdk_root() / f"{prefix}/lef/{prefix}_merged.lef"
    return _must_exist(p, f"LEF of {library}")


def netlist_source(library: str) -> Path:
    prefix = library_prefix(library)
    if library == "hd":
        p = pdk_root() / f"sky130A/libs.ref/{prefix}/spice/{prefix}.spice"
    else:
        p = pdk_root() / f"{prefix}/cdl/{prefix}.cdl"
    return _must_exist(p, f"netlist of {library}")


def lef_area(library: str, cell: str, text: str | None = None) -> float:
    """Area in um2 from the LEF's SIZE of MACRO cell."""
    if text is None:
        text = lef_path(library).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"MACRO {cell} not found in the LEF of {library}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise KitError(f"MACRO {cell} has no SIZE in the LEF of {library}")
    return round(float(s.group(1)) * float(s.group(2)), 6)


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def extract_subckt(text: str, cell: str) -> list[str]:
    """The lines of .subckt cell ... .ends, continuations joined; case of the keywords ignored."""
    out: list[str] = []
    inside = False
    for line in _join_continuations(text):
        low = line.lower()
        if not inside and low.startswith(".subckt") and line.split()[1:2] == [cell]:
            inside = True
        if inside:
            out.append(line)
            if low.startswith(".ends"):
                return out
    if inside:
        raise KitError(f"subckt {cell} has no .ends")
    raise KitError(f"subckt {cell} not found")


KEEP = ("w", "l", "m", "mult", "sa", "sb", "sd", "nf")
DROP = ("topography", "area", "perim", "ad", "as", "pd", "ps")


NFET_W_MIN = 0.42        # um, the narrowest sky130_fd_pr__nfet_01v8 of libs.tech/combined


def convert_cdl(lines: list[str]) -> list[str]:
    """CDL subckt lines to ngspice: M cards become X cards of sky130_fd_pr__ models (an nfet_01v8
    narrower than NFET_W_MIN a special_nfet_01v8), w l m mult sa sb sd are kept, topography area
    perim are dropped, .ends names the subckt."""
    out: list[str] = []
    name = None
    for line in lines:
        tok = line.split()
        if not tok or line.lstrip().startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            name = tok[1]
            out.append(".subckt " + " ".join(tok[1:]))
        elif head == ".ends":
            if name is None:
                raise KitError(".ends before .subckt in CDL")
            out.append(f".ends {name}")
        elif head.startswith("m"):
            if len(tok) < 6:
                raise KitError(f"CDL device line has fewer than four nodes and a model: {line}")
            inst, d, g, s, b, model = tok[:6]
            params = []
            for p in tok[6:]:
                if "=" not in p:
                    raise KitError(f"CDL device parameter without a value: '{p}' in: {line}")
                key, val = p.split("=", 1)
                if not val:
                    raise KitError(f"CDL device parameter without a value: '{p}' in: {line}")
                k = key.lower()
                if k in DROP:
                    continue
                if k not in KEEP:
                    raise KitError(f"CDL device parameter '{key}' is neither kept nor dropped: {line}")
                params.append(f"{k}={val}")
            if not model.startswith("sky130_fd_pr__"):
                model = "sky130_fd_pr__" + model
            width = next((float(x.split("=", 1)[1]) for x in params if x.startswith("w=")), None)
            if model == "sky130_fd_pr__nfet_01v8" and width is not None and width < NFET_W_MIN:
                # hdll's CDL names these nfet_01v8 (sdfrtp_1), which libs.tech/combined does not
                # model below 0.42 um; the layout extracts them as special_nfet_01v8, as hd's SPICE has them
                model = "sky130_fd_pr__special_nfet_01v8"
            out.append(" ".join(["X" + inst[1:], d, g, s, b, model] + params))
        elif head.startswith("x") or head.startswith("c") or head.startswith("r"):
            out.append(line.strip())
        else:
            raise KitError(f"CDL line not understood: {line}")
    return out


def cell_netlist(library: str, cell: str, text: str | None = None) -> str:
    """The ngspice subckt text of a kit cell's plain netlist."""
    src = netlist_source(library) if text is None else None
    if text is None:
        text = read_text(src)
    lines = extract_subckt(text, cell)
    if library == "hdll":
        lines = convert_cdl(lines)
    else:
        lines = [l for l in lines if l.strip() and not l.lstrip().startswith("*")]
        if lines[-1].split() == [".ends"]:
            lines[-1] = f".ends {cell}"
    return "\n".join(lines) + "\n"


SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def connect(ports: list[str], nodes: dict[str, str]) -> str:
    """The node list of an X line in the subckt's port order: signal pins from nodes, VPWR and VPB
    to vpwr, VGND and VNB to vgnd. A port that is neither is an error."""
    out = []
    for p in ports:
        if p in nodes:
            out.append(nodes[p])
        elif p in SUPPLY_NODES:
            out.append(SUPPLY_NODES[p])
        else:
            raise KitError(f"port {p} is neither a connected signal nor a supply")
    return " ".join(out)


def subckt_ports(netlist: str) -> list[str]:
    for line in netlist.splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise KitError("netlist has no .subckt line")
