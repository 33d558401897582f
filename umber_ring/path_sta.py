from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import ROOT
from .path_map import PathError, PathJob, tool

RING_TCL = ROOT / "sta" / "ring.tcl"
EDGES = ("rise", "fall")  # of the chain's input


# the subckt file OpenSTA reads

def subckt_file(netlists: dict[str, str]) -> str:
    """The cells' subckts in the form OpenSTA's reader takes: it names a subckt by the last token
    of each element line of a cell (an X line's model with its sizes, a capacitor's value), so
    every device, capacitor and resistor line calls a parameter-free wrapper that holds it, the
    wrappers come first, each subckt ends with .ends NAME, and each cell opens with two lines of no
    effect (below)."""
    wrappers: dict[tuple[str, ...], str] = {}
    body = []

    def wrap(key: tuple[str, ...], stem: str) -> str:
        if key not in wrappers:
            wrappers[key] = f"umber_{stem}{len(wrappers)}"
        return wrappers[key]

    for cell, text in netlists.items():
        inside = False
        for line in text.splitlines():
            tok = line.split()
            if not tok or tok[0].startswith("*"):
                continue
            low = tok[0].lower()
            if low == ".subckt":
                inside = tok[1] == cell
                if not inside:
                    raise PathError(f"{cell}: its netlist holds subckt {tok[1]}")
                if "VGND" not in tok[2:]:
                    raise PathError(f"{cell}: no port VGND")
                # OpenSTA 3.1.0's reader misses the subckt of a cell's first element line (seen):
                # two zero capacitors from VGND to itself on one wrapper come first
                zero = wrap(("c", "0"), "c")
                body += [line, f"Xumber_first VGND VGND {zero}", f"Xumber_second VGND VGND {zero}"]
                continue
            elif low == ".ends":
                body.append(f".ends {cell}")
                inside = False
            elif low.startswith("x") and len(tok) >= 6 and tok[5].startswith("sky130_fd_pr__"):
                name = wrap(("x", tok[5], " ".join(tok[6:])), tok[5][len("sky130_fd_pr__"):] + "_")
                body.append(" ".join(tok[:5] + [name]))
            elif low[:1] in ("c", "r") and len(tok) == 4:
                name = wrap((low[0], tok[3]), low[0])
                body.append(f"X{tok[0]} {tok[1]} {tok[2]} {name}")
            else:
                raise PathError(f"{cell}: a line the subckt file does not take: {line}")
        if inside:
            raise PathError(f"{cell}: its subckt has no .ends")
    head = []
    for key, name in wrappers.items():
        if key[0] == "x":
            head += [f".subckt {name} d g s b", f"X0 d g s b {key[1]} {key[2]}".rstrip(), f".ends {name}"]
        else:
            head += [f".subckt {name} a b", f"{key[0].upper()}0 a b {key[1]}", f".ends {name}"]
    return "\n".join(head + body) + "\n"


# OpenSTA

def sta_script(job: PathJob, mapped: Path, lib: str, spice: Path | None, subckts: Path | None) -> str:
    """sta/ring.tcl with its inputs set ahead of it."""
    sides = " ".join(f"{{{p.lower()} {v}}}" for p, v in sorted(job.ties.items()))
    lines = [f"set lib {{{lib}}}", f"set verilog {{{mapped}}}", f"set top chain_{job.kind}",
             f"set sides {{{sides}}}", f"set slew_rise {job.slews['rise']:.7g}", f"set slew_fall {job.slews['fall']:.7g}",
             f"set stages {job.n}", f"set pin {job.pin}", f"set output {job.output}", f"set spice {{{spice or ''}}}", f"set subckts {{{subckts or ''}}}",
             f"set models {{{mapped.parent / (job.name + '.models.sp')}}}", f"source {{{RING_TCL}}}"]
    return "\n".join(lines) + "\n"


def run_sta(folder: Path, job: PathJob, lib: str, tag: str, spice: bool) -> str:
    mapped = folder / f"{job.name}.mapped.v"
    subckts = folder / f"{job.name}.subckt.sp" if spice else None
    if subckts is not None:
        subckts.write_text(subckt_file({c: Path(f).read_text() for c, f in job.netlist_files.items()}))
    # write_path_spice includes the model file as it is: a file that calls the corner's section
    models = folder / f"{job.name}.models.sp"
    models.write_text(f'.lib "{job.models}" {job.process}\n')
    tcl = folder / f"{job.name}.{tag}.tcl"
    tcl.write_text(sta_script(job, mapped, lib, folder / f"{job.name}.path" if spice else None, subckts))
    return sta_run(["-no_splash", "-exit", str(tcl)], folder, folder / f"{job.name}.{tag}.log",
                   f"{job.name}: sta ({tag})")


def sta_run(args: list[str], folder: Path, log: Path, where: str, env: dict | None = None) -> str:
    """OpenSTA's output, kept in log; a non-zero exit or any line it starts with Error or
    Warning fails, naming where."""
    p = subprocess.run([tool("sta")] + args, cwd=folder, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode != 0 or re.search(r"^(Error|Warning)\b", out, re.M):
        bad = [l for l in out.splitlines() if l.startswith(("Error", "Warning"))] or out.strip().splitlines()[-3:]
        raise PathError(f"{where}: " + "; ".join(bad[:3]))
    return out


_ROW = re.compile(r"^\s*(?:(-?[0-9.]+)\s+)?(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def parse_checks(text: str, where: str) -> dict[str, dict]:
    """{input edge: {'arrival': ns, 'pins': [(pin, edge, cap or None, slew, delay, time)]}} of the
    two reports ring.tcl prints between its UMBER-CHECKS markers."""
    out = {}
    for edge in EDGES:
        m = re.search(rf"^UMBER-CHECKS {edge}$(.*?)^UMBER-END {edge}$", text, re.S | re.M)
        if not m:
            raise PathError(f"{where}: no report_checks section for the {edge} input")
        body = m.group(1)
        arr = re.findall(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", body, re.M)
        if len(arr) != 1:
            raise PathError(f"{where}: the {edge} report has {len(arr)} data arrival time lines, not one")
        pins = []
        for line in body.splitlines():
            if re.search(r"\(\S+\)\s*$", line) and ("/" in line or " in " in line or " out " in line):
                r = _ROW.match(line)
                if not r:
                    raise PathError(f"{where}: line not parsed: {line.strip()}")
                cap = float(r.group(1)) if r.group(1) is not None else None
                pins.append((r.group(6), "rise" if r.group(5) == "^" else "fall", cap, float(r.group(2)),
                             float(r.group(3)), float(r.group(4))))
        if not pins:
            raise PathError(f"{where}: the {edge} report lists no pins")
        out[edge] = {"arrival": float(arr[0]), "pins": pins}
    return out


def parse_dcalc(text: str, where: str) -> list[dict]:
    """Every arc report_dcalc printed between UMBER-DCALC markers: (stage, group, edges, input
    slew, load, delay, slew). A cell with several timing groups of the pin (one per `when`) gives
    two arcs per group, not in the Liberty's order (seen: o22ai_1's tied group first)."""
    out = []
    for m in re.finditer(r"^UMBER-DCALC (\S+)$(.*?)^UMBER-END \1$", text, re.S | re.M):
        stage, body = m.group(1), m.group(2)
        arcs = re.split(r"^(?=A\S* [\^v] -> \S+ [\^v])", body, flags=re.M)
        arcs = [a for a in arcs if re.match(r"A\S* [\^v] -> ", a)]
        if not arcs or len(arcs) % 2:
            raise PathError(f"{where}: report_dcalc of {stage} gives {len(arcs)} arcs, not two per timing group")
        for k, a in enumerate(arcs):
            head = re.match(r"(\S+) ([\^v]) -> (\S+) ([\^v])", a)
            try:
                slew_in = float(re.search(r"input_net_transition = (-?[0-9.]+)", a).group(1))
                load = float(re.search(r"total_output_net_capacitance = (-?[0-9.]+)", a).group(1))
                delay = float(re.search(r"^Delay = (-?[0-9.]+)", a, re.M).group(1))
                slew = float(re.search(r"^Slew = (-?[0-9.]+)", a, re.M).group(1))
            except AttributeError:
                raise PathError(f"{where}: report_dcalc of {stage} lacks a slew, load, delay or slew line") from None
            out.append({"stage": stage, "group": k // 2, "in_edge": "rise" if head.group(2) == "^" else "fall",
                        "out_edge": "rise" if head.group(4) == "^" else "fall", "slew_in": slew_in, "load": load,
                        "delay": delay, "slew": slew})
    if not out:
        raise PathError(f"{where}: no report_dcalc section")
    return out


def path_group(dcalc: list[dict], checks: dict, output: str) -> int:
    """The timing group whose delays the path takes at every stage, both input edges; none
    fails by name."""
    used = {}
    for edge, c in checks.items():
        for pin, out_edge, _, _, delay, _ in c["pins"]:
            if pin.endswith(f".st/{output}"):
                used[(pin.split(".st/")[0][2:-1], out_edge)] = delay
    groups = sorted({d["group"] for d in dcalc})
    for g in groups:
        arcs = {(d["stage"][1:], d["out_edge"]): d["delay"] for d in dcalc if d["group"] == g}
        if used and all(abs(arcs.get(k, float("nan")) - v) <= 1.5e-5 for k, v in used.items()):
            return g
    raise PathError(f"the path's stage delays come from no single timing group of report_dcalc's {len(groups)}")
