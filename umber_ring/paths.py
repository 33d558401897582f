from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import kit, ngspice

RTL = ROOT / "rtl" / "chain.v"
YOSYS = ROOT / "yosys"
RING_TCL = ROOT / "sta" / "ring.tcl"
LENGTHS = (11, 31)       # stages; make lib runs the first, make paths31 the second
FANOUTS = (1, 3)
BOUND_PCT = 10.0         # an STA path delay against its path deck (use case 4)
STEP = 2e-12             # s, the path deck's time step: 1 ps gives the same delay to 0.01 ps (seen)
EDGES = ("rise", "fall")  # of the chain's input


class PathError(UmberError):
    pass


def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise PathError(f"{name} is not on PATH")
    return exe


@dataclass
class PathJob:
    library: str
    netlist: str
    excluded: bool
    kind: str
    cell: str
    n: int
    fanout: int
    lib: str                   # the Liberty mapped with and timed
    kit_lib: str               # the shipped Liberty, timed beside (comparison only)
    netlist_files: dict[str, str]   # cell -> the very netlist characterised
    models: str                # the corner's section of the model library (its .lib form)
    process: str
    corner: str
    ties: dict[str, int]       # side inputs, by pin name
    slews: dict[str, float]    # the input's transition (library units): the cell's characteristic slews
    vdd: float
    pin: str                   # the chain pin and the output, by the cell's pin names
    output: str
    time_scale: float          # s per library time unit

    @property
    def name(self) -> str:
        return (f"{self.library}-{self.netlist}{'-excluded' if self.excluded else ''}.{self.kind}."
                f"n{self.n}.fo{self.fanout}")


# mapping

def map_script(job: PathJob, folder: Path) -> tuple[Path, Path, Path]:
    """The yosys script of the job, its techmap file for the library, and where it writes."""
    prefix = kit.library_prefix(job.library)
    mp = folder / f"{job.name}.stages.v"
    mp.write_text((YOSYS / "stages.v").read_text().replace("@PREFIX@", prefix))
    out, stat = folder / f"{job.name}.mapped.v", folder / f"{job.name}.stat.txt"
    subs = {"KIND": job.kind, "LIB": job.lib, "RTL": str(RTL), "N": str(job.n), "FO": str(job.fanout),
            "MAP": str(mp), "STAT": str(stat), "OUT": str(out)}
    text = (YOSYS / "map.ys").read_text()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", v)
    if "@" in text:
        raise PathError(f"yosys/map.ys: a placeholder left unfilled: {text[text.index('@'):][:20]}")
    ys = folder / f"{job.name}.ys"
    ys.write_text(text)
    return ys, out, stat


def instances(verilog: str) -> dict[str, int]:
    """{cell type: count} of a flat mapped netlist's instances."""
    out: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", verilog, re.M):
        t = m.group(1)
        if t in ("module", "input", "output", "wire", "assign", "inout", "reg"):
            continue
        out[t] = out.get(t, 0) + 1
    return out


def expected(job: PathJob) -> int:
    """N stages, the last load, and two more stage inputs on every chain node with fan-out 3."""
    return job.n + 1 + (job.fanout - 1) * job.n


def check_mapped(job: PathJob, counts: dict[str, int]) -> None:
    want = expected(job)
    if counts != {job.cell: want}:
        raise PathError(f"{job.name}: the mapped netlist holds {counts}, not {want} of {job.cell} alone")


def read_area(text: str, where: str) -> float:
    m = re.search(r"Chip area for (?:top )?module .*?:\s*([0-9.]+)", text)
    if not m:
        raise PathError(f"{where}: stat -liberty printed no chip area")
    return float(m.group(1))


def map_chain(folder: Path, job: PathJob) -> tuple[Path, float]:
    ys, out, stat = map_script(job, folder)
    p = subprocess.run([tool("yosys"), "-q", "-s", str(ys)], cwd=folder, capture_output=True, text=True)
    if p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-4:])
        raise PathError(f"{job.name}: yosys failed:\n{tail}")
    check_mapped(job, instances(out.read_text()))
    return out, read_area(stat.read_text(), str(stat))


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
    p = subprocess.run([tool("sta"), "-no_splash", "-exit", str(tcl)], cwd=folder, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (folder / f"{job.name}.{tag}.log").write_text(out)
    if p.returncode != 0 or re.search(r"^(Error|Warning)\b", out, re.M):
        bad = [l for l in out.splitlines() if l.startswith(("Error", "Warning"))] or out.strip().splitlines()[-3:]
        raise PathError(f"{job.name}: sta ({tag}): " + "; ".join(bad[:3]))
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


# the path deck

def measure_lines(in_node: str, out_node: str, in_rising: bool, out_rising: bool, v_in: float, v_out: float,
                  name: str = "path") -> list[str]:
    """The project's measure of a path delay: the input's threshold crossing to the output's."""
    return [f"meas tran {name} trig v({in_node}) val={v_in:.6g} {'rise' if in_rising else 'fall'}=1 "
            f"targ v({out_node}) val={v_out:.6g} {'rise' if out_rising else 'fall'}=1",
            f'echo "UR {name} = ${"&"}{name}"']


def load_node(job: PathJob) -> str:
    """The last load's input, stage N + 1's chain pin."""
    return f"s\\[{job.n + 1}\\].st/{job.pin}"


def nodes_of(text: str) -> dict[str, int]:
    """{node: element lines it is on} of a deck's X, R, C and V lines (the last word of an X line
    is its subckt, of the others the value)."""
    count: dict[str, int] = {}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0].lower() not in "xrcv" or tok[0].startswith("."):
            continue
        nodes = tok[1:-1] if tok[0][0].lower() == "x" else tok[1:3]
        for n in nodes:
            count[n] = count.get(n, 0) + 1
    return count


R_LEAST = 1e-2     # Ohm


def pwl_end(text: str) -> float | None:
    """The last time point of the input source's PWL (v1 on node in), or None without one."""
    m = re.search(r"^v1 in 0 pwl\(\s*\n((?:\+.*\n)+?)\+\)", text, re.M | re.I)
    if not m:
        return None
    try:
        return max(float(l[1:].split()[0]) for l in m.group(1).splitlines() if l[1:].split())
    except ValueError:
        raise PathError("the path deck's input PWL is garbled") from None


def raise_resistors(text: str) -> str:
    """write_path_spice joins a net without parasitics by 0.1 mOhm resistors, at which ngspice's
    operating point fails here (hd nand3_2, 11 stages, fan-out 3: gmin and source stepping fail,
    then the time step runs out; at 1 mOhm gmin stepping still fails on hd extracted inv_8 at
    fan-out 3). They are raised to R_LEAST, 10 mOhm, which moves that inv_8 path by 0.03 ps
    against 1 mOhm and 0.12 ps against 1 Ohm (seen)."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Rr" and len(tok) == 4:
            try:
                if float(tok[3]) < R_LEAST:
                    line = " ".join(tok[:3] + [f"{R_LEAST:.3e}"])
            except ValueError:
                raise PathError(f"the path deck's resistor value is garbled: {line}") from None
        out.append(line)
    return "\n".join(out) + "\n"


def path_deck(text: str, out_node: str, in_rising: bool, out_rising: bool, v_in: float, v_out: float,
              temp: float, load: str | None = None) -> str:
    """write_path_spice's deck run by the project: its .print dropped, the corner's temperature
    set, its .tran at STEP, only the input and the path's end saved, and the path delay measured.
    write_path_spice leaves the last load's input (load) off the end net, as seen with OpenSTA
    3.1.0: where that node is on its own instance alone, it joins the end net by the 0.1 mOhm the
    deck gives every other load (raised to R_LEAST, as all of them are)."""
    lines, tran = [], None
    text = raise_resistors(text)
    if load is not None and nodes_of(text).get(load, 0) == 1:
        text = text.replace("\n.ends\n\n.end", f"\nR_umber_load out {load} {R_LEAST:.3e}\n.ends\n\n.end")
        if nodes_of(text).get(load, 0) != 2:
            raise PathError(f"the path deck's last load {load} could not be joined to its net")
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".print"):
            continue
        if low.startswith(".tran"):
            tok = line.split()
            if len(tok) < 3:
                raise PathError(f"the path deck's .tran line is garbled: {line}")
            tran = float(tok[2])
            continue
        if low == ".end":
            continue
        lines.append(line)
    if tran is None:
        raise PathError("the path deck has no .tran line")
    # the input's PWL ends a step or two before the .tran stop, where ngspice's step runs out on
    # the last stage's supply (seen: hd extracted mux2i_1, fan-out 3): the run ends at the PWL's end
    last = pwl_end(text)
    if last is not None and 0 <= tran - last < 5 * STEP:
        tran = last
    if f"{out_node} " not in text and not text.rstrip().endswith(out_node):
        raise PathError(f"the path deck has no node {out_node}")
    lines += [f".temp {temp:g}", ".option seed=1", ".control", "set num_threads=1", "option noinit",
              f"save v(in) v({out_node})", f"tran {STEP:.3e} {tran:.4e} 0 {STEP:.3e}"]
    lines += measure_lines("in", out_node, in_rising, out_rising, v_in, v_out)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# a path, whole

def deck_edges(checks: dict, worst: bool) -> tuple[str, ...]:
    """The input edges whose path decks run: both, or the one of the larger STA arrival, the path
    report_checks gives by default."""
    if not worst:
        return EDGES
    return (max(EDGES, key=lambda e: (checks[e]["arrival"], e == "rise")),)


def run_path(folder: Path, job: PathJob, v_in: float, v_out: float, temp: float, worst: bool = False) -> dict:
    """The chain mapped and timed with its library and the shipped one, and each input edge's path
    deck run (worst: only the edge of the larger STA arrival): STA's and ngspice's path delays
    (s), report_dcalc's stages and the mapped area."""
    folder = Path(folder)
    _, area = map_chain(folder, job)
    text = run_sta(folder, job, job.lib, "written", spice=True)
    checks = parse_checks(text, f"{job.name} (written)")
    dcalc = parse_dcalc(text, f"{job.name} (written)")
    group = path_group(dcalc, checks, job.output)
    shipped = parse_checks(run_sta(folder, job, job.kit_lib, "shipped", spice=False), f"{job.name} (shipped)")
    edges = {}
    for edge in deck_edges(checks, worst):
        rising = edge == "rise"
        out_rising = rising if job.n % 2 == 0 else not rising
        src = folder / f"{job.name}.path.{edge}_1.sp"
        if not src.is_file():
            raise PathError(f"{job.name}: write_path_spice wrote no deck for the {edge} input")
        deck = folder / f"{job.name}.{edge}.sp"
        deck.write_text(path_deck(src.read_text(), "out", rising, out_rising, v_in, v_out, temp, load_node(job)))
        spice = ngspice.run(deck, ["path"])["path"]
        sta = checks[edge]["arrival"] * job.time_scale
        edges[edge] = {"sta_s": sta, "spice_s": spice, "error_pct": 100 * (sta / spice - 1),
                       "shipped_s": shipped[edge]["arrival"] * job.time_scale,
                       "shipped_error_pct": 100 * (shipped[edge]["arrival"] * job.time_scale / spice - 1)}
    import resource
    rss = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024    # MB, the largest child so far
    return {"name": job.name, "library": job.library, "netlist": job.netlist, "excluded": job.excluded,
            "worker_children_max_mb": rss,
            "cell": job.kind, "n": job.n, "fanout": job.fanout, "area": area, "edges": edges,
            "dcalc": [d for d in dcalc if d["group"] == group], "pins": checks, "slews": job.slews}


def path_jobs(targets: list, slews: dict, lengths: tuple[int, ...], worst: bool = False) -> list[tuple[str, callable, tuple]]:
    """Every chain of every target at each length and fan-out: a written cell against its written
    library, a cell left out whole against its excluded build. worst: each chain's path deck for
    the edge of the larger STA arrival only (make lib); else both edges."""
    from .target import lib_path, models
    out = []
    for t in targets:
        c = kit.corner(t.corner)
        f = t.hdr.floats
        v_in = f["input_threshold_pct_rise"] / 100 * c.vdd
        v_out = f["output_threshold_pct_rise"] / 100 * c.vdd
        if f["input_threshold_pct_fall"] != f["input_threshold_pct_rise"] or \
                f["output_threshold_pct_fall"] != f["output_threshold_pct_rise"]:
            raise PathError(f"{t.tag}: rise and fall thresholds differ; the path measure takes one of each")
        for kind, cell, ck in t.each_cell():
            if t.excluded and kind in t.written.kinds:
                continue
            for n in lengths:
                for fo in FANOUTS:
                    job = PathJob(t.library, t.netlist, t.excluded, kind, cell, n, fo,
                                  str(lib_path(t.library, t.netlist, t.corner, t.excluded)),
                                  str(kit.liberty_path(t.library, t.corner)), {cell: str(t.netlists[cell])},
                                  models(c.process), c.process, t.corner, dict(ck.chain_ties), slews[t.tag][cell], c.vdd,
                                  ck.chain_pin, next(iter(ck.outputs)), t.hdr.time_scale())
                    out.append((f"{t.tag} {job.name} path", run_path, (job, v_in, v_out, c.temp, worst)))
    return out


def misses(rows: list[dict], bound: float = BOUND_PCT) -> tuple[list[str], list[str]]:
    """(gated, listed): every path past the bound, a written cell's gated, a left-out cell's listed."""
    gated, listed = [], []
    for r in rows:
        for edge, e in r["edges"].items():
            if abs(e["error_pct"]) > bound:
                line = (f"{r['library']}-{r['netlist']} {r['cell']} N={r['n']} fan-out {r['fanout']} {edge} input: "
                        f"STA {e['sta_s'] * 1e12:.2f} ps, path deck {e['spice_s'] * 1e12:.2f} ps, {e['error_pct']:+.2f}%")
                (listed if r["excluded"] else gated).append(line + (" (left out)" if r["excluded"] else ""))
    return gated, listed


def save(rows: list[dict], n: int, folder: Path, module: str = "umber_ring") -> Path:
    from .target import run_name
    p = Path(folder) / "paths" / f"n{n}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"run": run_name(module), "rows": rows}, indent=1))
    return p


# the report

def largest_edge(items: list[tuple]) -> tuple:
    """The (error %, ...) item of the largest error in size."""
    if not items:
        raise PathError("no paths")
    return max(items, key=lambda x: abs(x[0]))


def report(runs: dict[int, dict], predictions: list[dict]) -> str:
    """reports/paths.md from build/paths/nN.json of each length and build/predictions.json."""
    out = ["# Timed paths: OpenSTA against the path decks", ""]
    for n, r in sorted(runs.items()):
        out.append(f"- N = {n}: {r['run']}")
    out += ["", f"Every STA path delay of a written cell within {BOUND_PCT:g}% of its path deck is an accuracy gate: "
            "make lib fails on a miss at N = 11, and tests/test_reports.py holds every figure of this report to "
            "the bound. A cell left out of a library is timed against its excluded build and listed, not gated.", "",
            "rtl/chain.v holds a stage module per cell kind and a chain per kind (N stages, the last load, and "
            "with fan-out 3 two more stage inputs on every chain node); yosys/map.ys maps it with the written "
            "library, each stage straight onto its cell, with no abc. sta/ring.tcl times it from `in` to `out` "
            "(stage N's output net) with the side inputs set by set_case_analysis and the input's transition at "
            "the cell's characteristic slews, and writes the path deck with write_path_spice (`-simulator "
            "ngspice`, the corner's model section, the very netlists characterised, each device behind a "
            "parameter-free wrapper). The project runs that deck with its .print dropped, the corner's "
            f"temperature set, its 0.1 mOhm wires raised to {R_LEAST * 1e3:g} mOhm (below it ngspice's operating "
            f"point fails or needs source stepping here), a {STEP * 1e12:g} ps step, the run ended at the input's last "
            "PWL point where that lies within five steps of the stop, and its own measure from the input's threshold "
            "to `out`'s. The deck drives the first stage with the library's driver waveform at the input's "
            "transition; the other stages see their driver's own edge. Both input edges are timed. The shipped library's STA delay of the same path is "
            "set beside, for comparison only.", "",
            "| library | netlist | cell | N | fan-out | area µm² | input | STA ps | path deck ps | error | shipped STA ps | shipped error |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = [r for n in sorted(runs) for r in runs[n]["rows"]]
    key = lambda r: (r["library"], r["netlist"], r["excluded"], r["cell"], r["n"], r["fanout"])
    for r in sorted(rows, key=key):
        label = r["cell"] + (" (left out)" if r["excluded"] else "")
        for edge, e in r["edges"].items():
            out.append(f"| {r['library']} | {r['netlist']} | {label} | {r['n']} | {r['fanout']} | {r['area']:.2f} | {edge} | "
                       f"{e['sta_s'] * 1e12:.2f} | {e['spice_s'] * 1e12:.2f} | {e['error_pct']:+.2f}% | "
                       f"{e['shipped_s'] * 1e12:.2f} | {e['shipped_error_pct']:+.2f}% |")
    rss = max(r["worker_children_max_mb"] for r in rows)
    out += ["", f"The largest resident set a worker's children reached (ngspice, sta or yosys) was {rss:.0f} MB; "
            "a child's figure carries the worker's own resident set at its start, so this bounds both from above.",
            "", "## Largest per library and netlist", "",
            "| library | netlist | N | largest, written cells | largest, shipped library on the same paths |", "|---|---|---|---|---|"]
    groups: dict = {}
    for r in rows:
        if not r["excluded"]:
            groups.setdefault((r["library"], r["netlist"], r["n"]), []).append(r)
    for (lib, net, n), rs in sorted(groups.items()):
        mine = [(e["error_pct"], r["cell"], r["fanout"], edge) for r in rs for edge, e in r["edges"].items()]
        kit_ = [(e["shipped_error_pct"], r["cell"], r["fanout"], edge) for r in rs for edge, e in r["edges"].items()]
        w, k = largest_edge(mine), largest_edge(kit_)
        out.append(f"| {lib} | {net} | {n} | {w[0]:+.2f}% ({w[1]}, fan-out {w[2]}, {w[3]}) | "
                   f"{k[0]:+.2f}% ({k[1]}, fan-out {k[2]}, {k[3]}) |")
    out += ["", "## Stages 5 to 8 as report_dcalc sees them", "",
            f"At N = {min(runs)}: the output slews (rise / fall, the mean over stages 5 to 8) of report_dcalc's arcs "
            "in the timing group whose delays the path takes, and of the path as report_checks gives it, beside "
            "the chain's own slews; report_dcalc's loads beside the load the written capacitances give (the "
            "next stage's rise or fall capacitance times the fan-out, C_Z added for einvp_2; "
            "build/predictions.json). Where a cell has several timing groups of the pin, the path takes the "
            "tied group's delays but a slew at least as large, as OpenSTA merges the slews of every group at a "
            "pin (o22ai_1, mux2i_1).", "",
            "| library | netlist | cell | fan-out | dcalc slews ps | path slews ps | chain's slews ps | dcalc loads fF | written loads fF |",
            "|---|---|---|---|---|---|---|---|---|"]
    pred = {(p["library"], p["netlist"], p["excluded"], p["cell"], p["fanout"]): p for p in predictions}
    for r in sorted((r for r in rows if r["n"] == min(runs)), key=key):
        p = pred.get((r["library"], r["netlist"], r["excluded"], r["cell"], r["fanout"]))
        if p is None:
            raise PathError(f"no prediction of {r['name']} in build/predictions.json")
        mid = [d for d in r["dcalc"] if d["stage"] in ("s5", "s6", "s7", "s8")]
        sl = {e: np.mean([d["slew"] for d in mid if d["out_edge"] == e]) for e in EDGES}
        ld = {e: np.mean([d["load"] for d in mid if d["out_edge"] == e]) for e in EDGES}
        ps = {e: np.mean([pin[3] for c in r["pins"].values() for pin in c["pins"] if pin[1] == e
                          and any(pin[0] == f"s[{k}].st/{pin[0].split('/')[-1]}" for k in (5, 6, 7, 8))
                          and pin[2] is not None]) for e in EDGES}
        ts = p["pair_s"] / p["pair"]
        out.append(f"| {r['library']} | {r['netlist']} | {r['cell']}{' (left out)' if r['excluded'] else ''} | "
                   f"{r['fanout']} | {sl['rise'] * ts * 1e12:.1f} / {sl['fall'] * ts * 1e12:.1f} | "
                   f"{ps['rise'] * ts * 1e12:.1f} / {ps['fall'] * ts * 1e12:.1f} | "
                   f"{p['chain_slew_rise_s'] * 1e12:.1f} / {p['chain_slew_fall_s'] * 1e12:.1f} | "
                   f"{ld['rise'] * 1e3:.3f} / {ld['fall'] * 1e3:.3f} | {p['load_rise'] * 1e3:.3f} / {p['load_fall'] * 1e3:.3f} |")
    return "\n".join(out) + "\n"


def table_rows(text: str, width: int, where: str) -> list[list[str]]:
    """The cells of every row of a report's table that has width columns, its heading and
    ruler left out; none fails."""
    rows = [[c.strip() for c in line.strip().strip("|").split("|")] for line in text.splitlines()]
    rows = [r for r in rows if len(r) == width and r[0] not in ("library", "---")]
    if not rows:
        raise PathError(f"{where}: no rows")
    return rows


def read_table(text: str) -> list[dict]:
    """The main table of reports/paths.md: each row's cell label, N, fan-out, edge and error %."""
    out = []
    for cols in table_rows(text, 12, "reports/paths.md"):
        try:
            out.append({"library": cols[0], "netlist": cols[1], "cell": cols[2], "n": int(cols[3]),
                        "fanout": int(cols[4]), "edge": cols[6], "error_pct": float(cols[9].rstrip("%"))})
        except ValueError:
            raise PathError(f"reports/paths.md: row not parsed: {' | '.join(cols)}") from None
    return out


def last_build() -> tuple[list, dict]:
    """The last build's targets, each on its build's driver, and their chains' slews."""
    from . import target
    from .driver import restore
    targets = target.make_targets(["hd", "hdll"], ["plain", "extracted"], ["tt"], extract=False)
    slews = {}
    for t in targets:
        data = json.loads(target.results_path(t).read_text())
        restore(t, data)
        slews[t.tag] = data["chain_slews"]
    return targets, slews


def runs_of(kind: str) -> dict[int, dict]:
    """{N: build/KIND/nN.json} of every length run so far; none fails."""
    from . import target
    runs = {}
    for n in LENGTHS:
        p = target.build_dir() / kind / f"n{n}.json"
        if p.is_file():
            runs[n] = json.loads(p.read_text())
    if not runs:
        raise PathError(f"no build/{kind}/nN.json; run make lib first")
    return runs


def main(argv=None) -> int:
    """python -m umber_ring.paths [--n 31] [-j J]: the paths of the last build at one length;
    python -m umber_ring.paths report [--out F]: the report of every length run so far."""
    from . import jobs, target
    target.checkout()
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["report"]:
        ap = argparse.ArgumentParser(prog="umber_ring.paths report")
        ap.add_argument("--out", default=None)
        a = ap.parse_args(argv[1:])
        try:
            pred = json.loads((target.build_dir() / "predictions.json").read_text())["rows"]
            text = report(runs_of("paths"), pred)
        except (OSError, ValueError, UmberError) as e:
            print(f"umber_ring.paths: {e}", file=sys.stderr)
            return 1
        if a.out:
            Path(a.out).write_text(text)
        else:
            print(text, end="")
        return 0
    ap = argparse.ArgumentParser(prog="umber_ring.paths")
    ap.add_argument("--n", type=int, choices=LENGTHS, default=LENGTHS[-1])
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    try:
        targets, slews = last_build()
        rows = jobs.run_jobs(path_jobs(targets, slews, (a.n,)), a.j, target.build_dir() / "run")
        p = save(rows, a.n, target.build_dir(), "umber_ring.paths")
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.paths: {e}", file=sys.stderr)
        return 1
    gated, listed = misses(rows)
    print("\n".join([f"MISS {m}" for m in gated] + [f"listed: {m}" for m in listed]))
    print(f"paths at N = {a.n}: {len(rows)} chains, {len(gated)} miss(es); {p}")
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main())
